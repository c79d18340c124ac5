* torus-vga small-signal gain at codes 1, 8 and 63, and at the range edges 7, 31 and 32
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 ac 1

.control
foreach value 1 7 8 31 32 63
  alterparam code = $value
  reset
  op
  let rf = (v(replica_a) - v(replica_b))/0.4u
  set resistance = "$&rf"
  ac lin 1 100 100
  let ratio = abs(v(out_p) - v(out_n))/($resistance*1u)
  echo "ratio_code$value = $&ratio"
end

* I_A is the sum of the DAC's twelve bit switches and I_B the I_B tail's current.
* Their ratio over nominal (1 uA over N x 160 nA) must hold within 0.5 %. The worst
* is kept in a variable, because each op starts a new plot.
set worst = 0
foreach value 1 8 63
  alterparam code = $value
  reset
  op
  let current_b = abs(@m.xdut.xreg.xmib.msky130_fd_pr__pfet_01v8[id])
  let current_a = 0
  foreach side p n
    foreach bit 0 1 2 3 4 5
      let current_a = current_a + abs(@m.xdut.xdac.xmsw{$side}{$bit}.msky130_fd_pr__nfet_01v8[id])
    end
  end
  let ib_over_nominal = current_b/1u
  let ia_over_nominal = current_a/($value*160n)
  let ratio_over_nominal = ib_over_nominal/ia_over_nominal
  echo "code $value: I_B $&ib_over_nominal, I_A $&ia_over_nominal, I_B/I_A $&ratio_over_nominal of nominal"
  let ratio_error = 100*abs(ratio_over_nominal - 1)
  if ratio_error > $worst
    set worst = "$&ratio_error"
  end
end
echo "current_ratio_error_pct = $worst"
.endc
.end
