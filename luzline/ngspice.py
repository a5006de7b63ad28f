import math
import re
import subprocess
from pathlib import Path

from luzline import kit

DECK = "deck.sp"
LOG = "deck.log"

_PRINTED = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")

# batch ngspice exits 0 after most of these, so the log is read for them
_FAILURES = re.compile(
    r"^\s*(error|fatal)\b|\berror:|timestep too small|singular matrix|gmin stepping failed"
    r"|source stepping failed|is not available|no such vector|simulation\(s\) aborted",
    re.IGNORECASE,
)


class NgspiceError(Exception):
    pass


def header(process_kit, corner, includes=()):
    lines = [f"* run at {corner.name}, {corner.vdd:g} V, {corner.temp:g} C"]
    # 1 Tohm on every node keeps the first Newton step of the bias block's operating point from a
    # singular matrix at slow_hot, which ngspice recovers from by gmin stepping but reports
    lines += [".option rshunt=1e12"]
    lines += [f".lib {library} {section}" for library, section in process_kit.corner_libraries(corner)]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".include {Path(path).resolve()}" for path in includes]
    return "\n".join(lines)


def run(deck, folder, process_kit, corner, figures=(), includes=()):
    """Run DECK in batch mode at CORNER in its own FOLDER and return what it printed as name = number."""
    folder = Path(folder)
    for path in includes:
        if not Path(path).is_file():
            raise NgspiceError(f"{path}: no such netlist to include")
    kit.copy_spiceinit(process_kit, folder)
    title, _, body = deck.partition("\n")
    path = folder / DECK
    path.write_text(f"{title}\n{header(process_kit, corner, includes)}\n{body}")

    environment = process_kit.environment()
    environment["OMP_NUM_THREADS"] = "1"
    try:
        result = subprocess.run(
            ["ngspice", "-b", DECK],
            cwd=folder,
            env=environment,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
        )
    except FileNotFoundError:
        raise NgspiceError("ngspice is not on PATH") from None
    log = result.stdout + result.stderr
    (folder / LOG).write_text(log)

    failures = [line.strip() for line in log.splitlines() if _FAILURES.search(line)]
    if result.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit status {result.returncode}"
        raise NgspiceError(f"{path}: ngspice failed ({reason}); the log is {folder / LOG}")

    printed = parse(log, path)
    missing = [name for name in figures if name not in printed]
    if missing:
        raise NgspiceError(f"{path}: ngspice printed no {', '.join(missing)}; the log is {folder / LOG}")
    return printed


def parse(log, where):
    printed = {}
    for line in log.splitlines():
        match = _PRINTED.match(line)
        if not match:
            continue
        name, text = match.group(1).lower(), match.group(2)
        try:
            value = float(text)
        except ValueError:
            continue
        if not math.isfinite(value):
            raise NgspiceError(f"{where}: {name} is {text}")
        if name in printed:
            raise NgspiceError(f"{where}: {name} is printed twice")
        printed[name] = value
    return printed

