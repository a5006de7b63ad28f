import math

import numpy as np
import pytest

from luzline import measure
from test_block_stress import stress_files

TONE = 6e9
I_ON = 20e-3
I_OFF = 1e-6
RISE, FALL = 5e-9, 205e-9
STOP = FALL + 1.5e-6
# the tone's wiggle on the current that the block draws over its current with EN low
WIGGLE = 0.002
# the rows' limits, which signoff judges
TAIL_LIMIT_NS, OFF_LIMIT_NS = 150, 300


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def even(step=20e-12):
    return np.arange(0, STOP + step / 2, step)


def uneven():
    """Coarse while EN is high, fine from 2 ns before EN falls to 20 ns after, then medium."""
    return np.concatenate(
        (np.arange(0, FALL - 2e-9, 100e-12), np.arange(FALL - 2e-9, FALL + 20e-9, 5e-12), np.arange(FALL + 20e-9, STOP + 1e-12, 50e-12))
    )


def flat(t):
    return I_ON + 0 * t


def turnoff_files(folder, after, before=flat, times=None, off=I_OFF):
    """EN high from RISE to FALL; the supply current is OFF, plus BEFORE(time) while EN is high and
    AFTER(time since FALL) from FALL on, with the tone's wiggle on that part."""
    times = even() if times is None else times
    high = (times >= RISE) & (times < FALL)
    since = np.maximum(times - FALL, 0)
    drawn = np.where(high, before(times), np.where(times >= FALL, after(since), 0.0))
    ivcc = off + drawn * (1 + WIGGLE * np.sin(2 * math.pi * TONE * times))
    write(folder / measure.TURNOFF_OFF_FILE, ["ivcc"], [[off]])
    write(folder / measure.TURNOFF_FILE, ["time", "en", "ivcc"], list(zip(times, np.where(high, 1.2, 0.0), ivcc)))


def decay(tau, level=I_ON):
    return lambda t: level * np.exp(-t / tau)


def tau_for_tail(tail_ns):
    """The time constant whose decay gives TAIL_NS: the on level that is read includes I_OFF."""
    return tail_ns * 1e-9 * (I_ON + I_OFF) / I_ON


def tau_for_off(off_ns):
    """The time constant whose decay over I_OFF falls through OFF_FRACTION of the on level at OFF_NS."""
    return off_ns * 1e-9 / math.log(I_ON / (measure.OFF_FRACTION * (I_ON + I_OFF) - I_OFF))


@pytest.mark.parametrize("tau", [5e-9, 50e-9, 200e-9])
def test_an_exponential_turn_off(tmp_path, tau):
    turnoff_files(tmp_path, decay(tau))
    figures = measure.turnoff(tmp_path)
    assert figures["tail_ns"] == pytest.approx(tau * 1e9, rel=0.01)
    assert figures["off_ns"] == pytest.approx(tau * math.log(100) * 1e9, rel=0.01)


@pytest.mark.parametrize("built, over", [(150.5, True), (149.5, False)])
def test_a_tail_just_on_each_side_of_its_limit(tmp_path, built, over):
    turnoff_files(tmp_path, decay(tau_for_tail(built)))
    assert (measure.turnoff(tmp_path)["tail_ns"] > TAIL_LIMIT_NS) == over


@pytest.mark.parametrize("built, over", [(300.5, True), (299.5, False)])
def test_an_off_time_just_on_each_side_of_its_limit(tmp_path, built, over):
    turnoff_files(tmp_path, decay(tau_for_off(built)))
    assert (measure.turnoff(tmp_path)["off_ns"] > OFF_LIMIT_NS) == over


def test_a_current_that_rises_again_is_read_at_its_last_crossing(tmp_path):
    """Off at 92 ns, then a triangle of 3 % from 300 to 340 ns that falls through 1 % at 333.3 ns."""
    tau = 20e-9
    bump = lambda t: 0.03 * I_ON * np.clip(1 - np.abs(t - 320e-9) / 20e-9, 0, None)
    turnoff_files(tmp_path, lambda t: decay(tau)(t) + bump(t))
    assert measure.turnoff(tmp_path)["off_ns"] == pytest.approx(1000 / 3, abs=0.1)


