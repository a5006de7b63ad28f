from pathlib import Path

import klayout.db as db

from luzline.layout import devices, spice
from luzline.layout.devices import GRID, LABEL_DATATYPE, LAYERS, PIN_DATATYPE, Drawing, DeviceError
from luzline.layout.router import Router

RING = 1000
RING_GAP = 400
MARGIN = 1500
SEPARATOR_GAP = 1200
CHANNEL_GAP = 1000
LABEL_LENGTH = 1000


class CellError(Exception):
    pass


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second, ports):
        first, second = self.find(first), self.find(second)
        if first == second:
            return
        if first in ports and second in ports:
            raise CellError(f"a tap joins the ports {first} and {second}")
        if second in ports:
            first, second = second, first
        self.parent[second] = first


def floor(value):
    return value // GRID * GRID


def resolve(subcircuit, substrate, nets):
    ports = set(subcircuit.ports)
    if substrate not in ports:
        raise CellError(f"{subcircuit.name}: the substrate net {substrate} is not a port")
    kept = []
    for instance in subcircuit.instances:
        if instance.model.lower() in devices.TIES:
            devices.check_nets(instance, 2)
            nets.join(instance.nets[0], instance.nets[1], ports)
        else:
            kept.append(instance)
    for instance in kept:
        instance.nets = [nets.find(net) for net in instance.nets]
    return kept


def matching_key(instance):
    if not isinstance(devices.KINDS.get(instance.model.lower()), devices.Mos):
        return None
    if len(instance.nets) != 4 or devices.count(instance, "m") != 1:
        return None
    width = devices.snap(devices.nanometres(devices.length(instance, "w")))
    gate_length = devices.snap(devices.nanometres(devices.length(instance, "l")))
    return instance.model.lower(), width, gate_length, devices.count(instance, "ng")


def dummy(instance, substrate):
    return all(net == substrate for net in instance.nets)


def runs(instances):
    found = []
    for instance in instances:
        key = matching_key(instance)
        if key is not None and found and found[-1][0] == key:
            found[-1][1].append(instance)
        else:
            found.append((key, [instance]))
    return [run for key, run in found if key is not None and len(run) > 1]


def enclosed(run, substrate):
    # the group reaches from the run's first dummy to its last, and dummies inside it stay in place
    ends = [index for index, instance in enumerate(run) if dummy(instance, substrate)]
    if not ends:
        return None
    group = run[ends[0] : ends[-1] + 1]
    if sum(not dummy(instance, substrate) for instance in group) < 2:
        return None
    return group


def matched_groups(instances, substrate):
    groups = []
    for run in runs(instances):
        group = enclosed(run, substrate)
        if group is not None:
            groups.append(group)
    return groups


