sp bench: S-parameters of the dpa block in the application fixture, 0.1 to 30 GHz in 50 MHz steps
{% from "fixture.inc.j2" import tee %}
{% set f = d.fixture %}
vcc vcc 0 DC {vdd}
ven en 0 DC {{ f.en_high | spice }}
xdut p1 rfout vcc en 0 dpa
{{ tee(d, "vcc", "rfout", "p2") -}}
v1 p1 0 DC 0 AC 1 portnum 1 z0 {{ f.load | spice }}
v2 p2 0 DC 0 AC 1 portnum 2 z0 {{ f.load | spice }}
.control
set wr_vecnames
set wr_singlescale
sp lin 599 100meg 30G
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
wrdata sp.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im
.endc
.end
