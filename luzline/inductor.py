import math
from dataclasses import dataclass
from pathlib import Path

from luzline import netlist

MODEL = "inductor2"
TEMPLATE = Path(__file__).parent / "templates" / "inductor2.lib.j2"

MU0 = 4e-7 * math.pi
EPSILON0 = 8.8541878128e-12

# TopMetal2 sheet resistance, its temperature coefficient and thickness
SHEET_RESISTANCE = 11e-3
SHEET_TC1 = 3800e-6
THICKNESS = 3.0e-6
NOMINAL_TEMPERATURE = 27.0

# STI, isolators and metals from the substrate to TopMetal2 (nm)
STACK = (400, 640, 420, 540, 490, 540, 490, 540, 490, 540, 490, 850, 2000, 2800)
HEIGHT = sum(STACK) * 1e-9

PERMITTIVITY = 4.1

SUBSTRATE_RESISTIVITY = 0.5
SILICON_PERMITTIVITY = 11.9

# current-sheet coefficients of an octagon
C1, C2, C3, C4 = 1.07, 2.29, 0.0, 0.19

# the kit's smallest inductor2 and the range that the model is written for
MIN_WIDTH = 2e-6
MAX_WIDTH = 30e-6
MIN_SPACE = 2.1e-6
MIN_DIAMETER = 15.48e-6


class InductorError(Exception):
    pass


@dataclass(frozen=True)
class Geometry:
    """A loop as the kit's LVS deck measures it: trace width, lead gap, inner diameter and turns (m)."""

    width: float
    space: float
    diameter: float
    turns: int = 1

    def __post_init__(self):
        for name in ("width", "space", "diameter"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, int | float) or not math.isfinite(value):
                raise InductorError(f"inductor {name} {value!r} is not a number")
        if isinstance(self.turns, bool) or self.turns != 1:
            raise InductorError(f"nr_r={self.turns!r}: the model covers single-turn loops only")
        if not MIN_WIDTH <= self.width <= MAX_WIDTH:
            raise InductorError(f"w={_um(self.width)} lies outside {_um(MIN_WIDTH)} to {_um(MAX_WIDTH)}")
        if self.space < MIN_SPACE:
            raise InductorError(f"s={_um(self.space)} is under the kit's {_um(MIN_SPACE)}")
        if self.diameter < MIN_DIAMETER:
            raise InductorError(f"d={_um(self.diameter)} is under the kit's {_um(MIN_DIAMETER)}")

    @property
    def mean_diameter(self):
        return self.diameter + self.width

    @property
    def outer_diameter(self):
        return self.diameter + 2 * self.width

    def parameters(self):
        return f"w={_um(self.width)} s={_um(self.space)} d={_um(self.diameter)} nr_r={self.turns}"


def _um(metres):
    return f"{round(metres * 1e6, 4):g}u"


def fill(geometry):
    # the thickness joins the width so that the sheet has about the mean distance of the w x t section
    return (geometry.width + THICKNESS) / geometry.mean_diameter


def inductance(geometry):
    ratio = fill(geometry)
    logarithm = math.log(C2 / ratio) + C3 * ratio + C4 * ratio**2
    return MU0 * geometry.mean_diameter * C1 / 2 * logarithm


def length(geometry):
    """Centreline of the closed octagon."""
    return 8 * math.tan(math.pi / 8) * geometry.mean_diameter


def skin_depth(frequency):
    if isinstance(frequency, bool) or not isinstance(frequency, int | float) or not frequency > 0 or math.isinf(frequency):
        raise InductorError(f"no skin depth at {frequency!r} Hz")
    return math.sqrt(SHEET_RESISTANCE * THICKNESS / (math.pi * frequency * MU0))


def resistance(geometry, frequency=0.0, temperature=NOMINAL_TEMPERATURE):
    ohms = SHEET_RESISTANCE * length(geometry) / geometry.width
    ohms *= 1 + SHEET_TC1 * (temperature - NOMINAL_TEMPERATURE)
    if frequency != 0:
        ohms *= skin_factor(frequency)
    return ohms


def skin_factor(frequency):
    ratio = THICKNESS / skin_depth(frequency)
    return ratio / (1 - math.exp(-ratio))


def oxide_capacitance(geometry):
    ratio = geometry.width / HEIGHT
    per_metre = EPSILON0 * PERMITTIVITY * (1.15 * ratio + 2.80 * (THICKNESS / HEIGHT) ** 0.222)
    return per_metre * length(geometry)


def substrate(geometry):
    """Resistance and capacitance under one half of the loop, to the substrate node."""
    half = length(geometry) / 2
    ohms = SUBSTRATE_RESISTIVITY * math.log(8 * half / geometry.width) / (math.pi * half)
    farads = SUBSTRATE_RESISTIVITY * EPSILON0 * SILICON_PERMITTIVITY / ohms
    return ohms, farads


def library(frequency):
    """The SPICE model: subcircuit inductor2 LA LB SUB, with cap=0 for extracted netlists."""
    if not isinstance(frequency, int | float) or not math.isfinite(frequency) or frequency <= 0:
        raise InductorError(f"the model's skin-effect frequency {frequency!r} is not a positive number")
    context = {
        "model": MODEL,
        "pi": f"{math.pi:.15g}",
        "frequency": frequency,
        "mu0": MU0,
        "epsilon0": EPSILON0,
        "sheet": SHEET_RESISTANCE,
        "tc1": SHEET_TC1,
        "thickness": THICKNESS,
        "height": HEIGHT,
        "permittivity": PERMITTIVITY,
        "resistivity": SUBSTRATE_RESISTIVITY,
        "silicon": SILICON_PERMITTIVITY,
        "coefficients": (C1, C2, C3, C4),
        "minimum": Geometry(MIN_WIDTH, MIN_SPACE, MIN_DIAMETER),
    }
    return netlist.environment(TEMPLATE.parent).get_template(TEMPLATE.name).render(**context)


def instance(name, nodes, geometry, capacitance=True):
    extra = "" if capacitance else " cap=0"
    return f"{name} {' '.join(nodes)} {MODEL} {geometry.parameters()}{extra}"
