import math
from pathlib import Path

import numpy as np
import pytest

from luzline import atl, inductor, kit, measure, netlist, ngspice, opcap

COLUMNS = ("s11", "s21", "s12", "s22")


def grid(start=0.1e9, stop=30e9, step=50e6):
    return start + step * np.arange(round((stop - start) / step) + 1)


def write_sp(folder, frequencies, parameters):
    """An sp.txt as the bench writes it; PARAMETERS maps s11, s21, s12 and s22 to arrays or constants."""
    names = ["frequency"] + [f"{name}_{part}" for name in COLUMNS for part in ("re", "im")]
    rows = []
    for index, frequency in enumerate(frequencies):
        row = [frequency]
        for name in COLUMNS:
            value = np.broadcast_to(parameters[name], frequencies.shape)[index]
            row += [value.real, value.imag]
        rows.append(" ".join(f"{item:.12e}" for item in row))
    (folder / measure.SP_FILE).write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")
    return folder


def flat(gain_db=6.0, s11=0.3, s22=0.2, s12=0.1, delay=100e-12, frequencies=None):
    frequencies = grid() if frequencies is None else frequencies
    s21 = 10 ** (gain_db / 20) * np.exp(-2j * math.pi * frequencies * delay)
    return frequencies, {"s11": s11 + 0j, "s21": s21, "s12": s12 + 0j, "s22": s22 + 0j}


def test_figures_of_a_two_port_built_by_hand(tmp_path):
    figures = measure.sp(write_sp(tmp_path, *flat(gain_db=20 * math.log10(2), delay=0)))

    # S11 0.3, S22 0.2, S12 0.1, S21 2: D = 0.06 - 0.2 = -0.14,
    # mu = (1 - 0.09) / (|0.2 + 0.14 * 0.3| + 0.2) = 0.91 / 0.442
    assert figures["s21_avg_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s21_min_db"] == pytest.approx(6.0206, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(20 * math.log10(0.3), abs=1e-9)
    assert figures["s22_max_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-9)
    assert figures["mu_min"] == pytest.approx(0.91 / 0.442, rel=1e-9, abs=0)
    assert figures["gd_ripple_ps"] == pytest.approx(0.0, abs=1e-6)


def test_mu_of_a_complex_two_port(tmp_path):
    # S11 0.3j, S22 0.2, S12 0.1, S21 2: D = -0.2 + 0.06j and D conj(S11) = 0.018 + 0.06j,
    # so mu = 0.91 / (|0.182 - 0.06j| + 0.2) = 0.91 / 0.391635; without the conjugate it would be 2.136
    figures = measure.sp(write_sp(tmp_path, *flat(gain_db=20 * math.log10(2), s11=0.3j, delay=0)))
    assert figures["mu_min"] == pytest.approx(0.91 / (math.sqrt(0.182**2 + 0.06**2) + 0.2), rel=1e-9, abs=0)


@pytest.mark.parametrize("rising, where", [(True, "30 GHz"), (False, "0.1 GHz")])
def test_mu_worst_at_either_end_of_the_sweep(tmp_path, rising, where):
    # |S11| = a runs from 0.1 to 0.9 over the sweep, with S21 1, S12 0.1 and S22 0.001,
    # so D = 0.001 a - 0.1 and mu = (1 - a^2) / (0.001 + a (0.1 - 0.001 a) + 0.1), which falls to
    # 0.19 / 0.19019 at a = 0.9
    frequencies = grid()
    share = (frequencies - frequencies[0]) / (frequencies[-1] - frequencies[0])
    magnitude = 0.1 + 0.8 * (share if rising else 1 - share)
    _, parameters = flat(frequencies=frequencies, gain_db=0, s22=1e-3, delay=0)
    parameters["s11"] = magnitude + 0j
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))
    assert figures["mu_min"] == pytest.approx(0.19 / 0.19019, rel=1e-9, abs=0)
    assert figures["* mu lowest at"] == where


