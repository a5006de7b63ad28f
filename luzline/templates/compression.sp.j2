compression probe: the dpa block in the application fixture, a 6 GHz source of 50 ohm stepped in available power
{% from "fixture.inc.j2" import tee %}
{% set f = d.fixture %}
{% set count = (d.block.cells | whole) // 2 %}
vcc vcc 0 DC {vdd}
ven en 0 DC {{ f.en_high | spice }}
vsrc src 0 DC 0 SIN(0 0.01 6G)
rsrc src rfin {{ f.load | spice }}
xdut rfin rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "load") -}}
rload load 0 {{ f.load | spice }}
.control
* available power -12 dBm, then -8 to +7 dBm; the fundamental is taken over the last
* 18 periods, after 27 ns, when the tee has settled
let levels = vector(17) - 9
let levels[0] = -12
let index = 0
while index < length(levels)
  let available = levels[index]
  let amplitude = sqrt(8 * {{ f.load | spice }} * 1e-3 * 10 ^ (available / 10))
  alter @vsrc[sin] = [ 0 $&amplitude 6G ]
  tran 2p 30n 27n
  linearize v(load) v(rfout){% for node in range(1, count + 1) %} v(xdut.xa{{ node }}.mid) v(xdut.xb{{ node }}.mid){% endfor %}

  let phase = 2 * pi * 6e9 * time
  let inphase = 2 * mean(v(load) * cos(phase))
  let quadrature = 2 * mean(v(load) * sin(phase))
  let pout = 10 * log10((inphase ^ 2 + quadrature ^ 2) / (2 * {{ f.load | spice }}) / 1e-3)
  let vce = 0
{% for node in range(1, count + 1) %}
{% for side in ("a", "b") %}
  let candidate = vecmax(v(rfout) - v(xdut.x{{ side }}{{ node }}.mid))
  if candidate > vce
    let vce = candidate
  end
{% endfor %}
{% endfor %}
  echo "level $&available $&pout $&vce"
  let index = index + 1
end
.endc
.end
