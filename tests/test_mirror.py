from pathlib import Path

import klayout.db as db
import pytest

from luzline import design, netlist
from luzline.layout import build, mirror
from luzline.layout.mirror import MirrorError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "mirror"
GROUP = ["xmd1", "xm0a", "xm1a", "xm1b", "xm0b", "xmd2"]


@pytest.fixture(scope="module")
def bias(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mirror")
    cells = dict(netlist.build_cells(design.load(ROOT / "design" / "dpa.json"), folder))
    output = folder / "dpa_bias.gds"
    build(cells["dpa_bias"], "dpa_bias", output)
    return output, cells["dpa_bias"]


def edited(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell("dpa_bias")
    placed = {layout.cell(instance.cell_index).name: instance for instance in top.each_inst()}
    change(layout, top, placed)
    layout.write(str(target))
    return target


def moved(names, dx, dy):
    def change(layout, top, placed):
        for name in names:
            placed[f"{name}_nmos"].transform(db.Trans(dx, dy))

    return change


def test_design_point_bias_passes(bias):
    gds, spice = bias
    summary = mirror.check(gds, spice, "dpa_bias")
    assert "xmd1..xmd2 6 devices" in summary
    assert "centroids 0 0 nm apart" in summary


@pytest.mark.parametrize(
    "names, dx, dy, message",
    [
        (["xm0a"], 0, 15, "centroid"),
        (["xm0a"], 0, -15, "centroid"),
        (["xm0a"], 0, 10, None),
        (["xm0a"], 10, 0, "pitch"),
        (GROUP, 10, 10, None),
    ],
)
def test_moved_devices(bias, tmp_path, names, dx, dy, message):
    gds, spice = bias
    copy = edited(gds, tmp_path / "dpa_bias.gds", moved(names, dx, dy))
    if message is None:
        mirror.check(copy, spice, "dpa_bias")
    else:
        with pytest.raises(MirrorError, match=message):
            mirror.check(copy, spice, "dpa_bias")


def test_tap_inside_the_group_fails(bias, tmp_path):
    def change(layout, top, placed):
        edge = placed["xmd1_nmos"].bbox().left
        taps = [instance for name, instance in placed.items() if name.startswith("ring_ptap1")]
        separator = max((tap for tap in taps if tap.bbox().right <= edge), key=lambda tap: tap.bbox().right)
        left = placed["xm1a_nmos"].bbox().right + 600
        top.insert(db.CellInstArray(separator.cell_index, db.Trans(left, separator.trans.disp.y)))

    gds, spice = bias
    copy = edited(gds, tmp_path / "dpa_bias.gds", change)
    with pytest.raises(MirrorError, match="substrate tap inside"):
        mirror.check(copy, spice, "dpa_bias")


def test_missing_device_fails(bias, tmp_path):
    gds, spice = bias
    copy = edited(gds, tmp_path / "dpa_bias.gds", lambda layout, top, placed: placed["xmd2_nmos"].delete())
    with pytest.raises(MirrorError, match="0 placements of xmd2_nmos"):
        mirror.check(copy, spice, "dpa_bias")


@pytest.mark.parametrize("cell, message", [("swapped", "centroid"), ("one_dummy", "lacks a dummy")])
def test_case_netlists_fail(tmp_path, cell, message):
    source = CASES / f"{cell}.spice"
    output = tmp_path / f"{cell}.gds"
    build(source, cell, output)
    with pytest.raises(MirrorError, match=message):
        mirror.check(output, source, cell)


def test_missing_files_and_cells_fail(bias, tmp_path):
    gds, spice = bias
    with pytest.raises(MirrorError, match="no such GDS"):
        mirror.check(tmp_path / "absent.gds", spice, "dpa_bias")
    (tmp_path / "broken.gds").write_text("not a layout")
    with pytest.raises(MirrorError, match="unreadable"):
        mirror.check(tmp_path / "broken.gds", spice, "dpa_bias")
    other = edited(gds, tmp_path / "renamed.gds", lambda layout, top, placed: setattr(top, "name", "other"))
    with pytest.raises(MirrorError, match="no cell dpa_bias"):
        mirror.check(other, spice, "dpa_bias")


def test_command_line(bias, tmp_path, capsys):
    gds, spice = bias
    assert mirror.main([str(gds), str(spice), "dpa_bias"]) == 0
    assert len(capsys.readouterr().out.splitlines()) == 1
    assert mirror.main([str(tmp_path / "absent.gds"), str(spice), "dpa_bias"]) == 1
    assert "FAIL" in capsys.readouterr().err
    with pytest.raises(SystemExit) as stop:
        mirror.main([str(gds)])
    assert stop.value.code == 2
