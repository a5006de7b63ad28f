import math
import re
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
CELL_SUFFIX = ".spice.j2"
BENCH_SUFFIX = ".sp.j2"
BLOCK_SUFFIX = ".block.j2"

SUFFIXES = {12: "T", 9: "G", 6: "meg", 3: "k", 0: "", -3: "m", -6: "u", -9: "n", -12: "p", -15: "f", -18: "a"}


class NetlistError(Exception):
    pass


def spice_number(value, digits=6):
    if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value):
        raise NetlistError(f"{value!r} is not a finite number")
    if value == 0:
        return "0"
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    exponent = int(exponent)
    scale = max(-18, min(12, exponent - exponent % 3))
    number = Decimal(mantissa).scaleb(exponent - scale).normalize()
    return f"{number:f}{SUFFIXES[scale]}"


def whole(value):
    if isinstance(value, bool) or not isinstance(value, int | float) or value != int(value) or value < 1:
        raise NetlistError(f"{value!r} is not a whole count")
    return int(value)


def environment(folder):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(folder)),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        autoescape=False,
    )
    environment.filters["spice"] = spice_number
    environment.filters["whole"] = whole
    environment.globals["fail"] = _fail
    environment.globals["flatten"] = flatten
    environment.globals["stress_columns"] = stress_columns
    return environment


def _fail(message):
    raise NetlistError(message)


def render(template, design, own=(), **context):
    template = Path(template)
    try:
        text = environment(template.parent).get_template(template.name).render(d=None if design is None else design.tree, **context)
    except (jinja2.TemplateError, NetlistError) as error:
        raise NetlistError(f"{template}: {error}") from None
    check_multipliers(text, set(own) | subcircuits(text), template.name)
    return text


def statements(text):
    joined = []
    for line in text.splitlines():
        line = re.split(r";|\s\$\s", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    names = set()
    for statement in statements(text):
        match = re.match(r"\.subckt\s+(\S+)", statement, flags=re.IGNORECASE)
        if match:
            names.add(match.group(1).lower())
    return names


@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str
    parameters: dict


def element(statement):
    """One element line as its name, nodes, model (the subcircuit, or an R, L or C value) and parameters."""
    tokens = re.sub(r"\s*=\s*", "=", statement).split()
    positional = [token for token in tokens if "=" not in token and token.lower() != "params:"]
    parameters = dict(token.split("=", 1) for token in tokens if "=" in token)
    parameters = {name.lower(): value for name, value in parameters.items()}
    if len(positional) < 3:
        raise NetlistError(f"{statement!r}: too few fields for an element")
    return Element(positional[0].lower(), tuple(positional[1:-1]), positional[-1], parameters)


def subcircuit(text, name):
    """Ports and elements of the subcircuit NAME in TEXT."""
    ports, elements, inside = None, [], False
    for statement in statements(text):
        words = statement.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            if ports is not None:
                raise NetlistError(f"subcircuit {name} is defined twice")
            ports, inside = tuple(words[2:]), True
        elif keyword == ".ends" and inside:
            inside = False
        elif inside and keyword.startswith("."):
            raise NetlistError(f"subcircuit {name}: {statement!r} is not an element")
        elif inside:
            elements.append(element(statement))
    if ports is None:
        raise NetlistError(f"no subcircuit {name}")
    if inside:
        raise NetlistError(f"subcircuit {name} has no .ends")
    return ports, elements


def spice_value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.lower())
    if not match:
        raise NetlistError(f"{text!r} is not a SPICE number")
    scale = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15, "a": -18}
    return float(match.group(1)) * 10.0 ** scale.get(match.group(2), 0)


def check_multipliers(text, own, where):
    own = {name.lower() for name in own}
    for statement in statements(text):
        if statement[0] not in "xX":
            continue
        instance = element(statement)
        if instance.model.lower() in own and "m" in instance.parameters:
            raise NetlistError(
                f"{where}: instance {statement.split()[0]} of the project subcircuit {instance.model} carries m=; "
                "repeat the instance instead"
            )


# the kit devices whose terminal voltages the stress bench watches, with their terminals in netlist order
WATCHED = {"npn13g2": ("c", "b", "e"), "sg13_lv_nmos": ("d", "g", "s", "b")}


@dataclass(frozen=True)
class Device:
    """A watched kit device of a flattened block: its instance path (xdut.xa1.xq1), a name made of the
    path for vectors (xdut_xa1_xq1), its model and the bench node of each terminal ("0" for ground)."""

    path: str
    name: str
    model: str
    nodes: dict


