from pathlib import Path

import klayout.db as db

from luzline.layout import devices, spice
from luzline.layout.devices import GRID, LABEL_DATATYPE, LAYERS, PIN_DATATYPE, Drawing, DeviceError
from luzline.layout.router import Router, clashes, column_box

RING = 1000
RING_GAP = 400
MARGIN = 1500
SEPARATOR_GAP = 1200
CHANNEL_GAP = 1000
LABEL_LENGTH = 1000
# a device above the channel moves right in steps of 100 nm, at most this many, to clear the columns below
FREE_STEPS = 2000
FREE_STEP = 100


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


def mirrored(footprint):
    """The footprint turned upside down, for the row above the channel: its accesses face down."""
    flip = db.Trans(0, True, 0, 0)
    drawing = Drawing()
    drawing.shapes = [(layer, box.transformed(flip)) for layer, box in footprint.drawing.shapes]
    accesses = [devices.Access(access.net, access.x, -access.y, access.width, True) for access in footprint.accesses]
    turned = devices.Footprint(footprint.name, footprint.kind, footprint.cell, drawing, accesses)
    turned.extra = [(cell, flip * trans) for cell, trans in footprint.extra]
    turned.bbox = footprint.bbox.transformed(flip)
    turned.flipped = True
    return turned


def too_near(net, column, other, box):
    """Whether a column from above comes too near a column from below: nearer than the Metal2 space
    on another net, or on its own net nearer than that without touching it, which leaves a notch."""
    if not clashes(column, box):
        return False
    return other != net or not column.touches(box)


# devices that go in the row above the channel: tall, and with no contact to the substrate
ABOVE = {"cap_cmim"}


