import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

GIGA = 1e9

_NUMBER = r"(\d+(?:\.\d+)?)"
_RANGE = re.compile(_NUMBER + r"\s+to\s+" + _NUMBER + r"\s*GHz(\s+grid)?")
_FREQUENCY = re.compile(_NUMBER + r"\s*GHz")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    about: str
    stretch: bool
    samples: int | None


@dataclass(frozen=True)
class Spec:
    path: Path
    kind: str
    kit: str
    corners: tuple[Corner, ...]
    rows: tuple[Row, ...]
    band: tuple[float, float]
    tone: float

    def typical(self):
        """The corner at typical process, devices and passives, where the line equations are sized."""
        for corner in self.corners:
            if (corner.process, corner.hbt, corner.res, corner.cap) == ("tt", "typ", "typ", "typ"):
                return corner
        raise SpecError(f"{self.path}: no corner has typical process, HBT, resistors and capacitors")

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.path}: no row named {name}")


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read the specification ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None

    kind = _text(table, "kind", path)
    kit = _text(table, "kit", path)

    corners = tuple(_corner(entry, path) for entry in _entries(table, "corner", path))
    rows = tuple(_row(entry, path) for entry in _entries(table, "spec", path))
    _unique([corner.name for corner in corners], "corner", path)
    _unique([row.name for row in rows], "row", path)

    band = _band(rows, path)
    tone = _tone(rows, band, path)
    return Spec(path, kind, kit, corners, rows, band, tone)


def _entries(table, key, path):
    entries = table.get(key)
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{path}: no [[{key}]] entries")
    for entry in entries:
        if not isinstance(entry, dict):
            raise SpecError(f"{path}: {key} must be a table array ([[{key}]])")
    return entries


def _unique(names, what, path):
    seen = set()
    for name in names:
        if name in seen:
            raise SpecError(f"{path}: {what} {name} is given twice")
        seen.add(name)


def _text(table, key, where, default=None):
    value = table.get(key, default)
    if not isinstance(value, str) or not value:
        raise SpecError(f"{where}: {key} must be a non-empty string")
    return value


def _words(table, key, where):
    value = table.get(key, "")
    if not isinstance(value, str):
        raise SpecError(f"{where}: {key} must be a string")
    return value


def _number(table, key, where):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value):
        raise SpecError(f"{where}: {key} must be a finite number, not {value!r}")
    return float(value)


def _corner(entry, path):
    name = _text(entry, "name", f"{path}: corner")
    where = f"{path}: corner {name}"
    return Corner(
        name=name,
        process=_text(entry, "process", where),
        hbt=_text(entry, "hbt", where, "typ"),
        res=_text(entry, "res", where, "typ"),
        cap=_text(entry, "cap", where, "typ"),
        vdd=_number(entry, "vdd", where),
        temp=_number(entry, "temp", where),
    )


def _row(entry, path):
    name = _text(entry, "name", f"{path}: spec row")
    where = f"{path}: row {name}"
    figure = _text(entry, "figure", where)
    if "min" not in entry and "max" not in entry:
        raise SpecError(f"{where}: has neither min nor max")
    minimum = _number(entry, "min", where) if "min" in entry else None
    maximum = _number(entry, "max", where) if "max" in entry else None

    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{where}: stretch must be true or false")
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int) or samples < 1):
        raise SpecError(f"{where}: samples must be a positive integer, not {samples!r}")

    return Row(
        name=name,
        figure=figure,
        minimum=minimum,
        maximum=maximum,
        unit=_words(entry, "unit", where),
        about=_words(entry, "about", where),
        stretch=stretch,
        samples=samples,
    )


def _band(rows, path):
    bands = {}
    for row in rows:
        for match in _RANGE.finditer(row.about):
            if match.group(3):
                bands.setdefault((float(match.group(1)), float(match.group(2))), row.name)
    if not bands:
        raise SpecError(f"{path}: no row names the band (as in 'on the 2 to 12 GHz grid')")
    if len(bands) > 1:
        raise SpecError(f"{path}: rows disagree on the band ({_listing(bands)})")
    (low, high), name = next(iter(bands.items()))
    if not 0 < low < high:
        raise SpecError(f"{path}: row {name} gives an empty band {low:g} to {high:g} GHz")

    # a wider sweep such as the stability row's is allowed, a narrower or shifted one is not
    for row in rows:
        for match in _RANGE.finditer(row.about):
            start, stop = float(match.group(1)), float(match.group(2))
            if not match.group(3) and not (start <= low and stop >= high):
                raise SpecError(
                    f"{path}: row {row.name} names {start:g} to {stop:g} GHz, "
                    f"which does not cover the band {low:g} to {high:g} GHz"
                )
    return low * GIGA, high * GIGA


def _tone(rows, band, path):
    tones = {}
    for row in rows:
        about = _RANGE.sub("", row.about)
        for match in _FREQUENCY.finditer(about):
            tones.setdefault(float(match.group(1)), row.name)
    if not tones:
        raise SpecError(f"{path}: no row names the tone frequency (as in 'at 6 GHz')")
    if len(tones) > 1:
        raise SpecError(f"{path}: rows disagree on the tone frequency ({_listing(tones)})")
    tone = next(iter(tones)) * GIGA
    if not band[0] <= tone <= band[1]:
        raise SpecError(f"{path}: the tone at {tone / GIGA:g} GHz lies outside the band")
    return tone


def _listing(found):
    parts = []
    for value, name in found.items():
        text = f"{value[0]:g} to {value[1]:g} GHz" if isinstance(value, tuple) else f"{value:g} GHz"
        parts.append(f"{text} in row {name}")
    return ", ".join(parts)
