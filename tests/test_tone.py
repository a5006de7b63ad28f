import math
from pathlib import Path

import numpy as np
import pytest

from luzline import kit, measure, netlist, ngspice

CASES = Path(__file__).parent / "cases"
TEMPLATES = netlist.TEMPLATES
LEVELS = [-20] + list(range(-10, 9))
FREQUENCY = 6e9
# the stand-in amplifier of tests/cases/tone/cubic.spice
GM, G3, SUPPLY = 0.1, -0.16, 20e-3


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def fixture_gain(point, frequency=FREQUENCY):
    """Load voltage per unit of current drawn from RFOUT, through the fixture's choke and DC block."""
    omega = 2 * math.pi * frequency
    load, choke, block = point["fixture.load"], point["fixture.choke"], point["fixture.dc_block"]
    branch = load + 1 / (1j * omega * block)
    node = 1 / (1 / (1j * omega * choke) + 1 / branch)
    return abs(node * load / branch)


def cubic_gain_db(amplitude, transfer):
    """Gain of the cubic stand-in at an input amplitude, from its fundamental current."""
    fundamental = GM + 0.75 * G3 * amplitude**2
    return 20 * math.log10(transfer * fundamental)


def amplitude_of(dbm, source=50.0):
    """Input amplitude of a matched 50 ohm input at an available power."""
    return math.sqrt(8 * source * 1e-3 * 10 ** (dbm / 10)) / 2


def hand_compression(transfer, supply_w):
    """Output 1 dB point and PAE of the cubic stand-in, by bisection on its gain law."""
    reference = cubic_gain_db(amplitude_of(LEVELS[0]), transfer)
    low, high = amplitude_of(LEVELS[0]), 0.9 * math.sqrt(-GM / G3)
    for _ in range(200):
        middle = (low + high) / 2
        if cubic_gain_db(middle, transfer) > reference - 1:
            low = middle
        else:
            high = middle
    amplitude = (low + high) / 2
    available = 10 * math.log10(amplitude**2 / (2 * 50) / 1e-3)
    output = 1e-3 * 10 ** ((available + reference - 1) / 10)
    input_w = amplitude**2 / (2 * 50)
    return available + reference - 1, 100 * (output - input_w) / supply_w


def synthetic_sweep(folder, gm=GM, g3=G3, levels=LEVELS, points=1000, step=4e-12, stop=20e-9):
    """Tone files of an ideal cubic amplifier with a unit fixture, as the deck would write them."""
    rows = [[value, 1, FREQUENCY, 50, 50, stop, points * step] for value in levels]
    write(folder / measure.TONE_LEVELS, ["level"] + list(measure.TONE_COLUMNS), [[i] + r for i, r in enumerate(rows)])
    times = stop - points * step + step * np.arange(points + 1)
    phase = 2 * math.pi * FREQUENCY * times
    for index, value in enumerate(levels):
        amplitude = amplitude_of(value)
        vi = amplitude * np.sin(phase)
        current = gm * vi + g3 * vi**3
        columns = [times, 2 * vi, vi, vi / 50, -50 * current, 2.5 + 0 * times, SUPPLY + 0 * times, 1.2 + 0 * times, 0 * times]
        write(folder / f"tone_{index}.txt", measure.TONE_WAVES, list(zip(*columns)))


def test_fundamental_of_a_known_sine():
    times = np.arange(0, 4e-9, 4e-12)
    amplitude, mean = measure.fundamental(times, 0.3 + 0.2 * np.cos(2 * math.pi * FREQUENCY * times + 0.4), FREQUENCY)
    assert abs(amplitude) == pytest.approx(0.2, rel=1e-3)
    assert np.angle(amplitude) == pytest.approx(0.4, abs=1e-2)
    assert mean == pytest.approx(0.3, rel=1e-3)


def test_fundamental_refuses_a_short_window():
    times = np.arange(0, 2e-9, 4e-12)
    with pytest.raises(measure.MeasureError, match="less than 18 periods"):
        measure.fundamental(times, np.sin(2 * math.pi * FREQUENCY * times), FREQUENCY)


def test_cubic_amplifier_against_hand(tmp_path):
    synthetic_sweep(tmp_path)
    figures = measure.tone(tmp_path)
    op1db, pae = hand_compression(1.0 * 50, 2.5 * SUPPLY)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.05)
    assert figures["pae_pct"] == pytest.approx(pae, rel=0.03)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GM * 50), abs=0.02)


def test_a_stronger_cubic_term_compresses_earlier(tmp_path):
    synthetic_sweep(tmp_path)
    weak = measure.tone(tmp_path)["op1db_dbm"]
    synthetic_sweep(tmp_path, g3=2 * G3)
    strong = measure.tone(tmp_path)["op1db_dbm"]
    # twice the cubic term lowers the 1 dB point by 3 dB
    assert weak - strong == pytest.approx(10 * math.log10(2), abs=0.1)


