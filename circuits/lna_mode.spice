* lna_mode
.subckt lna_mode high_gain c2b rf_in vdd vss

* gain control inverter for S2
xminvp high_gain_n high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xminvn high_gain_n high_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* S1 grounds C2b in high gain
* W=120u is as wide as the low-gain step allows once the drain is held at vdd in low gain,
* where the reverse bias takes about a fifth off its off capacitance. Ron is about 5.2 ohm at
* typ. Its rise with temperature moves the high-gain peak, so the wider S1 drifts less.
xs1 c2b s1_gate s1_source vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=20.4p as=24.48p pd=143.52u ps=172.2u

* S1 source resistor
* 7.0 ohm of rhigh, which falls 2300 ppm/K while S1's Ron rises, holds the resistance in
* series with C2b nearly flat over temperature. Each segment is 98 ohm (1360 ohm per square
* on w - 0.04 um and 80 ohm um of contact at each end), and fourteen fit the free band above S1.
xrs1s1 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s2 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s3 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s4 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s5 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s6 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s7 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s8 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s9 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s10 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s11 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s12 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s13 s1_source vss vss rhigh w=12.5u l=0.78u
xrs1s14 s1_source vss vss rhigh w=12.5u l=0.78u

* S1 gate feed
* 20 kohm lets the gate follow the drain through Cgd, so the code driver's 100 ohm
* neither loads C2b nor adds its noise, and it slows the edge to about 3 ns.
xrs1g high_gain s1_gate vss rppd w=0.5u l=38.5u

* S1 drain hold
* 40 kohm in two units returns to high_gain_n, so the drain sits at 0 V in high gain and is
* reverse biased at vdd in low gain. Charging C2b's node through it, with a time constant of
* about 45 ns, sets the mode settling of 23 to 35 ns.
xrhold1 c2b hold vss rppd w=0.5u l=38.5u
xrhold2 hold high_gain_n vss rppd w=0.5u l=38.5u

* low-gain shunt at rf_in
* Rsh of about 100 ohm with S2's 15 ohm trades the low-gain NF, whose largest part after the
* source is Rsh's own noise, against the step, which falls as Rsh rises.
xrsh rf_in shunt vss rppd w=10u l=3.6u
* W=40u is a compromise between its Ron spread and the 26 fF that it hangs on rf_in in high gain
xs2 shunt high_gain_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=46.8u ps=58.5u
.ends lna_mode
