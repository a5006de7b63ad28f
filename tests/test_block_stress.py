import math
from pathlib import Path

import pytest

from luzline import kit, measure, netlist, ngspice
from test_tone import FREQUENCY, G3, GM, amplitude_of, cubic_gain_db, fixture_gain, synthetic_sweep

CASES = Path(__file__).parent / "cases"
NPN = ("vce", "vcb", "veb")
MOS = tuple(f"mos_m_{pair}" for pair in netlist.MOS_PAIRS)


def write(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.10g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def columns(npn=("q1", "q2")):
    return [f"{kind}_{device}" for device in npn for kind in NPN] + list(MOS)


def stress_files(folder, states=None, tone_rows=None, npn=("q1", "q2")):
    """Rows of highest values for each state; unnamed figures are 0.5 V."""
    names = columns(npn)
    synthetic_sweep(folder)
    levels, _ = measure.tone_sweep(folder)
    _, index, _ = measure.compression(levels)
    for state in measure.BLOCK_STATES:
        values = dict.fromkeys(names, 0.5) | (states or {}).get(state, {})
        write(folder / f"stress_{state}.txt", ["state"] + names, [[0] + [values[n] for n in names]])
    for level in range(len(levels)):
        values = dict.fromkeys(names, 0.5) | (tone_rows or {}).get(level, {})
        write(folder / f"stress_tone_{level}.txt", ["state"] + names, [[0] + [values[n] for n in names]])
    # a turn-off of 20 mA over 1 uA with a time constant of 50 ns, EN high from 5 to 205 ns, at 1 ns
    write(folder / measure.TURNOFF_OFF_FILE, ["ivcc"], [[1e-6]])
    times = [step * 1e-9 for step in range(1706)]
    on = lambda t: 20e-3 * math.exp(-max(t - 205e-9, 0) / 50e-9) if t >= 5e-9 else 0
    rows = [[t, 1.2 if 5e-9 <= t < 205e-9 else 0, 1e-6 + on(t)] for t in times]
    write(folder / measure.TURNOFF_FILE, ["time", "en", "ivcc"], rows)
    return index


@pytest.mark.parametrize("first, second, worst", [(1.2, 1.5, "q2"), (1.5, 1.2, "q1")])
def test_worst_device_in_both_orders(tmp_path, first, second, worst):
    stress_files(tmp_path, {"on": {"vce_q1": first, "vce_q2": second}})
    figures = measure.stress(tmp_path)
    assert figures["vce_max_v"] == max(first, second)
    assert figures["* vce worst"] == f"{worst} (on)"


@pytest.mark.parametrize("state", ["on", "off", "enable", "tail", "burst", "again"])
def test_worst_state_is_found_in_each(tmp_path, state):
    stress_files(tmp_path, {state: {"vcb_q2": 1.6001, "veb_q1": 0.9, "mos_m_gs": 1.33}})
    figures = measure.stress(tmp_path)
    assert figures["vcb_max_v"] == 1.6001
    assert figures["veb_max_v"] == 0.9
    assert figures["mos_vmax_v"] == 1.33
    assert figures["* mos worst"] == f"m_gs ({state})"


def test_tone_state_is_read_at_the_1_db_drive(tmp_path):
    index = stress_files(tmp_path)
    levels, _ = measure.tone_sweep(tmp_path)
    _, _, fraction = measure.compression(levels)
    # 1.0 V at the level under the drive and 2.0 V at the one over it, and higher still past it
    stress_files(tmp_path, tone_rows={index - 1: {"vce_q2": 1.0}, index: {"vce_q2": 2.0}, index + 1: {"vce_q2": 3.0}})
    figures = measure.stress(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.0 + fraction)
    assert figures["* vce worst"] == "q2 (tone)"


def test_tone_state_keeps_a_peak_under_the_drive(tmp_path):
    index = stress_files(tmp_path)
    stress_files(tmp_path, tone_rows={1: {"vce_q1": 1.55}, index: {"vce_q1": 1.0}})
    assert measure.stress(tmp_path)["vce_max_v"] == 1.55


def test_refuses_a_device_missing_from_one_state(tmp_path):
    stress_files(tmp_path)
    names = columns(("q1",))
    write(tmp_path / "stress_tail.txt", ["state"] + names, [[0] + [0.5] * len(names)])
    with pytest.raises(measure.MeasureError, match="stress_tail.txt: the devices differ"):
        measure.stress(tmp_path)


def test_refuses_a_device_missing_a_figure(tmp_path):
    stress_files(tmp_path)
    names = [name for name in columns() if name != "veb_q2"]
    for path in tmp_path.glob("stress_*.txt"):
        write(path, ["state"] + names, [[0] + [0.5] * len(names)])
    with pytest.raises(measure.MeasureError, match="device q2 has vcb, vce"):
        measure.stress(tmp_path)


@pytest.mark.parametrize("state", measure.BLOCK_STATES)
def test_refuses_a_missing_state(tmp_path, state):
    stress_files(tmp_path)
    (tmp_path / f"stress_{state}.txt").unlink()
    with pytest.raises(measure.MeasureError, match=f"stress_{state}.txt"):
        measure.stress(tmp_path)


def rendered_stress(default_point):
    text = (CASES / "tone" / "cubic.spice").read_text()
    deck = netlist.render(netlist.TEMPLATES / "stress.sp.j2", default_point, own=["dpa"], tone=FREQUENCY, netlists={"dpa": text})
    return deck, deck.splitlines()


def test_burst_holds_en_high_for_38_ns_before_the_tone_sweep(default_point):
    deck, lines = rendered_stress(default_point)
    burst = lines.index(next(line for line in lines if line.startswith("* a burst cut short")))
    assert lines[burst + 1] == "alter @ven[pulse] = [ 0 1.2 5n 1n 1n 38n 1 ]"
    assert lines[burst + 2] == "tran 200p 1.5u"
    assert lines[burst + 3].startswith("let vce_") and "wrdata stress_burst.txt" in deck
    assert burst < lines.index(next(line for line in lines if line.startswith("* the tone sweep")))


def test_en_is_raised_again_130_ns_after_a_pulse_of_200_ns(default_point):
    # the second source adds the second pulse to EN in this state alone and is zero again after it
    deck, lines = rendered_stress(default_point)
    assert "ven en again DC 0 PULSE(0 1.2 5n 1n 1n 200n 1)" in lines
    assert "vagain again 0 DC 0 PULSE(0 0 0 1n 1n 1 1)" in lines
    state = lines.index(next(line for line in lines if line.startswith("* EN high for 200 ns and raised again 130 ns")))
    assert lines[state + 1] == "alter @ven[pulse] = [ 0 1.2 5n 1n 1n 200n 1 ]"
    assert lines[state + 2] == "alter @vagain[pulse] = [ 0 1.2 336n 1n 1n 200n 1 ]"
    assert lines[state + 3] == "tran 200p 1.5u"
    written = lines.index(next(line for line in lines if line.startswith("wrdata stress_again.txt")))
    assert lines[written + 1] == "alter @vagain[pulse] = [ 0 0 0 1n 1n 1 1 ]"
    assert written < lines.index(next(line for line in lines if line.startswith("* the tone sweep")))


def test_enable_state_follows_the_turn_off_for_600_ns_with_the_supply_current(default_point):
    deck, lines = rendered_stress(default_point)
    state = lines.index(next(line for line in lines if line.startswith("* the enable transient of the enable bench")))
    assert lines[state + 1] == "tran 20p 805n"
    assert lines[state + 2:state + 5] == ["let en = v(en)", "let ivcc = -vcc#branch", "wrdata turnoff.txt en ivcc"]
    assert "wrdata stress_enable.txt" in deck
    off = lines.index(next(line for line in lines if line.startswith("* the DC point with EN low")))
    assert lines[off + 1:off + 5] == ["alter ven dc = 0", "op", "let ivcc = -vcc#branch", "wrdata turnoff_off.txt ivcc"]


def test_refuses_two_rows_and_an_unparsed_line(tmp_path):
    stress_files(tmp_path)
    names = columns()
    write(tmp_path / "stress_on.txt", ["state"] + names, [[0] + [0.5] * len(names), [1] + [0.5] * len(names)])
    with pytest.raises(measure.MeasureError, match="one row"):
        measure.stress(tmp_path)
    stress_files(tmp_path)
    path = tmp_path / "stress_off.txt"
    path.write_text(path.read_text().replace("0.5", "0.5?", 1))
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.stress(tmp_path)


def test_refuses_a_column_that_names_no_figure(tmp_path):
    stress_files(tmp_path)
    names = columns() + ["vbe_q1"]
    for path in tmp_path.glob("stress_*.txt"):
        write(path, ["state"] + names, [[0] + [0.5] * len(names)])
    with pytest.raises(measure.MeasureError, match="vbe_q1 is no figure"):
        measure.stress(tmp_path)


def test_stress_bench_on_the_cubic_stand_in(tmp_path, default_point, default_spec):
    """The stress deck and post script against the stand-in's fixed levels and its output swing."""
    text = (CASES / "tone" / "cubic.spice").read_text()
    deck = netlist.render(netlist.TEMPLATES / "stress.sp.j2", default_point, own=["dpa"], tone=FREQUENCY, netlists={"dpa": text})
    corner = default_spec.typical()
    ngspice.run(deck, tmp_path, kit.open_kit(), corner, includes=[CASES / "tone" / "cubic.spice"])
    figures = measure.stress(tmp_path)
    assert figures["vce_max_v"] == pytest.approx(1.1, abs=1e-6)
    assert figures["vcb_max_v"] == pytest.approx(1.4, abs=1e-6)
    assert figures["veb_max_v"] == pytest.approx(0.3, abs=1e-6)

    # the drain of the nmos is RFOUT, whose crest at the 1 dB drive is VCC plus the load voltage at
    # the crest of the cubic current, gm a + g3 a^3
    transfer = fixture_gain(default_point)
    reference = cubic_gain_db(amplitude_of(-20), transfer)
    low, high = 0.0, 0.9 * math.sqrt(-GM / G3)
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if cubic_gain_db(middle, transfer) > reference - 1 else (low, middle)
    crest = corner.vdd + transfer * (GM * low + G3 * low**3)
    assert figures["mos_vmax_v"] == pytest.approx(crest, rel=0.02)
    assert figures["* mos worst"].startswith("xdut_xm_") and figures["* mos worst"].endswith("(tone)")

    # the supply current follows EN over its 1 ns edge, so after EN's 50 % point it falls linearly
    # from half its on level within 0.5 ns: a tail of 0.125 ns and 1 % at 0.49 ns
    assert figures["tail_ns"] == pytest.approx(0.125, abs=0.03)
    assert figures["off_ns"] == pytest.approx(0.49, abs=0.03)


def test_refuses_a_block_without_an_lv_nmos(tmp_path):
    stress_files(tmp_path)
    names = [name for name in columns() if not name.startswith("mos_")]
    for path in tmp_path.glob("stress_*.txt"):
        write(path, ["state"] + names, [[0] + [0.5] * len(names)])
    with pytest.raises(measure.MeasureError, match="no mos_ columns"):
        measure.stress(tmp_path)
