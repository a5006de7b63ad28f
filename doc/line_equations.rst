Line equations of the dpa block
===============================

The block has two input artificial lines (A and B) and one shared output line.
Each line is a ladder of N nodes joined by loop inductors, with a half inductor at
each end. Gain cell A(k) takes its input from node k of line A, cell B(k) from node
k of line B, and both collectors sit on output node k. N is half of
``block.cells`` in the design point, so the default eight cells give four nodes.
``luzline size`` sizes the lines at the typical corner, prints them and writes the
ladder netlist ``build/spice/dpa_lines.cir``.

Equations
---------

The reference paper on a 1 to 20 GHz distributed power amplifier based on shared
artificial transmission lines gives, in section 2 (equations 1 and 2),

.. math::

   Z_0 = \sqrt{L / C}, \qquad f_c = \frac{1}{2 \pi \sqrt{L C}}

for a section of series inductance L on a node of capacitance C. luzline/atl.py
uses them as written. Note that this fc is the resonance of one section, where
the section shifts the phase by 60 degrees. The cutoff of the ladder (the Bragg
cutoff, 180 degrees a section) lies at twice fc. For a section of a shunt C and a
series L the phase per section follows from

.. math::

   \cos \beta = \frac{A + D}{2} = 1 - \frac{\omega^2 L C}{2}

which is 0.5 at fc and -1 at the Bragg cutoff. Every section's Bragg cutoff must
reach ``lines.bragg_margin`` times the top of the band (2.5 times 12 GHz in the
default design), or sizing stops with an error.

Node capacitance
----------------

Every node capacitance holds the cells, the stubs from the line to the cells, the
cells' pins, the loop capacitance and any added shunt capacitor. An input node
carries one cell, one stub and one pin. An output node carries two cells, two
stubs and two pins, so its cell share is twice Cout. Each loop's capacitance is
split between its two ends, so every node gets one whole loop and each line end
gets half of one.

Until the block is laid out, the stub, pin and loop capacitances are estimates in
``lines.estimates`` of the design point. The loops have a model now (see the loop
inductor model reference), which gives 19 to 88 fF of oxide capacitance for the
default loops (``luzline size``, 2026-12-22), but the line sizing does not use it
yet.

==========  =====  =====================================================
Estimate    Value  Basis
==========  =====  =====================================================
stub        3 fF   a wire of up to 30 um from the line down to the cell,
                   with its via stack
pin         2 fF   the cell's port metal where the stub lands
loop        40 fF  a TopMetal2 loop about 150 um across and 10 um wide,
                   about 11 um over the substrate (SG13G2 Process
                   Specification, section 2.16): about 19 fF of area
                   capacitance and as much again of fringe
==========  =====  =====================================================

Cin and Cout
------------

luzline/opcap.py runs an ngspice operating point of one ``dpa_cell`` at the
block's bias. The cell under test hangs on ideal copies of VB1 and VB2 from the
bias block of the application fixture (the bias block, eight cells and the 100 nH
choke), so it sees the block's bias without loading it, and its output is held at
VCC as the choke holds the line. From the operating point it reads, for every
npn13G2, gm, go, gpi, gmu, the intrinsic base conductance, the VBIC charges (cbe,
cbex, cbc, cbcx, cbep, cbcp), the overlap capacitances, the series resistances of
the model card scaled to the device's temperature including its self-heating, and
the substrate network of the kit's subcircuit. It reads the small-signal
resistance of every resistor and the capacitance of every MIM capacitor of the
cell. The devices are taken from the cell's rendered netlist, so a change of the
cell reaches the model.

The small-signal network of the cell is then solved with VB1, VB2, VCC and VSS at
AC ground, which gives Y11 and Y22, and

.. math::

   C_{in} = \mathrm{Im}(Y_{11}) / \omega, \qquad C_{out} = \mathrm{Im}(Y_{22}) / \omega

Cin rises with frequency, because the emitter bypass takes hold and the unbypassed
degeneration falls. The lines are sized with the mean of each over the band grid
(2 to 12 GHz in 50 MHz steps). ``luzline size`` prints both at 2, 7 and 12 GHz,
the band means, and the plain sums of the device capacitances at the base of Q1
and the collector of Q2. The sum overstates Cin, because the emitter resistance
bootstraps Cbe and the cascode holds the Miller factor of Cbc near one.

Line sizing
-----------

The input lines are uniform. Each section gets

.. math::

   L_g = Z_{0,in}^2 \, C_{in,node}

with ``lines.input.impedance`` (100 ohm), and each line ends in a termination of
that resistance to VB1. Both lines start at RFIN, where they stand in parallel at
50 ohm.

The output line runs from the back termination (``back_termination``, to VCC,
which is AC ground) to RFOUT. Its inductor j of N + 1, counted from the back
termination, is sized for the impedance

.. math::

   Z_j = Z_{0,out} \cdot t^{\,1 - j/N}, \qquad L_j = Z_j^2 \, C_{out,node}

with ``impedance`` (50 ohm) and ``taper`` t, and the two end inductors are halved.
The profile therefore falls from the back termination towards RFOUT. The back
termination does not carry the cells' DC current, which enters at RFOUT through
the external bias tee.

Norton condition
----------------

More of each cell's current flows towards RFOUT when, at every output node, the
impedance looking left (ZL, towards the back termination) exceeds the impedance
looking right (ZR, towards RFOUT). The own check reads the rendered ladder
netlist, takes each cell pin as its capacitance to ground (Cin at IN, Cout at
OUT), loads RFOUT with the fixture's 50 ohm, cuts the line at each output node and
solves each side's impedance on the band grid. It fails where the least
\|ZL\|/\|ZR\| over every node and frequency is not above 1. The node's own
capacitance belongs to neither side.

