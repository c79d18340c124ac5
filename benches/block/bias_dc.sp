bias block: output currents, sa_ref and vocm at the pin extremes
.include ../../build/kit/tt.spice
.temp 27
.param vsup=1.8
.include ../../build/netlist/bias.spice
.include ../../build/netlist/dac.spice

xbias vddb 0 iref dac_bias sa_ref vocm cell_ibp cell_ibn ota_ibp ota_ibn start 0 sleep bias
Vdd vdd 0 {vsup}
Vsupply vdd vddb 0

* reference with its source impedance
Iref 0 iref 1u
Rref iref 0 100meg
Cref iref 0 1p

* pin loads: PMOS diode pins below vdd, NMOS diode pins above vss
Vcellp vdd cell_ibp 0.45
Votap vdd ota_ibp 0.8
Vcelln cell_ibn 0 0.3
Votan ota_ibn 0 0.6

* the DAC at code 63 loads dac_bias, so the detector and start see their real level
Vdac dac_bias dac_pin 0
xdac vdd 0 vdd vdd vdd vdd vdd vdd dac_pin start dp dn en0 en1 en2 en3 en4 en5 qen qen_b 0 dac
Vdp dp 0 0.6
Vdn dn 0 0.6

.control
set num_threads=1
save v(vdd) v(iref) v(sa_ref) v(vocm) v(dac_bias) v(start) i(vsupply) i(vcellp) i(votap) i(vcelln) i(votan) i(vdac)
dc vcellp 0.45 1.1 0.65 vcelln 0.3 0.9 0.6
let iin = 1u - v(iref)/100meg
let e_cell_ibp = (i(vcellp)/iin - 1)*100
let e_ota_ibp = (i(votap)/iin - 1)*100
let e_cell_ibn = (i(vcelln)/iin - 1)*100
let e_ota_ibn = (i(votan)/iin - 1)*100
let e_dac_bias = (i(vdac)/(0.96*iin) - 1)*100
let drop = v(vdd) - v(sa_ref)
let ivdd = i(vsupply)*1e6
print e_cell_ibp e_ota_ibp e_cell_ibn e_ota_ibn e_dac_bias
print v(iref) drop v(vocm) ivdd v(dac_bias) v(start)
.endc
.end
