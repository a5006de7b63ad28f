import math
from pathlib import Path

import numpy as np
import pytest

from luzline import kit, measure, netlist, ngspice

CASES = Path(__file__).parent / "cases"
FREQUENCY = 6e9
# a settling exponential enters the 0.5 dB band after this many time constants, from below and above
FROM_BELOW = math.log(1 / (1 - 10 ** (-0.5 / 20)))
FROM_ABOVE = math.log(0.5 / (10 ** (0.5 / 20) - 1))


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def enable_files(folder, shape, rise=5e-9, fall=205e-9, stop=225e-9, step=5e-12, off=0.001):
    """EN high from RISE to FALL, and a tone at the load whose envelope is SHAPE(time since RISE)."""
    write(folder / measure.ENABLE_SETUP, ["setup", "frequency"], [[0, FREQUENCY]])
    times = np.arange(0, stop + step / 2, step)
    en = np.where((times >= rise) & (times < fall), 1.2, 0.0)
    since = times - rise
    envelope = np.where(since >= 0, shape(np.maximum(since, 0)), off)
    envelope = np.where(times >= fall, off, envelope)
    vl = envelope * np.sin(2 * math.pi * FREQUENCY * times)
    write(folder / measure.ENABLE_FILE, ["time", "en", "vl"], list(zip(times, en, vl)))


def test_settling_of_an_rc_step_from_below(tmp_path):
    tau = 10e-9
    enable_files(tmp_path, lambda t: 0.04 * (1 - np.exp(-t / tau)))
    figures = measure.enable(tmp_path)
    assert figures["settle_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert figures["out_on_mv"] == pytest.approx(40, rel=1e-2)
    assert "* not settled" not in figures


def test_settling_of_an_overshoot_from_above(tmp_path):
    tau = 8e-9
    enable_files(tmp_path, lambda t: 0.04 * (1 + 0.5 * np.exp(-t / tau)))
    assert measure.enable(tmp_path)["settle_ns"] == pytest.approx(FROM_ABOVE * tau * 1e9, abs=0.2)


def test_settling_is_read_from_the_rising_edge(tmp_path):
    tau = 10e-9
    enable_files(tmp_path, lambda t: 0.04 * (1 - np.exp(-t / tau)), rise=40e-9, fall=200e-9)
    assert measure.enable(tmp_path)["settle_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)


@pytest.mark.parametrize("offset, outside", [(0.49, False), (0.51, True)])
def test_a_step_just_on_each_side_of_the_band(tmp_path, offset, outside):
    """The output sits OFFSET dB off its final level until 60 ns after EN and then steps there."""
    below = 0.04 * 10 ** (-offset / 20)
    enable_files(tmp_path, lambda t: np.where(t < 60e-9, below, 0.04))
    settle = measure.enable(tmp_path)["settle_ns"]
    if outside:
        assert settle == pytest.approx(60, abs=0.2)
    else:
        assert settle < 0.2


def test_an_output_still_moving_at_the_end(tmp_path):
    enable_files(tmp_path, lambda t: 0.04 * np.exp(t / 50e-9))
    figures = measure.enable(tmp_path)
    assert figures["* not settled"].startswith("the output still leaves")
    assert figures["settle_ns"] > 190


def test_an_output_that_does_not_turn_on(tmp_path):
    enable_files(tmp_path, lambda t: 0.001 + 0 * t)
    figures = measure.enable(tmp_path)
    assert figures["settle_ns"] == pytest.approx(200, abs=0.01)
    assert "does not rise" in figures["* not settled"]


def test_refuses_missing_files_and_columns(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path)
    enable_files(tmp_path, lambda t: 0.04 + 0 * t)
    text = (tmp_path / measure.ENABLE_FILE).read_text().replace("time en vl", "time en vout", 1)
    (tmp_path / measure.ENABLE_FILE).write_text(text)
    with pytest.raises(measure.MeasureError, match="no column vl"):
        measure.enable(tmp_path)


def first_half(lines):
    return lines[: len(lines) // 2]


def extra_field(lines):
    lines[400] = lines[400] + " 1"
    return lines


# a run that stops before EN falls has no falling edge to read the final level against
@pytest.mark.parametrize("edit, message", [(first_half, "rise once and then fall once"), (extra_field, "fields")])
def test_refuses_a_truncated_run_or_a_garbled_line(tmp_path, edit, message):
    enable_files(tmp_path, lambda t: 0.04 + 0 * t)
    path = tmp_path / measure.ENABLE_FILE
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        measure.enable(tmp_path)


def test_enable_bench_on_an_rc_stand_in(tmp_path, default_point, default_spec):
    """The enable deck and post script on a block whose gain follows EN through a 10 ns RC."""
    deck = netlist.render(netlist.TEMPLATES / "enable.sp.j2", default_point, own=["dpa"], tone=FREQUENCY)
    printed = ngspice.run(
        deck, tmp_path, kit.open_kit(), default_spec.typical(), ["ion_ma", "ioff_ua"], [CASES / "enable" / "rc_gain.spice"]
    )
    assert printed["ion_ma"] == pytest.approx(20, rel=1e-3)
    assert printed["ioff_ua"] == pytest.approx(20e3, rel=1e-3)
    # the RC follows EN's 1 ns ramp, which delays it by half the ramp against EN at 50 %
    assert measure.enable(tmp_path)["settle_ns"] == pytest.approx(FROM_BELOW * 10, abs=0.4)
