tone bench: the dpa block in the application fixture, driven at the tone frequency from a 50 ohm source stepped in available power past 1 dB compression
{% from "fixture.inc.j2" import tee %}
{% from "tone.inc.j2" import source, sweep, levels, level_stop, level_step, level_window %}
{% set f = d.fixture %}
vcc vcc 0 DC {vdd}
ven en 0 DC {{ f.en_high | spice }}
{{ source(d, tone) -}}
xdut rfin rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "load") -}}
rload load 0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale
{% call(level) sweep(d, tone, levels, level_stop, level_step, level_window) %}
{% endcall %}
.endc
.end
