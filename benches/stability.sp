* torus-vga loop gains: output amplifier (differential, common mode) and S_A regulator
.include benches/fixture.spice
.include benches/code.spice
.param code=63

* the top level, opened at the OTA inputs, its common-mode sense and the regulator's sense
xbias vdd 0 iref dac_bias sa_ref vocm cell_ibp cell_ibn ota_ibp ota_ibn start pd sleep bias
xdac vdd 0 d0 d1 d2 d3 d4 d5 dac_bias start in_p in_n en0 en1 en2 en3 en4 en5 qen qen_b sleep dac
xcore vdd 0 in_p in_n i_p i_n sa sb en0 en1 en2 en3 en4 en5 qen qen_b gain_core
xreg vdd 0 sa sa_forward sa_ref sb cell_ibp cell_ibn sleep start sa_regulator
xota vdd 0 i_p_forward i_n_forward out_p out_n cm_p_forward cm_n_forward vocm ota_ibp ota_ibn sleep ota
xrfbp i_p out_n 0 rfb
xrfbn i_n out_p 0 rfb

* the top level's estimated wire loads
cw_i_p i_p 0 20f
cw_i_n i_n 0 20f
cw_out_p out_p 0 40f
cw_out_n out_n 0 40f
cw_sb sb 0 10f
cw_dac_bias dac_bias 0 30f
cw_sa_ref sa_ref 0 20f
cw_vocm vocm 0 20f
cw_cell_ibp cell_ibp 0 20f
cw_cell_ibn cell_ibn 0 20f
cw_ota_ibp ota_ibp 0 20f
cw_ota_ibn ota_ibn 0 20f
cw_en0 en0 0 20f
cw_en1 en1 0 20f
cw_en2 en2 0 20f
cw_en3 en3 0 20f
cw_en4 en4 0 20f
cw_en5 en5 0 20f
cw_qen qen 0 20f
cw_qen_b qen_b 0 20f
cw_sleep sleep 0 60f

* the top level's starting voltages, on the same node names
.include spice/torus_vga_nodeset.spice

* Middlebrook double injection at each break: zero sources measure the return (r)
* and forward (f) currents, vz injects a voltage and iz a current, all zero at DC
vr_ip ji_p i_p 0
vz_ip yi_p ji_p dc 0 ac 0
vf_ip yi_p i_p_forward 0
iz_ip 0 ji_p dc 0 ac 0
vr_in ji_n i_n 0
vz_in yi_n ji_n dc 0 ac 0
vf_in yi_n i_n_forward 0
iz_in 0 ji_n dc 0 ac 0

vr_cp jc_p out_p 0
vz_cp yc_p jc_p dc 0 ac 0
vf_cp yc_p cm_p_forward 0
iz_cp 0 jc_p dc 0 ac 0
vr_cn jc_n out_n 0
vz_cn yc_n jc_n dc 0 ac 0
vf_cn yc_n cm_n_forward 0
iz_cn 0 jc_n dc 0 ac 0

vr_sa js sa 0
vz_sa ys js dc 0 ac 0
vf_sa ys sa_forward 0
iz_sa 0 js dc 0 ac 0

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 0

* T = (Tv Ti - 1)/(Tv + Ti + 2), phase margin where |T| falls through 1
.control
let pi = 3.14159265358979

* differential, at the OTA inputs
alter vz_ip acmag = 0.5
alter vz_in acmag = 0.5
alter vz_in acphase = 180
ac dec 40 10 100meg
let tv_dm = -(v(i_p) - v(i_n))/(v(yi_p) - v(yi_n))
set voltage_plot = $curplot
alter vz_ip acmag = 0
alter vz_in acmag = 0
alter iz_ip acmag = 0.5
alter iz_in acmag = 0.5
alter iz_in acphase = 180
ac dec 40 10 100meg
let ti_dm = (i(vr_ip) - i(vr_in))/(i(vf_ip) - i(vf_in))
let tv_dm = {$voltage_plot}.tv_dm
let loop = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when magnitude=1 fall=1
meas ac phase_crossing find phase at=crossing
let dm_pm_deg = 180 + phase_crossing
echo "dm_pm_deg = $&dm_pm_deg"
alter iz_ip acmag = 0
alter iz_in acmag = 0

* common mode, at the OTA's sense inputs
alter vz_cp acmag = 0.5
alter vz_cn acmag = 0.5
ac dec 40 10 100meg
let tv_cm = -(v(out_p) + v(out_n))/(v(yc_p) + v(yc_n))
set voltage_plot = $curplot
alter vz_cp acmag = 0
alter vz_cn acmag = 0
alter iz_cp acmag = 0.5
alter iz_cn acmag = 0.5
ac dec 40 10 100meg
let ti_cm = (i(vr_cp) + i(vr_cn))/(i(vf_cp) + i(vf_cn))
let tv_cm = {$voltage_plot}.tv_cm
let loop = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
meas ac crossing when magnitude=1 fall=1
meas ac phase_crossing find phase at=crossing
let cm_pm_deg = 180 + phase_crossing
echo "cm_pm_deg = $&cm_pm_deg"
alter iz_cp acmag = 0
alter iz_cn acmag = 0

* S_A regulator, at its sense pin, at codes 1, 8 and 63
foreach value 1 8 63
  alterparam code = $value
  reset
  alter vz_sa acmag = 1
  alter iz_sa acmag = 0
  ac dec 40 10 100meg
  let tv_sa = -v(sa)/v(ys)
  set voltage_plot = $curplot
  alter vz_sa acmag = 0
  alter iz_sa acmag = 1
  ac dec 40 10 100meg
  let ti_sa = i(vr_sa)/i(vf_sa)
  let tv_sa = {$voltage_plot}.tv_sa
  let loop = (tv_sa*ti_sa - 1)/(tv_sa + ti_sa + 2)
  let magnitude = abs(loop)
  let phase = 180/pi*cph(loop)
  meas ac crossing when magnitude=1 fall=1
  meas ac phase_crossing find phase at=crossing
  let sa_pm = 180 + phase_crossing
  echo "sa_pm_code{$value}_deg = $&sa_pm"
end
.endc
.end
