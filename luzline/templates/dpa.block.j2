{% if (d.block.cells | whole) % 2 %}
{{ fail("block.cells must be even, not " ~ d.block.cells) }}
{% endif %}
{% set count = (d.block.cells | whole) // 2 %}
{% set sized = d.lines.sized %}
{% for key in ("input", "output") %}
{% for list in ("inductors", "diameters") %}
{% if sized[key][list] | length != count + 1 %}
{{ fail("lines.sized." ~ key ~ "." ~ list ~ " holds " ~ (sized[key][list] | length) ~ " values for " ~ (count + 1) ~ " inductors") }}
{% endif %}
{% endfor %}
{% endfor %}
{% macro coil(name, first, second, diameter) %}
x{{ name }} {{ first }} {{ second }} VSS inductor2 w={{ d.loops.width | spice }} s={{ d.loops.space | spice }} d={{ diameter | spice }} nr_r=1
{% endmacro %}
{% macro cap(name, first, second, part) %}
x{{ name }} {{ first }} {{ second }} cap_cmim w={{ part.width | spice }} l={{ part.length | spice }}
{% endmacro %}
.subckt dpa RFIN RFOUT VCC EN VSS
xbias EN VB1 VB2 VM VCC VSS dpa_bias

* dc block, behind which both input lines start
{{ cap("cin", "RFIN", "rfj", d.lines.dc_block) -}}
{% for prefix in ("a", "b") %}

* input line {{ prefix | upper }}, terminated to VB1
{% for index in range(count + 1) %}
{{ coil("l" ~ prefix ~ index, prefix ~ index if index else "rfj", prefix ~ (index + 1) if index < count else "t" ~ prefix, sized.input.diameters[index]) -}}
{% endfor %}
xrt{{ prefix }} t{{ prefix }} VB1 VSS rppd w={{ d.lines.input.termination.width | spice }} l={{ sized.input.termination_length | spice }}
{{ cap("ct" ~ prefix, "VB1", "VSS", d.lines.input.bypass) -}}
{% endfor %}

* output line, from the back termination on VCC to RFOUT
xrbt bt VCC VSS rppd w={{ d.lines.output.termination.width | spice }} l={{ sized.output.termination_length | spice }}
{{ cap("cbt", "VCC", "VSS", d.lines.output.bypass) -}}
{% for index in range(count + 1) %}
{{ coil("lo" ~ index, "o" ~ index if index else "bt", "o" ~ (index + 1) if index < count else "RFOUT", sized.output.diameters[index]) -}}
{% endfor %}

* gain cells A(k) and B(k) on output node k
{% for node in range(1, count + 1) %}
xa{{ node }} a{{ node }} o{{ node }} VB1 VB2 VM VCC VSS dpa_cell
xb{{ node }} b{{ node }} o{{ node }} VB1 VB2 VM VCC VSS dpa_cell
{% endfor %}
.ends dpa
