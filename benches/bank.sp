bank capacitance and Q

.param code=63

* tank node at the supply, mixer side left open
vtank tank 0 dc {vdd} ac 1
xbank tank rf_out code5 code4 code3 code2 code1 code0 0 lna_bank
rout rf_out 0 1g

* code drivers through 100 ohm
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

.control

* every bit on at the lowest band
alterparam code=63
reset
ac lin 1 5e9 5e9
let y = -i(vtank)
let bank_c63_ff = real(imag(y)/(2*pi*frequency))*1e15
let bank_q63_5ghz = real(imag(y)/real(y))
echo "bank_c63_ff = $&bank_c63_ff"
echo "bank_q63_5ghz = $&bank_q63_5ghz"
set c63 = "$&bank_c63_ff"

* every bit off at the highest band
alterparam code=0
reset
ac lin 1 6.4e9 6.4e9
let y = -i(vtank)
let bank_c0_ff = real(imag(y)/(2*pi*frequency))*1e15
let bank_q0_6g4 = real(imag(y)/real(y))
let bank_swing = $c63/bank_c0_ff
echo "bank_c0_ff = $&bank_c0_ff"
echo "bank_q0_6g4 = $&bank_q0_6g4"
echo "bank_swing = $&bank_swing"
.endc

.end
