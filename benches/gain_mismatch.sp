* torus-vga current gain over I_B/I_A under mismatch, at codes 1, 8 and 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 0

* The gain is read from the currents in the channel's own feedback resistors, so the
* resistors' own mismatch and the bench's replica stay out of it. The OTA holds i_p and
* i_n still, so those currents are the gain core's output currents. A step of x_i from
* -0.1 to +0.1 moves their difference by 0.2 x_o I_B, with I_B nominally 1 uA. Each
* level is an operating point of its own, because a DC sweep's second point can leave
* the first point's solution for a false one of the bias block's res_xhigh_po.
.control
foreach value 1 8 63 31 32 47 48
  alterparam code = $value
  reset
  alter vxi dc = -0.1
  op
  let low = @r.xdut.xrfbn.xr1.rend1[i] - @r.xdut.xrfbp.xr1.rend1[i]
  set output_low = "$&low"
  alter vxi dc = 0.1
  op
  let high = @r.xdut.xrfbn.xr1.rend1[i] - @r.xdut.xrfbp.xr1.rend1[i]
  let ratio = (high - $output_low)/(0.2*1u)
  let error = 100*(ratio - 1)
  set ratio_code$value = "$&ratio"
  if $value < 31 or $value = 63
    echo "gain_error_pct_code$value = $&error"
  end
end

* steps from N to N + 1 over their nominal, as the gain sweep reads them
let step = 32*$ratio_code31/$ratio_code32 - 31
echo "step_31_32 = $&step"
let step = 48*$ratio_code47/$ratio_code48 - 47
echo "step_47_48 = $&step"
.endc
.end
