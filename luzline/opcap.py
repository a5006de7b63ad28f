import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from luzline import measure, netlist, ngspice
from luzline.linear import Network

TEMPLATE = netlist.TEMPLATES / "opcap.cir.j2"
CELL = "dpa_cell"
PORTS = ("IN", "OUT")
GROUNDS = ("VB1", "VB2", "VM", "VCC", "VSS", "0")

NPN_POINT = ("gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp")
NPN_MODEL = ("rbx", "re", "rcx", "rci", "rbp", "rs", "cbeo", "cbco", "tnom", "xrbx", "xre", "xrcx", "xrci", "xrbp", "xrs")
KINDS = {"npn13g2": "npn", "rsil": "resistor", "rppd": "resistor", "rhigh": "resistor", "cap_cmim": "capacitor"}
PINS = {"npn": 4, "resistor": 3, "capacitor": 2}

# device capacitances that a plain sum adds up at a base and at a collector
BASE_SUM = ("cbe", "cbex", "cbeo", "cbc", "cbcx", "cbep", "cbco")
COLLECTOR_SUM = ("cbc", "cbcx", "cbco", "cbep", "cbcp")

KELVIN = 273.15


class OpcapError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    nodes: tuple[str, ...]


def devices(text, cell=CELL):
    """The cell's kit devices, each with the kind of small-signal model that stands for it."""
    try:
        ports, elements = netlist.subcircuit(text, cell)
    except netlist.NetlistError as error:
        raise OpcapError(str(error)) from None
    missing = [port for port in PORTS + GROUNDS[:-1] if port not in ports]
    if missing:
        raise OpcapError(f"subcircuit {cell} has no port {', '.join(missing)}")
    found = []
    for element in elements:
        kind = KINDS.get(element.model.lower())
        if kind is None:
            raise OpcapError(f"{cell}: no small-signal model for {element.name} ({element.model})")
        if len(element.nodes) != PINS[kind]:
            raise OpcapError(f"{cell}: {element.name} has {len(element.nodes)} nodes, not {PINS[kind]}")
        found.append(Device(element.name, kind, element.nodes))
    return found


def _npn(network, name, nodes, values, kelvin):
    collector, base, emitter, substrate = nodes
    value = lambda key: values[f"{name}_{key}"]
    ratio = (kelvin + value("heating")) / (value("tnom") + KELVIN)
    node = lambda inner: f"{name}.{inner}"

    # series resistances, scaled to the device's own temperature
    network.resistor(collector, node("cx"), value("rcx") * ratio ** value("xrcx"))
    network.resistor(node("cx"), node("ci"), value("rci") * ratio ** value("xrci"))
    network.resistor(base, node("bx"), value("rbx") * ratio ** value("xrbx"))
    network.conductance(node("bx"), node("bi"), value("gx"))
    network.resistor(emitter, node("ei"), value("re") * ratio ** value("xre"))
    network.resistor(node("bp"), node("cx"), value("rbp") * ratio ** value("xrbp"))
    network.resistor(node("si"), node("s"), value("rs") * ratio ** value("xrs"))
    network.resistor(node("s"), substrate, value("rsub"))
    network.capacitor(node("s"), substrate, value("csub"))

    # intrinsic transistor
    network.conductance(node("bi"), node("ei"), value("gpi"))
    network.conductance(node("bi"), node("ci"), value("gmu"))
    network.transconductance(node("ci"), node("ei"), node("bi"), node("ei"), value("gm"))
    network.transconductance(node("ci"), node("ei"), node("bi"), node("ci"), value("go"))

    # charges
    for key, first, second in (
        ("cbe", node("bi"), node("ei")),
        ("cbex", node("bx"), node("ei")),
        ("cbc", node("bi"), node("ci")),
        ("cbcx", node("bi"), node("cx")),
        ("cbep", node("bx"), node("bp")),
        ("cbcp", node("si"), node("bp")),
        ("cbeo", base, emitter),
        ("cbco", base, collector),
    ):
        network.capacitor(first, second, value(key))


