* torus-vga power-up at codes 1, 32 and 63 with x_i = 0.5, over 10 us and 100 us supply ramps
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1
.param ramp=10u

vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
vxi xi_ctl 0 0.5

* Both outputs must settle within 10 mV of their final value, and that value must
* be the expected level, vocm +- x_i R_f I_B/2, so that a latched amplifier fails.
* Settling counts from zero on the 10 us ramp and from the ramp's end on the 100 us one.
.control
let settle = 0
let level = 0
foreach value 1 32 63
  alterparam code = $value
  alterparam ramp = 10u
  reset
  tran 0.2u 200u 0 0.2u
  let rf = (v(replica_a) - v(replica_b))/0.4u
  let half = 0.5*rf[length(rf)-1]*1u*0.5
  let common = v(xdut.vocm)
  let final_p = v(out_p)[length(time)-1]
  let final_n = v(out_n)[length(time)-1]
  let expect_p = common[length(time)-1] + half
  let expect_n = common[length(time)-1] - half
  let late_p = time*(abs(v(out_p) - final_p) gt 0.01)
  let late_n = time*(abs(v(out_n) - final_n) gt 0.01)
  let settle_code = max(vecmax(late_p), vecmax(late_n))*1e6
  let level_code = max(abs(final_p - expect_p), abs(final_n - expect_n))*1000
  echo "code $value: settled after $&settle_code us, level off by $&level_code mV"
  if $value = 1
    meas tran in_n_peak_v max v(in_n)
    meas tran h_n_peak_v max v(xdut.xcore.h_n)
    meas tran in_n_20us_v find v(in_n) at=20u
    meas tran h_n_20us_v find v(xdut.xcore.h_n) at=20u
    meas tran in_n_final_v find v(in_n) at=199u
    meas tran h_n_final_v find v(xdut.xcore.h_n) at=199u
  end
  let settle = max(settle, settle_code)
  let level = max(level, level_code)
end

foreach value 1 63
  alterparam code = $value
  alterparam ramp = 100u
  reset
  tran 0.2u 300u 0 0.2u
  meas tran start_fall when v(xdut.start)=0.5 fall=last
  let rf = (v(replica_a) - v(replica_b))/0.4u
  let half = 0.5*rf[length(rf)-1]*1u*0.5
  let common = v(xdut.vocm)
  let final_p = v(out_p)[length(time)-1]
  let final_n = v(out_n)[length(time)-1]
  let expect_p = common[length(time)-1] + half
  let expect_n = common[length(time)-1] - half
  let late_p = time*(abs(v(out_p) - final_p) gt 0.01)
  let late_n = time*(abs(v(out_n) - final_n) gt 0.01)
  let settle_code = (max(vecmax(late_p), vecmax(late_n)) - 100u)*1e6
  let level_code = max(abs(final_p - expect_p), abs(final_n - expect_n))*1000
  echo "code $value, 100 us ramp: start fell at $&start_fall s, settled $&settle_code us after the ramp, level off by $&level_code mV"
  let settle = max(settle, settle_code)
  let level = max(level, level_code)
end
echo "settle_us = $&settle"
echo "level_error_mv = $&level"
.endc
.end
