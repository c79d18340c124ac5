* torus-vga power-down and wake-up at codes 1 and 63 with x_i = 0.5 throughout
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1
.param ramp=1n
.param mode=0

* Trapezoidal integration rings on the floating gate lines in sleep at steps of
* 0.5 us, and the sleep current then reads several uA too high.
.options method=gear

vsupply vdd_src 0 pwl(0 0 {ramp} {vdd})
vxi xi_ctl 0 0.5

* mode 0: awake, a short sleep from 20 us to 150 us and a long one from 400 us to 1.4 ms
* mode 1: asleep from power-up over a 10 us supply ramp, released at 60 us
vsleeps sleeps 0 pwl(0 0 20u 0 20.01u 1 150u 1 150.01u 0 400u 0 400.01u 1 1.4m 1 1.40001m 0)
vpowerup powerup 0 pwl(0 1 60u 1 60.01u 0)
bpd_select pd_ctl 0 v=({mode})*v(powerup) + ({1 - mode})*v(sleeps)

* The sleep current is the supply's average over the last 20 us of each sleep. A
* wake-up lasts from pd falling until both outputs stay within 10 mV of the value
* they reach before the next edge, and that value must be vocm +- x_i R_f I_B/2.
.control
let sleep = -1
let wake = 0
let level = 0

foreach value 1 63
  alterparam code = $value
  alterparam ramp = 1n
  alterparam mode = 0
  reset
  tran 0.5u 1.7m 0 0.5u
  meas tran short_avg avg i(vsupply) from=130u to=150u
  meas tran long_avg avg i(vsupply) from=1.38m to=1.4m
  meas tran in_p_asleep find v(in_p) at=1.4m
  meas tran in_n_asleep find v(in_n) at=1.4m
  meas tran sa_asleep find v(xdut.sa) at=1.4m
  meas tran wake_integral integ i(vsupply) from=1.4m to=1.43m
  let current_code = -1e6*min(short_avg, long_avg)
  let charge_code = -wake_integral*1e9
  echo "code $value: asleep $&current_code uA, supply $&short_avg A after 130 us and $&long_avg A after 1 ms"
  echo "code $value: after 1 ms asleep in_p at $&in_p_asleep V, in_n at $&in_n_asleep V, S_A at $&sa_asleep V"
  echo "code $value: $&charge_code nC drawn in the first 30 us after the long sleep"
  let sleep = max(sleep, current_code)

  let rf = (v(replica_a) - v(replica_b))/0.4u
  let common = v(xdut.vocm)
  foreach wake_at 150u 1.4m
    if $wake_at = 150u
      let stop = 395u
    else
      let stop = 1.7m
    end
    let edge = $wake_at
    meas tran final_p find v(out_p) at=$&stop
    meas tran final_n find v(out_n) at=$&stop
    meas tran final_rf find rf at=$&stop
    meas tran final_common find common at=$&stop
    let expect_p = final_common + 0.25u*final_rf
    let expect_n = final_common - 0.25u*final_rf
    let window = (time ge edge)*(time le stop)
    let late_p = time*window*(abs(v(out_p) - final_p) gt 0.01)
    let late_n = time*window*(abs(v(out_n) - final_n) gt 0.01)
    let wake_code = (max(vecmax(late_p), vecmax(late_n)) - edge)*1e6
    let level_code = max(abs(final_p - expect_p), abs(final_n - expect_n))*1000
    echo "code $value, pd falling at $wake_at: awake after $&wake_code us, level off by $&level_code mV"
    let wake = max(wake, wake_code)
    let level = max(level, level_code)
  end

  * waveforms for the datasheet, time from pd falling after the long sleep
  set filetype=ascii
  let time_us = time*1e6 - 1400
  let out_p_v = v(out_p)
  let out_n_v = v(out_n)
  setscale time_us
  if $value = 1
    write wakeup_code1.raw time_us out_p_v out_n_v
  end
  if $value = 63
    write wakeup_code63.raw time_us out_p_v out_n_v
  end

  alterparam ramp = 10u
  alterparam mode = 1
  reset
  tran 0.5u 250u 0 0.5u
  let rf = (v(replica_a) - v(replica_b))/0.4u
  let common = v(xdut.vocm)
  let last = length(time) - 1
  let final_p = v(out_p)[last]
  let final_n = v(out_n)[last]
  let expect_p = common[last] + 0.25u*rf[last]
  let expect_n = common[last] - 0.25u*rf[last]
  let late_p = time*(abs(v(out_p) - final_p) gt 0.01)
  let late_n = time*(abs(v(out_n) - final_n) gt 0.01)
  let wake_code = (max(vecmax(late_p), vecmax(late_n)) - 60u)*1e6
  let level_code = max(abs(final_p - expect_p), abs(final_n - expect_n))*1000
  echo "code $value, asleep from power-up: awake after $&wake_code us, level off by $&level_code mV"
  let wake = max(wake, wake_code)
  let level = max(level, level_code)
end
echo "current_ua = $&sleep"
echo "wakeup_us = $&wake"
echo "level_error_mv = $&level"
.endc
.end
