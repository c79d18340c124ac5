dac block: sink current against code and pin voltage
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

Vdd vdd 0 {vsup}
Vpin pin 0 0.25

* code 1
I1 vdd bias1 0.96u
x1 vdd 0 vdd 0 0 0 0 0 bias1 0 p1 n1 rng1 rngb1 qen1 qenb1 dac
Vp1 p1 pin 0
Vn1 n1 pin 0

* code 8
I8 vdd bias8 0.96u
x8 vdd 0 0 0 0 vdd 0 0 bias8 0 p8 n8 rng8 rngb8 qen8 qenb8 dac
Vp8 p8 pin 0
Vn8 n8 pin 0

* code 63
I63 vdd bias63 0.96u
x63 vdd 0 vdd vdd vdd vdd vdd vdd bias63 0 p63 n63 rng63 rngb63 qen63 qenb63 dac
Vp63 p63 pin 0
Vn63 n63 pin 0

.control
set num_threads=1
save i(vp1) i(vn1) i(vp8) i(vn8) i(vp63) i(vn63) v(bias63) v(x63.xp5) v(x63.yr)
op
print v(bias63) v(x63.yr) v(x63.xp5)
dc vpin 0.15 1.3 0.05
let ep1 = (-i(vp1)/80n - 1)*100
let en1 = (-i(vn1)/80n - 1)*100
let ep8 = (-i(vp8)/640n - 1)*100
let en8 = (-i(vn8)/640n - 1)*100
let ep63 = (-i(vp63)/5.04u - 1)*100
let en63 = (-i(vn63)/5.04u - 1)*100
print ep1 ep8 ep63
print en1 en8 en63
.endc
.end
