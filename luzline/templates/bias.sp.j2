dpa_bias bench: VB1 and VB2 on and off, their order, the ramp-down and the off current
{% from "fixture.inc.j2" import fixture %}
{% set f = d.fixture %}
vbias vccb 0 DC {vdd}
vcells vcc 0 DC {vdd}
ven en 0 DC 0 PULSE(0 {{ f.en_high | spice }} 0.5u {{ f.edge | spice }} {{ f.edge | spice }} 1.5u 20u)
{{ fixture(d, "vccb", lines=True) -}}
.control
set wr_vecnames
set wr_singlescale
op
let ioff_ua = -(i(vbias) + i(vcells)) * 1e6
let vb1_off_v = v(vb1)
let vb2_off_v = v(vb2)
print ioff_ua vb1_off_v vb2_off_v
tran 1n 4u
let en = v(en)
let vb1 = v(vb1)
let vb2 = v(vb2)
let ng = v(xb.ng)
let nm = v(xb.nm)
let icells = -i(vcells)
let ibias = -i(vbias)
wrdata bias_tran.txt en vb1 vb2 ng nm icells ibias
.endc
.end
