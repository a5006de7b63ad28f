The dpa block on the schematic
==============================

``luzline size`` renders the whole ``dpa`` block from the design point into
``build/spice/dpa.spice``, after it has sized the lines and drawn their loops.
Until the block is laid out, ``signoff run`` holds the locked rows of the block
to this schematic: the small-signal rows of the ``sp`` bench at the four corners,
the seven own corners and over 20 mismatch samples at tt, and the rows of the
``tone``, ``enable`` and ``stress`` benches at the same eleven corners.

Schematic
---------

=======  =========  ===================================================
Port     Direction  Description
=======  =========  ===================================================
RFIN     input      RF input, DC-blocked on chip
RFOUT    output     RF output, the collectors' DC enters through the
                    external bias tee
VCC      supply     2.5 V, rising from 0 V over 100 ns or longer, feeds
                    the bias block and is the AC ground of the back
                    termination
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

Tone bench
----------

The ``tone`` bench places the block in the same fixture with EN at 1.2 V and
drives RFIN at the specification's tone (6 GHz) from a 50 ohm source whose
available power steps from -20 dBm (the small-signal reference) to -10 dBm and
then up in 1 dB steps to +8 dBm. Each level is a transient of its own, 20 ns from
the operating point with a 4 ps step, and its last 4 ns go to
``tone_<level>.txt``. The deck stops after the first level whose gain lies
1.5 dB under the reference's, and ``tone_levels.txt`` records the planned levels,
which of them ran, the tone and the fixture's resistances.

``python3 -m luzline.measure tone`` takes the fundamental of each waveform over
the last 18 whole periods (3 ns) by the trapezoid rule, and the DC power as the
mean of v i of the VCC and EN sources over the same span.

==============  ============================================================
Figure          Definition
==============  ============================================================
gain_db         transducer gain of the reference level: power at the load
                over the source's available power
ip1db_dbm       available power at which the gain first lies 1 dB or more
                under the reference's, interpolated in dB between that level
                and the one before
op1db_dbm       ip1db_dbm plus the reference gain less 1 dB
pae_pct         (output power less the power into RFIN) over the DC power of
                the whole block, interpolated between the same two levels
pdc_mw          that DC power, interpolated the same way
==============  ============================================================

The script refuses a missing level file or column, levels that do not rise,
levels that ran other than two or more from the first, a waveform that does not
cover the last 4 ns up to the stop or whose times do not rise, a source whose
available power lies more than 1 % off its level, a block that draws no DC power,
a gain that has not fallen 1 dB by the last level that ran, and any line that
does not parse.

tests/test_tone.py holds it to the stand-in tests/cases/tone/cubic.spice, a
50 ohm input and a current of 0.1 v - 0.16 v³ out of RFOUT, whose 1 dB point and
PAE the test works out by bisection on the gain law gm + 3/4 g3 a² through the
fixture. On the deck run in ngspice the gain agrees within 0.05 dB, OP1dB within
0.1 dB and PAE within 5 % of the hand values. Further cases: a stronger cubic term
that compresses earlier, a linear amplifier that never compresses (refused), a
drop just on each side of 1 dB, the first crossing taken where the gain
recovers, and each refusal above. Runs of 30 ns in place of 20 ns moved OP1dB
by 0.05 dB, and a 2 ps step in place of 4 ps by 0.003 dB (the bench at tt, run on
copies of its deck with the longer run and the shorter step, 2026-12-23).

Enable bench
------------

The ``enable`` bench drives the block in the fixture with a -30 dBm tone at
6 GHz. Two operating points come first: EN at 1.2 V gives ion_ma, the supply
current of VCC, and EN at 0 V gives ioff_ua, the supply current at the settled
DC point with EN low. Then EN rises at 5 ns with the fixture's 1 ns edge, stays
high for 200 ns and falls, stays low for 1 us and rises again for 200 ns, in a
transient to 1.426 us with a 10 ps step (about 17 points a period of the tone)
over both pulses. The tone is gated off from the end of the first fall until
5 ns before the second rise. The run pauses 400 ns after the first fall, once
the turn-off is over, and just before the tone returns, and ngspice's step limit
is lifted in between. With the limit lifted from the first fall on, ngspice
stopped at tt with a timestep too small as the reference shut down, and a TMAX
of 2 ns over the whole run moved settle_ns by 3.5 ns on the RC stand-in below,
so neither is used.

``python3 -m luzline.measure enable`` finds the two pulses of EN at 50 % of the
highest EN level, refuses any other number, and for each rise takes the envelope
of the load voltage as the amplitude of the tone in each whole period after EN
rises (32 points a period). The final level is the mean envelope over the last
10 ns before that pulse's fall, the rise's settling time is the time from EN's
50 % crossing to the end of the last period that lies outside 0.5 dB of that
level, and settle_ns is the larger of settle_first_ns and settle_again_ns. Where the output never rises 0.5 dB above its level with EN low, the
whole 200 ns is printed with the note "not settled"; where it still leaves the
band in the last 10 ns, the figure is printed with that note. out_on_mv and
out_off_mv give the final level and the highest envelope before EN rises.

tests/test_enable.py holds the script to envelopes of known shape: an RC rise of
10 ns from below, which enters the band after ln(1/(1 - 10^(-0.5/20))) = 2.88
time constants, an overshoot from above (2.13 time constants), each within
0.2 ns, the same rise read from a later EN edge, a step just inside and just
outside the band (0.49 and 0.51 dB), an output still moving at the end, one that
never turns on, missing files and columns, a run that stops before EN falls and
a garbled line. The deck itself runs on tests/cases/enable/rc_gain.spice, whose
gain follows EN through a 10 ns RC.

