* stand-in for the dpa block in the tone and stress tests: a 50 ohm input, a cubic
* transconductance from RFOUT, a supply current that follows EN, an npn13G2 held off on fixed levels
* and an sg13_lv_nmos whose drain follows RFOUT; the tests work its figures out by hand
.subckt dpa RFIN RFOUT VCC EN VSS
rin RFIN VSS 50
bout RFOUT VSS I = 0.1 * v(RFIN) - 0.16 * v(RFIN) * v(RFIN) * v(RFIN)
bsup VCC VSS I = 20m * min(max(v(EN) / 1.2, 0), 1)
vc c VSS DC 1.4
ve e VSS DC 0.3
xq c VSS e VSS npn13G2 Nx=1
xm RFOUT VSS VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends dpa
