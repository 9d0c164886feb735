* novalna power-up and tone

* Tighten trtol to 0.1 so the tone is taken at about 3 ps steps. At the default the gear
* integrator damps the 5.45 GHz response and reads about 0.7 dB low. KLU halves the run
* time and, at typ, gives the same gain and start-up to 0.001 dB and 0.01 ns.
.option method=gear reltol=1e-4 trtol=0.1 klu
.param code=32 tone=5.45g
.include circuits/novalna.spice
.include benches/fixture.spice

* ramp the supply over 100 ns
* The DC values are the settled ones, so the AC search for the peak sees the
* powered circuit while the transient starts from zero.
vsup vsup 0 dc {vdd} pwl(0 0 100n {vdd})

* sink the PTAT reference, ramped with the supply
vramp ramp 0 dc 1 pwl(0 0 100n 1)
biref iref 0 i=50u*(temper+273.15)/300.15*v(ramp)

* step the code drivers at 10 ns
vc5 code5_drv 0 dc {vdd*(floor(code/32)-2*floor(code/64))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/32)-2*floor(code/64))})
vc4 code4_drv 0 dc {vdd*(floor(code/16)-2*floor(code/32))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/16)-2*floor(code/32))})
vc3 code3_drv 0 dc {vdd*(floor(code/8)-2*floor(code/16))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/8)-2*floor(code/16))})
vc2 code2_drv 0 dc {vdd*(floor(code/4)-2*floor(code/8))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/4)-2*floor(code/8))})
vc1 code1_drv 0 dc {vdd*(floor(code/2)-2*floor(code/4))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/2)-2*floor(code/4))})
vc0 code0_drv 0 dc {vdd*(floor(code/1)-2*floor(code/2))} pwl(0 0 10n 0 10.05n {vdd*(floor(code/1)-2*floor(code/2))})

* step high_gain at 10 ns
vhigh_gain high_gain_drv 0 dc {vdd} pwl(0 0 10n 0 10.05n {vdd})

* read the simulator's temperature as a node voltage
btemp temp_probe 0 v=temper

* start the -30 dBm tone at 1.2 us (20 mV EMF behind 50 ohm)
vrf src 0 dc 0 ac 1 sin(0 20m {tone} 1.2u)

.save i(vsup) v(rf_out) v(xdut.tank) v(xdut.xcore.base) v(rf_pin) i(l.xdut.xlt.ls)
.save v(xdut.xcore.xbias_rep) v(xdut.xcore.xbias_repbase) v(xdut.xcore.xbias_repemit)
.save v(vsup) v(code5) v(code0) v(temp_probe) v(vdd_chip)

.control

* find the gain peak of the code
ac lin 201 4.0e9 7.0e9
let gain_ac = vdb(rf_out)
let top = vecmax(gain_ac)
let peak_index = 0
let index = 0
while index < length(gain_ac)
  if gain_ac[index] = top
    let peak_index = index
  end
  let index = index+1
end
if peak_index < 1
  echo "no gain peak inside the AC search"
  quit 1
end
if peak_index > length(gain_ac)-2
  echo "no gain peak inside the AC search"
  quit 1
end
let g1 = gain_ac[peak_index-1]
let g2 = gain_ac[peak_index]
let g3 = gain_ac[peak_index+1]
let f2 = real(frequency[peak_index])
let f_step = real(frequency[1]-frequency[0])
let tone_hz = f2+0.5*f_step*(g1-g3)/(g1-2*g2+g3)
set tone_value = "$&tone_hz"
echo "tone at $tone_value Hz"
destroy all
alterparam tone=$tone_value
reset

setplot const
let tone = $tone_value
let emf = 20m
let cycles = 50
let settle_window = 0.02
let idd_code32 = 0
let idd_code63 = 0
let max_step = 5p
let tone_end = 1.22u
let tone_index = 1200
let mean_index = 1100
let gain_db = 0
let failures = 0

tran 1n 1.22u 0 1n
let steps = length(time)
if time[steps-1] < tone_end-1p
  echo "transient stopped early"
  quit 1
end

* check the step over the tone
let fourier_start = tone_end-cycles/tone
let left = time[0,steps-2]
let right = time[1,steps-1]
let step_sizes = right-left
let in_window = (left ge fourier_start)*(right le tone_end)
let longest_step = vecmax(step_sizes*in_window)
if longest_step > max_step
  echo "step of $&longest_step s in the tone window"
  let const.failures = failures+1
end

