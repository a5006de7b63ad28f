import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from luzline import atl, design, extract, inductor, kit, netlist, ngspice, opcap, resistors, spec
from luzline.layout import cell as placement, devices, loop, mirror, spice as layout_spice

DEFAULT_SPEC = "signoff/dpa.limits.toml"
DEFAULT_DESIGN = "design/dpa.json"
BUILD = Path("build")
# the band grid of the S-parameter rows
STEP = 50e6
LOOP_CELL = "dpa_drain_loop"
MODEL_LIBRARY = BUILD / "spice" / f"{inductor.MODEL}.lib"
# the line values that sizing writes into the design point, in H and m rounded to 0.01 pH and 1 nm
SIZED = "lines.sized"
PICO_DIGITS = 14
NANO_DIGITS = 9
RESISTOR = "rppd"
KEEP = 2


class LayoutError(Exception):
    pass


def size(arguments):
    target = spec.load(arguments.spec)
    process_kit = kit.open_kit(target.kit)
    low, high = target.band
    print(f"band {low / spec.GIGA:g} to {high / spec.GIGA:g} GHz, tone {target.tone / spec.GIGA:g} GHz")
    point = design.load(arguments.design)

    cells = netlist.build_cells(point, BUILD / "spice")
    for cell, path in cells:
        print(f"netlist {path}")

    check_wiring(point, [cell for cell, _ in cells])
    for cell, path in cells:
        layout = BUILD / "gds" / f"{cell}.gds"
        layout.parent.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "luzline.layout", str(path), cell, str(layout)]
        for net, width in wide_nets(point, cell).items():
            command += ["--wide", f"{net}={width * 1e6:g}"]
        if subprocess.run(command, env=process_kit.environment()).returncode != 0:
            raise LayoutError(f"layout of {cell} failed: {' '.join(command)}")
        if not layout.is_file():
            raise LayoutError(f"layout of {cell} wrote no {layout}")
        print(f"layout {layout}")
        if matched(path, cell):
            print(f"  {mirror.check(layout, path, cell)}")

    sized = lines(target, point, process_kit, dict(cells))
    drawn = loops(target, point, process_kit, sized)
    point, blocks = block(target, point, process_kit, sized, drawn, [cell for cell, _ in cells])

    # the benches take the line terminations that sizing has just written, and the stress bench
    # the devices of every netlist
    netlists = {name: Path(path).read_text() for name, path in cells + blocks}
    benches = netlist.build_benches(point, [cell for cell, _ in cells], BUILD / "benches", tone=target.tone, netlists=netlists)
    for bench in benches:
        print(f"bench {bench}")
    return 0


def wide_nets(point, cell):
    """The nets of a cell that carry current, with their track widths in m, from the design point's
    wiring section; a cell that the section does not name has none."""
    if "wiring" not in point.tree or cell not in point.tree["wiring"]:
        return {}
    table = point[f"wiring.{cell}.wide"]
    if not isinstance(table, dict) or not table:
        raise design.DesignError(f"{point.path}: wiring.{cell}.wide must name nets with their widths")
    for net, width in table.items():
        if isinstance(width, bool) or not isinstance(width, (int, float)):
            raise design.DesignError(f"{point.path}: wiring.{cell}.wide.{net} is not a width in m")
    return dict(table)


def check_wiring(point, cells):
    named = set(point.tree["wiring"]) if "wiring" in point.tree else set()
    unknown = sorted(named - set(cells))
    if unknown:
        raise design.DesignError(f"{point.path}: the wiring section names {', '.join(unknown)}, which is no cell")


def matched(path, cell):
    subcircuit = layout_spice.read(path, cell)
    instances = placement.resolve(subcircuit, "VSS", placement.Nets())
    return bool(placement.matched_groups(instances, "VSS"))