def test_a_current_under_1_pct_from_the_fall_is_off_at_once(tmp_path):
    turnoff_files(tmp_path, decay(1e-9, level=0.005 * I_ON))
    assert measure.turnoff(tmp_path)["off_ns"] == 0


@pytest.mark.parametrize("off", [0.0, I_OFF, 100e-6])
def test_the_current_with_en_low_is_subtracted(tmp_path, off):
    # unsubtracted, 100 uA over the 1.5 us would add 7.5 ns to a tail of 20 ns
    tau = 20e-9
    turnoff_files(tmp_path, decay(tau), off=off)
    assert measure.turnoff(tmp_path)["tail_ns"] == pytest.approx(tau * 1e9, rel=0.01)


def test_unequal_steps_read_as_an_even_grid(tmp_path):
    """The on level still creeps up 5 % over the last 10 ns, where the uneven grid is fine at the end."""
    creeping = lambda t: I_ON * (0.95 + 0.05 * np.clip((t - FALL + measure.ON_READ) / measure.ON_READ, 0, 1))
    turnoff_files(tmp_path, decay(50e-9), creeping)
    reference = measure.turnoff(tmp_path)
    turnoff_files(tmp_path, decay(50e-9), creeping, times=uneven())
    figures = measure.turnoff(tmp_path)
    for name in ("tail_ns", "off_ns"):
        assert figures[name] == pytest.approx(reference[name], rel=0.01)


def test_refuses_a_current_still_over_1_pct_at_the_end(tmp_path):
    turnoff_files(tmp_path, decay(400e-9))
    with pytest.raises(measure.MeasureError, match="still at or above 1%"):
        measure.turnoff(tmp_path)


def no_run(folder):
    (folder / measure.TURNOFF_FILE).unlink()


def no_off_point(folder):
    (folder / measure.TURNOFF_OFF_FILE).unlink()


def no_current(folder):
    path = folder / measure.TURNOFF_FILE
    path.write_text(path.read_text().replace("time en ivcc", "time en icc", 1))


def extra_field(folder):
    path = folder / measure.TURNOFF_FILE
    lines = path.read_text().splitlines()
    lines[400] = lines[400] + " 1"
    path.write_text("\n".join(lines) + "\n")


def two_off_rows(folder):
    write(folder / measure.TURNOFF_OFF_FILE, ["ivcc"], [[I_OFF], [I_OFF]])


def cut_before_the_fall(folder):
    path = folder / measure.TURNOFF_FILE
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:5000]) + "\n")


@pytest.mark.parametrize(
    "edit, message",
    [
        (no_run, "turnoff.txt: cannot read"),
        (no_off_point, "turnoff_off.txt: cannot read"),
        (no_current, "no column ivcc"),
        (extra_field, "fields"),
        (two_off_rows, "one row"),
        (cut_before_the_fall, "rise once and then fall once"),
    ],
)
def test_refuses_missing_files_and_columns_and_garbled_runs(tmp_path, edit, message):
    turnoff_files(tmp_path, decay(20e-9))
    edit(tmp_path)
    with pytest.raises(measure.MeasureError, match=message):
        measure.turnoff(tmp_path)


def test_stress_reports_the_turn_off(tmp_path):
    # the helper of the stress tests writes a turn-off of 50 ns
    stress_files(tmp_path)
    figures = measure.stress(tmp_path)
    assert figures["tail_ns"] == pytest.approx(50, rel=0.01)
    assert figures["off_ns"] == pytest.approx(50 * math.log(100), rel=0.01)


def test_the_stress_command_fails_without_the_turn_off(tmp_path, capsys):
    stress_files(tmp_path)
    (tmp_path / measure.TURNOFF_FILE).unlink()
    assert measure.main(["stress", str(tmp_path)]) != 0
    assert "turnoff.txt" in capsys.readouterr().err
