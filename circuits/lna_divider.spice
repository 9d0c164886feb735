* lna_divider
.subckt lna_divider c b vss
* C1 of 4 fF beside the 55 fF Cmu of lna_input, which is most of the feedback
* 1.6 um is the smallest square whose top plate the layout generator connects
xc1 c b cap_cmim w=1.6u l=1.6u
* C2 of 0.8 pF sets k near 0.075, so Zin sits at 30 to 38 ohm and the gain gains 1.5 dB over a full match
xc2 b vss cap_cmim w=23u l=23u
.ends lna_divider
