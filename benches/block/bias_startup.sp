bias block: start-up from a supply ramp with the DAC, the start pulse and the pull-down
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/bias.spice
.include ../../build/netlist/dac.spice

* supply and reference ramp together from zero
.param ramp=10u
Vdd vdd 0 pwl(0 0 {ramp} {vsup})

* first copy: DAC at code 63 with its pins held at 0.6 V, diode and gate loads on the bias
Vsupply vdd vdda 0
xbias vdda 0 iref dac_bias sa_ref vocm cell_ibp cell_ibn ota_ibp ota_ibn start 0 sleep bias
Iref 0 iref pwl(0 0 {ramp} 1u)
Rref iref 0 100meg
Cref iref 0 1p
Vcellp cp cell_ibp 0
XPc cp cp vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Votap op ota_ibp 0
XPo op op vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vcelln cell_ibn cn 0
XNc cn cn 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Votan ota_ibn on 0
XNo on on 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Csa sa_ref 0 20f
Cvocm vocm 0 20f
xdac vdd 0 vdd vdd vdd vdd vdd vdd dac_bias start dp dn en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vdp dp 0 0.6
Vdn dn 0 0.6
Cen0 en0 0 20f
Cen1 en1 0 20f
Cen2 en2 0 20f
Cen3 en3 0 20f
Cen4 en4 0 20f
Cen5 en5 0 20f
Cqen qen 0 60f
Cqenb qen_b 0 60f

* second copy: DAC at code 0, so the current into its held pins is the pull-down's
xbias0 vdd 0 iref0 dac_bias0 sa_ref0 vocm0 vdd 0 vdd 0 start0 0 sleep0 bias
Iref0 0 iref0 pwl(0 0 {ramp} 1u)
Rref0 iref0 0 100meg
Cref0 iref0 0 1p
xdac0 vdd 0 0 0 0 0 0 0 dac_bias0 start0 pp0 pn0 en0_0 en1_0 en2_0 en3_0 en4_0 en5_0 qen0 qenb0 0 dac
Vpp0 pp0 0 0.6
Vpn0 pn0 0 0.6

* third copy: DAC at code 1 driving input nodes. The receiver (40 nA out of in_p and into
* in_n, 1 GOhm), the node capacitance and a pfet diode from an ideal S_A stand for the
* neighbours, with 4 pF on in_p and 11 pF on in_n.
xbias1 vdd 0 iref1 dac_bias1 sa_ref1 vocm1 vdd 0 vdd 0 start1 0 sleep1 bias
Iref1 0 iref1 pwl(0 0 {ramp} 1u)
Rref1 iref1 0 100meg
Cref1 iref1 0 1p
xdac1 vdd 0 vdd 0 0 0 0 0 dac_bias1 start1 gp gn en0_1 en1_1 en2_1 en3_1 en4_1 en5_1 qen1 qenb1 0 dac
Vsa sa 0 pwl(0 0 {ramp} {vsup-0.28})
XDp gp gp sa sa sky130_fd_pr__pfet_01v8 L=2 W=12.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
XDn gn gn sa sa sky130_fd_pr__pfet_01v8 L=2 W=12.5 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
Cgp gp 0 4p
Cgn gn 0 11p
Rgp gp 0 1g
Rgn gn 0 1g
Igp gp 0 40n
Ign 0 gn 40n

.control
set num_threads=1
save v(vdd) v(sa_ref) v(vocm) v(dac_bias) v(start) v(xdac.nd) i(vcellp) i(vcelln) i(vdp) i(vsupply)
save v(start0) i(vpp0) i(vpn0) v(start1) v(gp) v(gn)
* gear integration: trapezoidal rings on the pin currents at this step size
option method=gear
tran 0.1u 200u 0 0.1u
let supply = v(vdd)[length(v(vdd))-1]
let last = length(time) - 1

* bias outputs and the DAC at code 63
let drop = v(vdd) - v(sa_ref)
let icp = i(vcellp)*1e6
let icn = i(vcelln)*1e6
let idac = -i(vdp)*1e6
let e_icp = abs(icp/icp[last] - 1)
let e_icn = abs(icn/icn[last] - 1)
let e_dac = abs(idac/idac[last] - 1)
let e_drop = abs(drop - drop[last])
let e_vocm = abs(v(vocm) - v(vocm)[last])
meas tran t_cell_ibp when e_icp=0.01 cross=last
meas tran t_cell_ibn when e_icn=0.01 cross=last
meas tran t_sa_ref when e_drop=0.01 cross=last
meas tran t_vocm when e_vocm=0.01 cross=last
meas tran t_dac when e_dac=0.01 cross=last
meas tran ivdd avg i(vsupply) from=150u to=200u

* start pulse: high with the supply, low once the DAC's sinks carry their current
let half = supply/2
meas tran t_start_fall when v(start)=$&half fall=last
meas tran start_at_5us find v(start) at=5u
meas tran vdd_at_5us find v(vdd) at=5u
* DAC share 1 us before the fall, while both pull-downs are still fully on: the code-63
* pin current less the code-0 copy's pull-down current
let idac_only = idac + i(vpp0)*1e6
let before_fall = t_start_fall - 1u
meas tran idac_before_fall find idac_only at=$&before_fall
let dac_share = idac_before_fall/idac[last]*100
meas tran t_start0_fall when v(start0)=$&half fall=last
let start_end_mv = v(start)[last]*1000
echo "dac_share_before_start_fall_pct = $&dac_share"
echo "start_final_mv = $&start_end_mv"

* pull-down current against time, at code 0 with the pins held at 0.6 V
let ipull = -i(vpp0)*1e6
meas tran ipull_peak max ipull from=0 to=100u
meas tran ipull_at_5us find ipull at=5u
meas tran ipull_at_10us find ipull at=10u
meas tran t_pull_off when ipull=0.01 fall=last
let ipull_end_pa = -i(vpp0)[last]*1e12
echo "pin_current_after_start_pa = $&ipull_end_pa"

* input nodes at code 1
meas tran gn_peak max v(gn) from=0 to=100u
meas tran gp_peak max v(gp) from=0 to=100u
let e_gn = abs(v(gn) - v(gn)[last])
let e_gp = abs(v(gp) - v(gp)[last])
meas tran t_gn when e_gn=0.01 cross=last
meas tran t_gp when e_gp=0.01 cross=last
let gn_end = v(gn)[last]
let gp_end = v(gp)[last]
echo "gn_final_v = $&gn_end"
echo "gp_final_v = $&gp_end"
print icp[last] icn[last] idac[last] drop[last] v(vocm)[last]
.endc
.end
