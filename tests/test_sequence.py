import csv
import math
from pathlib import Path

import numpy as np
import pytest

from luzline import design, kit, measure, netlist, sequence

ROOT = Path(__file__).parent.parent
LOCKED = ("tt", "slow_hot", "fast_cold", "fast_hot")
FREQUENCY = 6e9
# a settling exponential enters the 0.5 dB band from below after this many time constants
FROM_BELOW = math.log(1 / (1 - 10 ** (-0.5 / 20)))


def ratios(values):
    return [after / before for before, after in zip(values, values[1:])]


@pytest.mark.parametrize("bounds", [sequence.WIDTHS, sequence.GAPS, (10e-9, 3e-6, 12)])
def test_grid_is_log_spaced_with_both_ends(bounds):
    shortest, longest, count = bounds
    values = sequence.grid(shortest, longest, count)
    assert len(values) == count >= 12
    assert values[0] == shortest and values[-1] == longest
    step = (longest / shortest) ** (1 / (count - 1))
    assert ratios(values) == pytest.approx([step] * (count - 1), rel=1e-3)


def test_the_default_grids():
    assert sequence.grid(*sequence.WIDTHS)[:3] == [2e-9, 2.936e-9, 4.309e-9]
    assert 20e-9 in sequence.grid(*sequence.WIDTHS)
    gaps = sequence.grid(*sequence.GAPS)
    assert (gaps[0], gaps[-1]) == (10e-9, 12e-6)
    assert sequence.grid(10e-9, netlist.spice_value("12u"), 12) == gaps


def test_grid_refuses_an_empty_span():
    with pytest.raises(sequence.SequenceError):
        sequence.grid(10e-9, 10e-9, 12)


def run(width, gap=None, corner="tt", **figures):
    return sequence.Run(sequence.Case(corner, width, gap), figures, None, 1.0)


def failed(width, gap=None, corner="tt"):
    return sequence.Run(sequence.Case(corner, width, gap), None, "ngspice failed", 1.0)


@pytest.mark.parametrize("first, second, worst", [(1.50, 1.55, 20e-9), (1.55, 1.50, 2e-9)])
def test_worst_width_in_both_orders(first, second, worst):
    runs = [run(2e-9, vce_v=first), run(20e-9, vce_v=second), failed(200e-9)]
    assert sequence.worst_width(runs).case.width == worst
    assert sequence.worst_width(list(reversed(runs))).case.width == worst


def test_worst_width_tie_goes_to_the_shorter():
    runs = [run(200e-9, vce_v=1.5), run(20e-9, vce_v=1.5), run(2e-9, vce_v=1.4)]
    assert sequence.worst_width(runs).case.width == 20e-9
    assert sequence.worst_width(list(reversed(runs))).case.width == 20e-9


@pytest.mark.parametrize("figure", ["vce_v", "settle_ns"])
@pytest.mark.parametrize("first, second, worst", [(1.0, 2.0, 3e-6), (2.0, 1.0, 10e-9)])
def test_worst_gap_in_both_orders(figure, first, second, worst):
    runs = [run(200e-9, 10e-9, **{figure: first}), run(200e-9, 3e-6, **{figure: second})]
    assert sequence.worst_gap(runs, figure).case.gap == worst
    assert sequence.worst_gap(list(reversed(runs)), figure).case.gap == worst


def test_worst_gap_tie_goes_to_the_shorter_gap_then_the_shorter_first_pulse():
    runs = [run(200e-9, 3e-6, settle_ns=60.0), run(200e-9, 1e-6, settle_ns=60.0), run(20e-9, 1e-6, settle_ns=60.0)]
    for order in (runs, list(reversed(runs))):
        picked = sequence.worst_gap(order, "settle_ns")
        assert (picked.case.width, picked.case.gap) == (20e-9, 1e-6)


def test_no_worst_case_without_a_run_that_ran():
    assert sequence.worst_width([failed(2e-9), failed(20e-9)]) is None


