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
# the bench's EN low time between the pulses, and its run past each fall
GAP = 1e-6
TAIL = 20e-9
# the gap carries no figure, so it is sampled coarsely
COARSE = 1e-9


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def enable_files(folder, shape, again=None, rise=5e-9, high=200e-9, count=2, step=5e-12, off=0.001):
    """COUNT pulses of EN, each high for HIGH and GAP apart, the first rising at RISE, and a tone at
    the load whose envelope is SHAPE(time since the rise) in the first pulse and AGAIN (or SHAPE) in
    the later ones."""
    write(folder / measure.ENABLE_SETUP, ["setup", "frequency"], [[0, FREQUENCY]])
    shapes = [shape] + [again or shape] * (count - 1)
    rises = [rise + index * (high + GAP) for index in range(count)]

    # whole steps, so that the fine and coarse stretches join without a repeated time
    def ticks(time):
        return int(round(time / step))

    coarse = ticks(COARSE)
    pieces, start = [], 0
    for begin in rises[1:]:
        pieces.append(np.arange(start, ticks(begin - GAP + TAIL)))
        pieces.append(np.arange(ticks(begin - GAP + TAIL), ticks(begin - TAIL), coarse))
        start = ticks(begin - TAIL)
    pieces.append(np.arange(start, ticks(rises[-1] + high + TAIL) + 1))
    times = np.concatenate(pieces) * step

    en = np.zeros_like(times)
    envelope = np.full_like(times, off)
    for begin, pulse_shape in zip(rises, shapes):
        inside = (times >= begin) & (times < begin + high)
        en[inside] = 1.2
        envelope[inside] = pulse_shape(times[inside] - begin)
    vl = envelope * np.sin(2 * math.pi * FREQUENCY * times)
    write(folder / measure.ENABLE_FILE, ["time", "en", "vl"], list(zip(times, en, vl)))


def rc(tau):
    return lambda t: 0.04 * (1 - np.exp(-t / tau))


def step_at(time, offset_db=1.0):
    """An output OFFSET_DB under its final level until TIME after EN rises, and then at it."""
    return lambda t: np.where(t < time, 0.04 * 10 ** (-offset_db / 20), 0.04)


