* stand-in subcircuit for the layout generator, one of each device kind

.subckt layout_standin RFIN RFOUT VCC VB1 VB2 EN VSS
XQ1 MID RFIN E1 VSS npn13G2 Nx=2
XQ2 RFOUT VB2 MID VSS npn13G2 Nx=2
XR1 RFIN VB1 VSS rppd w=0.5u l=10u
XR2 E1 VSS VSS rsil w=1u l=2u
XR3 VB2 VCC VSS rhigh w=0.5u l=5u
XC1 E1 VSS cap_cmim w=10u l=10u
XM0 ng ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM1 VB1 ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XM2 VB2 EN VSS VSS sg13_hv_nmos w=1u l=0.5u ng=1
XM3 ng EN VCC VCC sg13_hv_pmos w=2u l=0.5u ng=1
.ends layout_standin
