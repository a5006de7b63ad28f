"""Figures that the benches compute from the vectors ngspice wrote."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STRESS_FILES = ("stress_off.txt", "stress_tran.txt", "stress_ramp.txt")
STRESS_KINDS = ("vce", "vcb", "veb")
BIAS_FILE = "bias_tran.txt"
BIAS_OFF_FILE = "bias_off.txt"


class MeasureError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale into {name: [values]}."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    names = lines[0].split()
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    if all(_number(name) for name in names):
        raise MeasureError(f"{path}: no header line of vector names")
    columns = {name: [] for name in names}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields under {len(names)} names")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    if not columns[names[0]]:
        raise MeasureError(f"{path}: no rows")
    return columns


def _number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def worst(tables, kind):
    """Highest value of any column KIND_<device> in any of TABLES ({label: table}), with its device
    and the label of its table."""
    best = None
    for label, table in tables.items():
        for name, values in table.items():
            if not name.startswith(kind + "_"):
                continue
            device = name[len(kind) + 1 :]
            peak = max(values)
            if best is None or peak > best[0]:
                best = (peak, device, label)
    if best is None:
        raise MeasureError(f"no {kind}_ columns")
    return best


def cell_stress(folder):
    """The highest VCE, reverse VCB and VEB of any npn13G2 at the DC point with EN low, over the run
    with the VCC ramp and both EN edges, and over the VCC ramp with EN high."""
    tables = [read_table(Path(folder) / name) for name in STRESS_FILES]
    devices = {name[4:] for table in tables for name in table if name[:4] in {k + "_" for k in STRESS_KINDS}}
    for kind in STRESS_KINDS:
        for device in devices:
            for table, name in zip(tables, STRESS_FILES):
                if f"{kind}_{device}" not in table:
                    raise MeasureError(f"{name}: no column {kind}_{device}")
    figures = {}
    for kind in STRESS_KINDS:
        value, device, _ = worst(dict(zip(STRESS_FILES, tables)), kind)
        figures[f"{kind}_max_v"] = value
        figures[f"* {kind} worst"] = device
    return figures


def first_time(times, values, test, start):
    for time, value in zip(times, values):
        if time >= start and test(value):
            return time
    return None


def value_at(times, values, when):
    """Linear interpolation of VALUES at WHEN, which must lie within TIMES."""
    if not times or when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} s lies outside the run")
    for index in range(1, len(times)):
        if times[index] >= when:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
    return values[-1]


def edges(times, enable, threshold):
    """Times of EN's rising and falling crossings of THRESHOLD; exactly one of each."""
    return pulses(times, enable, threshold, 1)[0]


def pulses(times, enable, threshold, count):
    """EN's pulses as (rise, fall) times of its crossings of THRESHOLD; exactly COUNT of them."""
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = enable[index - 1], enable[index]
        if before < threshold <= after:
            rises.append(times[index])
        elif before >= threshold > after:
            falls.append(times[index])
    if len(rises) != count or len(falls) != count or any(fall <= rise for rise, fall in zip(rises, falls)):
        times_said = "once" if count == 1 else f"{count} times"
        raise MeasureError(f"EN must rise {times_said} and then fall {times_said}, not {len(rises)} rises and {len(falls)} falls")
    return list(zip(rises, falls))


# settled on levels are read this long before EN falls
ON_READ = 10e-9
# VB2 counts as up within this of its on level
VB2_BAND = 0.05
# the cells count as released at this fraction of their on current
RELEASE = 0.1


# the EN-low run stands for the DC point only where VB2, the slowest node, moves less than
# OFF_SETTLED over the last OFF_READ of it
OFF_SETTLED = 0.2e-3
OFF_READ = 20e-6


def off_settled(off):
    """Refuse an EN-low run whose end has not settled, or that is too short to tell."""
    times, vb2 = off["time"], off["vb2"]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise MeasureError(f"{BIAS_OFF_FILE}: the times do not rise")
    start = times[-1] - OFF_READ
    if start <= times[0]:
        raise MeasureError(f"{BIAS_OFF_FILE}: the EN-low run is shorter than the {OFF_READ * 1e6:g} us read at its end")
    moved = abs(vb2[-1] - value_at(times, vb2, start))
    if moved > OFF_SETTLED:
        raise MeasureError(
            f"{BIAS_OFF_FILE}: VB2 still moves {moved * 1e3:.3g} mV in the last {OFF_READ * 1e6:g} us of the "
            "EN-low run, so its end is not the DC point"
        )


