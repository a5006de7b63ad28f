import re

import klayout.db as db
import pytest

from luzline import extract, inductor, kit, netlist, ngspice
from luzline.layout import loop

PORTS = ("LA", "LB", "VSS")
DECK = """* Extracted by KLayout with SG13G2 LVS runset

.SUBCKT cell VSS LA LB
1$1 LA LB \\$1 inductor w=10u s=5u d=120u nr_r=1
R$2 VSS \\$1 ptap1 A=20p P=42u
.ENDS cell
"""
GEOMETRY = inductor.Geometry(10e-6, 5e-6, 120e-6)


def test_loop_becomes_the_bare_model_and_explicit_branches():
    text = extract.loop_netlist(DECK, "cell", PORTS)
    ports, elements = netlist.subcircuit(text, "cell")
    assert ports == PORTS
    named = {element.name: element for element in elements}
    assert named["xl1"].nodes == ("LA", "LB", "VSS")
    assert named["xl1"].parameters == {"w": "10u", "s": "5u", "d": "120u", "nr_r": "1", "cap": "0"}

    ohms, farads = inductor.substrate(GEOMETRY)
    oxide = inductor.oxide_capacitance(GEOMETRY) / 2
    for end, port in (("a", "LA"), ("b", "LB")):
        assert named[f"cl1{end}"].nodes == (port, f"l1_{end}")
        assert netlist.spice_value(named[f"cl1{end}"].model) == pytest.approx(oxide, rel=1e-5, abs=0)
        assert named[f"rl1{end}"].nodes == (f"l1_{end}", "VSS")
        assert netlist.spice_value(named[f"rl1{end}"].model) == pytest.approx(ohms, rel=1e-5, abs=0)
        assert netlist.spice_value(named[f"cl1s{end}"].model) == pytest.approx(farads, rel=1e-5, abs=0)
    assert "ptap1" not in text


def test_untied_substrate_stays_an_inner_net():
    text = extract.loop_netlist(DECK.replace("R$2 VSS \\$1 ptap1 A=20p P=42u\n", ""), "cell", PORTS)
    assert "XL1 LA LB n1 inductor2" in text


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("R$2 VSS \\$1 ptap1", "M$2 VSS \\$1 VSS VSS sg13_lv_nmos", "loops and substrate ties only"),
        (" nr_r=1", "", "an inductor without nr_r="),
        ("w=10u", "w=ten", "garbled size"),
        ("nr_r=1", "nr_r=2", "single-turn loops only"),
        ("nr_r=1", "nr_r=1.5", "nr_r=1.5"),
        ("d=120u", "d=12u", "d=12u is under"),
        ("LA LB \\$1 inductor", "LA LB inductor", "an inductor with 2 terminals"),
        ("1$1 LA LB \\$1 inductor w=10u s=5u d=120u nr_r=1\n", "", "no inductor"),
        (".SUBCKT cell VSS LA LB", ".SUBCKT cell VSS LA", "no port LB"),
        (".ENDS cell\n", "", "no .ends"),
        (".SUBCKT cell", ".SUBCKT other", "another subcircuit, other"),
        ("R$2 VSS \\$1 ptap1 A=20p P=42u\n", "R$2 VSS LA ptap1 A=20p P=42u\n", "joins the ports"),
        (".ENDS cell\n", ".ENDS cell\nC1 a b 1f\n", "outside cell"),
        (".ENDS cell\n", ".ENDS cell\n.SUBCKT cell VSS LA LB\n.ENDS cell\n", "defines cell twice"),
        (".ENDS cell\n", ".ENDS cell\n.ENDS cell\n", "a stray '.ENDS cell'"),
        (".ENDS cell\n", ".ENDS other\n", "a stray '.ENDS other'"),
        ("R$2 VSS \\$1 ptap1", "R$2 VSS ptap1", "a substrate tie with 1 terminals, not 2"),
        ("R$2 VSS \\$1 ptap1 A=20p P=42u\n", "R$2 \\$1 LA ptap1 A=20p P=42u\nR$3 LB \\$1 ptap1 A=20p P=42u\n", "joins the ports"),
        ("w=10u", "w=10u w=3u", "w is given twice"),
        ("nr_r=1", "nr_r=1e999", "nr_r=1e999"),
    ],
)
def test_refused_deck_netlists(old, new, message):
    assert old in DECK
    with pytest.raises(extract.ExtractError, match=message):
        extract.loop_netlist(DECK.replace(old, new), "cell", PORTS)


def test_net_names_that_would_merge_are_refused():
    text = DECK.replace("1$1 LA LB", "1$1 n1 LB").replace("R$2 VSS \\$1 ptap1 A=20p P=42u\n", "")
    with pytest.raises(extract.ExtractError, match=re.escape("the deck's nets \\$1, n1 would share the name n1")):
        extract.loop_netlist(text.replace(".SUBCKT cell VSS LA LB", ".SUBCKT cell VSS LA LB n1"), "cell", PORTS)


def test_empty_deck_netlist_is_refused():
    with pytest.raises(extract.ExtractError, match="no subcircuit cell"):
        extract.loop_netlist("* nothing\n", "cell", PORTS)


