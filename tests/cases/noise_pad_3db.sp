* Matched 3 dB pi pad held at 290 K

* hold source and pad at 290 K whatever the circuit temperature
* The deck that includes this sets hold_dtemp to 16.85 minus the circuit
* temperature, because an instance temp= gains an extra tnom in the noise.
.param hold_dtemp=-10.15

* drive from the source EMF behind 50 ohm
vrf src 0 dc 0 ac 1
rsrc src rf_in 50 dtemp={hold_dtemp}

* pad
rshunt_in rf_in 0 291.42135623730950 dtemp={hold_dtemp}
rseries rf_in rf_out 17.677669529663688 dtemp={hold_dtemp}
rshunt_out rf_out 0 291.42135623730950 dtemp={hold_dtemp}

* load with a noiseless 50 ohm
rload rf_out 0 50 noisy=0
