import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from luzline import measure, netlist, ngspice
from luzline.linear import LinearError, Network

LADDER = "dpa_lines"
LADDER_TEMPLATE = netlist.TEMPLATES / "dpa_lines.cir.j2"
AC_TEMPLATE = netlist.TEMPLATES / "ladder_ac.cir.j2"
CELL = "dpa_cell"
GROUNDS = ("VB1", "VB2", "VM", "VCC", "VSS", "0")
OUTPUT_PORT = "RFOUT"

# the far-end loads are raised this many times for the second excitation of the AC proof
FAR_LOAD = 10
# points a decade of the AC proof, and its reach past the highest Bragg cutoff
SWEEP_POINTS = 200
SWEEP_REACH = 2.5
# below this share of its terms the determinant of the two excitations counts as zero
CONDITION = 1e-6


class AtlError(Exception):
    pass


def characteristic_impedance(inductance, capacitance):
    return math.sqrt(inductance / capacitance)


def resonance(inductance, capacitance):
    """fc as the reference paper writes it, where one section shifts the phase by 60 degrees."""
    return 1 / (2 * math.pi * math.sqrt(inductance * capacitance))


def bragg(inductance, capacitance):
    """Cutoff of a ladder of such sections, where each shifts the phase by 180 degrees."""
    return 2 * resonance(inductance, capacitance)


@dataclass(frozen=True)
class Node:
    net: str
    cells: float
    stubs: float
    pins: float
    loops: float
    shunt: float

    @property
    def capacitance(self):
        return self.cells + self.stubs + self.pins + self.loops + self.shunt

    @property
    def added(self):
        """Everything on the node but the cells, drawn as one capacitor in the ladder."""
        return self.capacitance - self.cells


@dataclass(frozen=True)
class Section:
    """A node and the inductor that follows it towards the line's far end."""

    node: Node
    inductance: float

    @property
    def impedance(self):
        return characteristic_impedance(self.inductance, self.node.capacitance)

    @property
    def resonance(self):
        return resonance(self.inductance, self.node.capacitance)

    @property
    def bragg(self):
        return bragg(self.inductance, self.node.capacitance)


@dataclass(frozen=True)
class Line:
    label: str
    prefix: str
    start: str
    end: str
    nodes: tuple[Node, ...]
    inductors: tuple[float, ...]
    termination: float
    rail: str
    loop: float

    @property
    def nets(self):
        return [self.start] + [node.net for node in self.nodes] + [self.end]

    @property
    def sections(self):
        """The full sections; the half inductors at both ends belong to none."""
        return [Section(node, self.inductors[index + 1]) for index, node in enumerate(self.nodes[:-1])]


@dataclass(frozen=True)
class Lines:
    inputs: tuple[Line, Line]
    output: Line

    @property
    def all(self):
        return self.inputs + (self.output,)


def _optional(branch, key):
    return branch[key] if key in branch else 0.0


