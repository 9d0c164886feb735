* novalna_core
.include lna_input.spice
.include lna_divider.spice
.include lna_bank.spice
.include lna_bias.spice
.include lna_mode.spice

.subckt novalna_core rf_in tank rf_out code5 code4 code3 code2 code1 code0 high_gain iref vdd vss

* common-base input device
xin tank base rf_in vss lna_input

* collector to base feedback
xdiv tank base c2b vss lna_divider

* switched bank and mixer coupling
xbank tank rf_out code5 code4 code3 code2 code1 code0 vss lna_bank

* replica bias and supply bypass
xbias vdd iref base vss lna_bias

* gain mode switches
xmode high_gain c2b rf_in vdd vss lna_mode

.ends novalna_core
