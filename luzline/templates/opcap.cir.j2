opcap: one gain cell at the block's bias, its operating point and its port admittance
{% from "fixture.inc.j2" import fixture, copies %}
{% set f = d.fixture %}
vcc vcc 0 DC {vdd}
ven en 0 DC {{ f.en_high | spice }}
{{ fixture(d, "vcc") -}}
{{ copies() -}}
* the cell under test, with its output held at VCC as the choke holds the line
vout tout 0 DC {vdd} AC 0
vin tdrive 0 DC 0 AC 0
cdrive tdrive tin 1
xdut tin tout cvb1 cvb2 cvm vcc 0 dpa_cell
.control
op
{% for device in devices %}
{% if device.kind == "npn" %}
{% for name in npn_point %}
let {{ device.name }}_{{ name }} = @q.xdut.{{ device.name }}.qnpn13g2[{{ name }}]
{% endfor %}
{% for name in npn_model %}
let {{ device.name }}_{{ name }} = @xdut.{{ device.name }}:npn13g2_nx_vbic[{{ name }}]
{% endfor %}
let {{ device.name }}_rsub = @r.xdut.{{ device.name }}.rsub[resistance]
let {{ device.name }}_csub = @c.xdut.{{ device.name }}.csub[capacitance]
let {{ device.name }}_heating = v(xdut.{{ device.name }}.t)
print {% for name in npn_point + npn_model %}{{ device.name }}_{{ name }} {% endfor %}{{ device.name }}_rsub {{ device.name }}_csub {{ device.name }}_heating
{% elif device.kind == "resistor" %}
let {{ device.name }}_r = @n.xdut.{{ device.name }}.nr1[r_dc]
print {{ device.name }}_r
{% elif device.kind == "capacitor" %}
let {{ device.name }}_r = @r.xdut.{{ device.name }}.r1[resistance]
let {{ device.name }}_c = @c.xdut.{{ device.name }}.c1[capacitance]
print {{ device.name }}_r {{ device.name }}_c
{% endif %}
{% endfor %}
let cell_ic = -i(vout)
print cell_ic
{% if sweep %}
set wr_vecnames
set wr_singlescale
alter vin ac = 1
ac lin {{ sweep.points }} {{ sweep.start | spice }} {{ sweep.stop | spice }}
let drive = v(tin)
let y11 = -i(vin) / drive
let y21 = -i(vout) / drive
let y11_re = real(y11)
let y11_im = imag(y11)
let y21_re = real(y21)
let y21_im = imag(y21)
wrdata opcap_in.txt y11_re y11_im y21_re y21_im
alter vin ac = 0
alter vout ac = 1
ac lin {{ sweep.points }} {{ sweep.start | spice }} {{ sweep.stop | spice }}
let y22 = -i(vout)
let y12 = -i(vin)
let y22_re = real(y22)
let y22_im = imag(y22)
let y12_re = real(y12)
let y12_im = imag(y12)
wrdata opcap_out.txt y22_re y22_im y12_re y12_im
{% endif %}
.endc
.end
