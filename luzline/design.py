import json
import math
import os
from pathlib import Path


class DesignError(Exception):
    pass


# a missing key raises DesignError rather than KeyError, because jinja2 turns every
# LookupError into an undefined value and the key's name would be lost
class Branch(dict):
    def __init__(self, items, source, key):
        super().__init__(items)
        self.source = source
        self.key = key

    def __missing__(self, name):
        raise DesignError(f"{self.source}: no key {_join(self.key, name)}")


class Series(list):
    def __init__(self, items, source, key):
        super().__init__(items)
        self.source = source
        self.key = key

    def __getitem__(self, index):
        try:
            return super().__getitem__(index)
        except IndexError:
            raise DesignError(f"{self.source}: no key {_join(self.key, index)}") from None


class DesignPoint:
    def __init__(self, path, tree):
        self.path = Path(path)
        self.tree = tree

    def __getitem__(self, key):
        node = self.tree
        for part in str(key).split("."):
            if isinstance(node, Series):
                if not part.isdigit():
                    raise DesignError(f"{self.path}: no key {key}")
                node = node[int(part)]
            elif isinstance(node, Branch):
                node = node[part]
            else:
                raise DesignError(f"{self.path}: no key {key}")
        return node


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design point ({error.strerror})") from None
    try:
        data = json.loads(text, object_pairs_hook=_refuse_repeats)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not valid JSON ({error})") from None
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    if not isinstance(data, dict) or not data:
        raise DesignError(f"{path}: the design point must be a non-empty JSON object")
    return DesignPoint(path, _build(data, path, ""))


def _refuse_repeats(pairs):
    table = {}
    for name, value in pairs:
        if name in table:
            raise DesignError(f"key {name} is given twice")
        table[name] = value
    return table


# every leaf is a size, so text, booleans, null, zero and negative values are refused
def _build(node, path, key):
    if isinstance(node, dict):
        if not node:
            raise DesignError(f"{path}: {key} is empty")
        for name in node:
            if not name or "." in name:
                raise DesignError(f"{path}: {_join(key, name)!r} is not a usable key")
        return Branch({name: _build(value, path, _join(key, name)) for name, value in node.items()}, path, key)
    if isinstance(node, list):
        if not node:
            raise DesignError(f"{path}: {key} is empty")
        return Series([_build(value, path, _join(key, index)) for index, value in enumerate(node)], path, key)
    if isinstance(node, bool) or not isinstance(node, int | float):
        raise DesignError(f"{path}: {key} must be a number, not {node!r}")
    if not math.isfinite(node) or node <= 0:
        raise DesignError(f"{path}: {key} must be a positive size, not {node!r}")
    return node


def _join(key, name):
    return f"{key}.{name}" if key else str(name)


def record(path, key, values):
    """Write VALUES under the dotted KEY of the design point at PATH; True where the file changed."""
    path = Path(path)
    try:
        text = path.read_text()
        data = json.loads(text, object_pairs_hook=_refuse_repeats)
    except OSError as error:
        raise DesignError(f"{path}: cannot read the design point ({error.strerror})") from None
    except (json.JSONDecodeError, DesignError) as error:
        raise DesignError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"{path}: the design point must be a JSON object")
    _build(values, path, key)

    *parents, last = key.split(".")
    node = data
    for part in parents:
        if not isinstance(node.get(part), dict):
            raise DesignError(f"{path}: no branch {part} on the way to {key}")
        node = node[part]
    node[last] = values
    written = json.dumps(data, indent=2) + "\n"
    if written == text:
        return False

    # the new text replaces the old in one step, so an interrupted run leaves one or the other
    spare = path.with_name(path.name + ".new")
    spare.write_text(written)
    os.replace(spare, path)
    return True
