{% set b = d.bias %}
{% macro chain(name, top, bottom, part, model="rhigh") %}
{% set last = part.segments | whole %}
{% for index in range(1, last + 1) %}
x{{ name }}{{ index }} {{ top if index == 1 else name ~ "_" ~ (index - 1) }} {{ bottom if index == last else name ~ "_" ~ index }} VSS {{ model }} w={{ part.width | spice }} l={{ part.length | spice }}
{% endfor %}
{% endmacro %}
{% macro mos(name, drain, gate, source, bulk, model, part) %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} {{ bulk }} {{ model }} w={{ part.width | spice }} l={{ part.length | spice }} ng={{ part.fingers | whole }}
{% endmacro %}
{% macro res(name, first, second, model, part) %}
x{{ name }} {{ first }} {{ second }} VSS {{ model }} w={{ part.width | spice }} l={{ part.length | spice }}
{% endmacro %}
.subckt dpa_bias EN VB1 VB2 VM VCC VSS
* enable level shift and reference switch
{{ mos("nls", "enb", "EN", "VSS", "VSS", "sg13_hv_nmos", b.level_shift) -}}
{{ chain("rpu", "VCC", "enb", b.pull_up) -}}
* pull_up_cap holds ENB at VCC during a VCC ramp and slows its rise, so the reference ramps down
xcr VCC enb cap_cmim w={{ b.pull_up_cap.width | spice }} l={{ b.pull_up_cap.length | spice }}
{{ mos("pref", "vr", "enb", "VCC", "VCC", "sg13_hv_pmos", b.switch) -}}
* a weak pull-down holds the reference supply at VSS with EN low
{{ mos("vrd", "vr", "enb", "VSS", "VSS", "sg13_hv_nmos", b.supply_pull_down) -}}
* delta-VBE core
{{ mos("p1", "pb", "pb", "vr", "vr", "sg13_hv_pmos", b.core_source) -}}
{{ mos("p2", "vbe", "pb", "vr", "vr", "sg13_hv_pmos", b.core_source) -}}
xqa vbe vbe VSS VSS npn13G2 Nx={{ b.core_unit.emitters | whole }}
{{ res("rk", "pb", "kb", "rhigh", b.core_collector) -}}
* kb is clamped one gate drop above vbe while the core has not started
{{ mos("mk", "kb", "kb", "vbe", "VSS", "sg13_hv_nmos", b.core_clamp) -}}
* kb's bypass holds qb's collector down while the reference supply rises faster than the core starts
xckb kb VSS cap_cmim w={{ b.core_collector_cap.width | spice }} l={{ b.core_collector_cap.length | spice }}
xqb kb vbe eb VSS npn13G2 Nx={{ b.core_array.emitters | whole }}
{{ res("rp", "eb", "VSS", "rppd", b.ptat_resistor) -}}
* vbe copied onto rc through two matched gate-source drops
{{ mos("pc", "pc", "pc", "vr", "vr", "sg13_hv_pmos", b.ctat_source) -}}
{{ mos("pa", "ga", "pc", "vr", "vr", "sg13_hv_pmos", b.ctat_source) -}}
{{ mos("ma", "ga", "ga", "vbe", "VSS", "sg13_hv_nmos", b.ctat_follower) -}}
{{ mos("mb", "pc", "ga", "c", "VSS", "sg13_hv_nmos", b.ctat_follower) -}}
* a trickle from the core starts the vbe copy
{{ mos("p6", "ga", "pb", "vr", "vr", "sg13_hv_pmos", b.ctat_trickle) -}}
{{ res("rc", "c", "VSS", "rppd", b.ctat_resistor) -}}
* sum of both currents into the mirror, through the cascode diode
{{ mos("nd", "ncg", "ncg", "ng", "VSS", "sg13_hv_nmos", b.cascode) -}}
{{ mos("p3", "ncg", "pb", "vr", "vr", "sg13_hv_pmos", b.core_source) -}}
{{ mos("p5", "ncg", "pc", "vr", "vr", "sg13_hv_pmos", b.ctat_source) -}}
* start-up, released once a copy of the core current outweighs msd
{{ mos("p4", "st", "pb", "vr", "vr", "sg13_hv_pmos", b.core_source) -}}
{{ mos("msd", "st", "vr", "VSS", "VSS", "sg13_hv_nmos", b.start_sink) -}}
{{ mos("pst", "vbe", "st", "vr", "vr", "sg13_hv_pmos", b.start_source) -}}
* mirror, common-centroid with dummies
{{ mos("md1", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m0a", "ng", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m1a", "nm", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m1b", "nm", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("m0b", "ng", "ng", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
{{ mos("md2", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos", b.mirror) -}}
* hv cascode, PMOS diode and the two sources
{{ mos("nc1", "pg", "ncg", "nm", "VSS", "sg13_hv_nmos", b.cascode) -}}
{{ mos("pd", "pg", "pg", "VCC", "VCC", "sg13_hv_pmos", b.pmos_diode) -}}
{{ mos("pm1", "VB1", "pg", "VCC", "VCC", "sg13_hv_pmos", b.vb1_source) -}}
* VB2's source takes its supply through a switch of its own, which ENB opens together with the
* reference's, so that VB2 falls with the cells' current when EN falls; the bypass resistor still
* lets a few tens of uA through, so that VB2 does not fall ahead of the cells' current
{{ mos("psw", "vs2", "enb", "VCC", "VCC", "sg13_hv_pmos", b.vb2_switch) -}}
{{ res("rsb", "VCC", "vs2", "rppd", b.vb2_switch_bypass) -}}
{{ mos("pm2", "VB2", "pg", "vs2", "VCC", "sg13_hv_pmos", b.vb2_source) -}}
* VB1 replica, its base resistor matched to the cells' base current
xqr1 VB1 rb er VSS npn13G2 Nx={{ b.vb1_replica.emitters | whole }}
{{ chain("rbr", "VB1", "rb", b.vb1_base, "rppd") -}}
{{ res("rer", "er", "VSS", "rppd", b.vb1_degeneration) -}}
{{ res("rpd1", "VB1", "VSS", "rppd", b.vb1_pull_down) -}}
xcb1 VB1 VSS cap_cmim w={{ b.vb1_bypass.width | spice }} l={{ b.vb1_bypass.length | spice }}
* VB2 clamp, which discharges VB2 as the cell current falls
xql VB2 VB2 fl VSS npn13G2 Nx={{ b.vb2_clamp.emitters | whole }}
{{ mos("pf", "VSS", "vref", "fl", "fl", "sg13_hv_pmos", b.clamp_follower) -}}
{{ chain("rft", "VCC", "vmg", b.clamp_top) -}}
{{ chain("rfm", "vmg", "vref", b.clamp_tap) -}}
{{ chain("rfb", "vref", "VSS", b.clamp_bottom) -}}
xcf VCC vref cap_cmim w={{ b.clamp_cap.width | spice }} l={{ b.clamp_cap.length | spice }}
* VB2 follows VB1: once the reference supply is up, and until ENB has risen after EN fell, VB2
* stays within one source-gate drop above VB1, so that VB2 rises with the cells' current and not
* ahead of it, also when EN falls again before the cells have turned on
{{ mos("pts", "vt1", "enb", "VB2", "VB2", "sg13_hv_pmos", b.track_gate) -}}
{{ mos("pt", "vt2", "VB1", "vt1", "vt1", "sg13_hv_pmos", b.track_follower) -}}
{{ mos("nt", "vt2", "vr", "VSS", "VSS", "sg13_hv_nmos", b.track_switch) -}}
* VM, the cells' middle-node hold: a source follower from a tap of the clamp divider that sinks
* what the cells' hold resistors carry, and a pull-up from VCC that sets its level with EN low
{{ mos("pv", "VSS", "vmg", "VM", "VM", "sg13_hv_pmos", b.mid_follower) -}}
{{ chain("rvm", "VCC", "VM", b.mid_pull_up) -}}
* the tap's bypass is split between VCC and VSS in the divider's ratio, so that the tap follows a VCC ramp
xcvt VCC vmg cap_cmim w={{ b.mid_gate_top.width | spice }} l={{ b.mid_gate_top.length | spice }}
xcvg vmg VSS cap_cmim w={{ b.mid_gate_bottom.width | spice }} l={{ b.mid_gate_bottom.length | spice }}
* VM's bypass goes to VCC, so that VM starts high on a VCC ramp and the follower pulls it down
xcvm VCC VM cap_cmim w={{ b.mid_cap.width | spice }} l={{ b.mid_cap.length | spice }}
* VB2 hold divider for EN low
{{ chain("rht", "VCC", "VB2", b.hold_top) -}}
{{ chain("rhb", "VB2", "VSS", b.hold_bottom) -}}
.ends dpa_bias
