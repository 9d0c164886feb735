* novalna two-port stability

* Use KLU, which solves the extracted core's S-parameters in about 0.6 of the time and gives
* the same K and delta. Benches that run .noise keep the default solver, since KLU breaks it.
* Go straight to gmin stepping for each operating point, because the direct Newton
* iteration fails on the extracted core at 27 and 85 C and costs three times as long.
.option klu noopiter
.param code=0 high_gain=1
.include circuits/novalna.spice
.include benches/fixture.spice

* drive the supply and the PTAT reference sink
vsup vsup 0 {vdd}
biref iref 0 i=50u*(temper+273.15)/300.15

* read the simulator's temperature as a node voltage
btemp temp_probe 0 v=temper

* drive the code pins
vc5 code5_drv 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 code4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 code3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 code2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 code1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 code0_drv 0 {vdd*(floor(code/1)-2*floor(code/2))}
vhigh_gain high_gain_drv 0 {vdd*high_gain}

* place port 1 at the chip pin and port 2 at the mixer input
* Port 1 sits at rf_pin itself, so S11 is referred to the chip pin and its 50 ohm stands in for
* the source. The fixture's source resistor and DC block are left open behind the sense source.
ropen src 0 1g
vp1 rf_pin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
setplot const
let codes = 64
let expected = 231
let k_min = 1e9
let delta_max = 0
let k_min_code = -1
let k_min_mode = -1
let k_min_ghz = 0
let delta_max_code = -1
let delta_max_mode = -1
let delta_max_ghz = 0
let failures = 0
let pin_dc = 0

* match the port to the open pin voltage
* The port is a DC path of 50 ohm into the emitter choke, which would pull the emitter down and
* raise the bias. Two passes bring its DC value to the pin voltage within a few microvolts.
op
let const.pin_dc = v(rf_pin)
alter vp1 dc = $&pin_dc
op
let const.pin_dc = v(rf_pin)
echo "port 1 DC set to $&pin_dc V"
destroy all

* keep a one-point frequency vector in const to catch a failed analysis
let frequency = vector(1)

* run every code in high gain, then in low gain
let mode = 1
while mode > -1
let code = 0
while code < codes
  alterparam code = $&code
  alterparam high_gain = $&mode
  reset
  alter vp1 dc = $&pin_dc

  * show the conditions at the ends of the code range
  if code = 0 | code = 63
    op
    let run_temp = v(temp_probe)
    let run_supply = v(vsup)
    let run_msb = v(code5)
    let run_lsb = v(code0)
    let run_mode = v(high_gain)
    echo "mode $&mode code $&code at $&run_temp C and $&run_supply V, code5 at $&run_msb V, code0 at $&run_lsb V, high_gain at $&run_mode V"
  end
  sp dec 100 0.1G 20G

  if length(frequency) < expected
    echo "sp failed at mode $&mode code $&code"
    let const.failures = failures+1
  else
    * compute the Rollett factor and determinant per frequency
    let delta = abs(s_1_1*s_2_2-s_1_2*s_2_1)
    let k = (1-abs(s_1_1)^2-abs(s_2_2)^2+delta^2)/(2*abs(s_1_2*s_2_1))
    let points = length(frequency)

    * keep the worst point over the codes
    if vecmin(k) < k_min
      let const.k_min = vecmin(k)
      let const.k_min_code = code
      let const.k_min_mode = mode
      let index = 0
      while index < points
        if k[index] = k_min
          let const.k_min_ghz = real(frequency[index])/1e9
          break
        end
        let index = index+1
      end
    end
    if vecmax(delta) > delta_max
      let const.delta_max = vecmax(delta)
      let const.delta_max_code = code
      let const.delta_max_mode = mode
      let index = 0
      while index < points
        if delta[index] = delta_max
          let const.delta_max_ghz = real(frequency[index])/1e9
          break
        end
        let index = index+1
      end
    end
  end

  destroy all
  let code = code+1
end
let mode = mode-1
end

* print only when every code ran
if failures = 0
  echo "k_min = $&k_min"
  echo "k_min_code = $&k_min_code"
  echo "k_min_mode = $&k_min_mode"
  echo "k_min_ghz = $&k_min_ghz"
  echo "delta_max = $&delta_max"
  echo "delta_max_code = $&delta_max_code"
  echo "delta_max_mode = $&delta_max_mode"
  echo "delta_max_ghz = $&delta_max_ghz"
else
  echo "$&failures codes without a full sweep"
end
.endc

.end
