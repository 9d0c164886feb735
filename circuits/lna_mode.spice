* lna_mode
.subckt lna_mode high_gain c2b rf_in vdd vss

* gain control inverter for S2
xminvp high_gain_n high_gain vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xminvn high_gain_n high_gain vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* S1 grounds C2b in high gain
* W=100u leaves about 64 fF off, which with its drain and the base wiring sets the low-gain
* feedback ratio. Ron is 6.2 ohm at typ. A smaller S1 gives more step, but its Ron and the
* rise of Ron from 27 C to 85 C pull the high-gain peak down and widen the trim's drift.
xs1 c2b s1_gate vss vss sg13_lv_nmos w=100u l=0.13u ng=20 ad=17p as=20.4p pd=119.6u ps=143.5u

* S1 gate feed
* 20 kohm lets the gate follow the drain through Cgd, so the code driver's 100 ohm
* neither loads C2b nor adds its noise, and it slows the edge to about 3 ns.
xrs1g high_gain s1_gate vss rppd w=0.5u l=38.5u

* S1 drain hold
* 40 kohm in two units returns the channel charge that S1 leaves on C2b at turn-off
* within tens of ns, and adds about 0.1 to F in low gain.
xrhold1 c2b hold vss rppd w=0.5u l=38.5u
xrhold2 hold vss vss rppd w=0.5u l=38.5u

* low-gain shunt at rf_in
* Rsh of about 100 ohm with S2's 15 ohm trades the low-gain NF, whose largest part after the
* source is Rsh's own noise, against the step, which falls as Rsh rises.
xrsh rf_in shunt vss rppd w=10u l=3.6u
* W=40u is a compromise between its Ron spread and the 26 fF that it hangs on rf_in in high gain
xs2 shunt high_gain_n vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=6.8p as=8.5p pd=46.8u ps=58.5u
.ends lna_mode
