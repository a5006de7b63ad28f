Design review of the dpa block
==============================

This table carries every finding of the plan's design review (R1 to R8), the
cases of the second review of the plan (C1 to C4), the findings on the wake-up
(F1 to F3), the review of the bias reference (D1 to D7), the review of the
replica cascode that was tried for VB2 (H1 to H7) and the review of the changed
bias block (K1 to K9) into the project. Each row gives
the failing case in brief, its severity, the fix built or the reason for none, and
the bench, row or test that covers it. A finding whose cover belongs to a part that
is not built yet says so.

The figures below come from ``signoff run signoff/dpa.toml`` on the netlists of
``dpa_cell`` and ``dpa_bias`` extracted with wire resistance, at the four locked
corners and the six own corners ``fast_hot_low``, ``fastmos_slowhbt``,
``slowdev_fastpas``, ``slowmos_fasthbt``, ``slow_cold`` and ``fastdev_slowpas``,
run on 2026-12-23 from the committed design point. Each is the worst over those
ten.

==========================  ============  ========================================
Row                         Limit         Worst of the ten corners
==========================  ============  ========================================
cell_vce                    1.595 V max   1.552 V (slowdev_fastpas)
cell_vcb                    3.8 V max     1.457 V (fastdev_slowpas)
cell_veb                    1.0 V max     0.158 V (slow_cold)
bias_mos                    1.32 V max    0.621 V (slowdev_fastpas)
bias_ioff                   5 uA max      3.98 uA (fast_hot)
bias_ramp                   101 ns min    146 ns (slowdev_fastpas)
bias_vb1_off                0.1 V max     0.17 mV (fast_hot)
bias_vb2_off                1.35 V min    1.374 V (fastmos_slowhbt)
bias_vb1_on                 0.9 to 1.4 V  1.132 V (slow_hot) to 1.240 V
                                          (slowdev_fastpas)
bias_vb2_on                 2.1 to 2.6 V  2.110 V (fastmos_slowhbt) to 2.422 V
                                          (slowdev_fastpas)
bias_icells                 15.5 to 22    16.10 mA (slow_cold) to 21.90 mA
                            mA            (fast_hot)
bias_order (printed)        0 ns          -4 ns (fast_hot) to -2 ns (fast_cold)
==========================  ============  ========================================

