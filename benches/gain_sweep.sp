* torus-vga small-signal gain over I_B/I_A at every code from 1 to 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 ac 1

* The code is a string variable, because a vector made before an analysis is
* not reached from the plots that later analyses make.
.control
set code_value = 1
set ratio_low = 1e9
set ratio_high = 0
repeat 63
  alterparam code = $code_value
  reset
  op
  let rf = (v(replica_a) - v(replica_b))/0.4u
  set resistance = "$&rf"
  ac lin 1 100 100
  let ratio = abs(v(out_p) - v(out_n))/($resistance*1u)
  echo "ratio_code$code_value = $&ratio"
  if ratio < $ratio_low
    set ratio_low = "$&ratio"
  end
  if ratio > $ratio_high
    set ratio_high = "$&ratio"
  end
  let next = $code_value + 1
  set code_value = "$&next"
end
echo "ratio_min = $ratio_low"
echo "ratio_max = $ratio_high"
.endc
.end
