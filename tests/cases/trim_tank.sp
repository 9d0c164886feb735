* trim tank stand-in
* The stage is an ideal transconductor of 1/(2*Rs) behind a matched 50 ohm
* input, so the gain from the source EMF is Zload/100. The load is a
* parallel RLC tank with Q about 3, and C = c_fixed + code*c_unit keeps
* 1/f^2 exactly linear in the code, which the source vcode sets.

.param c_fixed=269.556f c_unit=3.57f

* code and supply as the tester sets them
vcode code_value 0 dc 32
vsup vsup 0 dc 1.2

* source and matched input
vrf emf 0 dc 0 ac 1
rs emf rf_in 50
rin rf_in 0 50

* stage and tank
gstage rf_out 0 rf_in 0 0.02
rt rf_out 0 240
lt rf_out 0 2.3n
ct rf_out 0 c='c_fixed + c_unit*v(code_value)'

.end
