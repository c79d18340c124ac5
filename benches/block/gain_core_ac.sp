* gain_core bandwidth and input-node capacitance at code 1, ideal neighbours
.include ../../build/kit/tt.spice
.include ../../build/netlist/gain_core.spice
.temp 27
.param vsup=1.8
.param code=1 ia={code*160n}

* ideal S_A, I_B and decoded code 1
Vdd vdd 0 {vsup}
Vsa sa 0 {vsup-0.28}
Ib vdd sb 1u
Ven0 en0 0 {vsup}
Ven1 en1 0 0
Ven2 en2 0 0
Ven3 en3 0 0
Ven4 en4 0 0
Ven5 en5 0 0
Vqen qen 0 0
Vqenb qen_b 0 {vsup}
Xcore vdd 0 in_p in_n i_p i_n sa sb en0 en1 en2 en3 en4 en5 qen qen_b gain_core

* DAC halves and receiver model, 1 pF a side
Ip in_p 0 dc {ia/2} ac 0.5
In in_n 0 dc {ia/2} ac -0.5
Rrp in_p 0 1G
Rrn in_n 0 1G
Crp in_p 0 1p
Crn in_n 0 1p

* ideal TIA inputs
Vip i_p 0 0.85
Vin i_n 0 0.85

.control
set num_threads=1
ac dec 40 1k 10meg
let gain = abs(i(vip) - i(vin))
let target = gain[0]/sqrt(2)
meas ac f3db when gain=target fall=1
let f3db_khz = f3db/1000
echo "f3db_khz = $&f3db_khz"
let omega = 2*3.14159265358979*real(frequency)
let c_in_p = 1e12*imag(-0.5/v(in_p))/omega
meas ac c_node_pf find c_in_p at=2meg
quit
.endc
.end
