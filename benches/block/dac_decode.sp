dac block: en0 to en5, qen and qen_b at every code, 60 fF loads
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
x1 vdd 0 d0 d1 d2 d3 d4 d5 bias 0 p n en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vp p 0 0.6
Vn n 0 0.6

* gate loads of the gain core
Cen0 en0 0 60f
Cen1 en1 0 60f
Cen2 en2 0 60f
Cen3 en3 0 60f
Cen4 en4 0 60f
Cen5 en5 0 60f
Cqen qen 0 60f
Cqenb qen_b 0 60f

.control
set num_threads=1
save v(vdd) v(d3) v(d4) v(d5) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(qen) v(qen_b)
tran 1n 12.8u
let supply = v(vdd)[0]
let worst = 0
let wrong = 0

* one level check per code, late in its slot; a code is wrong above 10 % of vdd
let code = 0
dowhile code < 64
  let t = (code + 0.95)*200n
  meas tran vqen find v(qen) at=$&t
  meas tran vqenb find v(qen_b) at=$&t
  * summed distance of the eight outputs from their expected rails
  let want_qen = (code >= 48)
  let miss = abs(vqen - want_qen*supply) + abs(vqenb - (1 - want_qen)*supply)
  let rest = code
  let bit = 0
  dowhile bit < 6
    let want = (rest - 2*floor(rest/2))*(1 - want_qen)
    let rest = floor(rest/2)
    meas tran ven find v(en$&bit) at=$&t
    let miss = miss + abs(ven - want*supply)
    let bit = bit + 1
  end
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
meas tran t_en3_rise trig v(d3) val=$&half rise=1 targ v(en3) val=$&half rise=1
meas tran t_qen_rise trig v(d4) val=$&half rise=2 targ v(qen) val=$&half rise=1
.endc
.end
