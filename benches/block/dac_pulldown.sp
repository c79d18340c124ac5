dac block: pull-down current with start high and its leakage with start at vss
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

* code 0, so that the pin current with start high is the pull-down's own;
* the bias stands as an ideal 0.96 uA source
Vdd vdd 0 {vsup}
Vstart start 0 0
Ibias vdd bias 0.96u
x1 vdd 0 0 0 0 0 0 0 bias start p n en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vp p 0 0.6
Vn n 0 0.6

.control
set num_threads=1
* the leakage is far below gmin times a volt, so gmin is lowered for this deck
option gmin=1e-18

* on current against the pin voltage
op
let supply = v(vdd)
alter vstart dc=$&supply
foreach pin 0.3 0.6 1.3
  alter vp dc=$pin
  alter vn dc=$pin
  op
  let on = -i(vp)*1e6
  echo "pulldown_on_ua_pin_$pin = $&on"
end

* leakage with start at vss: the pin-side device of each stack, its channel,
* drain junction, gate-induced drain leakage and gate currents
alter vstart dc=0
foreach pin 0.3 0.6 1.3
  alter vp dc=$pin
  alter vn dc=$pin
  op
  echo "pin at $pin V"
  show m.x1.xmpullp[3].msky130_fd_pr__nfet_01v8 m.x1.xmpulln[3].msky130_fd_pr__nfet_01v8 : id ibd igd igidl
end
.endc
.end
