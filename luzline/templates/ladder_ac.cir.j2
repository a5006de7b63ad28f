ladder: the lines and their cells at the block's bias in ngspice AC, driven from each end with two far-end loads
{% from "fixture.inc.j2" import fixture, copies %}
{% set f = d.fixture %}
vcc vcc 0 DC {vdd}
ven en 0 DC {{ f.en_high | spice }}
{{ fixture(d, "vcc") -}}
{{ copies() -}}
xl rfin rfout cvb1 cvb2 cvm vcc 0 dpa_lines
* ports of the fixture's impedance behind ideal DC blocks, RFOUT fed by the fixture's choke
cinblock rfin inport 1
rin inport indrive {{ f.load | spice }}
vin indrive 0 DC 0 AC 0
loutchoke vcc rfout {{ f.choke | spice }}
coutblock rfout outport 1
rout outport outdrive {{ f.load | spice }}
vout outdrive 0 DC 0 AC 0
.control
set wr_vecnames
set wr_singlescale
{% for run in runs %}
alter vin ac = {{ run.input }}
alter vout ac = {{ run.output }}
{% for line in lines.all %}
{% set name = "rbt" if line is sameas lines.output else "rt" ~ line.prefix %}
alter r.xl.{{ name }} = {{ run.loads.get(name, line.termination) | spice }}
{% endfor %}
ac dec {{ sweep.points }} {{ sweep.start | spice }} {{ sweep.stop | spice }}
{% for name, expression in probes %}
let {{ name }}_re = real({{ expression }})
let {{ name }}_im = imag({{ expression }})
{% endfor %}
wrdata ladder_{{ run.name }}.txt {{ columns }}
{% endfor %}
.endc
.end
