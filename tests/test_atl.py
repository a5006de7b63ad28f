import json
import math

import numpy as np
import pytest

from luzline import atl, design, kit, netlist

BAND = np.arange(2e9, 12.025e9, 50e6)
PORTS = ("IN", "OUT", "VB1", "VB2", "VM", "VCC", "VSS")
CIN, COUT = 13.5e-15, 5.4e-15
SHUNTS = {"ports": PORTS, "shunts": {"IN": CIN, "OUT": COUT}}

SMALL = """.subckt dpa_lines RFIN RFOUT VB1 VB2 VM VCC VSS
la RFIN a1 100p
rta a1 VB1 100
rbt bt VCC {back}
lb bt o1 1p
lo o1 RFOUT 1p
xa1 a1 o1 VB1 VB2 VM VCC VSS dpa_cell
.ends dpa_lines
"""


def changed(tmp_path, point, change):
    data = json.loads(point.path.read_text())
    change(data)
    path = tmp_path / "dpa.json"
    path.write_text(json.dumps(data))
    return design.load(path)


def test_equations_by_hand():
    # 500 pH on 50 fF: 100 ohm, and 1 / (2 pi 5 ps) = 31.83 GHz
    assert atl.characteristic_impedance(500e-12, 50e-15) == pytest.approx(100)
    assert atl.resonance(500e-12, 50e-15) == pytest.approx(31.831e9, rel=1e-4)
    assert atl.bragg(500e-12, 50e-15) == pytest.approx(63.662e9, rel=1e-4)


def test_phase_of_one_section_at_fc_and_bragg():
    inductance, capacitance = 500e-12, 50e-15
    for frequency, degrees in ((atl.resonance(inductance, capacitance), 60), (atl.bragg(inductance, capacitance), 180)):
        omega = 2 * math.pi * frequency
        half_trace = 1 - omega**2 * inductance * capacitance / 2
        assert math.degrees(math.acos(max(-1.0, half_trace))) == pytest.approx(degrees)


def test_default_lines(default_point):
    lines = atl.size(default_point, CIN, COUT, 12e9)
    line_a, line_b = lines.inputs

    assert [node.net for node in line_a.nodes] == ["a1", "a2", "a3", "a4"]
    node = line_a.nodes[0]
    assert node.capacitance == pytest.approx(CIN + 3e-15 + 2e-15 + 40e-15, rel=1e-9, abs=0)
    assert line_a.inductors[1] == pytest.approx(100**2 * node.capacitance, rel=1e-9, abs=0)
    assert line_a.inductors[0] == pytest.approx(line_a.inductors[1] / 2, rel=1e-9, abs=0)
    assert line_b.inductors == line_a.inductors
    assert all(section.impedance == pytest.approx(100) for section in line_a.sections)

    out = lines.output
    assert out.nodes[0].capacitance == pytest.approx(2 * COUT + 6e-15 + 4e-15 + 40e-15, rel=1e-9, abs=0)
    impedances = [section.impedance for section in out.sections]
    assert impedances == sorted(impedances, reverse=True)
    assert impedances[0] < 75 and impedances[-1] > 50
    assert out.termination == 75
    assert len(out.sections) == 3


def test_bragg_margin_just_past(tmp_path, default_point):
    lines = atl.size(default_point, CIN, COUT, 12e9)
    least = min(section.bragg for line in lines.all for section in line.sections)
    margin = least / 12e9

    just_under = changed(tmp_path, default_point, lambda data: data["lines"].update(bragg_margin=margin * 0.999))
    atl.size(just_under, CIN, COUT, 12e9)
    just_over = changed(tmp_path, default_point, lambda data: data["lines"].update(bragg_margin=margin * 1.001))
    with pytest.raises(atl.AtlError, match="Bragg cutoff"):
        atl.size(just_over, CIN, COUT, 12e9)