The 10 ps step halves the bench's run time against the 5 ps step that it had
before. On copies of the decks of the clean-clone run of commit d7c76b2 at the ten
corners, run with both steps in ngspice on 2026-12-24, settle_ns read the same
at every corner, and out_on_mv read 2.0 to 2.2 % lower with 10 ps. The linear
interpolation between the simulator's points, from which the envelope takes its
32 points a period, accounts by hand for 0.9 % of that (a sine read through
linear interpolation keeps sinc² of the step times the tone frequency of its
amplitude: 0.988 at 10 ps and 0.997 at 5 ps); the rest was not traced. settle_ns
is taken against the final level of the same run, so a fraction that stays the
same over the run leaves it as it is, as the ten corners show.

Stress bench
------------

The ``stress`` bench flattens the block's netlist (the block, ``dpa_cell`` and
``dpa_bias`` as ``luzline size`` renders them) to every npn13G2 and
sg13_lv_nmos in it, and writes for each npn13G2 its VCE, its reverse VCB
(collector less base) and its reverse VEB (emitter less base), and for each
sg13_lv_nmos the magnitude of the voltage between each pair of its four
terminals. It takes the highest value of each over these states, in the fixture:

- the DC point with EN high and the DC point with EN low;
- the enable transient of the enable bench with its -30 dBm tone, through both
  edges and on for 600 ns after EN falls, twice the time that the off row allows,
  with a 20 ps step (about 8 points a period of the tone). The deck writes the
  supply current of this state and of the DC point with EN low, from which the
  post script takes the tail and off figures;
- the same edges without the tone, EN high for 1.5 us of a 5 us run with a
  0.2 ns step, over the slow tail after EN falls. With a 0.5 ns step ngspice
  stopped 5 ns after EN's fall at fast_hot_low for a timestep too small at the
  core's ``qa`` (``signoff run``, 2026-12-24); a copy of that run with a 0.2 ns
  step went through;
- a burst cut short, EN high for 38 ns of a 1.5 us run with a 0.2 ns step and no
  tone, so that EN falls while the cells turn on (the worst width of section EN
  sequences);
- EN high for 200 ns, low for 130 ns and high again for 200 ns, in a 1.5 us run
  with a 0.2 ns step and no tone (the worst gap of section EN sequences). A second
  pulse source in series with EN carries the second pulse in this state alone;
- the tone sweep of the tone bench, each level's highest values over its last
  4 ns.

``python3 -m luzline.measure stress`` takes tail_ns, the integral of the supply
current after EN's fall less the current at the DC point with EN low, divided by
the mean supply current over the last 10 ns before the fall, and off_ns, the last
time after the fall at which the supply current is at or above 1 % of that mean,
interpolated between the simulator's points. A run that ends with the current
still above 1 % is refused. It finds the 1 dB drive of the deck's own
tone sweep as the tone bench does, and takes each figure at
that drive as the highest over the levels below it and the value interpolated
between the two levels that bracket it. It prints vce_max_v, vcb_max_v,
veb_max_v and mos_vmax_v, each the highest over every device and state, with a
note naming the device and the state.

tests/test_turnoff.py holds the turn-off figures to exponential decays of 5, 50
and 200 ns (tail within 1 % of the time constant, off within 1 % of its ln 100
multiple), decays just on each side of 150 and 300 ns, a current that dips under
1 % and rises again (read at its last crossing), an EN-low current that is
subtracted, unequal steps, and missing or garbled files. On the cubic stand-in,
whose supply current follows EN, the deck gives the tail (0.125 ns) and off
(0.49 ns) of a current that falls linearly over the second half of EN's 1 ns edge,
worked out by hand.

The enable state ran for 1.5 us after EN fell, and before that for 1 us.
A probe of that transient at the ten corners, on copies of the decks of the
clean-clone run of commit d7c76b2 with the supply current read at set times
(ngspice, 2026-12-24), found the cells still drawing 3.76 mA 1 us after EN fell
at fastdev_slowpas, 22 uA 1.2 us after and 1.4 uA 1.5 us after; at the other
nine corners they drew under 11 uA 1 us after. The state now follows the turn-off
for 1.5 us. At tt and fast_hot, steps of 7, 10, 15 and 20 ps over the 1 us run
read the state's highest VCE, VCB, VEB and MOS voltage within 0.2 mV of each
other, and the run took 180, 135 to 139, 98 and 77 to 80 s. With 20 ps over 1.5 us,
``signoff run`` on 2026-12-24 read the state's four figures within 0.2 mV of
the clean-clone run of d7c76b2 at each of the ten corners. The tone of -30 dBm
swings the load by 33 to 44 mV (out_on_mv of the ``enable`` bench in the clean-clone
run of 58eaa03). Sampled at 8 points a period, a sine's crest reads at least
cos(pi/8), 92 % of its height, so the step can miss at most about 3 mV of that
swing, and the state's peaks lie at the EN edges and in the turn-off.

tests/test_block_stress.py checks that the highest device and state are picked
with unequal values in both orders and in each of the five states, that the tone state is
read at the 1 dB drive and keeps a higher peak under it, and that a device
missing from one state or missing a figure, a missing state file, two rows, an
unparsed line and a column that names no figure are refused. The deck runs on the
cubic stand-in, whose npn13G2 sits on fixed levels (VCE 1.1 V, VCB 1.4 V, VEB
0.3 V) and whose sg13_lv_nmos has its drain on RFOUT. The highest voltage across
that sg13_lv_nmos agrees within 2 % with VCC plus the crest of the load voltage
at the 1 dB drive, worked out by hand.

Results
-------

The tables below are those of ``signoff run signoff/dpa.toml`` in ``.ci/run`` on
a clean clone of commit 58eaa03 (2026-12-24, pinned to two cores), before the
turn-off of section Turn-off, the eleventh corner and the new states. That run
ran the four benches on the schematic at the ten corners, with the bias block of
*Design review of the dpa block* (section Bias reference), the middle-node hold
and the clamp of VB2 to VB1 (attempt 31 below):