def size(point, cin, cout, band_top):
    """The two input lines and the shared output line of the design point, for cells of CIN and COUT."""
    cells = point["block.cells"]
    if not isinstance(cells, int) or cells % 2 or cells < 4:
        raise AtlError(f"{point.path}: block.cells must be an even count of at least 4, not {cells!r}")
    count = cells // 2
    stub, pin, loop = (point[f"lines.estimates.{key}"] for key in ("stub", "pin", "loop"))

    inputs = []
    z_in = point["lines.input.impedance"]
    for label, prefix, end in (("A", "a", "ta"), ("B", "b", "tb")):
        nodes = tuple(
            Node(f"{prefix}{index}", cin, stub, pin, loop, _optional(point["lines.input"], "shunt"))
            for index in range(1, count + 1)
        )
        full = z_in**2 * nodes[0].capacitance
        inductors = (full / 2,) + (full,) * (count - 1) + (full / 2,)
        inputs.append(Line(f"input {label}", prefix, "RFIN", end, nodes, inductors, z_in, "VB1", loop))

    # section impedances fall geometrically from taper times z_out at the back termination to z_out
    z_out = point["lines.output.impedance"]
    taper = point["lines.output.taper"]
    nodes = tuple(
        Node(f"o{index}", 2 * cout, 2 * stub, 2 * pin, loop, _optional(point["lines.output"], "shunt"))
        for index in range(1, count + 1)
    )
    impedances = [z_out * taper ** (1 - index / count) for index in range(count + 1)]
    inductors = [impedance**2 * nodes[0].capacitance for impedance in impedances]
    inductors[0] /= 2
    inductors[-1] /= 2
    output = Line(
        "output", "o", "bt", OUTPUT_PORT, nodes, tuple(inductors), point["lines.output.back_termination"], "VCC", loop
    )

    lines = Lines(tuple(inputs), output)
    margin = point["lines.bragg_margin"]
    for line in lines.all:
        for index, section in enumerate(line.sections, start=1):
            if section.bragg < margin * band_top:
                raise AtlError(
                    f"{line.label} line, section {index}: the Bragg cutoff {section.bragg / 1e9:.1f} GHz is under "
                    f"{margin:g} times the band's top of {band_top / 1e9:g} GHz"
                )
    return lines


def render(point, lines):
    return netlist.render(LADDER_TEMPLATE, point, lines=lines)


def report(lines):
    rows = []
    for line in lines.all:
        rows.append(f"{line.label} line, terminated in {line.termination:g} ohm")
        rows.append("  node  cells fF  stubs fF  pins fF  loops fF  shunt fF  total fF")
        for node in line.nodes:
            rows.append(
                f"  {node.net:<4}  {node.cells * 1e15:8.2f}  {node.stubs * 1e15:8.2f}  {node.pins * 1e15:7.2f}"
                f"  {node.loops * 1e15:8.2f}  {node.shunt * 1e15:8.2f}  {node.capacitance * 1e15:8.2f}"
            )
        rows.append("  inductors pH  " + "  ".join(f"{value * 1e12:.1f}" for value in line.inductors))
        rows.append("  section  L pH  Z0 ohm  fc GHz  Bragg GHz")
        for index, section in enumerate(line.sections, start=1):
            rows.append(
                f"  {index:>7}  {section.inductance * 1e12:5.1f}  {section.impedance:6.1f}"
                f"  {section.resonance / 1e9:6.1f}  {section.bragg / 1e9:9.1f}"
            )
    joined = 1 / sum(1 / line.sections[0].impedance for line in lines.inputs)
    rows.append(f"RFIN sees the two input lines in parallel, {joined:.1f} ohm")
    return "\n".join(rows)


@dataclass(frozen=True)
class Budget:
    """S21 as the gain budget gives it, n gm_eff Z0_out, with gm_eff = |Y21| of one cell."""

    nodes: int
    impedance: float
    frequencies: np.ndarray
    transconductance: np.ndarray

    @property
    def gain_db(self):
        return 20 * np.log10(self.nodes * self.transconductance * self.impedance)

    @property
    def mean_db(self):
        return float(np.mean(self.gain_db))


def budget(cell, nodes, impedance, frequencies):
    """The gain budget of NODES output nodes on a line of IMPEDANCE, with gm_eff from the CELL's network."""
    frequencies = np.asarray(frequencies, dtype=float)
    transconductance = np.array([abs(cell.admittance(frequency)[1, 0]) for frequency in frequencies])
    if not np.all(np.isfinite(transconductance)) or not np.all(transconductance > 0):
        raise AtlError("the cell's |Y21| is not a positive number at every frequency")
    return Budget(nodes, impedance, frequencies, transconductance)


@dataclass
class Split:
    """The impedances looking left and right from one output node over the band."""

    node: str
    frequencies: np.ndarray
    left: np.ndarray
    right: np.ndarray

    @property
    def ratio(self):
        return np.abs(self.left) / np.abs(self.right)


