import argparse
import sys

from luzline.layout import CellError, LayoutErrors, build


def widths(items):
    found = {}
    for item in items:
        net, _, value = item.partition("=")
        try:
            width = float(value)
        except ValueError:
            raise CellError(f"--wide {item}: give NET=UM, such as e1=3") from None
        nanometres = round(width * 1000)
        if not net or nanometres < 500 or nanometres > 8000 or nanometres % 10:
            raise CellError(f"--wide {item}: the width must be from 0.5 to 8 um, in steps of 0.01 um")
        if net in found:
            raise CellError(f"--wide {item}: {net} is given twice")
        found[net] = nanometres
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzline.layout", description="lay out one SPICE subcircuit")
    parser.add_argument("spice", help="netlist holding the subcircuit")
    parser.add_argument("cell", help="subcircuit name, which is also the top cell's name")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--substrate", default="VSS", help="port that ties the substrate (default VSS)")
    parser.add_argument(
        "--wide",
        action="append",
        default=[],
        metavar="NET=UM",
        help="a net that carries current, with its track width in um; its columns and vias widen too",
    )
    arguments = parser.parse_args(argv)
    try:
        wide = widths(arguments.wide)
        builder = build(arguments.spice, arguments.cell, arguments.output, arguments.substrate, wide)
    except LayoutErrors as error:
        print(f"luzline.layout: {error}", file=sys.stderr)
        return 1
    box = builder.top.dbbox()
    print(f"{arguments.output}: {arguments.cell} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