def test_missing_layout(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such layout"):
        extract.run_deck(kit.open_kit(), tmp_path / "absent.gds", "cell", tmp_path / "run")


def test_missing_kit_runner(tmp_path):
    (tmp_path / "absent.gds").write_text("")
    broken = kit.Kit("ihp-sg13g2", tmp_path)
    with pytest.raises(extract.ExtractError, match="the kit's LVS runner is missing"):
        extract.run_deck(broken, tmp_path / "absent.gds", "cell", tmp_path / "run")


def test_deck_that_writes_nothing(tmp_path):
    runner = tmp_path / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    runner.parent.mkdir(parents=True)
    runner.write_text("import sys\nsys.exit(0)\n")
    (tmp_path / "cell.gds").write_text("")
    stale = tmp_path / "run" / "cell_extracted.cir"
    stale.parent.mkdir()
    stale.write_text(DECK)
    with pytest.raises(extract.ExtractError, match="the kit's LVS deck wrote no"):
        extract.run_deck(kit.Kit("ihp-sg13g2", tmp_path), tmp_path / "cell.gds", "cell", tmp_path / "run")


def test_garbled_layout_fails_the_deck(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(extract.ExtractError, match="the kit's LVS deck"):
        extract.run_deck(kit.open_kit(), garbled, "cell", tmp_path / "run")


BENCH = """X1 a b 0 {cell}
I1 0 {driven} dc 0 ac 1
Ra a 0 50
Rb b 0 50
.control
ac lin 1 7e9 7e9
let va = v(a)
let vb = v(b)
let ar = real(va)
let ai = imag(va)
let br = real(vb)
let bi = imag(vb)
print ar ai br bi
.endc"""


def test_extracted_cell_admittance_equals_the_full_model(tmp_path, default_spec):
    geometry = loop.for_inductance(279.455e-12, 10e-6, 5e-6)
    gds = loop.write(loop.build_cell("dpa_drain_loop", geometry), tmp_path / "dpa_drain_loop.gds")
    extracted = extract.extract_loop_cell(
        kit.open_kit(), gds, "dpa_drain_loop", PORTS, tmp_path / "extracted.spice", tmp_path / "deck"
    )
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(loop.schematic("dpa_drain_loop", geometry).replace("dpa_drain_loop", "schematic_loop"))
    library = tmp_path / "inductor2.lib"
    library.write_text(inductor.library(7e9))

    corner = default_spec.typical()
    found = {}
    for cell, path in (("dpa_drain_loop", extracted), ("schematic_loop", schematic)):
        for driven in ("a", "b"):
            deck = f"* extracted against schematic\n{BENCH.format(cell=cell, driven=driven)}\n.end\n"
            found[cell, driven] = ngspice.run(deck, tmp_path / f"{cell}_{driven}", kit.open_kit(), corner, includes=[library, path])
    for driven in ("a", "b"):
        for name in ("ar", "ai", "br", "bi"):
            extracted_value, schematic_value = found["dpa_drain_loop", driven][name], found["schematic_loop", driven][name]
            assert extracted_value == pytest.approx(schematic_value, rel=1e-6, abs=0)


@pytest.fixture(scope="module")
def drawn_loop():
    geometry = loop.for_inductance(279.455e-12, 10e-6, 5e-6)
    return loop.build_cell("dpa_drain_loop", geometry), geometry


def _changed(drawn_loop, tmp_path, change):
    layout, _ = drawn_loop
    copy = db.Layout()
    copy.assign(layout)
    change(copy, copy.top_cell())
    return loop.write(copy, tmp_path / "changed.gds")


def test_open_loop_passes_the_loop_check(drawn_loop, tmp_path):
    extract.check_loops(_changed(drawn_loop, tmp_path, lambda layout, top: None), "dpa_drain_loop")


def _bridge(layout, top):
    top.shapes(layout.layer(134, 0)).insert(db.Box(-3000, -70000, 3000, -60000))


def _cut_top(layout, top):
    metal = layout.layer(134, 0)
    region = db.Region(top.shapes(metal)) - db.Region(db.Box(-1000, 50000, 1000, 80000))
    top.shapes(metal).clear()
    top.shapes(metal).insert(region)


def _drop_pin(layout, top):
    pins = top.shapes(layout.layer(27, 2))
    pins.erase(next(iter(pins.each())))


def _third_pin(layout, top):
    top.shapes(layout.layer(27, 2)).insert(db.Box(62000, 0, 63000, 1000))


def _pin_off_metal(layout, top):
    _drop_pin(layout, top)
    top.shapes(layout.layer(27, 2)).insert(db.Box(0, 0, 1000, 1000))


def _bridge_on_topmetal1(layout, top):
    top.shapes(layout.layer(126, 0)).insert(db.Box(-3000, -70000, 3000, -60000))


def _no_metal(layout, top):
    top.shapes(layout.layer(134, 0)).clear()


def _no_marker(layout, top):
    top.shapes(layout.layer(27, 0)).clear()


@pytest.mark.parametrize(
    "change, message",
    [
        (_bridge, "is closed: its top metal encircles a hole, which shorts LA to LB"),
        (_bridge_on_topmetal1, "is closed: its top metal encircles a hole"),
        (_cut_top, "is 2 pieces of top metal, not one"),
        (_no_metal, "is 0 pieces of top metal, not one"),
        (_drop_pin, "has 1 pins, not 2"),
        (_third_pin, "has 3 pins, not 2"),
        (_pin_off_metal, "has a pin off its metal"),
        (_no_marker, "has no inductor marker"),
    ],
)
def test_loop_check_refuses(drawn_loop, tmp_path, change, message):
    with pytest.raises(extract.ExtractError, match=message):
        extract.check_loops(_changed(drawn_loop, tmp_path, change), "dpa_drain_loop")


def test_loop_check_needs_the_cell_and_a_readable_file(drawn_loop, tmp_path):
    path = _changed(drawn_loop, tmp_path, lambda layout, top: None)
    with pytest.raises(extract.ExtractError, match="no cell other"):
        extract.check_loops(path, "other")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(extract.ExtractError, match="unreadable GDS"):
        extract.check_loops(garbled, "dpa_drain_loop")
    with pytest.raises(extract.ExtractError, match="no such GDS"):
        extract.check_loops(tmp_path / "missing.gds", "dpa_drain_loop")
