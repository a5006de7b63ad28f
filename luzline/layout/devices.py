import os
import shutil
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from luzline.layout.spice import number

GRID = 5
KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Text": (63, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

# cut size, cut space, lower and upper metal enclosure (nm)
CUT_RULES = {
    "Via1": (190, 220, 50, 50),
    "Via2": (190, 220, 50, 50),
    "Via3": (190, 220, 50, 50),
    "Via4": (190, 220, 50, 50),
    "TopVia1": (420, 420, 100, 420),
}

# cut space in arrays of more than three rows and columns
ARRAY_SPACE = {"Via1": 290, "Via2": 290, "Via3": 290, "Via4": 290}

PIN_DATATYPE = 2
LABEL_DATATYPE = 25
COLUMN = 300
# the widest column that a wide net gets, under the 10 um at which metal needs 0.6 um of space
WIDEST = 8000
# metal space beside a column wider than 0.39 um
WIDE_GAP = 240
# the width of a PMOS's well tap, and the farthest that its active area may reach from a tap, 1 um
# inside the 20 um of the latch-up rule LU.a of the kit's layout rules
TAP_WIDTH = 1000
TAP_REACH = 19000


class DeviceError(Exception):
    pass


def kit_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    if not root.is_dir():
        raise DeviceError(f"{root}: no such PDK (set PDK_ROOT)")
    return root


def load_library():
    root = kit_root() / "libs.tech" / "klayout"
    os.environ.setdefault("KLAYOUT_PATH", str(root))
    if TECHNOLOGY not in db.Technology.technology_names():
        technology = db.Technology.create_technology(TECHNOLOGY)
        technology.load(str(root / "tech" / f"{TECHNOLOGY}.lyt"))
    if LIBRARY in db.Library.library_names():
        return
    python = root / "python"
    library = python / "sg13g2_pycell_lib"
    if not library.is_dir():
        raise DeviceError(f"{library}: the kit's PCell library is missing")
    for folder in (python / "pycell4klayout-api" / "source" / "python", python):
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))

    # the library writes its preprocessed modules under fixed names in the temporary folder and deletes
    # them, so two processes that load it at once break each other; each load gets a folder of its own
    private = tempfile.mkdtemp(prefix="luzline-pcells-")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)

    if LIBRARY not in db.Library.library_names():
        raise DeviceError(f"{library} did not register the {LIBRARY} library")


def snap(value):
    return int(round(value / GRID)) * GRID


def nanometres(value):
    return value * 1e9


def on_grid(value):
    return value % GRID == 0


def microns(metres):
    return f"{round(metres * 1e6, 4):g}u"


class Drawing:
    def __init__(self):
        self.shapes = []

    def box(self, layer, left, bottom, right, top):
        box = db.Box(left, bottom, right, top)
        for value in (left, bottom, right, top):
            if not on_grid(value):
                raise DeviceError(f"{layer} box {box} is off the {GRID} nm grid")
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            raise DeviceError(f"{layer} box {box} is empty")
        self.shapes.append((layer, box))
        return box

    def cuts(self, cut, left, bottom, right, top):
        size, space, lower, upper = CUT_RULES[cut]
        inset = max(lower, upper)
        rows = [self.spread(start, stop, inset, size, space, cut) for start, stop in ((left, right), (bottom, top))]
        if min(len(row) for row in rows) > 3 and cut in ARRAY_SPACE:
            space = ARRAY_SPACE[cut]
            rows = [self.spread(start, stop, inset, size, space, cut) for start, stop in ((left, right), (bottom, top))]
        for x in rows[0]:
            for y in rows[1]:
                self.box(cut, x, y, x + size, y + size)

    @staticmethod
    def spread(start, stop, inset, size, space, cut):
        room = stop - start - 2 * inset
        count = max(1, (room + space) // (size + space))
        span = count * size + (count - 1) * space
        if span > room:
            raise DeviceError(f"{cut} does not fit in {stop - start} nm")
        first = start + inset + (room - span) // 2 // GRID * GRID
        return [first + index * (size + space) for index in range(count)]

    def stack(self, lower, upper, left, bottom, right, top):
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last + 1):
            self.box(METALS[index], left, bottom, right, top)
        for index in range(first, last):
            self.cuts(CUTS[index], left, bottom, right, top)


@dataclass
class Access:
    net: str
    x: int
    y: int
    width: int = COLUMN
    # a column that runs down from y to its track, for a device in the row above the channel
    down: bool = False


def even(value):
    return value // (2 * GRID) * 2 * GRID


