* torus-vga input-referred noise at codes 1, 8 and 63, 100 Hz to 50 kHz
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0

* noise input, sunk from in_p and returned into in_n
* The receiver sinks x_i I_A/2 from in_p and returns it at in_n, so 1 A here is a
* differential current i_p - i_n of 2 A, and x_i = 1 is I_A of differential current.
iin in_p in_n dc 0 ac 1

* res_xhigh_po's body is a voltage-dependent resistor, which ngspice turns into a
* noiseless behavioural source, so .noise sees only its two heads. Each feedback
* resistor and each OTA load gets its 4kT/R back from a linear copy whose
* short-circuit noise current is mirrored across it. No DC flows in the copies.
rnoise_fbp noise_fbp 0 800k
vnoise_fbp noise_fbp 0 0
fnoise_fbp xdut.i_p out_n vnoise_fbp 1
rnoise_fbn noise_fbn 0 800k
vnoise_fbn noise_fbn 0 0
fnoise_fbn xdut.i_n out_p vnoise_fbn 1
rnoise_lp noise_lp 0 2meg
vnoise_lp noise_lp 0 0
fnoise_lp xdut.xota.vg1 xdut.xota.x1p vnoise_lp 1
rnoise_ln noise_ln 0 2meg
vnoise_ln noise_ln 0 0
fnoise_ln xdut.xota.vg1 xdut.xota.x1n vnoise_ln 1

.control
set filetype=ascii

foreach value 1 8 63
  alterparam code = $value
  reset
  set failed = 0

  * R_f from the replica, the OTA loads (L = 270 um) from the same sheet
  op
  let rf = -1
  let rf = (v(replica_a) - v(replica_b))/0.4u
  let rload = rf*(270 - 0.0592)/(108.5 - 0.0592)
  set resistance = "$&rf"
  set load = "$&rload"
  alter rnoise_fbp = $resistance
  alter rnoise_fbn = $resistance
  alter rnoise_lp = $load
  alter rnoise_ln = $load

  * transimpedance per ampere of differential input at 100 Hz
  ac lin 1 100 100
  let zin = -1
  let zin = abs(v(out_p) - v(out_n))/2
  set impedance = "$&zin"

  * lin 500 puts points on 1 kHz, 10 kHz and exactly on 50 kHz
  noise v(out_p, out_n) iin lin 500 100 50k 1
  set totals = $curplot
  setplot previous
  let density_1k = -1
  let density_10k = -1
  if abs(frequency[9] - 1k) < 1m and abs(frequency[99] - 10k) < 1m
    let density_1k = 2e12*inoise_spectrum[9]
    let density_10k = 2e12*inoise_spectrum[99]
  else
    echo "error: code $value noise sweep misses 1 kHz or 10 kHz"
    set failed = 1
  end
  set density_1k = "$&density_1k"
  set density_10k = "$&density_10k"
  let density_pa = 2e12*inoise_spectrum
  write noise_code{$value}.raw frequency density_pa

  * integrated over the sweep, every device's share kept for the post script
  setplot $totals
  write noise_devices_code{$value}.raw
  let rf = $resistance
  let transimpedance = $impedance/1e6
  let transimpedance_ratio = $impedance/($resistance*1u/($value*160n))
  let density_1k = $density_1k
  let density_10k = $density_10k
  let noise = -1
  let output_noise = -1
  let rf_sim = -1
  let rf_hand = -1
  let load_hand = -1
  let noise = 2e12*inoise_total
  let output_noise = 1e6*onoise_total
  let rf_sim = 1e6*sqrt(onoise_total_r.xdut.xrfbp.xr1.rend1^2 + onoise_total_r.xdut.xrfbp.xr1.rend2^2 + onoise_total_r.xdut.xrfbn.xr1.rend1^2 + onoise_total_r.xdut.xrfbn.xr1.rend2^2)
  let rf_hand = 1e6*sqrt(onoise_total_rnoise_fbp^2 + onoise_total_rnoise_fbn^2)
  let load_hand = 1e6*sqrt(onoise_total_rnoise_lp^2 + onoise_total_rnoise_ln^2)
  let rf_share = 100*(rf_hand/output_noise)^2
  let snr = 20*log10($value*160n/sqrt(2)/(noise*1p))

  foreach name rf transimpedance density_1k density_10k noise output_noise rf_sim rf_hand load_hand snr
    if not ($name > 0)
      echo "error: code $value figure $name could not be measured"
      set failed = 1
    end
  end
  if transimpedance_ratio < 0.9 or transimpedance_ratio > 1.1
    echo "error: code $value transimpedance is $&transimpedance_ratio of R_f I_B/I_A"
    set failed = 1
  end

  * hand-added R_f within 15 % of 4kT R_f at 300 K, which -10 to 70 C spans
  let rf_expected = 1e6*sqrt(2*4*1.380649e-23*300*rf*49.9k)
  if rf_hand < 0.85*rf_expected or rf_hand > 1.15*rf_expected
    echo "error: code $value hand-added R_f noise is $&rf_hand uV against about $&rf_expected uV"
    set failed = 1
  end

  * the hand-added copies would count R_f twice once the kit's body is noisy
  if rf_hand > 0 and rf_sim > 0.1*rf_hand
    echo "error: code $value xrfbp and xrfbn make $&rf_sim uV in .noise, remove the hand-added copies"
    set failed = 1
  end

  if $failed = 0
    echo "WARNING: res_xhigh_po is silent in .noise. At code $value xrfbp and xrfbn give $&rf_sim uV rms from their heads alone, and the 4kT/R_f of both is added by hand (rf_hand_code{$value}_uv)."
    let rf_kohm = rf/1k
    echo "rf_code{$value}_kohm = $&rf_kohm"
    echo "transimpedance_code{$value}_mohm = $&transimpedance"
    echo "transimpedance_ratio_code{$value} = $&transimpedance_ratio"
    echo "density_1k_code{$value}_pa = $&density_1k"
    echo "density_10k_code{$value}_pa = $&density_10k"
    echo "noise_code{$value}_pa = $&noise"
    echo "output_noise_code{$value}_uv = $&output_noise"
    echo "rf_sim_code{$value}_uv = $&rf_sim"
    echo "rf_hand_code{$value}_uv = $&rf_hand"
    echo "rf_hand_share_code{$value}_pct = $&rf_share"
    echo "load_hand_code{$value}_uv = $&load_hand"
    echo "snr_code{$value}_db = $&snr"
  else
    echo "error: code $value noise figures withheld"
  end
  destroy all
end
.endc
.end
