.subckt mirror in out vss
xm1 in in vss vss sg13_lv_nmos w={{ d.cell.re.width | spice }} l=130n m={{ d.cell.q2.emitters | whole }}
xm2 out in vss vss sg13_lv_nmos w={{ d.cell.re.width | spice }} l=130n
.ends mirror
