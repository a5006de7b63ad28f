{% macro input(d, cell) %}in{{ "a" if cell <= (d.block.cells | whole) // 2 else "b" }}{% endmacro %}
{% macro fixture(d, supply, lines=False) %}
{% set f = d.fixture %}
xb en vb1 vb2 vm {{ supply }} 0 dpa_bias
{% for cell in range(1, (d.block.cells | whole) + 1) %}
xc{{ cell }} {{ input(d, cell) if lines else "in" ~ cell }} out vb1 vb2 vm vcc 0 dpa_cell
{% endfor %}
{% if lines %}
* DC path of the two input lines, whose loops join each line's bases: termination and bypass to VB1
{% for line in ("a", "b") %}
xrt{{ line }} in{{ line }} vb1 0 rppd w={{ d.lines.input.termination.width | spice }} l={{ d.lines.sized.input.termination_length | spice }}
xct{{ line }} vb1 0 cap_cmim w={{ d.lines.input.bypass.width | spice }} l={{ d.lines.input.bypass.length | spice }}
{% endfor %}
{% endif %}
lch vcc out {{ f.choke | spice }}
cdc out load {{ f.dc_block | spice }}
rload load 0 {{ f.load | spice }}
{% endmacro %}
{% macro copies() %}
* ideal copies of the bias rails, so that what hangs on them does not load the bias block
ecopy1 cvb1 0 vb1 0 1
ecopy2 cvb2 0 vb2 0 1
ecopy3 cvm 0 vm 0 1
{% endmacro %}
{% macro tee(d, supply, output, load) %}
{% set f = d.fixture %}
* bias tee of the application circuit
lch {{ supply }} {{ output }} {{ f.choke | spice }}
cdc {{ output }} {{ load }} {{ f.dc_block | spice }}
{% endmacro %}
