* ota transimpedance, swing and supply current
.include ../../build/kit/tt.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/rfb.spice
.temp 27

* supply and bias
.param vsup=1.8
Vdd vdd 0 {vsup}
Vss vss 0 0
Vsrc vsrc 0 {vsup}
Vocm vocm 0 0.85
Iibp ota_ibp 0 1u
Iibn vsrc ota_ibn 1u

* gain cell output pair as ideal currents. The sweep variable s runs 0 to 3 so that x goes
* from 0 up to 1 and then down to -1, and every point starts from the last good one.
Vs vs 0 0
Binp vsrc in_p I = 0.5u*(1 + min(v(vs), 2 - v(vs)))
Binn vsrc in_n I = 0.5u*(1 - min(v(vs), 2 - v(vs)))
Cinp in_p 0 0.2p
Cinn in_n 0 0.2p

Xota vdd vss in_p in_n out_p out_n out_p out_n vocm ota_ibp ota_ibn 0 ota
Xrfbp in_p out_n vss rfb
Xrfbn in_n out_p vss rfb
Clp out_p 0 2p
Cln out_n 0 2p

* replica of one feedback resistor carrying 0.5 uA, for R_f in the same run
Xrep rep 0 vss rfb
Irep 0 rep 0.5u

* res_xhigh_po can lead the solver to a false operating point hundreds of volts off, so the
* amplifier nodes are started near vocm
.nodeset v(in_p)=0.85 v(in_n)=0.85 v(out_p)=0.85 v(out_n)=0.85

.control
set num_threads=1

op
print v(in_p) v(out_p) v(xota.x1p) v(xota.tail) v(xota.vcmfb) v(xota.vcn) v(xota.nsp) v(xota.kick) v(ota_ibn) v(ota_ibp)
let rf = v(rep)/0.5u
let idd = -i(vdd)
let itotal = idd + 2u
print rf idd itotal
let sink_p = @m.xota.xmns1_1.msky130_fd_pr__nfet_01v8[id]
let sink_n = @m.xota.xmns2_1.msky130_fd_pr__nfet_01v8[id]
print sink_p sink_n

* second stage headroom over the sweep
save vs out_p out_n in_p in_n rep
save @m.xota.xm6p.msky130_fd_pr__pfet_01v8[vds] @m.xota.xm6p.msky130_fd_pr__pfet_01v8[vdsat]
save @m.xota.xmn7d.msky130_fd_pr__nfet_01v8[vdsat]
dc vs 0 3 0.05
let x = 2 - v(vs)
let vd = v(out_p) - v(out_n)
let vcm = (v(out_p) + v(out_n))/2
let m6_margin = abs(@m.xota.xm6p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xota.xm6p.msky130_fd_pr__pfet_01v8[vdsat])
* a sink unit M7P[k] shares gate and current with its diode MN7D, so it has MN7D's V_dsat
let m7_margin = v(out_p) - @m.xota.xmn7d.msky130_fd_pr__nfet_01v8[vdsat]
let x = x[20,60]
let vd = vd[20,60]
let vcm = vcm[20,60]
let m6_margin = m6_margin[20,60]
let m7_margin = m7_margin[20,60]
let outp = v(out_p)
let outp = outp[20,60]
let rfs = v(rep)/0.5u
let xm = mean(x)
let ym = mean(vd)
let slope = mean((x - xm)*(vd - ym))/mean((x - xm)*(x - xm))
let icpt = ym - slope*xm
let dev = vd - (icpt + slope*x)
let err_pct = 100*vecmax(abs(dev))/0.8
let gain_err_pct = 100*(slope/(rfs[0]*1u) - 1)
let cm_err_mv = 1000*vecmax(abs(vcm - 0.85))
let m6_worst = vecmin(m6_margin)
let m7_worst = vecmin(m7_margin)
let out_max = vecmax(outp)
let out_min = vecmin(outp)
print slope gain_err_pct err_pct cm_err_mv out_min out_max m6_worst m7_worst
.endc
.end
