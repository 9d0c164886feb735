* Matched 3 dB pi pad with an instance temp= of 16.85 C

* drive from the source EMF behind 50 ohm at 290 K
vrf src 0 dc 0 ac 1
rsrc src rf_in 50 temp=16.85

* give every resistor an instance temp= of 16.85 C
rshunt_in rf_in 0 291.42135623730950 temp=16.85
rseries rf_in rf_out 17.677669529663688 temp=16.85
rshunt_out rf_out 0 291.42135623730950 temp=16.85

* load with a noiseless 50 ohm
rload rf_out 0 50 noisy=0