def column_access(net, left, right, y):
    """An access whose column fills the span from left to right, on the grid with an even width."""
    width = min(even(right - left), WIDEST)
    if width < COLUMN:
        raise DeviceError(f"the column of {net} has {right - left} nm, less than {COLUMN} nm")
    return Access(net, left + width // 2, y, width)


@dataclass
class Footprint:
    name: str
    kind: str
    cell: object
    drawing: Drawing
    accesses: list
    extra: list = field(default_factory=list)
    bbox: db.Box = None
    # drawn upside down, for the row above the channel
    flipped: bool = False

    def finish(self):
        box = db.Box(self.cell.bbox())
        for _, shape in self.drawing.shapes:
            box += shape
        for access in self.accesses:
            box += db.Box(access.x - access.width // 2, access.y, access.x + access.width // 2, access.y + 1)
        for cell, trans in self.extra:
            box += cell.bbox().transformed(trans)
        self.bbox = box
        return self


def read_cell(path, cell, error):
    """A GDS file and its cell of that name, or error raised with the reason."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as reason:
        raise error(f"{path}: unreadable GDS ({reason})") from None
    top = layout.cell(cell)
    if top is None:
        raise error(f"{path}: no cell {cell}")
    return layout, top


def layer_boxes(layout, cell, name, datatype=None):
    number_, kind = LAYERS[name] if datatype is None else (LAYERS[name][0], datatype)
    index = layout.find_layer(number_, kind)
    if index is None:
        return []
    region = db.Region(cell.begin_shapes_rec(index)).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: (box.left, box.bottom))


def layer_texts(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return {}
    texts = {}
    for item in cell.begin_shapes_rec(index).each():
        shape = item.shape()
        if shape.is_text():
            texts[shape.text_string] = item.trans() * shape.text_pos
    return texts


def pcell(layout, name, params, owner):
    proxy = layout.create_cell(name, LIBRARY, params)
    if proxy is None:
        raise DeviceError(f"{owner}: the kit has no PCell {name}")
    if proxy.bbox().empty():
        raise DeviceError(f"{owner}: PCell {name} {params} drew nothing")
    cell = layout.cell(layout.convert_cell_to_static(proxy.cell_index()))
    layout.delete_cell(proxy.cell_index())
    cell.name = layout.unique_cell_name(f"{owner}_{name}")

    # the npn13G2 places some of its annotation texts off the grid
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.text
                where = text.trans.disp
                text.trans = db.Trans(text.trans.rot, text.trans.is_mirror(), snap(where.x), snap(where.y))
                shape.text = text
    return cell


def length(instance, key, default=None):
    if key not in instance.params:
        if default is None:
            raise DeviceError(f"{instance.name}: {instance.model} needs {key}=")
        return default
    value = number(instance.params[key], f"{instance.name} {key}")
    if value <= 0:
        raise DeviceError(f"{instance.name}: {key}={instance.params[key]} is not positive")
    size = nanometres(value)
    if abs(size - snap(size)) > 1e-3:
        raise DeviceError(f"{instance.name}: {key}={instance.params[key]} is off the {GRID} nm grid")
    return value


def count(instance, key, default=1, least=1):
    if key not in instance.params:
        return default
    value = number(instance.params[key], f"{instance.name} {key}")
    if value != int(value) or value < least:
        raise DeviceError(f"{instance.name}: {key}={instance.params[key]} is not a whole number from {least}")
    return int(value)


def check_nets(instance, count_):
    if len(instance.nets) != count_:
        raise DeviceError(
            f"{instance.name}: {instance.model} has {count_} terminals, the netlist gives {len(instance.nets)}"
        )


def check_params(instance, allowed):
    unknown = sorted(set(instance.params) - set(allowed) - {"m"})
    if unknown:
        raise DeviceError(f"{instance.name}: {instance.model} takes no {', '.join(unknown)} here")


def on_substrate(instance, net, substrate, terminal):
    if net != substrate:
        raise DeviceError(
            f"{instance.name}: {terminal} is on {net}, but it can only be the substrate net {substrate}"
        )


@dataclass
class Mos:
    pcell: str
    thick: bool
    pmos: bool

    def build(self, layout, instance, substrate, wide=None):
        wide = wide or {}
        check_nets(instance, 4)
        check_params(instance, ["w", "l", "ng"])
        drain, gate, source, bulk = instance.nets
        width = length(instance, "w")
        gate_length = length(instance, "l")
        fingers = count(instance, "ng")
        finger = nanometres(width) / fingers
        if abs(finger - snap(finger)) > 1e-3:
            raise DeviceError(f"{instance.name}: w/ng = {finger:g} nm is off the {GRID} nm grid")
        if finger < 300 and snap(finger) % 10:
            raise DeviceError(f"{instance.name}: a finger under 0.3 um must be a multiple of 10 nm")
        if self.pmos and bulk == substrate:
            raise DeviceError(f"{instance.name}: a PMOS bulk cannot be the substrate net {substrate}")
        if not self.pmos:
            on_substrate(instance, bulk, substrate, "the bulk")

        cell = pcell(layout, self.pcell, {"w": microns(width), "l": microns(gate_length), "ng": fingers}, instance.name)
        strips = layer_boxes(layout, cell, "Metal1")
        gates = layer_boxes(layout, cell, "GatPoly")
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise DeviceError(f"{instance.name}: {self.pcell} drew {len(strips)} contact strips for ng={fingers}")
        top = strips[0].top
        if any(strip.bottom != 0 or strip.top != top for strip in strips):
            raise DeviceError(f"{instance.name}: {self.pcell} drew contact strips of unequal length")

        drawing = Drawing()
        sources, drains = strips[0::2], strips[1::2]

        # source bar below
        source_x = strips[0].center().x
        for strip in sources:
            drawing.box("Metal1", strip.left, -700, strip.right, 0)
        drawing.box("Metal1", source_x - 150, -700, max([source_x + 150] + [strip.right for strip in sources]), -400)
        drawing.cuts("Via1", source_x - 150, -700, source_x + 150, -400)

        # drain bar above
        drain_x = drains[0].center().x
        for strip in drains:
            drawing.box("Metal1", strip.left, top, strip.right, top + 700)
        drawing.box("Metal1", drain_x - 150, top + 400, max([drain_x + 150] + [strip.right for strip in drains]), top + 700)
        drawing.cuts("Via1", drain_x - 150, top + 400, drain_x + 150, top + 700)

        # gate comb and contact
        gate_x = snap(strips[-1].right + 700)
        gate_y = top + 1200
        for poly in gates:
            drawing.box("GatPoly", poly.left, poly.top - 100, poly.right, top + 1400)
        drawing.box("GatPoly", gates[0].left, top + 1000, gate_x + 150, top + 1400)
        drawing.box("Cont", gate_x - 80, gate_y - 80, gate_x + 80, gate_y + 80)
        drawing.box("Metal1", gate_x - 160, gate_y - 160, gate_x + 160, gate_y + 160)
        drawing.cuts("Via1", gate_x - 160, gate_y - 160, gate_x + 160, gate_y + 160)

        accesses = [
            Access(source, source_x, -700),
            Access(drain, drain_x, top + 400),
            Access(gate, gate_x, gate_y - 160),
        ]
        footprint = Footprint(instance.name, instance.model, cell, drawing, accesses)
        outline = db.Box(cell.bbox())
        for _, shape in drawing.shapes:
            outline += shape

        if self.thick:
            grown = outline.enlarged(300, 300)
            for box in layer_boxes(layout, cell, "ThickGateOx"):
                grown += box
            drawing.box("ThickGateOx", grown.left, grown.bottom, grown.right, grown.top)
            outline = grown

        if self.pmos:
            tap_height = max(1000, snap(top))
            tap = pcell(layout, "ntap1", {"w": "1u", "l": microns(tap_height * 1e-9)}, instance.name)
            # a tap on the left, and one on the right where the far end of the active area lies beyond
            # the latch-up rule's reach from the left one
            places = [outline.left - 2000]
            active = layer_boxes(layout, cell, "Activ")
            near, far = min(box.left for box in active), max(box.right for box in active)
            if far - (places[0] + TAP_WIDTH) > TAP_REACH:
                places.append(outline.right + 1000)
                # the middle of the active area lies farthest from both taps
                if (places[1] - (places[0] + TAP_WIDTH)) / 2 > TAP_REACH:
                    raise DeviceError(
                        f"{instance.name}: the active area reaches {(far - near) / 1000:g} um, too long for a well "
                        f"tap at each end within {TAP_REACH / 1000:g} um; split the device"
                    )
            well = outline.enlarged(310, 310)
            for box in layer_boxes(layout, cell, "NWell"):
                well += box
            for tap_x in places:
                footprint.extra.append((tap, db.Trans(tap_x, 0)))
                tap_middle = tap_x + TAP_WIDTH // 2
                drawing.cuts("Via1", tap_middle - 150, tap_height // 2 - 150, tap_middle + 150, tap_height // 2 + 150)
                accesses.append(Access(bulk, tap_middle, tap_height // 2 - 150))
                well += tap.bbox().transformed(db.Trans(tap_x, 0))
            drawing.box("NWell", well.left, well.bottom, well.right, well.top)
        return footprint.finish()


@dataclass
class Npn:
    def build(self, layout, instance, substrate, wide=None):
        wide = wide or {}
        check_nets(instance, 4)
        check_params(instance, ["nx", "le", "we"])
        collector, base, emitter, bulk = instance.nets
        on_substrate(instance, bulk, substrate, "the substrate terminal")
        emitters = count(instance, "nx")
        if emitters > 10:
            raise DeviceError(f"{instance.name}: npn13G2 takes Nx from 1 to 10, not {emitters}")
        params = {"Nx": emitters}
        for key in ("le", "we"):
            if key in instance.params:
                params[key] = microns(length(instance, key))
        cell = pcell(layout, "npn13G2", params, instance.name)

        texts = layer_texts(layout, cell, "Text")
        pins = layer_boxes(layout, cell, "Metal1", PIN_DATATYPE)
        bars = layer_boxes(layout, cell, "Metal2")
        found = {}
        for name, boxes in (("C", pins), ("B", pins), ("E", bars)):
            where = texts.get(name)
            hits = [box for box in boxes if where is not None and box.contains(where)]
            if len(hits) != 1:
                raise DeviceError(f"{instance.name}: npn13G2 terminal {name} not found in the PCell")
            found[name] = hits[0]

        drawing = Drawing()
        collector_bar, base_bar, emitter_bar = found["C"], found["B"], found["E"]

        # collector at the right end of its bar
        collector_x = collector_bar.right - 150
        collector_y = snap(collector_bar.center().y)
        drawing.box("Metal1", collector_x - 150, collector_y - 150, collector_x + 150, collector_y + 150)
        drawing.cuts("Via1", collector_x - 150, collector_y - 150, collector_x + 150, collector_y + 150)

        # base taken out to the left
        base_x = base_bar.left - 750
        base_y = snap(base_bar.center().y)
        drawing.box("Metal1", base_x - 150, base_y - 150, base_bar.left + 100, base_y + 150)
        drawing.cuts("Via1", base_x - 150, base_y - 150, base_x + 150, base_y + 150)

        # a wide emitter rises from the whole emitter bar up to the collector's column
        if emitter in wide:
            emitter_access = column_access(emitter, emitter_bar.left, collector_x - 150 - WIDE_GAP, emitter_bar.top - 300)
        else:
            emitter_access = Access(emitter, emitter_bar.left + 150, emitter_bar.top - 300)
        accesses = [
            Access(collector, collector_x, collector_y - 150),
            Access(base, base_x, base_y - 150),
            emitter_access,
        ]
        return Footprint(instance.name, instance.model, cell, drawing, accesses).finish()


@dataclass
class Resistor:
    pcell: str

    def build(self, layout, instance, substrate, wide=None):
        wide = wide or {}
        check_nets(instance, 3)
        check_params(instance, ["w", "l", "b"])
        first, second, bulk = instance.nets
        on_substrate(instance, bulk, substrate, "the substrate terminal")
        params = {"w": microns(length(instance, "w")), "l": microns(length(instance, "l"))}
        bends = count(instance, "b", 0, least=0)
        if bends:
            if self.pcell == "rsil":
                raise DeviceError(f"{instance.name}: rsil has no bends")
            params["b"] = bends
        cell = pcell(layout, self.pcell, params, instance.name)
        pins = layer_boxes(layout, cell, "Metal1", PIN_DATATYPE)
        if len(pins) != 2:
            raise DeviceError(f"{instance.name}: {self.pcell} drew {len(pins)} terminals instead of 2")

        # the higher pin rises straight up, the other is led out to the right
        pins.sort(key=lambda box: (box.bottom, box.left))
        low, high = pins
        straight, side = (high, low) if high.bottom > low.bottom else (low, high)
        nets = {id(low): first, id(high): second}
        if nets[id(low)] in wide or nets[id(high)] in wide:
            return self.turned(layout, instance, cell, (nets[id(high)], nets[id(low)]), wide)
        drawing = Drawing()
        straight_x, straight_y = snap(straight.center().x), snap(straight.center().y)
        drawing.box("Metal1", straight_x - 150, straight_y - 150, straight_x + 150, straight_y + 150)
        drawing.cuts("Via1", straight_x - 150, straight_y - 150, straight_x + 150, straight_y + 150)
        side_x = snap(cell.bbox().right + 600)
        side_y = snap(side.center().y)
        drawing.box("Metal1", side.left, side_y - 150, side_x + 150, side_y + 150)
        drawing.cuts("Via1", side_x - 150, side_y - 150, side_x + 150, side_y + 150)

        accesses = [
            Access(nets[id(straight)], straight_x, straight_y - 150),
            Access(nets[id(side)], side_x, side_y - 150),
        ]
        return Footprint(instance.name, instance.model, cell, drawing, accesses).finish()

    @staticmethod
    def turned(layout, instance, cell, nets, wide):
        """A resistor that carries current stands on its side, its pins upright at the left and the
        right, and each pin gets a Metal1 flag outward along its whole length, covered by Via1 and by
        the foot of its column."""
        holder = layout.create_cell(layout.unique_cell_name(f"{instance.name}_turned"))
        holder.insert(db.CellInstArray(cell.cell_index(), db.Trans(1, False, 0, 0)))
        pins = layer_boxes(layout, holder, "Metal1", PIN_DATATYPE)
        if len(pins) != 2:
            raise DeviceError(f"{instance.name}: the turned resistor shows {len(pins)} terminals instead of 2")
        left_pin, right_pin = sorted(pins, key=lambda box: box.left)
        drawing = Drawing()
        accesses = []
        for pin, net, outward in ((left_pin, nets[0], -1), (right_pin, nets[1], 1)):
            flag = even(wide.get(net, 2 * COLUMN))
            pin_left, pin_right, bottom, top = (snap(value) for value in (pin.left, pin.right, pin.bottom, pin.top))
            if outward < 0:
                left, right = pin_left - flag, pin_right
            else:
                left, right = pin_left, pin_right + flag
            drawing.box("Metal1", left, bottom, right, top)
            drawing.box("Metal2", left, bottom, right, top)
            drawing.cuts("Via1", left, bottom, right, top)
            accesses.append(column_access(net, left, right, bottom))
        return Footprint(instance.name, instance.model, holder, drawing, accesses).finish()


@dataclass
class Mim:
    def build(self, layout, instance, substrate, wide=None):
        wide = wide or {}
        check_nets(instance, 2)
        check_params(instance, ["w", "l"])
        top_plate, bottom_plate = instance.nets
        width = length(instance, "w")
        height = length(instance, "l")
        if width < 1.14e-6 or height < 1.14e-6:
            raise DeviceError(f"{instance.name}: cap_cmim sides must be at least 1.14 um")
        cell = pcell(layout, "cmim", {"w": microns(width), "l": microns(height)}, instance.name)
        w, l = snap(nanometres(width)), snap(nanometres(height))
        drawing = Drawing()

        # bottom plate up through a via stack at the upper left; a wide net's stack is 3 um wide
        stack = 3000 if bottom_plate in wide else 1200
        drawing.box("Metal5", -600, l, stack - 200, l + 1400 + stack)
        drawing.stack("Metal2", "Metal5", -400, l + 1200, stack - 400, l + 1200 + stack)

        # top plate out to the right onto a Metal5 island; a wide net's island is 4.2 um square
        side = 4200 if top_plate in wide else 2100
        island = (w + 1600, l + 40 - side, w + 1600 + side, l + 40)
        drawing.box("TopMetal1", w - 1600, island[1], island[2], island[3])
        drawing.box("Metal5", *island)
        drawing.cuts("TopVia1", *island)
        drawing.stack("Metal2", "Metal5", *island)

        accesses = [
            Access(top_plate, w + 1600 + side // 2, island[1], side - 900),
            Access(bottom_plate, -400 + stack // 2, l + 1200, stack),
        ]
        return Footprint(instance.name, instance.model, cell, drawing, accesses).finish()


KINDS = {
    "sg13_lv_nmos": Mos("nmos", thick=False, pmos=False),
    "sg13_hv_nmos": Mos("nmosHV", thick=True, pmos=False),
    "sg13_lv_pmos": Mos("pmos", thick=False, pmos=True),
    "sg13_hv_pmos": Mos("pmosHV", thick=True, pmos=True),
    "npn13g2": Npn(),
    "rsil": Resistor("rsil"),
    "rppd": Resistor("rppd"),
    "rhigh": Resistor("rhigh"),
    "cap_cmim": Mim(),
}

TIES = {"ptap1", "ntap1"}


def build(layout, instance, substrate, wide=None):
    kind = KINDS.get(instance.model.lower())
    if kind is None:
        known = ", ".join(sorted(list(KINDS) + sorted(TIES)))
        raise DeviceError(f"{instance.name}: unknown device {instance.model} (known: {known})")
    return kind.build(layout, instance, substrate, wide or {})
