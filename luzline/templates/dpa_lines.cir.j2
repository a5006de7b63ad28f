{% set o = lines.output %}
.subckt dpa_lines RFIN RFOUT VB1 VB2 VM VCC VSS
{% for line in lines.inputs %}
* input line {{ line.label[-1] }}, terminated to {{ line.rail }}
{% for net in line.nets[1:] %}
l{{ line.prefix }}{{ loop.index0 }} {{ line.nets[loop.index0] }} {{ net }} {{ line.inductors[loop.index0] | spice }}
{% endfor %}
{% for node in line.nodes %}
c{{ node.net }} {{ node.net }} VSS {{ node.added | spice }}
{% endfor %}
rt{{ line.prefix }} {{ line.end }} {{ line.rail }} {{ line.termination | spice }}
c{{ line.end }} {{ line.end }} VSS {{ (line.loop / 2) | spice }}
{% endfor %}
* the halves of both input lines' first loops
crfin RFIN VSS {{ (lines.inputs | map(attribute="loop") | sum / 2) | spice }}
* output line, from the back termination on {{ o.rail }} to RFOUT
rbt {{ o.start }} {{ o.rail }} {{ o.termination | spice }}
c{{ o.start }} {{ o.start }} VSS {{ (o.loop / 2) | spice }}
{% for net in o.nets[1:] %}
l{{ o.prefix }}{{ loop.index0 }} {{ o.nets[loop.index0] }} {{ net }} {{ o.inductors[loop.index0] | spice }}
{% endfor %}
{% for node in o.nodes %}
c{{ node.net }} {{ node.net }} VSS {{ node.added | spice }}
{% endfor %}
c{{ o.end | lower }} {{ o.end }} VSS {{ (o.loop / 2) | spice }}
* gain cells, A(k) and B(k) on output node k
{% for index in range(o.nodes | length) %}
{% for line in lines.inputs %}
x{{ line.prefix }}{{ index + 1 }} {{ line.nodes[index].net }} {{ o.nodes[index].net }} VB1 VB2 VM VCC VSS dpa_cell
{% endfor %}
{% endfor %}
.ends dpa_lines
