* bench tank stand-in
* An ideal transconductor behind a 100 ohm input drives a parallel RLC
* tank, so S11 at the pin is exactly -9.54 dB and the gain is known. Only
* the source resistor makes noise, so the noise figure is 0 dB when the
* source sits at 290 K. The header's temperature is 60 C, which no test
* asks for, so a reset that loses the set temperature shows.

.temp 60
.param c_fixed=300f c_unit=2f

* code and supply as the tester sets them
vcode code_value 0 dc 0
vsup vsup 0 dc 1.2
bcode5 code5 0 v=v(vsup)*(floor(v(code_value)/32)-2*floor(v(code_value)/64))
bcode4 code4 0 v=v(vsup)*(floor(v(code_value)/16)-2*floor(v(code_value)/32))
bcode3 code3 0 v=v(vsup)*(floor(v(code_value)/8)-2*floor(v(code_value)/16))
bcode2 code2 0 v=v(vsup)*(floor(v(code_value)/4)-2*floor(v(code_value)/8))
bcode1 code1 0 v=v(vsup)*(floor(v(code_value)/2)-2*floor(v(code_value)/4))
bcode0 code0 0 v=v(vsup)*(floor(v(code_value)/1)-2*floor(v(code_value)/2))

* temperature probe
btemp temp_probe 0 v=temper

* source, sense and input
vrf src 0 dc 0 ac 1
rsrc src blk 50
vsense blk rf_pin dc 0
rin rf_pin 0 100 noisy=0

* input reactances, negligible until a test alters them
cin rf_pin 0 1e-21
lin rf_pin 0 1

* stage and tank
gstage rf_out 0 rf_pin 0 0.01
rt rf_out 0 400 noisy=0
lt rf_out 0 2.3n
ct rf_out 0 c='c_fixed + c_unit*v(code_value)'

.end