@pytest.mark.parametrize("cells", [7, 2])
def test_cell_count(tmp_path, default_point, cells):
    point = changed(tmp_path, default_point, lambda data: data["block"].update(cells=cells))

    with pytest.raises(atl.AtlError, match="even count"):
        atl.size(point, CIN, COUT, 12e9)


def test_missing_estimate(tmp_path, default_point):
    point = changed(tmp_path, default_point, lambda data: data["lines"]["estimates"].pop("loop"))

    with pytest.raises(design.DesignError, match="no key lines.estimates.loop"):
        atl.size(point, CIN, COUT, 12e9)


def test_shunt_adds_to_the_node(tmp_path, default_point):
    point = changed(tmp_path, default_point, lambda data: data["lines"]["output"].update(shunt=5e-15))
    lines = atl.size(point, CIN, COUT, 12e9)

    assert lines.output.nodes[0].shunt == 5e-15
    assert lines.output.nodes[0].capacitance == pytest.approx(2 * COUT + 55e-15, rel=1e-9, abs=0)
    assert lines.inputs[0].nodes[0].shunt == 0


def test_norton_on_the_default_profile(default_point):
    lines = atl.size(default_point, CIN, COUT, 12e9)
    splits = atl.norton(atl.render(default_point, lines), SHUNTS, 50, BAND)

    assert [split.node for split in splits] == ["o1", "o2", "o3", "o4"]
    ratio, node, frequency = atl.check_norton(splits)
    assert ratio > 1.1


def test_norton_on_a_reversed_profile(tmp_path, default_point):
    def reverse(data):
        data["lines"]["output"].update(back_termination=50**2 / 75, taper=1 / 1.5)

    point = changed(tmp_path, default_point, reverse)
    splits = atl.norton(atl.render(point, atl.size(point, CIN, COUT, 12e9)), SHUNTS, 50, BAND)

    with pytest.raises(atl.AtlError, match="breaks the Norton condition"):
        atl.check_norton(splits)


@pytest.mark.parametrize("back, holds", [(50.1, True), (49.9, False)])
def test_norton_just_past_the_condition(back, holds):
    splits = atl.norton(SMALL.format(back=back), SHUNTS, 50, BAND)

    assert abs(splits[0].left[0]) == pytest.approx(back, rel=1e-4)
    assert abs(splits[0].right[0]) == pytest.approx(50, rel=1e-4)
    if holds:
        atl.check_norton(splits)
    else:
        with pytest.raises(atl.AtlError, match="node o1"):
            atl.check_norton(splits)


def split(node, ratios):
    ratios = np.array(ratios)
    return atl.Split(node, np.array([2e9, 7e9, 12e9]), ratios * 50, np.full(3, 50.0 + 0j))


@pytest.mark.parametrize("order", [("o1", "o2"), ("o2", "o1")])
def test_worst_in_both_orders(order):
    table = {"o1": split("o1", [1.5, 1.2, 1.4]), "o2": split("o2", [1.3, 1.25, 1.1])}

    ratio, worst, index = atl.worst([table[name] for name in order])

    assert worst.node == "o2" and index == 2 and ratio == pytest.approx(1.1)


@pytest.mark.parametrize("order", [("o1", "o2"), ("o2", "o1")])
def test_worst_refuses_a_void_ratio(order):
    table = {"o1": split("o1", [1.5, 1.2, 1.4]), "o2": split("o2", [1.3, float("nan"), 1.1])}

    with pytest.raises(atl.AtlError, match="node o2"):
        atl.worst([table[name] for name in order])


