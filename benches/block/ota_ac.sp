* ota transimpedance response and differential input capacitance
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

* gain cell output pair at x = 0, with a differential ac current
Iinp vsrc in_p dc 0.5u ac 0.5
Iinn vsrc in_n dc 0.5u ac 0.5 180
Cinp in_p 0 0.2p
Cinn in_n 0 0.2p

Xota vdd vss ip inn out_p out_n out_p out_n vocm ota_ibp ota_ibn 0 ota
Vmp in_p ip 0
Vmn in_n inn 0
Xrfbp in_p out_n vss rfb
Xrfbn in_n out_p vss rfb
Clp out_p 0 2p
Cln out_n 0 2p

* res_xhigh_po can lead the solver to a false operating point hundreds of volts off, so the
* amplifier nodes are started near vocm
.nodeset v(in_p)=0.85 v(in_n)=0.85 v(ip)=0.85 v(inn)=0.85 v(out_p)=0.85 v(out_n)=0.85

.control
set num_threads=1
op
let out_cm = (v(out_p) + v(out_n))/2
print out_cm
ac dec 20 100 100meg
let zt = (v(out_p) - v(out_n))
let zt_db = db(zt)
let zt_lf = abs(zt[0])
let zt_3db = db(zt_lf) - 3
meas ac f_3db when zt_db=zt_3db fall=1
let tau_us = 1e6/(2*pi*f_3db)
let zt_peak_db = vecmax(zt_db) - db(zt_lf)
let cin = imag(i(vmp)/v(ip))/(2*pi*frequency)
meas ac cin_pf find cin at=100k
let cin_pf = cin_pf*1e12
print zt_lf f_3db tau_us zt_peak_db cin_pf
.endc
.end