def test_figures_read_the_band_and_the_sweep_only(tmp_path):
    # S21 of -20 dB under the band and +20 dB over it, with S11 of 0.9 outside the band
    frequencies = grid()
    under, over = frequencies < 2e9 - 1, frequencies > 12e9 + 1
    _, parameters = flat(frequencies=frequencies, delay=0)
    parameters["s21"] = np.where(under, 0.1, np.where(over, 10.0, 10 ** 0.5)) + 0j
    parameters["s11"] = np.where(under | over, 0.9, 0.1) + 0j
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))

    assert figures["s21_avg_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s21_min_db"] == pytest.approx(10.0, abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-9)
    # over the band D = 0.18 - 1 = -0.82, so mu = 0.19 / (|0.2 + 0.82 * 0.9| + 1) = 0.19 / 1.938
    assert figures["mu_min"] == pytest.approx(0.19 / 1.938, rel=1e-9, abs=0)
    assert figures["* mu lowest at"] == "12.05 GHz"


@pytest.mark.parametrize("low_end", [True, False])
def test_worst_picks_in_both_orders(tmp_path, low_end):
    frequencies = grid()
    slope = (frequencies - 7e9) / 5e9
    ramp = -slope if low_end else slope
    _, parameters = flat(frequencies=frequencies)
    parameters["s21"] = 10 ** ((8 + ramp) / 20) + 0j
    parameters["s11"] = 10 ** ((-15 + ramp) / 20) + 0j
    parameters["s22"] = 10 ** ((-12 - ramp) / 20) + 0j
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))

    lowest, highest = ("12 GHz", "2 GHz") if low_end else ("2 GHz", "12 GHz")
    assert figures["s21_min_db"] == pytest.approx(7.0, abs=1e-9)
    assert figures["* s21 lowest at"] == lowest
    assert figures["s11_max_db"] == pytest.approx(-14.0, abs=1e-9)
    assert figures["* s11 highest at"] == highest
    assert figures["s22_max_db"] == pytest.approx(-11.0, abs=1e-9)
    assert figures["* s22 highest at"] == lowest
    assert figures["s21_avg_db"] == pytest.approx(8.0, abs=1e-9)


def limit(spec, row, bound):
    value = getattr(spec.row(row), {"min": "minimum", "max": "maximum"}[bound])
    assert value is not None
    return value


def test_just_past_each_limit(tmp_path, default_spec):
    frequencies = grid()
    at_9 = np.isclose(frequencies, 9e9)
    at_25 = np.isclose(frequencies, 25e9)
    _, parameters = flat(frequencies=frequencies)
    # S21 of 6.99 dB with one dip to 4.99 dB, S11 of -9.99 dB at one point, and mu of 0.999 at 25 GHz
    # where S11 = S22 = 0 and S12 S21 = 1.001
    gain = np.where(at_9, 4.99, 6.99 + (6.99 - 4.99) / (np.count_nonzero((frequencies >= 2e9) & (frequencies <= 12e9)) - 1))
    parameters["s21"] = np.where(at_25, 10.0, 10 ** (gain / 20)) + 0j
    parameters["s11"] = np.where(at_9, 10 ** (-9.99 / 20), np.where(at_25, 0.0, 0.1)) + 0j
    parameters["s22"] = np.where(at_25, 0.0, 0.1) + 0j
    parameters["s12"] = np.where(at_25, 0.1001, 0.01) + 0j
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))

    assert figures["s21_avg_db"] == pytest.approx(6.99, abs=1e-9)
    assert figures["s21_avg_db"] < limit(default_spec, "s21_avg", "min")
    assert figures["s21_min_db"] == pytest.approx(4.99, abs=1e-9)
    assert figures["s21_min_db"] < limit(default_spec, "s21_min", "min")
    assert figures["s11_max_db"] == pytest.approx(-9.99, abs=1e-9)
    assert figures["s11_max_db"] > limit(default_spec, "s11", "max")
    assert figures["mu_min"] == pytest.approx(1 / 1.001, rel=1e-9, abs=0)
    assert figures["mu_min"] < limit(default_spec, "mu", "min")
    assert figures["* mu lowest at"] == "25 GHz"


