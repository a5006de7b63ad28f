import argparse
import subprocess
import sys
from pathlib import Path

from luzline import design, kit, netlist, spec

DEFAULT_SPEC = "signoff/dpa.limits.toml"
DEFAULT_DESIGN = "design/dpa.json"
BUILD = Path("build")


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

    for cell, path in cells:
        layout = BUILD / "gds" / f"{cell}.gds"
        layout.parent.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, "-m", "luzline.layout", str(path), cell, str(layout)]
        if subprocess.run(command, env=process_kit.environment()).returncode != 0:
            raise LayoutError(f"layout of {cell} failed: {' '.join(command)}")
        if not layout.is_file():
            raise LayoutError(f"layout of {cell} wrote no {layout}")
        print(f"layout {layout}")

    for bench in netlist.build_benches(point, [cell for cell, _ in cells], BUILD / "benches"):
        print(f"bench {bench}")
    return 0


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
    except (spec.SpecError, design.DesignError, kit.KitError, netlist.NetlistError, LayoutError) as error:
        print(f"luzline: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