=================  ==========  ==========  ==========  ==========  =======  =============
Corner             s21_avg dB  s21_min dB  s11_max dB  s22_max dB  mu_min   gd_ripple ps
=================  ==========  ==========  ==========  ==========  =======  =============
tt                 11.54       9.39        -16.41      -10.28      2.545    6.88
slow_hot           10.65       9.27        -17.46      -10.68      2.547    8.87
fast_cold          12.45       9.32        -14.73      -9.71       2.234    4.33
fast_hot           11.71       8.84        -15.36      -9.73       2.278    4.40
fast_hot_low       11.68       8.82        -15.36      -9.76       2.290    4.41
fastmos_slowhbt    10.57       8.69        -16.32      -10.50      2.696    7.02
slowdev_fastpas    10.94       8.29        -14.50      -10.12      2.400    4.48
slowmos_fasthbt    12.63       10.16       -16.31      -10.09      2.417    6.71
slow_cold          11.31       9.76        -17.30      -10.78      2.628    8.91
fastdev_slowpas    12.76       10.85       -17.69      -10.31      2.614    8.98
limit              7 min       5 min       -10 max     -8 max      1 min    25 max
=================  ==========  ==========  ==========  ==========  =======  =============

Over the 20 mismatch samples at tt, s21_avg ran from 11.35 to 11.91 dB and
s21_min from 9.27 to 9.69 dB. Every binding row of the bench is met on the
schematic at every corner and sample, and so are the stretch rows s22 and
gd_ripple. S21 is lowest at 2 GHz at every corner, because \|Y21\| of the cell
rises over the band, and S11 is highest at 2 GHz too (the post script's notes).

The same run gave these figures of the ``tone`` and ``enable`` benches. The
tone lies at 6 GHz, PAE and the DC power are those at the 1 dB point, and ion
and ioff are the supply currents of the ``enable`` bench's operating points.

=================  =======  ==========  =======  ======  ==========  =======  =======
Corner             Gain dB  OP1dB dBm   PAE %    Pdc mW  settle ns   ion mA   ioff uA
=================  =======  ==========  =======  ======  ==========  =======  =======
tt                 11.65    6.06        7.13     51.7    58.5        19.79    2.24
slow_hot           10.81    5.45        6.95     45.1    78.8        18.31    2.00
fast_cold          12.53    6.69        7.29     59.4    42.3        21.65    2.63
fast_hot           11.82    6.91        7.20     62.6    48.8        22.69    3.98
fast_hot_low       11.79    6.71        7.80     55.0    54.5        22.05    3.49
fastmos_slowhbt    10.71    6.08        7.22     50.1    61.0        20.40    2.63
slowdev_fastpas    11.00    6.51        6.98     57.8    48.0        21.15    2.57
slowmos_fasthbt    12.72    5.98        6.97     52.9    55.0        19.29    1.93
slow_cold          11.41    5.23        7.15     42.3    68.8        17.07    1.38
fastdev_slowpas    12.87    5.44        6.68     49.0    55.3        17.85    1.59
limit                       4 min       3 min            100 max     45 max   5 max
=================  =======  ==========  =======  ======  ==========  =======  =======

The ``stress`` bench of the same run gave the highest figures below, each with
the device and the state where it lies. The last column is the highest VCE of
any npn13G2 in the tone state alone, at the 1 dB drive, worked out with the
post script's functions from the files of the same run.

=================  =========  ==========================  =========  =========  ============  ==================
Corner             VCE V      at                          VCB V      VEB V      MOS V         VCE at 1 dB V
=================  =========  ==========================  =========  =========  ============  ==================
tt                 1.496      Q1 of ``xa1``, enable       1.357      0.049      0.539         1.480 (Q2, ``xa4``)
slow_hot           1.464      Q1 of ``xa1``, enable       1.221      0.010      0.568         1.394 (Q2, ``xa4``)
fast_cold          1.598      Q2 of ``xa4``, tone         1.517      0.144      0.509         1.598 (Q2, ``xa4``)
fast_hot           1.579      Q2 of ``xa4``, tone         1.458      0.010      0.515         1.579 (Q2, ``xa4``)
fast_hot_low       1.472      Q2 of ``xa4``, tone         1.332      0.010      0.500         1.472 (Q2, ``xa4``)
fastmos_slowhbt    1.469      Q2 of ``xa4``, tone         1.336      0.010      0.488         1.469 (Q2, ``xa4``)
slowdev_fastpas    1.572      Q1 of ``xa1``, enable       1.436      0.107      0.605         1.552 (Q2, ``xa4``)
slowmos_fasthbt    1.568      Q1 of ``xa1``, enable       1.428      0.125      0.593         1.512 (Q2, ``xa4``)
slow_cold          1.443      Q1 of ``xa1``, enable       1.342      0.152      0.572         1.400 (Q2, ``xa4``)
fastdev_slowpas    1.537      Q2 of ``xa4``, tone         1.535      0.149      0.489         1.537 (Q2, ``xa4``)
limit              1.6 max                                3.8 max    1.0 max    1.32 max
=================  =========  ==========================  =========  =========  ============  ==================

Every binding row is met on the schematic at every corner, and so are the
stretch rows ion and pae. The highest VCE lies either on Q1 of the first cell
of a line just before the cells conduct, at the corners of slow MOS and
-40 C, or on Q2 of the last cell at the 1 dB crest, at the fast corners of
2.625 V. The two trade against each other through the clamp's source-gate drop,
whose hv PMOS threshold moves with the MOS corner: a wider clamp device lowers
the first and raises the second (section Attempts at the structure). fast_cold
leaves 2 mV under the limit in the tone state. The burst of 20 ns stays within
5 mV of the enable state at every corner, because the reference keeps running
after EN falls and the cells turn on as in a full pulse.

The schematic's cells carry 2 % (tt) to 4 % (slow_hot) more current than the
cells extracted with wire resistance, because the bottom emitter resistor was
widened from 3 to 3.5 um to make up for the emitter wiring of the layout
(*Design review of the dpa block*, section Wire resistance, which names the
run). With the cells and bias extracted, VB2 and the middle nodes lie lower and
the cells turn on later, so vce fails in the tone state at fast_cold and
fast_hot, and settle fails at slow_hot.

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

The bias reference before attempt 31 missed settle (141.8 to 201 ns) and vce
(1.651 to 1.862 V, Q1 at EN rise) on the schematic. The attempts below tried to speed the turn-on and to keep every
npn13G2 under 1.6 V over the EN edges. Attempts 2 to 11 ran on 2026-12-23 as
probe decks of the block's schematic in the application fixture (tt and
slow_hot for the turn-on, the corners named for the stress), with ngspice on
copies of the design point. Attempt 12 is ``signoff run signoff/dpa.toml`` on a
copy of the working tree with that design point, on 2026-12-23. Attempts 13 to
18 ran ``signoff sim signoff/dpa.toml cell_stress bias stress enable
--schematic`` at the corners named, on copies, on 2026-12-23, and attempts 19 to
22 ran ``signoff run signoff/dpa.toml --only drc,lvs,pex`` and then ``signoff
sim signoff/dpa.toml bias cell_stress`` on copies, the same day. "Cells on"
is the time from EN until the cells' current reaches 94 % of its final value;
Q1 and Q2 are the highest VCE of the block's cells over the EN edges.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Attempt
     - Change from the bias reference of then
     - Outcome
   * - 2
     - level shift ``nls`` 2 um or 4 um wide at 0.5 um
     - settle 112 and 138 ns, and 108 and 132 ns (tt, slow_hot)
   * - 3
     - VB1 replica and its source doubled
     - cells on at 101 and 124 ns
   * - 4
     - VB2 delay MIM 5 um
     - cells on at 81 and 99 ns, Q1 1.95 to 1.99 V
   * - 5
     - input line bypasses 40 um in place of 60 um
     - cells on at 96 and 117 ns
   * - 6
     - attempts 3 and 5 together
     - cells on at 69 and 86 ns, Q1 1.79 to 1.85 V
   * - 7
     - as 6, with a 30 um delay resistor and ``pm2`` 0.5 um long
     - cells on at 49 and 76 ns, Q1 1.65 to 1.76 V, ``qb`` 1.76 V
   * - 8
     - as 7, with VB2's source behind a second switch that VB1 turns on, in
       place of the delay network
     - Q1 1.47 V, but Q2 1.76 to 1.85 V (VB2 late)
   * - 9
     - as 8, with a bypass of 2.6, 5.2 or 10.4 kohm across the VB1-driven switch
     - Q1 1.69, 1.59 and 1.53 V; Q2 1.51, 1.52 and 1.64 V
   * - 10
     - as 9 with a bypass of 25 um of rppd (about 6.5 kohm)
     - Q1 1.566 V, Q2 1.548 V, ``qb`` 1.653 V
   * - 11
     - as 10 with a MIM of 15, 25 or 35 um from ``qb``'s collector to VSS
     - ``qb`` at most 0.93 V; Q2 1.549, 1.564 and 1.572 V (fast_hot)
   * - 12
     - as 11 with the 25 um MIM, ``nls`` 2 um wide at 0.5 um, the replica's
       emitter resistor 1.17 um wide and ``mk`` 16 um
     - every row of the block met on the schematic at the eight corners:
       settle 33.5 (fast_cold) to 67.3 ns (slow_hot), vce 1.455 to 1.569 V
       (slowmos_fasthbt), op1db 5.77 to 7.10 dBm, ioff 1.64 to 3.35 uA, s11
       -12.57 dB at worst. But cell_vce missed with 1.640 V (Q2 at EN rise,
       fast_hot) and bias_icells with 22.83 mA (fast_hot), both on the
       extracted cells and both met by the reference of then, so it was not
       committed
   * - 13
     - as 12 with the input line bypasses back at 60 um
     - ``cell_stress`` 1.597 V (Q2, fast_hot); block Q1 1.597 V
       (slowmos_fasthbt), 1.581 V (fast_hot); settle 76.3 ns (slow_hot)
   * - 14
     - as 13 with the bypass of the VB1-driven switch 20 um long
     - ``cell_stress`` 1.554 V (fast_hot); block Q1 1.623 V
       (slowmos_fasthbt), 1.604 V (fast_hot)
   * - 15
     - as 12 with the clamp's divider raised, 17 over 5 segments
     - ``cell_stress`` 1.613 V (Q2, fast_hot) and 1.623 V (Q1,
       slowmos_fasthbt); block Q1 1.610 V (fast_hot)
   * - 16
     - as 12 with the clamp's divider at 16 over 5 segments
     - ``cell_stress`` 1.593 V (fast_hot) and 1.628 V (slowmos_fasthbt);
       block Q1 1.629 V (fast_hot)
   * - 17
     - as 12 with the clamp divider's bottom of rppd (12 segments of 98 um), so
       that the clamp's level rises with temperature
     - ``cell_stress`` 1.585 V (Q2, fast_hot), 1.563 V (slowmos_fasthbt); block
       Q1 1.637 V (fast_hot)
   * - 18
     - as 17 with segments of 90 um
     - ``cell_stress`` 1.613 V (fast_hot); block Q1 1.610 V (fast_hot)
   * - 19
     - as 12, the layout of ``dpa_bias`` with a 3 um wide replica emitter net
     - cells' current on the extracted cells 14.88 mA at tt (19.58 mA with
       the thin nets of attempt 12, 18.78 mA on the schematic), Q2 1.638 V
       (fast_hot)
   * - 20
     - as 19 with VB1 wide too
     - 15.37 (slow_hot) to 18.84 mA (fast_hot), 16.42 mA at tt; Q2 1.641 V
   * - 21
     - as 20 with VSS wide too
     - 14.95 mA at tt
   * - 22
     - as 21 with VCC wide too
     - 15.31 mA at tt

