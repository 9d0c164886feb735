* novalna gain mode toggle

* Keep the default trtol, so the 10 ps limit sets the step. At typ, trtol 0.1 gave the same
* low-gain settling (3.20 ns) and 2.07 ns against 2.45 ns for high gain, at 2.6 times the time.
* KLU takes 0.4 of the time of the default solver for the same settling.
.option method=gear reltol=1e-4 klu
.param code=32 tone=5.45g
.include circuits/novalna.spice
.include benches/fixture.spice

vsup vsup 0 dc {vdd}
biref iref 0 i=50u*(temper+273.15)/300.15

* hold code 32
vc5 code5_drv 0 dc {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4_drv 0 dc {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3_drv 0 dc {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2_drv 0 dc {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1_drv 0 dc {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0_drv 0 dc {vdd*(floor(code/1)-2*floor(code/2))}

* start in high gain, toggle to low gain at 20 ns and back at 220 ns
* Low gain lasts 200 ns, about four time constants of the 40 kohm hold that charges S1's
* drain to vdd, so the return to high gain starts from the settled state. That return
* steps the base through C2b, and high gain lasts 100 ns while the bias recovers.
vhigh_gain high_gain_drv 0 dc {vdd} pwl(0 {vdd} 20n {vdd} 20.05n 0 220n 0 220.05n {vdd})

* read the simulator's temperature as a node voltage
btemp temp_probe 0 v=temper

* -30 dBm tone from the operating point (20 mV EMF behind 50 ohm)
vrf src 0 dc 0 ac 1 sin(0 20m {tone} 0)

.save v(rf_out) v(high_gain) v(vsup) v(temp_probe)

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
let run_end = 320n
let max_step = 10p
let settle_db = 0.5
let mode_tail_db = 0
let failures = 0

tran 10p 320n 0 10p
let steps = length(time)
if time[steps-1] < run_end-1p
  echo "transient stopped early"
  quit 1
end

* check the step after the first edge
* Half the peak-to-peak swing of a period sampled every 10 ps reads at most 0.13 dB low,
* well inside the 0.5 dB that the settling is judged by.
let left = time[0,steps-2]
let right = time[1,steps-1]
let step_sizes = right-left
let in_modes = left ge 20n
let longest_step = vecmax(step_sizes*in_modes)
if longest_step > 1.001*max_step
  echo "step of $&longest_step s while the mode toggles"
  let const.failures = failures+1
end

* time the gain step after each edge of high_gain
* The amplitude of each tone period is half its peak-to-peak swing at rf_out, and the
* final value is the mean of the last 20 periods before the next edge. The tail is shown
* flat by the change of that mean over the state's last 20 ns.
let period = 1/tone
compose edge_times values 20n 220n
compose state_ends values 220n 320n
let mode_settle = vector(2)
let mode_final_db = vector(2)
let edge = 0
while edge < 2
  let t_begin = edge_times[edge]
  let t_end = state_ends[edge]
  let segment_first = steps-mean(time ge t_begin)*steps
  let segment_last = steps-mean(time ge t_end)*steps-1
  let segment_time = time[segment_first,segment_last]
  let segment_wave = v(rf_out)[segment_first,segment_last]
  let segment_points = length(segment_time)
  let count = floor((t_end-t_begin)/period)
  let amplitude_db = vector(count)
  let window = 0
  while window < count
    let start = t_begin+window*period
    let first = segment_points-mean(segment_time ge start)*segment_points
    let last = segment_points-mean(segment_time ge start+period)*segment_points-1
    let slice = segment_wave[first,last]
    let amplitude_db[window] = 20*log10((vecmax(slice)-vecmin(slice))/2/emf)
    let window = window+1
  end
  let final_db = mean(amplitude_db[count-20,count-1])
  let tail_start = count-1-floor(20n/period)
  let tail_db = final_db-mean(amplitude_db[tail_start-20,tail_start-1])
  if abs(tail_db) > abs(mode_tail_db)
    let const.mode_tail_db = tail_db
  end
  let index = count-1
  while index > -1
    if abs(amplitude_db[index]-final_db) > settle_db
      break
    end
    let index = index-1
  end
  let mode_settle[edge] = (index+1)*period*1e9
  let mode_final_db[edge] = final_db
  let edge = edge+1
end
let lg_settle_ns = mode_settle[0]
let hg_settle_ns = mode_settle[1]
let mode_settle_ns = vecmax(mode_settle)
let tran_step_db = mode_final_db[1]-mode_final_db[0]
let lg_final_db = mode_final_db[0]
let hg_final_db = mode_final_db[1]

* show the pins and conditions in each state
let in_low = (time ge 210n)*(time le 220n)
let high_gain_low = mean(v(high_gain)*in_low)/mean(in_low)
let in_back = time ge 310n
let high_gain_high = mean(v(high_gain)*in_back)/mean(in_back)
let run_temp = mean(v(temp_probe))
let run_supply = mean(v(vsup))
echo "ran at $&run_temp C and $&run_supply V"
echo "high_gain at $&high_gain_low V in low gain and $&high_gain_high V back in high gain"
echo "low gain settles in $&lg_settle_ns ns to $&lg_final_db dB, high gain in $&hg_settle_ns ns to $&hg_final_db dB"

* print the settling
if failures = 0
  echo "lg_settle_ns = $&lg_settle_ns"
  echo "hg_settle_ns = $&hg_settle_ns"
  echo "mode_settle_ns = $&mode_settle_ns"
  echo "tran_step_db = $&tran_step_db"
  echo "mode_tail_db = $&mode_tail_db"
end
.endc

.end
