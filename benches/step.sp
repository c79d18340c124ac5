* torus-vga gain-code steps from 1 to 63, at the 7, 15 and 31 carries and the quad range edge 47 to 48, x_i = 0.8 of each code
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/channel.spice
.param code=1

vsupply vdd_src 0 {vdd}

* The receiver is scaled to the code in force, so x_i stays at 0.8 of that code's
* I_A. The fixture's receiver takes I_A at code 1.
bxi xi_ctl 0 v=0.8*(v(b0) + 6*v(b1) + 8*v(b3) + 16*v(b4) + 32*v(b5))

* codes 1, 63, 1, then 7, 8, 7, 15, 16, 15, 31, 32, 31 and 47, 48, 47 from 0, 100 and
* 300 us, then from 500 us in blocks of 500 us (100 us lead-in, 200 us up, 200 us back),
* each bit through 1 kOhm with 10 ns edges. d1 and d2 agree at every code here.
vb0 b0 0 pwl(0 1 600u 1 600.01u 0 800u 0 800.01u 1 1100u 1 1100.01u 0
+ 1300u 0 1300.01u 1 1600u 1 1600.01u 0 1800u 0 1800.01u 1 2100u 1 2100.01u 0
+ 2300u 0 2300.01u 1)
vb1 b1 0 pwl(0 0 100u 0 100.01u 1 300u 1 300.01u 0 500u 0 500.01u 1 600u 1 600.01u 0
+ 800u 0 800.01u 1 1100u 1 1100.01u 0 1300u 0 1300.01u 1 1600u 1 1600.01u 0
+ 1800u 0 1800.01u 1 2100u 1 2100.01u 0 2300u 0 2300.01u 1)
vb3 b3 0 pwl(0 0 100u 0 100.01u 1 300u 1 300.01u 0 600u 0 600.01u 1 800u 1 800.01u 0
+ 1000u 0 1000.01u 1 1100u 1 1100.01u 0 1300u 0 1300.01u 1 1600u 1 1600.01u 0
+ 1800u 0 1800.01u 1 2100u 1 2100.01u 0 2300u 0 2300.01u 1)
vb4 b4 0 pwl(0 0 100u 0 100.01u 1 300u 1 300.01u 0 1100u 0 1100.01u 1
+ 1300u 1 1300.01u 0 1500u 0 1500.01u 1 1600u 1 1600.01u 0 1800u 0 1800.01u 1
+ 2000u 1 2000.01u 0 2100u 0 2100.01u 1 2300u 1 2300.01u 0)
vb5 b5 0 pwl(0 0 100u 0 100.01u 1 300u 1 300.01u 0 1600u 0 1600.01u 1
+ 1800u 1 1800.01u 0 2000u 0 2000.01u 1)
bd0 d0_drv 0 v=v(vdd_src)*v(b0)
bd1 d1_drv 0 v=v(vdd_src)*v(b1)
bd2 d2_drv 0 v=v(vdd_src)*v(b1)
bd3 d3_drv 0 v=v(vdd_src)*v(b3)
bd4 d4_drv 0 v=v(vdd_src)*v(b4)
bd5 d5_drv 0 v=v(vdd_src)*v(b5)
rd0 d0_drv d0 1k
rd1 d1_drv d1 1k
rd2 d2_drv d2 1k
rd3 d3_drv d3 1k
rd4 d4_drv d4 1k
rd5 d5_drv d5 1k
cd0 d0 0 10f
cd1 d1 0 10f
cd2 d2 0 10f
cd3 d3 0 10f
cd4 d4 0 10f
cd5 d5 0 10f

* Settling is the last time an output is more than 10 mV from its value at the end
* of the step's 200 us. A step whose outputs still drift by more than 2 mV over the
* last 20 us counts as unsettled (1000 us). The level figure is the output common
* mode's distance from vocm at the end of each step, so a stuck amplifier fails.
.control
save v(out_p) v(out_n) v(xdut.sa) v(xdut.vocm)
tran 0.2u 2500u 0 0.2u

* up steps first, then the steps back
compose starts values 100e-6 600e-6 1100e-6 1600e-6 2100e-6 300e-6 800e-6 1300e-6 1800e-6 2300e-6
compose from_codes values 1 7 15 31 47 63 8 16 32 48
compose to_codes values 63 8 16 32 48 1 7 15 31 47
let settle_up_us = 0
let settle_down_us = 0
let level_error_mv = 0
foreach step 0 1 2 3 4 5 6 7 8 9
  let start = starts[$step]
  let from_code = from_codes[$step]
  let to_code = to_codes[$step]
  let finish = start + 199e-6
  let early = finish - 20e-6
  meas tran end_p find v(out_p) at=$&finish
  meas tran end_n find v(out_n) at=$&finish
  meas tran early_p find v(out_p) at=$&early
  meas tran early_n find v(out_n) at=$&early
  meas tran end_vocm find v(xdut.vocm) at=$&finish
  let window = (time gt start)*(time lt finish)
  let away = (abs(v(out_p) - end_p) gt 0.01) + (abs(v(out_n) - end_n) gt 0.01) gt 0
  let late = vecmax(window*away*(time - start))*1e6
  if abs(end_p - early_p) > 0.002 | abs(end_n - early_n) > 0.002
    let late = 1000
  end
  let level = abs((end_p + end_n)/2 - end_vocm)*1000
  echo "step from $&from_code to $&to_code at $&start s: settled after $&late us, common mode off by $&level mV"
  if $step < 5
    let settle_up_us = max(settle_up_us, late)
  else
    let settle_down_us = max(settle_down_us, late)
  end
  let level_error_mv = max(level_error_mv, level)
end
meas tran end_sa find v(xdut.sa) at=299u
let up = (time gt 100u)*(time lt 300u)
let sa_up_mv = vecmax(up*abs(v(xdut.sa) - end_sa))*1000
echo "level_error_mv = $&level_error_mv"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
echo "sa_up_mv = $&sa_up_mv"
.endc
.end