Findings of the plan's review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 8 34 30

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With EN low and VB2 pulled to ground, Q2 and the replicas stand the whole
       supply.
     - serious
     - VB2 rests on the hold divider (740 um of rhigh in 13 segments, about
       2.0 Mohm) and VB1 falls to VSS through ``vb1_pull_down``.
     - The DC point with EN low in the ``bias`` bench (rows cell_vce, cell_vcb,
       cell_veb) and its rows bias_vb1_off, bias_vb2_off and bias_ioff on the
       extracted cells, and the DC point with EN low of the block's ``stress``
       bench (rows vce, vcb and veb on the schematic) at the four corners and
       the four own corners.
   * - R2
     - At the compression drive VCE(Q2) exceeds 1.6 V.
     - serious
     - With the cells on, VB2 sits one source-gate drop of the clamp ``pt``
       above VB1, under the VCC-derived level of the clamp ``vb2_clamp`` over
       ``clamp_follower``. Q1's emitter drops 0.25 to 0.27 V across
       ``emitter_top`` and ``emitter_bottom``, bypassed by
       ``emitter_bypass``.
     - The block's ``stress`` bench, which takes the highest VCE of every
       npn13G2 over the tone sweep up to the 1 dB drive that the ``tone`` bench
       finds, on the schematic at the four corners and the six own corners
       (row vce). The tone state gives 1.598 V at fast_cold, 2 mV under the
       row (*The dpa block on the schematic*, section Results).
   * - R3
     - Enable edges overstress Q2: VB2 rising after VB1, and an abrupt
       turn-off kicking the choke.
     - serious
     - Revised by C1 and F1 below. VB2 follows VB1 on the rising edge, and the
       middle-node hold keeps Q1 and Q2 inside their window while the cells
       carry microamperes. The reference current ramps down through
       ``pull_up_cap`` on ENB.
     - The ``bias`` bench takes the cells' maxima over both EN edges with the
       fixture's bias tee. bias_ramp holds the turn-off ramp. bias_order is printed only.
       The block's ``stress`` bench takes both edges, the slow tail and a burst
       of 20 ns in the application fixture, with the input lines and the DC
       block, at the four corners and the six own corners (row vce, met with
       at most 1.572 V on the edges, at slowdev_fastpas).
   * - R4
     - A series base capacitor and the internal emitter resistance make the
       gain budget about 6 dB optimistic.
     - serious
     - Q1's base is on IN with no series capacitor, fed at DC through
       ``base1_feed``.
     - ``luzline size`` prints the budget n gm_eff Z0_out at tt, with gm_eff
       the cell's \|Y21\| from its operating-point network.
       tests/test_sp.py holds the mean S21 of the ``sp`` bench on the
       schematic to that budget at tt and slow_hot, within -0.5 to +1.5 dB,
       because the 75 ohm back termination sends about 0.6 of the current
       forward where the budget takes 0.5. tests/test_opcap.py holds gm_eff
       to \|Y21\| of the cell in ngspice AC within 2 %. One run of the same
       functions on 2026-12-22 gave a budget of 11.69 dB against 11.92 dB on
       the bench at tt and 8.64 dB against 9.29 dB at slow_hot (*The dpa
       block on the schematic*, section Results).
   * - R5
     - Cin summed from operating-point capacitances is twice the AC value.
     - serious
     - luzline/opcap.py builds the cell's small-signal network from the
       operating point of every device and takes Cin = Im(Y11)/w and
       Cout = Im(Y22)/w. The plain sums are printed beside them (22.47 fF
       against 13.47 fF for Cin at tt, ``luzline size``, 2026-12-22).
     - tests/test_opcap.py, which holds Cin and Cout to ngspice AC of the
       biased cell at 2, 7 and 12 GHz within 10 % at tt, and
       tests/test_atl.py, which holds the tool's node capacitance, Z0, fc and
       Bragg cutoff to ngspice AC of the ladder with its biased cells within
       10 %. Both are described in the line equations reference.
   * - R6
     - A taper of inductors alone does nothing near the lumped limit, so a
       reversed-taper fault would pass.
     - serious
     - The node capacitance holds stubs, pins and loop capacitance besides the
       cells. The impedance profile covers the back termination with the
       drain inductors, and an own check recomputes \|ZL\| and \|ZR\| at every
       output node from the rendered ladder netlist. The ladder proof sweeps to
       2.5 times the highest Bragg cutoff. The loops' capacitance is an
       estimate until the loop model exists.
     - tests/test_atl.py (the default profile passes, a reversed one and a
       case just past the condition fail) and the fault ``reversed_taper``,
       whose patch reverses the profile in the design point and which
       ``luzline size`` catches in ``signoff run``. The fault stops at
       ``luzline size``, so the ``sp`` bench never runs on the reversed
       profile.
   * - R7
     - Multi-turn spirals are misread by the kit's LVS deck, and the own
       extraction holds no loop capacitance.
     - serious
     - The line inductors from 60 pH to 0.6 nH are single-turn TopMetal2 loops
       drawn by luzline/layout/loop.py with the kit's IND marker, so the
       kit's deck reads w, s, d and nr_r = 1 as drawn. The model inductor2
       has a variant without capacitance (cap=0) for extracted netlists,
       where luzline/extract.py writes the oxide and substrate branches of
       each loop as explicit capacitors and resistors. The drain loop
       ``dpa_drain_loop`` passes ``signoff`` drc, lvs and pex with that
       netlist. Its 49.4 fF of oxide capacitance stands against the 42.5 fF
       that Magic finds in the same GDS (the extraction of tests/test_loop.py,
       run once on 2026-12-22). The deck also reads a loop with a closed
       ring as an inductor between LA and LB, so the project's loop check
       refuses metal under the marker that is not one open piece carrying
       both pins. That gap of the deck is a ``tool:`` row on the pending
       list.
     - tests/test_loop.py (the deck measures what the generator meant, for
       two geometries), tests/test_extract.py (the loop check, and the
       extracted netlist, whose admittance equals the full model's), the
       fault ``shorted_line`` and ``signoff`` lvs and pex of
       ``dpa_drain_loop``. Both are described in the loop inductor model
       reference.
   * - R8
     - The 1.6 V VCE limit is the typical BVCEO while the process minimum is
       1.4 V.
     - moderate
     - No design change. The locked row keeps 1.6 V with its reason, and the
       cell rows use the same limit.
     - cell_vce.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 30 24

   * - Case
     - Failing case
     - Outcome
     - Fix
     - Covered by
   * - C1
     - With VB2 up before VB1 releases the cells, Q1 is off while its
       collector follows VB2 less about 0.5 V.
     - held, fixed
     - The case was reproduced by slowing VB1 (``vb1_bypass`` of 90 um) so that
       VB2 led the cell current by 10 to 22 ns. ``signoff sim signoff/dpa.toml
       cell_stress`` on the extracted netlists (2026-12-22) gave VCE(Q1) of 1.82 to
       1.95 V. With ``vb1_bypass`` at 40 um, VB2 leaves its off level with
       the reference current and reaches its on level with the cell current,
       and the clamp lowers it with the cell current on turn-off.
     - The ``bias`` bench's cell rows over both EN edges.
   * - C2
     - Raising VCC with EN low leaves Q2's base behind the supply, so Q2
       stands nearly all of VCC.
     - held, fixed
     - Each cell splits its VB2 bypass between ``base2_top`` (to VCC) and
       ``base2_bottom`` (to VSS), so Q2's base follows a VCC ramp. With
       ``base2_bottom`` at 11 um the 1 us ramp still gave VCE(Q2) of 1.65 V at
       fast_cold (``signoff sim``, extracted, 2026-12-22). At 8 um the highest VCE from the
       start of the ramp until EN rises is 1.47 V at fast_cold (``signoff sim``,
       extracted, 2026-12-22).
     - The ``bias`` bench, which ramps VCC from 0 within 1 us with EN low.
   * - C3
     - A specification without stress rows lets the optimiser size the cell
       past breakdown.
     - not built
     - The rule stands in the description of ``luzline study``: every trial
       runs the stress bench and holds vce, vcb, veb and mos as hard
       constraints whatever the specification lists.
     - Not covered. The optimiser is a later part.
   * - C4
     - The band and tone are only in the rows' about texts, so a second
       specification would be measured at the wrong frequencies.
     - already handled
     - luzline reads the band and the tone from the about texts and stops with
       an error where one is missing or they disagree.
     - tests/test_spec.py, with the second specification and broken copies.

Findings on the wake-up
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 32 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A fixed middle-node target cannot serve both the first microampere and
       the 1 dB crest.
     - serious
     - No target is set. With EN low and at the first microampere the middle
       node is held near VM (1.05 to 1.43 V, section Bias reference), and with the cells on it lies
       one VBE under VB2, which follows VB1, so Q1's VCE follows the emitter
       drop (1.06 to 1.30 V at the quiescent point). The window is worked out
       in *The dpa block on the schematic*, section Window of the middle node.
     - The block's ``stress`` bench at the ten corners: the enable state gives
       at most 1.572 V (slowdev_fastpas) and the tone state at most 1.598 V
       (fast_cold), the run of section Results there.
   * - F2
     - VB2 cannot follow the cells' current down to zero.
     - serious
     - VB2 need not follow it to zero. Below a few microamperes a cell's
       middle node is held by its hold resistor to VM, so VB2 may stay above
       the cells' need. On the turn-off, ``psw`` and its bypass let VB2 fall
       with the cells' base currents, and the reference's ramp lets the block's
       supply current fall from 10 % to 1 % in 47 ns and from 1 % to 0.1 % in
       74 ns at slowdev_fastpas (88 and 131 ns at fast_hot), from the probe of
       the EN-edge table there. The VB2 net carries 3.87 pF.
     - The tail state of the block's ``stress`` bench and the ``bias`` bench at
       the ten corners; Q2's highest VCE on the turn-off is 1.301 V at
       slowdev_fastpas.
   * - F3
     - Pre-biasing VB1 with EN low breaks the VB2 hold.
     - serious
     - VB1 stays at ground with EN low (``vb1_pull_down``), and no cell
       carries a standing current with EN low.
     - bias_vb1_off (0.17 mV at worst) and bias_ioff on the extracted cells,
       and the DC point with EN low of the block's ``stress`` bench.

Bias reference
--------------

The reference of ``dpa_bias`` adds two currents into the diode of the
sg13_lv_nmos mirror. A delta-VBE core (``qa`` of one emitter, ``qb`` of eight
emitters over ``ptat_resistor``, with the PMOS pair ``p1`` and ``p2``) gives a
current that rises with temperature. Its VBE node is copied onto
``ctat_resistor`` through two matched hv NMOS gate-source drops (``ma`` and
``mb``), which gives VBE/R, a current that falls with temperature. Both resistors
are rppd, so the sum follows the rppd corner as 1/R and little else. The core
runs from ``vr``, the drain of the enable switch ``pref``, so with EN low the
whole reference is without supply and ``vrd`` holds ``vr`` at VSS.

The start-up compares a copy of the core current (``p4``) with the weak sink
``msd``. While the core is off, ``pst`` pushes current into the VBE node. Once the
core runs, ``p4`` lifts ``st`` to ``vr`` and ``pst`` is off. The VBE copy has no
zero state, because the trickle ``p6`` always feeds the gate of ``ma``. The
clamp ``mk`` holds the collector of ``qb`` one gate drop above the VBE node while
the core has not started, and ``core_collector_cap`` (below) holds it while
``vr`` rises. The level shift ``nls`` pulls ENB down within a few nanoseconds
against ``pull_up`` and ``pull_up_cap``.

The mirror output reaches the PMOS diode ``pd`` through the hv cascode ``nc1``,
whose gate sits on the hv diode ``nd`` above the mirror's reference side, so
both mirror halves see the same drain voltage. ``pm1`` feeds the VB1 replica
``qr1``, whose emitter resistor ``vb1_degeneration`` has the 1 um length of the
cells' emitter resistors and, like them, is rppd. The cell's top emitter resistor
was rsil, whose tc1 of 3100 ppm/K in the kit's model moves its 18 ohm by about
20 % either way between 27 C and the ends of the temperature range. The
replica's base resistor ``vb1_base`` raises VB1 by the replica's base current, as
the cells' base currents lower their own drive. ``pm1`` and ``qr1`` were doubled
(``qr1`` of two emitters, its base and emitter resistors of twice the width), so
that VB1 charges its bypasses in half the time at the same level, and ``pm1``
was then trimmed to 88 um to keep bias_icells inside its window on the extracted
cells. With the turn-off's switch ``nb1`` between ``vq`` and VB1, the cells drew
22.98 mA at fast_hot (``signoff sim signoff/dpa.toml bias --corner fast_hot``,
2026-12-24), over the window's 22 mA; ``pm1`` is now 21 fingers of 3.9 um
(81.9 um), because 21 fingers of 4 um left 22.13 mA at fast_hot and 20 fingers
would take slow_cold under 15.5 mA by the same run's slope. ``pm2`` shares the gate of ``pm1`` and draws its supply through a switch of
its own, ``psw``, whose gate is ENB like that of ``pref``, with
``vb2_switch_bypass`` (rppd, about 5.2 kohm) across it. When EN falls, ENB opens
both switches together, so VB2 loses most of its source as the reference loses
its supply, and the cells' base currents pull VB2 down while the cells' current
falls. The bypass still lets through up to about 60 uA by hand (0.3 V across 5.2
kohm at 2.625 V), so VB2 does not fall ahead of the cells' current at the hot
corners.

Three parts hold the cells' middle node inside its window on both EN edges
(*The dpa block on the schematic*, section Window of the middle node):

- Each cell holds its middle node to the net VM through ``mid_hold``, about
  40 kohm of rhigh. While Q1 carries less than a few microamperes, the middle
  node sits near VM instead of floating up to VB2 less a leakage VBE, and as VB2
  rises Q2 carries the resistor's current, so the middle node stays one VBE at
  some microamperes under VB2. With the cells on, the resistor carries at most
  3.2 uA (fast_hot, the operating points of the next bullet), against about
  2.7 mA through the cell.
- VM comes from the hv PMOS follower ``pv`` on the tap ``vmg`` of the clamp
  divider (0.3 of VCC), which sinks what the eight resistors carry, and from
  ``mid_pull_up`` (22 segments of rhigh, about 3 Mohm from VCC), which sets VM
  with EN low at 1.05 V (fastmos_slowhbt) to 1.43 V (slowdev_fastpas), from
  operating points of the block's schematic at the ten corners (ngspice,
  2026-12-23), the run that also gives the figures of the next bullet. The tap's
  bypass is split between VCC and VSS in the divider's ratio, and VM's bypass
  goes to VCC, so that both follow a VCC ramp. vref's own bypass goes to VCC
  only, which lifts the tap on a fast ramp (finding K1).
