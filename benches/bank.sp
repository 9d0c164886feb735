bank capacitance and Q

.param code=63

* hold the tank at the supply and the mixer side at AC ground
vtank tank 0 dc {vdd} ac 1
vout rf_out 0 dc 0 ac 0
xbank tank rf_out code5 code4 code3 code2 code1 code0 0 lna_bank

* drive the codes through 100 ohm
vc5 c5 0 {vdd*(floor(code/32)-2*floor(code/64))}
vc4 c4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vc3 c3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vc2 c2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vc1 c1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vc0 c0 0 {vdd*(floor(code/1)-2*floor(code/2))}
rc5 c5 code5 100
rc4 c4 code4 100
rc3 c3 code3 100
rc2 c2 code2 100
rc1 c1 code1 100
rc0 c0 code0 100

* read the simulator's temperature as a node voltage
btemp temp 0 v=temper
rtemp temp 0 1meg

.control
set num_threads=1
set numdgt=12

* sweep every code, reading the conditions at both ends
let cap = vector(64)
let code_now = 0
while code_now < 64
  set code = "$&code_now"
  alterparam code=$code
  reset
  destroy all

  * report the operating point the run was taken at
  if code_now = 0 | code_now = 63
    op
    let run_temp = v(temp)
    let run_vdd = v(tank)
    let bits = vector(6)
    let bits[0] = v(code5)
    let bits[1] = v(code4)
    let bits[2] = v(code3)
    let bits[3] = v(code2)
    let bits[4] = v(code1)
    let bits[5] = v(code0)
    echo code $code ran at $&run_temp C with the tank at $&run_vdd V and code5..code0 at $&bits V
    destroy all
  end

  * drive the tank with rf_out shorted
  alter @vtank[acmag] = 1
  alter @vout[acmag] = 0
  ac lin 1 5e9 5e9
  let y11 = -i(vtank)
  let y11_re = real(y11)
  let y11_im = imag(y11)
  set y11_re = "$&y11_re"
  set y11_im = "$&y11_im"
  destroy all

  * drive rf_out with the tank shorted
  alter @vtank[acmag] = 0
  alter @vout[acmag] = 1
  ac lin 1 5e9 5e9
  let y12 = -i(vtank)

  * take Cc's transfer admittance out of the tank's
  let w = 2*pi*real(frequency)
  let bank_re = $y11_re+real(y12)
  let bank_im = $y11_im+imag(y12)
  let c_ff = bank_im/w*1e15
  let cc_ff = -imag(y12)/w*1e15
  let q = bank_im/bank_re
  if abs(w/(2*pi)-5e9) > 1 | c_ff <= 0 | q <= 0 | cc_ff <= 0
    echo "bank admittance at code $code is not read at 5 GHz or is not capacitive"
    quit 1
  end
  set c_now = "$&c_ff"
  if $code = 63
    set q63 = "$&q"
    set cc = "$&cc_ff"
  end
  destroy all
  let cap[code_now] = $c_now
  let code_now = code_now + 1
end

let bank_c0_ff = cap[0]
let bank_c63_ff = cap[63]
let bank_cc_ff = $cc
let bank_q63_5ghz = $q63
let bank_step_ff = (bank_c63_ff-bank_c0_ff)/63
let bank_swing = bank_c63_ff/bank_c0_ff

* measure linearity against the end-point line, in average steps
if bank_step_ff <= 0
  echo "bank capacitance does not rise from code 0 to code 63"
  quit 1
end
let line = bank_c0_ff + vector(64)*bank_step_ff
let bank_inl_codes = vecmax(abs(cap-line))/bank_step_ff
let bank_dnl_codes = vecmax(abs((cap[1,63]-cap[0,62])/bank_step_ff-1))
echo "bank_c0_ff = $&bank_c0_ff"
echo "bank_c63_ff = $&bank_c63_ff"
echo "bank_step_ff = $&bank_step_ff"
echo "bank_cc_ff = $&bank_cc_ff"
echo "bank_q63_5ghz = $&bank_q63_5ghz"
echo "bank_swing = $&bank_swing"
echo "bank_inl_codes = $&bank_inl_codes"
echo "bank_dnl_codes = $&bank_dnl_codes"
.endc

.end