def test_norton_needs_a_split():
    with pytest.raises(atl.AtlError, match="no output node"):
        atl.worst([])


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("lb bt o1 1p", "lb bt o9 1p", "nothing on its left"),
        ("lo o1 RFOUT 1p", "lo o2 RFOUT 1p", "no path to RFOUT"),
        ("lo o1 RFOUT 1p", "lo o1 RFOUT 0", "has the value 0"),
        ("lo o1 RFOUT 1p", "lo o1 RFOUT one", "not a SPICE number"),
        ("xa1 a1 o1", "m1 a1 o1 VSS VSS sg13_lv_nmos\nxa1 a1 o1", "no linear model for m1"),
        ("xa1 a1 o1 VB1 VB2 VM VCC VSS dpa_cell", "xa1 a1 o1 VB1 VM VCC VSS dpa_cell", "has 6 nodes"),
        ("xa1 a1 o1 VB1 VB2 VM VCC VSS dpa_cell", "", "holds no dpa_cell"),
        (".subckt dpa_lines", ".subckt other_lines", "no subcircuit dpa_lines"),
    ],
)
def test_norton_refuses(old, new, message):
    text = SMALL.replace(old, new).format(back=75)

    with pytest.raises(atl.AtlError, match=message):
        atl.norton(text, SHUNTS, 50, BAND)


def test_abcd_of_a_known_section():
    # shunt C then series L, solved by hand for two loads at the far end
    frequencies = np.array([1e9, 5e9])
    omega = 2 * math.pi * frequencies
    z, y = 1j * omega * 400e-12, 1j * omega * 60e-15
    solutions = []
    for load in (50.0, 500.0):
        v2 = np.ones(2, dtype=complex)
        i2 = v2 / load
        v1 = v2 + z * i2
        i1 = i2 + y * v1
        solutions.append((v1, i1, v2, i2))

    a, b, c, d = atl._abcd(solutions)

    assert np.allclose(a, 1) and np.allclose(b, z) and np.allclose(c, y) and np.allclose(d, 1 + y * z)


@pytest.mark.parametrize("step, independent", [(3e-6, True), (1e-6, False)])
def test_abcd_condition_just_past(step, independent):
    # the determinant is step against terms of about 2, so the bound of 1e-6 of them lies at step 2e-6
    ones = np.ones(1, dtype=complex)
    a, b, c, d = atl._abcd([(ones, ones, ones, ones), (ones, ones, ones, (1 + step) * ones)])

    assert np.isfinite(c[0]) == independent


def test_abcd_of_dependent_solutions():
    ones = np.ones(1, dtype=complex)
    a, b, c, d = atl._abcd([(ones, ones, ones, ones), (2 * ones, 2 * ones, 2 * ones, 2 * ones)])

    assert np.isnan(c[0])


@pytest.mark.parametrize("values, found", [([1.0, 0.6, 0.4, 0.0], 1.5), ([1.0, 0.5, 0.0], 1.0)])
def test_crossing(values, found):
    assert atl._crossing(np.arange(len(values), dtype=float), np.array(values), 0.5, "case") == pytest.approx(found)


@pytest.mark.parametrize("values", [[1.0, 0.7, 0.6], [1.0, 0.6, np.nan, 0.0], [0.4, 0.3]])
def test_crossing_not_found(values):
    with pytest.raises(atl.AtlError, match="never falls through"):
        atl._crossing(np.arange(len(values), dtype=float), np.array(values), 0.5, "case")


@pytest.fixture(scope="module")
def ladder_proof(tmp_path_factory, default_point, default_spec, default_cells, typical_cell):
    cell, _ = typical_cell
    cin, cout = cell.band_capacitance(BAND)
    lines = atl.size(default_point, cin, cout, 12e9)
    folder = tmp_path_factory.mktemp("ladder")
    cells = dict(default_cells)
    cells[atl.LADDER] = folder / "dpa_lines.cir"
    cells[atl.LADDER].write_text(atl.render(default_point, lines))
    measured = atl.ladder_ac(default_point, lines, cells, kit.open_kit(), default_spec.typical(), folder / "run", 7e9)
    return cin, cout, lines, measured


def test_lines_against_ac(ladder_proof):
    _, _, lines, measured = ladder_proof

    assert atl.compare(lines, measured, 0.1) == []
    assert len(measured["output"].bragg) == 3 and len(measured["input A"].capacitance) == 4


