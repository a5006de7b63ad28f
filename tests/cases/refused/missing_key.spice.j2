.subckt missing_key rfin rfout vss
xq1 rfout rfin vss vss npn13G2 Nx={{ d.cell.q3.emitters | whole }}
.ends missing_key
