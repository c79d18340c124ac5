* torus-vga supply rejection at codes 1 and 63, from vdd_src to the differential and common-mode outputs
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 dc {vdd} ac 1
vxi xi_ctl 0 dc 0 ac 0

* Every psr figure is the gain from vdd_src in dB, so the rejection is its negative.
* The input-referred figure divides the differential gain by the channel's own
* transimpedance from a second run, per unit of the differential input current x_i I_A.
* A failed measure keeps its old value, so each one starts from a marker and the deck
* prints an error in place of the figure while the marker stays.
.control
set filetype=ascii
let marker = 1e99

foreach value 1 63
  alterparam code = $value
  reset

  * from the supply
  alter vsupply acmag = 1
  alter vxi acmag = 0
  ac dec 20 10 1meg
  let frequency_hz = real(frequency)
  let diff_db = db(v(out_p) - v(out_n))
  let cm_db = db((v(out_p) + v(out_n))/2)
  let iref_db = db(v(iref))
  let diff_mag = mag(v(out_p) - v(out_n))
  foreach point 1k 100k
    foreach path diff cm
      let result = marker
      meas ac result find {$path}_db at=$point > /dev/null
      if result lt marker
        echo "psr_{$path}_{$point}_code{$value}_db = $&result"
        let rejection = -result
        echo "rejection_{$path}_{$point}_code{$value}_db = $&rejection"
      else
        echo "error: psr_{$path}_{$point}_code{$value}_db not measured"
      end
    end
  end

  * iref pin, which the fixture's reference must leave free of ripple
  let result = marker
  meas ac result find iref_db at=1k > /dev/null
  if result lt marker
    echo "iref_pin_1k_code{$value}_db = $&result"
  else
    echo "error: iref_pin_1k_code{$value}_db not measured"
  end
  let result = marker
  meas ac result max iref_db > /dev/null
  if result lt marker
    echo "iref_pin_max_code{$value}_db = $&result"
  else
    echo "error: iref_pin_max_code{$value}_db not measured"
  end

  let result = marker
  meas ac result find diff_mag at=1k > /dev/null
  set diff_1k = "$&result"
  setscale frequency_hz
  write psrr_code{$value}.raw frequency_hz diff_db cm_db iref_db

  * from the receiver
  alter vsupply acmag = 0
  alter vxi acmag = 1
  ac dec 20 500 2k
  let diff_mag = mag(v(out_p) - v(out_n))
  let result = marker
  meas ac result find diff_mag at=1k > /dev/null
  if result lt marker and $diff_1k lt marker
    let transimpedance = result/($value*160n)
    let transimpedance_mohm = transimpedance/1meg
    let input_pa_per_mv = 1e9*$diff_1k/transimpedance
    echo "transimpedance_1k_code{$value}_mohm = $&transimpedance_mohm"
    echo "psr_input_1k_code{$value}_pa_per_mv = $&input_pa_per_mv"
  else
    echo "error: psr_input_1k_code{$value}_pa_per_mv not measured"
  end
end
.endc
.end