Attempts 13 to 18 show the limit of the arrangement. At fast_hot, while Q1 is
off, its collector floats about 0.13 V under VB2, so Q1 takes VB2 less 0.13 V;
once Q1 conducts, Q2 takes VCC less VB2 plus about 0.7 V. At 2.625 V both stay
under 1.6 V only if VB2 lies between about 1.72 and 1.73 V when Q1 starts to
conduct (probe of attempt 16 at fast_hot, block schematic, 2026-12-23). The
``cell_stress`` fixture has no DC block on the input lines, so with the 40 um
bypasses of attempt 12 VB1 carries about 4.8 pF there against about 14 pF in the
block (by hand), and a VB2 timing that holds one misses the other. The next step is a change of structure, not of sizes: a
defined current through Q2 while Q1 is off, so that its collector no longer
floats up to VB2, or a VB2 level before the cells conduct that does not depend
on the speed of VB1.

Attempts 19 to 22 found why the extracted cells' current moves with the bias
block's wiring. In the extraction of attempt 22, the sources of the 24 fingers
of ``pm1`` sit 42 to 46 mV under the source of the diode ``pd`` (an ngspice
operating point of the extracted ``dpa_bias`` with the schematic's cells at tt),
because their current runs along the source bar of the device and up one
column. The replica then carries 0.84 mA where the schematic carries 1.01 mA.

Window of the middle node
~~~~~~~~~~~~~~~~~~~~~~~~~

Q1's VCE is the middle node less Q1's emitter, and Q2's VCE is Q2's collector
(VCC plus the output swing) less the middle node. The window for the middle
node was worked out at three points. The bounds are fixed by the limits and the
swing. The design's figures come from operating points of the block's schematic
at the ten corners with EN low and EN high and from probe decks of the same
schematic in the application fixture without the tone (EN high from 5 to 205 ns,
0.1 ns step), ngspice, 2026-12-23, on the design point of attempt 31 below.

=====================  ===========================================  ============================
Point                  Bounds on the middle node                    Design
=====================  ===========================================  ============================
first microampere      under 1.6 V for Q1, over VCC less 1.6 V for  held near VM, 1.053 V
(emitter drop about    Q2 (1.025 V at 2.625 V, 0.775 V at           (fastmos_slowhbt) to 1.430 V
0 V)                   2.375 V)                                     (slowdev_fastpas) with EN
                                                                    low, and at most 1.570 V
                                                                    as VB2 rises
                                                                    (slowdev_fastpas, 43.4 ns
                                                                    after EN rises)
quiescent point        under 1.6 V plus the emitter drop for Q1,    1.326 V (fastmos_slowhbt) to
(emitter drop 0.25 to  over VCC less 1.6 V for Q2                   1.552 V (slowmos_fasthbt),
0.27 V)                                                             so Q1 1.06 to 1.30 V and Q2
                                                                    1.05 to 1.12 V
1 dB crest             over VCC plus the swing less 1.6 V for Q2,   see the stress bench's tone
                       about 1.55 V at 2.625 V with the 0.52 V      state in the results above
                       swing of the last output node
=====================  ===========================================  ============================

Before the cells conduct, the middle node is held by the hold resistor to VM
(*Design review of the dpa block*, section Bias reference). Without it, the node
is held only by leakage and follows VB2 less a leakage VBE (0.17 V at 85 C, 0.48 V
at -40 C), and VB1 raises it by a further 0.15 V through Q1's collector-base
capacitance, so no VB2 fixed apart from the cells' current fits both the first
microampere and the quiescent point. With the resistor, the middle node lies one
VBE at a few microamperes under VB2 once VB2 rises past VM, and VB2 follows VB1
at one source-gate drop, so VB2 rises with the cells' current.

The VB2 net carries the eight cells' split bypasses, 0.387 pF (``base2_top``)
and 0.097 pF (``base2_bottom``) each, 3.87 pF in all (ngspice AC of the kit's
cap_cmim at 1 MHz, tt, 2026-12-23), beside the bases of Q2 and the bias block's
own devices.

The table gives both EN edges at the design's worst corner for VCE
(slowdev_fastpas), from the probe deck above run to 3 us. The middle node and
the VCEs are those of ``xa1``, the first cell of line A, and the supply current
is that of the whole block.

========  ======  ======  ======  ===========  ===========  ===========  ==============
Time ns   EN      VB1 V   VB2 V   Middle V     Q1 VCE V     Q2 VCE V     Supply mA
========  ======  ======  ======  ===========  ===========  ===========  ==============
0         low     0.000   1.700   1.430        1.430        1.195        0.00
30.0      high    0.135   1.495   1.434        1.434        1.191        1.31
43.4      high    0.766   2.327   1.570        1.570        1.055        1.94
51.4      high    1.065   2.448   1.526        1.392        0.938        10.63
100.0     high    1.227   2.486   1.530        1.258        1.085        22.13
206.0     high    1.212   2.480   1.527        1.266        1.087        21.21
599.9     low     1.130   2.447   1.512        1.315        1.120        15.81
795.1     low     0.759   2.082   1.324        1.323        1.301        0.03
2990.0    low     0.056   1.828   1.429        1.429        1.196        0.00
========  ======  ======  ======  ===========  ===========  ===========  ==============

At 30 ns the reference runs and the clamp has pulled VB2 from its EN-low level
down towards VB1, while the middle node stays at VM. VB1 and VB2 then rise
together, Q1's VCE peaks at 1.570 V just before the cells conduct, and the block
reaches half its current at 51.4 ns. The EN-low rows of the table come from the
bias block before the turn-off of section Turn-off, in which the reference kept
the cells on for about 300 ns after EN fell.

Attempts at the structure
~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below changed the structure of ``dpa_bias`` so that VB2 follows the
cells' current. Attempts 23 to 30 removed the VB2 delay, its switch and the
clamp, and added a replica cascode on VB1 and VB2 whose middle node a five-transistor
amplifier (hv NMOS pair, hv PMOS mirror, tail copied from the reference) holds
on a target above the replica's emitter, with VB2 as the amplifier's output. A
fast inverse of EN opened a switch in VB1's source and discharged VB1 through
10 kohm of rppd, so that the cells' current decays in VBE while the reference
still runs, and the level shift was 2 um at 0.5 um. Unless said otherwise, the
figures come from probe decks of the block's schematic in the application
fixture at the ten corners of signoff/dpa.toml, without the tone (EN high from
5 to 205 ns of a 3 us run, 0.1 ns step, ngspice, 2026-12-23); Q1 and Q2 are the
highest VCE of any cell over both edges.

.. list-table::
   :header-rows: 1
   :widths: 6 44 50

   * - Attempt
     - Change
     - Outcome
   * - 23
     - replica of one emitter each with 1.3 kohm of emitter rppd; target 0.58 of
       VCC above the replica's emitter; tail 84 uA, pair 8 um
     - VB1 up at 80 ns at fast_hot (about 160 ns before). Q1 1.75 V at fast_hot:
       the tail's turn-on pulled the replica's middle node 0.17 V down through
       the pair's gate, and the amplifier raised VB2 while the cells carried
       nothing
   * - 24
     - replica as a whole cell (two emitters, the cell's emitter resistors),
       pair 1 um
     - Q1 1.60 to 1.68 V at fast_hot; Q2 1.74 V at slow_hot, because a tail of
       84 uA cannot source the cells' 69 uA of base current there
   * - 25
     - target from a copy of the reference current over rppd (1.44 V), tail
       500 uA
     - Q2 1.84 V at fast_hot 0.7 us after EN falls: the target fades with the
       reference while the amplifier still draws VB2 down
   * - 26
     - as 25, with the amplifier's tail cut by ENB well before the reference
       fades
     - clean turn-off, but the reference current overshoots at start, so the
       target lies 0.3 V high for about 50 ns (1.56 V against 1.26 V at
       fast_cold) and Q1 reaches 1.59 to 1.61 V
   * - 27
     - target 0.556 of VCC above the replica's emitter, tail 500 uA
     - worst VCE 1.582 V (Q2, fast_hot, 50.6 ns). ``signoff sim signoff/dpa.toml
       stress tone enable --schematic`` at the eight corners of then: settle
       63.8 (fast_cold) to 117.5 ns (slow_hot), but OP1dB 3.04 dBm at slow_hot.
       A pair of 1 um cannot carry the tail at ss and 85 C, so VB2 stays at
       1.65 V and the middle node at 0.82 V
   * - 28
     - as 27 with a pair of 4 um, and the source of the PMOS diode behind a
       device that drops as much as VB1's switch
     - gain and compression within 0.1 dB of the design of then at tt and
       slow_hot; Q1 1.669 V at fast_hot at EN rise, at most 1.55 V elsewhere.
       ``signoff run`` of this point missed bias_vb2_on (1.979 V) and
       bias_icells (14.55 mA) at slow_hot on the extracted cells
   * - 29
     - as 28 with the hold's lower leg ending in an npn13G2 diode, so that VB2
       with EN low falls with temperature (1.467 V at fast_hot, 1.560 V at
       fast_cold, 1.357 V at fast_hot_low)
     - Q1 at fast_hot 1.626 V with a pair of 4 um, 1.612 V with 3 um and 1.571 V
       with 2 um, but the smaller pairs lose the regulation at slow_hot (middle
       node 1.07 V with 2 um). A pair of 16 um holds the middle node at 1.32 V
       at slow_hot and gives 1.634 V at fast_hot, and its operating point with
       EN low did not converge at fastdev_slowpas
   * - 30
     - as 29 with the pair of 16 um and an hv NMOS of 2 um whose gate is on the
       replica's middle node and whose source and drain are on EN, so that EN's
       rise returns the charge that the pair draws as its tail turns on
     - at most 1.565 V (Q1, fast_hot) at the ten corners on one EN pulse, and
       1.600 V and 1.580 V with 1.5 and 3 um in its place. But EN raised again
       1.5 us after it fell gave Q2 1.766 (slow_cold) to 2.048 V (fast_hot),
       because the amplifier still runs when EN rises again and the returned
       charge then pulls VB2 down, and the burst of 20 ns put the replica's Q2
       at 1.660 to 1.699 V at three of the four corners of 2.625 V and -40 C
       (the review's decks on copies, 2026-12-23)

   * - 31
     - no replica and no amplifier: a hold resistor of about 40 kohm from each
       cell's middle node to VM, VM from a PMOS follower on a tap of the clamp
       divider, VB2 held within one source-gate drop above VB1 by a PMOS whose
       gate is VB1, from the rise of the reference supply until ENB has risen
       after EN fell, ``vb2_delay`` removed, ``nls`` 2 um at 0.5 um,
       ``pull_up_cap`` 15 um, ``pm1`` and ``qr1`` doubled, ``pm2`` 100 um, and
       a MIM of 25 um on ``qb``'s collector
     - built, with the figures in section Results. Before the MIM on ``qb`` and
       with ``pm2`` at 60 um, a clamp device of 16, 20, 30 and 40 um at 1 um
       (four fingers, eight for 40 um) gave Q1 1.632, 1.599, 1.535 and 1.533 V
       at EN rise at slowdev_fastpas and VB2 on 2.171, 2.165, 2.149 and
       2.135 V at fastmos_slowhbt (operating point of the block's schematic);
       ``pm2`` at 90 um with 40 um brought VB2 on back to 2.185 V at 1.570 V.
       On the extracted cells the ``bias`` bench reads VB2 on about 70 mV lower
       (2.112 V against 2.185 V), so the clamp device is 50 um and ``pm2``
       100 um, the widest pair that holds bias_vb2_on

   * - 32
     - a fast ENB from 136 kohm, ``pm1`` cut at its source and the replica's
       collector or base opened at EN's fall, VB1 discharged through 40 or
       80 kohm
     - tail 25 to 89 ns and off 154 to 307 ns at nine corners, but a source
       switch lowered ``pm1``'s gate drive (17.1 mA at tt against 19.9 mA), a
       collector switch saturated the replica (31 mA), two corners did not
       converge, and the choke's slope reached 0.98 mA/ns
   * - 33
     - ``pref``'s gate on a node of its own that EN high holds at 0.47 of VCC,
       so that the old turn-off starts at once
     - off 157 to 343 ns and bias ramp 58 to 189 ns over the corners, and the
       cells carried 0.05 to 1.4 mA with EN high at four corners, where the
       divider starved the reference
   * - 34
     - ``pm1``'s current dumped to VSS, the replica switched in its emitter or
       base, VB2's source cut and the clamp to VB1 released at EN's fall
     - Q2 1.68 to 1.93 V at 2.625 V late in the turn-off, because VB2 fell
       with VB1 while Q1 still conducted, or with the clamp released fell to the
       VCC-derived clamp (1.7 V at 85 C); the replica's base charge drew VB1 down
       50 mV in 2 ns (59 mV at the load)
   * - 35
     - ``qk`` on VB1 holding ENB low until the cells are off
     - with its collector on ENB, which NLS holds at 0.1 V, ``qk`` saturated and
       drew 60 uA from VB1, 7 % of the cells' current; its base now reaches VB1
       only after EN falls
   * - 36
     - ``pm1`` and the replica on ``vq`` behind one switch, VB2's bypass on until
       ENB rises
     - tail 35 to 62 ns, off 122 to 199 ns, slope at most 0.35 mA/ns, and VCE
       as before the change on one pulse, but 1.639 V after a pulse of 35 ns at
       slowmos_fasthbt, because VB2's bypass pushed VB2 to 2.37 V while the cells
       were still off
   * - 37
     - as 36 with the clamp held until ENB rises, with and without an extra VBE
       in the clamp after EN's fall
     - Q1 1.62 to 1.74 V or Q2 1.83 to 1.93 V at 2.625 V: the clamp's drop at
       the bypass current cannot serve both ends of the turn-off
   * - 38
     - as 36 with ``qk2``, which holds the clamp while VB1 is low, at one emitter
       and 5.2 kohm, then four emitters and 520 ohm
     - with one emitter ``qk2`` conducted half-way at VB1 of 0.74 V and gave
       1.657 V after a pulse of 40 ns; with four, at most 1.591 V over pulses of
       4 to 60 ns, but bias ramp 97.5 ns at slowdev_fastpas
   * - 39
     - as 38 with ENB's pull-up of 48 or 60 kohm, the clamp device split so
       that 10 or 20 um stay after EN's fall, or the clamp's own enable removed
     - bias ramp up to 124 ns, but 1.62 to 1.65 V after pulses of 36 to 38 ns,
       1.61 to 1.63 V on Q1 with the split clamp, and 1.92 V with no enable
   * - 40
     - as 38 with ``qk`` undegenerated, so that ENB rises at a lower VB1,
       cascodes on VM for both senses, ``vq`` pulled down with VB1, and
       ``nkb`` of 2 um length
     - built, with the figures in sections Turn-off and EN sequences. Without
       the cascodes both senses stood the whole supply with EN low (2.63 V);
       with the cascodes on a tap of the clamp divider ngspice stopped at the
       fall at fastmos_slowhbt_high, without ``nvq`` the ``bias`` bench's
       operating point did not converge at eight corners, and with ``nkb`` of
       0.45 um a gap run stopped for a timestep too small at EN's fall

The review of attempt 28 (*Design review of the dpa block*, section Review of
the replica cascode) found four more cases that put a device over its limit:
EN raised again 0.7 to 5 us after it fell, a VCC ramp of 100 ns or less with EN
high, the replica's own Q2 at EN rise at 2.625 V, and the target divider lagging
VCC. Attempts 23 to 30 shared two problems: the charge that the amplifier's
input draws from the replica's middle node as its tail turns on, which the real
cells do not see, and a middle node with EN low that is defined only by leakage.
Attempt 31 takes the second away in the cells themselves. With the middle node
held to VM, VB2 may run ahead of the cells' current by some hundred millivolts,
so a clamp to VB1 is enough where a replica was needed before, and the delay
before VB1 moves could be cut without putting Q1 over its limit.

Turn-off
~~~~~~~~

The turn-off starts at EN's fall. A fast inverse of EN (``enf``, an hv NMOS with
100 kohm of rppd) drives two CMOS inverters (``enh`` at the level of EN,
``enl`` its inverse), and ``enh`` opens the switch ``nb1`` that joins VB1 to
``vq``, the node of ``pm1`` and the VB1 replica. VB1 then keeps its charge on the
bypasses of the bias block and of the input lines and falls by its discharge
through ``rdis`` (80 um of rppd, switched by ``enl``), ``rpd1`` and the cells'
bases, a few mV/ns, so the cells' current falls in VBE from the first nanosecond.
``pm1`` and the replica run on, so the bias block's own current drops only by
``pm2``'s share, whose switch ``psw`` opens on ``enl``. The sense ``qk``, an
npn13G2 whose base reaches VB1 through ``nkb`` only once EN has fallen, holds
ENB low until VB1 has fallen to a few percent of the cells' current; ENB then
rises through 40 kohm of rppd, ``pref`` shuts the reference, ``psb`` cuts
``pm2``'s bypass, and ``nvb`` and ``nvq`` pull VB1 and ``vq`` to VSS. The second
sense ``qk2`` (four emitters, so that it trips at a lower VB1) releases the clamp
of VB2 to VB1 through ``ntr`` while VB1 is high and holds it once VB1 is low, so
that VB2 rests on ``pm2``'s bypass and the clamp to the VCC-derived level while the
cells still carry current, and follows VB1 when EN falls before the cells have
turned on. Both senses keep their collectors behind hv cascodes on VM, because
VCC across them with EN low would pass the VCE limit.

The figures below come from probe decks of the block's schematic in the
application fixture without the tone (EN high from 5 to 205 ns, 0.2 ns step,
ngspice, 2026-12-24), with the supply current split into the choke's current,
which is the cells', and the rest, which is the bias block's.

====================  =======  =======  ===========  ===========  ==========  ==========
Corner                tail ns  off ns   bias ramp    cells 10 %   cells 1 %   steepest
                                        ns           ns           ns          mA/ns
====================  =======  =======  ===========  ===========  ==========  ==========
tt                    64.3     194.0    192.0        121.2        168.6       0.243
slow_hot              66.1     214.7    209.5        128.5        192.5       0.252
fast_cold             53.2     155.7    153.2        100.1        130.7       0.285
fast_hot              59.5     188.8    186.2        113.2        160.4       0.308
fast_hot_low          61.1     191.9    189.5        114.9        163.9       0.288
fastmos_slowhbt       56.1     190.7    187.9        107.9        161.3       0.329
slowdev_fastpas       49.5     143.1    142.9        92.7         122.7       0.314
slowmos_fasthbt       66.5     183.3    180.7        122.1        159.9       0.207
slow_cold             72.5     203.7    200.6        133.5        178.5       0.179
fastdev_slowpas       74.8     216.7    213.3        141.1        185.9       0.175
fastmos_slowhbt_high  64.0     221.2    215.4        125.6        186.4       0.278
====================  =======  =======  ===========  ===========  ==========  ==========

The bias ramp is the bias block's current from 90 % to 10 % of its step, read at
the last crossings. The steepest slope of the cells' current, 0.33 mA/ns, kicks
the 100 nH choke by 33 mV. The decade from 10 % to 1 % lasts 30 to 65 ns, and the
one from 1 % to 0.1 % 11 to 37 ns, where ENB's rise ends it. 1.79 us after EN
falls, VB1 is under 1 mV, VM within 1 mV of its EN-low level and the supply
current under 10 uA at every corner, while VB2 still relaxes through the hold
divider: 300 ns after the fall it lies at 1.53 (fast_hot_low) to 2.00 V
(slowmos_fasthbt), 1 us after it at 1.40 to 1.87 V, against 1.39 to 1.82 V
1.79 us after it.

EN sequences
~~~~~~~~~~~~

Probe decks of the same schematic without the tone (0.2 ns step, ngspice,
2026-12-24) ran single EN pulses of 4, 6, 8, 12, 20, 28 to 42 ns in 2 ns steps
and 50 ns at the eleven corners, and pairs of a 200 ns pulse, a gap of 50 to
500 ns and a second 200 ns pulse at the six corners of least margin. The worst
width is 38 ns (1.592 V on Q2 of ``xa4`` at fastdev_slowpas, 1.578 V at
slowdev_fastpas with 32 ns, 1.575 V at slowmos_fasthbt with 36 ns): EN falls while
the cells turn on. Before ``nth`` closed the clamp on EN's rise, the worst gap was 130 ns after a
200 ns pulse, 1.613 V on Q1 at slowmos_fasthbt (1.600 V at slowdev_fastpas with
100 ns): EN rose again as ENB rose, ``rl`` recovered through ``rrl`` only after
tens of nanoseconds, and VB2 ran ahead of VB1 to 2.55 V (finding M1 of *Design
review of the dpa block*). With ``nth``, gaps of 100 to 160 ns after a 200 ns
pulse give the VCE of a rise from the off state at slowdev_fastpas (1.570 V) and
slowmos_fasthbt (1.566 V), and pulses of 30 to 38 ns at most 1.595 V. The ``stress`` bench holds both cases at every corner. The
sweep command ``make sequences`` (``python3 -m luzline.sequence``) runs the
grids that the plan names at every corner. Its full run on the committed design
was stopped for time after 26 of its runs, so its tables are not reproduced here.

Open items
----------

Every binding row is met on the schematic only. With the cells and bias
extracted, vce fails in the tone state at fast_cold and fast_hot and on EN
raised again 1 us after a pulse of 300 ns at fastmos_slowhbt_high, and settle
fails at slow_hot. The block has no layout yet, so
the locked rows themselves stay on the pending list, and settle and vce are held
to the schematic like the other rows. The planted fault of an undersized enable
switch (tests/faults/slow_enable.patch) is a fault of signoff/dpa.toml that
settle on the schematic must catch. The margins of vce are small: 2 mV at
fast_cold in the tone state and 28 mV at slowdev_fastpas at EN rise.

The ``enable`` bench holds EN high for 200 ns, so a turn-on slower than that is
printed as the whole 200 ns with a note and not measured. The ``stress`` bench
follows the turn-off with the tone for 600 ns and without it to 5 us, and holds
the worst width and gap of section EN sequences. EN raised again 130 ns after a
200 ns pulse, the state's gap from before ``nth``, is kept as the bench's worst
gap. VB2 relaxes from 1.5 to 2.0 V to its hold through the
300 kohm divider for microseconds after the turn-off, so it is not switched to
its hold level within the turn-off. The enable bench's gap of 1 us has not been
chosen from a sweep of the settling after a gap: the sweep was stopped for time.

The line sizing still takes the
loop capacitance as the 40 fF estimate, while the loop model gives each node
less, because the substrate branch stands in series with the oxide. At 7 GHz the
two loop ends on an inner input node come to about 31 fF and those on an output
node to 16 to 19 fF (Im(Y)/ω of the model's end branches, computed from
luzline/inductor.py on 2026-12-22). The schematic's lines therefore carry less
capacitance at each node than they were sized for, and their impedances lie
above the design values. The bench
feeds VCC from an ideal source, so the back termination's AC ground there does
not yet include the supply's bond wire.
