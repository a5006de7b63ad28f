import math

import numpy as np
import pytest

from luzline import atl, kit, netlist, ngspice, opcap
from luzline.linear import LinearError, Network

CELL = """.subckt dpa_cell IN OUT VB1 VB2 VM VCC VSS
xq1 mid IN e1 VSS npn13G2 Nx=2
xre e1 VSS VSS rppd w=1u l=1u
xq2 OUT VB2 mid VSS npn13G2 Nx=2
.ends dpa_cell
"""


def test_capacitance_against_ac(typical_cell):
    cell, simulated = typical_cell

    assert [round(f / 1e9) for f in simulated["frequency"]] == [2, 7, 12]
    for frequency, y11, y22 in zip(simulated["frequency"], simulated["y11"], simulated["y22"]):
        omega = 2 * math.pi * frequency
        cin, cout = cell.capacitance(frequency)
        assert cin == pytest.approx(y11.imag / omega, rel=0.1, abs=0)
        assert cout == pytest.approx(y22.imag / omega, rel=0.1, abs=0)


def test_transconductance_of_the_gain_budget_against_ac(typical_cell):
    # the gain budget takes gm_eff as |Y21| of the operating-point network
    cell, simulated = typical_cell
    budget = atl.budget(cell, 4, 50.0, simulated["frequency"])
    for gm, y21 in zip(budget.transconductance, simulated["y21"]):
        assert gm == pytest.approx(abs(y21), rel=0.02, abs=0)
    assert budget.gain_db == pytest.approx([20 * math.log10(4 * 50.0 * abs(y21)) for y21 in simulated["y21"]], abs=0.2)


def test_band_value_against_ac(typical_cell):
    cell, simulated = typical_cell
    cin, cout = cell.band_capacitance(np.arange(2e9, 12.025e9, 50e6))

    for frequency, y11, y22 in zip(simulated["frequency"], simulated["y11"], simulated["y22"]):
        omega = 2 * math.pi * frequency
        assert cout == pytest.approx(y22.imag / omega, rel=0.1, abs=0)
    # Cin rises with frequency as the emitter bypass takes hold, so the band mean sits inside the AC span
    shown = [y11.imag / (2 * math.pi * frequency) for frequency, y11 in zip(simulated["frequency"], simulated["y11"])]
    assert min(shown) < cin < max(shown)


def test_plain_sum_overstates_cin(typical_cell):
    cell, _ = typical_cell
    cin, cout = cell.capacitance(7e9)
    summed_in, summed_out = cell.plain_sums()

    assert summed_in > 1.4 * cin
    assert summed_out == pytest.approx(cout, rel=0.1, abs=0)


def test_cell_current(typical_cell):
    cell, _ = typical_cell

    assert 1e-3 < cell.current < 4e-3


def test_devices_of_the_cell():
    found = opcap.devices(CELL)

    assert [(device.name, device.kind) for device in found] == [("xq1", "npn"), ("xre", "resistor"), ("xq2", "npn")]
    assert found[0].nodes == ("mid", "IN", "e1", "VSS")


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("xre e1 VSS VSS rppd", "xre e1 VSS VSS rfancy", "no small-signal model for xre"),
        ("xre e1 VSS VSS rppd", "xre e1 VSS rppd", "xre has 2 nodes"),
        ("IN OUT VB1 VB2 VM VCC VSS", "IN OUT VB1 VM VCC VSS", "no port VB2"),
        ("IN OUT VB1 VB2 VM VCC VSS", "IN OUT VB1 VB2 VCC VSS", "no port VM"),
        (".subckt dpa_cell", ".subckt other_cell", "no subcircuit dpa_cell"),
    ],
)
def test_devices_refuses(old, new, message):
    with pytest.raises(opcap.OpcapError, match=message):
        opcap.devices(CELL.replace(old, new))


@pytest.mark.parametrize(
    "cell, old, new, error, message",
    [
        ("dpa_cell", "rsil", "rnone", opcap.OpcapError, "no small-signal model"),
        ("dpa_bias", "sg13_hv_pmos", "sg13_xx_pmos", ngspice.NgspiceError, "ngspice failed"),
    ],
)
def test_broken_cell(tmp_path, default_point, default_spec, default_cells, cell, old, new, error, message):
    cells = dict(default_cells)
    broken = tmp_path / f"{cell}.spice"
    broken.write_text(cells[cell].read_text().replace(old, new))
    cells[cell] = broken

    with pytest.raises(error, match=message):
        opcap.operating_point(default_point, cells, kit.open_kit(), default_spec.typical(), tmp_path / "run")


def test_network_rc_port():
    network = Network(["0"])
    network.resistor("a", "b", 100)
    network.capacitor("b", "0", 1e-12)
    omega = 2 * math.pi * 1e9

    y = network.ports(["a"], omega)[0, 0]

    assert y == pytest.approx(1 / (100 + 1 / (1j * omega * 1e-12)))


def test_network_transconductance_sense():
    # a common-emitter stage: current gm * V(b) leaves c towards ground, so Y21 is +gm
    network = Network(["0"])
    network.conductance("b", "0", 1e-3)
    network.transconductance("c", "0", "b", "0", 0.05)
    network.conductance("c", "0", 1e-5)

    y = network.ports(["b", "c"], 1.0)

    assert y[1, 0] == pytest.approx(0.05)
    assert y[0, 1] == pytest.approx(0)
    assert y[0, 0] == pytest.approx(1e-3)


def test_network_reduces_inner_nodes():
    network = Network(["0"])
    network.resistor("a", "m", 30)
    network.resistor("m", "0", 70)
    network.resistor("m", "b", 50)

    y = network.ports(["a", "b"], 1.0)
    z = np.linalg.inv(y)

    assert z[0, 0] == pytest.approx(100)
    assert z[1, 0] == pytest.approx(70)


def test_network_refuses():
    network = Network(["0"])
    network.inductor("a", "b", 1e-9)
    with pytest.raises(LinearError, match="no element touches c"):
        network.ports(["c"], 1.0)
    with pytest.raises(LinearError, match="not positive"):
        network.resistor("a", "0", 0)
    network.resistor("c", "d", 10)
    with pytest.raises(LinearError, match="nothing ties"):
        network.ports(["a"], 1e9)


def test_simulated_admittance_refuses_missing_data(tmp_path):
    (tmp_path / "opcap_in.txt").write_text("frequency y11_re y11_im\n2e9 1e-4 1e-4\n")
    (tmp_path / "opcap_out.txt").write_text("frequency y22_re y22_im y12_re y12_im\n2e9 1e-6 1e-4 0 0\n")
    with pytest.raises(opcap.OpcapError, match="wrote no y21"):
        opcap.simulated_admittance(tmp_path)

    (tmp_path / "opcap_out.txt").unlink()
    with pytest.raises(Exception, match="cannot read"):
        opcap.simulated_admittance(tmp_path)


def test_rendered_deck_names_every_device(default_point, default_cells):
    found = opcap.devices(default_cells["dpa_cell"].read_text())
    deck = opcap._deck(default_point, found)

    for device in found:
        assert f"let {device.name}_" in deck
    assert "xdut tin tout cvb1 cvb2 cvm vcc 0 dpa_cell" in deck
    netlist.check_multipliers(deck, {"dpa_cell", "dpa_bias"}, "opcap")
