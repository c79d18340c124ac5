* torus-vga linearity at code 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=63

vsupply vdd_src 0 {vdd}

* a slow triangle of x_i, up and down, in place of a DC sweep, which needs gmin
* stepping at every point under ngspice's HSPICE-compatible mode and takes minutes
vxi xi_ctl 0 dc 0 pwl(0 0 2m 0.8 6m -0.8 8m 0)

.control
set filetype=ascii
save v(xi_ctl) v(out_p) v(out_n) v(replica_a) v(replica_b)
tran 10u 8m 0 10u
let rf = (v(replica_a) - v(replica_b))/0.4u
let xi = v(xi_ctl)
let xo = (v(out_p) - v(out_n))/(rf*1u)
write linearity.raw xi xo
.endc
.end