def _elements(text, cell_shunts):
    """Two-terminal R, L and C elements of the ladder, with each cell pin as a capacitor to ground."""
    ports, elements = netlist.subcircuit(text, LADDER)
    cell_ports = cell_shunts["ports"]
    branches, outputs = [], []
    for element in elements:
        kind = element.name[0]
        if kind in "rlc":
            if len(element.nodes) != 2:
                raise AtlError(f"{LADDER}: {element.name} has {len(element.nodes)} nodes, not 2")
            value = netlist.spice_value(element.model)
            if not value > 0:
                raise AtlError(f"{LADDER}: {element.name} has the value {element.model}")
            branches.append((kind, element.nodes[0].lower(), element.nodes[1].lower(), value))
        elif kind == "x" and element.model.lower() == CELL:
            if len(element.nodes) != len(cell_ports):
                raise AtlError(f"{LADDER}: {element.name} has {len(element.nodes)} nodes, not {len(cell_ports)}")
            pins = dict(zip((port.upper() for port in cell_ports), (node.lower() for node in element.nodes)))
            for pin, capacitance in cell_shunts["shunts"].items():
                branches.append(("c", pins[pin], "0", capacitance))
            if pins["OUT"] not in outputs:
                outputs.append(pins["OUT"])
        else:
            raise AtlError(f"{LADDER}: no linear model for {element.name} ({element.model})")
    if OUTPUT_PORT not in ports:
        raise AtlError(f"{LADDER} has no port {OUTPUT_PORT}")
    if not outputs:
        raise AtlError(f"{LADDER} holds no {CELL}, so it has no output nodes")
    return branches, outputs


def _side(branches, node, members, port, load, grounds, omega):
    network = Network(grounds)
    for kind, first, second, value in branches:
        ends = {first, second} - grounds
        if node in ends and len(ends) == 1:
            continue
        if ends - {node} and (ends - {node}) <= members:
            getattr(network, {"r": "resistor", "l": "inductor", "c": "capacitor"}[kind])(first, second, value)
    if port in members:
        network.resistor(port, "0", load)
    return 1 / network.ports([node], omega)[0, 0]


def norton(text, cell_shunts, load, frequencies):
    """|ZL| and |ZR| at every output node of the rendered ladder TEXT, with RFOUT loaded by LOAD ohm."""
    try:
        branches, outputs = _elements(text, cell_shunts)
    except netlist.NetlistError as error:
        raise AtlError(str(error)) from None
    grounds = {name.lower() for name in GROUNDS}
    port = OUTPUT_PORT.lower()
    frequencies = np.asarray(frequencies, dtype=float)

    splits = []
    for node in outputs:
        # the nets that stay joined once the node is cut out, found by merging across every branch
        group = {}

        def find(net):
            while group.setdefault(net, net) != net:
                net = group[net]
            return net

        for kind, first, second, value in branches:
            if first in grounds or second in grounds or node in (first, second):
                continue
            group[find(first)] = find(second)
        neighbours = {
            other
            for kind, first, second, value in branches
            for other in ({first, second} - {node} - grounds)
            if node in (first, second)
        }
        roots = {find(net) for net in neighbours}
        right_root = find(port)
        if right_root not in roots:
            raise AtlError(f"{LADDER}: node {node} has no path to {OUTPUT_PORT} but through itself")
        if roots == {right_root}:
            raise AtlError(f"{LADDER}: node {node} has nothing on its left, such as a back termination")
        right = {net for net in group if find(net) == right_root}
        left = {net for net in group if find(net) in roots - {right_root}}
        try:
            zl = [_side(branches, node, left, port, load, grounds, 2 * math.pi * f) for f in frequencies]
            zr = [_side(branches, node, right, port, load, grounds, 2 * math.pi * f) for f in frequencies]
        except LinearError as error:
            raise AtlError(f"{LADDER}, node {node}: {error}") from None
        splits.append(Split(node, frequencies, np.array(zl), np.array(zr)))
    return splits


