import argparse
import sys

from luzline.layout import LayoutErrors, build


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luzline.layout", description="lay out one SPICE subcircuit")
    parser.add_argument("spice", help="netlist holding the subcircuit")
    parser.add_argument("cell", help="subcircuit name, which is also the top cell's name")
    parser.add_argument("output", help="GDS file to write")
    parser.add_argument("--substrate", default="VSS", help="port that ties the substrate (default VSS)")
    arguments = parser.parse_args(argv)
    try:
        builder = build(arguments.spice, arguments.cell, arguments.output, arguments.substrate)
    except LayoutErrors as error:
        print(f"luzline.layout: {error}", file=sys.stderr)
        return 1
    box = builder.top.dbbox()
    print(f"{arguments.output}: {arguments.cell} {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
