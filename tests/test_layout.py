import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from luzline import design, netlist
from luzline.layout import LayoutErrors, build
from luzline.layout.devices import GRID, LABEL_DATATYPE, LAYERS

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"


def labels(path):
    layout = db.Layout()
    layout.read(str(path))
    number, _ = LAYERS["Metal3"]
    layer = layout.find_layer(number, LABEL_DATATYPE)
    top = layout.top_cell()
    return layout, top, {shape.text.string for shape in top.shapes(layer).each() if shape.is_text()}


def off_grid(layout, top):
    misses = []
    for index in layout.layer_indexes():
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            box = shape.bbox().transformed(iterator.trans())
            if any(value % GRID for value in (box.left, box.bottom, box.right, box.top)):
                misses.append((layout.get_info(index), box))
            iterator.next()
    return misses


def test_stand_in_has_every_port_on_grid(tmp_path):
    output = tmp_path / "layout_standin.gds"
    build(CASES / "layout_standin.spice", "layout_standin", output)
    layout, top, found = labels(output)
    assert top.name == "layout_standin"
    assert found == {"RFIN", "RFOUT", "VCC", "VB1", "VB2", "EN", "VSS"}
    assert off_grid(layout, top) == []


@pytest.mark.parametrize("cell", ["dpa_cell", "dpa_bias"])
def test_design_point_cells(tmp_path, cell):
    point = design.load(ROOT / "design" / "dpa.json")
    cells = dict(netlist.build_cells(point, tmp_path))
    output = tmp_path / f"{cell}.gds"
    builder = build(cells[cell], cell, output)
    layout, top, found = labels(output)
    assert found == set(builder.subcircuit.ports)
    assert off_grid(layout, top) == []


@pytest.mark.parametrize(
    "line, message",
    [
        ("XQ1 C B E GND npn13G2 Nx=2", "substrate"),
        ("XQ1 C B E VSS npn13G2 Nx=11", "Nx"),
        ("XR1 A B VSS rsil w=1u l=2u b=1", "bends"),
        ("XM1 A B VSS VSS sg13_lv_nmos w=0.8775u l=1u ng=1", "grid"),
        ("XM1 A B VSS VSS sg13_lv_pmos w=1u l=1u ng=1", "PMOS bulk"),
        ("XC1 A VSS cap_cmim w=1u l=10u", "1.14"),
        ("XX1 A VSS nokit_device w=1u", "nokit_device"),
    ],
)
def test_refused_devices(tmp_path, line, message):
    source = tmp_path / "bad.spice"
    source.write_text(f".subckt bad A B C E VSS GND\n{line}\n.ends bad\n")
    with pytest.raises(LayoutErrors, match=message):
        build(source, "bad", tmp_path / "bad.gds")


def test_pcell_library_loads_in_a_folder_of_its_own(tmp_path):
    # a folder where the kit writes its preprocessed module makes a load from the shared temporary folder fail
    (tmp_path / "bondpad_code_pre.py").mkdir()
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    command = [sys.executable, "-c", "from luzline.layout import devices; devices.load_library()"]
    result = subprocess.run(command, env=environment, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["bondpad_code_pre.py"]


def tie_reach(path):
    """The farthest that any point of the active area of each PMOS lies from its nearest well tap
    along the row, in um, and the number of taps."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    activ = layout.find_layer(*LAYERS["Activ"])
    taps, pmos = [], {}
    for instance in top.each_inst():
        name = instance.cell.name
        found = instance.cell.begin_shapes_rec(activ)
        boxes = []
        while not found.at_end():
            boxes.append(found.shape().bbox().transformed(found.trans()).transformed(instance.trans))
            found.next()
        if "ntap1" in name:
            taps.extend(boxes)
        elif "pmos" in name.lower():
            pmos[name] = boxes
    reach = {}
    for name, boxes in pmos.items():
        far = 0
        for box in boxes:
            for x in range(box.left, box.right + 1, 50):
                far = max(far, min(max(tap.left - x, x - tap.right, 0) for tap in taps))
        reach[name] = far / 1000
    return reach, len(taps)


@pytest.mark.parametrize("width, fingers, tap_count", [("4u", 1, 1), ("40u", 10, 1), ("48u", 12, 1), ("52u", 13, 2), ("96u", 24, 2)])
def test_a_long_pmos_has_a_well_tap_within_the_latch_up_reach(tmp_path, width, fingers, tap_count):
    # LU.a of the kit's layout rules: P+ active in an n-well at most 20 um from an n-well tie; 12
    # fingers of 4 um reach 18.8 um from one tap, 13 need a second
    source = tmp_path / "long.spice"
    source.write_text(f".subckt long D G VCC VSS\nXM1 D G VCC VCC sg13_hv_pmos w={width} l=1u ng={fingers}\n.ends long\n")
    build(source, "long", tmp_path / "long.gds")
    reach, taps = tie_reach(tmp_path / "long.gds")
    assert taps == tap_count
    assert reach and max(reach.values()) <= 19


def test_a_pmos_too_long_for_two_taps_fails(tmp_path):
    # one finger more than the longest that two taps serve
    source = tmp_path / "long.spice"
    source.write_text(".subckt long D G VCC VSS\nXM1 D G VCC VCC sg13_hv_pmos w=100u l=1u ng=25\n.ends long\n")
    with pytest.raises(LayoutErrors, match="split the device"):
        build(source, "long", tmp_path / "long.gds")


def test_the_bias_cells_pmos_keep_the_latch_up_reach(tmp_path):
    point = design.load(ROOT / "design" / "dpa.json")
    cells = dict(netlist.build_cells(point, tmp_path))
    build(cells["dpa_bias"], "dpa_bias", tmp_path / "dpa_bias.gds")
    reach, _ = tie_reach(tmp_path / "dpa_bias.gds")
    assert "xpm1_pmosHV" in reach
    assert max(reach.values()) <= 19
