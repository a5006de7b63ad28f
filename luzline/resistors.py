import math
from pathlib import Path

from luzline import netlist, ngspice

TEMPLATE = netlist.TEMPLATES / "resistor.cir.j2"
MODELS = ("rppd", "rsil", "rhigh")
# the two lengths of the fit, in squares of the width, and the drawing grid
SHORT, LONG = 1, 10
GRID = 5e-9
# the drawn length must give the resistance within this share
TOLERANCE = 0.005


class ResistorError(Exception):
    pass


def resistances(model, width, lengths, process_kit, corner, folder):
    deck = netlist.render(TEMPLATE, None, model=model, width=width, lengths=list(lengths))
    names = [f"r{index}" for index in range(1, len(lengths) + 1)]
    printed = ngspice.run(deck, folder, process_kit, corner, figures=names)
    return [printed[name] for name in names]


def length(model, resistance, width, process_kit, corner, folder):
    """The length on the drawing grid at which a MODEL resistor of WIDTH has RESISTANCE at CORNER."""
    if model not in MODELS:
        raise ResistorError(f"no resistor model {model!r}; luzline knows {', '.join(MODELS)}")
    for name, value in (("resistance", resistance), ("width", width)):
        if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value) or value <= 0:
            raise ResistorError(f"{model}: the {name} {value!r} is not a positive number")
    folder = Path(folder)

    # the resistance is linear in the length, with the heads as its offset
    short, long = SHORT * width, LONG * width
    low, high = resistances(model, width, (short, long), process_kit, corner, folder / "fit")
    slope = (high - low) / (long - short)
    if not slope > 0:
        raise ResistorError(f"{model} of width {width:g} m does not grow with its length")
    drawn = round((short + (resistance - low) / slope) / GRID) * GRID
    if drawn < GRID:
        raise ResistorError(f"{model} of width {width:g} m cannot be as small as {resistance:g} ohm")

    (check,) = resistances(model, width, (drawn,), process_kit, corner, folder / "check")
    if abs(check / resistance - 1) > TOLERANCE:
        raise ResistorError(f"{model} of width {width:g} m and length {drawn:g} m gives {check:g} ohm, not {resistance:g} ohm")
    return round(drawn, 12)
