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
        assert netlist.spice_value(named[f"cl1{end}"].model) == pytest.approx(oxide, rel=1e-5)
        assert named[f"rl1{end}"].nodes == (f"l1_{end}", "VSS")
        assert netlist.spice_value(named[f"rl1{end}"].model) == pytest.approx(ohms, rel=1e-5)
        assert netlist.spice_value(named[f"cl1s{end}"].model) == pytest.approx(farads, rel=1e-5)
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
    ],
)
def test_refused_deck_netlists(old, new, message):
    assert old in DECK
    with pytest.raises(extract.ExtractError, match=message):
        extract.loop_netlist(DECK.replace(old, new), "cell", PORTS)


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


def test_garbled_layout_fails_the_deck(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(extract.ExtractError, match="the kit's LVS deck"):
        extract.run_deck(kit.open_kit(), garbled, "cell", tmp_path / "run")


BENCH = """X1 a 0 0 {cell}
I1 0 a dc 0 ac 1
.control
ac lin 1 7e9 7e9
let yr = real(1 / v(a))
let yi = imag(1 / v(a))
print yr yi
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
        deck = f"* extracted against schematic\n{BENCH.format(cell=cell)}\n.end\n"
        found[cell] = ngspice.run(deck, tmp_path / cell, kit.open_kit(), corner, includes=[library, path])
    for name in ("yr", "yi"):
        assert found["dpa_drain_loop"][name] == pytest.approx(found["schematic_loop"][name], rel=1e-6)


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


def _no_marker(layout, top):
    top.shapes(layout.layer(27, 0)).clear()


@pytest.mark.parametrize(
    "change, message",
    [
        (_bridge, "is closed: its TopMetal2 encircles a hole, which shorts LA to LB"),
        (_cut_top, "is 2 pieces of TopMetal2, not one"),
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
    with pytest.raises(extract.ExtractError, match="cannot read the layout"):
        extract.check_loops(garbled, "dpa_drain_loop")
