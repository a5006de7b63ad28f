dpa_cell stress bench: the cells and the bias block in the output bias tee of the fixture
{% from "fixture.inc.j2" import fixture, input %}
{% set f = d.fixture %}
{% set cells = d.block.cells | whole %}
vvcc vcc 0 DC {vdd} PWL(0 0 1u {vdd})
ven en 0 DC 0 PULSE(0 {{ f.en_high | spice }} 3u {{ f.edge | spice }} {{ f.edge | spice }} 1.5u 20u)
{{ fixture(d, "vcc", lines=True) -}}
.control
set wr_vecnames
set wr_singlescale
op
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
{{ stress() -}}
wrdata stress_off.txt {% for cell in range(1, cells + 1) %}vce_xc{{ cell }}_q1 vcb_xc{{ cell }}_q1 veb_xc{{ cell }}_q1 vce_xc{{ cell }}_q2 vcb_xc{{ cell }}_q2 veb_xc{{ cell }}_q2 {% endfor %}vce_xb_qa vcb_xb_qa veb_xb_qa vce_xb_qb vcb_xb_qb veb_xb_qb vce_xb_qr1 vcb_xb_qr1 veb_xb_qr1 vce_xb_ql vcb_xb_ql veb_xb_ql
tran 1n 8u
{{ stress() -}}
wrdata stress_tran.txt {% for cell in range(1, cells + 1) %}vce_xc{{ cell }}_q1 vcb_xc{{ cell }}_q1 veb_xc{{ cell }}_q1 vce_xc{{ cell }}_q2 vcb_xc{{ cell }}_q2 veb_xc{{ cell }}_q2 {% endfor %}vce_xb_qa vcb_xb_qa veb_xb_qa vce_xb_qb vcb_xb_qb veb_xb_qb vce_xb_qr1 vcb_xb_qr1 veb_xb_qr1 vce_xb_ql vcb_xb_ql veb_xb_ql
.endc
.end
