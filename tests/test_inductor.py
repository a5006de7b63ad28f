import dataclasses
import math

import numpy as np
import pytest

from luzline import inductor, kit, ngspice
from luzline.layout import loop

MU0 = 4e-7 * math.pi
REFERENCE = inductor.Geometry(10e-6, 5e-6, 120e-6)


def test_reference_loop_by_hand():
    # centreline 8 tan(22.5 deg) 130 um = 430.78 um
    assert inductor.length(REFERENCE) == pytest.approx(430.78e-6, rel=1e-4, abs=0)
    # fill 13 / 130, so 4 pi 1e-7 x 130 um x 0.535 x (ln 22.9 + 0.0019)
    assert inductor.inductance(REFERENCE) == pytest.approx(273.83e-12, rel=1e-3, abs=0)
    # 11 mohm x 43.078 squares, and 3800 ppm/K over 58 K
    assert inductor.resistance(REFERENCE) == pytest.approx(0.47386, rel=1e-4, abs=0)
    assert inductor.resistance(REFERENCE, temperature=85) == pytest.approx(0.57830, rel=1e-4, abs=0)
    # skin depth 1.0928 um at 7 GHz, so t / delta = 2.7453 and the factor 2.9337
    assert inductor.skin_depth(7e9) == pytest.approx(1.0928e-6, rel=1e-4, abs=0)
    assert inductor.resistance(REFERENCE, 7e9) == pytest.approx(1.3902, rel=1e-3, abs=0)
    # 36.302 pF/m x (1.15 x 10 / 11.23 + 2.80 x 0.26714 ** 0.222) x 430.78 um
    assert inductor.oxide_capacitance(REFERENCE) == pytest.approx(48.68e-15, rel=1e-3, abs=0)
    # 0.5 ohm m x ln(172.31) / (pi x 215.39 um), and rho eps_si / R
    ohms, farads = inductor.substrate(REFERENCE)
    assert ohms == pytest.approx(3804.9, rel=1e-3, abs=0)
    assert farads == pytest.approx(13.846e-15, rel=1e-3, abs=0)


def test_stack_constants():
    assert inductor.HEIGHT == pytest.approx(11.23e-6, rel=1e-9, abs=0)
    # the TopMetal2 to TopMetal1 area capacitance of 13 aF/um2 over 2.8 um gives the same permittivity
    assert 13e-18 / 1e-12 * 2.8e-6 / inductor.EPSILON0 == pytest.approx(inductor.PERMITTIVITY, rel=0.01, abs=0)


def _bar(length, width, thickness):
    return MU0 * length / (2 * math.pi) * (math.log(2 * length / (width + thickness)) + 0.5 + 0.2235 * (width + thickness) / length)


def _touching(first, second, cosine):
    reach = math.sqrt(first**2 + second**2 + 2 * first * second * cosine)
    return MU0 / (4 * math.pi) * 2 * cosine * (first * math.atanh(second / (first + reach)) + second * math.atanh(first / (second + reach)))


NODES, WEIGHTS = np.polynomial.legendre.leggauss(64)
NODES, WEIGHTS = (NODES + 1) / 2, WEIGHTS / 2


def _neumann(first, second):
    along, other = first[1] - first[0], second[1] - second[0]
    dot = along @ other
    if abs(dot) < 1e-30:
        return 0.0
    points = first[0] + NODES[:, None] * along
    others = second[0] + NODES[:, None] * other
    distance = np.linalg.norm(points[:, None, :] - others[None, :, :], axis=2)
    return MU0 / (4 * math.pi) * dot * (WEIGHTS[:, None] * WEIGHTS[None, :] / distance).sum()


def partial_sum(points, width, thickness):
    """Greenhouse's sum over straight segments: each bar's own partial inductance plus every mutual pair."""
    segments = [(np.array(a), np.array(b)) for a, b in zip(points[:-1], points[1:])]
    total = 0.0
    for index, first in enumerate(segments):
        length = np.linalg.norm(first[1] - first[0])
        total += _bar(length, width, thickness)
        for later, second in enumerate(segments[index + 1 :], index + 1):
            if later == index + 1:
                other = np.linalg.norm(second[1] - second[0])
                cosine = (first[1] - first[0]) @ (second[1] - second[0]) / (length * other)
                total += 2 * _touching(length, other, cosine)
            else:
                total += 2 * _neumann(first, second)
    return total


def drawn_path(geometry):
    """The centreline of the loop that the generator draws, from one pin up, round and back down."""
    apothem = geometry.diameter / 2 + geometry.width / 2
    corner = apothem * math.tan(math.pi / 8)
    gap = geometry.space / 2 + geometry.width / 2
    end = -(geometry.diameter / 2 + geometry.width) - loop.LEAD * 1e-9
    points = [(-gap, end), (-gap, -apothem), (-corner, -apothem), (-apothem, -corner), (-apothem, corner)]
    points += [(-corner, apothem), (corner, apothem), (apothem, corner), (apothem, -corner), (corner, -apothem)]
    points += [(gap, -apothem), (gap, end)]
    return points


def test_partial_sum_of_a_square():
    # Grover's square of side a and section w x t: (2 mu0 a / pi) (ln(a / (w + t)) + 0.2235 (w + t) / a + 0.726)
    side, width, thickness = 200e-6, 10e-6, 3e-6
    square = [(0, 0), (side, 0), (side, side), (0, side), (0, 0)]
    closed = partial_sum(square, width, thickness)
    grover = 2 * MU0 * side / math.pi * (math.log(side / (width + thickness)) + 0.2235 * (width + thickness) / side + 0.726)
    assert closed == pytest.approx(grover, rel=1e-4, abs=0)


