* torus-vga supply current at code 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=63

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 0

.control
tran 0.1u 20u
meas tran supply avg i(vsupply) from=10u to=20u
let idd_ua = -supply*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
