import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from luzline import inductor, netlist
from luzline.layout.devices import read_cell

TIES = ("ptap1", "ntap1")
TOP_METALS = ((134, 0), (126, 0))
MARKER = (27, 0)
MARKER_PIN = (27, 2)
_DEVICE = re.compile(r"^(\S+)\s+(.*?)\s+(inductor|ptap1|ntap1)((?:\s+\w+=\S+)*)\s*$", re.IGNORECASE)


class ExtractError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    model: str
    nets: tuple[str, ...]
    parameters: dict


def run_deck(process_kit, layout, cell, folder):
    """Extract LAYOUT with the kit's KLayout LVS deck alone and return the netlist it wrote."""
    script = process_kit.klayout / "tech" / "lvs" / "run_lvs.py"
    if not script.is_file():
        raise ExtractError(f"{script}: the kit's LVS runner is missing")
    layout = Path(layout)
    if not layout.is_file():
        raise ExtractError(f"{layout}: no such layout")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    found = folder / f"{cell}_extracted.cir"
    found.unlink(missing_ok=True)
    command = [
        sys.executable,
        str(script),
        f"--layout={layout.resolve()}",
        f"--topcell={cell}",
        f"--run_dir={folder}",
        "--net_only",
    ]
    result = subprocess.run(
        command, cwd=script.parent, env=process_kit.environment(), stdin=subprocess.DEVNULL, capture_output=True, text=True
    )
    (folder / "deck.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ExtractError(f"the kit's LVS deck failed on {layout} (exit status {result.returncode}); see {folder / 'deck.log'}")
    if not found.is_file():
        raise ExtractError(f"the kit's LVS deck wrote no {found}; see {folder / 'deck.log'}")
    return found


def read_deck(text, cell):
    """Ports and devices of CELL in the deck's netlist; only loops and substrate ties are understood."""
    ports, devices, inside, seen = None, [], False, False
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) > 1 and words[1] == cell:
                if seen:
                    raise ExtractError(f"the deck's netlist defines {cell} twice")
                ports, inside, seen = tuple(words[2:]), True, True
                continue
            raise ExtractError(f"the deck's netlist holds another subcircuit, {words[1] if len(words) > 1 else '?'}")
        if keyword == ".ends":
            if not inside or (len(words) > 1 and words[1] != cell):
                raise ExtractError(f"the deck's netlist has a stray {line!r}")
            inside = False
            continue
        if not inside:
            raise ExtractError(f"the deck's netlist has {line!r} outside {cell}")
        match = _DEVICE.match(line)
        if not match:
            raise ExtractError(f"the own extraction covers loops and substrate ties only, not {line!r}")
        nets = tuple(match.group(2).split())
        parameters = {}
        for word in match.group(4).split():
            name, value = word.split("=", 1)
            if name.lower() in parameters:
                raise ExtractError(f"{name} is given twice in {line!r}")
            parameters[name.lower()] = value
        devices.append(Device(match.group(3).lower(), nets, parameters))
    if ports is None:
        raise ExtractError(f"the deck's netlist has no subcircuit {cell}")
    if inside:
        raise ExtractError(f"the deck's netlist has no .ends for {cell}")
    return ports, devices


def _geometry(device):
    expected = 3
    if len(device.nets) != expected:
        raise ExtractError(f"an inductor with {len(device.nets)} terminals, not {expected}")
    try:
        values = [netlist.spice_value(device.parameters[key]) for key in ("w", "s", "d")]
        turns = netlist.spice_value(device.parameters["nr_r"])
    except KeyError as error:
        raise ExtractError(f"an inductor without {error.args[0]}=") from None
    except netlist.NetlistError as error:
        raise ExtractError(f"an inductor with a garbled size: {error}") from None
    if not math.isfinite(turns) or turns != int(turns):
        raise ExtractError(f"an inductor with nr_r={device.parameters['nr_r']}")
    try:
        return inductor.Geometry(*values, int(turns))
    except inductor.InductorError as error:
        raise ExtractError(f"an inductor outside the model: {error}") from None


