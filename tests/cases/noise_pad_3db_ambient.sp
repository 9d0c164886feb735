* Matched 3 dB pi pad at the circuit temperature

* drive from the source EMF behind 50 ohm
vrf src 0 dc 0 ac 1
rsrc src rf_in 50

* leave the pad at the circuit temperature
rshunt_in rf_in 0 291.42135623730950
rseries rf_in rf_out 17.677669529663688
rshunt_out rf_out 0 291.42135623730950

* load with a noiseless 50 ohm
rload rf_out 0 50 noisy=0
