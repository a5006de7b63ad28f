"""The wiring of the cells: wide nets for the current, the row above the channel, the shared cuts."""
import json
from pathlib import Path

import klayout.db as db
import pytest

from luzline import cli, design
from luzline.layout import LayoutErrors, build
from luzline.layout.__main__ import widths
from luzline.layout import cell
from luzline.layout.cell import CellError
from luzline.layout.devices import LAYERS
from luzline.layout.router import TRACK_WIDTH, RouteError, Router, clashes, column_box, merged

CASES = Path(__file__).parent / "cases" / "wiring"


@pytest.fixture(scope="module")
def emitter(tmp_path_factory):
    output = tmp_path_factory.mktemp("wiring") / "emitter.gds"
    return build(CASES / "emitter.spice", "emitter", output, wide={"E1": 3000, "E2": 3000, "VSS": 2000}), output


def test_wide_nets_get_their_track_widths(emitter):
    builder, _ = emitter
    widths_found = {net: track.width for net, track in builder.tracks.items()}
    assert widths_found["E1"] == 3000
    assert widths_found["E2"] == 3000
    assert widths_found["VSS"] == 2000
    assert widths_found["B"] == widths_found["BIAS"] == widths_found["C"] == TRACK_WIDTH


def test_wide_columns_are_wider_than_narrow_ones(emitter):
    builder, _ = emitter
    columns = {}
    for access in builder.accesses:
        columns.setdefault(access.net, []).append(access.width)
    # the emitter leaves the transistor over its whole bar, the resistors over their flags
    assert min(columns["E1"]) >= 2000
    assert min(columns["E2"]) >= 2000
    assert max(columns["B"]) == max(columns["BIAS"]) == 300


def test_the_bypass_sits_above_the_channel_with_its_columns_down(emitter):
    builder, _ = emitter
    channel_top = max(track.top for track in builder.tracks.values())
    assert [footprint.name for footprint in builder.above] == ["xce"]
    down = [access for access in builder.accesses if access.down]
    assert sorted(access.net for access in down) == ["E2", "VSS"]
    assert all(access.y > channel_top for access in down)
    assert all(not access.down for access in builder.accesses if access.net in ("B", "BIAS", "C", "E1"))


def test_columns_of_one_net_share_their_cuts(emitter):
    # cuts from two overlapping columns that merged into one would break the 0.19 um via size
    _, output = emitter
    layout = db.Layout()
    layout.read(str(output))
    top = layout.top_cell()
    for name in ("Via1", "Via2"):
        index = layout.find_layer(*LAYERS[name])
        cuts = db.Region(top.begin_shapes_rec(index)).merged()
        sizes = {(box.width(), box.height()) for box in (polygon.bbox() for polygon in cuts.each())}
        assert sizes == {(190, 190)}, name


def test_a_wide_net_with_no_device_fails(tmp_path):
    with pytest.raises(CellError, match="no device on the wide net EX"):
        build(CASES / "emitter.spice", "emitter", tmp_path / "x.gds", wide={"EX": 3000})


@pytest.mark.parametrize("item", ["e1", "e1=", "e1=wide", "=3", "e1=0.49", "e1=8.01", "e1=3.005"])
def test_garbled_widths_fail(item):
    with pytest.raises(CellError):
        widths([item])


def test_a_net_given_twice_fails():
    with pytest.raises(CellError, match="twice"):
        widths(["e1=3", "e1=2"])


def test_widths_at_both_ends_pass():
    assert widths(["e1=0.5", "e2=8", "VSS=3.01"]) == {"e1": 500, "e2": 8000, "VSS": 3010}


@pytest.mark.parametrize("spans", [[(0, 100), (100, 200)], [(100, 200), (0, 100)]])
def test_touching_spans_merge_in_either_order(spans):
    assert merged(spans) == [(0, 200)]


@pytest.mark.parametrize("spans", [[(0, 100), (105, 200)], [(105, 200), (0, 100)]])
def test_apart_spans_stay_apart_in_either_order(spans):
    assert merged(spans) == [(0, 100), (105, 200)]


@pytest.mark.parametrize(
    "first, second, clash",
    [
        # a column wider than 0.39 um keeps 0.24 um, narrow ones 0.21 um
        (db.Box(0, 0, 3000, 1000), db.Box(3239, 0, 3539, 1000), True),
        (db.Box(0, 0, 3000, 1000), db.Box(3240, 0, 3540, 1000), False),
        (db.Box(3240, 0, 3540, 1000), db.Box(0, 0, 3000, 1000), False),
        (db.Box(3239, 0, 3539, 1000), db.Box(0, 0, 3000, 1000), True),
        (db.Box(0, 0, 300, 1000), db.Box(509, 0, 809, 1000), True),
        (db.Box(0, 0, 300, 1000), db.Box(510, 0, 810, 1000), False),
        # one above the other
        (db.Box(0, 0, 300, 1000), db.Box(0, 1210, 300, 2000), False),
        (db.Box(0, 0, 300, 1000), db.Box(0, 1209, 300, 2000), True),
    ],
)
def test_clashes_keep_the_metal2_space(first, second, clash):
    assert clashes(first, second) is clash


