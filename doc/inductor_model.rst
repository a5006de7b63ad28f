Loop inductor model
===================

The inductors of the dpa block's lines are single-turn octagonal loops on
TopMetal2. The project draws the loops itself (luzline/layout/loop.py) and models
them with its own lumped subcircuit ``inductor2`` (luzline/inductor.py and the
template luzline/templates/inductor2.lib.j2), because no field solver is
installed. ``luzline size`` writes the model to ``build/spice/inductor2.lib``,
which signoff/dpa.toml names as its ``spice.include``. All simulations of the
project therefore read the same model.

Layout
------

The loop is a regular octagon with inner apothem d/2 and outer apothem d/2 + w,
cut at the bottom by a gap of width s. Two leads of width w run down from the
ring for 5 um to the bottom edge of the inductor marker, and continue for 5 um
beyond it as TopMetal2 stubs that carry the cell's pins. Every vertex lies on the
5 nm grid and every edge runs at 0, 45 or 90 degrees. The octagon's corner
coordinate d/2 tan(22.5 degrees) is rounded to the grid, so a diagonal's width
differs from w by under 5 nm.

The loop carries the layers that the SG13G2 Layout Rules ask for in section 6.12
(Inductors). The IND marker encloses the ring with 2 um to spare and ends at the
leads, where one IND:pin rectangle (1 um tall) on each lead touches its edge with
the text LA or LB on IND:text. The text ``inductor2`` on TEXT names the device.
The kit's KLayout LVS deck then extracts the loop as an ``inductor`` device with
the parameters below. The deck cuts the metal under the marker from the nets, so
it reads a loop whose ring is closed as an inductor between LA and LB all the
same. Before it extracts, luzline/extract.py therefore checks that the TopMetal2
and TopMetal1 under each marker form one open piece without a hole and that both
pins lie on it.

``luzline size`` gives each line inductor a loop of the design point's
``loops.width`` and ``loops.space``, and searches d on a 10 nm step for the model
inductance nearest the line's value. Loops are drawn from 60 pH to 0.6 nH. Below
60 pH the loop's fill ratio grows past about 0.3, and the model falls more than
4 % under the partial-inductance sum of the verification below. An inductor
outside that range, or a w or s off the grid, is refused with an error, and the
table marks the inductor as not drawn. The block needs every line inductor as a
loop, so ``luzline size`` stops where one is not drawn.

Model
-----

.. list-table:: Subcircuit ``inductor2 LA LB SUB``
   :header-rows: 1
   :widths: 12 16 72

   * - Parameter
     - Default
     - Meaning
   * - w
     - 2u
     - trace width, as the kit's deck measures it
   * - s
     - 2.1u
     - gap between the two leads
   * - d
     - 15.48u
     - inner diameter, between opposite inner edges of the octagon
   * - nr_r
     - 1
     - turns (the model covers one turn only)
   * - cap
     - 1
     - 0 leaves out the oxide and substrate branches (for extracted netlists)

The defaults are the kit's smallest inductor2. luzline/inductor.py refuses w
outside 2 to 30 um, s under 2.1 um, d under 15.48 um and any nr_r other than 1
with an error. The SPICE subcircuit itself does not check its parameters.

The subcircuit is a series inductance L and resistance R from LA to LB. Each end
has half of the oxide capacitance Cox in series with a substrate branch of Rsub
in parallel with Csub to SUB. With cap=0 both capacitors of each end are 0 F,
so no current flows from LA or LB to SUB.

Inductance
~~~~~~~~~~

L follows from the current-sheet expression for an octagon in *Simple Accurate
Expressions for Planar Spiral Inductances* (Mohan, del Mar Hershenson, Boyd and
Lee), with c1 = 1.07, c2 = 2.29, c3 = 0 and c4 = 0.19:

.. math::

   L = \frac{\mu_0 \, d_{avg} \, c_1}{2} \left( \ln \frac{c_2}{\rho} + c_3 \rho + c_4 \rho^2 \right),
   \qquad d_{avg} = d + w, \qquad \rho = \frac{w + t}{d + w}

where t = 3.0 um is the TopMetal2 thickness (SG13G2 Process Specification,
section 2.16). The thickness joins the width in the fill ratio ρ so that the
current sheet has about the geometric mean distance of the w × t section. The
expression with w alone reads 10 to 13 % above the partial-inductance sum below
for the default loops. The gap and the 5 um leads are left out of L.

Resistance
~~~~~~~~~~

R follows from the TopMetal2 sheet resistance of 11 mohm per square and its
temperature coefficient of 3800 ppm/K (SG13G2 Process Specification, section
2.13) over the centreline of the closed octagon:

.. math::

   l = 8 \tan(22.5^\circ) \, d_{avg}, \qquad R_{dc} = R_\square \frac{l}{w}

The resistor carries tc1 = 3.8e-3, so R follows the simulation temperature. For
AC analysis the model uses the skin-effect resistance of *Physical Modeling of
Spiral Inductors on Silicon* (Yue and Wong) at the middle of the band (7 GHz for
the default specification),

.. math::

   \delta = \sqrt{\frac{R_\square t}{\pi f \mu_0}}, \qquad
   R_{ac} = R_{dc} \frac{t / \delta}{1 - e^{-t/\delta}}

through the ngspice resistor's ac parameter. At 7 GHz δ is 1.093 um and Rac is
2.93 times Rdc. DC and transient analyses use Rdc.

