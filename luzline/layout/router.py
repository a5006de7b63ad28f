from dataclasses import dataclass

import klayout.db as db

from luzline.layout.devices import WIDE_GAP, Drawing, GRID

# track width and space on Metal3, column space on Metal2 (nm); a wide net's track is wider
TRACK_WIDTH = 500
TRACK_SPACE = 500
COLUMN_SPACE = 210
WIDE_SPACE = WIDE_GAP
WIDE = 390
SHORTEST_TRACK = 1000


class RouteError(Exception):
    pass


@dataclass
class Track:
    net: str
    y: int
    left: int
    right: int
    width: int = TRACK_WIDTH

    @property
    def bottom(self):
        return self.y - self.width // 2

    @property
    def top(self):
        return self.y + self.width // 2


def column_box(access, track):
    """The column from the access to the far edge of its track: up from a device below the channel,
    down from a device above it."""
    half = access.width // 2
    if access.down:
        return db.Box(access.x - half, track.bottom, access.x + half, access.y)
    return db.Box(access.x - half, access.y, access.x + half, track.top)


def space(first_width, second_width):
    return WIDE_SPACE if max(first_width, second_width) > WIDE else COLUMN_SPACE


def clashes(first, second):
    """Whether two column boxes come closer than the Metal2 space (or overlap)."""
    needed = space(first.width(), second.width())
    return first.enlarged(needed, needed).overlaps(second)


def merged(spans):
    """Overlapping or touching spans joined, left to right."""
    joined = []
    for left, right in sorted(spans):
        if joined and left <= joined[-1][1]:
            joined[-1] = (joined[-1][0], max(joined[-1][1], right))
        else:
            joined.append((left, right))
    return joined


def check_columns(accesses):
    columns = sorted(accesses, key=lambda access: access.x - access.width // 2)
    for index, first in enumerate(columns):
        for second in columns[index + 1 :]:
            gap = (second.x - second.width // 2) - (first.x + first.width // 2)
            needed = space(first.width, second.width)
            if gap >= needed + 2 * WIDE:
                break
            if first.net != second.net and gap < needed:
                raise RouteError(
                    f"columns of {first.net} at x={first.x} and {second.net} at x={second.x} are {gap} nm apart"
                )


class Router:
    def __init__(self, bottom, widths=None):
        self.bottom = bottom
        self.widths = widths or {}
        self.tracks = {}

    def stack(self, order):
        """The tracks' heights, bottom up in the given order, before their ends are known."""
        y = self.bottom
        for net in order:
            width = self.widths.get(net, TRACK_WIDTH)
            self.tracks[net] = Track(net, y + width // 2 // GRID * GRID, 0, 0, width)
            y += width + TRACK_SPACE
        return self.tracks

    def plan(self, accesses, order, reach=None):
        reach = reach or {}
        check_columns([access for access in accesses if not access.down])
        check_columns([access for access in accesses if access.down])
        for net in order:
            if net not in self.tracks:
                raise RouteError(f"net {net} has no track")
            columns = [access for access in accesses if access.net == net]
            edges = [access.x - access.width // 2 for access in columns]
            edges += [access.x + access.width // 2 for access in columns]
            edges += list(reach.get(net, ()))
            if not edges:
                raise RouteError(f"net {net} has nothing to route")
            left, right = min(edges), max(edges)
            if right - left < SHORTEST_TRACK:
                middle = (left + right) // 2 // GRID * GRID
                left, right = middle - SHORTEST_TRACK // 2, middle + SHORTEST_TRACK // 2
            self.tracks[net].left, self.tracks[net].right = left, right
        for access in accesses:
            if access.net not in self.tracks:
                raise RouteError(f"net {access.net} has no track")
        return self.tracks

    def draw(self, accesses):
        drawing = Drawing()
        nets = {}
        for track in self.tracks.values():
            box = drawing.box("Metal3", track.left, track.bottom, track.right, track.top)
            nets.setdefault(("Metal3", track.net), []).append(box)
        crossings = {}
        for access in accesses:
            track = self.tracks[access.net]
            if access.down and access.y <= track.top:
                raise RouteError(f"column of {access.net} at x={access.x} starts below its track")
            if not access.down and access.y >= track.bottom:
                raise RouteError(f"column of {access.net} at x={access.x} starts above its track")
            column = column_box(access, track)
            drawing.box("Metal2", column.left, column.bottom, column.right, column.top)
            crossings.setdefault(access.net, []).append((column.left, column.right))
            nets.setdefault(("Metal2", access.net), []).append(column)

        # columns of one net that overlap share one array of cuts on its track
        for net, spans in crossings.items():
            track = self.tracks[net]
            for left, right in merged(spans):
                drawing.cuts("Via2", left, track.bottom, right, track.top)
        self.check(nets)
        return drawing

    def check(self, nets):
        for layer in ("Metal2", "Metal3"):
            regions = {net: db.Region(boxes) for (name, net), boxes in nets.items() if name == layer}
            names = sorted(regions)
            for index, first in enumerate(names):
                for second in names[index + 1 :]:
                    if not (regions[first] & regions[second]).is_empty():
                        raise RouteError(f"{layer} of {first} and {second} overlap")
                    close = regions[first].separation_check(regions[second], COLUMN_SPACE)
                    if not close.is_empty():
                        raise RouteError(f"{layer} of {first} and {second} are closer than {COLUMN_SPACE} nm")
                    # metal wider than 0.39 um keeps 0.24 um
                    wide = [region.sized(-(WIDE // 2)).sized(WIDE // 2) for region in (regions[first], regions[second])]
                    for near, far in ((wide[0], regions[second]), (wide[1], regions[first])):
                        if not near.is_empty() and not near.separation_check(far, WIDE_SPACE).is_empty():
                            raise RouteError(f"{layer} of {first} and {second} are closer than {WIDE_SPACE} nm")
