* lna_divider
.subckt lna_divider c b c2b vss
* C1 of 4 fF beside the 55 fF Cmu of lna_input, which is most of the feedback
* 1.6 um is the smallest square whose top plate the layout generator connects
xc1 c b cap_cmim w=1.6u l=1.6u
* C2b of 0.77 pF sets k near 0.07 in high gain, where S1 of lna_mode grounds it, so Zin sits
* at 30 to 38 ohm and the gain gains 1.5 dB over a full match. In low gain S1's off capacitance
* and the base wiring are all of C2, which sets the low-gain feedback ratio.
xc2b b c2b cap_cmim w=22.6u l=22.6u
.ends lna_divider
