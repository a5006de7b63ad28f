The dpa block on the schematic
==============================

``luzline size`` renders the whole ``dpa`` block from the design point into
``build/spice/dpa.spice``, after it has sized the lines and drawn their loops.
Until the block is laid out, ``signoff run`` holds the locked small-signal rows
to this schematic at the four corners and over 20 mismatch samples at tt.

Schematic
---------

=======  =========  ===================================================
Port     Direction  Description
=======  =========  ===================================================
RFIN     input      RF input, DC-blocked on chip
RFOUT    output     RF output, the collectors' DC enters through the
                    external bias tee
VCC      supply     2.5 V, feeds the bias block and is the AC ground of
                    the back termination
EN       input      1.2 V enable, high is on
VSS      supply     ground and substrate
=======  =========  ===================================================

The block holds only kit devices, the project's cells and the loop model.

==================  ========================================================
Instances           Content
==================  ========================================================
``xbias``           ``dpa_bias``, which drives VB1 and VB2
``xcin``            the DC block, a cap_cmim of ``lines.dc_block`` between
                    RFIN and the joint of both input lines
``xla0``-``xla4``,  line A and line B, five inductor2 loops each, from the
``xlb0``-``xlb4``   joint to the terminations
``xrta``, ``xrtb``  rppd terminations of ``lines.input.impedance`` from the
                    far end of each input line to VB1
``xcta``, ``xctb``  cap_cmim of ``lines.input.bypass`` from VB1 to VSS at
                    each termination
``xrbt``            the rppd back termination of ``lines.output.back_termination``
                    from the output line's start to VCC
``xcbt``            cap_cmim of ``lines.output.bypass`` from VCC to VSS at the
                    back termination
``xlo0``-``xlo4``   five inductor2 loops of the output line, to RFOUT
``xa1``-``xa4``,    the gain cells, A(k) and B(k) on output node k
``xb1``-``xb4``
==================  ========================================================

The loop diameters and the termination lengths come from ``lines.sized`` in the
design point, which ``luzline size`` writes. It takes each loop from the loop
generator, and the length of each termination from two ngspice operating points
of the rppd at tt (the resistance is linear in the length) and a third at the
length found, which must give the resistance within 0.5 %. A committed value
within two drawing steps of the new one (20 nm for a diameter, 10 nm for a
length) is kept, so that the last digits of another ngspice build do not
rewrite the design point. The inductances recorded beside the diameters are
those of the model for the drawn loops. The table gives the default values that
``luzline size`` wrote on 2026-12-23, with the MIM capacitances from an ngspice AC
run of the kit's cap_cmim at 1 MHz on 2026-12-22.

=================  ===================  ==========================================
Element            Default              Drawn
=================  ===================  ==========================================
input loops        290.2 pH             d = 125.88 um (ends)
                   580.5 pH             d = 222.53 um (inner three)
output loops       171.1, 279.4,        d = 81.44, 122.00, 103.26, 87.37 and
                   228.1, 186.3 and     41.16 um
                   76.0 pH
input termination  100 ohm              rppd w = 4 um, l = 1.275 um
back termination   75 ohm               rppd w = 10 um, l = 2.62 um
DC block           about 9.6 pF         cap_cmim 80 × 80 um
bypasses           about 5.4 pF and     cap_cmim 60 × 60 um at each input
                   9.6 pF               termination, 80 × 80 um at the back
                                        termination
=================  ===================  ==========================================

The schematic carries the loops' oxide and substrate branches through the loop
model, but not the stubs, pins and wiring that the layout will add.

S-parameter bench
-----------------

The ``sp`` bench places the block in the application fixture (100 nH from VCC to
RFOUT and 100 pF from RFOUT to port 2), with EN at 1.2 V, and runs ``.sp`` from
0.1 to 30 GHz in 50 MHz steps with 50 ohm ports at RFIN and behind the 100 pF.
It writes the four S-parameters to ``sp.txt``, and ``python3 -m luzline.measure sp``
prints the figures below.

==============  ============================================================
Figure          Definition
==============  ============================================================
s21_avg_db      mean of 20 log10 \|S21\| over the grid points from 2 to 12 GHz
s21_min_db      lowest 20 log10 \|S21\| over the same points
s11_max_db      highest 20 log10 \|S11\| over the same points
s22_max_db      highest 20 log10 \|S22\| over the same points
mu_min          lowest (1 - \|S11\|²) / (\|S22 - Δ S11*\| + \|S12 S21\|) over the
                whole sweep, with Δ = S11 S22 - S12 S21
gd_ripple_ps    half the peak-to-peak group delay of S21 from 2 to 12 GHz,
                where scikit-rf takes the delay as the gradient of the
                unwrapped phase over ω
==============  ============================================================