def bias(folder):
    """VB1 and VB2 on and off, their order, the ramp-down of the bias current, the currents, and
    the highest voltage across the level shift's mirror over the EN-low run and the EN run."""
    table = read_table(Path(folder) / BIAS_FILE)
    needed = ("time", "en", "vb1", "vb2", "ng", "nm", "icells", "ibias")
    for name in needed:
        if name not in table:
            raise MeasureError(f"{BIAS_FILE}: no column {name}")
    off = read_table(Path(folder) / BIAS_OFF_FILE)
    for name in ("time", "vb2", "ng", "nm"):
        if name not in off:
            raise MeasureError(f"{BIAS_OFF_FILE}: no column {name}")
    off_settled(off)
    times = table["time"]
    high = max(table["en"])
    rise, fall = edges(times, table["en"], high / 2)
    on = fall - ON_READ
    if on <= rise:
        raise MeasureError("EN is high for too short a time to read the on levels")
    figures = {}
    figures["vb1_on_v"] = value_at(times, table["vb1"], on)
    vb2_on = value_at(times, table["vb2"], on)
    figures["vb2_on_v"] = vb2_on
    cells_on = value_at(times, table["icells"], on)
    if cells_on <= 0:
        raise MeasureError("the cells draw no current with EN high")

    vb2_up = first_time(times, table["vb2"], lambda v: abs(v - vb2_on) <= VB2_BAND, rise)
    released = first_time(times, table["icells"], lambda i: i >= RELEASE * cells_on, rise)
    if vb2_up is None or released is None or released > fall or vb2_up > fall:
        raise MeasureError("VB2 or the cell current does not come up while EN is high")
    figures["order_ns"] = (released - vb2_up) * 1e9

    bias_on = value_at(times, table["ibias"], on)
    figures["icells_ma"] = cells_on * 1e3
    figures["ion_ma"] = (cells_on + bias_on) * 1e3
    bias_off = table["ibias"][-1]
    span = bias_on - bias_off
    if span <= 0:
        raise MeasureError("the bias current does not fall when EN falls")
    upper = first_time(times, table["ibias"], lambda i: i <= bias_off + 0.9 * span, fall)
    lower = first_time(times, table["ibias"], lambda i: i <= bias_off + 0.1 * span, fall)
    if upper is None or lower is None:
        raise MeasureError("the bias current does not ramp down to 10 % within the run")
    figures["ramp_ns"] = (lower - upper) * 1e9

    ng, nm = off["ng"] + table["ng"], off["nm"] + table["nm"]
    figures["mos_vmax_v"] = max(max(abs(a), abs(b), abs(a - b)) for a, b in zip(ng, nm))
    return figures


def bias_bench(folder):
    """The bias bench's figures: those of the bias block and the cells' highest VCE, VCB and VEB,
    from the files of one deck."""
    return {**bias(folder), **cell_stress(folder)}


SP_FILE = "sp.txt"
SP_PARAMETERS = ("s11", "s21", "s12", "s22")
# the band of the gain and match rows and the sweep of the stability row (Hz), on a grid of SP_STEP
BAND = (2e9, 12e9)
SWEEP = (0.1e9, 30e9)
SP_STEP = 50e6
# frequencies closer than this count as equal
HERTZ = 1e3


def two_port(table):
    """Frequencies and the S matrix at each, from the columns <sij>_re and <sij>_im."""
    if "frequency" not in table:
        raise MeasureError(f"{SP_FILE}: no column frequency")
    frequencies = np.array(table["frequency"])
    matrix = np.zeros((len(frequencies), 2, 2), dtype=complex)
    for name in SP_PARAMETERS:
        for part in ("re", "im"):
            if f"{name}_{part}" not in table:
                raise MeasureError(f"{SP_FILE}: no column {name}_{part}")
        row, column = int(name[1]) - 1, int(name[2]) - 1
        matrix[:, row, column] = np.array(table[f"{name}_re"]) + 1j * np.array(table[f"{name}_im"])
    return frequencies, matrix


