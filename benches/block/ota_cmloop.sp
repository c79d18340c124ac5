* ota common-mode loop gain, probed at cm_p and cm_n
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

* gain cell output pair at x = 0
Binp vsrc in_p I = 0.5u
Binn vsrc in_n I = 0.5u
Cinp in_p 0 0.2p
Cinn in_n 0 0.2p

Xota vdd vss in_p in_n out_p out_n fp fn vocm ota_ibp ota_ibn 0 ota
Xrfbp in_p out_n vss rfb
Xrfbn in_n out_p vss rfb
Clp out_p 0 2p
Cln out_n 0 2p

* Middlebrook double injection, common mode: return side out, forward side cm
Vrp jp out_p 0
Vzp yp jp dc 0 ac 0.5
Vfp yp fp 0
Izp 0 jp dc 0 ac 0
Vrn jn out_n 0
Vzn yn jn dc 0 ac 0.5
Vfn yn fn 0
Izn 0 jn dc 0 ac 0

* res_xhigh_po can lead the solver to a false operating point hundreds of volts off, so the
* amplifier nodes are started near vocm
.nodeset v(in_p)=0.85 v(in_n)=0.85 v(out_p)=0.85 v(out_n)=0.85 v(fp)=0.85 v(fn)=0.85

.control
set num_threads=1
op
let out_cm = (v(out_p) + v(out_n))/2
print out_cm
ac dec 20 10 100meg
let tv = -(v(out_p) + v(out_n))/(v(yp) + v(yn))
alter vzp acmag=0
alter vzn acmag=0
alter izp acmag=0.5
alter izn acmag=0.5
ac dec 20 10 100meg
let ti = (i(vrp) + i(vrn))/(i(vfp) + i(vfn))
let tvv = ac1.tv
let t = (tvv*ti - 1)/(tvv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac f_cross when tdb=0
meas ac ph_cross find tph at=f_cross
meas ac f_180 when tph=-180
meas ac gm_db find tdb at=f_180
let pm = 180 + ph_cross
let dc_gain_db = tdb[0]
print dc_gain_db f_cross pm gm_db
.endc
.end