def loop_netlist(text, cell, ports, source=""):
    """The own extracted netlist: each loop as the model without capacitance, and its oxide and substrate
    branches as explicit elements."""
    found, devices = read_deck(text, cell)
    missing = sorted(set(ports) - set(found))
    if missing:
        raise ExtractError(f"the deck found no port {', '.join(missing)} in {cell}")

    joined = {}

    def root(net):
        while joined.get(net, net) != net:
            net = joined[net]
        return net

    for device in devices:
        if device.model in TIES:
            if len(device.nets) != 2:
                raise ExtractError(f"a substrate tie with {len(device.nets)} terminals, not 2")
            first, second = (root(net) for net in device.nets[:2])
            if first != second:
                if second in ports:
                    first, second = second, first
                if second in ports:
                    raise ExtractError(f"a substrate tie joins the ports {first} and {second}")
                joined[second] = first

    loops = [device for device in devices if device.model == "inductor"]
    if not loops:
        raise ExtractError(f"the deck found no inductor in {cell}")
    lines = [f"* {cell}, extracted by luzline{' from ' + str(source) if source else ''}, so do not edit"]
    lines.append(f".subckt {cell} {' '.join(ports)}")
    names = {}
    for net in {root(net) for device in loops for net in device.nets} | set(ports):
        names.setdefault(_name(net), set()).add(net)
    merged = sorted(name for name, nets in names.items() if len(nets) > 1)
    if merged:
        raise ExtractError(f"the deck's nets {', '.join(sorted(names[merged[0]]))} would share the name {merged[0]}")
    for number, device in enumerate(loops, 1):
        geometry = _geometry(device)
        nets = [_name(root(net)) for net in device.nets]
        oxide = inductor.oxide_capacitance(geometry) / 2
        ohms, farads = inductor.substrate(geometry)
        lines.append(inductor.instance(f"XL{number}", nets, geometry, capacitance=False))
        for end, net in zip("ab", nets[:2]):
            inner = f"l{number}_{end}"
            lines.append(f"CL{number}{end} {net} {inner} {netlist.spice_number(oxide)}")
            lines.append(f"RL{number}{end} {inner} {nets[2]} {netlist.spice_number(ohms)}")
            lines.append(f"CL{number}s{end} {inner} {nets[2]} {netlist.spice_number(farads)}")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def _name(net):
    # the deck writes unlabelled nets as \$1
    plain = net.replace("\\", "").replace("$", "n")
    if not re.fullmatch(r"[\w\[\]]+", plain):
        raise ExtractError(f"net {net!r} has no usable name")
    return plain


def check_loops(layout, cell):
    """Each inductor marker must hold one open piece of TopMetal2 and TopMetal1 that both of its pins lie on.
    The kit's deck cuts the metal under the marker from the nets, so it extracts a closed ring as a loop
    between LA and LB."""
    drawn, top = read_cell(layout, cell, ExtractError)

    def region(pair):
        index = drawn.find_layer(*pair)
        return db.Region() if index is None else db.Region(top.begin_shapes_rec(index)).merged()

    markers, pins = region(MARKER), region(MARKER_PIN)
    metal = (region(TOP_METALS[0]) + region(TOP_METALS[1])).merged()
    if markers.is_empty():
        raise ExtractError(f"{layout}: {cell} has no inductor marker")
    for marker in markers.each():
        centre = marker.bbox().center().to_dtype(drawn.dbu)
        where = f"the loop under the marker at ({centre.x:g}, {centre.y:g}) um"
        pieces = list((metal & db.Region(marker)).merged().each())
        if len(pieces) != 1:
            raise ExtractError(f"{where} is {len(pieces)} pieces of top metal, not one")
        if pieces[0].holes():
            raise ExtractError(f"{where} is closed: its top metal encircles a hole, which shorts LA to LB")
        own = pins & db.Region(marker)
        if own.count() != 2:
            raise ExtractError(f"{where} has {own.count()} pins, not 2")
        if own.interacting(db.Region(pieces[0])).count() != 2:
            raise ExtractError(f"{where} has a pin off its metal")


def extract_loop_cell(process_kit, layout, cell, ports, output, folder):
    check_loops(layout, cell)
    text = run_deck(process_kit, layout, cell, folder).read_text()
    written = loop_netlist(text, cell, ports, layout)
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(written)
    return output
