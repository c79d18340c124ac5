* gain_core alone: linearity at code 63 and small-signal gain, ideal neighbours
.param code=63 ia={code*160n}
.param b0={code - 2*floor(code/2)}
.param b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)}
.param b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)}
.param b5={floor(code/32) - 2*floor(code/64)}
.param quad={b5*b4}

* ideal S_A, I_B and decoded code
vsupply vdd 0 {vdd}
vsa sa 0 {vdd - 0.28}
ib vdd sb 1u

* The ideal I_B can also balance with sb above vdd, where the parked output
* set's park switch conducts into G. Start sb at its working level instead.
.nodeset v(sb)={vdd - 0.3}
ven0 en0 0 {vdd*b0*(1 - quad)}
ven1 en1 0 {vdd*b1*(1 - quad)}
ven2 en2 0 {vdd*b2*(1 - quad)}
ven3 en3 0 {vdd*b3*(1 - quad)}
ven4 en4 0 {vdd*b4*(1 - quad)}
ven5 en5 0 {vdd*b5*(1 - quad)}
vqen qen 0 {vdd*quad}
vqenb qen_b 0 {vdd*(1 - quad)}
xcore vdd 0 in_p in_n i_p i_n sa sb en0 en1 en2 en3 en4 en5 qen qen_b gain_core

* DAC halves and receiver model
vxi xi 0 dc 0 ac 1
bp in_p 0 i={ia/2}*(1 + v(xi))
bn in_n 0 i={ia/2}*(1 - v(xi))
rrp in_p 0 1g
rrn in_n 0 1g

* ideal TIA inputs
vip i_p 0 0.85
vin i_n 0 0.85

.control
foreach value 1 8 15 16 31 32 47 48 63
  alterparam code = $value
  reset
  ac lin 1 100 100
  let gain = abs(i(vip) - i(vin))/1u
  echo "gain_code$value = $&gain"
end

alterparam code = 63
reset
dc vxi -0.8 0.8 0.02
let xo = (i(vip) - i(vin))/1u
let error = xo - v(xi)
let peak = 100*vecmax(abs(error))
echo "peak_error_pct = $&peak"
.endc
.end