- VB2 follows VB1: the hv PMOS ``pt``, its gate on VB1 and its source on VB2
  through the switch ``pts``, sinks VB2 to one source-gate drop above VB1
  (1.05 to 1.30 V with the cells on, operating points of the block's schematic at the ten corners, 2026-12-23). ``nt`` enables it once the reference supply
  ``vr`` is up, and ``pts`` releases it when ENB has risen after EN fell, so the
  clamp still holds VB2 when EN falls before the cells have turned on. The
  earlier delay of ``pm2``'s gate (``vb2_delay`` and ``vb2_delay_cap``) is gone.

``core_collector_cap``, 25 x 25 um of MIM from the collector of ``qb`` to VSS,
holds that collector down while ``vr`` rises faster than the core starts. Without
it, ``qb`` reached 1.75 V at slowdev_fastpas as ``vr`` rose (a probe deck of the
block's schematic, 2026-12-23), because the level shift ``nls`` is now 2 um wide at
0.5 um and ``pull_up_cap`` 15 x 15 um, which let ``vr`` rise in about 5 ns.

The attempts below came before these parts, when ``pm2`` took its gate through
``vb2_delay`` and ``vb2_delay_cap`` (about 27 kohm against 0.34 pF of MIM and
about 0.3 pF of gate, 17 ns by hand). Without the switch, ``pm2`` held VB2 within
20 mV of its on level until the cells' current had fallen from 18.5 to 3.3 mA,
and Q1 then took VB2 less a small VBE. This is finding D1, seen on the ``bias``
bench at slowmos_fasthbt (``signoff sim`` of 2026-12-23).

The attempts below were run with ``signoff sim signoff/dpa.toml bias
cell_stress --corner NAME`` (or build/crossings.toml for fastdev_slowpas) on
copies of the design point, on 2026-12-23, with both cells extracted with wire
resistance. The VCE figure is the highest of any npn13G2 on ``cell_stress``, and
VB2 on is the ``bias`` bench's figure at fastmos_slowhbt, where it is lowest.

=======  ===========================================  ==================================
Attempt  Change from the design without the switch     Outcome
=======  ===========================================  ==================================
0        none (``pm2`` 60 um, delay MIM 20 um)         Q1 1.585 V (slowdev_fastpas) and
                                                       1.590 V (slowmos_fasthbt) at EN
                                                       fall, VB2 on 2.181 V
1        ``pm2`` 24 um                                 Q1 1.471 and 1.505 V, VB2 on
                                                       2.050 V, under bias_vb2_on
2        ``pm2`` 16 um                                 VB2 on 1.957 V, 1.547 V at
                                                       fast_cold
3        switch 32 um                                  Q1 1.460 and 1.461 V, VB2 on
                                                       2.124 V
4        switch 64 um                                  VB2 on 2.142 V, Q2 1.580 V at
                                                       fast_hot at EN fall (VB2 falling
                                                       ahead of the current), 1.558 V
                                                       at fastdev_slowpas at EN rise
5        switch 96 um                                  VB2 on 2.148 V
6        switch 64 um, its gate through 109 kohm       Q2 1.576 V (fast_hot), 1.561 V
                                                       (fastdev_slowpas)
7        switch 64 um with the 5.2 kohm bypass         Q2 1.502 V (fast_hot), 1.557 V
                                                       (fastdev_slowpas) at EN rise
8        switch 64 um, delay MIM 10 um                 Q1 1.539 V at tt at EN rise (VB2
                                                       ahead of the current)
9        switch 64 um, delay MIM 5 um                  Q2 1.546 V at fast_hot at EN fall
10       as 7, delay MIM 15 um (committed)             1.535 V (slowmos_fasthbt), 1.515 V
                                                       (fast_cold), 1.503 V (fast_hot),
                                                       1.495 V (fastdev_slowpas), 1.491 V
                                                       (tt), VB2 on 2.14 V, and in the
                                                       full run 1.554 V
                                                       (slowdev_fastpas)
11       as 7, delay MIM 12 um                         1.569 V (fast_cold), 1.533 V (tt)
=======  ===========================================  ==================================

VB2 has to follow the cells' current on both edges. Where VB2 runs ahead of the
current, Q1 takes VB2 less a small VBE, and where it lags, Q2 takes VCC less VB2
plus its VBE. The delay MIM sets the rising edge and the switch with its bypass
the falling one.

The mirror ``md1``, ``m0a``, ``m1a``, ``m1b``, ``m0b``, ``md2`` is laid out as one
group at one pitch with no substrate tap inside it. ``luzline size`` runs
``luzline.layout.mirror`` on every generated cell that holds such a group. The
check finds the group in the netlist and its devices in the GDS, and fails
unless the centroid of the mirror pair lies within one grid step (5 nm) of the
reference pair's, a dummy ends the group on each side, the pitch is equal and no
tap lies inside (tests/test_mirror.py, with a swapped copy, a missing dummy and
devices moved by 10 and 15 nm).

Findings B1 to B3 of the review after the first landing are covered as follows.
B1 (the bias current follows VCC, temperature and process) by this reference
and the row bias_icells. B2 (crossings break own rows) by the four own corners and
the crossing table below. B3 (both ends of op1db and vce follow the current) by
the window of bias_icells, whose ends are given next.

Cells' current window
~~~~~~~~~~~~~~~~~~~~~

The row bias_icells holds the supply current of the eight cells with EN high to
15.5 to 22 mA. The ends come from the probe of finding B3 (block schematic in
the application fixture at 6 GHz, ``signoff sim`` at the four corners and six
crossings). The bias block draws 0.76 mA (slow_hot) to 0.98 mA (fast_hot) beside
the cells (bias_ion less bias_icells in ``signoff run signoff/dpa.toml`` of
2026-12-23). At the
low end, OP1dB fell under 4 dBm at 15.3 mA of supply current (3.7 dBm) and
reached 4.0 dBm at 15.5 mA, while 18.7 mA gave 5.5 dBm, so 15.5 mA of cells'
current (about 16.4 mA of supply) keeps about 0.5 dB above the row. At the high
end, VCE of Q2 at the 1 dB drive was 1.51 to 1.54 V at 22.4 to 23.6 mA and
1.62 V at 24.1 mA, so 22 mA of cells' current (about 23 mA of supply) keeps it
under 1.6 V. The compression probe that gave these figures was a deck of its
own, since replaced by the ``tone`` and ``stress`` benches of the block.

On the committed design point, ``signoff run signoff/dpa.toml`` of 2026-12-23
gave OP1dB from 5.17 dBm (slow_hot, 15.89 mA of cells' current on the extracted
cells) to 7.12 dBm (fast_hot, 21.20 mA), so the lowest current of the corners
keeps OP1dB 1.17 dB above the row. At the 1 dB drive the highest VCE of any npn13G2
was 1.563 V (Q2, fast_cold) and 1.544 V at fast_hot (*The dpa block on the
schematic*, section Results). The block's figures come from the schematic, whose
cells carry 2 to 4 % more current than the extracted ones (see Wire
resistance). The high end of the window itself (22 mA) still rests on the B3
figures.

Corners and crossings
~~~~~~~~~~~~~~~~~~~~~

The figures below are the cells' current of the ``bias`` bench and the highest
VCE of the ``cell_stress`` bench, on both cells extracted with wire resistance.
The four corners and the six crossings that signoff/dpa.toml keeps as own
corners come from ``signoff run signoff/dpa.toml`` of 2026-12-23. slow_cold and
fastdev_slowpas, the last two kept, gave the same figures there as earlier the
same day with ``signoff sim`` on a configuration that added them to
signoff/dpa.toml.

========================  ===================================  ===============  =============  ===========  ============
Corner                    Process, HBT, RES, CAP, VCC, T       Cells' current   vs tt          Highest VCE  VB2 off
========================  ===================================  ===============  =============  ===========  ============
tt                        tt, typ, typ, typ, 2.5 V, 27 C       18.29 mA         +0.0 %         1.491 V      1.558 V
slow_hot                  ss, wcs, wcs, wcs, 2.375 V, 85 C     15.89 mA         -13.1 %        1.473 V      1.439 V
fast_cold                 ff, bcs, bcs, bcs, 2.625 V, -40 C    20.56 mA         +12.4 %        1.515 V      1.679 V
fast_hot                  ff, bcs, bcs, bcs, 2.625 V, 85 C     21.20 mA         +15.9 %        1.502 V      1.460 V
fast_hot_low (kept)       ff, bcs, bcs, bcs, 2.375 V, 85 C     20.77 mA         +13.5 %        1.408 V      1.378 V
fastmos_slowhbt (kept)    ff, wcs, typ, typ, 2.375 V, 85 C     17.49 mA         -4.4 %         1.403 V      1.374 V
slow_cold (kept)          ss, wcs, wcs, wcs, 2.375 V, -40 C    15.85 mA         -13.4 %        1.370 V      1.540 V
slowdev_fastpas (kept)    ss, wcs, bcs, bcs, 2.625 V, -40 C    19.43 mA         +6.2 %         1.554 V      1.700 V
fastdev_slowpas (kept)    ff, bcs, wcs, wcs, 2.625 V, -40 C    16.91 mA         -7.5 %         1.494 V      1.670 V
slowmos_fasthbt (kept)    ss, bcs, typ, typ, 2.625 V, -40 C    18.50 mA         +1.2 %         1.535 V      1.699 V
========================  ===================================  ===============  =============  ===========  ============

The earlier reference gave, in the same order, 17.75, 10.34, 26.59, 22.14, 17.58,
14.11, 14.43, 20.57, 23.00 and 21.45 mA (the issue's table and the bias bench of
the last landing).

The cells' current at tt was 17.75 mA with the earlier reference, 10.34 mA at
slow_hot and 26.59 mA at fast_cold. It now stays within -13.1 to +15.9 % of its tt value
at the four corners and within -13.4 to +13.5 % at the six crossings. What remains is
mostly the rppd corner (plus or minus 10 % of the resistance) and temperature.

The highest VCE is Q1's at EN rise at -40 C and 2.625 V (fast_cold and the
crossings slowdev_fastpas and slowmos_fasthbt), and Q2's at EN fall at fast_hot
(see the attempts in section Bias reference).

The two crossings that missed bias_vb2_off with the earlier design (1.344 V and
1.341 V) are own corners ``fast_hot_low`` and ``fastmos_slowhbt`` in
signoff/dpa.toml, because the hold level has the least margin there. The two
crossings where Q1 came closest to 1.6 V before the switch of VB2's source
(finding D1) are own corners ``slowdev_fastpas`` and ``slowmos_fasthbt``. The hold
divider's top is now 260 um long (it was 300 um). ``slow_cold`` and
``fastdev_slowpas`` are own corners because the block's output had not settled
(slow_cold) or settled late (175.3 ns, fastdev_slowpas) and Q1 reached 1.651 and
1.759 V there at EN rise (finding E2), so that every bench, the block's among
them, holds them in CI.

Wire resistance
~~~~~~~~~~~~~~~

Both cells are extracted with wire resistance (``parasitics = "rc"`` in
signoff/dpa.toml). The layout generator draws the nets that the design point's
``wiring`` section names (e1, e2 and VSS of ``dpa_cell``, 3 um) with Metal3
tracks of that width, Metal2 columns as wide as the device terminal allows
(3.16 um from the emitter bar of Q1, 3.3 um from the resistors), arrays of cuts,
and the emitter resistors turned on their side with a 3 um Metal1 flag along
each pin, covered by Via1. The MIM capacitors sit upside down in a row above the
channel of tracks, so that no column has to climb past them. ``dpa_cell`` went
from 151 x 59 um to 87 x 85 um (the GDS that ``luzline size`` wrote before and
after the change, 2026-12-23).

Magic reported, on the extracted ``dpa_cell`` of ``signoff extract
signoff/dpa.toml dpa_cell`` on 2026-12-23:

=====================================  ==========  ==============================
Path                                   Extracted   Earlier generator (0.3 um
                                                   columns, 0.5 um tracks)
=====================================  ==========  ==============================
Q1's emitter to re1 (e1)               3.5 ohm     64 ohm
re1 to re2 (e2)                        4.0 ohm     70 ohm
re1 to the bypass ce (e2)              2.5 ohm     about 48 ohm
re2 to the bypass ce (e2)              3.3 ohm     about 48 ohm
re2 to the VSS port                    5.6 ohm     about 48 ohm
the bypass ce to the VSS port          1.4 ohm     21 ohm
=====================================  ==========  ==============================

By hand, e1 comes to 2.9 ohm: the Q1 column (18.6 um long, 3.16 um wide) 0.52
ohm, two arrays of 36 Via2 cuts 0.25 ohm each, 26.1 um of 3 um track 0.77 ohm,
the re1 column from the middle of its flag (about 14 um, 3.3 um wide) 0.37 ohm,
the flag's Via1 array about 0.05 ohm, and the 16 Via1 cuts inside the
npn13G2 PCell between its emitter fingers and its Metal2 bar 0.56 ohm (88
mohm/sq for Metal2 and Metal3 and 9 ohm a Via1 or Via2 cut, from the kit's
Magic extraction rules). Magic's 3.5 ohm is 20 % above that. The replica's
emitter wire ``er`` in ``dpa_bias``, still drawn with 0.3 um columns and single
cuts, comes to 81 ohm by the same hand count and to 106 ohm in Magic.

The path from Q1's emitter through re1 and re2 to VSS carries 13 ohm of wire
beside about 130 ohm of rppd (with ``re2`` 3 um wide), so the cells' current on the extracted cell fell
about 9 % against the capacitance-only extraction at every corner (16.65 mA at
tt against 18.33 mA, ``signoff run`` of a copy of signoff/dpa.toml with ``rc``
on both cells, 2026-12-23). ``re2`` went from 3 um to 3.5 um wide to bring it
back, so the cells' current now sits where it sat before. On the schematic the
cells draw 18.67 mA at tt and 16.55 mA at slow_hot, 2 % and 4 % above the
extracted cells (``signoff sim signoff/dpa.toml bias --schematic --corner NAME``,
2026-12-23). The gap is smaller than the cell's emitter wiring alone would give,
because the replica's own emitter wire in the extracted ``dpa_bias`` (106 ohm)
raises VB1 there as well.

``signoff`` notes that Magic extracts no resistance in the wires to an npn13G2.
In the extracted netlists the collector and base nets of each npn13G2 join the
next device terminal or port with no resistance between them, while its emitter
nets (e1, er, eb, fl) carry resistance. The missing parts, worked out from the
generated layouts of 2026-12-23 as one column, the track between the columns
and the other column, each with its cuts:

========  ==============================  =========  ==============================
Cell      Net (npn13G2 terminal)          Estimate   Bearing
========  ==============================  =========  ==============================
dpa_cell  mid (Q1 collector to Q2         28 ohm     in series with Q2's emitter
          emitter)                                   (r_e about 11 ohm at 2.3 mA):
                                                     raises the Miller gain of
                                                     Q1's collector-base
                                                     capacitance from about 0.3 to
                                                     1.1, matters at 12 GHz
dpa_cell  IN (port to Q1's base)          14 ohm     adds to Q1's base resistance,
                                                     so the input line's loss rises
                                                     towards 12 GHz
dpa_cell  b2 (Q2's base to its            14 ohm     adds to the base impedance of
          bypass)                                    the common-base stage, bears on
                                                     mu at 12 GHz and above
dpa_cell  OUT (Q2's collector to port)    15 ohm     in series with a current
                                                     source, no bearing
dpa_bias  VSS (qa's emitter to the        63 ohm     with a core current of about
          port, and 99 ohm to the lower              13 uA, about 0.8 mV on qa's
          end of the PTAT resistor rp)               emitter that the extraction
                                                     does not see, so about 1.5 %
                                                     more PTAT current and under
                                                     1 % more cells' current
dpa_bias  vbe, kb, rb, VB1 (qr1's         67 to      carry qb's and qr1's base
          collector), VB2 (ql)            115 ohm    currents or DC currents of
                                                     tens of uA into bypassed
                                                     nodes, no bearing at RF
========  ==============================  =========  ==============================

The emitter wire e1 adds 3.5 ohm to the unbypassed emitter resistance (about 21
ohm of re1 plus r_e of about 11 ohm), which by hand lowers the cell's gm by 0.9
dB at every frequency. The block's rows are still held on the schematic, so
this loss is not in their figures yet.

Bench run time
~~~~~~~~~~~~~~

With the ten corners and the burst of the block's ``stress`` bench, ``.ci/run``
on a clean clone beside a copy of shared/, pinned to two cores with ``taskset -c
0,1``, took 3006 s on 2026-12-23, of which the specification's runs took 2849 s.
Summed over the ten corners, the runs of ``stress`` took about 2045 s,
``cell_stress`` 1582 s, ``bias`` 803 s, ``tone`` 676 s, ``enable`` 416 s and ``sp``
with its mismatch samples 155 s (the time from each run's first to last file in
that run's folders). ``cell_stress`` and ``bias`` were then made to print and step at 1 ns in
place of 0.5 ns, with every state and corner kept. Against the 0.5 ns step
(``signoff run`` and ``signoff sim`` of the same design point, 2026-12-23), the
1 ns step read these differences, signed as short less long:

=================  ================  ================  ======================
Corner             cell_vce mV       bias_ramp ns      bias_order ns
=================  ================  ================  ======================
tt                 -1.3              0                 0
slow_hot           -1.4              0                 -0.5
fast_cold          -4.1              +1.0              0
fast_hot           0                 -0.5              -0.5
fast_hot_low       -2.0              -0.5              +0.5
fastmos_slowhbt    -0.7              +0.5              +0.5
slowdev_fastpas    -2.3              +0.5              0
slowmos_fasthbt    -1.8              0                 0
slow_cold          0                 -0.5              0
fastdev_slowpas    -0.7              +0.5              0
=================  ================  ================  ======================

cell_vcb read the same to 0.1 mV, cell_veb within 0.05 mV, and the DC figures of
the ``bias`` bench within 0.1 uA and 0.01 mV. The short step reads the highest
VCE low, so cell_vce holds it to 1.595 V, 5 mV under the locked 1.6 V, and
bias_ramp, which reads within one step, to 101 ns. A step of 2 ns read cell_vce
up to 20.6 mV low (slowdev_fastpas) and was not used. With the 1 ns step,
``.ci/run`` pinned the same way took 2078 s (the specification's runs 1964 s),
on 2026-12-23. Probe simulations ran on the machine's other cores during the
first of the two runs and none during the second, so part of the difference is
that load. With the middle-node hold, the clamp of VB2 to VB1 and the fault
``slow_enable``, ``.ci/run`` pinned the same way took 4016 s, over the 60 minutes
that CI may take, with the specification's runs at 3416 s. Summed over the ten
corners, ``stress`` took about 2115 s, ``cell_stress`` 1960 s, ``bias`` 1293 s,
``tone`` 795 s, ``enable`` 457 s and ``sp`` 104 s. ``cell_stress`` and ``bias``
grew by 378 and 490 s because the extracted ``dpa_bias`` then came to hold the hold's
follower, the pull-up chain of 22 segments and the clamp.

``cell_stress`` and ``bias`` ran the same extracted netlists in the same
fixture, and ngspice spent most of each run factoring their matrix of 2520
equations with its default solver: 202 of 256 s for 8 us at tt (``rusage all``
on a copy of the deck, 2026-12-24). Since 2026-12-24 one ``bias`` deck takes
the states of both. It took the DC point with EN low, then one run of 8 us with
a 1 ns step that ramps VCC from 0 over 1 us, raises EN at 3 us and lowers it
1.5 us later, and its post script prints the bias figures and the cells'
highest VCE, VCB and VEB. The rows cell_vce, cell_vcb and cell_veb now read
their figures from the ``bias`` bench. The deck sets ngspice's KLU solver, which
ran the same run at tt in 28.5 s. Copies of the deck at the ten corners, on the
extracted netlists of the clean-clone run of commit d7c76b2, were run with both
solvers on 2026-12-24: every figure read the same to its printed digits, except
vb1_off_v, within 11 nV, and cell_veb where both solvers gave under 1e-35 V.
Against the two benches of that clean-clone run, the merged deck read the cell
rows the same at every corner, because their transient is the same. Signed as merged less separate,
vb1_on_v read within -0.1 mV, vb2_on_v within +0.7 mV, icells_ma and ion_ma
within 1 uA, ramp_ns and order_ns within 1 ns, and mos_vmax_v +9.1 mV at
fastdev_slowpas, where the VCC ramp now counts, and within 0.3 mV at the other
corners. KLU is set in this deck only. On a stand-in of the extracted block, the
enable bench's operating point with EN low gave -676 uA at tt under KLU (a probe
on commit 5240259), so the block's benches keep the default solver.

The ``enable`` bench now steps at 10 ps in place of 5 ps. The enable state of
``stress`` steps at 20 ps in place of 10 ps and follows the turn-off for 1.5 us
in place of 1 us, because at fastdev_slowpas the cells still drew 3.76 mA 1 us
after EN fell. *The dpa block on the schematic* (sections Enable bench and
Stress bench) holds both comparisons. ``signoff run`` on 8 cores on 2026-12-24
took 546 s for the specification's runs, and summed over the ten corners
``stress`` took about 1988 s, ``tone`` 931 s, ``enable`` 422 s, ``bias`` 294 s
and ``sp`` 69 s. Eight runs shared the cores there, so each run took longer
than alone. ``.ci/run`` on a clean clone of commit 58eaa03 beside a copy of
shared/, pinned to two cores with ``taskset -c 0,1``, took 2230 s on 2026-12-24,
under the 45 minutes at which the benches were to be shortened. Of that the
specification's runs took 1759 s, the faults 343 s and the tests 105 s. Summed
over the ten corners, ``stress`` took about 1971 s, ``tone`` 810 s, ``bias``
315 s, ``enable`` 295 s and ``sp`` 93 s. The stress bench still runs its own
enable transient and tone sweep, and does not share one deck with ``enable`` and ``tone``: the locked rows
name the three benches, and ``signoff`` runs each in a run folder of its own.

``.ci/run`` on a clean clone of commit dcd16d6 beside a copy of shared/, with
an empty HOME and pinned to two cores with ``taskset -c 0,1`` (2026-12-24, six
other cores busy with a second ``signoff run``), took 4521 s (75 min), over the
60 minutes that CI may take: the specification's runs took 3001 s and pex 418 s.
Summed over the eleven corners from the run folders' times, ``stress`` took
about 2365 s, ``enable`` 1283 s, ``tone`` 1012 s, ``bias`` 771 s and ``sp``
96 s. ``enable`` more than quadrupled because it now follows EN's second rise
1 us after the fall with its tone on a 10 ps step through the whole gap, and
``stress`` grew with its burst, its re-raised EN and its tail run's 0.2 ns
step. Shortening the enable bench's gap run is open.

EN-low point of the bias bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``bias`` bench took its EN-low point from ngspice's operating point, and on
the extracted cells of the turn-off that operating point was not found at every
corner: CI on the turn-off's first commits stopped at fastmos_slowhbt, and with
``pm1`` trimmed to 81.9 um ``signoff sim signoff/dpa.toml bias`` stopped at
slow_hot, slowdev_fastpas and fastmos_slowhbt_high (2026-12-24), each time with
Newton's method, both gmin steppings, source stepping and the transient start
failing. Copies of the deck cut after the operating point were run at the
eleven corners on those extracted netlists (probe decks, 2026-12-24). Each of
these left one to eleven corners unsolved, and a different set each time: the
deck's start values, ``rshunt`` of 1 Tohm, more iterations and steps, ngspice's
``optran``, and a DC sweep of VCC from 0 V. A resistor of 1 Gohm from each of
``vt1`` and ``vt2`` to VSS solved all eleven. With EN low and ENB high, ``pts``
and ``nt`` are both open, so the two nodes between them had no level of their
own (finding K8). ``nvt1`` and ``nvt2``, 1 um by 2 um hv NMOS switches with
ENB on their gates, now hold them at VSS once the turn-off has ended. With
them the operating point still failed at one corner, and a different one from
copy to copy. A transient from power-up found the EN-low state at every corner
of the same copies.

The bench now takes the EN-low point from the end of a third run, which ramps
both supplies over 100 ns with EN held low and follows them for 300 us on a
0.5 us step. The post script refuses the run where VB2 moves more than 0.2 mV
over its last 20 us. In a ``signoff run`` of 2026-12-24 with the clamp ``pt``
at 45 um (attempt 2 of section VB2 on, the clamp and the burst), the operating
point did converge at all eleven corners on copies of the same decks, and the
run's end read the supply current at most 0.12 % and VB2 0.02 to 0.39 mV above
it (probe decks, 2026-12-24). In the clean-clone CI run of commit dcd16d6, VB2
still fell by up to 0.027 mV (slow_hot) over the run's last 20 us, because
``pg``, the gate of the PMOS sources, rests on the weak inversion of ``pd`` alone with the reference supply down. A
pull-up of ``pg`` to VCC with ``vr`` on its gate (``ppg``, 1 um by 2 um) left
VB2 moving under 1 uV over the last 5 us of a 60 us run on probe copies, but it raised cell_vce at fastmos_slowhbt_high from
1.591 V to 1.601 V on EN's rise (``signoff sim signoff/dpa.toml bias``, four
corners, 2026-12-24), so it was not kept. The highest mirror voltage and the
stress figures of the EN-low state are now taken over the whole run, the ramp
included.

VB2 on, the clamp and the burst
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``pm1`` at 81.9 um, VB2 on read 2.097 V at fastmos_slowhbt in ``signoff
run`` of 2026-12-24, under bias_vb2_on's 2.1 V. VB2 on is one source-gate drop
of the clamp ``pt`` above VB1, so the clamp's width sets it at every corner, and
the ``stress`` bench's burst of 38 ns puts Q1 nearest 1.6 V where that drop is
largest (slowmos_fasthbt). The attempts, each run with ``signoff sim
signoff/dpa.toml`` on copies of the project (``bias`` at the corners named,
``stress`` at slowmos_fasthbt and slowdev_fastpas, 2026-12-24):

=======  ========================================  ============================================
Attempt  Change                                    Outcome
=======  ========================================  ============================================
1        ``pt`` 50 um (10 fingers of 5 um)         VB2 on 2.097 V at fastmos_slowhbt, missed;
                                                   cell_vce 1.602 V at fastmos_slowhbt_high
                                                   with ``ppg`` in place
2        ``pt`` 45 um (9 fingers of 5 um)          VB2 on 2.103 V, cell_vce 1.591 V, but the
                                                   burst put Q1 of ``xb4`` at 1.6037 V at
                                                   slowmos_fasthbt, over vce's 1.6 V
3        ``pt`` 45 um, ``vb2_switch_bypass`` 30    burst 1.6034 and 1.6033 V, no help
         or 40 um long in place of 20 um
4        ``pt`` 47.5 um (10 fingers of 4.75 um)    VB2 on 2.1006 V at fastmos_slowhbt,
                                                   cell_vce 1.5914 V at fastmos_slowhbt_high,
                                                   burst 1.5946 V at slowmos_fasthbt; kept
=======  ========================================  ============================================

Attempt 4 leaves 0.6 mV on bias_vb2_on and 5.4 mV on vce, which no mismatch
draw has scored. Any MOS-based offset in the clamp path moves VB2 more at the
slow MOS corner than at the fast one, which is the wrong way for this pair; a
turn-off that keeps VB2 down while VB1 falls would free the trade.

Review of the bias reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A separate review of the change, given only the requirements and the change,
worked start-up, a VCC ramp with EN low, both EN edges and the weakest and
strongest crossings by hand and with ngspice on copies of the schematic netlists
(with the replica base resistor at 77 kohm, before D5 below).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At (ss, wcs, bcs, bcs, 2.625 V, -40 C) and (ss, bcs, typ, typ, 2.625 V,
       -40 C), VCE of Q1 reached 1.605 to 1.616 V at the EN edges, because the
       cells' current dies before VB2 falls.
     - serious
     - ``pm2`` takes its supply through its own switch ``psw`` with a bypass
       resistor, opened by ENB together with ``pref`` (attempts 0 to 11 in
       section Bias reference). On the project's ``cell_stress`` bench with both
       cells extracted with wire resistance, the two crossings gave 1.585 V and
       1.590 V at EN fall before, and 1.554 V and 1.535 V after, now at EN
       rise.
     - ``cell_vce``: both crossings are own corners of signoff/dpa.toml
       (``slowdev_fastpas``, ``slowmos_fasthbt``).
   * - D2
     - ``qb`` reached 1.594 to 1.615 V at EN rise at the -40 C crossings, while
       ``vr`` is up and the core has not started.
     - serious
     - ``nls`` was weakened so ``vr`` rises more slowly. No cascode was built:
       on the project's ``cell_stress`` bench ``qb`` reaches at most 1.214 V
       (slowdev_fastpas) at the eight corners.
     - The ``bias`` bench lists ``qb`` among its devices, at the four corners
       and the six own corners.
   * - D3
     - The cells' current spread beyond 15 % at crossings of hbt and res
       corners (14.91 to 21.17 mA against 17.80 mA at tt).
     - serious
     - D5 below. The rppd corner is the floor of the spread.
     - bias_icells at the four corners and the four kept crossings.
   * - D4
     - bias_icells missed at (ss, wcs, wcs, wcs, 2.375 V, -40 C) with 15.42 mA.
     - moderate
     - D5 below, and tt moved to 18.3 mA by ``vb1_degeneration``.
     - The crossing table above, from ``signoff sim``.
   * - D5
     - The replica base resistor of 77 kohm over-compensated beta: by hand
       about 36 kohm balances the replica's base current against the cells'.
     - moderate
     - ``vb1_base`` is three 23.5 um segments (about 37 kohm).
     - bias_icells at slow_hot and fastmos_slowhbt (beta of about 220).
   * - D6
     - VB2 with EN low has 1 to 30 mV above the 1.35 V floor at hot, low-supply
       crossings.
     - minor
     - None. The two such crossings are own corners.
     - bias_vb2_off at ``fast_hot_low`` and ``fastmos_slowhbt``.
   * - D7
     - A 10 ns VCC ramp with EN tied high drives Q1 to 1.75 V and ``qb`` to
       1.61 V. Ramps of 1 us and 50 us stay under 1.39 V.
     - minor
     - None. The supply must ramp over 1 us or more with EN high.
     - Not covered by a bench.

That review found start-up sound at every case tried (VCC ramps of 10 ns, 1 us
and 50 us with EN high, and operating points forced from the zero state), the
VCC ramp with EN low within every limit (1.39 V at most on any npn13G2, 0.06 V
on the lv NMOS), the sg13_lv_nmos within 0.59 V at the EN edges, the off current
at 1.2 to 3.4 uA and the ramp-down over 100 ns everywhere.

Review of the replica cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A separate review, given only the requirements and the change, read attempt 28
of *The dpa block on the schematic* (section Attempts at the structure): VB2
driven by a five-transistor amplifier that holds the middle node of a replica
cascode on 0.556 of VCC above the replica's emitter, VB1's source behind a switch
opened by a fast inverse of EN. It worked start-up, VCC ramps with EN high and
low, both EN edges, a burst of 20 ns, EN raised again after 30 ns to 5 us and the
amplifier's behaviour, with ngspice on copies of the block's schematic netlists at
the ten corners, on 2026-12-23. The attempt was not committed, so none of these
findings has a fix in the design. Each is an open problem of that structure.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - No.
     - Failing case
     - Severity
     - Bearing on the next attempt
   * - H1
     - VB2 rises before Q1 conducts. Q1 reached 1.669 V at fast_hot 41.6 ns into
       an EN rise (VB1 0.51 V, VB2 1.84 V, no cell current), 1.709 V at fast_hot
       on an EN rise after a VCC ramp of 1 us with EN low, and 1.626 V after a
       burst of 20 ns.
     - serious
     - The amplifier's tail draws charge from the replica's middle node through
       the input device as it turns on, which the cells do not see; keep VB2 on
       its EN-low level until the replica conducts, or buffer the middle node.
   * - H2
     - EN raised again 0.7 to 5 us after it fell: Q2 reached 1.634 to 1.650 V at
       fast_hot and 1.608 to 1.622 V at fast_cold, and the replica's Q2 1.659 V.
     - serious
     - The replica's middle node with EN low is set by leakage and drifts over
       microseconds, so the amplifier starts from a level that depends on the
       history. It needs a defined level with EN low.
   * - H3
     - A VCC step of 10 ns with EN high gave Q2 2.517 V (fastdev_slowpas) and at
       least 1.78 V at every corner; a ramp of 100 ns gave 1.658 V (tt) and
       1.891 V (fastdev_slowpas). Ramps of 300 ns and 1 us passed.
     - serious where VCC can rise within 100 ns
     - The target divider (2.4 Mohm of rhigh) lags VCC, so the amplifier pulls
       VB2 down. The committed design also needs a ramp of 1 us or more with EN
       high (D7).
   * - H4
     - The replica's Q2 reached 1.651 to 1.659 V at EN rise at the corners of
       2.625 V and -40 C, from 1.55 V with EN low.
     - moderate
     - The same charge as H1, on a device that the stress bench counts like any
       other npn13G2.
   * - H5
     - At the quiescent point the replica's middle node sat 75 to 210 mV under
       the target at every corner, with VB2 0.15 to 0.32 V under VCC.
     - moderate
     - The amplifier's tail ran out of headroom with hv NMOS inputs at 1.2 to
       1.4 V. Attempt 29 regained the regulation with a wider pair, at the cost
       of H1.
   * - H6
     - Settling of the 6 GHz output took 106.7 ns at slow_hot and 97.4 ns at
       slow_cold.
     - moderate
     - VB1 charges 20 pF or so from a source of about 0.5 mA; more current early,
       or less capacitance, is needed together with H1.
   * - H7
     - After EN fell, the fading tail pulled VB2 to 1.331 V (fast_hot_low) and
       VB2 took more than 1.3 us to return to the hold level at fastdev_slowpas.
     - minor
     - The hold divider alone is too weak to take VB2 over from the amplifier.

That review found no fault on the falling edge at any corner (Q1 1.517 V and
Q2 1.376 V at most), with VCC ramps of 300 ns and 1 us with EN high, with EN
raised again after 30 or 100 ns, across the sg13_lv_nmos (0.605 V at most), in
the reverse VCB and VEB (1.768 and 0.225 V at most) and in the off current (1.18
to 2.90 uA at the EN-low operating points). It did not run mismatch, an AC
analysis of the amplifier's loop, or the settling at the fast corners.

Review of the changed bias block
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A separate review, given only the requirements and the change, worked the
committed bias block: start-up with EN
high, VCC ramps of 10 ns, 100 ns and 1 us with EN high and low, both EN edges,
a burst of 20 ns, EN raised again 0.1 to 3 us after it fell or after the burst,
the tone up to the 1 dB drive and the settling of the gain. It used ngspice on
copies of the block's schematic netlists in the application fixture, at the
seven crossings of the locked and own corners that it was given and eleven more
at 2.625 V (ss or fs MOS at -40 C, ff or sf MOS at 85 C) and 2.375 V (ff MOS at
85 C), on 2026-12-23. Settling (at most 79 ns), the bias block's ramp (at least
128 ns), reverse VCB and VEB, the sg13_lv_nmos and the bias block's own npn13G2
(at most 0.94 V) held everywhere.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - No.
     - Failing case
     - Severity
     - Fix or status
   * - K1
     - A VCC ramp of 100 ns with EN high put Q1 of ``xa1`` at 1.611 V
       (slowmos_fasthbt) and 1.630 V (ss, wcs, wcs, wcs, 2.625 V, -40 C), because
       ``clamp_cap`` lifted vref and through it the tap of VM, so VM and the
       middle node reached 1.6 V while Q1 was still off.
     - serious
     - Open. A MIM of 20 x 20 um from vref to VSS, which splits vref's bypass in
       the divider's ratio, brought the review's deck to 1.575, 1.565 and
       1.568 V at the three worst crossings, and to 1.484 to 1.495 V with EN
       low (2026-12-23). With it, ``signoff run`` of the same day stopped with
       the ``cell_stress`` bench's operating point at slow_cold not converging
       on the extracted cells (ngspice gave up on gmin and source stepping, at
       ``qr1``), so it was not kept. Not a bench: the ``bias`` bench ramps VCC
       over 1 us with EN low only.
   * - K2
     - EN raised again 1 us after a burst of 20 ns, at ff, wcs, wcs, wcs,
       2.625 V, 85 C: Q2 of ``xa4`` 1.638 V 13 ns after the rise (VB1 0.640 V,
       VB2 1.621 V, VM 1.002 V, middle node 0.987 V), and 1.589 V when EN is
       raised 1 us after a full pulse. VB1 still sits at 0.62 V, Q1 conducts
       first and pulls the middle node under VM, which only ``mid_pull_up``
       sources, while the clamp pulls VB2 down to VB1 plus its drop.
     - serious
     - Open. That crossing is not a corner and re-raising EN is not a bench.
       VB1 decays slowly after the reference stops (K6); a pull-up of ``pg``
       once ``vr`` has fallen, or a VM source that can also source current,
       are the next steps.
   * - K3
     - VB2 with EN low at ff, bcs, wcs, wcs, 2.375 V, 85 C is 1.3498 V against
       the 1.35 V of bias_vb2_off.
     - moderate
     - Open, outside the corners. The level is set by ``vb2_clamp`` over
       ``clamp_follower`` with EN low, as before the change.
   * - K4
     - At the 1 dB drive, Q2 of ``xa4`` takes 1.597 V at fast_cold and 1.578 V
       at fast_hot. With EN high the clamp path carries 110 to 330 uA, 54 to
       60 % of ``pm2``'s current, which holds VB2 40 to 120 mV below what
       ``pm2`` alone would give; with the path held off the worst at that drive
       is 1.51 to 1.53 V on Q1.
     - moderate
     - Open. The same drop sets Q1 at EN rise, so the clamp stays on with EN
       high (*The dpa block on the schematic*, attempt 31).
   * - K5
     - VM with EN low is 0.3 of VCC plus one source-gate drop of ``pv`` in weak
       inversion (1.04 to 1.43 V), and ``pv`` only sinks. On the turn-off at
       ff, wcs, 2.625 V, 85 C, Q2 reaches 1.569 V 1.17 us after EN falls as the
       middle node follows VM down; EN rising at ss, bcs, bcs, bcs, 2.625 V,
       -40 C puts Q1 at 1.572 V while VM rises with ``pv``'s current.
     - moderate
     - Open; the level of VM rests on one hv PMOS threshold.
   * - K6
     - After EN falls, VB1 stays at or above 0.1 V for 2.8 to 3.5 us because
       ``pg`` is held only by ``pd``'s weak-inversion current, VB2 stays above
       1.85 V for up to 3.5 us at 2.625 V and -40 C, and the supply current
       stays above 5 uA for up to 1.55 us.
     - moderate
     - Open. The rows read the settled DC points, and the ``stress`` bench's
       tail state runs 5 us.
   * - K7
     - A VCC ramp of 10 ns gave 1.669 V (Q2, ff, wcs, bcs, bcs, 2.625 V, 85 C)
       and 1.639 V (Q1, ss, bcs, wcs, wcs, 2.625 V, -40 C).
     - minor
     - Open. VCC must rise over 100 ns or longer (port table of *The dpa
       block on the schematic*).
   * - K8
     - With EN low the clamp's inner nodes ``vt1`` and ``vt2`` float (0.04 to
       0.95 V by history), and ``vt1``'s charge is shared onto VB2 when ``pts``
       closes.
     - minor
     - Fixed: ``nvt1`` and ``nvt2`` hold both at VSS while ENB is high
       (section EN-low point of the bias bench); covered by the ``bias``
       bench's EN-low run at every corner and by a test of the rendered
       netlist.
   * - K9
     - The cells' current with EN high is 15.84 mA at ss, wcs, 2.375 V, -40 C
       on the schematic, 0.34 mA above bias_icells' floor, and the supply
       current with EN low 3.98 uA at fast_hot.
     - minor
     - Held by bias_icells and ioff at the ten corners.

Findings on the EN sequences
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Findings L1 to L4 and L8 of the plan's review concern the EN sequences and the
turn-off, and the turn-off of *The dpa block on the schematic* (section
Turn-off) answers them. The figures come from the probe decks of that section
and from the ``stress`` bench, which now holds the worst width and gap.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - No.
     - Failing case
     - Severity
     - Fix, status and cover
   * - L1
     - EN raised again during the slow wind-down put Q2 over its limit: a burst
       of 20 ns with EN raised again 1 us later, 1.643 V at ff, wcs, wcs, wcs,
       2.625 V, 85 C
     - serious
     - The turn-off ends within 221 ns, so a rise 1 us later starts from the
       off state (at most 1.572 V there). That crossing is the own corner
       fastmos_slowhbt_high. Gaps of 100 to 150 ns after a 200 ns pulse gave
       1.613 V on Q1 at slowmos_fasthbt until ``nth`` closed the clamp on EN's
       rise (M1 below). Covered by the ``stress`` bench's state of EN raised
       again 130 ns after 200 ns
   * - L2
     - The cells kept their current long after EN fell: a tail of 411 to 910 ns
       and 1 % of the on current only 0.5 to 1.1 us after the fall
     - serious
     - Fixed: VB1 leaves its source at EN's fall. Tail 49 to 75 ns and off 143
       to 221 ns on the probe decks; the rows tail and off hold them on the
       ``stress`` bench at every corner
   * - L3
     - The clamp fixes VCE(Q1), so Q2 takes the supply's span: 2 mV of vce
       margin at fast_cold in the tone state
     - moderate
     - Open; the on state is as before the change
   * - L4
     - No single off state after the turn-off: VB2 returns to its hold only
       through the divider
     - moderate
     - Partly fixed: VB1 (``nvb``), ``vq`` (``nvq``), the senses and VM reach
       their EN-low levels within the turn-off, but VB2 rests at 1.5 to 2.0 V
       and relaxes to 1.39 to 1.82 V over microseconds. Rises after gaps of
       200 ns to 3 us gave at most the VCE of a rise from the off state at the
       six corners of least margin
   * - L8
     - An EN pulse shorter than the wake-up put Q1 over its limit: 1.657 V after
       10 ns at slowmos_fasthbt
     - serious
     - Fixed for 4 to 50 ns: at most 1.592 V (38 ns, fastdev_slowpas). The clamp
       holds VB2 to VB1 while VB1 is low after EN falls. Covered by the
       ``stress`` bench's burst of 38 ns

K1 is covered by the ``bias`` bench, which now ramps VCC over 100 ns with EN
high at every corner on the extracted cells. On the bias block before the
turn-off change that state gave at most 1.464 V (slowdev_fastpas, ``signoff
sim``, 2026-12-24), so no longer ramp is needed as an operating condition; the
full run of the changed block holds it through the rows cell_vce, cell_vcb and
cell_veb. K2's crossing is the own
corner fastmos_slowhbt_high. K5 and K6 are fixed in so far as VM and VB1 reach
their EN-low levels within 1.8 us after EN falls.

Review of the turn-off
~~~~~~~~~~~~~~~~~~~~~~

A separate review, given only the requirements and the change, ran about 330
transients of copies of the block's schematic netlists in the application
fixture on 2026-12-24: the eleven corners and composed crossings (A: ss, typ,
typ, bcs, 2.625 V, 85 C; B: ss, wcs, wcs, bcs, 2.625 V, -40 C; C: ss, bcs, bcs,
bcs, 2.625 V, -40 C; ss, wcs, wcs, wcs, 2.625 V, -40 C), gaps of 10 to 300 ns,
pulses of 2 to 45 ns, VCC ramps of 100 ns with EN high and low at seven corners,
the EN-low operating points at 15 corners and two runs with the tone. It did not
run mismatch, EN changing during a VCC ramp, or gaps over 300 ns before a second
pulse. The supply current with EN low (1.39 to 3.98 uA), the tail (at most
64.9 ns), the time to 1 % (at most 236 ns), the bias ramp (at least 120.9 ns), the
decades below 10 % (at least 13.6 ns), VB1 and VB2 on, reverse VCB and VEB and the
sg13_lv_nmos held everywhere that it ran.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 44

   * - No.
     - Failing case
     - Severity
     - Fix or status
   * - M1
     - EN raised again late in a turn-off: 1.646 V on Q1 at A with a 170 ns gap
       after a 200 ns pulse (1.636 V at slowmos_fasthbt), because ``rl``
       recovers through 272 kohm and keeps the clamp open while ``psw`` restores
       VB2's source
     - serious
     - Fixed by ``nth``, which closes the clamp with ``enh``. The designer's
       probe decks at slowdev_fastpas and slowmos_fasthbt then gave the VCE of a
       rise from the off state for gaps of 100 to 160 ns; the composed
       crossings were not run again
   * - M2
     - A pulse of 39 ns at A: 1.611 V on Q1, with VB1 near ``qk``'s trip so that
       ENB rises slowly and ``pm2`` keeps its bypass
     - serious
     - Open, outside the corners (the corners stay at 1.595 V at most)
   * - M3
     - A VCC ramp of 100 ns with EN high at A: 1.621 V on Q1 (1.604 V at
       slowmos_fasthbt), on the schematic; the bias block before the change
       gave 1.619 V
     - serious
     - Open. The ``bias`` bench ramps on the extracted cells, where the same
       state read 1.455 V at slowmos_fasthbt before the change
   * - M4
     - At fastmos_slowhbt_high ngspice stopped 3.3 ns after EN's fall on
       pulses of 300 to 500 ns for a timestep too small at ``qa``
     - moderate
     - The pass ``nkb`` of 2 um length cleared the same stop in a gap run of
       the sweep; the review's longer pulses were not run again
   * - M5
     - Nodes left on leakage after the turn-off: ``rl``, ``vs2``, ``vq``
       (0.72 V), ``kc``, ``kc2``, and from before the change ``pg``, ``vt1`` and
       ``pc``
     - moderate
     - ``nvq`` pulls ``vq`` down once ENB rises, and ``nvt1`` and ``nvt2``
       hold ``vt1`` and ``vt2`` at VSS. ``pg`` still rests on ``pd``'s weak
       inversion (section EN-low point of the bias bench); ``rl``, ``vs2``,
       ``kc``, ``kc2`` and ``pc`` were not examined again
   * - M6
     - The start-up node ``st`` falls to -0.57 V as ``vr`` collapses, because
       ENB now rises through 40 kohm
     - minor
     - Open
   * - M7
     - VB2 is at 2.18 V when the supply falls under 1 % and 1.865 V 1 us after
       the fall at slowmos_fasthbt, against its hold of 1.699 V
     - moderate
     - Open (finding L4)

Known weaknesses
----------------

Every binding row is met on the schematic, but vce with small margins. The
tone state leaves 2 mV at fast_cold (Q2 of the last cell at the 1 dB crest) and
the enable state 28 mV at slowdev_fastpas (Q1 of the first cell just before the
cells conduct). Both ends are set by the source-gate drop of the clamp ``pt``,
an hv PMOS whose threshold moves with the MOS corner, so a wider clamp device
moves margin from one end to the other (*The dpa block on the schematic*,
attempt 31). settle keeps 21 ns at slow_hot. EN raised again about 1 us after it fell can
still put Q2 over 1.6 V at a crossing outside the corners (K2), and the level of
VM with EN low rests on one hv PMOS threshold (K5). The ``bias`` bench's fixture has no
DC block on the input lines, so VB1 there carries about half the capacitance
that it carries in the block, and the ``bias`` bench alone does not show the
block's turn-on to be safe.

In the extracted ``dpa_bias`` of attempt 22, the sources of the 24 fingers of
the VB1 source ``pm1`` sat 42 to 46 mV under the source of the diode ``pd``
(an ngspice operating point at tt of that extraction with the schematic's cells,
2026-12-23), because the device generator joins the source strips of a MOS with
one Metal1 bar and takes it up one column. ``pm1`` now has 21 fingers of 3.9 um and
was sized on the extracted cells, whose current lies within the window
(bias_icells, 16.10 to 21.90 mA), but the same wiring limits any wider source.

On the extracted cells in the ``bias`` bench's fixture, the highest VCE keeps
48 mV under 1.6 V (slowdev_fastpas). The edges were tuned on the ten corners
(section Bias reference), and a crossing outside these may come closer. VB2
with EN low keeps only 24 mV above its floor at ``fastmos_slowhbt`` (D6), and VB2
on keeps 10 mV above its floor there.

The cells' current follows the rppd corner as 1/R, so it cannot stay within 15 %
of tt where the rppd corner and temperature add: fast_hot is 15.9 % above tt.

The emitter path of ``dpa_cell`` is drawn wide, but the npn13G2 nets mid, IN,
b2 and OUT keep 0.3 um columns with single cuts, 14 to 28 ohm by hand, and
Magic extracts none of that resistance (see Wire resistance). ``dpa_bias`` keeps
its thin wiring: the replica's emitter wire is 106 ohm in the extraction, and
qa's emitter sits about 99 ohm from the lower end of the PTAT resistor by hand.
The schematic carries 2 to 4 % more cells' current than the extracted cells
(tt and slow_hot), because ``re2`` was widened for the emitter wiring, so the
block's rows, which are still held on the schematic, see that higher current.

Mismatch is not simulated on the cell rows. The locked mismatch rows apply to the
block.

The turn-on order stays negative (bias_order, printed): VB2 comes within 50 mV
of its on level 2 to 4 ns after the cells reach 10 % of their current, while
the ``bias`` bench holds every npn13G2 under 1.6 V over that edge. (The text of the
last landing had this edge the wrong way round: the row's figure is the time of
the cells' 10 % less the time of VB2's arrival.)