def test_settling_of_an_rc_step_from_below(tmp_path):
    tau = 10e-9
    enable_files(tmp_path, rc(tau))
    figures = measure.enable(tmp_path)
    assert figures["settle_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert figures["settle_first_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert figures["settle_again_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert figures["out_on_mv"] == pytest.approx(40, rel=1e-2)
    assert "* not settled" not in figures


def test_settling_of_an_overshoot_from_above(tmp_path):
    tau = 8e-9
    enable_files(tmp_path, lambda t: 0.04 * (1 + 0.5 * np.exp(-t / tau)))
    figures = measure.enable(tmp_path)
    assert figures["settle_first_ns"] == pytest.approx(FROM_ABOVE * tau * 1e9, abs=0.2)
    assert figures["settle_again_ns"] == pytest.approx(FROM_ABOVE * tau * 1e9, abs=0.2)


def test_settling_is_read_from_the_rising_edge(tmp_path):
    tau = 10e-9
    enable_files(tmp_path, rc(tau), rise=40e-9, high=160e-9)
    figures = measure.enable(tmp_path)
    assert figures["settle_first_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)
    assert figures["settle_again_ns"] == pytest.approx(FROM_BELOW * tau * 1e9, abs=0.2)


@pytest.mark.parametrize("offset, outside", [(0.49, False), (0.51, True)])
def test_a_step_just_on_each_side_of_the_band(tmp_path, offset, outside):
    """The output sits OFFSET dB off its final level until 60 ns after each rise and then steps there."""
    enable_files(tmp_path, step_at(60e-9, offset))
    figures = measure.enable(tmp_path)
    for name in ("settle_first_ns", "settle_again_ns"):
        if outside:
            assert figures[name] == pytest.approx(60, abs=0.2)
        else:
            assert figures[name] < 0.2


@pytest.mark.parametrize("first_tau, again_tau, setter", [(10e-9, 6e-9, "the first rise"), (6e-9, 10e-9, "the rise 1000 ns after EN fell")])
def test_the_slower_rise_sets_the_settling(tmp_path, first_tau, again_tau, setter):
    enable_files(tmp_path, rc(first_tau), again=rc(again_tau))
    figures = measure.enable(tmp_path)
    assert figures["settle_first_ns"] == pytest.approx(FROM_BELOW * first_tau * 1e9, abs=0.2)
    assert figures["settle_again_ns"] == pytest.approx(FROM_BELOW * again_tau * 1e9, abs=0.2)
    assert figures["settle_ns"] == max(figures["settle_first_ns"], figures["settle_again_ns"])
    assert figures["settle_ns"] == pytest.approx(FROM_BELOW * 10, abs=0.2)
    assert figures["* settle_ns set by"] == setter
    assert "* not settled" not in figures


def test_a_late_second_rise_fails_the_limit(tmp_path, default_spec):
    """The first rise settles well inside the settle row's limit and the second just past it."""
    limit = default_spec.row("settle").maximum
    enable_files(tmp_path, rc(10e-9), again=step_at((limit + 0.5) * 1e-9))
    figures = measure.enable(tmp_path)
    assert figures["settle_first_ns"] == pytest.approx(FROM_BELOW * 10, abs=0.2)
    assert limit < figures["settle_again_ns"] < limit + 1
    assert figures["settle_ns"] == figures["settle_again_ns"]
    assert figures["* settle_ns set by"].startswith("the rise ")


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


@pytest.mark.parametrize("count", [1, 3])
def test_refuses_other_than_two_pulses(tmp_path, count):
    enable_files(tmp_path, rc(10e-9), count=count)
    with pytest.raises(measure.MeasureError, match=f"not {count} rises and {count} falls"):
        measure.enable(tmp_path)


def test_refuses_missing_files_and_columns(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.enable(tmp_path)
    enable_files(tmp_path, lambda t: 0.04 + 0 * t)
    text = (tmp_path / measure.ENABLE_FILE).read_text().replace("time en vl", "time en vout", 1)
    (tmp_path / measure.ENABLE_FILE).write_text(text)
    with pytest.raises(measure.MeasureError, match="no column vl"):
        measure.enable(tmp_path)


def removed(path):
    path.unlink()


def not_a_number(path):
    lines = path.read_text().splitlines()
    lines[1] = " ".join(lines[1].split()[:-1] + ["6GHz"])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", [measure.ENABLE_SETUP, measure.ENABLE_FILE])
@pytest.mark.parametrize("edit, message", [(removed, "cannot read"), (not_a_number, "is not a number")])
def test_refuses_a_missing_or_garbled_file(tmp_path, name, edit, message):
    enable_files(tmp_path, rc(10e-9))
    edit(tmp_path / name)
    with pytest.raises(measure.MeasureError, match=f"{name}.*{message}"):
        measure.enable(tmp_path)


def cut_short(lines):
    """The run stopped 100 ns into the second pulse."""
    return lines[:1] + [line for line in lines[1:] if float(line.split()[0]) < 5e-9 + 200e-9 + GAP + 100e-9]


def extra_field(lines):
    lines[400] = lines[400] + " 1"
    return lines


# a run that stops before EN falls again has no second falling edge to read the final level against
@pytest.mark.parametrize("edit, message", [(cut_short, "not 2 rises and 1 falls"), (extra_field, "fields")])
def test_refuses_a_truncated_run_or_a_garbled_line(tmp_path, edit, message):
    enable_files(tmp_path, lambda t: 0.04 + 0 * t)
    path = tmp_path / measure.ENABLE_FILE
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        measure.enable(tmp_path)


def test_enable_deck_pulses_and_pauses(default_point):
    deck = netlist.render(netlist.TEMPLATES / "enable.sp.j2", default_point, own=["dpa"], tone=FREQUENCY)
    lines = deck.splitlines()

    # a period of 200 ns high, one 1 ns edge and the 1 us gap
    assert "ven en 0 DC 0 PULSE(0 1.2 5n 1n 1n 200n 1.201u)" in lines
    assert "vgate gate 0 DC 1 PWL(0 1 207n 1 208n 0 1.2u 0 1.201u 1)" in lines
    assert "bsrc src 0 V = v(sine) * v(gate)" in lines

    # pauses after the turn-off and before the tone returns
    index = lines.index("tran 10p 1.426u")
    assert lines[index - 2 : index] == ["stop when time = 607n", "stop when time = 1.2u"]
    assert lines[index + 1 : index + 5] == ["set nostepsizelimit", "resume", "unset nostepsizelimit", "resume"]
    assert sum(line.startswith("stop when") for line in lines) == 2
    assert sum(line.startswith("tran ") for line in lines) == 1


def test_enable_bench_on_an_rc_stand_in(tmp_path, default_point, default_spec):
    """The enable deck and post script on a block whose gain follows EN through a 10 ns RC."""
    deck = netlist.render(netlist.TEMPLATES / "enable.sp.j2", default_point, own=["dpa"], tone=FREQUENCY)
    printed = ngspice.run(
        deck, tmp_path, kit.open_kit(), default_spec.typical(), ["ion_ma", "ioff_ua"], [CASES / "enable" / "rc_gain.spice"]
    )
    assert printed["ion_ma"] == pytest.approx(20, rel=1e-3)
    assert printed["ioff_ua"] == pytest.approx(20e3, rel=1e-3)

    # the RC follows EN's 1 ns ramp, which delays it by half the ramp against EN at 50 %
    figures = measure.enable(tmp_path)
    assert figures["settle_ns"] == pytest.approx(FROM_BELOW * 10, abs=0.4)
    assert figures["settle_again_ns"] == pytest.approx(figures["settle_first_ns"], abs=0.2)