def lines(target, point, process_kit, cells):
    low, high = target.band
    grid = np.arange(low, high + STEP / 2, STEP)
    corner = target.typical()
    cell = opcap.operating_point(point, cells, process_kit, corner, BUILD / "opcap")
    cin, cout = cell.band_capacitance(grid)
    sums = cell.plain_sums()
    print(f"gain cell at {corner.name}, collector current {cell.current * 1e3:.3f} mA")
    print("  GHz   Cin fF  Cout fF")
    for frequency in (low, (low + high) / 2, high):
        at = cell.capacitance(frequency)
        print(f"  {frequency / 1e9:4g}  {at[0] * 1e15:7.2f}  {at[1] * 1e15:7.2f}")
    print(f"  band mean, used for the lines: Cin {cin * 1e15:.2f} fF, Cout {cout * 1e15:.2f} fF")
    print(f"  plain sums of the device capacitances: Cin {sums[0] * 1e15:.2f} fF, Cout {sums[1] * 1e15:.2f} fF")

    sized = atl.size(point, cin, cout, high)
    print(atl.report(sized))
    ladder = BUILD / "spice" / f"{atl.LADDER}.cir"
    ladder.write_text(netlist.note(point) + "\n" + atl.render(point, sized))
    print(f"ladder {ladder}")

    ports = netlist.subcircuit(Path(cells[atl.CELL]).read_text(), atl.CELL)[0]
    shunts = {"ports": ports, "shunts": {"IN": cin, "OUT": cout}}
    splits = atl.norton(ladder.read_text(), shunts, point["fixture.load"], grid)
    print("impedance looking left and right from each output node, ohm")
    print(atl.split_report(splits, (low, (low + high) / 2, high)))
    ratio, node, frequency = atl.check_norton(splits)
    print(f"Norton condition met: least |ZL|/|ZR| {ratio:.3f} at node {node}, {frequency / 1e9:g} GHz")

    gain = atl.budget(cell, len(sized.output.nodes), point["lines.output.impedance"], grid)
    centre = int(np.argmin(np.abs(grid - (low + high) / 2)))
    print(
        f"gain budget at {corner.name}: gm_eff {gain.transconductance[0] * 1e3:.2f} to "
        f"{gain.transconductance[-1] * 1e3:.2f} mS ({gain.transconductance[centre] * 1e3:.2f} mS at "
        f"{grid[centre] / 1e9:g} GHz), n gm_eff Z0_out {gain.mean_db:.2f} dB over the band"
    )
    return sized


def loops(target, point, process_kit, sized):
    low, high = target.band
    centre = (low + high) / 2
    MODEL_LIBRARY.parent.mkdir(parents=True, exist_ok=True)
    MODEL_LIBRARY.write_text(inductor.library(centre))
    print(f"loop model {MODEL_LIBRARY}, skin effect at {centre / 1e9:g} GHz")

    width, space = point["loops.width"], point["loops.space"]
    print(f"single-turn loops on TopMetal2, w {width * 1e6:g} um, s {space * 1e6:g} um")
    print("  name    L pH     d um   Cox fF  R ohm")
    drawn = {}
    for line in sized.all:
        for index, inductance in enumerate(line.inductors):
            name = f"l{line.prefix}{index}"
            try:
                geometry = loop.for_inductance(inductance, width, space)
            except loop.LoopError as error:
                print(f"  {name:5s} {inductance * 1e12:7.1f}  not drawn: {error}")
                continue
            drawn[name] = (line, inductance, geometry)
            print(
                f"  {name:5s} {inductance * 1e12:7.1f}  {geometry.diameter * 1e6:7.2f}  "
                f"{inductor.oxide_capacitance(geometry) * 1e15:6.1f}  {inductor.resistance(geometry, centre):5.2f}"
            )

    drains = [(name, inductance) for name, (line, inductance, _) in drawn.items() if line is sized.output]
    if not drains:
        raise loop.LoopError("no drain loop of the output line can be drawn")
    name = loop.largest(drains)
    geometry = drawn[name][2]
    schematic = BUILD / "spice" / f"{LOOP_CELL}.spice"
    schematic.write_text(netlist.note(point) + "\n" + loop.schematic(LOOP_CELL, geometry))
    layout = loop.write(loop.build_cell(LOOP_CELL, geometry), BUILD / "gds" / f"{LOOP_CELL}.gds")
    extracted = extract.extract_loop_cell(
        process_kit, layout, LOOP_CELL, loop.PORTS, BUILD / "extract" / f"{LOOP_CELL}.spice", BUILD / "extract" / LOOP_CELL
    )
    print(f"loop cell {LOOP_CELL}: {name}, {geometry.parameters()}; {schematic}, {layout}, {extracted}")
    return drawn


