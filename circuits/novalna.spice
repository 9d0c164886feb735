* novalna
.include inductor.spice

.subckt novalna rf_in rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss

* drawn core
xcore rf_in tank rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss novalna_core

* emitter choke
* 20 nH takes less shunt susceptance from the emitter than the 9 nH that resonated its
* capacitance near 5.5 GHz, which offsets the reactance that S1's source resistor adds to Zin
* and gives back about 1.1 dB of S11 at slow_cold.
xle rf_in vss vss inductor l=20n

* tank inductor, recentred with the drawn loop so that code 0 stays above 6.0 GHz at slow_hot
* Of 1.95 to 1.97 nH in 5 pH steps, 1.965 nH leaves the band error the most margin over the
* corners, the diagonals and the mismatch samples, since rounding sets the bands differently
* at each value.
xlt vdd tank_loop vss inductor l=1.965n

* drawn tank loop, which Magic does not extract
* make loop sums the partial self and mutual inductances of the tank current's path that
* layout/novalna_core.tcl draws, from the tank port along the tank lead and the bank's bar,
* down the bank's units, up its vss rails, through the bypass over the bank and back on
* the bias band's TopMetal2 vdd strip to the vdd port beside the tank port:
* loop_nh = 0.0915 over 266 um of path (make loop on the compact core)
lloop tank_loop tank 0.0915n

.ends novalna
