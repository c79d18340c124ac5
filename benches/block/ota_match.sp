* ota sink matching and output offset, one mismatch sample
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../../build/netlist/ota.spice
.include ../../build/netlist/rfb.spice
.option seed=1
.temp 27

* supply and bias
.param vsup=1.8
Vdd vdd 0 {vsup}
Vss vss 0 0
Vsrc vsrc 0 {vsup}
Vocm vocm 0 0.85
Iibp ota_ibp 0 1u
Iibn vsrc ota_ibn 1u

* gain cell output pair at x = 0
Iinp vsrc in_p 0.5u
Iinn vsrc in_n 0.5u

Xota vdd vss in_p in_n out_p out_n out_p out_n vocm ota_ibp ota_ibn 0 ota
Xrfbp in_p out_n vss rfb
Xrfbn in_n out_p vss rfb

* res_xhigh_po can lead the solver to a false operating point hundreds of volts off, so the
* amplifier nodes are started near vocm
.nodeset v(in_p)=0.85 v(in_n)=0.85 v(out_p)=0.85 v(out_n)=0.85

.control
set num_threads=1
op
let sink_diff_na = 1e9*(@m.xota.xmns1_1.msky130_fd_pr__nfet_01v8[id] - @m.xota.xmns2_1.msky130_fd_pr__nfet_01v8[id])
let out_offset_mv = 1000*(v(out_p) - v(out_n))
let cm_err_mv = 1000*((v(out_p) + v(out_n))/2 - 0.85)
print sink_diff_na out_offset_mv cm_err_mv
.endc
.end
