dac block: capacitance on in_p and in_n at code 1
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

Vdd vdd 0 {vsup}
Ibias vdd bias 0.96u
Cbias bias 0 1p
x1 vdd 0 vdd 0 0 0 0 0 bias 0 p n en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vp p 0 dc 0.5 ac 1
Vn n 0 dc 0.5

.control
set num_threads=1
save i(vp)
ac dec 1 10k 1meg
let cin = -imag(i(vp))/(2*pi*frequency)*1e15
print cin
let c100k = cin[1]
echo "dac_cin_code1_ff = $&c100k"
.endc
.end