* Fourier component over the last whole cycles
* The trapezoid sums run over the raw time points, so the part of one step before the window
* start is left out. At 3 ps in 9 ns this is below 0.01 dB.
let in_phase = v(rf_out)*cos(2*pi*tone*time)
let quadrature = v(rf_out)*sin(2*pi*tone*time)
let in_phase_areas = (in_phase[0,steps-2]+in_phase[1,steps-1])/2*step_sizes*in_window
let quadrature_areas = (quadrature[0,steps-2]+quadrature[1,steps-1])/2*step_sizes*in_window
let in_phase_integral = mean(in_phase_areas)*length(in_phase_areas)
let quadrature_integral = mean(quadrature_areas)*length(quadrature_areas)
let amplitude = 2*sqrt(in_phase_integral^2+quadrature_integral^2)/(cycles/tone)
let const.gain_db = 20*log10(amplitude/emf)

* resample the start-up at 1 ns
linearize i(vsup) v(vdd_chip) v(xdut.tank) v(xdut.xcore.base) v(rf_pin) i(l.xdut.xlt.ls) v(xdut.xcore.xbias_rep) v(xdut.xcore.xbias_repbase) v(xdut.xcore.xbias_repemit) v(vsup) v(code5) v(code0) v(temp_probe)
if length(time) < tone_index+1
  echo "resampled transient too short"
  quit 1
end

* average the last 100 ns before the tone
let idd = -i(vsup)
let final = mean(idd[mean_index,tone_index])
let const.idd_code32 = final*1e3
let vbe_wave = v(xdut.xcore.base)-v(rf_pin)
let vcb_wave = v(xdut.tank)-v(xdut.xcore.base)
let vbe_rep_wave = v(xdut.xcore.xbias_repbase)-v(xdut.xcore.xbias_repemit)
let vbe_in_v = mean(vbe_wave[mean_index,tone_index])
let vcb_in_v = mean(vcb_wave[mean_index,tone_index])
* take the collector current from the tank inductor branch
let ic_in_ma = mean(i(l.xdut.xlt.ls)[mean_index,tone_index])*1e3
let v_replica_v = mean(v(xdut.xcore.xbias_rep)[mean_index,tone_index])
let mirror_headroom_v = mean(v(vdd_chip)[mean_index,tone_index])-v_replica_v
let vbe_rep_v = mean(vbe_rep_wave[mean_index,tone_index])

* search back for the last sample outside the window
let deviation = abs(idd/final-1)
let index = tone_index
while index > 0
  if deviation[index] > settle_window
    break
  end
  let index = index-1
end

* interpolate the crossing into the window
let fraction = (deviation[index]-settle_window)/(deviation[index]-deviation[index+1])
let settle_ns = (time[index]+fraction*(time[index+1]-time[index]))*1e9

* print the operating point and the start-up time
echo "vbe_in_v = $&vbe_in_v"
echo "vcb_in_v = $&vcb_in_v"
echo "ic_in_ma = $&ic_in_ma"
echo "v_replica_v = $&v_replica_v"
echo "mirror_headroom_v = $&mirror_headroom_v"
echo "vbe_rep_v = $&vbe_rep_v"
echo "settle_ns = $&settle_ns"

* show the conditions that the transient ran at
let run_temp = mean(v(temp_probe)[mean_index,tone_index])
let run_supply = mean(v(vsup)[mean_index,tone_index])
let run_msb = mean(v(code5)[mean_index,tone_index])
let run_lsb = mean(v(code0)[mean_index,tone_index])
echo "code 32 ran at $&run_temp C and $&run_supply V, code5 at $&run_msb V, code0 at $&run_lsb V"
destroy all

* measure the idle current at code 63
alterparam code=63
reset
tran 1n 1.2u 0 1n
linearize i(vsup) v(code5) v(code0)
if length(time) < tone_index+1
  echo "resampled code 63 transient too short"
  quit 1
end
let run_msb = mean(v(code5)[mean_index,tone_index])
let run_lsb = mean(v(code0)[mean_index,tone_index])
echo "code 63 ran with code5 at $&run_msb V, code0 at $&run_lsb V"
let idd = -i(vsup)
let const.idd_code63 = mean(idd[mean_index,tone_index])*1e3
destroy all

* print the currents and the gain
let idd_ma = idd_code32
if idd_code63 > idd_code32
  let idd_ma = idd_code63
end
echo "idd_code32_ma = $&idd_code32"
echo "idd_code63_ma = $&idd_code63"
echo "idd_ma = $&idd_ma"
if failures = 0
  echo "gain_db = $&gain_db"
end
.endc

.end
