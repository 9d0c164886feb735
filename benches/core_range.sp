* novalna core range at codes 0 and 63

.param code=0
.include circuits/novalna.spice
.include benches/fixture.spice

* drive the supply, the PTAT reference sink and the code pins
vsup vsup 0 {vdd}
biref iref 0 i=50u*(temper+273.15)/300.15
vrf src 0 dc 0 ac 1
btemp temp_probe 0 v=temper
vc5 code5_drv 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0_drv 0 {vdd*(floor(code/1)-2*floor(code/2))}
vhigh_gain high_gain_drv 0 {vdd}

.control
setplot const
let ends = vector(2)
let ends[1] = 63
let peaks = vector(2)
let failures = 0
let index = 0
while index < 2
  let code = ends[index]
  alterparam code = $&code
  reset

  * show the conditions that ngspice ran at
  op
  let temp_c = v(temp_probe)
  let supply = v(vsup)
  let msb = v(code5)
  let lsb = v(code0)
  echo "code $&code at $&temp_c C and $&supply V, code5 at $&msb V, code0 at $&lsb V"
  destroy

  * find the gain peak and refine it with a parabola
  ac lin 401 3.5e9 8.5e9
  let gain = vdb(rf_out)
  let top = vecmax(gain)
  let points = length(gain)
  let peak = -1
  let point = 1
  while point < points-1
    if gain[point] = top
      let peak = point
    end
    let point = point+1
  end
  if peak < 1
    echo "code $&code has no gain peak inside the sweep"
    let const.failures = failures+1
  else
    let g1 = gain[peak-1]
    let g2 = gain[peak]
    let g3 = gain[peak+1]
    let step = real(frequency[1]-frequency[0])
    let const.peaks[index] = real(frequency[peak])+0.5*step*(g1-g3)/(g1-2*g2+g3)
  end
  destroy
  let index = index+1
end

if failures = 0
  let core_f0_ghz = peaks[0]/1e9
  let core_f63_ghz = peaks[1]/1e9
  echo "core_f0_ghz = $&core_f0_ghz"
  echo "core_f63_ghz = $&core_f63_ghz"
end
.endc

.end