class CellBuilder:
    def __init__(self, subcircuit, substrate="VSS", separators=True, wide=None):
        self.subcircuit = subcircuit
        self.substrate = substrate
        self.separators = separators
        # net: track width in nm, for the nets that carry the cells' current
        self.wide = dict(wide or {})
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(subcircuit.name)
        self.drawing = Drawing()
        self.nets = Nets()

    def layer(self, name, datatype=None):
        number, kind = LAYERS[name]
        return self.layout.layer(number, kind if datatype is None else datatype)

    def place(self, cell, trans):
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def devices(self):
        kept = resolve(self.subcircuit, self.substrate, self.nets)
        substrate = self.nets.find(self.substrate)
        wide = self.widths = {self.nets.find(net): width for net, width in self.wide.items()}
        unknown = sorted(net for net in wide if not any(net in instance.nets for instance in kept))
        if unknown:
            raise CellError(f"{self.subcircuit.name}: no device on the wide net {', '.join(unknown)}")
        built = []
        for instance in kept:
            copies = devices.count(instance, "m")
            for copy in range(copies):
                built.append((instance, devices.build(self.layout, instance, substrate, wide)))

        # matched groups
        members = {}
        for number, group in enumerate(matched_groups(kept, substrate)):
            for instance in group:
                members[id(instance)] = number
        self.groups = [members.get(id(instance)) for instance, _ in built]
        return [footprint for _, footprint in built]

    def pitches(self, footprints):
        spans = {}
        for footprint, group in footprints:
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
        self.place(cell, db.Trans(left, bottom))
        return cell

    def bridge(self, left, bottom, right, top):
        # join two tie strips stacked vertically across the gap that keeps their contacts apart
        self.drawing.box("Activ", left, bottom, right, top)
        self.drawing.box("pSD", left - 30, bottom - 30, right + 30, top + 30)
        self.drawing.box("Metal1", left, bottom - 300, right, top + 300)

    def put(self, footprint, dx, dy, accesses):
        flip = db.Trans(0, footprint.flipped, 0, 0)
        shift = db.Trans(dx, dy)
        self.place(footprint.cell, shift * flip)
        for cell, trans in footprint.extra:
            self.place(cell, shift * trans)
        for layer, box in footprint.drawing.shapes:
            self.drawing.shapes.append((layer, box.moved(dx, dy)))
        for access in footprint.accesses:
            accesses.append(devices.Access(access.net, access.x + dx, access.y + dy, access.width, access.down))

    def lower_row(self, footprints, accesses):
        """Devices in netlist order along the bottom, separated by substrate ties."""
        pitches = self.pitches(footprints)
        row_bottom = RING + MARGIN
        x = RING + MARGIN
        row_top = row_bottom
        placed = []
        for index, (footprint, group) in enumerate(footprints):
            if index and group is not None and group == footprints[index - 1][1]:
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
            self.put(footprint, dx, dy, accesses)
            x = dx + footprint.bbox.right
            row_top = max(row_top, dy + footprint.bbox.top)
        return x, row_top, placed

    def upper_row(self, footprints, accesses, bottom, tracks):
        """Devices turned upside down above the channel, each moved right until none of its
        columns comes near a column that rises from the row below."""
        below = [column_box(access, tracks[access.net]) for access in accesses]
        nets = [access.net for access in accesses]
        x = RING + MARGIN
        right, top = x, bottom
        for footprint in footprints:
            dy = floor(bottom - footprint.bbox.bottom)
            dx = floor(x - footprint.bbox.left)
            for _ in range(FREE_STEPS):
                columns = [
                    (access.net, column_box(devices.Access(access.net, access.x + dx, access.y + dy, access.width, True), tracks[access.net]))
                    for access in footprint.accesses
                ]
                if not any(too_near(net, column, other, box) for net, column in columns for other, box in zip(nets, below)):
                    break
                dx += FREE_STEP
            else:
                raise CellError(f"{self.subcircuit.name}: no room above the channel for {footprint.name}")
            self.put(footprint, dx, dy, accesses)
            x = dx + footprint.bbox.right + MARGIN
            right = dx + footprint.bbox.right
            top = max(top, dy + footprint.bbox.top)
        return right, top

    def order(self, lower, upper):
        """Tracks bottom up: nets of the lower row only, nets of both rows, nets of the upper row only,
        so that a column of one row rarely passes a track that it does not take."""
        found = []
        for access in lower + upper:
            if access.net not in found:
                found.append(access.net)
        for port in self.subcircuit.ports:
            net = self.nets.find(port)
            if net not in found:
                found.append(net)
        low = {access.net for access in lower}
        high = {access.net for access in upper}

        def rank(net):
            if net in low and net not in high:
                return 0
            if net in low and net in high:
                return 1
            if net in high:
                return 2
            return 1

        return sorted(found, key=rank)

    def build(self):
        footprints = self.devices()
        lower = [(footprint, group) for footprint, group in zip(footprints, self.groups) if footprint.kind.lower() not in ABOVE]
        upper = [mirrored(footprint) for footprint in footprints if footprint.kind.lower() in ABOVE]

        accesses = []
        x, row_top, placed = self.lower_row(lower, accesses)
        upper_accesses = [access for footprint in upper for access in footprint.accesses]
        order = self.order(accesses, upper_accesses)
        router = Router(floor(row_top + CHANNEL_GAP), self.widths)
        tracks = router.stack(order)
        channel_top = max(track.top for track in tracks.values())
        right, upper_top = self.upper_row(upper, accesses, floor(channel_top + CHANNEL_GAP), tracks)
        width = floor(max(x, right) + MARGIN + RING + GRID - 1)
        substrate = self.nets.find(self.substrate)
        router.plan(accesses, order, {substrate: (RING // 2 - 250, width - RING // 2 + 250)})
        self.tracks, self.accesses, self.above = tracks, accesses, upper
        self.drawing.shapes.extend(router.draw(accesses).shapes)
        height = floor(max(upper_top, channel_top) + MARGIN + RING + GRID - 1)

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


def build(netlist, cell, output, substrate="VSS", wide=None):
    devices.load_library()
    subcircuit = spice.read(netlist, cell)
    builder = CellBuilder(subcircuit, substrate, wide=wide)
    builder.build()
    builder.write(output)
    return builder


__all__ = ["build", "CellBuilder", "CellError", "DeviceError"]
