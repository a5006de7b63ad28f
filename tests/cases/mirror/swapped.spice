* a mirror pair and its reference pair in the order m1 m0 m1 m0, which is not common-centroid
.subckt swapped ng nm VSS
xmd1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm1a nm ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm0a ng ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm1b nm ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xm0b ng ng VSS VSS sg13_lv_nmos w=2u l=1u ng=2
xmd2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=1u ng=2
.ends swapped
