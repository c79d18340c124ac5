dac block: sink current against code and pin voltage, margins at the lowest pin
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/dac.spice

* the bias block stands as an ideal 0.96 uA source, so the current errors are the DAC's own
Vdd vdd 0 {vsup}
Vpin pin 0 0.6

* code 1
I1 vdd bias1 0.96u
x1 vdd 0 vdd 0 0 0 0 0 bias1 0 p1 n1 en0_1 en1_1 en2_1 en3_1 en4_1 en5_1 qen1 qenb1 0 dac
Vp1 p1 pin 0
Vn1 n1 pin 0

* code 8
I8 vdd bias8 0.96u
x8 vdd 0 0 0 0 vdd 0 0 bias8 0 p8 n8 en0_8 en1_8 en2_8 en3_8 en4_8 en5_8 qen8 qenb8 0 dac
Vp8 p8 pin 0
Vn8 n8 pin 0

* code 63
I63 vdd bias63 0.96u
x63 vdd 0 vdd vdd vdd vdd vdd vdd bias63 0 p63 n63 en0_63 en1_63 en2_63 en3_63 en4_63 en5_63 qen63 qenb63 0 dac
Vp63 p63 pin 0
Vn63 n63 pin 0

.control
set num_threads=1

* each half against its own value at 0.6 V (index 8)
dc vpin 0.2 1.3 0.05
let ep1 = (i(vp1)/i(vp1)[8] - 1)*100
let en1 = (i(vn1)/i(vn1)[8] - 1)*100
let ep8 = (i(vp8)/i(vp8)[8] - 1)*100
let en8 = (i(vn8)/i(vn8)[8] - 1)*100
let ep63 = (i(vp63)/i(vp63)[8] - 1)*100
let en63 = (i(vn63)/i(vn63)[8] - 1)*100
print ep1 en1 ep8 en8 ep63 en63
let low = vecmin(ep1)
let high = vecmax(ep1)
foreach error en1 ep8 en8 ep63 en63
  if vecmin($error) < low
    let low = vecmin($error)
  end
  if vecmax($error) > high
    let high = vecmax($error)
  end
end
echo "dac_pin_error_low_pct = $&low"
echo "dac_pin_error_high_pct = $&high"

* value at 0.6 V against N x 80 nA
let gain1 = (-i(vp1)[8]/80n - 1)*100
let gain8 = (-i(vp8)[8]/640n - 1)*100
let gain63 = (-i(vp63)[8]/5.04u - 1)*100
let halves63 = (i(vp63)[8]/i(vn63)[8] - 1)*100
echo "dac_value_code1_pct = $&gain1"
echo "dac_value_code8_pct = $&gain8"
echo "dac_value_code63_pct = $&gain63"
echo "dac_halves_code63_pct = $&halves63"

* V_DS - V_dsat at the lowest pin. Every sink and every switch is the same unit at
* the same current, so the bit-0 unit gives V_dsat for all of them.
alter vpin dc=0.2
op
let sink_sat = @m.x63.xmsinkp0.msky130_fd_pr__nfet_01v8[vdsat]
let switch_sat = @m.x63.xmswp0.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let lowest = vecmin(v(x63.xp0))
let highest = vecmax(v(x63.xp0))
foreach node x63.xp1 x63.xp2 x63.xp3 x63.xp4 x63.xp5 x63.xn0 x63.xn1 x63.xn2 x63.xn3 x63.xn4 x63.xn5 x1.xp0 x1.xn0 x8.xp3 x8.xn3
  if v($node) < lowest
    let lowest = v($node)
  end
  if v($node) > highest
    let highest = v($node)
  end
end
let sink_margin = (lowest - sink_sat)*1000
let switch_margin = (0.2 - highest - switch_sat)*1000
let reference_margin = (v(x63.yr) - sink_sat)*1000
let vyr = v(x63.yr)
let vbias = v(bias63)
echo "dac_yr_v = $&vyr"
echo "dac_bias_v = $&vbias"
echo "dac_sink_margin_mv = $&sink_margin"
echo "dac_switch_margin_mv = $&switch_margin"
echo "dac_reference_margin_mv = $&reference_margin"
show m.x63.xmsinkp5[31].msky130_fd_pr__nfet_01v8 m.x63.xmswp5[31].msky130_fd_pr__nfet_01v8_lvt : vds vdsat id
.endc
.end