def test_stretch_rows_just_past_their_limits(tmp_path, default_spec):
    # S22 of -7.99 dB at 11 GHz, and a group delay of 100 ps + 25.05 ps cos(2 pi f / 4 GHz),
    # whose phase is -2 pi (100 ps f + 25.05 ps 4 GHz / 2 pi sin(2 pi f / 4 GHz)); the central
    # difference over 50 MHz steps reads the ripple 0.1 % low
    frequencies = grid()
    _, parameters = flat(frequencies=frequencies)
    parameters["s22"] = np.where(np.isclose(frequencies, 11e9), 10 ** (-7.99 / 20), 0.1) + 0j
    ripple, period = 25.05e-12, 4e9
    phase = -2 * math.pi * (100e-12 * frequencies + ripple * period / (2 * math.pi) * np.sin(2 * math.pi * frequencies / period))
    parameters["s21"] = 2 * np.exp(1j * phase)
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))

    assert figures["s22_max_db"] == pytest.approx(-7.99, abs=1e-9)
    assert figures["s22_max_db"] > limit(default_spec, "s22", "max")
    assert figures["gd_ripple_ps"] == pytest.approx(25.05, abs=0.04)
    assert figures["gd_ripple_ps"] > limit(default_spec, "gd_ripple", "max")


def test_group_delay_of_an_all_pass(tmp_path):
    # a first-order all-pass (1 - jw/w0) / (1 + jw/w0) delays by 2/w0 / (1 + (w/w0)^2)
    frequencies = grid()
    corner = 2 * math.pi * 10e9
    ratio = 2 * math.pi * frequencies / corner
    _, parameters = flat(frequencies=frequencies)
    parameters["s21"] = 2 * (1 - 1j * ratio) / (1 + 1j * ratio)
    figures = measure.sp(write_sp(tmp_path, frequencies, parameters))

    delay = measure.group_delay(*measure.two_port(measure.read_table(tmp_path / measure.SP_FILE)))
    exact = 2 / corner / (1 + ratio**2)
    assert delay[1:-1] == pytest.approx(exact[1:-1], rel=1e-3, abs=0)
    band = (frequencies >= 2e9) & (frequencies <= 12e9)
    assert figures["gd_ripple_ps"] == pytest.approx((exact[band].max() - exact[band].min()) / 2 * 1e12, rel=1e-3, abs=0)


def finite_difference_delay(frequencies, s21):
    """-dphi/dw from the phase step between neighbours, at the midpoints and then averaged onto the points."""
    steps = -np.angle(s21[1:] / s21[:-1]) / (2 * math.pi * np.diff(frequencies))
    inner = (steps[1:] + steps[:-1]) / 2
    return np.concatenate([[steps[0]], inner, [steps[-1]]])


@pytest.fixture(scope="module")
def bench_run(tmp_path_factory, default_point, default_spec, default_cells):
    """The sp bench of the default block at tt, on the schematic."""
    folder = tmp_path_factory.mktemp("sp")
    block = sized_block(default_point, default_cells, folder)
    return run_bench(default_point, default_spec.typical(), default_cells, block, folder), folder


def sized_block(point, cells, folder):
    library = folder / "inductor2.lib"
    library.write_text(inductor.library(7e9))
    blocks = dict(netlist.build_blocks(point, list(cells) + [inductor.MODEL], folder))
    return [library, blocks["dpa"]]


def run_bench(point, corner, cells, block, folder):
    netlists = {name: Path(path).read_text() for name, path in cells.items()} | {"dpa": Path(block[1]).read_text()}
    benches = netlist.build_benches(point, list(cells) + ["dpa"], folder / "benches", tone=6e9, netlists=netlists)
    deck = next(path for path in benches if path.name == "sp.sp").read_text()
    includes = block[:1] + [cells[name] for name in sorted(cells)] + block[1:]
    ngspice.run(deck, folder / "run", kit.open_kit(), corner, includes=includes)
    return measure.sp(folder / "run")


def test_group_delay_against_a_finite_difference_of_the_bench(bench_run):
    figures, folder = bench_run
    frequencies, matrix = measure.two_port(measure.read_table(folder / "run" / measure.SP_FILE))
    band = (frequencies >= 2e9) & (frequencies <= 12e9)
    tool = measure.group_delay(frequencies, matrix)[band]
    independent = finite_difference_delay(frequencies, matrix[:, 1, 0])[band]
    assert np.all(independent > 0)
    assert tool == pytest.approx(independent, rel=0.01, abs=0.2e-12)
    ripple = (independent.max() - independent.min()) / 2 * 1e12
    assert figures["gd_ripple_ps"] == pytest.approx(ripple, rel=0.05, abs=0.1)


def shifted(frequencies, above, by):
    frequencies = frequencies.copy()
    frequencies[frequencies > above] += by
    return frequencies


