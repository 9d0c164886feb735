* lna_divider
.subckt lna_divider c b vss
* C1 tops up the device's Cmu of about 55 fF
xc1 c b cap_cmim w=1.5u l=1.5u
* C2 sets k = (C1 + Cmu) / (C1 + Cmu + C2) near 0.1
xc2 b vss cap_cmim w=23u l=23u
.ends lna_divider