def test_a_linear_amplifier_does_not_compress(tmp_path):
    synthetic_sweep(tmp_path, g3=0.0)
    with pytest.raises(measure.MeasureError, match="does not fall 1 dB"):
        measure.tone(tmp_path)


@pytest.mark.parametrize("drop, found", [(0.99, False), (1.01, True)])
def test_compression_just_on_each_side_of_1_db(drop, found):
    levels = [measure.Level(p, 1e-3 * 10 ** (p / 10), 0, 1e-3 * 10 ** ((p + 10 - (drop if p == 0 else 0)) / 10), 1) for p in (-20, -10, 0)]
    if found:
        available, index, fraction = measure.compression(levels)
        assert index == 2 and fraction == pytest.approx(1 / drop, rel=1e-6)
    else:
        with pytest.raises(measure.MeasureError):
            measure.compression(levels)


def test_compression_takes_the_first_crossing():
    gains = [10.0, 9.5, 8.8, 9.2, 8.0]
    levels = [measure.Level(p, 1e-3 * 10 ** (p / 10), 0, 1e-3 * 10 ** ((p + g) / 10), 1) for p, g in zip((-20, -3, -2, -1, 0), gains)]
    available, index, fraction = measure.compression(levels)
    assert index == 2
    assert available == pytest.approx(-3 + 0.5 / 0.7, abs=1e-9)


def test_refuses_a_missing_level_file(tmp_path):
    synthetic_sweep(tmp_path)
    (tmp_path / "tone_3.txt").unlink()
    with pytest.raises(measure.MeasureError, match="tone_3.txt"):
        measure.tone(tmp_path)


def truncate(lines):
    return lines[:-100]


def garble(lines):
    lines[50] = lines[50].replace(" ", " x", 1)
    return lines


@pytest.mark.parametrize("edit, message", [(truncate, "not over the last"), (garble, "not a number")])
def test_refuses_a_truncated_or_garbled_waveform(tmp_path, edit, message):
    synthetic_sweep(tmp_path)
    path = tmp_path / "tone_2.txt"
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(measure.MeasureError, match=message):
        measure.tone(tmp_path)


# the source's available power 1.09 % and 0.90 % off the level that the plan names, and 12 % off
@pytest.mark.parametrize("level, refused", [("-20.047", True), ("-20.039", False), ("-19.5", True)])
def test_a_source_off_its_level(tmp_path, level, refused):
    synthetic_sweep(tmp_path)
    path = tmp_path / measure.TONE_LEVELS
    path.write_text(path.read_text().replace("\n0 -20 ", f"\n0 {level} ", 1))
    if refused:
        with pytest.raises(measure.MeasureError, match="not the"):
            measure.tone(tmp_path)
    else:
        measure.tone(tmp_path)


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda rows: rows.__setitem__(3, rows[3][:2] + [0] + rows[3][3:]), "two or more from the first"),
        (lambda rows: rows.__setitem__(2, [rows[2][0], -12] + rows[2][2:]), "do not rise"),
        (lambda rows: rows.__setitem__(1, rows[1][:3] + [7e9] + rows[1][4:]), "one positive value"),
    ],
)
def test_refuses_a_garbled_plan(tmp_path, change, message):
    synthetic_sweep(tmp_path)
    rows = [[float(x) for x in line.split()] for line in (tmp_path / measure.TONE_LEVELS).read_text().splitlines()[1:]]
    change(rows)
    write(tmp_path / measure.TONE_LEVELS, ["level"] + list(measure.TONE_COLUMNS), rows)
    with pytest.raises(measure.MeasureError, match=message):
        measure.tone(tmp_path)


def test_tone_bench_on_the_cubic_stand_in(tmp_path, default_point, default_spec):
    """The tone deck and post script on an amplifier whose compression is known by hand."""
    deck = netlist.render(TEMPLATES / "tone.sp.j2", default_point, own=["dpa"], tone=FREQUENCY)
    corner = default_spec.typical()
    ngspice.run(deck, tmp_path, kit.open_kit(), corner, includes=[CASES / "tone" / "cubic.spice"])
    figures = measure.tone(tmp_path)
    transfer = fixture_gain(default_point)
    op1db, pae = hand_compression(transfer, corner.vdd * SUPPLY)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GM * transfer), abs=0.05)
    assert figures["op1db_dbm"] == pytest.approx(op1db, abs=0.1)
    assert figures["pae_pct"] == pytest.approx(pae, rel=0.05)
