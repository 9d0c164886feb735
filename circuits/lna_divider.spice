* lna_divider
.subckt lna_divider c b c2b vss
* C1 of 4 fF beside the 55 fF Cmu of lna_input, which is most of the feedback
* 1.6 um is the smallest square whose top plate the layout generator connects
xc1 c b cap_cmim w=1.6u l=1.6u
* C2a stays on in both modes
xc2a b vss cap_cmim w=3.6u l=3.6u
* C2b is grounded by S1 of lna_mode in high gain
xc2b b c2b cap_cmim w=22.6u l=22.6u
.ends lna_divider
