* ota start-up from a supply ramp, x = 0.5
.include ../../build/kit/tt.spice
.include ../../build/netlist/ota.spice
.include ../../build/netlist/rfb.spice
.temp 27

* supply, bias and signal ramp together over 10 us
.param vsup=1.8 x=0.5 tr=10u
Vdd vdd 0 pwl(0 0 {tr} {vsup})
Vss vss 0 0
Vocm vocm 0 pwl(0 0 {tr} 0.85)
Iibp ota_ibp 0 pwl(0 0 {tr} 1u)
Iibn vdd ota_ibn pwl(0 0 {tr} 1u)
Iinp vdd in_p pwl(0 0 {tr} {0.5u*(1+x)})
Iinn vdd in_n pwl(0 0 {tr} {0.5u*(1-x)})
Cinp in_p 0 0.2p
Cinn in_n 0 0.2p

Xota vdd vss in_p in_n out_p out_n out_p out_n vocm ota_ibp ota_ibn 0 ota
Xrfbp in_p out_n vss rfb
Xrfbn in_n out_p vss rfb
Clp out_p 0 2p
Cln out_n 0 2p

* start from zero everywhere
.ic v(out_p)=0 v(out_n)=0 v(in_p)=0 v(in_n)=0

.control
set num_threads=1
save out_p out_n xota.kick
tran 20n 60u uic
let vd = v(out_p) - v(out_n)
let vcm = (v(out_p) + v(out_n))/2
meas tran vd_end avg vd from=50u to=60u
meas tran vcm_end avg vcm from=50u to=60u
meas tran out_p_end avg v(out_p) from=50u to=60u
meas tran out_n_end avg v(out_n) from=50u to=60u
let vd_99 = 0.99*vd_end
meas tran t_settle when vd=$&vd_99 rise=1
meas tran kick_ramp max v(xota.kick) from=0 to=10u
meas tran kick_end max v(xota.kick) from=15u to=60u
print vd_end vcm_end out_p_end out_n_end t_settle kick_ramp kick_end
.endc
.end
