* torus-vga whole channel: 0.8 full-scale 200 Hz sine at code 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=63

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 sin(0 0.8 200)

.control
set filetype=ascii
save v(xi_ctl) v(out_p) v(out_n) v(replica_a) v(replica_b)
tran 5u 10m 0 5u
let rf = (v(replica_a) - v(replica_b))/0.4u
let xi = v(xi_ctl)
let xo = (v(out_p) - v(out_n))/(rf*1u)
write function.raw xi xo
.endc
.end
