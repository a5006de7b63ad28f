"""Figures that the benches compute from the vectors ngspice wrote."""

import math
import os
import sys
from pathlib import Path

import numpy as np

STRESS_FILES = ("stress_off.txt", "stress_tran.txt")
STRESS_KINDS = ("vce", "vcb", "veb")
BIAS_FILE = "bias_tran.txt"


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
    """Highest value of any column KIND_<device> in any table, with its device."""
    best = None
    for table in tables:
        for name, values in table.items():
            if not name.startswith(kind + "_"):
                continue
            device = name[len(kind) + 1 :]
            peak = max(values)
            if best is None or peak > best[0]:
                best = (peak, device)
    if best is None:
        raise MeasureError(f"no {kind}_ columns")
    return best


def stress(folder):
    tables = [read_table(Path(folder) / name) for name in STRESS_FILES]
    devices = {name[4:] for table in tables for name in table if name[:4] in {k + "_" for k in STRESS_KINDS}}
    for kind in STRESS_KINDS:
        for device in devices:
            for table, name in zip(tables, STRESS_FILES):
                if f"{kind}_{device}" not in table:
                    raise MeasureError(f"{name}: no column {kind}_{device}")
    figures = {}
    for kind in STRESS_KINDS:
        value, device = worst(tables, kind)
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
    rises, falls = [], []
    for index in range(1, len(times)):
        before, after = enable[index - 1], enable[index]
        if before < threshold <= after:
            rises.append(times[index])
        elif before >= threshold > after:
            falls.append(times[index])
    if len(rises) != 1 or len(falls) != 1 or falls[0] <= rises[0]:
        raise MeasureError(f"EN must rise once and then fall once, not {len(rises)} rises and {len(falls)} falls")
    return rises[0], falls[0]


# settled on levels are read this long before EN falls
ON_READ = 10e-9
# VB2 counts as up within this of its on level
VB2_BAND = 0.05
# the cells count as released at this fraction of their on current
RELEASE = 0.1


def bias(folder):
    table = read_table(Path(folder) / BIAS_FILE)
    needed = ("time", "en", "vb1", "vb2", "ng", "nm", "icells", "ibias")
    for name in needed:
        if name not in table:
            raise MeasureError(f"{BIAS_FILE}: no column {name}")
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

    ng, nm = table["ng"], table["nm"]
    figures["mos_vmax_v"] = max(max(abs(a), abs(b), abs(a - b)) for a, b in zip(ng, nm))
    return figures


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


def show(figures):
    lines = []
    for name, value in figures.items():
        if name.startswith("*"):
            lines.append(f"{name}: {value}")
        else:
            lines.append(f"{name} = {value:.6g}")
    return "\n".join(lines)


MEASURES = {"stress": stress, "bias": bias, "sp": sp}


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
