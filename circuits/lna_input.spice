* lna_input
.subckt lna_input c b e vss
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss npn13G2 Nx=10
.ends lna_input
