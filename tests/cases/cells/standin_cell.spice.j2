.subckt standin_cell rfin rfout vb1 vb2 vss
xq1 mid rfin emitter vss npn13G2 Nx={{ d.cell.q1.emitters | whole }} le={{ d.cell.q1.length | spice }}
xq2 rfout vb2 mid vss npn13G2 Nx={{ d.cell.q2.emitters | whole }} le={{ d.cell.q2.length | spice }}
xrb vb1 rfin vss rppd w={{ d.cell.rb.width | spice }} l={{ d.cell.rb.length | spice }}
xre emitter vss vss rppd w={{ d.cell.re.width | spice }} l={{ d.cell.re.length | spice }}
.ends standin_cell
