* stand-in for the dpa block in the enable test: a 50 ohm input and a transconductance from RFOUT
* scaled by EN through a 10 ns RC, so the output envelope rises as 1 - exp(-t / 10 ns) after EN
.subckt dpa RFIN RFOUT VCC EN VSS
rin RFIN VSS 50
rrc EN x 10k
crc x VSS 1p
bout RFOUT VSS I = 0.1 * v(RFIN) * v(x) / 1.2
isup VCC VSS DC 20m
.ends dpa
