* torus-vga linearity at code 63 with and without the correction quad
.include spice/torus_vga.spice
.include build/netlist/torus_vga_shorted.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=63

* the channel and a copy whose gain cell has the quad shorted, on one fixture
xshorted vdd 0 iref_s pd s_in_p s_in_n d0 d1 d2 d3 d4 d5 s_out_p s_out_n torus_vga_shorted

vsupply vdd_src 0 {vdd}

* a slow triangle of x_i, up and down, in place of a DC sweep, which needs gmin
* stepping at every point under ngspice's HSPICE-compatible mode and takes minutes
vxi xi_ctl 0 dc 0 pwl(0 0 2m 0.8 6m -0.8 8m 0)

* second reference and receiver for the copy
biref_s 0 iref_s i=1u*min(1, max(0, v(vdd_src)/{0.9*vdd}))
rref_s iref_s 0 100meg
cref_s iref_s 0 1p
brx_sp s_in_p 0 i={ia/2}*v(xi_ctl)
brx_sn s_in_n 0 i={-ia/2}*v(xi_ctl)
rrx_sp s_in_p 0 1g
rrx_sn s_in_n 0 1g
crx_sp s_in_p 0 1p
crx_sn s_in_n 0 1p
cload_sp s_out_p 0 2p
cload_sn s_out_n 0 2p

* the copy's gain core starts at code 63's levels, as the channel's does
.nodeset v(s_in_p)={level_g} v(s_in_n)={level_g}
+ v(xshorted.xcore.qgate_p)={level_g} v(xshorted.xcore.qgate_n)={level_g}
+ v(xshorted.xcore.ogate_p)={level_g} v(xshorted.xcore.ogate_n)={level_g}
+ v(xshorted.xcore.zgate_p)={vdd-0.33} v(xshorted.xcore.zgate_n)={vdd-0.33}

.control
set filetype=ascii
save v(xi_ctl) v(out_p) v(out_n) v(replica_a) v(replica_b) v(s_out_p) v(s_out_n)
tran 10u 8m 0 10u
let rf = (v(replica_a) - v(replica_b))/0.4u
let xi = v(xi_ctl)
let xo = (v(out_p) - v(out_n))/(rf*1u)
write quad.raw xi xo
let xo = (v(s_out_p) - v(s_out_n))/(rf*1u)
write shorted.raw xi xo
.endc
.end
