* sa_regulator DC accuracy of sa and of I_B against sb, saturation margins and supply

* sb is held at sa + offset, the range the gain core gives it with margin. The bias
* currents are ideal, so I_B over the cell_ibp current is I(sb) over 1 uA.
.control
set num_threads=1

foreach header tt.spice ss_cold.spice ff_hot.spice
  circbyline * sa_regulator dc $header
  circbyline .param vsup=1.8 ia=0.16u rep=0 offset=0
  circbyline .temp 27
  circbyline .include ../../build/kit/$header
  circbyline .include sa_regulator_fixture.sp
  circbyline .include sa_regulator_sink.sp
  circbyline Vsense sa sense 0
  circbyline Esb sb sb_offset sa 0 1
  circbyline Vsb sb_offset 0 {offset}
  circbyline .end

  foreach code 1 8 63
    let current = $code*160n
    alterparam ia = $&current
    let load = current
    if $code >= 32
      alterparam rep = 1
      let load = 1.125*current
    end
    let ib_low = 1
    let ib_high = -1
    let worst = 1
    set worst_device = none

    * made here so that they outlive the plot of each op
    let sa_error_mv = 0
    let ib_error_at_sa = 0
    let supply_ua = 0
    let own_ua = 0
    let bd_offset_mv = 0
    let pin_ibp = 0
    let pin_ibn = 0
    foreach offset -0.05 -0.025 0 0.025 0.05
      alterparam offset = $offset
      reset
      op

      let ib_error = 100*(i(vsb)/1u - 1)
      if ib_error < ib_low
        let ib_low = ib_error
      end
      if ib_error > ib_high
        let ib_high = ib_error
      end
      if $offset = 0
        let sa_error_mv = 1000*(v(sa) - v(sa_ref))
        let ib_error_at_sa = ib_error
        let supply_ua = -1e6*i(vdd)
        let own_ua = 1e6*(-i(vdd) - load - i(vsb) - 1u)
        let bd_offset_mv = 1000*(v(xreg.bd) - v(sa))
        let pin_ibp = v(cell_ibp)
        let pin_ibn = v(cell_ibn)
      end

      * saturation margins. The vector units Mbn and Mbleed have the gate, source and size
      * of Mks, so their V_dsat is read on Mks.
      foreach device xmpass xmls xmlr xmcd xmcas xmbp xmib
        let margin = abs(@m.xreg.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xreg.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
        if margin < worst
          let worst = margin
          set worst_device = $device
        end
      end
      foreach device xmfs xmfr xmes xmer xmtail xmks xmkr
        let margin = @m.xreg.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.xreg.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
        if margin < worst
          let worst = margin
          set worst_device = $device
        end
      end
      let unit_vdsat = @m.xreg.xmks.msky130_fd_pr__nfet_01v8[vdsat]
      let margin = v(cell_ibn) - unit_vdsat
      if margin < worst
        let worst = margin
        set worst_device = xmbn
      end
      let margin = v(xreg.cg) - unit_vdsat
      if margin < worst
        let worst = margin
        set worst_device = xmbleed
      end
    end
    let worst_mv = 1000*worst
    echo "dc $header code $code sa_error_mv = $&sa_error_mv ib_error_pct = $&ib_error_at_sa ib_low_pct = $&ib_low ib_high_pct = $&ib_high bd_offset_mv = $&bd_offset_mv"
    echo "dc $header code $code supply_ua = $&supply_ua own_ua = $&own_ua cell_ibp_v = $&pin_ibp cell_ibn_v = $&pin_ibn min_margin_mv = $&worst_mv at $worst_device"
  end
  remcirc
end
quit
.endc
.end