@pytest.mark.parametrize(
    "frequencies, message",
    [
        (grid(0.1e9, 10e9), "does not cover"),
        (grid(0.1e9, 29.95e9), "does not cover"),
        (grid(0.15e9, 30e9), "does not cover"),
        (grid() + 10e6, "does not cover"),
        (grid(step=100e6), "steps more than"),
        (shifted(grid(), 20e9 + 1, 0.1e6), "steps more than"),
        (np.array([0.05e9, 31e9]), "steps more than"),
        (grid()[::-1], "do not rise"),
        (grid()[:1], "do not rise"),
    ],
)
def test_refuses_a_grid_that_does_not_cover_the_rows(tmp_path, frequencies, message):
    _, parameters = flat(frequencies=frequencies)
    write_sp(tmp_path, frequencies, parameters)
    with pytest.raises(measure.MeasureError, match=message):
        measure.sp(tmp_path)


@pytest.mark.parametrize("offset, refused", [(2e3, True), (-2e3, True), (0.5e3, False)])
def test_refuses_a_grid_that_misses_a_band_edge(tmp_path, offset, refused):
    frequencies = grid(step=25e6)
    frequencies[np.isclose(frequencies, 2e9)] += offset
    _, parameters = flat(frequencies=frequencies)
    write_sp(tmp_path, frequencies, parameters)
    if refused:
        with pytest.raises(measure.MeasureError, match="band edge 2 GHz"):
            measure.sp(tmp_path)
    else:
        assert measure.sp(tmp_path)["s21_avg_db"] == pytest.approx(6.0, abs=1e-9)


def test_budget_refuses_a_cell_without_gain():
    class Dead:
        def admittance(self, frequency):
            return np.array([[1e-3, 0], [0, 1e-3]], dtype=complex)

    with pytest.raises(atl.AtlError, match="not a positive number"):
        atl.budget(Dead(), 4, 50.0, grid(2e9, 12e9))


def test_refuses_a_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.sp(tmp_path)


def test_refuses_a_truncated_file(tmp_path):
    write_sp(tmp_path, *flat())
    path = tmp_path / measure.SP_FILE
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(measure.MeasureError):
        measure.sp(tmp_path)

    lines = text.splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.sp(tmp_path)


def test_refuses_a_nan(tmp_path):
    write_sp(tmp_path, *flat())
    path = tmp_path / measure.SP_FILE
    lines = path.read_text().splitlines()
    fields = lines[100].split()
    fields[3] = "nan"
    lines[100] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="s21_re is nan"):
        measure.sp(tmp_path)


def test_refuses_a_missing_column(tmp_path):
    write_sp(tmp_path, *flat())
    path = tmp_path / measure.SP_FILE
    path.write_text(path.read_text().replace("s22_im", "s33_im", 1))
    with pytest.raises(measure.MeasureError, match="no column s22_im"):
        measure.sp(tmp_path)


def test_refuses_a_mu_that_cannot_be_computed(tmp_path):
    # with |S11| = 1 and S12 = 0 both the numerator and the denominator of mu are zero
    frequencies, parameters = flat(s11=1.0, s12=0.0)
    write_sp(tmp_path, frequencies, parameters)
    with pytest.raises(measure.MeasureError, match="mu is not a finite number"):
        measure.sp(tmp_path)


def test_the_command_prints_no_figure_on_a_refusal(tmp_path, capsys):
    assert measure.main(["sp", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "cannot read" in captured.err


@pytest.mark.parametrize("corner_name", ["tt", "slow_hot"])
def test_gain_budget_against_the_bench(tmp_path, default_point, default_spec, default_cells, corner_name):
    corner = next(corner for corner in default_spec.corners if corner.name == corner_name)
    cell = opcap.operating_point(default_point, default_cells, kit.open_kit(), corner, tmp_path / "opcap")
    band = grid(2e9, 12e9)
    budget = atl.budget(cell, default_point["block.cells"] // 2, default_point["lines.output.impedance"], band)
    figures = run_bench(default_point, corner, default_cells, sized_block(default_point, default_cells, tmp_path), tmp_path)
    # the 75 ohm back termination sends 0.6 of the current forward where the budget takes 0.5 (+1.6 dB),
    # and the loops lose some of that again
    assert figures["s21_avg_db"] - budget.mean_db == pytest.approx(0.5, abs=1.0)
