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
{{ chain("rpu", "VCC", "enb", b.pull_up, "rppd") -}}
* pull_up_cap holds ENB at VCC during a VCC ramp, so the reference stays off
xcr VCC enb cap_cmim w={{ b.pull_up_cap.width | spice }} l={{ b.pull_up_cap.length | spice }}
* fast inverse of EN and two CMOS inverters of it at the VCC level
{{ mos("nfi", "enf", "EN", "VSS", "VSS", "sg13_hv_nmos", b.fast_inverter) -}}
{{ chain("rfi", "VCC", "enf", b.fast_pull_up, "rppd") -}}
{{ mos("pfi", "enh", "enf", "VCC", "VCC", "sg13_hv_pmos", b.inverter_pmos) -}}
{{ mos("nfh", "enh", "enf", "VSS", "VSS", "sg13_hv_nmos", b.inverter_nmos) -}}
{{ mos("pfd", "enl", "enh", "VCC", "VCC", "sg13_hv_pmos", b.buffer_pmos) -}}
{{ mos("nfd", "enl", "enh", "VSS", "VSS", "sg13_hv_nmos", b.buffer_nmos) -}}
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
{{ mos("pm1", "vq", "pg", "VCC", "VCC", "sg13_hv_pmos", b.vb1_source) -}}
* VB2's source is switched off when EN falls; its bypass keeps a little over a hundred uA in it
* until ENB rises, so that VB2 rests between the clamp to VB1 and the clamp to the VCC-derived level
{{ mos("psw", "vs2", "enl", "VCC", "VCC", "sg13_hv_pmos", b.vb2_switch) -}}
{{ mos("psb", "sb", "enb", "VCC", "VCC", "sg13_hv_pmos", b.vb2_bypass_switch) -}}
{{ res("rsb", "sb", "vs2", "rppd", b.vb2_switch_bypass) -}}
* a long PMOS keeps VB2's source defined while both of its switches are open
{{ mos("pkv", "vs2", "VSS", "VCC", "VCC", "sg13_hv_pmos", b.vb2_source_keeper) -}}
{{ mos("pm2", "VB2", "pg", "vs2", "VCC", "sg13_hv_pmos", b.vb2_source) -}}
* VB1 replica, its base resistor matched to the cells' base current; pm1 and the replica keep their
* own node vq, which one switch joins to VB1 while EN is high
xqr1 vq rb er VSS npn13G2 Nx={{ b.vb1_replica.emitters | whole }}
{{ chain("rbr", "vq", "rb", b.vb1_base, "rppd") -}}
{{ mos("nb1", "vq", "enh", "VB1", "VSS", "sg13_hv_nmos", b.vb1_switch) -}}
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
* VB2 follows VB1: once the reference supply is up VB2 stays within one source-gate drop above VB1,
* so that VB2 rises with the cells' current and not ahead of it; after EN falls the clamp lets go
* while the cells still carry current, and holds again once VB1 is low (rl high)
{{ mos("pts", "vt1", "enb", "VB2", "VB2", "sg13_hv_pmos", b.track_gate) -}}
{{ mos("pt", "vt2", "VB1", "vt1", "vt1", "sg13_hv_pmos", b.track_follower) -}}
{{ mos("nt", "vt2", "vr", "vt3", "VSS", "sg13_hv_nmos", b.track_switch) -}}
{{ mos("ntr", "vt3", "rl", "VSS", "VSS", "sg13_hv_nmos", b.track_release) -}}
* EN high closes the clamp at once, because rl recovers through rrl only after tens of ns and EN
* raised again late in a turn-off let VB2 run ahead of VB1
{{ mos("nth", "vt3", "enh", "VSS", "VSS", "sg13_hv_nmos", b.track_release) -}}
* once the turn-off has ended ENB opens pts, and vt1 and vt2 would float between off devices: ENB
* holds both at VSS, so that the next rise starts from the same state
{{ mos("nvt1", "vt1", "enb", "VSS", "VSS", "sg13_hv_nmos", b.track_pull_down_switch) -}}
{{ mos("nvt2", "vt2", "enb", "VSS", "VSS", "sg13_hv_nmos", b.track_pull_down_switch) -}}
* turn-off: VB1 is left to its bypass and discharged through rdis, the cells' bases and rpd1 at a few
* mV/ns; qk holds ENB low and so the reference on until VB1 has fallen to a few percent of the cells'
* current, and qk2, which trips lower, releases the clamp to VB1 while VB1 is above that. Both see VB1
* only after EN falls, because their base-collector junctions would draw VB1's current while NLS
* holds ENB low
{{ mos("nkb", "VB1", "enl", "kqb", "VSS", "sg13_hv_nmos", b.sense_pass) -}}
{{ mos("nkd", "kqb", "enh", "VSS", "VSS", "sg13_hv_nmos", b.sense_hold) -}}
* hv cascodes on VM keep both collectors under VM, so that VCE stays under its limit while the
* senses are off
xqk kc kqb ek VSS npn13G2 Nx={{ b.sense.emitters | whole }}
{{ mos("nkc", "enb", "VM", "kc", "VSS", "sg13_hv_nmos", b.sense_cascode) -}}
{{ res("rke", "ek", "VSS", "rppd", b.sense_degeneration) -}}
xqk2 kc2 kqb ek2 VSS npn13G2 Nx={{ b.clamp_sense.emitters | whole }}
{{ mos("nkc2", "rl", "VM", "kc2", "VSS", "sg13_hv_nmos", b.sense_cascode) -}}
{{ res("rk2", "ek2", "VSS", "rppd", b.clamp_sense_degeneration) -}}
{{ chain("rrl", "VCC", "rl", b.clamp_sense_pull_up) -}}
{{ mos("ndis", "vd", "enl", "VSS", "VSS", "sg13_hv_nmos", b.discharge_switch) -}}
{{ chain("rdis", "VB1", "vd", b.discharge, "rppd") -}}
* ENB pulls VB1 to VSS once the cells are off, and with it vq, which would float once pm1 stops
{{ mos("nvb", "VB1", "enb", "VSS", "VSS", "sg13_hv_nmos", b.vb1_pull_down_switch) -}}
{{ mos("nvq", "vq", "enb", "VSS", "VSS", "sg13_hv_nmos", b.vb1_pull_down_switch) -}}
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