def test_pwl_of_a_single_pulse():
    plan = sequence.plan(sequence.Case("tt", 20e-9), 1e-9, 1.2)
    times, levels = zip(*plan.points)
    assert times == pytest.approx((0, 5e-9, 6e-9, 26e-9, 27e-9))
    assert levels == (0, 0, 1.2, 1.2, 0)
    assert plan.stop == pytest.approx(27e-9 + 1.5e-6)
    assert (plan.step, plan.largest_step, plan.tone_start) == (0.2e-9, 0.2e-9, None)


def test_pwl_of_two_pulses_with_a_gap():
    plan = sequence.plan(sequence.Case("tt", 200e-9, 3e-6), 1e-9, 1.2)
    times, levels = zip(*plan.points)
    # the gap runs from the first fall's start to the second rise's start, which is 50 % to 50 %
    assert times == pytest.approx((0, 5e-9, 6e-9, 206e-9, 207e-9, 3.206e-6, 3.207e-6, 3.407e-6, 3.408e-6))
    assert levels == (0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0)
    assert plan.stop == pytest.approx(3.508e-6)
    assert plan.tone_start == pytest.approx(3.186e-6)
    assert plan.first * sequence.TONE_STEP == pytest.approx(plan.tone_start)
    assert (plan.step, plan.largest_step) == (10e-12, 0.2e-9)


def test_tone_of_a_short_gap_starts_after_the_first_pulse():
    plan = sequence.plan(sequence.Case("tt", 200e-9, 10e-9), 1e-9, 1.2)
    assert plan.tone_start == pytest.approx(207e-9)


@pytest.fixture(scope="module")
def block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("spice")
    point = design.load(ROOT / "design" / "dpa.json")
    cells = [name for name, _ in netlist.build_cells(point, folder)]
    netlist.build_blocks(point, cells + ["inductor2"], folder)
    (folder / sequence.MODELS).write_text("* the loop model is not simulated here\n")
    return point, folder, {cell: (folder / f"{cell}.spice").read_text() for cell in sequence.CELLS}


def corner(name):
    corners, _ = sequence.load_corners(ROOT / "signoff" / "dpa.toml")
    return {corner.name: corner for corner in corners}[name]


def test_corners_of_the_signoff_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, limits = sequence.load_corners()
    names = [corner.name for corner in corners]
    assert len(names) == len(set(names)) == 11
    assert tuple(names[:4]) == LOCKED
    assert limits.tone == 6e9


def test_corners_are_chosen_by_name(monkeypatch):
    monkeypatch.chdir(ROOT)
    corners, _ = sequence.load_corners()
    assert [corner.name for corner in sequence.choose(corners, ["slow_cold", "tt"])] == ["slow_cold", "tt"]
    with pytest.raises(sequence.SequenceError, match="no corner typical"):
        sequence.choose(corners, ["typical"])


def test_deck_of_a_width_run(monkeypatch, block):
    monkeypatch.chdir(ROOT)
    point, folder, netlists = block
    text = sequence.deck(sequence.Case("slow_hot", 20e-9), corner("slow_hot"), point, netlists, 6e9, kit.open_kit(), folder)
    lines = text.splitlines()
    assert lines[0].startswith("sequence run w20ns:")
    assert "* run at slow_hot, 2.375 V, 85 C" in lines
    assert any(line.startswith(".lib ") and line.endswith("cornerHBT.lib hbt_wcs") for line in lines)
    assert f".include {(folder / 'dpa.spice').resolve()}" in lines
    start = lines.index("ven en 0 PWL(")
    assert lines[start + 1 : start + 7] == ["+ 0 0", "+ 5n 0", "+ 6n 1.2", "+ 26n 1.2", "+ 27n 0", "+ )"]
    assert "vsrc src 0 DC 0" in lines
    assert not any("SIN(" in line for line in lines)
    assert "tran 200p 1.527u 0 200p" in lines
    assert "wrdata sequence_stress.txt" in text and "linearize" not in text


