* dpa_cell: one half-size npn13G2 cascode of the distributed amplifier
* IN is the input line tap, fed at DC from VB1 through base1_feed; Q1's emitter
* drops about 0.35 V across emitter_top and emitter_bottom, bypassed at RF by a MIM.
* VB2 reaches Q2's base through base2_feed; the MIM pair base2_top and base2_bottom
* bypasses it at RF and splits a VCC step between VCC and VSS, so that the base of
* Q2 follows a supply ramp while the bias block is still off.
{% set c = d.cell %}
.subckt dpa_cell IN OUT VB1 VB2 VCC VSS
xq1 mid IN e1 VSS npn13G2 Nx={{ c.q1.emitters | whole }}
xq2 OUT b2 mid VSS npn13G2 Nx={{ c.q2.emitters | whole }}
xre1 e1 e2 VSS rsil w={{ c.emitter_top.width | spice }} l={{ c.emitter_top.length | spice }}
xre2 e2 VSS VSS rppd w={{ c.emitter_bottom.width | spice }} l={{ c.emitter_bottom.length | spice }}
xce e2 VSS cap_cmim w={{ c.emitter_bypass.width | spice }} l={{ c.emitter_bypass.length | spice }}
xrb1 VB1 IN VSS rppd w={{ c.base1_feed.width | spice }} l={{ c.base1_feed.length | spice }}
xrb2 VB2 b2 VSS rsil w={{ c.base2_feed.width | spice }} l={{ c.base2_feed.length | spice }}
xcbt VCC b2 cap_cmim w={{ c.base2_top.width | spice }} l={{ c.base2_top.length | spice }}
xcbb b2 VSS cap_cmim w={{ c.base2_bottom.width | spice }} l={{ c.base2_bottom.length | spice }}
.ends dpa_cell
