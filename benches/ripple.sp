* torus-vga 100 kHz supply ripple at code 1, x_i = 0, against the AC supply rejection
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1
.param ripple=10m

vsupply vdd_src 0 dc {vdd} ac 1 sin({vdd} {ripple} 100k)
vxi xi_ctl 0 0

* The differential output and vdd_src are each fitted to a 100 kHz sine over ten whole
* periods after 100 us, once the channel has settled, and the gain is their ratio in dB.
.control
set filetype=ascii
let marker = 1e99
let period = 10u
let start = 100u
let stop = 200u

* AC prediction
ac dec 20 50k 200k
let diff_db = db(v(out_p) - v(out_n))
let result = marker
meas ac result find diff_db at=100k > /dev/null
set predicted = "$&result"
if result lt marker
  echo "ac_diff_100k_code1_db = $&result"
else
  echo "error: ac_diff_100k_code1_db not measured"
end

* transient
tran 10n 200u 0 20n
let omega = 2*pi/period
let diff = v(out_p) - v(out_n)
let supply = v(vdd_src)
let diff_cos = diff*cos(omega*time)
let diff_sin = diff*sin(omega*time)
let supply_cos = supply*cos(omega*time)
let supply_sin = supply*sin(omega*time)
let diff_a = marker
let diff_b = marker
let supply_a = marker
let supply_b = marker
let diff_pp = marker
meas tran diff_a integ diff_cos from=$&start to=$&stop > /dev/null
meas tran diff_b integ diff_sin from=$&start to=$&stop > /dev/null
meas tran supply_a integ supply_cos from=$&start to=$&stop > /dev/null
meas tran supply_b integ supply_sin from=$&start to=$&stop > /dev/null
meas tran diff_pp pp diff from=$&start to=$&stop > /dev/null
if diff_a lt marker and diff_b lt marker and supply_a lt marker and supply_b lt marker and diff_pp lt marker
  let scale = 2/(stop - start)
  let diff_uv = 1e6*scale*sqrt(diff_a^2 + diff_b^2)
  let supply_mv = 1e3*scale*sqrt(supply_a^2 + supply_b^2)
  let gain_db = 20*log10(diff_uv/(1e3*supply_mv))
  let diff_pp_uv = 1e6*diff_pp
  echo "ripple_supply_mv = $&supply_mv"
  echo "ripple_diff_uv = $&diff_uv"
  echo "ripple_diff_pp_uv = $&diff_pp_uv"
  echo "ripple_diff_100k_code1_db = $&gain_db"
  let predicted = $predicted
  if predicted lt marker
    let agreement = abs(gain_db - predicted)
    echo "agreement_db = $&agreement"
  end
else
  echo "error: ripple_diff_100k_code1_db not measured"
end

* traces for plotting
let time_us = 1e6*time
let output_uv = 1e6*diff
let ripple_mv = 1e3*(supply - mean(supply))
setscale time_us
write ripple.raw time_us output_uv ripple_mv
.endc
.end
