# Datasheet curve: both outputs waking from power-down at codes 1 and 63, x_i = 0.5
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set data ""
    set panels {}
    foreach code {1 63} {
        set lines {}
        foreach corner $plots::corners {
            set raw [plots::raw $runs powerdown $corner wakeup_code$code.raw]
            set rows {}
            foreach time [measure::vector $raw time_us] high [measure::vector $raw out_p_v] \
                low [measure::vector $raw out_n_v] {
                if {$time >= -10 && $time <= 60} {
                    lappend rows [list $time $high $low]
                }
            }
            if {[llength $rows] == 0} {
                error "no samples of wakeup_code$code.raw at $corner between -10 and 60 us"
            }
            set name ${corner}_$code
            append data [plots::block $name $rows]
            set style "with lines lw 1.5 lc rgb '[plots::colour $corner]'"
            lappend lines "\$$name using 1:2 $style title '[plots::text $corner]'" \
                "\$$name using 1:3 $style dt 2 notitle"
        }
        lappend panels $code [join $lines {, }]
    }
    set wakeup [dict get [plots::figures $runs powerdown tt wakeup_us] wakeup_us]
    puts [format "tt: wakeup = %.1f us" $wakeup]

    plots::render $png "$data
set multiplot title \"out\\\\_p (solid) and out\\\\_n (dashed) after pd falls at 0, x_i = 0.5\\n{/*0.85 $plots::run}\"
set grid lc rgb '#dddddd'
set xrange \[-10:60\]
set yrange \[-0.05:2.0\]
set lmargin 10
set rmargin 3
set ylabel 'V'
set key top right box opaque font ',8'
set size 1, 0.46
set origin 0, 0.46
set format x ''
set label 1 'code 1' at graph 0.02, graph 0.9
plot [dict get $panels 1]
unset key
set origin 0, 0.0
set size 1, 0.48
set format x '%g'
set xlabel 'time from pd falling (us)'
set label 1 'code 63' at graph 0.02, graph 0.9
plot [dict get $panels 63]
unset multiplot"
}
