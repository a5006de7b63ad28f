import re
from dataclasses import dataclass, field
from pathlib import Path


class NetlistError(Exception):
    pass


SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def number(text, where=""):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = match.group(2)
    if suffix:
        value *= SCALE[suffix.lower()]
    return value


@dataclass
class Instance:
    name: str
    nets: list
    model: str
    params: dict
    line: int


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    source: str = ""


def logical_lines(text):
    lines = []
    for number_, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        for mark in (";", "$ "):
            if mark in line:
                line = line[: line.index(mark)].rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number_}: continuation without a line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number_, line))
    return lines


def parse_instance(line, number_, where):
    words = re.sub(r"\s*=\s*", "=", line).split()
    count = 1
    while count < len(words) and "=" not in words[count]:
        count += 1
    positional = words[1:count]
    if len(positional) < 2:
        raise NetlistError(f"{where} line {number_}: '{line}' names no subcircuit")
    params = {}
    rest = " ".join(words[count:])
    for key, value in re.findall(r"(\w+)\s*=\s*(\S+)", rest):
        if value[0] in "{'\"":
            raise NetlistError(f"{where} line {number_}: parameter {key}={value} is an expression, not a number")
        params[key.lower()] = value
    if re.sub(r"(\w+)\s*=\s*(\S+)", "", rest).strip():
        raise NetlistError(f"{where} line {number_}: nets must come before parameters in '{line}'")
    return Instance(words[0], positional[:-1], positional[-1], params, number_)


def read(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")
    text = path.read_text()
    found = {}
    current = None
    for number_, line in logical_lines(text):
        lower = line.lower()
        if lower.startswith(".subckt"):
            words = line.split()
            if len(words) < 2:
                raise NetlistError(f"{path} line {number_}: .subckt without a name")
            if current is not None:
                raise NetlistError(f"{path} line {number_}: nested .subckt {words[1]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subcircuit(words[1], ports, source=str(path))
        elif lower.startswith(".ends"):
            if current is None:
                raise NetlistError(f"{path} line {number_}: .ends without .subckt")
            found[current.name.lower()] = current
            current = None
        elif current is None:
            continue
        elif lower.startswith("x"):
            current.instances.append(parse_instance(line, number_, path))
        elif lower.startswith("."):
            raise NetlistError(f"{path} line {number_}: '{line.split()[0]}' inside .subckt {current.name} is not supported")
        else:
            raise NetlistError(
                f"{path} line {number_}: element '{line.split()[0]}' in {current.name} is not a kit device "
                "instance (a block holds no ideal element)"
            )
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current.name} has no .ends")
    if cell.lower() not in found:
        names = ", ".join(sorted(sub.name for sub in found.values())) or "none"
        raise NetlistError(f"{path}: no .subckt {cell} (found {names})")
    subcircuit = found[cell.lower()]
    if not subcircuit.instances:
        raise NetlistError(f"{path}: .subckt {cell} holds no device")
    return subcircuit
