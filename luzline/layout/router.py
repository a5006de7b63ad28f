from dataclasses import dataclass

import klayout.db as db

from luzline.layout.devices import Drawing, GRID

# track width and space on Metal3, column space on Metal2 (nm)
TRACK_WIDTH = 500
TRACK_SPACE = 500
COLUMN_SPACE = 210
WIDE_SPACE = 240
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


def column_box(access, top):
    half = access.width // 2
    return db.Box(access.x - half, access.y, access.x + half, top)


def check_columns(accesses):
    columns = sorted(accesses, key=lambda access: access.x - access.width // 2)
    for index, first in enumerate(columns):
        for second in columns[index + 1 :]:
            gap = (second.x - second.width // 2) - (first.x + first.width // 2)
            needed = WIDE_SPACE if max(first.width, second.width) > WIDE else COLUMN_SPACE
            if gap >= needed + 2 * WIDE:
                break
            if first.net != second.net and gap < needed:
                raise RouteError(
                    f"columns of {first.net} at x={first.x} and {second.net} at x={second.x} are {gap} nm apart"
                )


class Router:
    def __init__(self, bottom):
        self.bottom = bottom
        self.tracks = {}

    def plan(self, accesses, order, reach=None):
        reach = reach or {}
        check_columns(accesses)
        y = self.bottom + TRACK_WIDTH // 2
        for net in order:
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
            self.tracks[net] = Track(net, y, left, right)
            y += TRACK_WIDTH + TRACK_SPACE
        for access in accesses:
            if access.net not in self.tracks:
                raise RouteError(f"net {access.net} has no track")
        return self.tracks

    @property
    def top(self):
        return max(track.top for track in self.tracks.values())

    def draw(self, accesses):
        drawing = Drawing()
        nets = {}
        for track in self.tracks.values():
            box = drawing.box("Metal3", track.left, track.bottom, track.right, track.top)
            nets.setdefault(("Metal3", track.net), []).append(box)
        for access in accesses:
            track = self.tracks[access.net]
            if access.y >= track.bottom:
                raise RouteError(f"column of {access.net} at x={access.x} starts above its track")
            column = column_box(access, track.top)
            drawing.box("Metal2", column.left, column.bottom, column.right, column.top)
            drawing.cuts("Via2", column.left, track.bottom, column.right, track.top)
            nets.setdefault(("Metal2", access.net), []).append(column)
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
