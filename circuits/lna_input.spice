* lna_input
.subckt lna_input c b e vss
* 30 emitters are as many as the 70 fF collector budget allows. They run at 0.15 mA each
* (4.5 mA), 2.1 times the measured Jc,opt of 0.072 mA, so that 1/gm is near 6 ohm and the
* feedback term k*Zload sets most of Zin. NFmin there is 0.69 dB against 0.67 dB at Jc,opt.
xq1 c b e vss npn13G2 Nx=10
xq2 c b e vss npn13G2 Nx=10
xq3 c b e vss npn13G2 Nx=10
* dummy beyond the bias replica, every terminal on vss so that LVS drops it
xqdummy vss vss vss vss npn13G2 Nx=3
.ends lna_input