def flatten(netlists, top, instance, nets):
    """Every watched device under subcircuit TOP, placed in a bench as INSTANCE on NETS, through the
    subcircuits that the texts in NETLISTS define; a model that they do not define is a kit device."""
    definitions = {}
    for text in netlists.values():
        for name in subcircuits(text):
            if name in definitions:
                raise NetlistError(f"subcircuit {name} is defined twice")
            definitions[name] = subcircuit(text, name)
    if top.lower() not in definitions:
        raise NetlistError(f"no subcircuit {top} to flatten")
    found = []
    _descend(definitions, top.lower(), instance.lower(), [net.lower() for net in nets], found, ())
    if not found:
        raise NetlistError(f"subcircuit {top} holds no {' or '.join(WATCHED)}")
    return found


def _descend(definitions, name, path, nets, found, above):
    ports, elements = definitions[name]
    if len(ports) != len(nets):
        raise NetlistError(f"{path}: {len(nets)} nets on the {len(ports)} ports of {name}")
    if name in above:
        raise NetlistError(f"{path}: subcircuit {name} holds itself")
    where = dict(zip((port.lower() for port in ports), nets))
    node = lambda net: "0" if net == "0" else where.get(net.lower(), f"{path}.{net.lower()}")
    for item in elements:
        model = item.model.lower()
        child = f"{path}.{item.name}"
        if model in definitions:
            _descend(definitions, model, child, [node(net) for net in item.nodes], found, above + (name,))
        elif model in WATCHED:
            terminals = WATCHED[model]
            if len(item.nodes) < len(terminals):
                raise NetlistError(f"{child}: {model} needs {len(terminals)} terminals")
            nodes = {terminal: node(net) for terminal, net in zip(terminals, item.nodes)}
            found.append(Device(child, child.replace(".", "_"), model, nodes))


def probe(node):
    """The voltage of a bench node as an ngspice expression."""
    return "0" if node == "0" else f"v({node})"


# the pairs of MOS terminals between which the stress bench takes the voltage
MOS_PAIRS = ("dg", "ds", "db", "gs", "gb", "sb")


def stress_columns(devices):
    """The stress bench's figures of each watched device, as (vector name, ngspice expression):
    VCE, reverse VCB and reverse VEB of an npn13G2, and the magnitude between each pair of terminals
    of a MOS device."""
    columns = []
    for device in devices:
        n = device.nodes
        if device.model == "npn13g2":
            columns.append((f"vce_{device.name}", f"{probe(n['c'])} - {probe(n['e'])}"))
            columns.append((f"vcb_{device.name}", f"{probe(n['c'])} - {probe(n['b'])}"))
            columns.append((f"veb_{device.name}", f"{probe(n['e'])} - {probe(n['b'])}"))
        else:
            for first, second in MOS_PAIRS:
                columns.append((f"mos_{device.name}_{first}{second}", f"abs({probe(n[first])} - {probe(n[second])})"))
    return columns


def build_cells(design, folder=Path("build/spice"), templates=TEMPLATES):
    cells = []
    for template in _templates(templates, CELL_SUFFIX, "cell"):
        cell = template.name.removesuffix(CELL_SUFFIX)
        text = render(template, design)
        if cell.lower() not in subcircuits(text):
            raise NetlistError(f"{template}: defines no subcircuit {cell}")
        path = _write(folder / f"{cell}.spice", note(design) + "\n" + text)
        cells.append((cell, path))
    return cells


def build_blocks(design, cells, folder=Path("build/spice"), templates=TEMPLATES):
    """The blocks that hold the cells, each rendered after the lines are sized."""
    blocks = []
    for template in _templates(templates, BLOCK_SUFFIX, "block"):
        block = template.name.removesuffix(BLOCK_SUFFIX)
        text = render(template, design, own=cells)
        if block.lower() not in subcircuits(text):
            raise NetlistError(f"{template}: defines no subcircuit {block}")
        blocks.append((block, _write(folder / f"{block}.spice", note(design) + "\n" + text)))
    return blocks


def build_benches(design, cells, folder=Path("build/benches"), templates=TEMPLATES, **context):
    """Every bench, rendered from the design point and CONTEXT (the specification's tone frequency)."""
    benches = []
    for template in _templates(templates, BENCH_SUFFIX, "bench"):
        title, _, body = render(template, design, own=cells, **context).partition("\n")
        # the first line of a deck is its title, so the note goes below it
        benches.append(_write(folder / template.name.removesuffix(".j2"), f"{title}\n{note(design)}\n{body}"))
    return benches


def _templates(folder, suffix, what):
    found = sorted(Path(folder).glob(f"*{suffix}"))
    if not found:
        raise NetlistError(f"{folder}: no {what} templates (*{suffix})")
    return found


def note(design):
    return f"* generated by luzline from {design.path}, so do not edit"


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