def worst(splits):
    """The least |ZL|/|ZR| over every node and frequency, with its node and frequency."""
    least = None
    for split in splits:
        if not np.all(np.isfinite(split.ratio)):
            raise AtlError(f"node {split.node}: |ZL|/|ZR| is not a finite number at every frequency")
        index = int(np.argmin(split.ratio))
        ratio = float(split.ratio[index])
        if least is None or ratio < least[0]:
            least = (ratio, split, index)
    if least is None:
        raise AtlError("no output node to judge")
    return least


def check_norton(splits):
    ratio, split, index = worst(splits)
    if not ratio > 1:
        raise AtlError(
            f"the impedance profile breaks the Norton condition at node {split.node}, "
            f"{split.frequencies[index] / 1e9:g} GHz: |ZL| {abs(split.left[index]):.1f} ohm is not above "
            f"|ZR| {abs(split.right[index]):.1f} ohm"
        )
    return ratio, split.node, float(split.frequencies[index])


def split_report(splits, frequencies):
    rows = ["node  " + "  ".join(f"|ZL| |ZR| at {f / 1e9:g} GHz" for f in frequencies) + "  least |ZL|/|ZR|"]
    for split in splits:
        cells = []
        for frequency in frequencies:
            index = int(np.argmin(np.abs(split.frequencies - frequency)))
            cells.append(f"{abs(split.left[index]):6.1f} {abs(split.right[index]):5.1f}      ")
        rows.append(f"{split.node:<4}  " + "  ".join(cells) + f"  {split.ratio.min():.3f}")
    return "\n".join(rows)


@dataclass
class Measured:
    """Per-node capacitance and per-section Z0, fc and Bragg cutoff that ngspice AC shows."""

    capacitance: list
    impedance: list
    resonance: list
    bragg: list


def _runs(lines):
    return [
        {"name": "input_near", "input": 1, "output": 0, "loads": {}},
        {
            "name": "input_far",
            "input": 1,
            "output": 0,
            "loads": {f"rt{line.prefix}": FAR_LOAD * line.termination for line in lines.inputs},
        },
        {"name": "output_near", "input": 0, "output": 1, "loads": {}},
        {"name": "output_far", "input": 0, "output": 1, "loads": {"rbt": FAR_LOAD * lines.output.termination}},
    ]


def ladder_ac(point, lines, cells, process_kit, corner, folder, band_centre):
    """Run the rendered ladder with its biased cells in ngspice AC and measure each line's sections."""
    folder = Path(folder)
    runs = _runs(lines)
    stop = SWEEP_REACH * max(section.bragg for line in lines.all for section in line.sections)
    sweep = {"points": SWEEP_POINTS, "start": 1e8, "stop": stop}
    probes = _probes(lines)
    columns = " ".join(f"{name}_{part}" for name, _ in probes for part in ("re", "im"))
    deck = netlist.render(AC_TEMPLATE, point, lines=lines, runs=runs, sweep=sweep, probes=probes, columns=columns)
    ngspice.run(deck, folder, process_kit, corner, includes=[cells[name] for name in sorted(cells)])
    tables = {run["name"]: measure.read_table(folder / f"ladder_{run['name']}.txt") for run in runs}

    measured = {}
    for line in lines.all:
        pair = ("output_near", "output_far") if line is lines.output else ("input_near", "input_far")
        measured[line.label] = _measure_line(line, [tables[name] for name in pair], band_centre)
    return measured


def _probes(lines):
    probes = []
    for line in lines.all:
        for net in line.nets[1:]:
            inside = net.lower() != OUTPUT_PORT.lower()
            probes.append((f"v{net.lower()}", f"v(xl.{net})" if inside else f"v({net.lower()})"))
        for index in range(len(line.inductors)):
            probes.append((f"i{line.prefix}{index}", f"i(l.xl.l{line.prefix}{index})"))
    return probes


def _phasors(table, name):
    try:
        return np.array(table[f"{name}_re"]) + 1j * np.array(table[f"{name}_im"])
    except KeyError:
        raise AtlError(f"the AC proof wrote no {name}") from None


