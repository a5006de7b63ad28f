Design review of the dpa block
==============================

This table carries every finding of the plan's design review (R1 to R8) and the
cases of the second review of the plan (C1 to C4) into the project. Each row gives
the failing case in brief, its severity, the fix built or the reason for none, and
the bench, row or test that covers it. A finding whose cover belongs to a part that
is not built yet says so.

The figures below come from ``signoff run signoff/dpa.toml`` on the extracted
netlists of ``dpa_cell`` and ``dpa_bias`` at the four locked corners, run on
2026-12-22 from the committed design point. Each is the worst over the corners.

========================  ==========  ==========================================
Row                       Limit       Worst of the four corners
========================  ==========  ==========================================
cell_vce                  1.6 V max   1.519 V (fast_cold)
cell_vcb                  3.8 V max   1.277 V (fast_hot)
cell_veb                  1.0 V max   0.001 V (fast_cold)
bias_mos                  1.32 V max  0.564 V (slow_hot)
bias_ioff                 5 uA max    3.11 uA (fast_hot)
bias_ramp                 100 ns min  149 ns (fast_cold)
bias_vb1_off              0.1 V max   17 uV (fast_hot)
bias_vb2_off              1.35 V min  1.397 V (slow_hot), 1.609 V at fast_cold
bias_vb1_on               0.9 to 1.4  1.016 V (slow_hot) to 1.319 V (fast_cold)
bias_vb2_on               2.1 to 2.6  2.260 V (slow_hot) to 2.514 V (fast_cold)
bias_order (printed)      0 ns        -4.5 ns (slow_hot) to -1.0 ns (fast_cold)
========================  ==========  ==========================================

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
     - VB2 rests on the hold divider (780 um of rhigh in 13 segments, about
       2.1 Mohm) and VB1 falls to VSS through ``vb1_pull_down``.
     - The DC point with EN low in ``cell_stress`` (rows cell_vce, cell_vcb,
       cell_veb) and the rows bias_vb1_off, bias_vb2_off and bias_ioff.
   * - R2
     - At the compression drive VCE(Q2) exceeds 1.6 V.
     - serious
     - VB2 is set by the clamp (``vb2_clamp`` over ``clamp_follower``), so it
       tracks one VBE below a VCC-derived level. Q1's emitter drops about 0.35 V
       across ``emitter_top`` and ``emitter_bottom``, bypassed by
       ``emitter_bypass``.
     - Not covered yet. The compression drive needs the lines and the tone
       bench, and the locked row vce holds it as a pending row of the block.
   * - R3
     - Enable edges overstress Q2: VB2 rising after VB1, and an abrupt
       turn-off kicking the choke.
     - serious
     - Revised by C1 below. VB2 rises and falls with the cell current. The
       reference current ramps down through ``pull_up_cap`` on ENB.
     - ``cell_stress`` takes its maxima over both EN edges with the fixture's
       bias tee. bias_ramp holds the turn-off ramp. bias_order is printed only.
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
     - ``cell_stress`` over both EN edges.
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
     - ``cell_stress``, which ramps VCC from 0 within 1 us with EN low.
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

Known weaknesses
----------------

The cell rows are met with thin margins. The highest VCE is Q1's, 13 to 26 ns
after EN rises, when VB2 is already up and the cell current is still small: 1.52 V
against 1.6 V at fast_cold. Q2 stands 1.49 V at the DC point with EN low at
fast_cold. VB2 with EN low falls to 1.40 V at slow_hot. The times and the Q2 figure
come from ``signoff sim signoff/dpa.toml cell_stress`` at each corner on the
extracted netlists, run on 2026-12-22 from the committed design point.

The reference current is the supply less the switch's and the mirror's gate
voltages, over the rppd reference resistor, so it follows VCC, the resistor corner
and the thresholds. The supply current with EN high (bias_ion, printed) is 18.6 mA at
tt, 10.9 mA at slow_hot, 27.7 mA at fast_cold and 23.2 mA at fast_hot
(``signoff sim signoff/dpa.toml bias``, extracted, 2026-12-22), a spread of about
-41 % to +49 %. The compression point depends on this current and is judged only
once the block is built, where a reference that tracks less will likely be needed.

Mismatch is not simulated on the cell rows. The locked mismatch rows apply to the
block.

The mirror devices and their dummies are separated by substrate tap columns,
because the layout generator places a tap between every pair of devices. The
common-centroid order is kept, but the dummies do not abut the mirror devices.
