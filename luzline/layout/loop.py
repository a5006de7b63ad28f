import math
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from luzline import inductor
from luzline.layout import devices
from luzline.layout.devices import GRID, LABEL_DATATYPE, PIN_DATATYPE

TOP_METAL = (134, 0)
MARKER = (27, 0)
TEXT = (63, 0)

LEAD = 5000
MARKER_MARGIN = 2000
STUB = 5000
PIN = 1000
TAP_GAP = 10000
TAP_WIDTH = 20000
TAP_HEIGHT = 1000

SMALLEST = 60e-12
LARGEST = 0.6e-9
# d is searched on a 10 nm step, so that the ring's half widths stay on the grid
STEP = 2 * GRID
WIDEST = 400e-6

PORTS = ("LA", "LB", "VSS")


class LoopError(Exception):
    pass


def nanometres(metres, step=GRID, what="size"):
    value = metres * 1e9
    if abs(value - round(value / step) * step) > 1e-3:
        raise LoopError(f"{what} {value / 1000:g} um is not a multiple of {step} nm")
    return int(round(value / step) * step)


def for_inductance(target, width, space):
    """The loop of the given trace width and lead gap whose model inductance lies nearest the target."""
    if isinstance(target, bool) or not isinstance(target, int | float) or not math.isfinite(target):
        raise LoopError(f"inductance {target!r} is not a number")
    if not SMALLEST <= target <= LARGEST:
        raise LoopError(
            f"{target * 1e12:.1f} pH lies outside the single-turn loops of {SMALLEST * 1e12:g} to {LARGEST * 1e12:g} pH"
        )
    nanometres(width, GRID, "w")
    nanometres(space, STEP, "s")

    def inductance(steps):
        return inductor.inductance(inductor.Geometry(width, space, steps * STEP * 1e-9))

    low = math.ceil(inductor.MIN_DIAMETER * 1e9 / STEP)
    high = int(WIDEST * 1e9 / STEP)
    if not inductance(low) <= target <= inductance(high):
        raise LoopError(f"no diameter from {low * STEP / 1000:g} to {high * STEP / 1000:g} um gives {target * 1e12:.1f} pH")
    while high - low > 1:
        middle = (low + high) // 2
        if inductance(middle) < target:
            low = middle
        else:
            high = middle
    steps = min((low, high), key=lambda steps: abs(inductance(steps) - target))
    return inductor.Geometry(width, space, steps * STEP * 1e-9)


def largest(inductors):
    """Name of the greatest of the (name, inductance) pairs."""
    if not inductors:
        raise LoopError("no loop to choose from")
    return max(inductors, key=lambda pair: pair[1])[0]


@dataclass(frozen=True)
class Shapes:
    metal: db.Region
    marker: db.Region
    pins: dict
    bottom: int


def octagon(apothem):
    corner = devices.snap(apothem * math.tan(math.pi / 8))
    points = [(corner, apothem), (apothem, corner), (apothem, -corner), (corner, -apothem)]
    points += [(-x, -y) for x, y in points]
    return db.Polygon([db.Point(x, y) for x, y in points])


def shapes(geometry):
    """The loop centred on the origin, its leads running down to the marker's bottom edge."""
    width = nanometres(geometry.width, GRID, "w")
    gap = nanometres(geometry.space, STEP, "s") // 2
    inner = nanometres(geometry.diameter, STEP, "d") // 2
    outer = inner + width

    ring = db.Region(octagon(outer)) - db.Region(octagon(inner))
    ring -= db.Region(db.Box(-gap, -outer - GRID, gap, -inner + GRID))
    bottom = -outer - LEAD
    leads = db.Region(db.Box(-gap - width, bottom, -gap, -inner))
    leads += db.Region(db.Box(gap, bottom, gap + width, -inner))
    stubs = db.Region(db.Box(-gap - width, bottom - STUB, -gap, bottom))
    stubs += db.Region(db.Box(gap, bottom - STUB, gap + width, bottom))
    metal = (ring + leads + stubs).merged()

    marker = db.Region(octagon(outer + MARKER_MARGIN))
    marker += db.Region(db.Box(-gap - width - MARKER_MARGIN, bottom, gap + width + MARKER_MARGIN, 0))
    marker = (marker & db.Region(db.Box(-2 * outer, bottom, 2 * outer, 2 * outer))).merged()

    pins = {"LA": (-gap - width, -gap), "LB": (gap, gap + width)}
    check_edges(metal, "TopMetal2")
    check_edges(marker, "IND")
    return Shapes(metal, marker, pins, bottom)


