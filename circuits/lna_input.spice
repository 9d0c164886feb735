* lna_input
.subckt lna_input c b e vss
* 30 emitters at 4.5 mA run near Jc,opt (0.15 mA each) within the
* 70 fF collector budget, and leave Rs,opt near 150 ohm
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss npn13G2 Nx=10
.ends lna_input
