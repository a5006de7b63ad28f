dpa_cell stress bench: the cells and the bias block in the output bias tee of the fixture
* The block's cells share OUT, fed from VCC through the fixture's choke and loaded by
* 50 ohm through its DC block. Each cell's IN is its own input-line tap, held at DC by
* its base1_feed from VB1. First the DC point with VCC on and EN low (off levels), then
* a transient: VCC ramps from 0 within 1 us with EN low, EN rises at 3 us (on levels)
* and falls at 4.5 us, and the run goes on to 8 us. Every npn13G2's VCE, VCB and VEB
* (collector over emitter, collector over base, emitter over base) are written out,
* and python3 -m luzline.measure stress picks the highest of each.
{% set f = d.fixture %}
{% set cells = d.block.cells | whole %}
vvcc vcc 0 DC {vdd} PWL(0 0 1u {vdd})
ven en 0 DC 0 PULSE(0 {{ f.en_high | spice }} 3u {{ f.edge | spice }} {{ f.edge | spice }} 1.5u 20u)
xb en vb1 vb2 vcc 0 dpa_bias
{% for cell in range(1, cells + 1) %}
xc{{ cell }} in{{ cell }} out vb1 vb2 vcc 0 dpa_cell
{% endfor %}
lch vcc out {{ f.choke | spice }}
cdc out load {{ f.dc_block | spice }}
rload load 0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale
op
{% macro stress() %}
{% for cell in range(1, cells + 1) %}
let vce_xc{{ cell }}_q1 = v(xc{{ cell }}.mid) - v(xc{{ cell }}.e1)
let vcb_xc{{ cell }}_q1 = v(xc{{ cell }}.mid) - v(in{{ cell }})
let veb_xc{{ cell }}_q1 = v(xc{{ cell }}.e1) - v(in{{ cell }})
let vce_xc{{ cell }}_q2 = v(out) - v(xc{{ cell }}.mid)
let vcb_xc{{ cell }}_q2 = v(out) - v(xc{{ cell }}.b2)
let veb_xc{{ cell }}_q2 = v(xc{{ cell }}.mid) - v(xc{{ cell }}.b2)
{% endfor %}
let vce_xb_qr1 = v(vb1) - v(xb.er)
let vcb_xb_qr1 = v(vb1) - v(vb1)
let veb_xb_qr1 = v(xb.er) - v(vb1)
let vce_xb_ql = v(vb2) - v(xb.fl)
let vcb_xb_ql = v(vb2) - v(vb2)
let veb_xb_ql = v(xb.fl) - v(vb2)
{% endmacro %}
{{ stress() -}}
wrdata stress_off.txt {% for cell in range(1, cells + 1) %}vce_xc{{ cell }}_q1 vcb_xc{{ cell }}_q1 veb_xc{{ cell }}_q1 vce_xc{{ cell }}_q2 vcb_xc{{ cell }}_q2 veb_xc{{ cell }}_q2 {% endfor %}vce_xb_qr1 vcb_xb_qr1 veb_xb_qr1 vce_xb_ql vcb_xb_ql veb_xb_ql
tran 0.5n 8u
{{ stress() -}}
wrdata stress_tran.txt {% for cell in range(1, cells + 1) %}vce_xc{{ cell }}_q1 vcb_xc{{ cell }}_q1 veb_xc{{ cell }}_q1 vce_xc{{ cell }}_q2 vcb_xc{{ cell }}_q2 veb_xc{{ cell }}_q2 {% endfor %}vce_xb_qr1 vcb_xb_qr1 veb_xb_qr1 vce_xb_ql vcb_xb_ql veb_xb_ql
.endc
.end
