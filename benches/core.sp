* gain_core alone: linearity at code 63 and small-signal gain, ideal neighbours
.param code=63 ia={code*160n}
.param vrng={code >= 8 ? vdd : 0} vqen={code >= 32 ? vdd : 0}

* ideal S_A, I_B and decoded code
vsupply vdd 0 {vdd}
vsa sa 0 {vdd - 0.28}
ib vdd sb 1u
vrng rng 0 {vrng}
vqen qen 0 {vqen}
vqenb qen_b 0 {vdd - vqen}
xcore vdd 0 in_p in_n i_p i_n sa sb rng qen qen_b gain_core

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
foreach value 1 7 8 31 32 63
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
