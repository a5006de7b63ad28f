enable bench: the dpa block in the application fixture with a small tone, the supply current with EN high and low, and the output's settling after EN rises
{% from "fixture.inc.j2" import tee %}
{% from "tone.inc.j2" import source, small %}
{% from "enable.inc.j2" import pulse, rise, on, step %}
{% set f = d.fixture %}
{% set stop = rise + on + 20e-9 %}
vcc vcc 0 DC {vdd}
ven en 0 DC 0 {{ pulse(d, on) }}
{{ source(d, tone, small) -}}
xdut rfin rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "load") -}}
rload load 0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale
* quiescent supply current with EN high, and with EN low at the settled DC point
alter ven dc = {{ f.en_high | spice }}
op
let ion_ma = -vcc#branch * 1e3
print ion_ma
alter ven dc = 0
op
let ioff_ua = -vcc#branch * 1e6
print ioff_ua

* the tone frequency for the post script
setplot new
let setup = 0
let frequency = {{ tone | spice }}
wrdata enable_setup.txt frequency

* EN rises after {{ rise * 1e9 }} ns and falls {{ on * 1e9 }} ns later
tran {{ step | spice }} {{ stop | spice }}
linearize v(en) v(load)
let en = v(en)
let vl = v(load)
wrdata enable_tran.txt en vl
.endc
.end
