* sa_regulator load step, code 1 to 63 and back

* The sink on sa steps from 0.16 uA to 11.34 uA at 20 us and back at 120 us with 10 ns edges,
* which is harder than the gain core, whose input nodes slow the step down.
.control
set num_threads=1

foreach header tt.spice ss_cold.spice ff_hot.spice
  circbyline * sa_regulator step $header
  circbyline .param vsup=1.8
  circbyline .temp 27
  circbyline .include ../../build/kit/$header
  circbyline .include sa_regulator_fixture.sp
  circbyline Iload sa 0 pwl(0 0.16u 20u 0.16u 20.01u 11.34u 120u 11.34u 120.01u 0.16u)
  circbyline Vsense sa sense 0
  circbyline Vsb sb 0 {vsup-0.28}
  circbyline .end

  save sa sa_ref
  tran 10n 220u
  let error_mv = 1000*(v(sa) - v(sa_ref))
  meas tran final_up find error_mv at=119u
  meas tran final_down find error_mv at=219u
  meas tran droop_mv min error_mv from=20u to=119u
  meas tran rise_mv max error_mv from=120u to=219u

  * ringing shows as an excursion past the final value once the error has recovered halfway
  let half_up = (droop_mv + final_up)/2
  let half_down = (rise_mv + final_down)/2
  meas tran t_half_up when error_mv=$&half_up rise=1 from=20u to=119u
  meas tran t_half_down when error_mv=$&half_down fall=1 from=120u to=219u
  meas tran rebound_up max error_mv from=$&t_half_up to=119u
  meas tran rebound_down min error_mv from=$&t_half_down to=219u
  let deviation_up = abs(error_mv - final_up)
  let deviation_down = abs(error_mv - final_down)
  meas tran t_settle_up when deviation_up=1 fall=last from=20u to=119u
  meas tran t_settle_down when deviation_down=1 fall=last from=120u to=219u

  let settle_up_us = (t_settle_up - 20u)*1e6
  let settle_down_us = (t_settle_down - 120u)*1e6
  let overshoot_up_mv = rebound_up - final_up
  let overshoot_down_mv = final_down - rebound_down
  echo "step $header droop_mv = $&droop_mv settle_up_us = $&settle_up_us overshoot_up_mv = $&overshoot_up_mv"
  echo "step $header rise_mv = $&rise_mv settle_down_us = $&settle_down_us overshoot_down_mv = $&overshoot_down_mv"
  destroy all
  remcirc
end
quit
.endc
.end
