.subckt half_cell rfin rfout vss
xq1 rfout rfin vss vss npn13G2 Nx={{ d.cell.q1.emitters | whole }}
.ends half_cell

.subckt two_cells rfin rfout vss
xhalf rfin rfout vss half_cell m={{ d.cell.q2.emitters | whole }}
.ends two_cells
