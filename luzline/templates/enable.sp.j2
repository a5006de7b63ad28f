enable bench: the dpa block in the application fixture with a small tone, the supply current with EN high and low, and the output's settling after EN rises from the settled off state and after it rises again soon after it fell
{% from "fixture.inc.j2" import tee %}
{% from "tone.inc.j2" import amplitude, small %}
{% from "enable.inc.j2" import rise, on, step, settle_gap %}
{% set f = d.fixture %}
{% set period = on + f.edge + settle_gap %}
{# the off row's 300 ns and a margin #}
{% set turn_off = 400e-9 %}
{% set again = rise + period %}
{% set stop = again + on + 20e-9 %}
{# the tone is off from the end of EN's first fall until RISE before EN rises again, as before the first rise #}
{% set quiet, wake = rise + on + 2 * f.edge, again - rise %}
vcc vcc 0 DC {vdd}
ven en 0 DC 0 PULSE(0 {{ f.en_high | spice }} {{ rise | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ on | spice }} {{ period | spice }})
* the tone source: {{ f.load | spice }} ohm behind an open-circuit sine of {{ small }} dBm available, gated off over the gap
vsine sine 0 DC 0 SIN(0 {{ amplitude(d, small) }} {{ tone | spice }})
vgate gate 0 DC 1 PWL(0 1 {{ quiet | spice }} 1 {{ (quiet + f.edge) | spice }} 0 {{ (wake - f.edge) | spice }} 0 {{ wake | spice }} 1)
bsrc src 0 V = v(sine) * v(gate)
rsrc src rfin {{ f.load | spice }}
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

* EN rises after {{ rise * 1e9 }} ns and falls {{ on * 1e9 }} ns later, and rises again {{ settle_gap * 1e9 }} ns after it fell
* the run pauses once the turn-off is over and where the tone is gated on again, and nostepsizelimit
* is set in between so that the step can grow past {{ step * 1e12 }} ps, because ngspice reads it again on
* each resume; with the step that large during the turn-off, ngspice stopped for a timestep too small
stop when time = {{ (quiet + turn_off) | spice }}
stop when time = {{ (wake - f.edge) | spice }}
tran {{ step | spice }} {{ stop | spice }}
set nostepsizelimit
resume
unset nostepsizelimit
resume
linearize v(en) v(load)
let en = v(en)
let vl = v(load)
wrdata enable_tran.txt en vl
.endc
.end