The script refuses data whose sweep does not reach 0.1 and 30 GHz, steps more
than 50 MHz, has no point at 2 or 12 GHz, or holds a missing column or a value
that is not a finite number. It also refuses a figure that is not a finite
number at every frequency, such as mu with a zero denominator. It also prints
the frequency of each worst value.

tests/test_sp.py holds the script to two-ports with known S-parameters: a flat one whose
mu is worked out in the test, ramps that put each worst value at either band
edge, a case just past each locked limit, and a first-order all-pass whose group
delay is known in closed form. The group delay of the bench's own S21 agrees
with a finite difference of the phase step between neighbouring points within
1 % or 0.2 ps.

Results
-------

``.ci/run`` on a clean clone of the committed design point on 2026-12-23, whose
``signoff run signoff/dpa.toml`` ran the bench on the schematic with the bias
reference of *Design review of the dpa block* (section Bias reference), gave:

=================  ==========  ==========  ==========  ==========  =======  =============
Corner             s21_avg dB  s21_min dB  s11_max dB  s22_max dB  mu_min   gd_ripple ps
=================  ==========  ==========  ==========  ==========  =======  =============
tt                 11.59       9.43        -16.38      -10.29      2.549    6.86
slow_hot           10.61       9.24        -17.44      -10.69      2.552    8.85
fast_cold          12.53       9.37        -14.70      -9.72       2.237    4.31
fast_hot           11.79       8.89        -15.32      -9.74       2.282    4.39
fast_hot_low       11.76       8.88        -15.32      -9.76       2.292    4.39
fastmos_slowhbt    10.53       8.66        -16.30      -10.50      2.696    7.00
slowdev_fastpas    10.98       8.32        -14.46      -10.12      2.403    4.46
slowmos_fasthbt    12.71       10.21       -16.28      -10.09      2.421    6.69
limit              7 min       5 min       -10 max     -8 max      1 min    25 max
=================  ==========  ==========  ==========  ==========  =======  =============

The cells' current now spreads less over the corners, so S21 does too (9.29 to
14.22 dB of mean S21 with the earlier reference, ``signoff run`` on 2026-12-22).
Over the 20 mismatch samples at tt, s21_avg ran from 11.18 to 11.84 dB and
s21_min from 9.12 to 9.63 dB. Every
binding row of the bench is met on the schematic at every corner and sample, and
so are the stretch rows s22 and gd_ripple. S21 is lowest at 2 GHz at every
corner, because \|Y21\| of the cell rises over the band (14.71 mS at 2 GHz and
19.43 mS at 12 GHz at tt, ``luzline size`` on 2026-12-23). S11 is highest at 2 GHz
too (the post script's notes in the same run).

The schematic's cells carry 2 % (tt) to 4 % (slow_hot) more current than the
cells extracted with wire resistance, because the bottom emitter resistor was
widened from 3 to 3.5 um to make up for the emitter wiring of the layout
(*Design review of the dpa block*, section Wire resistance, which names the
run). The figures above are therefore a little
above what the block will give once it is laid out and held to its extraction.

The gain budget n gm_eff Z0_out, with gm_eff the \|Y21\| of the cell from its
operating-point network, came to 11.69 dB at tt and 8.64 dB at slow_hot over the
band, against 11.92 and 9.29 dB on the bench. These figures come from one run,
on 2026-12-22, of the functions that tests/test_sp.py calls (``atl.budget`` on
``opcap.operating_point``, and the ``sp`` bench through ``measure.sp``). The
budget takes half of the current of each cell forward, where the 75 ohm back
termination sends about 0.6 of it (1.6 dB more). It also leaves out the losses
of the lines and the offset of their impedances from the design values, and the
bench reads 0.2 to 0.7 dB above it.

Attempts
--------

=======  =====================================  ===================================
Attempt  Design point                           Outcome
=======  =====================================  ===================================
1        the committed point: 8 cells of Nx=2,  every sp row met at the eight
         2.3 mA a cell at tt, 75 ohm back       corners and 20 samples (above)
         termination, taper 1.5
=======  =====================================  ===================================

Open items
----------

The rows are met on the schematic only. The block has no layout yet, so the
locked rows themselves stay on the pending list. The line sizing still takes the
loop capacitance as the 40 fF estimate, while the loop model gives each node
less, because the substrate branch stands in series with the oxide. At 7 GHz the
two loop ends on an inner input node come to about 31 fF and those on an output
node to 16 to 19 fF (Im(Y)/ω of the model's end branches, computed from
luzline/inductor.py on 2026-12-22). The schematic's lines therefore carry less
capacitance at each node than they were sized for, and their impedances lie
above the design values. The bench
feeds VCC from an ideal source, so the back termination's AC ground there does
not yet include the supply's bond wire.
