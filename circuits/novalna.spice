* novalna
.include inductor.spice

.subckt novalna rf_in rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss

* drawn core
xcore rf_in tank rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss novalna_core

* emitter choke, 9 nH resonates the bootstrapped input capacitance near 5.5 GHz
xle rf_in vss vss inductor l=9n

* tank inductor, 2.05 nH with the loop puts code 0 near 6.2 GHz at slow_hot and code 63
* near 4.9 GHz at fast_cold on the extracted core
xlt vdd tank_loop vss inductor l=2.05n

* drawn tank loop, which Magic does not extract
* The RF current runs from the tank port along the tank strap and the bank's bar, down
* the bank to its vss strap, up the TopMetal1 return beside the input devices and
* through the bypass to the vdd port, about 240 um. The path crosses itself at the
* tank strap, so it is two rectangles of opposite sense, 28 by 45 um and 42 by 19 um,
* of about 5 um wide, 2 um thick metal (geometric mean radius 1.6 um). The rectangle
* formula L = (mu0/pi)[h ln(2h/r) + w ln(2w/r) - h ln((h+d)/w) - w ln((w+d)/h)
* + 2d - 2(w+h)], with d the diagonal, gives 22 and 16 pH, so 0.04 nH with the
* mutual between the lobes left out. The plan's figure of 0.12 nH for 100 um of
* isolated strap would give 0.29 nH for the same path, as an upper bound.
lloop tank_loop tank 0.04n

.ends novalna
