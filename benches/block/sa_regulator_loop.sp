* sa_regulator loop gain, broken at sa_sense

* Each corner and load is built with circbyline, because the corner header must be
* included by name. Run from benches/block.
.control
set num_threads=1

foreach header tt.spice ss_cold.spice ff_hot.spice
  foreach load sink.sp diodes.sp
    circbyline * sa_regulator loop $header $load
    circbyline .param vsup=1.8 ia=0.16u rep=0 rsw=1e12
    circbyline .temp 27
    circbyline .include ../../build/kit/$header
    circbyline .include sa_regulator_fixture.sp
    circbyline .include sa_regulator_$load
    circbyline Vsb sb 0 {vsup-0.28}
    circbyline Lbreak sa sense 1e6
    circbyline Cbreak sense drive 1
    circbyline Vdrive drive 0 dc 0 ac 1
    circbyline .end

    foreach code 1 8 63
      let current = $code*160n
      alterparam ia = $&current
      if $code >= 8
        alterparam rsw = 1
      end
      if $code >= 32
        alterparam rep = 1
      end
      reset
      ac dec 40 10 100meg

      let loop = -v(sa)/v(sense)
      let mag = abs(loop)
      let phase = 180/pi*cph(loop)
      meas ac crossover when mag=1 fall=1
      meas ac phase_at_crossover find phase at=crossover
      meas ac f180 when phase=-180
      meas ac mag_at_f180 find mag at=f180
      let dc_db = db(mag[0])
      let pm = 180 + phase_at_crossover
      let gm_db = -db(mag_at_f180)
      let fc_khz = crossover/1e3
      echo "loop $header $load code $code loop_dc_db = $&dc_db crossover_khz = $&fc_khz phase_margin_deg = $&pm gain_margin_db = $&gm_db"
      destroy all
    end
    remcirc
  end
end
quit
.endc
.end
