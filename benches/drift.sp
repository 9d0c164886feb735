* novalna band drift

.param code=32 high_gain=1
.include circuits/novalna.spice
.include benches/fixture.spice

* drive the supply and the EMF
vsup vsup 0 {vdd}
vrf src 0 dc 0 ac 1

* sink the PTAT reference
* The slope comes from rptat's temperature coefficient rather than from temper, because
* a B source's temper ignores its dtemp. A dtemp on rptat then holds iref at 27 C.
iptat 0 ptat 1u
rptat ptat 0 1meg tc1={1/300.15}
biref iref 0 i=50u*v(ptat)

* read the simulator's temperature and the kit's HBT transit-time factor
btemp temp_probe 0 v=temper
vtf tf_probe 0 {vbic_tf}

* drive the code and mode pins
vc5 code5_drv 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0_drv 0 {vdd*(floor(code/1)-2*floor(code/2))}
vhigh_gain high_gain_drv 0 {vdd*high_gain}

.control
setplot const
let centre_hz = 0
let reference_hz = 0
let peak_hz = 0
let run_temp = 0
let run_supply = 0
let run_iref = 0
let run_tf = 0
let run_ic = 0
let tf_original = 0
let failures = 0
set transit_model = xdut.xcore.xin.xq1:npn13g2_nx_vbic

* list the input devices
* A word that begins with hold_ names the block whose devices follow it. Each device is
* the model's own instance inside the kit's wrapper, because alter reaches only that.
set core = xdut.xcore
set inputs = ( )
foreach name xq1 xq2 xq3 xqdummy
  set inputs = ( $inputs q.{$core}.xin.{$name}.qnpn13g2 )
end
set holds = ( hold_input $inputs hold_input_replica $inputs q.{$core}.xbias.xqrep.qnpn13g2 )
set holds = ( $holds hold_divider c.{$core}.xdiv.xc1.c1 c.{$core}.xdiv.xc2b.c1 )

* list the bank's units, 2^bit of them under each bit
set units = ( xbit0 )
let bit = 1
let count = 2
while bit < 6
  let unit = 1
  while unit <= count
    set units = ( $units xbit{$&bit}.x{$&unit} )
    let unit = unit+1
  end
  let count = 2*count
  let bit = bit+1
end
set holds = ( $holds hold_bank c.{$core}.xbank.xcd.c1 c.{$core}.xbank.xcc.c1 )
foreach unit $units
  set holds = ( $holds c.{$core}.xbank.{$unit}.xc.c1 n.{$core}.xbank.{$unit}.xm.nsg13_lv_nmos n.{$core}.xbank.{$unit}.xrg.nr1 )
end

* list the bias mirror, feeds and bypass, then add the replica
set bias = {$core}.xbias
set bias_rest = ( n.{$bias}.xmdiode.nsg13_lv_pmos n.{$bias}.xrbmain.nr1 )
let index = 1
while index < 17
  set bias_rest = ( $bias_rest n.{$bias}.xmdum{$&index}.nsg13_lv_pmos )
  if index < 10
    set bias_rest = ( $bias_rest n.{$bias}.xmout{$&index}.nsg13_lv_pmos )
  end
  if index < 11
    set bias_rest = ( $bias_rest n.{$bias}.xrbrep{$&index}.nr1 )
  end
  if index < 5
    set bias_rest = ( $bias_rest c.{$bias}.xcdec{$&index}.c1 n.{$bias}.xrerep{$&index}.nr1 )
  end
  if index < 3
    set bias_rest = ( $bias_rest c.{$bias}.xcbyp{$&index}.c1 n.{$bias}.xrdec{$&index}.nr1 n.{$bias}.xrbdum{$&index}.nr1 )
  end
  let index = index+1
end
set holds = ( $holds hold_bias_rest $bias_rest hold_bias q.{$bias}.xqrep.qnpn13g2 $bias_rest )

* list S1 alone, its source resistor, then the rest of the mode block
set mode = {$core}.xmode
set holds = ( $holds hold_s1 n.{$mode}.xs1.nsg13_lv_nmos hold_s1_source )
let index = 1
while index < 15
  set holds = ( $holds n.{$mode}.xrs1s{$&index}.nr1 )
  let index = index+1
end
set holds = ( $holds hold_mode n.{$mode}.xminvp.nsg13_lv_pmos n.{$mode}.xminvn.nsg13_lv_nmos n.{$mode}.xs2.nsg13_lv_nmos )
foreach name xrs1g xrhold1 xrhold2 xrsh
  set holds = ( $holds n.{$mode}.{$name}.nr1 )
end

* list the inductor models and the drawn loop
set holds = ( $holds hold_inductors l.xdut.lloop )
foreach name xle xlt
  set holds = ( $holds l.xdut.{$name}.ls r.xdut.{$name}.rs r.xdut.{$name}.rp c.xdut.{$name}.ca c.xdut.{$name}.cb )
end