def network(cell_devices, values, temperature):
    """The cell's small-signal network from its devices' operating-point VALUES at TEMPERATURE (C)."""
    circuit = Network(GROUNDS)
    for device in cell_devices:
        if device.kind == "npn":
            _npn(circuit, device.name, device.nodes, values, temperature + KELVIN)
        elif device.kind == "resistor":
            circuit.resistor(device.nodes[0], device.nodes[1], values[f"{device.name}_r"])
        else:
            plate = f"{device.name}.plate"
            circuit.resistor(device.nodes[0], plate, values[f"{device.name}_r"])
            circuit.capacitor(plate, device.nodes[1], values[f"{device.name}_c"])
    for port in PORTS:
        if port.lower() not in circuit.nodes:
            raise OpcapError(f"no device touches the port {port}")
    return circuit


@dataclass
class Cell:
    devices: list
    values: dict
    circuit: Network

    def admittance(self, frequency):
        return self.circuit.ports(PORTS, 2 * math.pi * frequency)

    def capacitance(self, frequency):
        """Cin = Im(Y11)/w and Cout = Im(Y22)/w at FREQUENCY."""
        y = self.admittance(frequency)
        omega = 2 * math.pi * frequency
        return y[0, 0].imag / omega, y[1, 1].imag / omega

    def band_capacitance(self, frequencies):
        pairs = [self.capacitance(frequency) for frequency in frequencies]
        return sum(pair[0] for pair in pairs) / len(pairs), sum(pair[1] for pair in pairs) / len(pairs)

    def plain_sums(self):
        """The device capacitances at the ports, added up as if they were simply in parallel."""
        sums = []
        for port in PORTS:
            total = 0.0
            for device in self.devices:
                if device.kind != "npn":
                    continue
                collector, base = device.nodes[0].lower(), device.nodes[1].lower()
                if base == port.lower():
                    total += sum(self.values[f"{device.name}_{key}"] for key in BASE_SUM)
                if collector == port.lower():
                    total += sum(self.values[f"{device.name}_{key}"] for key in COLLECTOR_SUM)
            sums.append(total)
        return tuple(sums)

    @property
    def current(self):
        return self.values["cell_ic"]


def _deck(point, cell_devices, sweep=None):
    return netlist.render(
        TEMPLATE,
        point,
        devices=cell_devices,
        npn_point=list(NPN_POINT),
        npn_model=list(NPN_MODEL),
        sweep=sweep,
    )


def _expected(cell_devices):
    names = ["cell_ic"]
    for device in cell_devices:
        if device.kind == "npn":
            names += [f"{device.name}_{key}" for key in NPN_POINT + NPN_MODEL + ("rsub", "csub", "heating")]
        elif device.kind == "resistor":
            names.append(f"{device.name}_r")
        else:
            names += [f"{device.name}_r", f"{device.name}_c"]
    return names


def operating_point(point, cells, process_kit, corner, folder, sweep=None):
    """Run one cell at the block's bias at CORNER; CELLS maps the cell names to their netlists."""
    try:
        cell_devices = devices(Path(cells[CELL]).read_text())
    except OSError as error:
        raise OpcapError(f"{cells[CELL]}: cannot read ({error.strerror})") from None
    values = ngspice.run(
        _deck(point, cell_devices, sweep),
        folder,
        process_kit,
        corner,
        figures=_expected(cell_devices),
        includes=[cells[name] for name in sorted(cells)],
    )
    if values["cell_ic"] <= 0:
        raise OpcapError(f"the cell draws no collector current at {corner.name}")
    return Cell(cell_devices, values, network(cell_devices, values, corner.temp))


def simulated_admittance(folder):
    """Y11, Y21, Y22 and Y12 of the cell from the ngspice AC sweep that operating_point ran with a sweep."""
    folder = Path(folder)
    sweeps = [measure.read_table(folder / name) for name in ("opcap_in.txt", "opcap_out.txt")]
    if sweeps[0]["frequency"] != sweeps[1]["frequency"]:
        raise OpcapError("the two AC sweeps of the cell ran on different frequencies")
    result = {"frequency": sweeps[0]["frequency"]}
    for table, names in zip(sweeps, (("y11", "y21"), ("y22", "y12"))):
        for name in names:
            if f"{name}_re" not in table or f"{name}_im" not in table:
                raise OpcapError(f"the AC sweep wrote no {name}")
            result[name] = [complex(re, im) for re, im in zip(table[f"{name}_re"], table[f"{name}_im"])]
    return result
