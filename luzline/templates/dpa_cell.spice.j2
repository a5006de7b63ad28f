{% set c = d.cell %}
.subckt dpa_cell IN OUT VB1 VB2 VM VCC VSS
* cascode
xq1 mid IN e1 VSS npn13G2 Nx={{ c.q1.emitters | whole }}
xq2 OUT b2 mid VSS npn13G2 Nx={{ c.q2.emitters | whole }}
* emitter drop, bypassed at RF
xre1 e1 e2 VSS rppd w={{ c.emitter_top.width | spice }} l={{ c.emitter_top.length | spice }}
xre2 e2 VSS VSS rppd w={{ c.emitter_bottom.width | spice }} l={{ c.emitter_bottom.length | spice }}
xce e2 VSS cap_cmim w={{ c.emitter_bypass.width | spice }} l={{ c.emitter_bypass.length | spice }}
* base feeds
xrb1 VB1 IN VSS rppd w={{ c.base1_feed.width | spice }} l={{ c.base1_feed.length | spice }}
xrb2 VB2 b2 VSS rsil w={{ c.base2_feed.width | spice }} l={{ c.base2_feed.length | spice }}
* the VB2 bypass is split between VCC and VSS, so that Q2's base follows a VCC ramp
xcbt VCC b2 cap_cmim w={{ c.base2_top.width | spice }} l={{ c.base2_top.length | spice }}
xcbb b2 VSS cap_cmim w={{ c.base2_bottom.width | spice }} l={{ c.base2_bottom.length | spice }}
* the middle node's hold: while Q1 carries less than a few microamperes, the middle node sits
* near VM instead of floating up under VB2, and Q2 gets a defined current as VB2 rises
xrm mid VM VSS rhigh w={{ c.mid_hold.width | spice }} l={{ c.mid_hold.length | spice }}
.ends dpa_cell
