* novalna
.include inductor.spice

.subckt novalna rf_in rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss

* drawn core
xcore rf_in tank rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss novalna_core

* emitter choke, 9 nH resonates the bootstrapped input capacitance near 5.5 GHz
xle rf_in vss vss inductor l=9n

* tank inductor, recentred with the drawn loop so that code 0 stays above 6.0 GHz at slow_hot
xlt vdd tank_loop vss inductor l=1.96n

* drawn tank loop, which Magic does not extract
* make loop sums the partial self and mutual inductances of the tank current's path that
* layout/novalna_core.tcl draws, from the tank port along the tank lead and the bank's bar,
* down the bank, back on the TopMetal1 strap and through the bypass to the vdd port:
* loop_nh = 0.1095 over 272 um of path. The path crosses itself at the tank lead, so its
* two lobes partly cancel.
lloop tank_loop tank 0.1095n

.ends novalna
