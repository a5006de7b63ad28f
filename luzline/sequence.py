"""EN sequences of the dpa block at the sign-off corners: single pulses of many widths, and pairs
of pulses with many gaps between them."""

import argparse
import concurrent.futures
import csv
import math
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from luzline import design, kit, measure, netlist, ngspice, spec

SIGNOFF = Path("signoff/dpa.toml")
DESIGN = Path("design/dpa.json")
SPICE = Path("build/spice")
OUTPUT = Path("build/sequences")
TEMPLATE = netlist.TEMPLATES / "sequence.deck.j2"
MODELS = "inductor2.lib"
CELLS = ("dpa_cell", "dpa_bias", "dpa")

# sweeps as (shortest, longest, count), log-spaced with both ends included
WIDTHS = (2e-9, 200e-9, 13)
GAPS = (10e-9, 12e-6, 12)
# the fixed first pulse of the second gap series, and the pulse after every gap
FIRST = 200e-9
SECOND = 200e-9

# EN starts to rise here, as in the enable bench
START = 5e-9
AFTER_PULSE = 1.5e-6
AFTER_SECOND = 100e-9
# the tone starts this long before the second rise
LEAD = 20e-9
PULSE_STEP = 0.2e-9
TONE_STEP = 10e-12
# ngspice's error control shortens the step under this wherever the tone is present
GAP_STEP = 0.2e-9

STRESS_FILE = "sequence_stress.txt"
TONE_FILE = "sequence_tone.txt"
OUTPUTS = (STRESS_FILE, TONE_FILE, ngspice.LOG)
KINDS = ("vce", "vcb", "veb", "mos")


class SequenceError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    """One run at CORNER: a first pulse with EN high for WIDTH between its edges and, where GAP is
    given, a second pulse with the tone that rises GAP after the first fell. LARGEST_STEP replaces
    the sweep's largest step."""

    corner: str
    width: float
    gap: float | None = None
    largest_step: float | None = None

    @property
    def name(self):
        name = f"w{nanoseconds(self.width)}ns"
        return name if self.gap is None else f"{name}_g{nanoseconds(self.gap)}ns"


@dataclass(frozen=True)
class Plan:
    """EN as (time, level) corners of a PWL, the run's length, its output step and largest step,
    and for a gap run the tone's start and its index on the output step."""

    points: tuple
    stop: float
    step: float
    largest_step: float
    tone_start: float | None = None
    first: int | None = None


@dataclass(frozen=True)
class Run:
    case: Case
    figures: dict | None
    error: str | None
    seconds: float

    @property
    def ok(self):
        return self.error is None


def nanoseconds(value):
    return f"{float(f'{value * 1e9:.4g}'):g}"


def grid(shortest, longest, count):
    """COUNT values log-spaced from SHORTEST to LONGEST, both included, rounded to four digits."""
    if not 0 < shortest < longest or count < 2:
        raise SequenceError(f"no log grid from {shortest:g} to {longest:g} s in {count} points")
    return [float(f"{value:.4g}") for value in np.geomspace(shortest, longest, count)]


def plan(case, edge, high):
    rise = START
    fall = rise + edge + case.width
    points = [(0.0, 0.0), (rise, 0.0), (rise + edge, high), (fall, high), (fall + edge, 0.0)]
    if case.gap is None:
        step = case.largest_step or PULSE_STEP
        return Plan(tuple(points), fall + edge + AFTER_PULSE, step, step)

    if case.gap <= edge:
        raise SequenceError(f"{case.name}: the gap must be longer than the {edge * 1e9:g} ns edge")
    second = fall + case.gap
    last = second + edge + SECOND
    points += [(second, 0.0), (second + edge, high), (last, high), (last + edge, 0.0)]
    # the window read for settling starts with the tone and must hold only the second pulse's edges
    tone_start = max(second - LEAD, fall + edge)
    first = round(tone_start / TONE_STEP)
    stop = last + edge + AFTER_SECOND
    return Plan(tuple(points), stop, TONE_STEP, case.largest_step or GAP_STEP, first * TONE_STEP, first)


