* an emitter path like the gain cell's: the transistor, its emitter resistors, a bypass and a bias feed
.subckt emitter C B E2 BIAS VSS
xq1 C B E1 VSS npn13G2 Nx=2
xre1 E1 E2 VSS rppd w=16u l=1u
xre2 E2 VSS VSS rppd w=3u l=1u
xce E2 VSS cap_cmim w=20u l=20u
xrb BIAS B VSS rppd w=500n l=4u
.ends emitter
