{#- the tone source and the sweep of its available power, shared by the tone, enable and stress benches -#}
{# the sweep's levels of available power in dBm: a small-signal reference, then 1 dB steps #}
{% set levels = [-20] + range(-10, 9) | list %}
{# each level's transient, its time step and the part of it written for the post script #}
{% set level_stop, level_step, level_window = 20e-9, 4e-12, 4e-9 %}
{# the small tone of the enable transient, in dBm available #}
{% set small = -30 %}
{% macro amplitude(d, dbm) %}{{ ((8 * d.fixture.load * 1e-3 * 10 ** (dbm / 10)) ** 0.5) | spice }}{% endmacro %}
{% macro source(d, tone, dbm=None) %}
{% set f = d.fixture %}
* the tone source: {{ f.load | spice }} ohm behind an open-circuit sine{{ " of " ~ dbm ~ " dBm available" if dbm is not none else " whose amplitude the sweep sets" }}
vsrc src 0 DC 0 SIN(0 {{ amplitude(d, dbm) if dbm is not none else 0 }} {{ tone | spice }})
rsrc src rfin {{ f.load | spice }}
{% endmacro %}
{#
  One transient for each level of available power, each from the operating point. The last
  WINDOW of each is written to tone_<level>.txt. The sweep stops after the first level whose
  gain, estimated here from the fundamental at the load, lies 1.5 dB under the first level's;
  the post script takes the figures from the files. CALLER(level) runs after each transient.
#}
{% macro sweep(d, tone, levels, stop, step, window) %}
{% set f = d.fixture %}
{% set points = (window / step) | round | int %}
setplot new
set sweep_plot = $curplot
let planned = vector({{ levels | length }})
let ran = planned * 0
let stopped = 0
{% for value in levels %}

* level {{ loop.index0 }}: {{ value }} dBm available
if stopped = 0
  alter @vsrc[sin] = [ 0 {{ amplitude(d, value) }} {{ tone | spice }} ]
  tran {{ step | spice }} {{ stop | spice }}
  set level_plot = $curplot
{{ caller(loop.index0) | indent(2, true) -}}
  setplot $level_plot
  linearize v(src) v(rfin) vsrc#branch v(load) v(vcc) vcc#branch v(en) ven#branch
  let last = length(time) - 1
  let first = last - {{ points }}
  let w_time = time[first,last]
  let w_vs = v(src)[first,last]
  let w_vi = v(rfin)[first,last]
  let w_ii = -vsrc#branch[first,last]
  let w_vl = v(load)[first,last]
  let w_vcc = v(vcc)[first,last]
  let w_icc = -vcc#branch[first,last]
  let w_ven = v(en)[first,last]
  let w_ien = -ven#branch[first,last]
  let phase = 2 * pi * {{ tone | spice }} * w_time
  let inphase = 2 * mean(w_vl * cos(phase))
  let quadrature = 2 * mean(w_vl * sin(phase))
  let gain = 10 * log10((inphase ^ 2 + quadrature ^ 2) / (2 * {{ f.load | spice }}) / 1e-3) - ({{ value }})
  set source = $curplot
  setplot new
  let time = {$source}.w_time
  let vs = {$source}.w_vs
  let vi = {$source}.w_vi
  let ii = {$source}.w_ii
  let vl = {$source}.w_vl
  let vcc = {$source}.w_vcc
  let icc = {$source}.w_icc
  let ven = {$source}.w_ven
  let ien = {$source}.w_ien
  wrdata tone_{{ loop.index0 }}.txt vs vi ii vl vcc icc ven ien
  setplot $sweep_plot
  let ran[{{ loop.index0 }}] = 1
  let level_gain = {$source}.gain
{% if loop.first %}
  let first_gain = level_gain
{% else %}
  if level_gain < first_gain - 1.5
    let stopped = 1
  end
{% endif %}
end
{% endfor %}

* the planned levels, which of them ran, and the tone with the fixture's resistances
setplot new
let level = vector({{ levels | length }})
let available_dbm = level
{% for value in levels %}
let available_dbm[{{ loop.index0 }}] = {{ value }}
{% endfor %}
let ran = {$sweep_plot}.ran
let frequency = level * 0 + {{ tone | spice }}
let source_ohm = level * 0 + {{ f.load | spice }}
let load_ohm = level * 0 + {{ f.load | spice }}
let stop_s = level * 0 + {{ stop | spice }}
let window_s = level * 0 + {{ window | spice }}
wrdata tone_levels.txt available_dbm ran frequency source_ohm load_ohm stop_s window_s
{% endmacro %}
