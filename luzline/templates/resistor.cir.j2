resistor: {{ model }} of width {{ width | spice }} at {{ lengths | length }} lengths, for the length that gives a resistance
{% for length in lengths %}
v{{ loop.index }} n{{ loop.index }} 0 DC 1
x{{ loop.index }} n{{ loop.index }} 0 0 {{ model }} w={{ width | spice }} l={{ length | spice }}
{% endfor %}
.control
op
{% for length in lengths %}
let r{{ loop.index }} = -1 / i(v{{ loop.index }})
print r{{ loop.index }}
{% endfor %}
.endc
.end
