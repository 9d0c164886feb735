* small extracted core with known wiring
.subckt wiring_core rf_in tank base vss
X1 drain_a tank cap_cmim l=1.75u w=1.75u
X2 drain_b tank cap_cmim l=1.75u w=1.75u
X3 tank tank cap_cmim l=1.75u w=1.75u
X4 tank base cap_cmim l=1.6u w=1.6u
Cw0 tank vss 2e-14
Cw1 base vss 3e-15
Cw2 tank base 1e-15
Cw3 rf_in vss 1.5e-14
Cw4 drain_a vss 1e-16
Cw5 drain_b vss 3e-16
Cw6 drain_a drain_b 2e-17
.ends
