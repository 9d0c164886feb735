* lna_bias
.subckt lna_bias vdd iref base vss

* mirror diode, takes iref
* w=160u keeps Vdsat near 0.12 V, so the outputs stay saturated in the 0.25 V left at slow_cold.
* l=2u holds the output current within 3 % over that Vsd and keeps matching reasonable.
xmdiode iref iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u

* mirror output, 9 units of the diode device for 450 uA
xmout1 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout2 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout3 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout4 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout5 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout6 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout7 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout8 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u
xmout9 rep iref vdd vdd sg13_lv_pmos w=160u l=2u ng=16 ad=30.4p as=33.4p pd=166.08u ps=186.68u

* mirror dummies, one finger at each end of the eight layout rows
* every terminal on vdd, so LVS drops them as shorted dummies
xmdum1 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum2 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum3 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum4 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum5 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum6 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum7 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum8 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum9 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum10 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum11 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum12 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum13 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum14 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum15 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1
xmdum16 vdd vdd vdd vdd sg13_lv_pmos w=10u l=2u ng=1

* replica, Nx=3 is 1/10 of the 30 emitters of lna_input at the same current density
xqrep rep repbase repemit vss npn13G2 Nx=3

* replica base feed
* ten units in series, each a copy of the main feed, so the replica drop matches the main drop
xrbrep1 rep rbrep1 vss rppd w=0.5u l=19u
xrbrep2 rbrep1 rbrep2 vss rppd w=0.5u l=19u
xrbrep3 rbrep2 rbrep3 vss rppd w=0.5u l=19u
xrbrep4 rbrep3 rbrep4 vss rppd w=0.5u l=19u
xrbrep5 rbrep4 rbrep5 vss rppd w=0.5u l=19u
xrbrep6 rbrep5 rbrep6 vss rppd w=0.5u l=19u
xrbrep7 rbrep6 rbrep7 vss rppd w=0.5u l=19u
xrbrep8 rbrep7 rbrep8 vss rppd w=0.5u l=19u
xrbrep9 rbrep8 rbrep9 vss rppd w=0.5u l=19u
xrbrep10 rbrep9 repbase vss rppd w=0.5u l=19u

* replica emitter
* 100 ohm is 10 times the 10 ohm DC resistance of the emitter choke, so both emitters sit at 45 mV
* at 27 C. Its rsil rises 3100 ppm/K, so the input current sits about 8% below PTAT at -40 C and
* 1/gm rises there, which holds S11 where a fast HBT and slow capacitors leave the feedback ratio least.
xrerep1 repemit rerep1 vss rsil w=2u l=5.92u
xrerep2 rerep1 rerep2 vss rsil w=2u l=5.92u
xrerep3 rerep2 rerep3 vss rsil w=2u l=5.92u
xrerep4 rerep3 vss vss rsil w=2u l=5.92u

* main base feed
* In low gain the base node carries only about 150 fF, and the feed's noise current
* is a large part of the low-gain NF. 10 kohm drops about 0.18 V at slow_hot, which
* leaves the mirror 0.18 V, and a larger feed takes the mirror out of saturation there.
xrbmain rep base vss rppd w=0.5u l=19u

* feed dummies at both ends of the feed array, shorted to vss
xrbdum1 vss vss vss rppd w=0.5u l=19u
xrbdum2 vss vss vss rppd w=0.5u l=19u

* supply bypass
* undamped 10 pF keeps the tank return at RF ground, 1.6 ohm at 5 GHz
* Each cap is one 28 um by 120.14 um strip, the area of a 58 um square, so
* that its plates stay under the 30 um slit width.
xcbyp1 vdd vss cap_cmim w=28u l=120.14u
xcbyp2 vdd vss cap_cmim w=28u l=120.14u

* supply damping
* 20 pF through 10 ohm, near sqrt(L/C) of the bypass against the 1 nH package
xcdec1 vdd decmid cap_cmim w=28u l=120.14u
xcdec2 vdd decmid cap_cmim w=28u l=120.14u
xcdec3 vdd decmid cap_cmim w=28u l=120.14u
xcdec4 vdd decmid cap_cmim w=28u l=120.14u
xrdec1 decmid vss vss rppd w=10u l=0.5u
xrdec2 decmid vss vss rppd w=10u l=0.5u

.ends lna_bias
