* torus-vga overload recovery at codes 1 and 63, x_i = +1.5 and -1.5 for 1 ms each
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}

* x_i held at 0 for 200 us, +1.5 from 200 to 1202 us, 0 until 2400 us, -1.5 from
* 2400 to 3402 us, then 0 until 4600 us, with 2 us edges
vxi xi_ctl 0 pwl(0 0 200u 0 202u 1.5 1202u 1.5 1204u 0 2400u 0 2402u -1.5 3402u -1.5 3404u 0 4600u 0)

* Recovery runs from the start of the edge back to 0 until the last time either
* output is more than 10 mV from its level just before the overload. The window
* ends where the next overload starts. An output still away from its level in the
* last 20 us of the window counts as unrecovered, so it reads as the whole window.
.control
save v(out_p) v(out_n) v(in_p) v(in_n)
let recovery_us = 0
foreach value 1 63
  alterparam code = $value
  reset
  tran 0.5u 4600u 0 0.5u
  compose starts values 200e-6 2400e-6
  compose releases values 1202e-6 3402e-6
  compose ends values 2400e-6 4600e-6
  foreach pulse 0 1
    let before = starts[$pulse] - 1e-6
    let release = releases[$pulse]
    let finish = ends[$pulse]
    * a failed measure leaves the 1e30 in place, and the run then stops without a figure
    let level_p = 1e30
    let level_n = 1e30
    meas tran level_p find v(out_p) at=$&before
    meas tran level_n find v(out_n) at=$&before
    if level_p > 1e29 | level_n > 1e29
      echo "overload: no output level before the overload at code $value"
      quit 1
    end
    let window = (time ge release)*(time le finish)
    let away = (abs(v(out_p) - level_p) gt 0.01) + (abs(v(out_n) - level_n) gt 0.01) gt 0
    let late = vecmax(window*away*(time - release))*1e6
    let tail = (time ge finish - 20e-6)*(time le finish)
    if vecmax(tail*away) > 0
      let late = (finish - release)*1e6
    end
    let peak_p = vecmax(window*abs(v(out_p) - level_p))*1000
    let peak_n = vecmax(window*abs(v(out_n) - level_n))*1000
    if $pulse = 0
      echo "recovery_code{$value}_positive_us = $&late"
    else
      echo "recovery_code{$value}_negative_us = $&late"
    end
    echo "code $value, pulse $pulse: outputs away by up to $&peak_p and $&peak_n mV after the release"
    let recovery_us = max(recovery_us, late)
  end
  let high_in_p = vecmax(v(in_p))
  let high_in_n = vecmax(v(in_n))
  let low_in_p = vecmin(v(in_p))
  let low_in_n = vecmin(v(in_n))
  echo "code $value: in_p from $&low_in_p to $&high_in_p V, in_n from $&low_in_n to $&high_in_n V"
end
echo "recovery_us = $&recovery_us"
.endc
.end
