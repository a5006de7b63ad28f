stand-in bench of the gain cell
.include standin_cell.spice
xdut rfin rfout vb1 vb2 0 standin_cell
rback rfout 0 {{ d.output.back_termination | spice }}
{% for inductance in d.output.inductors %}
* section {{ loop.index }} {{ inductance | spice }}
{% endfor %}
.end
