import argparse
import sys
from dataclasses import dataclass

import klayout.db as db

from luzline.layout import spice
from luzline.layout.cell import CellError, Nets, dummy, enclosed, matched_groups, resolve, runs
from luzline.layout.devices import GRID, KINDS, LAYERS, DeviceError, read_cell


class MirrorError(Exception):
    pass


@dataclass
class Member:
    name: str
    dummy: bool
    reference: bool
    box: db.Box
    origin: int

    @property
    def centre(self):
        return (self.box.left + self.box.right) / 2, (self.box.bottom + self.box.top) / 2


def find_groups(subcircuit, substrate):
    nets = Nets()
    kept = resolve(subcircuit, substrate, nets)
    substrate = nets.find(substrate)

    # runs that hold a dummy and matched devices but no dummy at both ends
    misses = []
    for run in runs(kept):
        actives = [instance for instance in run if not dummy(instance, substrate)]
        if len(actives) >= 2 and len(actives) < len(run) and enclosed(run, substrate) is None:
            names = " ".join(instance.name for instance in run)
            misses.append(f"{subcircuit.name}: the run {names} of {run[0].model} lacks a dummy at one end")
    if misses:
        raise MirrorError("\n".join(misses))

    groups = matched_groups(kept, substrate)
    if not groups:
        raise MirrorError(f"{subcircuit.name}: no matched group (identical MOS devices between two dummies)")
    return groups, substrate


def placements(layout, top):
    found = {}
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name.lower()
        found.setdefault(name, []).append(instance)
    return found


def locate(group, substrate, layout, top):
    placed = placements(layout, top)
    members = []
    misses = []
    for instance in group:
        name = f"{instance.name}_{KINDS[instance.model.lower()].pcell}"
        hits = placed.get(name.lower(), [])
        if len(hits) != 1 or hits[0].cell_inst.size() != 1:
            count = sum(hit.cell_inst.size() for hit in hits)
            misses.append(f"{instance.name}: {count} placements of {name} in {top.name}, not one")
            continue
        hit = hits[0]
        drain, gate = instance.nets[:2]
        is_dummy = dummy(instance, substrate)
        reference = not is_dummy and drain == gate
        members.append(Member(instance.name, is_dummy, reference, hit.bbox(), hit.trans.disp.x))
    if misses:
        raise MirrorError("\n".join(misses))
    return sorted(members, key=lambda member: member.centre[0])


def centroid(members):
    xs = [member.centre[0] for member in members]
    ys = [member.centre[1] for member in members]
    return sum(xs) / len(xs), sum(ys) / len(ys)


def taps(layout, top):
    def region(name):
        index = layout.find_layer(*LAYERS[name])
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))

    return (region("Activ") & region("pSD")) - region("NWell")


def check_group(members, substrate_taps):
    misses = []
    span = f"{members[0].name}..{members[-1].name}"

    # dummy ends
    for side, member in (("left", members[0]), ("right", members[-1])):
        if not member.dummy:
            misses.append(f"{span}: {member.name} ends the group on the {side}, not a dummy")

    # equal pitch
    steps = [second.origin - first.origin for first, second in zip(members, members[1:])]
    if len(set(steps)) != 1:
        misses.append(f"{span}: unequal pitch, origin steps {' '.join(str(step) for step in steps)} nm")

    # common centroid
    references = [member for member in members if member.reference]
    mirrors = [member for member in members if not member.dummy and not member.reference]
    offset = None
    if not references or not mirrors:
        counts = f"{len(references)} and {len(mirrors)}"
        misses.append(f"{span}: needs reference devices (drain on gate) and mirror devices, has {counts}")
    else:
        reference_x, reference_y = centroid(references)
        mirror_x, mirror_y = centroid(mirrors)
        offset = (mirror_x - reference_x, mirror_y - reference_y)

        if max(abs(value) for value in offset) > GRID:
            misses.append(
                f"{span}: reference centroid ({reference_x:g}, {reference_y:g}) and mirror centroid "
                f"({mirror_x:g}, {mirror_y:g}) nm differ by ({offset[0]:g}, {offset[1]:g}) nm"
            )

    # no tap inside
    bottom = min(member.box.bottom for member in members)
    top = max(member.box.top for member in members)
    inside = db.Box(members[0].box.left, bottom, members[-1].box.right, top)
    caught = substrate_taps & db.Region(inside)
    if not caught.is_empty():
        boxes = " ".join(str(polygon.bbox()) for polygon in caught.each())
        misses.append(f"{span}: substrate tap inside the group at {boxes}")

    if misses:
        raise MirrorError("\n".join(misses))
    return f"{span} {len(members)} devices at {steps[0]} nm pitch, centroids {offset[0]:g} {offset[1]:g} nm apart"


def check(gds, netlist, cell, substrate="VSS"):
    subcircuit = spice.read(netlist, cell)
    groups, substrate = find_groups(subcircuit, substrate)
    layout, top = read_cell(gds, cell, MirrorError)
    substrate_taps = taps(layout, top)
    results = []
    misses = []
    for group in groups:
        try:
            members = locate(group, substrate, layout, top)
            results.append(check_group(members, substrate_taps))
        except MirrorError as error:
            misses.append(str(error))
    if misses:
        raise MirrorError("\n".join(misses))
    return f"{cell}: " + "; ".join(results)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m luzline.layout.mirror",
        description="check the matched groups of a laid-out cell against its netlist",
    )
    parser.add_argument("gds", help="layout of the cell")
    parser.add_argument("netlist", help="SPICE netlist holding the subcircuit")
    parser.add_argument("cell", help="subcircuit and top cell name")
    parser.add_argument("--substrate", default="VSS", help="port that ties the substrate (default VSS)")
    arguments = parser.parse_args(argv)
    try:
        summary = check(arguments.gds, arguments.netlist, arguments.cell, arguments.substrate)
    except (MirrorError, CellError, DeviceError, spice.NetlistError) as error:
        for line in str(error).splitlines():
            print(f"luzline.layout.mirror: FAIL {line}", file=sys.stderr)
        return 1
    print(f"luzline.layout.mirror: PASS {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
