* torus-vga small-signal gain over I_B/I_A at every code from 1 to 63
.include spice/torus_vga.spice
.include benches/fixture.spice
.include benches/code.spice
.include benches/channel.spice
.include benches/core_start.spice
.param code=1

vsupply vdd_src 0 {vdd}
vxi xi_ctl 0 dc 0 ac 1

* The code and the figures carried between codes are string variables, because a
* vector made before an analysis is not reached from the plots that later analyses
* make. A step from N to N + 1 over its nominal is (N + 1) r(N)/r(N+1) - N, where
* r is the gain over I_B/I_A, so 1 is a step of exactly (N + 1)/N.
.control
set code_value = 1
set ratio_low = 1e9
set ratio_high = 0
set ratio_worst = 1
set worst_code = 0
set step_low = 1e9
set step_high = -1e9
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
  if abs(ratio - 1) > abs($ratio_worst - 1)
    set ratio_worst = "$&ratio"
    set worst_code = $code_value
  end
  if $code_value > 1
    let step = $code_value*$previous/ratio - ($code_value - 1)
    echo "step_code$code_value = $&step"
    if step < $step_low
      set step_low = "$&step"
    end
    if step > $step_high
      set step_high = "$&step"
    end
  end
  set previous = "$&ratio"
  let next = $code_value + 1
  set code_value = "$&next"
end
echo "ratio_min = $ratio_low"
echo "ratio_max = $ratio_high"
echo "ratio_worst = $ratio_worst"
echo "worst_code = $worst_code"
echo "step_min = $step_low"
echo "step_max = $step_high"
.endc
.end
