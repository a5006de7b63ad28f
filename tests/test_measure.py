import math
from pathlib import Path

import pytest

from luzline import measure


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


STRESS_NAMES = ["time", "vce_a", "vcb_a", "veb_a", "vce_b", "vcb_b", "veb_b"]


def stress_files(folder, off, tran, ramp=None):
    """The three stress files; the ramp with EN high stays at 0 V unless RAMP gives its rows."""
    write(folder / "stress_off.txt", STRESS_NAMES, [[0] + off])
    write(folder / "stress_tran.txt", STRESS_NAMES, [[index * 1e-9] + row for index, row in enumerate(tran)])
    ramp = ramp or [[0.0] * len(off)]
    write(folder / "stress_ramp.txt", STRESS_NAMES, [[index * 1e-9] + row for index, row in enumerate(ramp)])


def test_read_table(tmp_path):
    table = measure.read_table(write(tmp_path / "t.txt", ["time", "x"], [[0, 1.5], [1e-9, -2]]))
    assert table == {"time": [0.0, 1e-9], "x": [1.5, -2.0]}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "time x\n",
        "0 1\n1 2\n",
        "time x\n0 1\n1\n",
        "time x\n0 one\n",
        "time x\n0 nan\n",
        "time time\n0 1\n",
    ],
)
def test_read_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_table(path)


