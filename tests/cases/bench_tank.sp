* bench tank stand-in
* An ideal transconductor behind a 100 ohm input drives a parallel RLC
* tank, so S11 at the pin is exactly -9.54 dB and the gain is known.

.param code=0
.param supply=1.2 src_dtemp=-10.15

* source, sense and input
vrf src 0 dc 0 ac 1
rsrc src blk 50
vsense blk rf_pin dc 0
rin rf_pin 0 100

* stage and tank
gstage rf_out 0 rf_pin 0 0.01
rt rf_out 0 400
lt rf_out 0 2.3n
ct rf_out 0 {300f + code*2f}

.end
