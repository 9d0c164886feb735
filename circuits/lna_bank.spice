* lna_bank

* unit cells, one for each bit
* The drains of neighbouring units couple by about 0.26 fF. A unit whose neighbours
* belong to other bits steps further than one among its own bit, so bits 0 and 1 would
* weigh 9% over binary and bits 2 to 4 about 3%, which bows 1/f^2 at the lowest codes.
* Each bit's unit is scaled, cap side and switch width together, to sizes chosen from
* scans of every code for the least band error after trim. Scaling both keeps every
* unit's Q.
.subckt lna_bank_unit0 tank gate vss
* 1.69 um square, about 4.5 fF
xc drain tank cap_cmim w=1.69u l=1.69u
* two fingers on a shared drain: Q 16.5 against 14.4 for one finger of 1.5 um,
* at the same extracted C(0)
* The drain has no pull-up. The switch channel holds it at 0 V, because any
* rppd pull-up either loads the off unit or adds femtofarads to its drain.
* Keep ad, as, pd and ps at the kit's values for an even ng when w changes:
* 0.19 w, 0.34 w, w + 0.76 um and 2 w + 1.36 um. Write them as numbers, because
* with ad as an expression the bank bench's alterparam no longer changes the code.
xm drain g vss vss sg13_lv_nmos w=1.68u l=0.13u ng=2 ad=0.3192p as=0.5712p pd=2.44u ps=4.72u
* short feed holds the gate at RF ground through the code driver
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit0

.subckt lna_bank_unit1 tank gate vss
xc drain tank cap_cmim w=1.735u l=1.735u
xm drain g vss vss sg13_lv_nmos w=1.77u l=0.13u ng=2 ad=0.3363p as=0.6018p pd=2.53u ps=4.9u
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit1

.subckt lna_bank_unit2 tank gate vss
xc drain tank cap_cmim w=1.725u l=1.725u
xm drain g vss vss sg13_lv_nmos w=1.75u l=0.13u ng=2 ad=0.3325p as=0.595p pd=2.51u ps=4.86u
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit2

.subckt lna_bank_unit3 tank gate vss
xc drain tank cap_cmim w=1.735u l=1.735u
xm drain g vss vss sg13_lv_nmos w=1.77u l=0.13u ng=2 ad=0.3363p as=0.6018p pd=2.53u ps=4.9u
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit3

.subckt lna_bank_unit4 tank gate vss
xc drain tank cap_cmim w=1.745u l=1.745u
xm drain g vss vss sg13_lv_nmos w=1.79u l=0.13u ng=2 ad=0.3401p as=0.6086p pd=2.55u ps=4.94u
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit4

.subckt lna_bank_unit5 tank gate vss
xc drain tank cap_cmim w=1.765u l=1.765u
xm drain g vss vss sg13_lv_nmos w=1.83u l=0.13u ng=2 ad=0.3477p as=0.6222p pd=2.59u ps=5.02u
xrg gate g vss rppd w=0.5u l=2u
.ends lna_bank_unit5

.subckt lna_bank_bit1 tank gate vss
x1 tank gate vss lna_bank_unit1
x2 tank gate vss lna_bank_unit1
.ends lna_bank_bit1

.subckt lna_bank_bit2 tank gate vss
x1 tank gate vss lna_bank_unit2
x2 tank gate vss lna_bank_unit2
x3 tank gate vss lna_bank_unit2
x4 tank gate vss lna_bank_unit2
.ends lna_bank_bit2

.subckt lna_bank_bit3 tank gate vss
x1 tank gate vss lna_bank_unit3
x2 tank gate vss lna_bank_unit3
x3 tank gate vss lna_bank_unit3
x4 tank gate vss lna_bank_unit3
x5 tank gate vss lna_bank_unit3
x6 tank gate vss lna_bank_unit3
x7 tank gate vss lna_bank_unit3
x8 tank gate vss lna_bank_unit3
.ends lna_bank_bit3

.subckt lna_bank_bit4 tank gate vss
x1 tank gate vss lna_bank_unit4
x2 tank gate vss lna_bank_unit4
x3 tank gate vss lna_bank_unit4
x4 tank gate vss lna_bank_unit4
x5 tank gate vss lna_bank_unit4
x6 tank gate vss lna_bank_unit4
x7 tank gate vss lna_bank_unit4
x8 tank gate vss lna_bank_unit4
x9 tank gate vss lna_bank_unit4
x10 tank gate vss lna_bank_unit4
x11 tank gate vss lna_bank_unit4
x12 tank gate vss lna_bank_unit4
x13 tank gate vss lna_bank_unit4
x14 tank gate vss lna_bank_unit4
x15 tank gate vss lna_bank_unit4
x16 tank gate vss lna_bank_unit4
.ends lna_bank_bit4

.subckt lna_bank_bit5 tank gate vss
x1 tank gate vss lna_bank_unit5
x2 tank gate vss lna_bank_unit5
x3 tank gate vss lna_bank_unit5
x4 tank gate vss lna_bank_unit5
x5 tank gate vss lna_bank_unit5
x6 tank gate vss lna_bank_unit5
x7 tank gate vss lna_bank_unit5
x8 tank gate vss lna_bank_unit5
x9 tank gate vss lna_bank_unit5
x10 tank gate vss lna_bank_unit5
x11 tank gate vss lna_bank_unit5
x12 tank gate vss lna_bank_unit5
x13 tank gate vss lna_bank_unit5
x14 tank gate vss lna_bank_unit5
x15 tank gate vss lna_bank_unit5
x16 tank gate vss lna_bank_unit5
x17 tank gate vss lna_bank_unit5
x18 tank gate vss lna_bank_unit5
x19 tank gate vss lna_bank_unit5
x20 tank gate vss lna_bank_unit5
x21 tank gate vss lna_bank_unit5
x22 tank gate vss lna_bank_unit5
x23 tank gate vss lna_bank_unit5
x24 tank gate vss lna_bank_unit5
x25 tank gate vss lna_bank_unit5
x26 tank gate vss lna_bank_unit5
x27 tank gate vss lna_bank_unit5
x28 tank gate vss lna_bank_unit5
x29 tank gate vss lna_bank_unit5
x30 tank gate vss lna_bank_unit5
x31 tank gate vss lna_bank_unit5
x32 tank gate vss lna_bank_unit5
.ends lna_bank_bit5

.subckt lna_bank tank rf_out code5 code4 code3 code2 code1 code0 vss

* binary bits
xbit0 tank code0 vss lna_bank_unit0
xbit1 tank code1 vss lna_bank_bit1
xbit2 tank code2 vss lna_bank_bit2
xbit3 tank code3 vss lna_bank_bit3
xbit4 tank code4 vss lna_bank_bit4
xbit5 tank code5 vss lna_bank_bit5

* array dummy, both plates on the tank so that LVS drops it
xcd tank tank cap_cmim w=1.75u l=1.75u

* coupling to the mixer, 2 pF loses 0.45 dB into its 100 fF
xcc tank rf_out cap_cmim w=36u l=36u
.ends lna_bank