def check_edges(region, what):
    for polygon in region.each():
        for edge in polygon.each_edge():
            for value in (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y):
                if value % GRID:
                    raise LoopError(f"{what} edge {edge} is off the {GRID} nm grid")
            dx, dy = abs(edge.dx()), abs(edge.dy())
            if dx and dy and dx != dy:
                raise LoopError(f"{what} edge {edge} is neither at 45 nor at 90 degrees")


def draw(layout, cell, geometry):
    """Draw the loop with the kit's inductor marker; returns the TopMetal2 pin boxes below the marker."""
    found = shapes(geometry)
    layer = layout.layer
    cell.shapes(layer(*TOP_METAL)).insert(found.metal)
    cell.shapes(layer(*MARKER)).insert(found.marker)
    boxes = {}
    for name, (left, right) in found.pins.items():
        middle = (left + right) // 2
        cell.shapes(layer(MARKER[0], PIN_DATATYPE)).insert(db.Box(left, found.bottom, right, found.bottom + PIN))
        cell.shapes(layer(MARKER[0], LABEL_DATATYPE)).insert(db.Text(name, db.Trans(middle, found.bottom + PIN // 2)))
        boxes[name] = db.Box(left, found.bottom - STUB, right, found.bottom - STUB + PIN)
    cell.shapes(layer(*TEXT)).insert(db.Text(inductor.MODEL, db.Trans(0, 0)))
    return boxes, found


def build_cell(name, geometry):
    """A loop cell: the loop, its pins LA and LB on TopMetal2 and a substrate tie pinned as VSS on Metal1."""
    devices.load_library()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    boxes, found = draw(layout, top, geometry)
    for port, box in boxes.items():
        top.shapes(layout.layer(TOP_METAL[0], PIN_DATATYPE)).insert(box)
        top.shapes(layout.layer(TOP_METAL[0], LABEL_DATATYPE)).insert(db.Text(port, db.Trans(box.center())))

    tap = devices.pcell(
        layout, "ptap1", {"w": devices.microns(TAP_WIDTH * 1e-9), "l": devices.microns(TAP_HEIGHT * 1e-9)}, name
    )
    where = db.Trans(-TAP_WIDTH // 2, found.bottom - STUB - TAP_GAP - TAP_HEIGHT)
    top.insert(db.CellInstArray(tap.cell_index(), where))
    metal = devices.layer_boxes(layout, tap, "Metal1")
    if not metal:
        raise LoopError(f"{name}: the ptap1 PCell drew no Metal1")
    pin = metal[0].transformed(where)
    pin = db.Box(pin.left, pin.bottom, pin.left + min(PIN, pin.width()), pin.top)
    top.shapes(layout.layer(devices.LAYERS["Metal1"][0], PIN_DATATYPE)).insert(pin)
    top.shapes(layout.layer(devices.LAYERS["Metal1"][0], LABEL_DATATYPE)).insert(db.Text("VSS", db.Trans(pin.center())))
    return layout


def schematic(name, geometry):
    ports = " ".join(PORTS)
    return f".subckt {name} {ports}\n{inductor.instance('XL1', PORTS, geometry)}\n.ends {name}\n"


def write(layout, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(str(path), options)
    return path