def check_grid(frequencies):
    """The sweep must be rising, reach both ends of SWEEP, step at most SP_STEP and hit both band edges."""
    if len(frequencies) < 2 or not np.all(np.diff(frequencies) > 0):
        raise MeasureError(f"{SP_FILE}: the frequencies do not rise")
    if frequencies[0] > SWEEP[0] + HERTZ or frequencies[-1] < SWEEP[1] - HERTZ:
        raise MeasureError(
            f"{SP_FILE}: the sweep runs from {frequencies[0] / 1e9:g} to {frequencies[-1] / 1e9:g} GHz "
            f"and does not cover {SWEEP[0] / 1e9:g} to {SWEEP[1] / 1e9:g} GHz"
        )
    if np.max(np.diff(frequencies)) > SP_STEP + HERTZ:
        raise MeasureError(f"{SP_FILE}: the sweep steps more than {SP_STEP / 1e6:g} MHz")
    for edge in BAND:
        if np.min(np.abs(frequencies - edge)) > HERTZ:
            raise MeasureError(f"{SP_FILE}: no point at the band edge {edge / 1e9:g} GHz")


def edwards_sinsky(matrix):
    """mu of the load side: (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|)."""
    s11, s12, s21, s22 = matrix[:, 0, 0], matrix[:, 0, 1], matrix[:, 1, 0], matrix[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def group_delay(frequencies, matrix):
    """Group delay of S21 in s, from scikit-rf."""
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=matrix)
    return network.group_delay[:, 1, 0].real


def decibels(values):
    return 20 * np.log10(np.abs(values))


def sp(folder):
    frequencies, matrix = two_port(read_table(Path(folder) / SP_FILE))
    check_grid(frequencies)
    band = (frequencies >= BAND[0] - HERTZ) & (frequencies <= BAND[1] + HERTZ)
    sweep = (frequencies >= SWEEP[0] - HERTZ) & (frequencies <= SWEEP[1] + HERTZ)
    with np.errstate(divide="ignore", invalid="ignore"):
        s21 = decibels(matrix[band, 1, 0])
        s11 = decibels(matrix[band, 0, 0])
        s22 = decibels(matrix[band, 1, 1])
        mu = edwards_sinsky(matrix[sweep])
    delay = group_delay(frequencies, matrix)[band]
    for name, values in (("S21", s21), ("S11", s11), ("S22", s22), ("mu", mu), ("group delay", delay)):
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{SP_FILE}: {name} is not a finite number at every frequency")

    figures = {}
    figures["s21_avg_db"] = float(np.mean(s21))
    figures["s21_min_db"] = float(np.min(s21))
    figures["s11_max_db"] = float(np.max(s11))
    figures["s22_max_db"] = float(np.max(s22))
    figures["mu_min"] = float(np.min(mu))
    figures["gd_ripple_ps"] = float((np.max(delay) - np.min(delay)) / 2 * 1e12)
    at = lambda values, pick, grid: f"{grid[pick(values)] / 1e9:g} GHz"
    figures["* s21 lowest at"] = at(s21, np.argmin, frequencies[band])
    figures["* s11 highest at"] = at(s11, np.argmax, frequencies[band])
    figures["* s22 highest at"] = at(s22, np.argmax, frequencies[band])
    figures["* mu lowest at"] = at(mu, np.argmin, frequencies[sweep])
    return figures


TONE_LEVELS = "tone_levels.txt"
TONE_COLUMNS = ("available_dbm", "ran", "frequency", "source_ohm", "load_ohm", "stop_s", "window_s")
TONE_WAVES = ("time", "vs", "vi", "ii", "vl", "vcc", "icc", "ven", "ien")
# the fundamental is taken over this many whole periods at the end of each level's window
TONE_PERIODS = 18
# a waveform may start or end this much (relative) inside the span that it must cover
TONE_SLACK = 1e-6
COMPRESSION_DB = 1.0
# the source's power, taken from its waveform, may differ this much (relative) from its level's
SOURCE_TOLERANCE = 0.01


@dataclass(frozen=True)
class Level:
    """One level of the tone sweep: powers in W, the source's available power in dBm."""

    available_dbm: float
    available_w: float
    input_w: float
    output_w: float
    supply_w: float

    @property
    def gain_db(self):
        return 10 * math.log10(self.output_w / self.available_w)

    @property
    def pae(self):
        return (self.output_w - self.input_w) / self.supply_w


