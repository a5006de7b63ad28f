# luzline_sizer

luzline_sizer sizes wideband drivers in the IHP SG13G2 process. It reads a specification, takes the committed design point and turns it into netlists, layouts, bench decks and hand-over views. The first block is `dpa`, a shared-output distributed power amplifier for 2 to 12 GHz at a 2.5 V supply, which drives the transmitter of an impulse-radio UWB tag.

## Set-up

The project runs on Python 3.11 with the SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`), ngspice and KLayout. `make` and `make check` install the Python packages pinned in pyproject.toml on their first run, with `pip install -e '.[test]'`. .ci/run installs the system packages as well. SciPy is pinned at 1.17.1, because 1.18.1 is not served for Python 3.11 and 1.17.1 is the nearest version that is.

| Command | Result |
|---|---|
| `make` | runs `luzline size` on the default specification (signoff/dpa.limits.toml) and the committed design point, and writes netlists, layouts and bench decks into build/ |
| `make check` | runs the tests, which must all pass |
| `make signoff` | runs `signoff run signoff/dpa.toml` |
| `make sequences` | runs the block's schematic through EN pulses of 2 to 200 ns and gaps of 10 ns to 12 us at every corner (`python3 -m luzline.sequence`) and writes the worst width and gap of each corner into build/sequences/; it is not part of CI |
| `make clean` | removes build/ |

`luzline study` is the optimiser and is not built yet.

## Cells

The design point design/dpa.json holds every device size. luzline renders the cells' SPICE subcircuits from it with Jinja2 (luzline/templates) and lays them out with KLayout from the kit's SG13_dev PCells: a row of devices with substrate taps between them, a channel of Metal3 tracks above it, and the MIM capacitors turned upside down in a second row above the channel, all joined by Metal2 columns. The design point's `wiring` section names the nets of a cell that carry current, each with its track width (`--wide NET=UM` of `python3 -m luzline.layout`). Those nets get tracks of that width, columns as wide as their device terminals allow, arrays of cuts, and resistors turned on their side with a Metal1 flag along each pin. A matched group (a run of like MOS devices with a dummy at each end) is placed at one pitch with no tap inside it, and `python3 -m luzline.layout.mirror GDS NETLIST CELL` checks its common centroid, its dummies, its pitch and the absence of taps. No GDS is committed.

| Cell | Ports | Contents |
|---|---|---|
| `dpa_cell` | IN OUT VB1 VB2 VM VCC VSS | the half-size npn13G2 cascode, its emitter drop of rppd and its bypass, the base feeds, the split VB2 bypass and the hold of the middle node to VM |
| `dpa_bias` | EN VB1 VB2 VM VCC VSS | the EN level shift and reference switch, a fast inverse of EN with two CMOS inverters, a delta-VBE core with its start-up and a VBE/R branch whose currents add into the sg13_lv_nmos mirror with dummies, the hv cascodes and PMOS sources, the VB1 replica with its base resistor on a node of its own that a switch joins to VB1 while EN is high, the VB2 source with its own switches, the clamp that holds VB2 one source-gate drop above VB1 and the two switches that hold its inner nodes at VSS once ENB is high, the turn-off (VB1's discharge, the two VB1 senses that hold ENB and release the clamp, and VB1's pull-down), the VB2 clamp to a VCC-derived level, the VB2 hold divider and the VM follower |
| `dpa_drain_loop` | LA LB VSS | the largest drain loop of the output line, a single-turn TopMetal2 loop with the kit's inductor marker, and a substrate tie |
| `dpa` | RFIN RFOUT VCC EN VSS | the block: the bias block, the DC block at RFIN, two input lines of loops terminated to VB1, eight gain cells, and the output line of loops from its back termination on VCC to RFOUT. Schematic only, no layout yet |

`luzline size` also sizes the lines at the typical corner. It runs one gain cell at the block's bias in ngspice, takes its Cin and Cout from the operating point (luzline/opcap.py), sizes the two input lines and the tapered output line (luzline/atl.py), writes the ladder netlist build/spice/dpa_lines.cir, and prints the per-node table with ZL and ZR at each output node. It stops with an error where a line's Bragg cutoff falls under the design point's margin or where the impedance looking left from an output node does not exceed the impedance looking right. The reference *Line equations of the dpa block* (doc/) holds the equations and the default design's table.

Next, `luzline size` writes the loop model build/spice/inductor2.lib, which signoff/dpa.toml includes in every simulation, and prints the loop that luzline/layout/loop.py draws for every line inductor from 60 pH to 0.6 nH. It builds the cell `dpa_drain_loop` from the largest drain loop, with its schematic, its GDS and the project's extracted netlist build/extract/dpa_drain_loop.spice, which luzline/extract.py writes from the kit's KLayout LVS deck and the model, because Magic cannot extract an inductor. It stops with an error where the metal under an inductor marker is not one open piece carrying both pins, which the kit's deck does not check. The reference *Loop inductor model* (doc/) holds the model's formulas and their verification.

Last, `luzline size` finds the rppd lengths of the line terminations from ngspice operating points, writes the loops' diameters and the terminations' lengths into the design point as `lines.sized`, and renders the block's schematic build/spice/dpa.spice from the design point. It stops with an error where a line inductor cannot be drawn as a loop. The `lines.sized` branch of design/dpa.json is therefore written by `luzline size`, and edits to it are overwritten. The reference *The dpa block on the schematic* (doc/) holds the block's schematic, its S-parameter results and the attempts at the design point.

The `sp` bench runs the block's schematic in the application fixture from 0.1 to 30 GHz in 50 MHz steps, and `python3 -m luzline.measure sp` prints the mean and lowest S21 and the highest S11 and S22 from 2 to 12 GHz, the lowest Edwards-Sinsky mu over the whole sweep, and the group delay ripple of S21. `signoff` holds the locked rows s21_avg, s21_min, s11 and mu to it at the four corners and the seven own corners of signoff/dpa.toml, and mc_s21_avg and mc_s21_min over 20 mismatch samples at tt, until the block has a layout.

Three more benches run the block's schematic in the same fixture at the specification's tone frequency. `tone` steps the available power of a 50 ohm source until past 1 dB compression, and `python3 -m luzline.measure tone` prints the output 1 dB compression point and the PAE there. `enable` raises EN with a small tone and lowers it again, prints the supply current with EN high and with EN low, and `python3 -m luzline.measure enable` prints the time from EN at 50 % until the output stays within 0.5 dB of its final level. `enable` raises EN a second time 1 us after it fell and takes the larger settling time of the two rises. `stress` takes every npn13G2 and sg13_lv_nmos of the block through the DC points with EN high and low, the enable transient with its tone, a longer one without it, a burst of 38 ns, EN raised again 130 ns after a pulse of 200 ns, and the tone sweep, and `python3 -m luzline.measure stress` prints the highest VCE, reverse VCB and VEB of any npn13G2 and the highest voltage across any sg13_lv_nmos, the tone sweep counted up to its 1 dB drive, and from the enable transient's supply current the tail (the charge drawn after EN falls, less the EN-low current, in ns of the on current) and the time until the supply current stays under 1 % of its on level. `signoff` holds the locked rows op1db, settle, ioff, vce, vcb, veb and mos and the project's rows tail and off to them on the schematic. The reference *The dpa block on the schematic* (doc/) describes the four benches, their checks and results.

One more bench, `bias`, runs on the cells and the bias block extracted with wire resistance at the four corners and the seven crossings that signoff/dpa.toml adds, in the application fixture (100 nH to VCC, 100 pF to 50 ohm). Its fixture also holds the DC path of the input lines, whose loops join each line's bases to its termination and bypass on VB1. It ramps VCC with EN low, raises EN and lowers it again in one run, ramps VCC over 100 ns with EN already high in a second run, and takes the EN-low point from the end of a third run that follows a VCC ramp of 100 ns with EN held low for 300 us; the post script refuses that point where VB2 still moves more than 0.2 mV in the run's last 20 us. `python3 -m luzline.measure bias` prints VB1 and VB2 on and off, the turn-on order, the turn-off ramp of the bias current, the highest sg13_lv_nmos voltage, the off and on currents, the cells' current with EN high, which the project's row bias_icells holds to 15.5 to 22 mA, and the highest VCE, VCB and VEB of every npn13G2, which the rows cell_vce, cell_vcb and cell_veb hold. The reference *Design review of the dpa block* (doc/) holds the review findings, their fixes and the figures of the last full run.

## Sign-off

The project needs the `signoff` tool, which judges the extracted block against the specification at every corner. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. Items that are not met yet are listed in signoff/pending.
