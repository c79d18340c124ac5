* gain_core linearity and small-signal gain, ideal neighbours
.include ../../build/kit/tt.spice
.include ../../build/netlist/gain_core.spice
.temp 27
.param vsup=1.8
.param code=63 ia={code*160n}
.param vrng={code >= 8 ? vsup : 0} vqen={code >= 32 ? vsup : 0}

* ideal S_A, I_B and decoded code
Vdd vdd 0 {vsup}
Vsa sa 0 {vsup-0.28}
Ib vdd sb 1u
Vrng rng 0 {vrng}
Vqen qen 0 {vqen}
Vqenb qen_b 0 {vsup-vqen}
Xcore vdd 0 in_p in_n i_p i_n sa sb rng qen qen_b gain_core

* DAC halves and receiver model
Vx xi 0 0
Bp in_p 0 I={ia/2 + v(xi)*ia/2}
Bn in_n 0 I={ia/2 - v(xi)*ia/2}
Rrp in_p 0 1G
Rrn in_n 0 1G

* ideal TIA inputs
Vip i_p 0 0.85
Vin i_n 0 0.85

.control
set num_threads=1

* small-signal gain at the codes of the rows and the range edges
foreach code 1 7 8 31 32 63
  alterparam code = $code
  reset
  dc Vx -0.01 0.01 0.01
  let xo = (i(vip) - i(vin))/1u
  let gain = (xo[2] - xo[0])/0.02
  echo "gain_code$code = $&gain"
end

* linearity at code 63
alterparam code = 63
reset
dc Vx -0.8 0.8 0.02
let xo = (i(vip) - i(vin))/1u
let error = xo - v(xi)
let peak = 100*vecmax(abs(error))
echo "peak_error_pct = $&peak"
quit
.endc
.end