def fundamental(times, values, frequency, periods=TONE_PERIODS):
    """Complex amplitude of VALUES at FREQUENCY over the last PERIODS whole periods of TIMES, and
    the mean of VALUES over the same span, both by the trapezoid rule on the samples."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    start = times[-1] - periods / frequency
    if start < times[0] - TONE_SLACK * (times[-1] - times[0]):
        raise MeasureError(f"the window holds less than {periods} periods of {frequency / 1e9:g} GHz")
    keep = times > start
    grid = np.concatenate(([start], times[keep]))
    sampled = np.concatenate(([np.interp(start, times, values)], values[keep]))
    span = grid[-1] - grid[0]
    amplitude = 2 * np.trapezoid(sampled * np.exp(-2j * np.pi * frequency * grid), grid) / span
    return amplitude, np.trapezoid(sampled, grid) / span


def tone_plan(folder):
    """The planned levels with the tone and the fixture's resistances, and the levels that ran."""
    table = read_table(Path(folder) / TONE_LEVELS)
    for name in TONE_COLUMNS:
        if name not in table:
            raise MeasureError(f"{TONE_LEVELS}: no column {name}")
    for name in ("frequency", "source_ohm", "load_ohm", "stop_s", "window_s"):
        values = set(table[name])
        if len(values) != 1 or min(values) <= 0:
            raise MeasureError(f"{TONE_LEVELS}: {name} must be one positive value for every level")
    levels = table["available_dbm"]
    if any(after <= before for before, after in zip(levels, levels[1:])):
        raise MeasureError(f"{TONE_LEVELS}: the levels do not rise")
    ran = table["ran"]
    if any(flag not in (0, 1) for flag in ran) or any(a < b for a, b in zip(ran, ran[1:])) or sum(ran) < 2:
        raise MeasureError(f"{TONE_LEVELS}: the levels that ran must be two or more from the first, not {ran}")
    setup = {name: table[name][0] for name in ("frequency", "source_ohm", "load_ohm", "stop_s", "window_s")}
    return levels[: int(sum(ran))], setup


def tone_level(folder, index, available_dbm, setup):
    name = f"tone_{index}.txt"
    table = read_table(Path(folder) / name)
    for column in TONE_WAVES:
        if column not in table:
            raise MeasureError(f"{name}: no column {column}")
    times = table["time"]
    stop, window = setup["stop_s"], setup["window_s"]
    if times[-1] < stop * (1 - TONE_SLACK) or times[0] > stop - window * (1 - TONE_SLACK):
        raise MeasureError(
            f"{name}: the waveform runs from {times[0] * 1e9:g} to {times[-1] * 1e9:g} ns, "
            f"not over the last {window * 1e9:g} ns up to {stop * 1e9:g} ns"
        )
    if any(after <= before for before, after in zip(times, times[1:])):
        raise MeasureError(f"{name}: the times do not rise")
    frequency = setup["frequency"]
    at = lambda column: fundamental(times, table[column], frequency)
    source, _ = at("vs")
    voltage, _ = at("vi")
    current, _ = at("ii")
    load, _ = at("vl")
    supply = 0.0
    for rail, drawn in (("vcc", "icc"), ("ven", "ien")):
        _, power = fundamental(times, np.asarray(table[rail]) * np.asarray(table[drawn]), frequency)
        supply += power
    available = abs(source) ** 2 / (8 * setup["source_ohm"])
    expected = 1e-3 * 10 ** (available_dbm / 10)
    if not math.isclose(available, expected, rel_tol=SOURCE_TOLERANCE):
        raise MeasureError(f"{name}: the source gives {available * 1e3:.4g} mW, not the {expected * 1e3:.4g} mW of its level")
    if supply <= 0:
        raise MeasureError(f"{name}: the block draws no DC power")
    return Level(
        available_dbm=available_dbm,
        available_w=available,
        input_w=0.5 * (voltage * np.conj(current)).real,
        output_w=abs(load) ** 2 / (2 * setup["load_ohm"]),
        supply_w=supply,
    )


def compression(levels, drop=COMPRESSION_DB):
    """The available power (dBm) at which the gain has first fallen DROP dB under the first level's,
    interpolated in dB between the levels that bracket it, with the index of the upper one and the
    fraction of the way to it."""
    reference = levels[0].gain_db
    for index in range(1, len(levels)):
        gain = levels[index].gain_db
        if gain <= reference - drop:
            before = levels[index - 1]
            fraction = (before.gain_db - (reference - drop)) / (before.gain_db - gain)
            available = before.available_dbm + fraction * (levels[index].available_dbm - before.available_dbm)
            return available, index, fraction
    raise MeasureError(
        f"the gain does not fall {drop:g} dB under its first level's by the last level that ran, "
        f"{levels[-1].available_dbm:g} dBm available"
    )