* list the board, package and pin parts
* rsrc keeps its own dtemp, which sets only its noise.
set holds = ( $holds hold_fixture d.xesdp.diodevdd_2kv d.xesdp.dsub_2kv d.xesdn.diodevss_2kv d.xesdn.dsub_2kv )
set holds = ( $holds cblk lpkg rpkg riref ciref rmix cmix rhigh_gain rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 )

* list the reference's PTAT resistor
set holds = ( $holds hold_iref rptat )

* list the runs
* drift holds nothing, and hold_all holds every block, which must give no shift.
set names = ( reference )
set blocks = ( drift )
set temps = ( 27 )
set supplies = ( 1.2 )
foreach block drift hold_input hold_input_replica hold_transit hold_divider hold_bank hold_bias hold_bias_rest hold_s1 hold_s1_source hold_mode hold_inductors hold_fixture hold_iref hold_all
  set names = ( $names {$block}_cold {$block}_hot )
  set blocks = ( $blocks $block $block )
  set temps = ( $temps -40 85 )
  set supplies = ( $supplies 1.2 1.2 )
end
set names = ( $names supply_low supply_high diagonal_cold diagonal_hot )
set blocks = ( $blocks drift drift drift drift )
set temps = ( $temps 27 27 -40 85 )
set supplies = ( $supplies 1.14 1.26 1.26 1.14 )

* find the 27 C peak roughly
alterparam vdd = 1.2
reset
option temp = 27
op
let const.tf_original = v(tf_probe)
destroy
ac lin 301 3.5e9 8.5e9
let gain = vdb(rf_out)
let top = vecmax(gain)
let const.centre_hz = mean(real(frequency)*(gain eq top))/mean(gain eq top)
destroy
let sweep_low = centre_hz-0.4e9
let sweep_high = centre_hz+0.4e9

let run = 1
while run <= $#names
  set name = $names[$&run]
  set block = $blocks[$&run]
  * find whether the run holds the HBTs' tf
  let transit = 0
  foreach held hold_input hold_input_replica hold_transit hold_all
    strcmp other $held $block
    if $other = 0
      let transit = 1
    end
  end

  * set the run's supply and temperature
  * The kit computes the HBT's tf from temper as each analysis starts, which overrides
  * both dtemp and altermod. A second pass scales the kit's global vbic_tf instead, so
  * the replica's tf is held along with the input devices'.
  let tf_factor = tf_original
  let pass = 0
  while pass < 1+transit
    alterparam vdd = $supplies[$&run]
    alterparam vbic_tf = $&tf_factor
    reset
    option temp = $temps[$&run]
    op
    let const.run_temp = v(temp_probe)
    let const.run_tf = @{$transit_model}[tf]*1e12
    destroy
    if run = 1
      let reference_tf = run_tf
    end
    let tf_factor = tf_original*reference_tf/run_tf
    let pass = pass+1
  end
  let hold = 27-run_temp

  * hold the block's devices at 27 C
  * PSP takes no dtemp and ignores it without a word, so every OSDI device (PSP and
  * r3_cmc) is held by its trise, which PSP reads as its dta.
  set section = none
  foreach word $holds
    strslice head $word 0 5
    strcmp new_section $head hold_
    if $new_section = 0
      set section = $word
    else
      strcmp chosen $section $block
      strcmp every hold_all $block
      if $chosen = 0 or $every = 0
        strslice kind $word 0 1
        strcmp osdi $kind n
        if $osdi = 0
          alter @{$word}[trise] = $&hold
        else
          alter @{$word}[dtemp] = $&hold
        end
      end
    end
  end

  * read the conditions that ngspice runs at
  op
  let const.run_temp = v(temp_probe)
  let const.run_supply = v(vsup)
  let const.run_iref = 50*v(ptat)
  let const.run_tf = @{$transit_model}[tf]*1e12
  let const.run_ic = i(l.xdut.xlt.ls)*1e3
  destroy
  echo "$name ran at $&run_temp C and $&run_supply V, iref $&run_iref uA, Ic $&run_ic mA, tf $&run_tf ps"
  strcmp whole $block drift
  if $whole ne 0
    echo "$name held $block with dtemp $&hold"
  end

  * find the peak and refine it with a parabola
  ac lin 401 $&sweep_low $&sweep_high
  let gain = vdb(rf_out)
  let points = length(gain)
  let top = vecmax(gain)
  let peak = mean(vector(points)*(gain eq top))/mean(gain eq top)
  if peak < 1 or peak > points-2
    echo "$name has no gain peak inside the sweep"
    let const.failures = failures+1
  else
    let g1 = gain[peak-1]
    let g2 = gain[peak]
    let g3 = gain[peak+1]
    let step = real(frequency[1]-frequency[0])
    let const.peak_hz = real(frequency[peak])+0.5*step*(g1-g3)/(g1-2*g2+g3)
    if run = 1
      let const.reference_hz = peak_hz
      let peak_ghz = peak_hz/1e9
      echo "peak_ghz = $&peak_ghz"
    else
      let shift = (peak_hz-reference_hz)/1e6
      echo "{$name}_mhz = $&shift"
    end
  end
  destroy
  let run = run+1
end

* report the runs that found no peak
if failures > 0
  echo "$&failures runs without a peak"
end
.endc

.end
