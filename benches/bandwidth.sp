* torus-vga bandwidth at code 1 with the receiver model and 2 pF loads
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 ac 1

* The capacitance on each input node, G and H together while the quad is bypassed,
* is read from the node's admittance at 2 MHz, where it is almost all capacitive.
* At code 1 the receiver's AC current is 80 nA out of in_p and into in_n.
.control
ac dec 40 100 10meg
let magnitude = abs(v(out_p) - v(out_n))
let target = magnitude[0]/sqrt(2)
meas ac f3db when magnitude=$&target fall=1
let f3db_khz = f3db/1000
echo "f3db_khz = $&f3db_khz"
let omega = 2*3.14159265358979*real(frequency)
let c_in_p = 1e12*imag(-80n/v(in_p))/omega
let c_in_n = 1e12*imag(80n/v(in_n))/omega
meas ac c_p find c_in_p at=2meg
meas ac c_n find c_in_n at=2meg
let c_node_pf = max(c_p, c_n)
echo "c_node_pf = $&c_node_pf"

* Bode data for the datasheet, real vectors over a real frequency scale
set filetype=ascii
let frequency_hz = real(frequency)
let magnitude_db = db(v(out_p) - v(out_n))
let phase_deg = 180/pi*cph(v(out_p) - v(out_n))
setscale frequency_hz
write bandwidth.raw frequency_hz magnitude_db phase_deg
.endc
.end
