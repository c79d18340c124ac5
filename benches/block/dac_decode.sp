dac block: rng, rng_b, qen and qen_b at every code, 60 fF loads
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

* the code counts up from 0 to 63, one code per 200 ns, 1 ns edges
.param slot=200n edge=1n
Vdd vdd 0 {vsup}
V0 d0 0 pulse(0 {vsup} {slot} {edge} {edge} {slot-edge} {2*slot})
V1 d1 0 pulse(0 {vsup} {2*slot} {edge} {edge} {2*slot-edge} {4*slot})
V2 d2 0 pulse(0 {vsup} {4*slot} {edge} {edge} {4*slot-edge} {8*slot})
V3 d3 0 pulse(0 {vsup} {8*slot} {edge} {edge} {8*slot-edge} {16*slot})
V4 d4 0 pulse(0 {vsup} {16*slot} {edge} {edge} {16*slot-edge} {32*slot})
V5 d5 0 pulse(0 {vsup} {32*slot} {edge} {edge} {32*slot-edge} {64*slot})
Ibias vdd bias 0.96u
Cbias bias 0 1p
x1 vdd 0 d0 d1 d2 d3 d4 d5 bias 0 p n rng rng_b qen qen_b dac
Vp p 0 0.6
Vn n 0 0.6

* gate loads of the gain core
Crng rng 0 60f
Crngb rng_b 0 60f
Cqen qen 0 60f
Cqenb qen_b 0 60f

.control
set num_threads=1
save v(vdd) v(d3) v(d5) v(rng) v(rng_b) v(qen) v(qen_b)
tran 1n 12.8u
let supply = v(vdd)[0]
let worst = 0
let wrong = 0

* one level check per code, late in its slot; a code is wrong above 10 % of vdd
let code = 0
dowhile code < 64
  let t = (code + 0.95)*200n
  meas tran vrng find v(rng) at=$&t
  meas tran vrngb find v(rng_b) at=$&t
  meas tran vqen find v(qen) at=$&t
  meas tran vqenb find v(qen_b) at=$&t
  * summed distance of the four outputs from their expected rails
  let want_rng = (code >= 8)
  let want_qen = (code >= 32)
  let miss = abs(vrng - want_rng*supply) + abs(vrngb - (1 - want_rng)*supply)
  let miss = miss + abs(vqen - want_qen*supply) + abs(vqenb - (1 - want_qen)*supply)
  if miss > 0.1*supply
    let wrong = wrong + 1
    echo "wrong level at code $&code"
  end
  if miss > worst
    let worst = miss
  end
  let code = code + 1
end
let worst_mv = worst*1000
echo "decode_wrong_codes = $&wrong"
echo "decode_worst_level_mv = $&worst_mv"
let half = supply/2
meas tran t_rng_rise trig v(d3) val=$&half rise=1 targ v(rng) val=$&half rise=1
meas tran t_qen_rise trig v(d5) val=$&half rise=1 targ v(qen) val=$&half rise=1
.endc
.end