def test_wrong_cutoff_fails_against_ac(ladder_proof, default_point, monkeypatch):
    cin, cout, _, measured = ladder_proof
    monkeypatch.setattr(atl, "resonance", lambda inductance, capacitance: 1 / (math.pi * math.sqrt(inductance * capacitance)))

    misses = atl.compare(atl.size(default_point, cin, cout, 12e9), measured, 0.1)

    assert any(", fc " in miss for miss in misses)
    assert any("Bragg cutoff" in miss for miss in misses)
    assert not any("Z0" in miss or "capacitance" in miss for miss in misses)


def test_wrong_node_capacitance_fails_against_ac(ladder_proof, default_point):
    cin, cout, _, measured = ladder_proof

    misses = atl.compare(atl.size(default_point, cin + 10e-15, cout, 12e9), measured, 0.1)

    assert any("input A line, node capacitance" in miss for miss in misses)
    assert not any(miss.startswith("output") for miss in misses)


def test_compare_just_past_tolerance(ladder_proof):
    _, _, lines, measured = ladder_proof
    out = measured["output"]
    shifted = atl.Measured(list(out.capacitance), list(out.impedance), list(out.resonance), list(out.bragg))
    tool = lines.output.sections[1].impedance

    shifted.impedance[1] = tool / 1.099
    assert atl.compare(lines, {**measured, "output": shifted}, 0.1) == []
    shifted.impedance[1] = tool / 1.101
    assert atl.compare(lines, {**measured, "output": shifted}, 0.1) == [
        f"output line, Z0 2: tool {tool:.4g}, ngspice AC {tool / 1.101:.4g}"
    ]


@pytest.mark.parametrize("seen", [0.0, float("nan")])
def test_compare_refuses_a_void_measurement(ladder_proof, seen):
    _, _, lines, measured = ladder_proof
    out = measured["output"]
    void = atl.Measured(list(out.capacitance), list(out.impedance), list(out.resonance), list(out.bragg))
    void.bragg[0] = seen

    misses = atl.compare(lines, {**measured, "output": void}, 0.1)

    assert len(misses) == 1 and misses[0].startswith("output line, Bragg cutoff 1:")


def test_compare_counts_values(ladder_proof):
    _, _, lines, measured = ladder_proof
    out = measured["output"]
    short = atl.Measured(list(out.capacitance), list(out.impedance), list(out.resonance), list(out.bragg[:2]))

    assert atl.compare(lines, {**measured, "output": short}, 0.1) == ["output line: 2 values of Bragg cutoff for 3"]


def test_measure_line_refuses_dependent_excitations(default_point):
    lines = atl.size(default_point, CIN, COUT, 12e9)
    line = lines.inputs[0]
    columns = {"frequency": [1e9, 7e9, 20e9]}
    for name, _ in atl._probes(lines):
        columns[f"{name}_re"] = [1.0, 1.0, 1.0]
        columns[f"{name}_im"] = [0.0, 0.0, 0.0]

    with pytest.raises(atl.AtlError, match="not independent at the band centre"):
        atl._measure_line(line, [columns, dict(columns)], 7e9)


def test_compare_unmeasured_line(ladder_proof):
    _, _, lines, measured = ladder_proof

    assert atl.compare(lines, {"output": measured["output"]}, 0.1) == [
        "input A line: not measured",
        "input B line: not measured",
    ]


def test_rendered_ladder(default_point):
    text = atl.render(default_point, atl.size(default_point, CIN, COUT, 12e9))
    ports, elements = netlist.subcircuit(text, atl.LADDER)

    assert ports == ("RFIN", "RFOUT", "VB1", "VB2", "VM", "VCC", "VSS")
    cells = [element for element in elements if element.model == "dpa_cell"]
    assert len(cells) == 8
    assert [cell.nodes[:2] for cell in cells[:2]] == [("a1", "o1"), ("b1", "o1")]
    netlist.check_multipliers(text, {"dpa_cell"}, "ladder")
