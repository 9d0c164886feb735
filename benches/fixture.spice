* novalna board fixture

* source resistor at 290 K
* An instance temp= picks up an extra tnom in this ngspice's noise, so the
* source is held by dtemp instead. A bench that measures noise away from
* 27 C sets src_dtemp to 16.85 minus the circuit temperature.
.param src_dtemp=-10.15
rsrc src blk 50 dtemp={src_dtemp}

* board DC block and pin current sense
cblk blk sense 10p
vsense sense rf_pin dc 0

* chip pin ESD pair
xesdp vdd_chip rf_pin 0 diodevdd_2kv
xesdn vdd_chip rf_pin 0 diodevss_2kv

* package on the supply
lpkg vsup vpkg 1n
rpkg vpkg vdd_chip 0.5

* reference sink output impedance
riref iref 0 1meg
ciref iref 0 100f

* code pin drivers
rcode5 code5_drv code5 100
rcode4 code4_drv code4 100
rcode3 code3_drv code3 100
rcode2 code2_drv code2 100
rcode1 code1_drv code1 100
rcode0 code0_drv code0 100

* gain mode pin driver
rhigh_gain high_gain_drv high_gain 100

xdut rf_pin rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd_chip 0 novalna

* mixer input, noiseless because its noise is the mixer's own
rmix rf_out 0 2k noisy=0
cmix rf_out 0 100f