def deck(case, corner, point, netlists, tone, process_kit, spice=SPICE):
    """The whole deck of CASE at CORNER: title, corner header with the block's netlists, body."""
    fixture = point["fixture"]
    text = netlist.render(
        TEMPLATE,
        point,
        own=list(netlists),
        netlists=netlists,
        tone=tone,
        case=case,
        plan=plan(case, fixture["edge"], fixture["en_high"]),
        stress_file=STRESS_FILE,
        tone_file=TONE_FILE,
    )
    title, _, body = text.partition("\n")
    includes = [Path(spice) / MODELS] + [Path(spice) / f"{cell}.spice" for cell in CELLS]
    return f"{title}\n{ngspice.header(process_kit, corner, includes)}\n{body}"


def simulate(text, folder, process_kit):
    """Run the deck TEXT in batch mode on one thread in its own FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (folder / name).unlink(missing_ok=True)
    spiceinit = kit.copy_spiceinit(process_kit, folder)
    with spiceinit.open("a") as file:
        file.write("\nset num_threads=1\n")
    (folder / ngspice.DECK).write_text(text)

    environment = process_kit.environment()
    environment["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(
            ["ngspice", "-b", ngspice.DECK],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise ngspice.NgspiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / ngspice.LOG).write_text(log)
    failures = [line.strip() for line in log.splitlines() if ngspice._FAILURES.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise ngspice.NgspiceError(f"{folder / ngspice.DECK}: ngspice failed ({reason}); the log is {folder / ngspice.LOG}")


def stress(path):
    """The highest value of each kind over the run, with its device and the time of it, from the
    row of highest values (KIND_DEVICE) and their times (at_KIND_DEVICE)."""
    name = Path(path).name
    table = measure.read_table(path)
    table.pop("state", None)
    if {len(values) for values in table.values()} != {1}:
        raise measure.MeasureError(f"{name}: one row of highest values expected")
    highest = {column: values for column, values in table.items() if not column.startswith("at_")}
    figures = {}
    for kind in KINDS:
        value, device, _ = measure.worst({name: highest}, kind)
        at = table.get(f"at_{kind}_{device}")
        if at is None:
            raise measure.MeasureError(f"{name}: no column at_{kind}_{device}")
        figures[f"{kind}_v"] = value
        figures[f"{kind}_device"] = device
        figures[f"{kind}_ns"] = at[0] * 1e9
    return figures


def settle(times, enable, load, frequency):
    """Time from EN at 50 % until the load's tone stays within the band of its final level, read as
    measure.enable reads it, with the final level, the highest level before EN rose and a note."""
    rise, fall = measure.edges(times, enable, max(enable) / 2)
    start = rise - math.floor((rise - times[0]) * frequency) / frequency
    _, before = measure.envelope(times, load, frequency, start, rise)
    ends, amplitudes = measure.envelope(times, load, frequency, rise, fall)
    settled, moving, level = measure.settling(ends, amplitudes, rise, fall)
    before = float(np.max(before))

    # measure.enable reports the whole pulse where the final level is not above the level before
    # EN rose, which marks an output that never came up; after a short gap the cells are still
    # on, so the reading stands and the note and the two levels tell the cases apart
    note = ""
    if moving:
        note = f"the output still leaves the {measure.SETTLE_DB:g} dB band in the last {measure.FINAL_READ * 1e9:g} ns before EN falls"
    elif level <= before * 10 ** (measure.SETTLE_DB / 20):
        note = f"the output was within {measure.SETTLE_DB:g} dB of its final level or above it before EN rose"
    return {"settle_ns": float(settled) * 1e9, "on_mv": level * 1e3, "before_mv": before * 1e3, "settle_note": note}


def tone_window(path, frequency):
    name = Path(path).name
    table = measure.read_table(path)
    for column in ("time", "en", "vl"):
        if column not in table:
            raise measure.MeasureError(f"{name}: no column {column}")
    times = table["time"]
    if any(after <= before for before, after in zip(times, times[1:])):
        raise measure.MeasureError(f"{name}: the times do not rise")
    return settle(times, table["en"], table["vl"], frequency)


def figures(folder, case, frequency):
    found = stress(Path(folder) / STRESS_FILE)
    if case.gap is not None:
        found.update(tone_window(Path(folder) / TONE_FILE, frequency))
    return found


def execute(case, text, folder, process_kit, frequency):
    """Run CASE and read its figures; an ngspice failure or a missing or garbled file fails the run."""
    began = time.monotonic()
    try:
        simulate(text, folder, process_kit)
        found = figures(folder, case, frequency)
    except (ngspice.NgspiceError, measure.MeasureError, kit.KitError, OSError) as error:
        return Run(case, None, str(error), time.monotonic() - began)
    return Run(case, found, None, time.monotonic() - began)


def worst(runs, figure, order):
    """The run with the highest FIGURE of those that did not fail; of equal ones, the first by ORDER."""
    done = sorted((run for run in runs if run.ok), key=order)
    if not done:
        return None
    return max(done, key=lambda run: run.figures[figure])


def worst_width(runs):
    return worst(runs, "vce_v", lambda run: run.case.width)


def worst_gap(runs, figure):
    return worst(runs, figure, lambda run: (run.case.gap, run.case.width))


def load_corners(path=SIGNOFF):
    """The corners of the locked limits file that PATH includes, then PATH's own, with the limits."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text())
    except OSError as error:
        raise SequenceError(f"{path}: cannot read the sign-off file ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SequenceError(f"{path}: not valid TOML ({error})") from None
    if not isinstance(table.get("include"), str):
        raise SequenceError(f"{path}: includes no limits file")
    limits = spec.load(table["include"])
    entries = table.get("corner", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise SequenceError(f"{path}: corner must be a table array ([[corner]])")
    corners = limits.corners + tuple(spec._corner(entry, path) for entry in entries)
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SequenceError(f"{path}: corner {', '.join(repeated)} is given twice")
    return corners, limits


def choose(corners, names):
    if not names:
        return tuple(corners)
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise SequenceError(f"no corner {', '.join(unknown)}; the corners are {', '.join(known)}")
    return tuple(known[name] for name in names)


def width_cases(corners):
    """Every width at every corner, longest first so that the pool ends on short runs."""
    cases = [Case(corner.name, width) for corner in corners for width in grid(*WIDTHS)]
    return sorted(cases, key=lambda case: -case.width)


def gap_cases(corners, width_runs, longest):
    """Every gap at every corner after the corner's worst width and after FIRST, longest first;
    where the worst width is FIRST the two series are one, and a corner without a worst width has
    only the series after FIRST."""
    gaps = grid(GAPS[0], longest, GAPS[2])
    cases = []
    for corner in corners:
        picked = worst_width([run for run in width_runs if run.case.corner == corner.name])
        firsts = sorted({FIRST} | ({picked.case.width} if picked else set()))
        cases += [Case(corner.name, first, gap) for first in firsts for gap in gaps]
    return sorted(cases, key=lambda case: -(case.width + case.gap))


class Sweep:
    def __init__(self, corners, point, netlists, tone, process_kit, jobs, output=OUTPUT, spice=SPICE):
        self.corners = {corner.name: corner for corner in corners}
        self.point = point
        self.netlists = netlists
        self.tone = tone
        self.kit = process_kit
        self.jobs = jobs
        self.output = Path(output)
        self.spice = spice

    def folder(self, case):
        return self.output / case.corner / case.name

    def deck(self, case):
        return deck(case, self.corners[case.corner], self.point, self.netlists, self.tone, self.kit, self.spice)

    def run(self, cases):
        """Run CASES, JOBS at a time, and return their runs in the order of CASES."""
        texts = [self.deck(case) for case in cases]
        runs = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            pending = {
                pool.submit(execute, case, text, self.folder(case), self.kit, self.tone): case
                for case, text in zip(cases, texts)
            }
            for future in concurrent.futures.as_completed(pending):
                run = future.result()
                print(progress(run), flush=True)
                runs[pending[future]] = run
        return [runs[case] for case in cases]


def progress(run):
    where = f"{run.case.corner} {run.case.name}"
    if not run.ok:
        return f"{where}: failed, {run.error}"
    text = f"{where}: VCE {run.figures['vce_v']:.4f} V ({run.figures['vce_device']})"
    if "settle_ns" in run.figures:
        text += f", settled {run.figures['settle_ns']:.1f} ns"
    return f"{text}, {run.seconds:.0f} s"


FIGURES = [f"{kind}_{part}" for kind in KINDS for part in ("v", "device", "ns")]
RUN_COLUMNS = (
    ["corner", "case", "width_ns", "gap_ns", "status"]
    + FIGURES
    + ["settle_ns", "on_mv", "before_mv", "settle_note", "seconds", "error"]
)


def field(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def run_row(run):
    """One row of widths.csv or gaps.csv; a failed run has its error and no figures."""
    case = run.case
    row = dict.fromkeys(RUN_COLUMNS, "")
    row.update(
        corner=case.corner,
        case=case.name,
        width_ns=nanoseconds(case.width),
        gap_ns="" if case.gap is None else nanoseconds(case.gap),
        status="ok" if run.ok else "failed",
        seconds=f"{run.seconds:.1f}",
        error=run.error or "",
    )
    for name, value in (run.figures or {}).items():
        if name in row:
            row[name] = field(value)
    return row


SERIES = ("after_worst", f"after_{nanoseconds(FIRST)}ns")
SUMMARY_COLUMNS = (
    ["corner", "runs", "failed", "worst_width_ns", "worst_width_vce_v", "worst_width_vce_device", "worst_width_vce_ns"]
    + [f"widths_{kind}_{part}" for kind in KINDS[1:] for part in ("v", "device")]
    + [f"{series}_{name}" for series in SERIES for name in ("width_ns", "gap_ns", "vce_v", "vce_device", "vce_ns", "settle_ns")]
    + ["settle_width_ns", "settle_gap_ns", "settle_ns", "settle_note"]
)


def summary_row(corner, width_runs, gap_runs):
    """The worst cases of one corner; a figure that no run gave stays empty."""
    widths = [run for run in width_runs if run.case.corner == corner]
    gaps = [run for run in gap_runs if run.case.corner == corner]
    row = dict.fromkeys(SUMMARY_COLUMNS, "")
    row.update(corner=corner, runs=str(len(widths) + len(gaps)), failed=str(sum(not run.ok for run in widths + gaps)))

    picked = worst_width(widths)
    if picked:
        row["worst_width_ns"] = nanoseconds(picked.case.width)
        for part in ("v", "device", "ns"):
            row[f"worst_width_vce_{part}"] = field(picked.figures[f"vce_{part}"])
    for kind in KINDS[1:]:
        highest = worst(widths, f"{kind}_v", lambda run: run.case.width)
        if highest:
            row[f"widths_{kind}_v"] = field(highest.figures[f"{kind}_v"])
            row[f"widths_{kind}_device"] = highest.figures[f"{kind}_device"]

    firsts = dict(zip(SERIES, (picked.case.width if picked else None, FIRST)))
    for series, first in firsts.items():
        highest = worst_gap([run for run in gaps if run.case.width == first], "vce_v")
        if highest:
            row[f"{series}_width_ns"] = nanoseconds(first)
            row[f"{series}_gap_ns"] = nanoseconds(highest.case.gap)
            for name in ("vce_v", "vce_device", "vce_ns", "settle_ns"):
                row[f"{series}_{name}"] = field(highest.figures[name])

    slowest = worst_gap(gaps, "settle_ns")
    if slowest:
        row["settle_width_ns"] = nanoseconds(slowest.case.width)
        row["settle_gap_ns"] = nanoseconds(slowest.case.gap)
        row["settle_ns"] = field(slowest.figures["settle_ns"])
        row["settle_note"] = slowest.figures["settle_note"]
    return row


def write_csv(path, columns, rows):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=columns)
        writer.writeheader()
        writer.writerows(rows)
    return path


# the printed summary: heading and column of each
SHOWN = [
    ("corner", "corner"),
    ("failed", "failed"),
    ("worst width ns", "worst_width_ns"),
    ("VCE V", "worst_width_vce_v"),
    ("device", "worst_width_vce_device"),
    ("VCB V", "widths_vcb_v"),
    ("VEB V", "widths_veb_v"),
    ("MOS V", "widths_mos_v"),
    ("gap after worst ns", "after_worst_gap_ns"),
    ("VCE V", "after_worst_vce_v"),
    ("device", "after_worst_vce_device"),
    (f"gap after {nanoseconds(FIRST)} ns", f"{SERIES[1]}_gap_ns"),
    ("VCE V", f"{SERIES[1]}_vce_v"),
    ("device", f"{SERIES[1]}_vce_device"),
    ("slowest: width ns", "settle_width_ns"),
    ("gap ns", "settle_gap_ns"),
    ("settle ns", "settle_ns"),
]


def table(rows):
    lines = [[heading for heading, _ in SHOWN]] + [[row[name] or "-" for _, name in SHOWN] for row in rows]
    widths = [max(len(line[index]) for line in lines) for index in range(len(SHOWN))]
    return "\n".join("  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m luzline.sequence",
        description=(
            "Run the dpa block's schematic through single EN pulses of many widths and pairs of pulses with "
            "many gaps at the sign-off corners, and write widths.csv, gaps.csv and summary.csv."
        ),
    )
    top.add_argument("--corners", default="", help="comma-separated corner names (default: every corner)")
    top.add_argument("--jobs", type=int, default=2, help="ngspice runs at once (default 2)")
    top.add_argument("--longest", default="12u", help="the longest gap in s, as a SPICE number (default 12u)")
    top.add_argument("--signoff", default=str(SIGNOFF), help="the sign-off file (default %(default)s)")
    top.add_argument("--design", default=str(DESIGN), help="the design point (default %(default)s)")
    top.add_argument("--spice", default=str(SPICE), help="the block's netlists (default %(default)s)")
    top.add_argument("--output", default=str(OUTPUT), help="the run folders and tables (default %(default)s)")
    return top


def setup(arguments):
    longest = netlist.spice_value(arguments.longest)
    if longest <= GAPS[0]:
        raise SequenceError(f"the longest gap must exceed {GAPS[0] * 1e9:g} ns")
    if arguments.jobs < 1:
        raise SequenceError("--jobs must be at least 1")
    corners, limits = load_corners(arguments.signoff)
    corners = choose(corners, [name for name in arguments.corners.split(",") if name])
    point = design.load(arguments.design)
    spice = Path(arguments.spice)
    for name in [MODELS] + [f"{cell}.spice" for cell in CELLS]:
        if not (spice / name).is_file():
            raise SequenceError(f"{spice / name}: no such netlist; make writes it")
    netlists = {cell: (spice / f"{cell}.spice").read_text() for cell in CELLS}
    process_kit = kit.open_kit(limits.kit)
    sweep = Sweep(corners, point, netlists, limits.tone, process_kit, arguments.jobs, arguments.output, spice)
    return sweep, corners, longest


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        sweep, corners, longest = setup(arguments)
    except (SequenceError, spec.SpecError, design.DesignError, kit.KitError, netlist.NetlistError) as error:
        print(f"luzline.sequence: {error}", file=sys.stderr)
        return 1

    began = time.monotonic()
    width_runs = sweep.run(width_cases(corners))
    gap_runs = sweep.run(gap_cases(corners, width_runs, longest))
    order = {corner.name: index for index, corner in enumerate(corners)}
    width_runs.sort(key=lambda run: (order[run.case.corner], run.case.width))
    gap_runs.sort(key=lambda run: (order[run.case.corner], run.case.width, run.case.gap))

    output = Path(arguments.output)
    write_csv(output / "widths.csv", RUN_COLUMNS, [run_row(run) for run in width_runs])
    write_csv(output / "gaps.csv", RUN_COLUMNS, [run_row(run) for run in gap_runs])
    rows = [summary_row(corner.name, width_runs, gap_runs) for corner in corners]
    write_csv(output / "summary.csv", SUMMARY_COLUMNS, rows)
    print()
    print(table(rows))

    failed = [run for run in width_runs + gap_runs if not run.ok]
    print(f"\n{len(width_runs) + len(gap_runs)} runs in {time.monotonic() - began:.0f} s, {len(failed)} failed")
    for run in failed:
        print(f"luzline.sequence: {run.case.corner} {run.case.name} failed: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
