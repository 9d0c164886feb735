* Test case: top cell lines with a value of its own for every element
.subckt novalna rf_in rf_out vdd vss
xle rf_in vss vss inductor l=8.7n
xlt vdd tank_loop vss inductor l=2.31n
lloop tank_loop tank 0.053n
.ends