class CellBuilder:
    def __init__(self, subcircuit, substrate="VSS", separators=True):
        self.subcircuit = subcircuit
        self.substrate = substrate
        self.separators = separators
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(subcircuit.name)
        self.drawing = Drawing()
        self.nets = Nets()

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def place(self, cell, dx, dy):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(dx, dy)))

    def devices(self):
        kept = resolve(self.subcircuit, self.substrate, self.nets)
        substrate = self.nets.find(self.substrate)
        built = []
        for instance in kept:
            copies = devices.count(instance, "m")
            for copy in range(copies):
                built.append((instance, devices.build(self.layout, instance, substrate)))

        # matched groups
        members = {}
        for number, group in enumerate(matched_groups(kept, substrate)):
            for instance in group:
                members[id(instance)] = number
        self.groups = [members.get(id(instance)) for instance, _ in built]
        return [footprint for _, footprint in built]

    def pitches(self, footprints):
        spans = {}
        for footprint, group in zip(footprints, self.groups):
            if group is None:
                continue
            left, right = spans.get(group, (footprint.bbox.left, footprint.bbox.right))
            spans[group] = (min(left, footprint.bbox.left), max(right, footprint.bbox.right))
        return {group: floor(right - left + MARGIN + GRID - 1) for group, (left, right) in spans.items()}

    def tie(self, left, bottom, width, height):
        cell = devices.pcell(
            self.layout,
            "ptap1",
            {"w": devices.microns(width * 1e-9), "l": devices.microns(height * 1e-9)},
            "ring",
        )
        self.place(cell, left, bottom)
        return cell

    def bridge(self, left, bottom, right, top):
        # join two tie strips stacked vertically across the gap that keeps their contacts apart
        self.drawing.box("Activ", left, bottom, right, top)
        self.drawing.box("pSD", left - 30, bottom - 30, right + 30, top + 30)
        self.drawing.box("Metal1", left, bottom - 300, right, top + 300)

    def build(self):
        footprints = self.devices()
        pitches = self.pitches(footprints)
        row_bottom = RING + MARGIN
        x = RING + MARGIN
        accesses = []
        row_top = row_bottom
        placed = []
        for index, footprint in enumerate(footprints):
            group = self.groups[index]
            if index and group is not None and group == self.groups[index - 1]:
                dx += pitches[group]
            else:
                if index:
                    if self.separators:
                        placed.append(x + SEPARATOR_GAP)
                        x += SEPARATOR_GAP + RING + SEPARATOR_GAP
                    else:
                        x += MARGIN
                dx = floor(x - footprint.bbox.left)
            dy = floor(row_bottom - footprint.bbox.bottom)
            self.place(footprint.cell, dx, dy)
            for cell, trans in footprint.extra:
                self.place(cell, dx + trans.disp.x, dy + trans.disp.y)
            for layer, box in footprint.drawing.shapes:
                self.drawing.shapes.append((layer, box.moved(dx, dy)))
            for access in footprint.accesses:
                accesses.append(devices.Access(access.net, access.x + dx, access.y + dy, access.width))
            x = dx + footprint.bbox.right
            row_top = max(row_top, dy + footprint.bbox.top)
        width = floor(x + MARGIN + RING + GRID - 1)

        # tracks
        order = []
        for access in accesses:
            if access.net not in order:
                order.append(access.net)
        for port in self.subcircuit.ports:
            net = self.nets.find(port)
            if net not in order:
                order.append(net)
        substrate = self.nets.find(self.substrate)
        router = Router(floor(row_top + CHANNEL_GAP))
        tracks = router.plan(accesses, order, {substrate: (RING // 2 - 250, width - RING // 2 + 250)})
        self.drawing.shapes.extend(router.draw(accesses).shapes)
        height = floor(router.top + MARGIN + RING)

        # substrate ring and separators
        self.tie(0, 0, width, RING)
        self.tie(0, height - RING, width, RING)
        side = height - 2 * RING - 2 * RING_GAP
        for left in (0, width - RING):
            self.tie(left, RING + RING_GAP, RING, side)
            self.bridge(left, RING, left + RING, RING + RING_GAP)
            self.bridge(left, height - RING - RING_GAP, left + RING, height - RING)
        for left in placed:
            self.tie(left, RING + RING_GAP, RING, floor(row_top) - RING - RING_GAP)
            self.bridge(left, RING, left + RING, RING + RING_GAP)
        track = tracks[substrate]
        for middle in (RING // 2, width - RING // 2):
            self.drawing.stack("Metal1", "Metal3", middle - 250, track.bottom, middle + 250, track.top)

        # port labels
        for port in self.subcircuit.ports:
            track = tracks[self.nets.find(port)]
            pin = db.Box(track.left, track.bottom, track.left + LABEL_LENGTH, track.top)
            self.top.shapes(self.layer("Metal3", PIN_DATATYPE)).insert(pin)
            text = db.Text(port, db.Trans(pin.center()))
            self.top.shapes(self.layer("Metal3", LABEL_DATATYPE)).insert(text)

        for layer, box in self.drawing.shapes:
            self.top.shapes(self.layer(layer)).insert(box)
        return self.layout

    def write(self, path):
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)


def build(netlist, cell, output, substrate="VSS"):
    devices.load_library()
    subcircuit = spice.read(netlist, cell)
    builder = CellBuilder(subcircuit, substrate)
    builder.build()
    builder.write(output)
    return builder


__all__ = ["build", "CellBuilder", "CellError", "DeviceError"]
