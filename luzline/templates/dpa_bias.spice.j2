{% set b = d.bias %}
{% macro chain(name, top, bottom, part) %}
{% set last = part.segments | whole %}
{% for index in range(1, last + 1) %}
x{{ name }}{{ index }} {{ top if index == 1 else name ~ "_" ~ (index - 1) }} {{ bottom if index == last else name ~ "_" ~ index }} VSS rhigh w={{ part.width | spice }} l={{ part.length | spice }}
{% endfor %}
{% endmacro %}
{% macro mos(name, drain, gate, source, bulk, model, part) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ part.width | spice }} l={{ part.length | spice }} ng={{ part.fingers | whole }}
{% endmacro %}
.subckt dpa_bias EN VB1 VB2 VCC VSS
* enable level shift and reference switch
{{ mos("nls", "enb", "EN", "VSS", "VSS", "sg13_hv_nmos", b.level_shift) -}}
{{ chain("rpu", "VCC", "enb", b.pull_up) -}}
* pull_up_cap holds ENB at VCC during a VCC ramp and slows its fall, so the reference ramps down
xcr VCC enb cap_cmim w={{ b.pull_up_cap.width | spice }} l={{ b.pull_up_cap.length | spice }}
{{ mos("pref", "na", "enb", "VCC", "VCC", "sg13_hv_pmos", b.switch) -}}
xrra na nc VSS rppd w={{ b.reference_top.width | spice }} l={{ b.reference_top.length | spice }}
xrrb nc ng VSS rppd w={{ b.reference_bottom.width | spice }} l={{ b.reference_bottom.length | spice }}
* mirror, common-centroid with dummies
{{ mos("md1", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m0a", "ng", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m1a", "nm", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m1b", "nm", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m0b", "ng", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("md2", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
* hv cascode, PMOS diode and the two sources
{{ mos("nc1", "pg", "nc", "nm", "VSS", "sg13_hv_nmos", b.cascode) -}}
{{ mos("pd", "pg", "pg", "VCC", "VCC", "sg13_hv_pmos", b.pmos_diode) -}}
{{ mos("pm1", "VB1", "pg", "VCC", "VCC", "sg13_hv_pmos", b.vb1_source) -}}
{{ mos("pm2", "VB2", "pg", "VCC", "VCC", "sg13_hv_pmos", b.vb2_source) -}}
* VB1 replica
xqr1 VB1 VB1 er VSS npn13G2 Nx={{ b.vb1_replica.emitters | whole }}
xrer er VSS VSS rppd w={{ b.vb1_degeneration.width | spice }} l={{ b.vb1_degeneration.length | spice }}
xrpd1 VB1 VSS VSS rppd w={{ b.vb1_pull_down.width | spice }} l={{ b.vb1_pull_down.length | spice }}
xcb1 VB1 VSS cap_cmim w={{ b.vb1_bypass.width | spice }} l={{ b.vb1_bypass.length | spice }}
* VB2 clamp, which discharges VB2 as the cell current falls
xql VB2 VB2 fl VSS npn13G2 Nx={{ b.vb2_clamp.emitters | whole }}
{{ mos("pf", "VSS", "vref", "fl", "fl", "sg13_hv_pmos", b.clamp_follower) -}}
{{ chain("rft", "VCC", "vref", b.clamp_top) -}}
{{ chain("rfb", "vref", "VSS", b.clamp_bottom) -}}
xcf VCC vref cap_cmim w={{ b.clamp_cap.width | spice }} l={{ b.clamp_cap.length | spice }}
* VB2 hold divider for EN low
{{ chain("rht", "VCC", "VB2", b.hold_top) -}}
{{ chain("rhb", "VB2", "VSS", b.hold_bottom) -}}
.ends dpa_bias