def write_point(tmp_path, tree):
    path = tmp_path / "point.json"
    path.write_text(json.dumps(tree))
    return design.load(path)


def test_a_cell_that_the_wiring_section_does_not_name_has_no_wide_nets(tmp_path):
    point = write_point(tmp_path, {"wiring": {"dpa_cell": {"wide": {"e1": 3e-6}}}})
    assert cli.wide_nets(point, "dpa_bias") == {}
    assert cli.wide_nets(point, "dpa_cell") == {"e1": 3e-6}
    assert cli.wide_nets(write_point(tmp_path, {"cell": {"q1": 1}}), "dpa_cell") == {}


@pytest.mark.parametrize("wide", [{}, {"e1": "3u"}, {"e1": True}, ["e1"]])
def test_a_garbled_wiring_section_fails(tmp_path, wide):
    with pytest.raises(design.DesignError):
        cli.wide_nets(write_point(tmp_path, {"wiring": {"dpa_cell": {"wide": wide}}}), "dpa_cell")


def test_a_wiring_section_for_no_cell_fails(tmp_path):
    point = write_point(tmp_path, {"wiring": {"dpa_cel": {"wide": {"e1": 3e-6}}}})
    with pytest.raises(design.DesignError, match="dpa_cel, which is no cell"):
        cli.check_wiring(point, ["dpa_cell", "dpa_bias"])
    cli.check_wiring(write_point(tmp_path, {"wiring": {"dpa_cell": {"wide": {"e1": 3e-6}}}}), ["dpa_cell", "dpa_bias"])


def test_the_default_point_widens_the_emitter_path():
    point = design.load(Path(__file__).parent.parent / "design" / "dpa.json")
    assert set(cli.wide_nets(point, "dpa_cell")) == {"e1", "e2", "VSS"}


def test_layout_errors_cover_the_wiring():
    assert CellError in LayoutErrors


def test_a_device_above_with_no_room_left_fails(tmp_path, monkeypatch):
    # the bypass clashes with the columns below at its first place, so one try is not enough
    monkeypatch.setattr(cell, "FREE_STEPS", 1)
    with pytest.raises(CellError, match="no room above the channel for xce"):
        build(CASES / "emitter.spice", "emitter", tmp_path / "x.gds", wide={"E1": 3000, "E2": 3000, "VSS": 2000})


@pytest.mark.parametrize(
    "gap, wide, fails",
    [(239, True, True), (240, True, False), (209, False, True), (210, False, False)],
)
def test_the_router_keeps_the_wide_metal_space(gap, wide, fails):
    first = db.Box(0, 0, 3000 if wide else 300, 5000)
    second = db.Box(first.right + gap, 0, first.right + gap + 300, 5000)
    for nets in ({("Metal2", "A"): [first], ("Metal2", "B"): [second]}, {("Metal2", "A"): [second], ("Metal2", "B"): [first]}):
        if fails:
            with pytest.raises(RouteError):
                Router(0).check(nets)
        else:
            Router(0).check(nets)


@pytest.mark.parametrize(
    "gap, same, near",
    [
        # another net keeps the space even where the columns touch
        (0, False, True),
        (209, False, True),
        (210, False, False),
        # its own net may touch or overlap, but not leave a notch under the space
        (0, True, False),
        (-100, True, False),
        (50, True, True),
        (209, True, True),
        (210, True, False),
    ],
)
def test_a_column_from_above_keeps_the_space_or_joins_its_own_net(gap, same, near):
    below = db.Box(0, 0, 300, 5000)
    above = db.Box(300 + gap, 4000, 300 + gap + 300, 9000)
    other = "A" if same else "B"
    assert cell.too_near("A", above, other, below) is near
    # the column from above on the left of the one from below
    mirrored_above = db.Box(-gap - 300, 4000, -gap, 9000)
    assert cell.too_near("A", mirrored_above, other, below) is near


def test_a_column_from_above_leaves_no_notch_beside_its_own_net(tmp_path):
    # before the fix, this cell left a Metal2 notch of 50 nm, which the kit's DRC found
    builder = build(CASES / "bias_notch.spice", "dpa_bias", tmp_path / "bias_notch.gds")
    up = [(access.net, column_box(access, builder.tracks[access.net])) for access in builder.accesses if not access.down]
    down = [(access.net, column_box(access, builder.tracks[access.net])) for access in builder.accesses if access.down]
    assert down
    assert [(net, box) for net, box in down for other, column in up if cell.too_near(net, box, other, column)] == []
