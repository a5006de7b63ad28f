dpa_bias bench: the bias block and the cells in the output bias tee of the fixture, VB1 and VB2 on and off, their order, the ramp-down, the off current, and every npn13G2's VCE, VCB and VEB over a VCC ramp with EN low, both EN edges and a VCC ramp with EN high
{% from "fixture.inc.j2" import fixture, input %}
{% set f = d.fixture %}
{% set cells = d.block.cells | whole %}
{# VCC ramps up with EN low, EN rises after EN_RISE, stays high for EN_ON, and the run follows the
   slow tail after EN falls up to STOP, on STEP #}
{% set ramp, en_rise, en_on, stop, step = 1e-6, 3e-6, 1.5e-6, 8e-6, 1e-9 %}
{# the second run ramps both supplies over RAMP_ON with EN high from the start and follows them for
   SETTLE. RAMP_ON is the shortest ramp tried at which every npn13G2 holds its limits at every corner #}
{% set ramp_on, settle = 100e-9, 1.5e-6 %}
{# the EN-low run ramps like the second one and follows the supplies for OFF_SETTLE on OFF_STEP #}
{% set off_settle, off_step = 300e-6, 500e-9 %}
* KLU factors the extracted netlists' matrix about nine times faster than ngspice's default solver,
* with the same figures at every corner (Design review of the dpa block, section Bench run time)
.options klu
* Gear integration, because with the trapezoid rule the run stopped at EN's fall at fast_hot_low
.options method=gear
* the bias block and the cells on their own supplies, which ramp together from 0 V
vbias vccb 0 DC {vdd} PWL(0 0 {{ ramp | spice }} {vdd})
vcells vcc 0 DC {vdd} PWL(0 0 {{ ramp | spice }} {vdd})
ven en 0 DC 0 PULSE(0 {{ f.en_high | spice }} {{ en_rise | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ en_on | spice }} 20u)
{{ fixture(d, "vccb", lines=True) -}}
.control
set wr_vecnames
set wr_singlescale
{% macro stress() %}
{% for cell in range(1, cells + 1) %}
let vce_xc{{ cell }}_q1 = v(xc{{ cell }}.mid) - v(xc{{ cell }}.e1)
let vcb_xc{{ cell }}_q1 = v(xc{{ cell }}.mid) - v({{ input(d, cell) }})
let veb_xc{{ cell }}_q1 = v(xc{{ cell }}.e1) - v({{ input(d, cell) }})
let vce_xc{{ cell }}_q2 = v(out) - v(xc{{ cell }}.mid)
let vcb_xc{{ cell }}_q2 = v(out) - v(xc{{ cell }}.b2)
let veb_xc{{ cell }}_q2 = v(xc{{ cell }}.mid) - v(xc{{ cell }}.b2)
{% endfor %}
let vce_xb_qa = v(xb.vbe)
let vcb_xb_qa = v(xb.vbe) - v(xb.vbe)
let veb_xb_qa = -v(xb.vbe)
let vce_xb_qb = v(xb.kb) - v(xb.eb)
let vcb_xb_qb = v(xb.kb) - v(xb.vbe)
let veb_xb_qb = v(xb.eb) - v(xb.vbe)
let vce_xb_qr1 = v(vb1) - v(xb.er)
let vcb_xb_qr1 = v(vb1) - v(xb.rb)
let veb_xb_qr1 = v(xb.er) - v(xb.rb)
let vce_xb_ql = v(vb2) - v(xb.fl)
let vcb_xb_ql = v(vb2) - v(vb2)
let veb_xb_ql = v(xb.fl) - v(vb2)
{% endmacro %}
{% set columns %}{% for cell in range(1, cells + 1) %}vce_xc{{ cell }}_q1 vcb_xc{{ cell }}_q1 veb_xc{{ cell }}_q1 vce_xc{{ cell }}_q2 vcb_xc{{ cell }}_q2 veb_xc{{ cell }}_q2 {% endfor %}vce_xb_qa vcb_xb_qa veb_xb_qa vce_xb_qb vcb_xb_qb veb_xb_qb vce_xb_qr1 vcb_xb_qr1 veb_xb_qr1 vce_xb_ql vcb_xb_ql veb_xb_ql{% endset %}

* VCC ramps up over {{ ramp * 1e6 }} us with EN low, EN rises at {{ en_rise * 1e6 }} us and falls {{ en_on * 1e6 }} us later
tran {{ step | spice }} {{ stop | spice }}
let en = v(en)
let vb1 = v(vb1)
let vb2 = v(vb2)
let ng = v(xb.ng)
let nm = v(xb.nm)
let icells = -i(vcells)
let ibias = -i(vbias)
wrdata bias_tran.txt en vb1 vb2 ng nm icells ibias
{{ stress() -}}
wrdata stress_tran.txt {{ columns }}

* both supplies ramp from 0 V over {{ ramp_on | spice }}s with EN high from the start
let supply = @vcells[dc]
alter @ven[pwl] = [ 0 {{ f.en_high | spice }} ]
alter @vbias[pwl] = [ 0 0 {{ ramp_on | spice }} $&supply ]
alter @vcells[pwl] = [ 0 0 {{ ramp_on | spice }} $&supply ]
tran {{ step | spice }} {{ (ramp_on + settle) | spice }}
{{ stress() -}}
wrdata stress_ramp.txt {{ columns }}

* the EN-low point: both supplies ramp from 0 V over {{ ramp_on | spice }}s with EN held low, and the run
* follows them for {{ off_settle | spice }}s on steps of {{ off_step | spice }}s, by when every node has
* settled; its last point stands for the DC point, which Newton's method from zero did not find at
* every corner on the extracted cells
alter @ven[pwl] = [ 0 0 ]
tran {{ off_step | spice }} {{ off_settle | spice }}
let last = length(time) - 1
let ioff_ua = -(i(vbias)[last] + i(vcells)[last]) * 1e6
let vb1_off_v = v(vb1)[last]
let vb2_off_v = v(vb2)[last]
print ioff_ua vb1_off_v vb2_off_v
let vb2 = v(vb2)
let ng = v(xb.ng)
let nm = v(xb.nm)
wrdata bias_off.txt vb2 ng nm
{{ stress() -}}
wrdata stress_off.txt {{ columns }}
.endc
.end
