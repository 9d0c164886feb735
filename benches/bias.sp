* lna_bias power-up and operating point
.include circuits/lna_input.spice
.include circuits/lna_bias.spice

.option method=gear reltol=1e-4

* supply behind the package, ramped over 100 ns
vsup vsup 0 pwl(0 0 100n {vdd})
lpkg vsup vpkg 1n
rpkg vpkg vddchip 0.5

* PTAT reference sink, ramped with the supply
vramp ramp 0 pwl(0 0 100n 1)
biref iref 0 i=50u*(temper+273.15)/300.15*v(ramp)
riref iref 0 1meg
ciref iref 0 100f

* bias block
vsensebias vddchip vddbias 0
xbias vddbias iref base 0 lna_bias

* input device with its tank and choke resistances
vsensemain vddchip vddtank 0
rtank vddtank collector 1.15
xmain collector base emitter 0 lna_input
rchoke emitter 0 10

* divider C2 on the base
cdivider base 0 500f

.save i(vsensebias) i(vsensemain) v(xbias.rep) v(vddbias) v(collector) v(base) v(iref)
.save @n.xbias.xmout1.nsg13_lv_pmos[vdss]

.control
tran 1n 2u 0 1n

* resample at 1 ns so the last 200 points are the last 200 ns
linearize i(vsensebias) i(vsensemain) v(xbias.rep) v(vddbias) v(collector) v(base) @n.xbias.xmout1.nsg13_lv_pmos[vdss]
let points = length(time)
if points < 1900
  echo "resampled transient too short"
  quit 1
end
let last = points-1
let first = points-200

* average the final 200 ns
let ic_main_ma = mean(i(vsensemain)[first,last])*1e3
let ibias = mean(i(vsensebias)[first,last])
let ibias_ma = ibias*1e3
let v_replica = mean(v(xbias.rep)[first,last])
let vsd_wave = v(vddbias)-v(xbias.rep)-@n.xbias.xmout1.nsg13_lv_pmos[vdss]
let vsd_margin_v = mean(vsd_wave[first,last])
let vcb_wave = v(collector)-v(base)
let vcb_main_v = mean(vcb_wave[first,last])
echo "ic_main_ma = $&ic_main_ma"
echo "ibias_ma = $&ibias_ma"
echo "v_replica = $&v_replica"
echo "vsd_margin_v = $&vsd_margin_v"
echo "vcb_main_v = $&vcb_main_v"

* find the last point outside a 2 % window around the final bias current
let deviation = abs(i(vsensebias)/ibias-1)
let index = last
while index > 0
  if deviation[index] > 0.02
    break
  end
  let index = index-1
end
if index < first
  let settle_ns = time[index]*1e9
  echo "settle_ns = $&settle_ns"
else
  echo "bias current not settled within 2 %"
end
.endc

.end