@pytest.mark.parametrize("target", [279.455e-12, 584.664e-12, 120e-12, 76.1e-12, 60e-12])
def test_model_against_the_partial_sum_of_the_drawn_loop(target):
    geometry = loop.for_inductance(target, 10e-6, 5e-6)
    independent = partial_sum(drawn_path(geometry), geometry.width, inductor.THICKNESS)
    assert inductor.inductance(geometry) == pytest.approx(independent, rel=0.10, abs=0)


@pytest.mark.parametrize("target", [171.131e-12, 279.455e-12, 584.664e-12])
def test_thickness_in_the_fill_ratio_matters(target):
    # the bare current sheet of width w alone reads over 10 % above the partial sum
    geometry = loop.for_inductance(target, 10e-6, 5e-6)
    independent = partial_sum(drawn_path(geometry), geometry.width, inductor.THICKNESS)
    ratio = geometry.width / geometry.mean_diameter
    bare = MU0 * geometry.mean_diameter * 1.07 / 2 * (math.log(2.29 / ratio) + 0.19 * ratio**2)
    assert 1.10 < bare / independent < 1.13


def _run(tmp_path, default_spec, body, temperature=None, name="deck"):
    corner = default_spec.typical()
    if temperature is not None:
        corner = dataclasses.replace(corner, temp=temperature)
    library = tmp_path / "inductor2.lib"
    library.write_text(inductor.library(7e9))
    deck = f"* loop model\n{body}\n.end\n"
    return ngspice.run(deck, tmp_path / name, kit.open_kit(), corner, includes=[library])


SERIES = """X1 a 0 0 inductor2 w=10u s=5u d=120u nr_r=1 cap=0
I1 0 a dc 1 ac 1
.control
op
let rdc = v(a)
print rdc
ac lin 1 7e9 7e9
let rac = real(v(a))
let lh = imag(v(a)) / (2 * pi * 7e9)
print rac lh
.endc"""

SHUNT = """X1 a b 0 inductor2 w=10u s=5u d=120u nr_r=1
I1 0 a dc 0 ac 1
Rb b 0 1e12
.control
ac lin 1 1e6 1e6
let cf = imag(1 / v(a)) / (2 * pi * 1e6)
print cf
.endc"""


def test_spice_model_agrees_with_the_formulas(tmp_path, default_spec):
    printed = _run(tmp_path, default_spec, SERIES)
    assert printed["rdc"] == pytest.approx(inductor.resistance(REFERENCE), rel=1e-4, abs=0)
    assert printed["rac"] == pytest.approx(inductor.resistance(REFERENCE, 7e9), rel=1e-4, abs=0)
    assert printed["lh"] == pytest.approx(inductor.inductance(REFERENCE), rel=1e-4, abs=0)

    hot = _run(tmp_path, default_spec, SERIES, temperature=85, name="hot")
    assert hot["rdc"] == pytest.approx(inductor.resistance(REFERENCE, temperature=85), rel=1e-4, abs=0)

    # at 1 MHz the two oxide halves in series with their substrate branches read as the whole oxide
    shunt = _run(tmp_path, default_spec, SHUNT, name="shunt")
    assert shunt["cf"] == pytest.approx(inductor.oxide_capacitance(REFERENCE), rel=0.01, abs=0)


@pytest.mark.parametrize(
    "values, message",
    [
        ((1.99e-6, 5e-6, 120e-6), "w=1.99u lies outside 2u to 30u"),
        ((30.01e-6, 5e-6, 120e-6), "w=30.01u lies outside 2u to 30u"),
        ((10e-6, 2.09e-6, 120e-6), "s=2.09u is under the kit's 2.1u"),
        ((10e-6, 5e-6, 15.47e-6), "d=15.47u is under the kit's 15.48u"),
        ((10e-6, 5e-6, 120e-6, 2), "nr_r=2: the model covers single-turn loops only"),
        ((10e-6, 5e-6, 120e-6, True), "nr_r=True"),
        (("10u", 5e-6, 120e-6), "inductor width '10u' is not a number"),
        ((10e-6, math.nan, 120e-6), "inductor space nan is not a number"),
        ((10e-6, 5e-6, None), "inductor diameter None is not a number"),
    ],
)
def test_refused_geometry(values, message):
    with pytest.raises(inductor.InductorError, match=message.replace("(", r"\(")):
        inductor.Geometry(*values)


def test_limits_themselves_are_accepted():
    inductor.Geometry(2e-6, 2.1e-6, 15.48e-6)
    inductor.Geometry(30e-6, 2.1e-6, 15.48e-6)


@pytest.mark.parametrize("frequency", [0, -7e9, math.nan, "7e9"])
def test_library_refuses_a_bad_frequency(frequency):
    with pytest.raises(inductor.InductorError, match="skin-effect frequency"):
        inductor.library(frequency)


def test_instance_line():
    assert inductor.instance("XL1", ("LA", "LB", "VSS"), REFERENCE) == "XL1 LA LB VSS inductor2 w=10u s=5u d=120u nr_r=1"
    assert inductor.instance("XL1", ("a", "b", "c"), REFERENCE, capacitance=False).endswith("nr_r=1 cap=0")


@pytest.mark.parametrize("frequency", [0, -7e9, math.nan, math.inf, "7e9", True])
def test_skin_depth_refuses_a_bad_frequency(frequency):
    with pytest.raises(inductor.InductorError, match="no skin depth"):
        inductor.skin_depth(frequency)


def test_resistance_refuses_a_void_frequency():
    with pytest.raises(inductor.InductorError, match="no skin depth at nan Hz"):
        inductor.resistance(REFERENCE, math.nan)