Capacitance to the substrate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bottom of TopMetal2 lies h = 11.23 um above the substrate. That is the sum
of the shallow trench and all isolators and metals below TopMetal2 in section
2.16 of the SG13G2 Process Specification, because the loop's area holds no
active area and no lower metal. The relative permittivity is the 4.1 of the
isolators in the cross-section of section 1.1 of the same document. The
TopMetal2 to TopMetal1 area capacitance of 13 aF/um² (section 2.17) gives 4.11
over its 2.8 um isolator. Cox is the line capacitance of *Simple Formulas for
Two- and Three-Dimensional Capacitances* (Sakurai and Tamaru) over the
centreline:

.. math::

   C_{ox} = \varepsilon_0 \varepsilon_r \left( 1.15 \frac{w}{h} + 2.80 \left( \frac{t}{h} \right)^{0.222} \right) l

Note that t/h is 0.27, just under the 0.3 for which the expression was fitted.

Each half of the loop meets the substrate through the spreading resistance of a
strip of length l/2 and width w on a half space of the substrate resistivity
ρsub = 50 ohm cm (section 2.13). The strip is taken as a cylinder of radius w/4.
Csub has the substrate's time constant ρsub εSi with εSi = 11.9 (section 1.1),
which holds for any electrode shape on a uniform substrate:

.. math::

   R_{sub} = \frac{\rho_{sub} \ln(4 l / w)}{\pi \, l / 2}, \qquad
   C_{sub} = \frac{\rho_{sub} \varepsilon_0 \varepsilon_{Si}}{R_{sub}}

The substrate branch is an estimate. It leaves out the 3.75 um epitaxial layer
of 20 ohm cm that section 1.1 shows over the bulk, and the loop's return runs
through the substrate taps around it, which the half space does not see.

Default loops
-------------

``luzline size`` on the default design point (w = 10 um, s = 5 um) printed this
table on 2026-12-22. Cox is the whole loop's, R is at 7 GHz and 27 °C.

=========  =======  =========  =======  =====
Inductor   L pH     d um       Cox fF   R ohm
=========  =======  =========  =======  =====
la0, la4   292.3    126.63     51.2     1.46
la1 - la3  584.7    223.85     87.6     2.50
lo0        171.1    81.45      34.2     0.98
lo1        279.5    122.02     49.4     1.41
lo2        228.2    103.28     42.4     1.21
lo3        186.3    87.38      36.5     1.04
lo4        76.1     41.17      19.2     0.55
=========  =======  =========  =======  =====

Line B's loops equal line A's. ``luzline size`` writes the diameters into the
design point as ``lines.sized``, and the block's schematic takes them from there.
The line sizing still takes the loop capacitance at each node as the 40 fF
estimate of the design point, while the model gives 19 to 88 fF of Cox per loop.

Loop cell and extraction
------------------------

The largest drain loop of the output line (lo1 in the default design) is built
as the cell ``dpa_drain_loop`` with the ports below. Its schematic holds one
inductor2. A 20 × 1 um ptap1 10 um under the pin stubs ties the substrate under
the loop to VSS.

====  ==========  ========================================
Port  Layer       Meaning
====  ==========  ========================================
LA    TopMetal2   the loop's left lead
LB    TopMetal2   the loop's right lead
VSS   Metal1      the substrate tie
====  ==========  ========================================

Magic cannot extract an inductor, so signoff/dpa.toml names the project's
extracted netlist ``build/extract/dpa_drain_loop.spice`` as the cell's
``extracted``. luzline/extract.py runs the kit's KLayout LVS deck alone
(``run_lvs.py --net_only``) on the cell, joins the nets that a substrate tie
connects, and writes each loop as an inductor2 instance with cap=0 and the
deck's w, s, d and nr_r, followed by its two ends' Cox/2, Rsub and Csub as
explicit elements. It refuses any other device, a garbled or missing size, a
missing port and a netlist it cannot read.

Verification
------------

The figures below come from the tests' calls, run once on 2026-12-22,
and from ``signoff run signoff/dpa.toml`` on the same day.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Quantity
     - Against
     - Result
   * - L at 60, 76.1, 120, 279.5 and 584.7 pH
     - Greenhouse's sum over the drawn centreline's straight segments, each
       segment's own partial inductance for a w × t bar and the Neumann
       integral between every pair (tests/test_inductor.py)
     - model 3.9 % under the sum at 60 pH, 1.0 % under it at 76.1 pH and 2.0
       to 3.4 % above it from 120 pH up (the test allows 10 %)
   * - the partial sum itself
     - Grover's closed form for a square loop of rectangular section
     - within 0.01 %
   * - Cox of ``dpa_drain_loop``
     - Magic's extraction of the same GDS with the kit's technology
       (tests/test_loop.py)
     - 49.4 fF against 42.5 fF, which includes the pin stubs (the test
       allows 0.75 to 1.33 times)
   * - Rdc, Rac, L, Cox, Rsub and Csub of w = 10, s = 5, d = 120 um
     - hand calculation written in tests/test_inductor.py
     - within 0.1 %
   * - the SPICE subcircuit
     - the Python formulas, by ngspice operating point and AC
     - within 0.01 % (Cox within 1 %, read at 1 MHz)
   * - the deck's w, s and d
     - the generator's geometry, for the drain loop and a 150 pH loop of
       w = 4 um and s = 2.1 um (tests/test_loop.py)
     - within 0.1 %
   * - the extracted netlist
     - the schematic's full model, admittance at LA at 7 GHz
     - equal within 1e-6
   * - ``signoff`` drc, lvs and pex of ``dpa_drain_loop``
     - the kit's rules, the schematic and Magic's capacitance
     - passed, with 77.5 fF summed over the netlist's capacitors (Cox and
       both Csub, which are in series with it)

Not verified: the inductance and resistance against a field solver or a
measurement, the current crowding that lowers L at high frequency, the substrate
branch, and the coupling between neighbouring loops.