Gain budget
-----------

``luzline size`` also prints the gain budget of the sized lines at tt,

.. math::

   S_{21} \approx n \, g_{m,eff} \, Z_{0,out}

with n the number of output nodes and gm_eff the \|Y21\| of one cell's
small-signal network from its operating point, averaged in dB over the band grid.
The budget takes half of each cell's current forward, so it reads under the
block's S21 when the back termination exceeds Z0_out. The default design gives
gm_eff of 15.24 mS at 2 GHz to 20.17 mS at 12 GHz and a budget of 11.69 dB
(``luzline size``, 2026-12-22). The comparison with the S-parameter bench of the
block is in *The dpa block on the schematic*, section Results.

Default design
--------------

The figures below were printed by ``luzline size`` (``make``) on 2026-12-22 from
the committed design point, at tt.

Gain cell at 2.218 mA of collector current:

=======  =======  ========
GHz      Cin fF   Cout fF
=======  =======  ========
2        11.70    5.44
7        13.70    5.42
12       13.92    5.40
mean     13.47    5.42
sum      22.47    5.44
=======  =======  ========

Input lines A and B (each):

=====  ======  =====  =====  ======  ======
Node   Cells   Stub   Pin    Loop    Total
=====  ======  =====  =====  ======  ======
a1-a4  13.47   3.00   2.00   40.00   58.47
=====  ======  =====  =====  ======  ======

Inductors 292.3, 584.7, 584.7, 584.7 and 292.3 pH. Every full section has Z0 of
100.0 ohm, fc of 27.2 GHz and a Bragg cutoff of 54.4 GHz. RFIN sees 50.0 ohm.

Output line, back termination 75 ohm, taper 1.5:

=====  ======  =====  =====  ======  ======
Node   Cells   Stubs  Pins   Loop    Total
=====  ======  =====  =====  ======  ======
o1-o4  10.85   6.00   4.00   40.00   60.85
=====  ======  =====  =====  ======  ======

Inductors 171.1, 279.5, 228.2, 186.3 and 76.1 pH.

=======  ======  ======  ======  ===========
Section  L pH    Z0 ohm  fc GHz  Bragg GHz
=======  ======  ======  ======  ===========
1        279.5   67.8    38.6    77.2
2        228.2   61.2    42.7    85.4
3        186.3   55.3    47.3    94.5
=======  ======  ======  ======  ===========

=====  ================  ================  ================  =================
Node   \|ZL\|, \|ZR\|    \|ZL\|, \|ZR\|    \|ZL\|, \|ZR\|    least \|ZL\|/\|ZR\|
       2 GHz, ohm        7 GHz, ohm        12 GHz, ohm
=====  ================  ================  ================  =================
o1     75.0, 50.1        74.7, 51.4        74.2, 55.0        1.349
o2     74.8, 50.0        72.8, 49.6        69.0, 49.3        1.399
o3     74.6, 49.9        70.3, 49.4        63.6, 48.3        1.316
o4     74.2, 50.0        67.1, 49.9        58.1, 49.8        1.168
=====  ================  ================  ================  =================

The loop estimate is nearly four times the cells' share of an output node, so the lines
sit near their lumped limit and the back termination carries most of the Norton
split.

Proofs
------

tests/test_opcap.py compares Cin and Cout of the operating-point model with
Im(Y11)/w and Im(Y22)/w of the biased cell in ngspice AC at 2, 7 and 12 GHz,
within 10 %. The AC drives the cell's input through an ideal 1 F capacitor with
its output held by a source, and then the other way round. The same calls, run
once at each corner on 2026-12-22, gave (model / AC, fF):

=========  ===============  ===============  ===============  ============
Corner     Cin at 2 GHz     Cin at 7 GHz     Cin at 12 GHz    Cout
=========  ===============  ===============  ===============  ============
tt         11.70 / 12.14    13.70 / 13.88    13.92 / 14.17    5.40 to 5.44
slow_hot   14.11 / 14.27    14.77 / 14.92    14.81 / 15.18    6.01 to 6.06
fast_cold  8.85 / 9.26      12.38 / 12.49    13.00 / 13.36    4.81 to 4.84
fast_hot   10.38 / 10.62    12.74 / 13.01    13.06 / 13.15    4.93 to 4.96
=========  ===============  ===============  ===============  ============

Cout of the model and of the AC agree within 0.01 fF at every corner and
frequency, and the model's Cin reads 1 to 5 % under the AC. The resistors' parasitic capacitance to
the substrate is not in the model, and rb1's end at IN holds about 0.2 fF of it.

tests/test_atl.py renders the ladder with the real cells at the block's bias and
runs it in ngspice AC from 0.1 GHz to 2.5 times the highest Bragg cutoff. Each
line is driven twice from its near end (RFIN or RFOUT), once with its far-end
resistors as designed and once with them ten times larger. The two solutions give
the ABCD matrix of every node with the inductor that follows it, from the node
voltages and the inductor currents. The C element over jw is the node
capacitance at 7 GHz, the square root of B over C is Z0, and the frequencies where
(A + D)/2 falls through 0.5 and -1 are fc and the Bragg cutoff. All agree with
the tool within 10 %. On the default design at tt (the calls of tests/test_atl.py, run once
on 2026-12-22), the node
capacitance read 58.98 fF on the input lines and 60.93 fF on the output line
against 58.47 and 60.85 fF, Z0 read 98.9 ohm against 100.0 ohm, and every fc and
Bragg cutoff agreed within 0.4 %. The same test takes the cutoff as
1/(pi sqrt(LC)), and then fc and the Bragg cutoff fail the comparison.
