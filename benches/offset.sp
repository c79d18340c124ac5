* torus-vga output offset at code 63, and at code 1 where only input group B0 runs
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=63

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 0

.control
op
let rf = (v(replica_a) - v(replica_b))/0.4u
let offset = 100*(v(out_p) - v(out_n))/(rf*1u)
echo "offset_pct = $&offset"
alterparam code = 1
reset
op
let rf = (v(replica_a) - v(replica_b))/0.4u
let offset = 100*(v(out_p) - v(out_n))/(rf*1u)
echo "offset_code1_pct = $&offset"
.endc
.end
