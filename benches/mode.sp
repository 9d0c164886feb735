* novalna gain modes

* Go straight to gmin stepping for each operating point, because the direct Newton
* iteration fails on the extracted core at 27 and 85 C and costs three times as long.
.option noopiter
.param code=0 high_gain=1
.include circuits/novalna.spice
.include benches/fixture.spice

* drive the supply, the PTAT reference sink and the EMF
vsup vsup 0 {vdd}
biref iref 0 i=50u*(temper+273.15)/300.15
vrf src 0 dc 0 ac 1

* read the simulator's temperature as a node voltage
btemp temp_probe 0 v=temper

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
compose codes values 0 16 32 48 63
let boltzmann = 1.380649e-23
let failures = 0
let step_min_db = 1e9
let step_max_db = -1e9
let lg_s11_db = -1e9
let lg_nf_db = -1e9
let hg_gain_min_db = 1e9
let lg_gain_max_db = -1e9
let lg_shift_mhz = 0
let lg_peaks_found = 0
let centre_gain = 0
let worst_s11 = 0
let code_step = 0
let code_nf = 0
let peak_hz = 0
let sweep_peak_hz = 0
let hg_gain = 0
let lg_gain = 0
let mode = 1
let run_code = 0

let index = 0
while index < length(codes)
  let code = codes[index]

  let mode = 1
  while mode > -1
    alterparam code = $&code
    alterparam high_gain = $&mode
    reset

    * show the conditions that ngspice runs at
    op
    let run_temp = v(temp_probe)
    let run_supply = v(vsup)
    let run_mode = v(high_gain)
    let const.run_code = 32*(v(code5) gt run_supply/2)+16*(v(code4) gt run_supply/2)+8*(v(code3) gt run_supply/2)+4*(v(code2) gt run_supply/2)+2*(v(code1) gt run_supply/2)+(v(code0) gt run_supply/2)
    echo "mode $&mode: code pins read $&run_code at $&run_temp C and $&run_supply V, high_gain at $&run_mode V"
    if run_code ne code
      echo "code pins read $&run_code for code $&code"
      let const.failures = failures+1
    end

    * hold the source at 290 K
    let source_dtemp = 16.85-run_temp
    alter rsrc dtemp = $&source_dtemp
    destroy

    * find the gain peak of the mode and refine it with a parabola
    ac lin 301 3.5e9 8.5e9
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
      echo "mode $&mode code $&code has no gain peak inside the sweep"
      if mode = 1
        let const.failures = failures+1
      end
    else
      let g1 = gain[peak-1]
      let g2 = gain[peak]
      let g3 = gain[peak+1]
      let step = real(frequency[1]-frequency[0])
      let const.sweep_peak_hz = real(frequency[peak])+0.5*step*(g1-g3)/(g1-2*g2+g3)
      if mode = 1
        let const.peak_hz = sweep_peak_hz
      else
        let shift = (sweep_peak_hz-peak_hz)/1e6
        echo "code $&code low-gain peak shift $&shift MHz"
        let const.lg_peaks_found = lg_peaks_found+1
        if abs(shift) > abs(lg_shift_mhz)
          let const.lg_shift_mhz = shift
        end
      end
    end
    destroy

    * gain at the high-gain peak and match across the band around it
    let band_low = peak_hz-62.5e6
    let band_high = peak_hz+62.5e6
    ac lin 11 $&band_low $&band_high
    let zin = v(rf_pin)/i(vsense)
    let s11 = db((zin-50)/(zin+50))
    let const.centre_gain = vdb(rf_out)[5]
    let const.worst_s11 = vecmax(s11)
    destroy
    if mode = 1
      let const.hg_gain = centre_gain
      if centre_gain < hg_gain_min_db
        let const.hg_gain_min_db = centre_gain
      end
      echo "code $&code high gain $&centre_gain dB at $&peak_hz Hz, S11 $&worst_s11 dB"
    else
      let const.lg_gain = centre_gain
      let const.code_step = hg_gain-lg_gain
      if code_step < step_min_db
        let const.step_min_db = code_step
      end
      if code_step > step_max_db
        let const.step_max_db = code_step
      end
      if centre_gain > lg_gain_max_db
        let const.lg_gain_max_db = centre_gain
      end
      if worst_s11 > lg_s11_db
        let const.lg_s11_db = worst_s11
      end

      * noise figure at the high-gain peak, referred to the 290 K source
      let noise_low = peak_hz-1e6
      let noise_high = peak_hz+1e6
      noise v(rf_out) vrf lin 3 $&noise_low $&noise_high
      setplot previous
      let density = inoise_spectrum[1]
      let const.code_nf = 10*log10(density^2/(4*boltzmann*290*50))
      destroy all
      setplot const
      if code_nf > lg_nf_db
        let const.lg_nf_db = code_nf
      end
      echo "code $&code low gain $&centre_gain dB, step $&code_step dB, S11 $&worst_s11 dB, NF $&code_nf dB"
    end
    let mode = mode-1
  end
  let index = index+1
end

* print only when every code ran
if failures = 0
  echo "step_min_db = $&step_min_db"
  echo "step_max_db = $&step_max_db"
  echo "lg_s11_db = $&lg_s11_db"
  echo "lg_nf_db = $&lg_nf_db"
  echo "hg_gain_min_db = $&hg_gain_min_db"
  echo "lg_gain_max_db = $&lg_gain_max_db"
  if lg_peaks_found = length(codes)
    echo "lg_shift_mhz = $&lg_shift_mhz"
  else
    echo "low gain has a peak inside the sweep at $&lg_peaks_found of the codes"
  end
else
  echo "$&failures failures"
end
.endc

.end
