* novalna
.include inductor.spice

.subckt novalna rf_in rf_out code5 code4 code3 code2 code1 code0 iref vdd vss

* common-base input device
xin tank base rf_in vss lna_input

* emitter choke, 9 nH resonates the bootstrapped input capacitance near 5.5 GHz
xle rf_in vss vss inductor l=9n

* tank inductor, 2.2 nH puts code 0 at 6.47 GHz and code 63 at 4.83 GHz
xlt vdd tank vss inductor l=2.2n

* collector to base feedback
xdiv tank base vss lna_divider

* switched bank and mixer coupling
xbank tank rf_out code5 code4 code3 code2 code1 code0 vss lna_bank

* replica bias and supply bypass
xbias vdd iref base vss lna_bias

* estimated wire loads until the core is drawn
xwtank tank vss cparasitic c=20f
xwbase base vss cparasitic c=5f
xwin rf_in vss cparasitic c=10f
xwout rf_out vss cparasitic c=10f
.ends novalna