def tone_sweep(folder):
    planned, setup = tone_plan(folder)
    levels = [tone_level(folder, index, value, setup) for index, value in enumerate(planned)]
    return levels, setup


def tone(folder):
    levels, setup = tone_sweep(folder)
    available, index, fraction = compression(levels)
    low, high = levels[index - 1], levels[index]
    figures = {}
    figures["gain_db"] = levels[0].gain_db
    figures["ip1db_dbm"] = available
    figures["op1db_dbm"] = available + levels[0].gain_db - COMPRESSION_DB
    figures["pae_pct"] = 100 * (low.pae + fraction * (high.pae - low.pae))
    figures["pdc_mw"] = 1e3 * (low.supply_w + fraction * (high.supply_w - low.supply_w))
    figures["* tone"] = f"{setup['frequency'] / 1e9:g} GHz"
    figures["* 1 dB point between"] = f"{low.available_dbm:g} and {high.available_dbm:g} dBm available"
    return figures


ENABLE_SETUP = "enable_setup.txt"
ENABLE_FILE = "enable_tran.txt"
# the output counts as settled within this of its final value, read over FINAL_READ before EN falls
SETTLE_DB = 0.5
FINAL_READ = 10e-9
# samples of each period of the tone in the envelope
ENVELOPE_POINTS = 32