def _measure_line(line, tables, band_centre):
    frequencies = np.array(tables[0]["frequency"])
    if tables[1]["frequency"] != tables[0]["frequency"]:
        raise AtlError("the two excitations of the AC proof ran on different frequencies")
    omega = 2 * math.pi * frequencies
    centre = int(np.argmin(np.abs(frequencies - band_centre)))
    result = Measured([], [], [], [])
    for index, node in enumerate(line.nodes, start=1):
        solutions = []
        for table in tables:
            solutions.append(
                (
                    _phasors(table, f"v{node.net.lower()}"),
                    _phasors(table, f"i{line.prefix}{index - 1}"),
                    _phasors(table, f"v{line.nets[index + 1].lower()}"),
                    _phasors(table, f"i{line.prefix}{index}"),
                )
            )
        a, b, c, d = _abcd(solutions)
        if np.isnan(c[centre]):
            raise AtlError(f"{line.label} line, node {node.net}: the two excitations are not independent at the band centre")
        result.capacitance.append(float(c[centre].imag / omega[centre]))
        if index == len(line.nodes):
            break
        result.impedance.append(float(abs(np.sqrt(b[centre] / c[centre]))))
        half = (a + d).real / 2
        result.resonance.append(_crossing(frequencies, half, 0.5, f"{line.label} line, section {index}, 60 degrees"))
        result.bragg.append(_crossing(frequencies, half, -1.0, f"{line.label} line, section {index}, 180 degrees"))
    return result


def _abcd(solutions):
    """ABCD of a two-port from two independent solutions of (V1, I1, V2, I2) at every frequency.

    Deep in the stop band the far end hardly moves and the two solutions stop being independent,
    so there the result is NaN.
    """
    (v1a, i1a, v2a, i2a), (v1b, i1b, v2b, i2b) = solutions
    determinant = v2a * i2b - v2b * i2a
    scale = np.abs(v2a * i2b) + np.abs(v2b * i2a)
    with np.errstate(divide="ignore", invalid="ignore"):
        determinant = np.where(np.abs(determinant) > CONDITION * scale, determinant, np.nan)
        a = (v1a * i2b - v1b * i2a) / determinant
        b = (v1b * v2a - v1a * v2b) / determinant
        c = (i1a * i2b - i1b * i2a) / determinant
        d = (i1b * v2a - i1a * v2b) / determinant
    return a, b, c, d


def _crossing(frequencies, values, level, what):
    for index in range(1, len(values)):
        if np.isnan(values[index]):
            break
        if values[index - 1] > level >= values[index]:
            f0, f1 = frequencies[index - 1], frequencies[index]
            v0, v1 = values[index - 1], values[index]
            return float(f0 + (f1 - f0) * (v0 - level) / (v0 - v1))
    raise AtlError(f"{what}: cos(phase) never falls through {level:g} within the sweep")


def compare(lines, measured, tolerance):
    """Misses where the tool's values and the AC proof's differ by more than TOLERANCE."""
    misses = []
    for line in lines.all:
        found = measured.get(line.label)
        if found is None:
            misses.append(f"{line.label} line: not measured")
            continue
        tool = {
            "node capacitance": [node.capacitance for node in line.nodes],
            "Z0": [section.impedance for section in line.sections],
            "fc": [section.resonance for section in line.sections],
            "Bragg cutoff": [section.bragg for section in line.sections],
        }
        shown = {
            "node capacitance": found.capacitance,
            "Z0": found.impedance,
            "fc": found.resonance,
            "Bragg cutoff": found.bragg,
        }
        for name, values in tool.items():
            if len(values) != len(shown[name]):
                misses.append(f"{line.label} line: {len(shown[name])} values of {name} for {len(values)}")
                continue
            for index, (value, seen) in enumerate(zip(values, shown[name]), start=1):
                if not (seen > 0 and abs(value / seen - 1) <= tolerance):
                    misses.append(f"{line.label} line, {name} {index}: tool {value:.4g}, ngspice AC {seen:.4g}")
    return misses