def block(target, point, process_kit, sized, drawn, cells):
    names = lambda line: [f"l{line.prefix}{index}" for index in range(len(line.inductors))]
    missing = [name for line in sized.all for name in names(line) if name not in drawn]
    if missing:
        raise loop.LoopError(f"the block needs every line inductor as a loop, and {', '.join(missing)} cannot be drawn")

    corner = target.typical()
    committed = _committed(point)
    # both input lines are sized alike, so line A stands for them
    values = {}
    for key, line in (("input", sized.inputs[0]), ("output", sized.output)):
        width = point[f"lines.{key}.termination.width"]
        length = resistors.length(RESISTOR, line.termination, width, process_kit, corner, BUILD / "resistors" / key)
        diameters = [drawn[name][2].diameter for name in names(line)]
        old = committed.get(key, {})
        length = _keep(old.get("termination_length"), length, KEEP * resistors.GRID)
        if len(old.get("diameters", ())) == len(diameters):
            diameters = [_keep(before, now, KEEP * loop.STEP * 1e-9) for before, now in zip(old["diameters"], diameters)]
        geometries = [inductor.Geometry(point["loops.width"], point["loops.space"], diameter) for diameter in diameters]
        values[key] = {
            "inductors": [round(inductor.inductance(geometry), PICO_DIGITS) for geometry in geometries],
            "diameters": [round(diameter, NANO_DIGITS) for diameter in diameters],
            "termination_length": round(length, NANO_DIGITS + 3),
        }
        print(f"{line.label} line termination: {line.termination:g} ohm, {RESISTOR} w {width * 1e6:g} um, l {length * 1e6:g} um")

    changed = design.record(point.path, SIZED, values)
    print(f"design point {point.path}: {SIZED} {'written' if changed else 'unchanged'}")
    point = design.load(point.path)
    blocks = netlist.build_blocks(point, cells + [inductor.MODEL], BUILD / "spice")
    for name, path in blocks:
        print(f"block {name}: {path}")
    return point, blocks


def _committed(point):
    try:
        return point[SIZED]
    except design.DesignError:
        return {}


# a committed value within KEEP drawing steps of the new one stays, so that the last digits
# of another ngspice build do not rewrite the design point
def _keep(before, now, band):
    if before is not None and abs(before - now) <= band * (1 + 1e-9):
        return before
    return now


def study(arguments):
    print("luzline: the optimiser is not built yet", file=sys.stderr)
    return 2


def parser():
    top = argparse.ArgumentParser(prog="luzline")
    commands = top.add_subparsers(dest="command", required=True)

    sizing = commands.add_parser("size", help="rebuild netlists, layouts and benches from the design point")
    sizing.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    sizing.add_argument("--design", default=DEFAULT_DESIGN)
    sizing.set_defaults(run=size)

    searching = commands.add_parser(
        "study",
        help="search the design space with optuna",
        description=(
            "Search the design space with optuna. Every trial runs the stress bench and holds the process "
            "limits of the locked rows vce, vcb, veb and mos as hard constraints, whether or not the "
            "specification lists them. Not built yet."
        ),
    )
    searching.add_argument("spec", nargs="?", default=DEFAULT_SPEC)
    searching.set_defaults(run=study)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        return arguments.run(arguments)
    except (
        spec.SpecError,
        design.DesignError,
        kit.KitError,
        netlist.NetlistError,
        ngspice.NgspiceError,
        opcap.OpcapError,
        atl.AtlError,
        inductor.InductorError,
        loop.LoopError,
        devices.DeviceError,
        extract.ExtractError,
        resistors.ResistorError,
        LayoutError,
        mirror.MirrorError,
        layout_spice.NetlistError,
    ) as error:
        print(f"luzline: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