def envelope(times, values, frequency, start, stop):
    """The amplitude of VALUES at FREQUENCY in each whole period from START up to STOP, with the end
    time of each period."""
    period = 1 / frequency
    count = int(math.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise MeasureError(f"less than one period of {frequency / 1e9:g} GHz between {start * 1e9:g} and {stop * 1e9:g} ns")
    if start < times[0] or start + count * period > times[-1] * (1 + 1e-12):
        raise MeasureError(f"the waveform does not cover {start * 1e9:g} to {stop * 1e9:g} ns")
    grid = start + np.arange(count * ENVELOPE_POINTS) * (period / ENVELOPE_POINTS)
    sampled = np.interp(grid, times, values).reshape(count, ENVELOPE_POINTS)
    turn = np.exp(-2j * np.pi * np.arange(ENVELOPE_POINTS) / ENVELOPE_POINTS)
    amplitudes = 2 * np.abs(sampled @ turn) / ENVELOPE_POINTS
    ends = start + period * np.arange(1, count + 1)
    return ends, amplitudes


def settling(ends, amplitudes, rise, fall, band_db=SETTLE_DB, final_read=FINAL_READ):
    """Time from RISE until the envelope stays within BAND_DB of its mean over FINAL_READ before FALL,
    whether it still left the band within that read, and that mean."""
    final = ends > fall - final_read
    if np.count_nonzero(final) < 2:
        raise MeasureError(f"less than two periods in the last {final_read * 1e9:g} ns before EN falls")
    level = float(np.mean(amplitudes[final]))
    if level <= 0:
        raise MeasureError("the output carries no tone before EN falls")
    band = 10 ** (band_db / 20)
    outside = (amplitudes > level * band) | (amplitudes < level / band)
    if not np.any(outside):
        return ends[0] - rise, False, level
    last = ends[np.nonzero(outside)[0][-1]]
    return last - rise, bool(last > fall - final_read), level


def settle_after(times, values, frequency, rise, fall, off):
    """The settling after one rise of EN against the level OFF with EN low: the time from RISE, why
    the output counts as not settled (None where it settled), and its final level."""
    ends, amplitudes = envelope(times, values, frequency, rise, fall)
    time, moving, level = settling(ends, amplitudes, rise, fall)
    if level <= off * 10 ** (SETTLE_DB / 20):
        # the output never left its level with EN low, so the whole time EN was high is reported
        return fall - rise, "the output does not rise above its level with EN low before EN falls", level
    if moving:
        note = f"the output still leaves the {SETTLE_DB:g} dB band in the last {FINAL_READ * 1e9:g} ns before EN falls"
        return time, note, level
    return time, None, level


def enable(folder):
    """The settling after EN rises from the settled off state and after it rises again soon after it
    fell, the larger of the two, and the output's levels on and off, from the first rise."""
    folder = Path(folder)
    setup = read_table(folder / ENABLE_SETUP)
    if "frequency" not in setup or len(setup["frequency"]) != 1 or setup["frequency"][0] <= 0:
        raise MeasureError(f"{ENABLE_SETUP}: no single positive frequency")
    frequency = setup["frequency"][0]
    table = read_table(folder / ENABLE_FILE)
    for name in ("time", "en", "vl"):
        if name not in table:
            raise MeasureError(f"{ENABLE_FILE}: no column {name}")
    times, load = table["time"], table["vl"]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise MeasureError(f"{ENABLE_FILE}: the times do not rise")
    (rise, fall), (again, last) = pulses(times, table["en"], max(table["en"]) / 2, 2)
    _, off = envelope(times, load, frequency, rise - math.floor((rise - times[0]) * frequency) / frequency, rise)
    off = float(np.max(off))
    first, first_note, level = settle_after(times, load, frequency, rise, fall, off)
    second, second_note, _ = settle_after(times, load, frequency, again, last, off)

    figures = {"settle_ns": max(first, second) * 1e9, "settle_first_ns": first * 1e9, "settle_again_ns": second * 1e9}
    figures["out_on_mv"] = level * 1e3
    figures["out_off_mv"] = off * 1e3
    figures["* tone"] = f"{frequency / 1e9:g} GHz"
    later = f"the rise {(again - fall) * 1e9:g} ns after EN fell"
    if first == second:
        figures["* settle_ns set by"] = "both rises"
    else:
        figures["* settle_ns set by"] = "the first rise" if first > second else later
    notes = [(name, note) for name, note in (("the first rise", first_note), (later, second_note)) if note]
    if len(notes) == 2 and first_note == second_note:
        notes = [("both rises", first_note)]
    if notes:
        figures["* not settled"] = ", and ".join(f"{note}, after {name}" for name, note in notes)
    return figures


# the states of the block's stress bench that are one row each; the tone sweep adds its levels
BLOCK_STATES = ("on", "off", "enable", "tail", "burst", "again")
BLOCK_KINDS = {"vce": "vce_max_v", "vcb": "vcb_max_v", "veb": "veb_max_v", "mos": "mos_vmax_v"}


def stress_row(path):
    table = read_table(path)
    table.pop("state", None)
    if not table:
        raise MeasureError(f"{Path(path).name}: no figures")
    rows = {len(values) for values in table.values()}
    if rows != {1}:
        raise MeasureError(f"{Path(path).name}: one row of highest values expected")
    return {name: values[0] for name, values in table.items()}


def at_drive(rows, index, fraction):
    """Each figure's highest value over the levels under the 1 dB drive and at the drive itself,
    interpolated between the levels INDEX - 1 and INDEX that bracket it."""
    figures = {}
    for name in rows[0]:
        below = max(row[name] for row in rows[:index])
        low, high = rows[index - 1][name], rows[index][name]
        figures[name] = max(below, low + fraction * (high - low))
    return figures


TURNOFF_FILE = "turnoff.txt"
TURNOFF_OFF_FILE = "turnoff_off.txt"
# the block counts as off once its supply current stays under this fraction of its on level
OFF_FRACTION = 0.01


def integral(times, values, start, stop):
    """Integral of VALUES from START to STOP by the trapezoid rule on the samples between them, with
    the values at START and STOP interpolated; TIMES must rise and cover both."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    sampled = np.concatenate(([np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]))
    return float(np.trapezoid(sampled, grid))


def stays_under(times, values, level, start):
    """The last time from START at which VALUES is at or above LEVEL, interpolated linearly to where
    it falls through LEVEL; START if VALUES is under LEVEL from START on, and None if VALUES is still
    at or above LEVEL at the last sample."""
    times, values = np.asarray(times, dtype=float), np.asarray(values, dtype=float)
    if values[-1] >= level:
        return None
    later = times > start
    grid = np.concatenate(([start], times[later]))
    sampled = np.concatenate(([np.interp(start, times, values)], values[later]))
    above = np.nonzero(sampled >= level)[0]
    if not len(above):
        return start
    index = above[-1]
    t0, t1, v0, v1 = grid[index], grid[index + 1], sampled[index], sampled[index + 1]
    return float(t0 + (t1 - t0) * (v0 - level) / (v0 - v1))


def turnoff(folder):
    """The block's turn-off after EN falls: the charge that the supply delivers over its current with
    EN low, in ns of the on current, and the time until the supply current stays under OFF_FRACTION
    of the on current. The on current is the time-weighted mean over ON_READ before EN falls."""
    folder = Path(folder)
    table = read_table(folder / TURNOFF_FILE)
    for name in ("time", "en", "ivcc"):
        if name not in table:
            raise MeasureError(f"{TURNOFF_FILE}: no column {name}")
    off = read_table(folder / TURNOFF_OFF_FILE)
    if "ivcc" not in off:
        raise MeasureError(f"{TURNOFF_OFF_FILE}: no column ivcc")
    if len(off["ivcc"]) != 1:
        raise MeasureError(f"{TURNOFF_OFF_FILE}: one row of the DC point expected")
    times, current = table["time"], table["ivcc"]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise MeasureError(f"{TURNOFF_FILE}: the times do not rise")
    rise, fall = edges(times, table["en"], max(table["en"]) / 2)
    start = fall - ON_READ
    if start <= rise:
        raise MeasureError(f"{TURNOFF_FILE}: EN is high for too short a time to read the on current")
    if sum(start <= time <= fall for time in times) < 2:
        raise MeasureError(f"{TURNOFF_FILE}: less than two samples in the last {ON_READ * 1e9:g} ns before EN falls")
    on = integral(times, current, start, fall) / ON_READ
    if on <= 0:
        raise MeasureError(f"{TURNOFF_FILE}: the block draws no current with EN high")
    level = off["ivcc"][0]
    tail = (integral(times, current, fall, times[-1]) - level * (times[-1] - fall)) / on
    settled = stays_under(times, current, OFF_FRACTION * on, fall)
    if settled is None:
        raise MeasureError(
            f"{TURNOFF_FILE}: the supply current is still at or above {OFF_FRACTION:.0%} of its on level, "
            f"{on * 1e3:.4g} mA, at the end of the run {(times[-1] - fall) * 1e9:g} ns after EN falls"
        )
    return {"tail_ns": tail * 1e9, "off_ns": (settled - fall) * 1e9}


def stress(folder):
    """The block's highest VCE, reverse VCB and VEB of any npn13G2 and highest voltage across any
    sg13_lv_nmos over the DC points, the enable transients and the tone at its 1 dB drive, and the
    tail and time of its turn-off after EN falls."""
    folder = Path(folder)
    states = {state: stress_row(folder / f"stress_{state}.txt") for state in BLOCK_STATES}
    levels, _ = tone_sweep(folder)
    _, index, fraction = compression(levels)
    rows = [stress_row(folder / f"stress_tone_{level}.txt") for level in range(index + 1)]
    names = set(states["on"])
    for state, row in list(states.items()) + [(f"tone_{level}", row) for level, row in enumerate(rows)]:
        if set(row) != names:
            missing = sorted(names - set(row)) or sorted(set(row) - names)
            raise MeasureError(f"stress_{state}.txt: the devices differ from stress_on.txt ({', '.join(missing[:3])})")
    states["tone"] = at_drive(rows, index, fraction)
    devices = {}
    for name in names:
        kind, _, device = name.partition("_")
        if kind not in BLOCK_KINDS or not device:
            raise MeasureError(f"stress_on.txt: column {name} is no figure of a device")
        devices.setdefault(device, set()).add(kind)
    for device, kinds in devices.items():
        if kinds != {"mos"} and kinds != {"vce", "vcb", "veb"}:
            raise MeasureError(f"stress_on.txt: device {device} has {', '.join(sorted(kinds))}")
    tables = {state: {name: [value] for name, value in row.items()} for state, row in states.items()}
    figures, notes = {}, {}
    for kind, figure in BLOCK_KINDS.items():
        value, device, state = worst(tables, kind)
        figures[figure] = value
        notes[f"* {kind} worst"] = f"{device} ({state})"
    figures.update(turnoff(folder))
    figures.update(notes)
    return figures


def show(figures):
    lines = []
    for name, value in figures.items():
        if name.startswith("*"):
            lines.append(f"{name}: {value}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


MEASURES = {"bias": bias_bench, "sp": sp, "tone": tone, "enable": enable, "stress": stress}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in MEASURES or len(argv) > 2:
        print(f"usage: python3 -m luzline.measure {{{'|'.join(MEASURES)}}} [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[1] if len(argv) == 2 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("luzline.measure: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        print(show(MEASURES[argv[0]](folder)))
    except MeasureError as error:
        print(f"luzline.measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
