stress bench: every npn13G2 and sg13_lv_nmos of the dpa block in the application fixture, with EN high and low, over the enable transient, a short burst and EN raised again after it, and at the tone's 1 dB compression drive, with the supply current over the turn-off
{% from "fixture.inc.j2" import tee %}
{% from "tone.inc.j2" import source, sweep, small, levels, level_stop, level_step, level_window %}
{% from "enable.inc.j2" import pulse, rise, on, after, stress_step, long_on, long_stop, long_step, burst_on, burst_stop, burst_step, again_first, again_gap, again_on, again_stop, again_step %}
{% set f = d.fixture %}
{% set devices = flatten(netlists, "dpa", "xdut", ["rfin", "rfout", "vcc", "en", "0"]) %}
{% set columns = stress_columns(devices) %}
{# the highest value of each figure in the current plot, written as one row to stress_NAME.txt #}
{% macro write(name, over_time) %}
{% for column, expression in columns %}
let {{ column }} = {{ "vecmax(" ~ expression ~ ")" if over_time else expression }}
{% endfor %}
set source = $curplot
setplot new
let state = 0
{% for column, _ in columns %}
let {{ column }} = {$source}.{{ column }}
{% endfor %}
wrdata stress_{{ name }}.txt {{ columns | map("first") | join(" ") }}
{% endmacro %}
vcc vcc 0 DC {vdd}
ven en again DC 0 {{ pulse(d, on) }}
* the second rise of EN in the state of EN raised again, 0 V in every other state
vagain again 0 DC 0 PULSE(0 0 0 {{ f.edge | spice }} {{ f.edge | spice }} 1 1)
{{ source(d, tone, small) -}}
xdut rfin rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "load") -}}
rload load 0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale

* the DC point with EN high
alter ven dc = {{ f.en_high | spice }}
op
{{ write("on", false) -}}

* the DC point with EN low
alter ven dc = 0
op
let ivcc = -vcc#branch
wrdata turnoff_off.txt ivcc
{{ write("off", false) -}}

* the enable transient of the enable bench, with its small tone, through both edges
tran {{ stress_step | spice }} {{ (rise + on + after) | spice }}
let en = v(en)
let ivcc = -vcc#branch
wrdata turnoff.txt en ivcc
{{ write("enable", true) -}}

* the same edges without the tone, EN high for {{ long_on * 1e6 }} us, over the slow tail after EN falls
alter @vsrc[sin] = [ 0 0 {{ tone | spice }} ]
alter @ven[pulse] = [ 0 {{ f.en_high | spice }} {{ rise | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ long_on | spice }} 1 ]
tran {{ long_step | spice }} {{ long_stop | spice }}
{{ write("tail", true) -}}

* a burst cut short: EN high for {{ (burst_on * 1e9) | round | int }} ns, while the cells are turning on, then low
alter @ven[pulse] = [ 0 {{ f.en_high | spice }} {{ rise | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ burst_on | spice }} 1 ]
tran {{ burst_step | spice }} {{ burst_stop | spice }}
{{ write("burst", true) -}}

* EN high for {{ (again_first * 1e9) | round | int }} ns and raised again {{ (again_gap * 1e9) | round | int }} ns after it falls, for {{ (again_on * 1e9) | round | int }} ns
alter @ven[pulse] = [ 0 {{ f.en_high | spice }} {{ rise | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ again_first | spice }} 1 ]
alter @vagain[pulse] = [ 0 {{ f.en_high | spice }} {{ (rise + again_first + f.edge + again_gap) | spice }} {{ f.edge | spice }} {{ f.edge | spice }} {{ again_on | spice }} 1 ]
tran {{ again_step | spice }} {{ again_stop | spice }}
{{ write("again", true) -}}
alter @vagain[pulse] = [ 0 0 0 {{ f.edge | spice }} {{ f.edge | spice }} 1 1 ]

* the tone sweep of the tone bench with EN high, each level's highest values
alter ven dc = {{ f.en_high | spice }}
alter @ven[pulse] = [ {{ f.en_high | spice }} {{ f.en_high | spice }} 0 {{ f.edge | spice }} {{ f.edge | spice }} 1 1 ]
{% call(level) sweep(d, tone, levels, level_stop, level_step, level_window) %}
{{ write("tone_" ~ level, true) }}
{% endcall %}
.endc
.end
