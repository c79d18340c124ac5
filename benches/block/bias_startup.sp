bias block: supply and reference ramp together from zero
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/bias.spice
.include ../../build/netlist/dac.spice

Vdd vdd 0 pwl(0 0 10u {vsup})
Vsupply vdd vddb 0
xbias vddb 0 iref dac_bias sa_ref vocm cell_ibp cell_ibn ota_ibp ota_ibn bias

* reference with its source impedance
Iref 0 iref pwl(0 0 10u 1u)
Rref iref 0 100meg
Cref iref 0 1p

* destination diodes and gate loads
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
xdac vdd 0 vdd vdd vdd vdd vdd vdd dac_bias 0 dp dn rng rng_b qen qen_b dac
Vdp dp 0 0.6
Vdn dn 0 0.6

.control
set num_threads=1
save v(sa_ref) v(vocm) v(vdd) v(dac_bias) i(vcellp) i(vcelln) i(votap) i(votan) i(vdp) i(vsupply)
tran 0.1u 200u 0 0.2u
let drop = v(vdd) - v(sa_ref)
let icp = i(vcellp)*1e6
let icn = i(vcelln)*1e6
let idac = -i(vdp)*1e6
let e_icp = abs(icp/icp[length(icp)-1] - 1)
let e_icn = abs(icn/icn[length(icn)-1] - 1)
let e_dac = abs(idac/idac[length(idac)-1] - 1)
let e_drop = abs(drop - drop[length(drop)-1])
let e_vocm = abs(v(vocm) - v(vocm)[length(v(vocm))-1])
meas tran t_cell_ibp when e_icp=0.01 cross=last
meas tran t_cell_ibn when e_icn=0.01 cross=last
meas tran t_dac when e_dac=0.01 cross=last
meas tran t_sa_ref when e_drop=0.01 cross=last
meas tran t_vocm when e_vocm=0.01 cross=last
meas tran ivdd avg i(vsupply) from=150u to=200u
print icp[length(icp)-1] icn[length(icn)-1] idac[length(idac)-1] drop[length(drop)-1] v(vocm)[length(v(vocm))-1]
.endc
.end