def test_deck_of_a_gap_run(monkeypatch, block):
    monkeypatch.chdir(ROOT)
    point, folder, netlists = block
    text = sequence.deck(sequence.Case("tt", 200e-9, 3e-6), corner("tt"), point, netlists, 6e9, kit.open_kit(), folder)
    lines = text.splitlines()
    assert "* run at tt, 2.5 V, 27 C" in lines and ".param vdd=2.5" in lines
    start = lines.index("ven en 0 PWL(")
    assert lines[start + 6 : start + 11] == ["+ 3.206u 0", "+ 3.207u 1.2", "+ 3.407u 1.2", "+ 3.408u 0", "+ )"]
    # -30 dBm available from 50 ohm is 20 mV open-circuit, from 20 ns before the second rise
    assert "vsrc src 0 DC 0 SIN(0 20m 6G 3.186u)" in lines
    assert "tran 10p 3.508u 0 200p" in lines
    assert "let w_vl = v(load)[318600,last]" in lines
    assert "wrdata sequence_tone.txt en vl" in lines


def test_deck_watches_every_device(monkeypatch, block):
    monkeypatch.chdir(ROOT)
    point, folder, netlists = block
    text = sequence.deck(sequence.Case("tt", 2e-9), corner("tt"), point, netlists, 6e9, kit.open_kit(), folder)
    devices = netlist.flatten(netlists, "dpa", "xdut", ["rfin", "rfout", "vcc", "en", "0"])
    written = next(line for line in text.splitlines() if line.startswith("wrdata sequence_stress.txt")).split()[2:]
    columns = [name for name, _ in netlist.stress_columns(devices)]
    assert written == [name for column in columns for name in (column, f"at_{column}")]
    saved = next(line for line in text.splitlines() if line.startswith("save ")).split()[1:]
    for device in devices:
        for node in device.nodes.values():
            assert node == "0" or f"v({node})" in saved


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


STRESS = {
    "vce_q1": (1.50, 40e-9), "vcb_q1": (1.30, 41e-9), "veb_q1": (0.01, 42e-9),
    "vce_q2": (1.55, 50e-9), "vcb_q2": (1.20, 51e-9), "veb_q2": (0.02, 52e-9),
    "mos_m1_gs": (0.50, 60e-9), "mos_m1_ds": (0.54, 61e-9),
}


def stress_file(folder, values=STRESS):
    names = ["state"] + [name for column in values for name in (column, f"at_{column}")]
    row = [0] + [number for pair in values.values() for number in pair]
    return write(folder / sequence.STRESS_FILE, names, [row])


def test_stress_figures_name_device_and_time(tmp_path):
    found = sequence.stress(stress_file(tmp_path))
    assert (found["vce_v"], found["vce_device"], found["vce_ns"]) == (1.55, "q2", pytest.approx(50))
    assert (found["vcb_v"], found["vcb_device"]) == (1.30, "q1")
    assert (found["veb_v"], found["veb_device"]) == (0.02, "q2")
    assert (found["mos_v"], found["mos_device"], found["mos_ns"]) == (0.54, "m1_ds", pytest.approx(61))


def tone_file(path, shape, rise=5e-9, fall=205e-9, stop=225e-9, step=5e-12, off=0.001):
    """EN high from RISE to FALL, and a tone at the load whose envelope is SHAPE(time since RISE)."""
    times = np.arange(0, stop + step / 2, step)
    en = np.where((times >= rise) & (times < fall), 1.2, 0.0)
    since = times - rise
    envelope = np.where(since >= 0, shape(np.maximum(since, 0)), off)
    envelope = np.where(times >= fall, off, envelope)
    load = envelope * np.sin(2 * math.pi * FREQUENCY * times)
    return write(path, ["time", "en", "vl"], list(zip(times, en, load)))


