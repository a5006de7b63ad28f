import math
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from luzline import extract, inductor, kit, netlist
from luzline.layout import loop

DRAIN = 279.455e-12


@pytest.fixture(scope="module")
def drain_loop(tmp_path_factory):
    geometry = loop.for_inductance(DRAIN, 10e-6, 5e-6)
    path = loop.write(loop.build_cell("dpa_drain_loop", geometry), tmp_path_factory.mktemp("loop") / "dpa_drain_loop.gds")
    return geometry, path


def test_generator_meets_the_inductance():
    geometry = loop.for_inductance(DRAIN, 10e-6, 5e-6)
    assert inductor.inductance(geometry) == pytest.approx(DRAIN, abs=0.05e-12)
    assert round(geometry.diameter * 1e9) % 10 == 0


@pytest.mark.parametrize("target", [100e-12, 600e-12])
def test_range_ends_are_drawn(target):
    geometry = loop.for_inductance(target, 10e-6, 5e-6)
    assert inductor.inductance(geometry) == pytest.approx(target, rel=1e-3, abs=0)


@pytest.mark.parametrize(
    "target, width, space, message",
    [
        (59.9e-12, 10e-6, 5e-6, "59.9 pH lies outside the single-turn loops of 60 to 600 pH"),
        (600.1e-12, 10e-6, 5e-6, "600.1 pH lies outside"),
        (DRAIN, 10.002e-6, 5e-6, "w 10.002 um is not a multiple of 5 nm"),
        (DRAIN, 10e-6, 5.005e-6, "s 5.005 um is not a multiple of 10 nm"),
        ("280p", 10e-6, 5e-6, "inductance '280p' is not a number"),
        (math.nan, 10e-6, 5e-6, "inductance nan is not a number"),
        (DRAIN, 1e-6, 5e-6, "w=1u lies outside"),
    ],
)
def test_generator_refuses(target, width, space, message):
    with pytest.raises((loop.LoopError, inductor.InductorError), match=message):
        loop.for_inductance(target, width, space)


def test_search_refuses_a_target_beyond_its_diameters(monkeypatch):
    monkeypatch.setattr(loop, "WIDEST", 100e-6)
    with pytest.raises(loop.LoopError, match="no diameter from 15.48 to 100 um gives 584.7 pH"):
        loop.for_inductance(584.664e-12, 10e-6, 5e-6)


def test_shapes_refuse_an_off_grid_diameter():
    with pytest.raises(loop.LoopError, match="d 120.005 um is not a multiple of 10 nm"):
        loop.shapes(inductor.Geometry(10e-6, 5e-6, 120.005e-6))


@pytest.mark.parametrize(
    "points, message",
    [
        ([(0, 0), (1000, 0), (1000, 575), (0, 0)], "neither at 45 nor at 90 degrees"),
        ([(0, 0), (1002, 0), (1002, 1000), (0, 1000)], "off the 5 nm grid"),
    ],
)
def test_edge_check_refuses(points, message):
    region = db.Region(db.Polygon([db.Point(x, y) for x, y in points]))
    with pytest.raises(loop.LoopError, match=message):
        loop.check_edges(region, "test")


def test_edge_check_passes_45_and_90_degrees():
    loop.check_edges(db.Region(db.Polygon([db.Point(x, y) for x, y in [(0, 0), (1000, 0), (2000, 1000), (0, 1000)]])), "test")


def test_every_drawn_edge_is_on_grid_at_45_or_90_degrees(drain_loop):
    _, path = drain_loop
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype == 25:
            continue
        region = db.Region(top.begin_shapes_rec(index))
        loop.check_edges(region, f"{info.layer}/{info.datatype}")


def test_kit_deck_measures_what_the_generator_meant(drain_loop, tmp_path):
    geometry, path = drain_loop
    found = extract.run_deck(kit.open_kit(), path, "dpa_drain_loop", tmp_path)
    _, devices = extract.read_deck(found.read_text(), "dpa_drain_loop")
    loops = [device for device in devices if device.model == "inductor"]
    assert len(loops) == 1
    measured = {key: netlist.spice_value(loops[0].parameters[key]) for key in ("w", "s", "d", "nr_r")}
    assert measured["w"] == pytest.approx(geometry.width, rel=1e-3, abs=0)
    assert measured["s"] == pytest.approx(geometry.space, rel=1e-3, abs=0)
    assert measured["d"] == pytest.approx(geometry.diameter, rel=1e-3, abs=0)
    assert measured["nr_r"] == 1


def test_kit_deck_on_a_narrow_small_loop(tmp_path):
    geometry = loop.for_inductance(150e-12, 4e-6, 2.1e-6)
    path = loop.write(loop.build_cell("small_loop", geometry), tmp_path / "small_loop.gds")
    found = extract.run_deck(kit.open_kit(), path, "small_loop", tmp_path / "deck")
    _, devices = extract.read_deck(found.read_text(), "small_loop")
    (device,) = [device for device in devices if device.model == "inductor"]
    assert netlist.spice_value(device.parameters["w"]) == pytest.approx(4e-6, rel=1e-3, abs=0)
    assert netlist.spice_value(device.parameters["s"]) == pytest.approx(2.1e-6, rel=1e-3, abs=0)
    assert netlist.spice_value(device.parameters["d"]) == pytest.approx(geometry.diameter, rel=1e-3, abs=0)
    assert netlist.spice_value(device.parameters["nr_r"]) == 1


MAGIC_SCRIPT = """gds read {gds}
load {cell}
select top cell
expand
extract do local
extract no resistance
extract all
ext2spice cthresh 0
ext2spice -o {out}
quit -noprompt
"""


def magic_capacitance(gds, cell, folder):
    """Total wiring capacitance that Magic extracts with the kit's technology."""
    if shutil.which("magic") is None:
        pytest.fail("magic is not on PATH")
    rc = kit.open_kit().path / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    script = folder / "extract.tcl"
    out = folder / "magic.spice"
    script.write_text(MAGIC_SCRIPT.format(gds=gds, cell=cell, out=out))
    environment = kit.open_kit().environment()
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(script)],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    assert out.is_file(), result.stdout + result.stderr
    total = 0.0
    for line in out.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "Cc" and len(words) >= 4 and words[1] != words[2]:
            total += netlist.spice_value(words[3])
    return total


def test_model_capacitance_against_magic(drain_loop, tmp_path):
    geometry, path = drain_loop
    found = magic_capacitance(path, "dpa_drain_loop", tmp_path)
    assert found > 0
    # Magic reads the leads and pin stubs too; a factor of 2 either way must fail
    assert 0.75 < inductor.oxide_capacitance(geometry) / found < 1.33


@pytest.mark.parametrize("pairs, name", [([("lo1", 279e-12), ("lo2", 228e-12)], "lo1"), ([("lo2", 228e-12), ("lo1", 279e-12)], "lo1")])
def test_largest_loop_in_either_order(pairs, name):
    assert loop.largest(pairs) == name


def test_largest_of_nothing_is_refused():
    with pytest.raises(loop.LoopError, match="no loop to choose from"):
        loop.largest([])


@pytest.mark.parametrize("share, steps", [(0.3, 0), (0.7, 1)])
def test_generator_takes_the_nearer_diameter(share, steps):
    base = 122.02e-6

    def inductance(diameter):
        return inductor.inductance(inductor.Geometry(10e-6, 5e-6, diameter))

    low, high = inductance(base), inductance(base + 10e-9)
    geometry = loop.for_inductance(low + share * (high - low), 10e-6, 5e-6)
    assert geometry.diameter == pytest.approx(base + steps * 10e-9, rel=1e-9, abs=0)
