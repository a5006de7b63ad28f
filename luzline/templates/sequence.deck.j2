sequence run {{ case.name }}: the dpa block in the application fixture, EN driven from the settled DC point with EN low{{ " with the small tone before the second rise" if plan.tone_start is not none else "" }}
{% from "fixture.inc.j2" import tee %}
{% from "tone.inc.j2" import amplitude, small %}
{% set f = d.fixture %}
{% set devices = flatten(netlists, "dpa", "xdut", ["rfin", "rfout", "vcc", "en", "0"]) %}
{% set columns = stress_columns(devices) %}
{% set nodes = devices | map(attribute="nodes") | map("dictsort") | sum(start=[]) | map("last") | reject("equalto", "0") | unique | list %}
vcc vcc 0 DC {vdd}
ven en 0 PWL(
{% for time, level in plan.points %}
+ {{ time | spice(9) }} {{ level | spice }}
{% endfor %}
+ )
{% if plan.tone_start is not none %}
* the small tone of the enable bench, {{ small }} dBm available from {{ f.load | spice }} ohm, switched on with the sine's delay
vsrc src 0 DC 0 SIN(0 {{ amplitude(d, small) }} {{ tone | spice }} {{ plan.tone_start | spice(9) }})
{% else %}
vsrc src 0 DC 0
{% endif %}
rsrc src rfin {{ f.load | spice }}
xdut rfin rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "load") -}}
rload load 0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale
{# only the watched terminals, EN and the load are kept, so that a run of many microseconds stays small #}
save v(en) v(load){% for node in nodes %} v({{ node }}){% endfor %}

tran {{ plan.step | spice }} {{ plan.stop | spice(9) }} 0 {{ plan.largest_step | spice }}

* each figure's highest value over the run and the time of it
{% for column, expression in columns %}
let {{ column }} = vecmax({{ expression }})
let at_{{ column }} = vecmax(time * (({{ expression }}) ge {{ column }}))
{% endfor %}
set run_plot = $curplot
setplot new
let state = 0
{% for column, _ in columns %}
let {{ column }} = {$run_plot}.{{ column }}
let at_{{ column }} = {$run_plot}.at_{{ column }}
{% endfor %}
wrdata {{ stress_file }} {% for column, _ in columns %}{{ column }} at_{{ column }} {% endfor %}

{% if plan.tone_start is not none %}

* the load voltage on the tone's grid, from the tone's start to the end of the run
setplot $run_plot
linearize v(en) v(load)
let last = length(time) - 1
let w_time = time[{{ plan.first }},last]
let w_en = v(en)[{{ plan.first }},last]
let w_vl = v(load)[{{ plan.first }},last]
set window_plot = $curplot
setplot new
let time = {$window_plot}.w_time
let en = {$window_plot}.w_en
let vl = {$window_plot}.w_vl
wrdata {{ tone_file }} en vl
{% endif %}
.endc
.end
