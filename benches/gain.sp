* torus-vga small-signal gain at codes 1, 8 and 63, and at the group edges 15, 16, 31, 32, 47 and 48
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 ac 1

.control
foreach value 1 8 15 16 31 32 47 48 63
  alterparam code = $value
  reset
  op
  let rf = (v(replica_a) - v(replica_b))/0.4u
  set resistance = "$&rf"
  ac lin 1 100 100
  let ratio = abs(v(out_p) - v(out_n))/($resistance*1u)
  echo "ratio_code$value = $&ratio"
end

.endc
.end