def test_read_table_refuses_missing(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.read_table(tmp_path / "none.txt")


@pytest.mark.parametrize("first, second, worst", [(1.2, 1.5, "b"), (1.5, 1.2, "a")])
def test_stress_worst_in_both_orders(tmp_path, first, second, worst):
    stress_files(tmp_path, [first, 0.1, 0.2, second, 0.3, 0.4], [[0.5, 0.1, 0.1, 0.5, 0.1, 0.1]])
    figures = measure.cell_stress(tmp_path)
    assert figures["vce_max_v"] == max(first, second)
    assert figures["* vce worst"] == worst
    assert figures["vcb_max_v"] == 0.3
    assert figures["veb_max_v"] == 0.4


def test_stress_takes_the_transient_peak(tmp_path):
    stress_files(
        tmp_path,
        [1.0, 0.1, 0.1, 1.0, 0.1, 0.1],
        [[1.0, 0.1, 0.1, 1.0, 0.1, 0.1], [1.0, 0.1, 0.1, 1.61, 0.1, 0.1], [1.0, 0.1, 0.1, 1.0, 0.1, 0.1]],
    )
    assert measure.cell_stress(tmp_path)["vce_max_v"] == 1.61


def test_stress_takes_the_off_point_when_it_is_higher(tmp_path):
    stress_files(
        tmp_path,
        [1.0, 0.1, 0.1, 1.62, 0.1, 0.1],
        [[1.0, 0.1, 0.1, 1.0, 0.1, 0.1], [1.0, 0.1, 0.1, 1.59, 0.1, 0.1]],
    )
    assert measure.cell_stress(tmp_path)["vce_max_v"] == 1.62


def test_stress_refuses_a_missing_file_or_column(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.cell_stress(tmp_path)
    stress_files(tmp_path, [1.0] * 6, [[1.0] * 6])
    write(tmp_path / "stress_off.txt", ["time", "vce_a", "vcb_a", "veb_a", "vce_b", "vcb_b"], [[0] + [1.0] * 5])
    with pytest.raises(measure.MeasureError, match="veb_b"):
        measure.cell_stress(tmp_path)


def test_stress_refuses_a_missing_ramp_file(tmp_path):
    stress_files(tmp_path, [1.0] * 6, [[1.0] * 6])
    (tmp_path / "stress_ramp.txt").unlink()
    with pytest.raises(measure.MeasureError, match="stress_ramp.txt"):
        measure.cell_stress(tmp_path)


def test_stress_refuses_a_device_missing_from_the_ramp(tmp_path):
    stress_files(tmp_path, [1.0] * 6, [[1.0] * 6])
    write(tmp_path / "stress_ramp.txt", STRESS_NAMES[:4], [[0, 1.0, 0.1, 0.1]])
    with pytest.raises(measure.MeasureError, match="stress_ramp.txt: no column vce_b"):
        measure.cell_stress(tmp_path)


@pytest.mark.parametrize("kind", ["vce", "vcb", "veb"])
@pytest.mark.parametrize("tran, ramp, worst", [(1.55, 1.58, "b"), (1.58, 1.55, "a")])
def test_stress_takes_the_ramp_only_when_it_is_higher(tmp_path, kind, tran, ramp, worst):
    # device a peaks in the run with the EN edges, device b in the ramp with EN high
    column = measure.STRESS_KINDS.index(kind)
    tran_row, ramp_row = [0.1] * 6, [0.1] * 6
    tran_row[column] = tran
    ramp_row[3 + column] = ramp
    stress_files(tmp_path, [0.1] * 6, [tran_row], ramp=[[0.1] * 6, ramp_row])
    figures = measure.cell_stress(tmp_path)
    assert figures[f"{kind}_max_v"] == max(tran, ramp)
    assert figures[f"* {kind} worst"] == worst


def bias_rows(vb2_late=0.0, fall_time=200e-9, mirror=(0.5, 0.3)):
    """EN high from 10 to 110 ns; VB2 steps up at 15 ns (+vb2_late), the cells at 20 ns.

    After EN falls the bias current ramps linearly from 1 mA to 0 over fall_time, so
    the 90 % to 10 % time is 0.8 * fall_time.
    """
    rows = []
    for step in range(0, 1201):
        time = step * 1e-9
        en = 1.2 if 10e-9 <= time < 110e-9 else 0.0
        vb2 = 2.4 if 15e-9 + vb2_late <= time < 110e-9 else 1.6
        icells = 0.02 if 20e-9 <= time < 110e-9 else 0.0
        vb1 = 1.17 if icells else 0.0
        if time < 10e-9:
            ibias = 0.0
        elif time < 110e-9:
            ibias = 1e-3
        else:
            ibias = max(0.0, 1e-3 * (1 - (time - 110e-9) / fall_time))
        rows.append([time, en, vb1, vb2, mirror[0], mirror[1], icells, ibias])
    return rows


BIAS_NAMES = ["time", "en", "vb1", "vb2", "ng", "nm", "icells", "ibias"]


def off_rows(off=(0.1, 0.05), drift=0.0, stop=300e-6, step=500e-9):
    """The EN-low run: VB2 settles at 1.55 V with a time constant of 20 us and then moves DRIFT (V)
    over the last 20 us, and the mirror's two nodes sit at OFF."""
    rows = []
    for index in range(round(stop / step) + 1):
        time = index * step
        vb2 = 1.55 + 0.2 * math.exp(-time / 20e-6) + drift * max(0.0, time - (stop - 20e-6)) / 20e-6
        rows.append([time, vb2, *off])
    return rows


def bias_files(folder, rows, off=(0.1, 0.05), names=BIAS_NAMES, drift=0.0):
    """bias_tran.txt with ROWS and bias_off.txt, the EN-low run, with the mirror's two nodes at OFF."""
    write(folder / "bias_off.txt", ["time", "vb2", "ng", "nm"], off_rows(off, drift))
    write(folder / "bias_tran.txt", names, rows)


def test_bias_figures_by_hand(tmp_path):
    bias_files(tmp_path, bias_rows())
    figures = measure.bias(tmp_path)
    assert figures["vb1_on_v"] == pytest.approx(1.17)
    assert figures["vb2_on_v"] == pytest.approx(2.4)
    assert figures["order_ns"] == pytest.approx(5)
    assert figures["ramp_ns"] == pytest.approx(160, abs=2)
    assert figures["mos_vmax_v"] == pytest.approx(0.5)
    assert figures["ion_ma"] == pytest.approx(21)


def test_bias_order_is_signed(tmp_path):
    bias_files(tmp_path, bias_rows(vb2_late=8e-9))
    assert measure.bias(tmp_path)["order_ns"] == pytest.approx(-3)


def test_bias_ramp_just_under_100_ns(tmp_path):
    bias_files(tmp_path, bias_rows(fall_time=124e-9))
    assert measure.bias(tmp_path)["ramp_ns"] < 100


@pytest.mark.parametrize("mirror, worst", [((1.33, 0.2), 1.33), ((0.2, 1.33), 1.33), ((1.0, -0.4), 1.4), ((-0.4, 1.0), 1.4)])
def test_bias_mirror_voltage_in_both_orders(tmp_path, mirror, worst):
    bias_files(tmp_path, bias_rows(mirror=mirror))
    assert measure.bias(tmp_path)["mos_vmax_v"] == pytest.approx(worst)


@pytest.mark.parametrize("off, worst", [((1.33, 0.2), 1.33), ((0.2, 1.33), 1.33), ((0.3, -1.1), 1.4), ((-1.1, 0.3), 1.4)])
def test_bias_mirror_voltage_at_the_off_point_in_both_orders(tmp_path, off, worst):
    bias_files(tmp_path, bias_rows(), off=off)
    assert measure.bias(tmp_path)["mos_vmax_v"] == pytest.approx(worst)


def test_bias_mirror_voltage_just_past_the_limit_at_the_off_point(tmp_path):
    bias_files(tmp_path, bias_rows(), off=(1.321, 0.0))
    assert measure.bias(tmp_path)["mos_vmax_v"] == pytest.approx(1.321)


@pytest.mark.parametrize("drift, settled", [(0.19e-3, True), (-0.19e-3, True), (0.21e-3, False), (-0.21e-3, False)])
def test_bias_off_run_must_have_settled(tmp_path, drift, settled):
    # VB2 may move at most 0.2 mV, up or down, over the last 20 us of the EN-low run
    bias_files(tmp_path, bias_rows(), drift=drift)
    if settled:
        assert measure.bias(tmp_path)["mos_vmax_v"] == pytest.approx(0.5)
    else:
        with pytest.raises(measure.MeasureError, match="bias_off.txt: VB2 still moves 0.21 mV"):
            measure.bias(tmp_path)


def test_bias_off_run_settling_like_a_decay_of_20_us(tmp_path):
    # 0.2 V decaying with 20 us moves 0.2 V * exp(-(t - 20 us)/20 us) * (1 - exp(-1)) over the last
    # 20 us of a run that ends at t: 0.313 mV at 140 us, 0.190 mV at 150 us (the file holds 6 digits)
    write(tmp_path / "bias_tran.txt", BIAS_NAMES, bias_rows())
    write(tmp_path / "bias_off.txt", ["time", "vb2", "ng", "nm"], off_rows(stop=140e-6))
    with pytest.raises(measure.MeasureError, match=r"VB2 still moves 0\.3\d* mV in the last 20 us"):
        measure.bias(tmp_path)
    write(tmp_path / "bias_off.txt", ["time", "vb2", "ng", "nm"], off_rows(stop=150e-6))
    assert measure.bias(tmp_path)["mos_vmax_v"] == pytest.approx(0.5)


@pytest.mark.parametrize(
    "text",
    [
        None,
        "time vb2 ng\n0 1.5 0.1\n3e-5 1.5 0.1\n",
        "time vb2 ng nm\n0 1.5 0.1 0.05\n1.9e-5 1.5 0.1 0.05\n",
        "time vb2 ng nm\n0 1.5 0.1 0.05\n3e-5 1.5 0.1 0.05\n3e-5 1.5 0.1 0.05\n",
        "time vb2 ng nm\n0 1.5 x 0.05\n3e-5 1.5 0.1 0.05\n",
    ],
)
def test_bias_refuses_a_missing_or_garbled_off_point(tmp_path, text):
    # missing, no column nm, shorter than the 20 us read at its end, times that do not rise, garbled
    bias_files(tmp_path, bias_rows())
    if text is None:
        (tmp_path / "bias_off.txt").unlink()
    else:
        (tmp_path / "bias_off.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match="bias_off.txt"):
        measure.bias(tmp_path)


def test_bias_bench_takes_both_halves_from_one_folder(tmp_path):
    bias_files(tmp_path, bias_rows())
    stress_files(tmp_path, [1.0, 0.1, 0.1, 1.2, 0.1, 0.1], [[1.0, 0.1, 0.1, 1.59, 0.1, 0.1]])
    figures = measure.bias_bench(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.59)
    assert figures["* vce worst"] == "b"
    assert figures["vb2_on_v"] == pytest.approx(2.4)


def test_bias_bench_refuses_a_missing_stress_file(tmp_path):
    bias_files(tmp_path, bias_rows())
    with pytest.raises(measure.MeasureError, match="stress_off.txt"):
        measure.bias_bench(tmp_path)


def test_bias_refuses_a_missing_column(tmp_path):
    rows = [row[:-1] for row in bias_rows()]
    bias_files(tmp_path, rows, names=BIAS_NAMES[:-1])
    with pytest.raises(measure.MeasureError, match="ibias"):
        measure.bias(tmp_path)


@pytest.mark.parametrize("high_from", [10e-9, 2.0])
def test_bias_refuses_an_enable_that_does_not_rise_and_fall(tmp_path, high_from):
    # EN high from 10 ns to the end of the run, or never high
    rows = bias_rows()
    for row in rows:
        row[1] = 1.2 if row[0] >= high_from else 0.0
    bias_files(tmp_path, rows)
    with pytest.raises(measure.MeasureError, match="EN must rise once and then fall once"):
        measure.bias(tmp_path)


def test_bias_refuses_a_current_that_never_ramps_down(tmp_path):
    rows = bias_rows()
    for row in rows:
        if row[0] >= 110e-9:
            row[7] = 1e-3
    bias_files(tmp_path, rows)
    with pytest.raises(measure.MeasureError):
        measure.bias(tmp_path)


def test_main_fails_without_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["stress"]) == 1
    assert measure.main(["nothing"]) == 2


def test_main_prints_figures(tmp_path, capsys):
    stress_files(tmp_path, [1.0, 0.1, 0.1, 1.2, 0.1, 0.1], [[1.0, 0.1, 0.1, 1.0, 0.1, 0.1]])
    bias_files(tmp_path, bias_rows())
    assert measure.main(["bias", str(tmp_path)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "vce_max_v = 1.2" in out
    assert "* vce worst: b" in out
    assert "vb1_on_v = 1.17" in out
    assert measure.main(["cell_stress", str(tmp_path)]) == 2


def window():
    import tomllib

    rows = tomllib.loads((Path(__file__).parent.parent / "signoff" / "dpa.toml").read_text())["spec"]
    row = next(row for row in rows if row["name"] == "bias_icells")
    return row["min"], row["max"]


def test_bias_cell_current_by_hand(tmp_path):
    # 20 mA of cells from 20 ns, read 10 ns before EN falls at 110 ns
    bias_files(tmp_path, bias_rows())
    assert measure.bias(tmp_path)["icells_ma"] == pytest.approx(20.0, rel=1e-9)


@pytest.mark.parametrize("end, step", [(0, -0.01), (1, 0.01)])
def test_bias_cell_current_just_past_the_window(tmp_path, end, step):
    bound = window()[end]
    rows = bias_rows()
    for row in rows:
        if row[6]:
            row[6] = (bound + step) * 1e-3
    bias_files(tmp_path, rows)
    current = measure.bias(tmp_path)["icells_ma"]
    low, high = window()
    assert current == pytest.approx(bound + step, rel=1e-9)
    assert not low <= current <= high


def test_bias_refuses_a_missing_cell_current(tmp_path):
    names = [name for name in BIAS_NAMES if name != "icells"]
    rows = [row[:6] + row[7:] for row in bias_rows()]
    write(tmp_path / "bias_tran.txt", names, rows)
    with pytest.raises(measure.MeasureError, match="icells"):
        measure.bias(tmp_path)
