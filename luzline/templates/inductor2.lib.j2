* single-turn TopMetal2 loop, lumped
* cap=0 leaves out the oxide and substrate branches, which an extracted netlist writes itself
.subckt {{ model }} LA LB SUB w={{ minimum.width | spice }} s={{ minimum.space | spice }} d={{ minimum.diameter | spice }} nr_r=1 cap=1

* inductance, current sheet
.param davg={d + w}
.param fill={(w + {{ thickness | spice }}) / davg}
.param lsheet={ {{ mu0 | spice(8) }} * davg * {{ coefficients[0] }} / 2 * (ln({{ coefficients[1] }} / fill) + {{ coefficients[2] }} * fill + {{ coefficients[3] }} * fill * fill)}

* series resistance, with the skin effect at {{ (frequency / 1e9) | round(3) }} GHz for ac
.param length={8 * (sqrt(2) - 1) * davg}
.param rdc={ {{ sheet | spice }} * length / w}
.param depth={sqrt({{ (sheet * thickness) | spice }} / ({{ pi }} * {{ frequency | spice }} * {{ mu0 | spice(8) }}))}
.param skin={ {{ thickness | spice }} / depth / (1 - exp(-{{ thickness | spice }} / depth))}

* oxide to the substrate, with fringe
.param cox={ {{ (epsilon0 * permittivity) | spice(8) }} * (1.15 * w / {{ height | spice }} + {{ (2.80 * (thickness / height) ** 0.222) | spice(8) }}) * length}

* substrate under each half of the loop
.param rsub={ {{ resistivity }} * ln(4 * length / w) / ({{ pi }} * length / 2)}
.param csub={ {{ (resistivity * epsilon0 * silicon) | spice(8) }} / rsub}

L1 LA mid {lsheet}
R1 mid LB r={rdc} ac={rdc * skin} tc1={{ tc1 | spice }}
Ca LA sa {cap * cox / 2}
Ra sa SUB {rsub}
Csa sa SUB {cap * csub}
Cb LB sb {cap * cox / 2}
Rb sb SUB {rsub}
Csb sb SUB {cap * csub}
.ends {{ model }}