def test_settling_of_an_rc_step(tmp_path):
    tau = 10e-9
    found = sequence.tone_window(tone_file(tmp_path / "tone.txt", lambda t: 0.04 * (1 - np.exp(-t / tau))), FREQUENCY)
    assert found["settle_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert found["on_mv"] == pytest.approx(40, rel=1e-2)
    assert found["before_mv"] == pytest.approx(1, rel=1e-2)
    assert found["settle_note"] == ""


def test_settling_takes_the_band_and_final_read_of_the_enable_bench(tmp_path):
    table = measure.read_table(tone_file(tmp_path / "tone.txt", lambda t: np.where(t < 60e-9, 0.04 * 10 ** (-0.51 / 20), 0.04)))
    times, enable, load = table["time"], table["en"], table["vl"]
    rise, fall = measure.edges(times, enable, 0.6)
    ends, amplitudes = measure.envelope(times, load, FREQUENCY, rise, fall)
    settled, _, _ = measure.settling(ends, amplitudes, rise, fall)
    assert sequence.settle(times, enable, load, FREQUENCY)["settle_ns"] == pytest.approx(settled * 1e9)
    assert settled * 1e9 == pytest.approx(60, abs=0.2)


def test_output_that_stays_on_over_a_short_gap(tmp_path):
    found = sequence.tone_window(tone_file(tmp_path / "tone.txt", lambda t: 0.04 + 0 * t, off=0.04), FREQUENCY)
    assert found["settle_ns"] < 1
    assert "before EN rose" in found["settle_note"]


def test_an_output_still_moving_before_en_falls(tmp_path):
    found = sequence.tone_window(tone_file(tmp_path / "tone.txt", lambda t: 0.04 * np.exp(t / 50e-9)), FREQUENCY)
    assert found["settle_note"].startswith("the output still leaves")
    assert found["settle_ns"] > 190


def fake_ngspice(garble):
    """A stand-in for ngspice that writes the stress row, and the tone window of a gap run, garbled
    where GARBLE says so."""

    def simulate(text, folder, process_kit):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        stress_file(folder)
        if "SIN(" in text:
            tone_file(folder / sequence.TONE_FILE, lambda t: 0.04 * (1 - np.exp(-t / 10e-9)), step=20e-12)
        if garble == "missing":
            (folder / sequence.TONE_FILE).unlink(missing_ok=True)
        elif garble == "field":
            path = folder / sequence.TONE_FILE
            if path.exists():
                lines = path.read_text().splitlines()
                lines[5] = lines[5].replace(lines[5].split()[2], "nan(ind)")
                path.write_text("\n".join(lines) + "\n")

    return simulate


@pytest.mark.parametrize("garble, message", [("missing", "cannot read"), ("field", "is not a number")])
def test_a_failed_run_is_reported(tmp_path, monkeypatch, garble, message):
    monkeypatch.setattr(sequence, "simulate", fake_ngspice(garble))
    case = sequence.Case("tt", 200e-9, 3e-6)
    result = sequence.execute(case, "SIN(", tmp_path, None, FREQUENCY)
    assert not result.ok and message in result.error
    row = sequence.run_row(result)
    assert row["status"] == "failed" and row["vce_v"] == "" and row["settle_ns"] == ""


def test_a_sweep_with_failed_runs_exits_non_zero(tmp_path, monkeypatch, block, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sequence, "simulate", fake_ngspice("field"))
    _, folder, _ = block
    output = tmp_path / "sequences"
    status = sequence.main(["--corners", "tt", "--longest", "1u", "--spice", str(folder), "--output", str(output)])
    assert status == 1
    with open(output / "widths.csv") as file:
        widths = list(csv.DictReader(file))
    with open(output / "gaps.csv") as file:
        gaps = list(csv.DictReader(file))
    assert len(widths) == sequence.WIDTHS[2] and {row["status"] for row in widths} == {"ok"}
    # every width reads the same, so the shortest is the worst and has its own gap series
    assert len(gaps) == 2 * sequence.GAPS[2] and {row["status"] for row in gaps} == {"failed"}
    assert {row["width_ns"] for row in gaps} == {"2", "200"}
    with open(output / "summary.csv") as file:
        (summary,) = list(csv.DictReader(file))
    assert summary["failed"] == str(2 * sequence.GAPS[2])
    assert (summary["worst_width_ns"], summary["worst_width_vce_v"]) == ("2", "1.55")
    assert summary["settle_ns"] == "" and summary["after_worst_vce_v"] == ""
    assert "failed" in capsys.readouterr().err


def test_a_sweep_that_runs_exits_zero(tmp_path, monkeypatch, block):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sequence, "simulate", fake_ngspice(None))
    _, folder, _ = block
    output = tmp_path / "sequences"
    assert sequence.main(["--corners", "tt", "--longest", "1u", "--spice", str(folder), "--output", str(output)]) == 0
    with open(output / "summary.csv") as file:
        (summary,) = list(csv.DictReader(file))
    assert float(summary["settle_ns"]) == pytest.approx(FROM_BELOW * 10, abs=0.2)
    assert summary["settle_gap_ns"] == "10"
