* lna_bank

* unit cell, one of 63 identical ones
.subckt lna_bank_unit tank gate vss
* 1.75 um square: 4.8 fF, sets the step between codes near 3.7 fF
xc drain tank cap_cmim w=1.75u l=1.75u
* two fingers on a shared drain, 1.8 um in all: Q 16.5 against 14.4 for one
* finger of 1.5 um, at the same extracted C(0)
* The drain has no pull-up. The switch channel holds it at 0 V, because any
* rppd pull-up either loads the off unit or adds femtofarads to its drain.
* Keep ad, as, pd and ps at the kit's values for an even ng when w changes:
* 0.19 w, 0.34 w, w + 0.76 um and 2 w + 1.36 um. Write them as numbers, because
* with ad as an expression the bank bench's alterparam no longer changes the code.
xm drain g vss vss sg13_lv_nmos w=1.8u l=0.13u ng=2 ad=0.342p as=0.612p pd=2.56u ps=4.96u
* short feed holds the gate at RF ground through the code driver
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit

.subckt lna_bank_x2 tank gate vss
x1 tank gate vss lna_bank_unit
x2 tank gate vss lna_bank_unit
.ends lna_bank_x2

.subckt lna_bank_x4 tank gate vss
x1 tank gate vss lna_bank_x2
x2 tank gate vss lna_bank_x2
.ends lna_bank_x4

.subckt lna_bank_x8 tank gate vss
x1 tank gate vss lna_bank_x4
x2 tank gate vss lna_bank_x4
.ends lna_bank_x8

.subckt lna_bank_x16 tank gate vss
x1 tank gate vss lna_bank_x8
x2 tank gate vss lna_bank_x8
.ends lna_bank_x16

.subckt lna_bank_x32 tank gate vss
x1 tank gate vss lna_bank_x16
x2 tank gate vss lna_bank_x16
.ends lna_bank_x32

.subckt lna_bank tank rf_out code5 code4 code3 code2 code1 code0 vss

* binary bits of identical units
xbit0 tank code0 vss lna_bank_unit
xbit1 tank code1 vss lna_bank_x2
xbit2 tank code2 vss lna_bank_x4
xbit3 tank code3 vss lna_bank_x8
xbit4 tank code4 vss lna_bank_x16
xbit5 tank code5 vss lna_bank_x32

* array dummy, both plates on the tank so that LVS drops it
xcd tank tank cap_cmim w=1.75u l=1.75u

* coupling to the mixer, 2 pF loses 0.45 dB into its 100 fF
xcc tank rf_out cap_cmim w=36u l=36u
.ends lna_bank
