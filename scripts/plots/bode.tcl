# Datasheet curve: Bode plot of V(out_p) - V(out_n) per unit x_i at code 1
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set data ""
    set magnitude {}
    set phase {}
    foreach corner $plots::corners {
        set raw [plots::raw $runs bandwidth $corner bandwidth.raw]
        set rows {}
        foreach frequency [measure::vector $raw frequency_hz] gain [measure::vector $raw magnitude_db] \
            angle [measure::vector $raw phase_deg] {
            lappend rows [list $frequency $gain $angle]
        }
        set f3db [dict get [plots::figures $runs bandwidth $corner f3db_khz] f3db_khz]
        puts [format "%s: f3db = %.1f kHz" $corner $f3db]

        append data [plots::block $corner $rows]
        set style "with lines lw 1.5 lc rgb '[plots::colour $corner]'"
        lappend magnitude "\$$corner using 1:2 $style title '[format {%s, f_{-3dB} = %.1f kHz} [plots::text $corner] $f3db]'"
        lappend phase "\$$corner using 1:3 $style notitle"
    }

    plots::render $png "$data
set multiplot title \"V(out_p) - V(out_n) per unit x_i at code 1, 2 pF loads\\n{/*0.85 $plots::run}\"
set logscale x
set format x '10^{%L}'
set xrange \[100:1e7\]
set grid lc rgb '#dddddd'
set lmargin 10
set rmargin 3
set size 1, 0.47
set origin 0, 0.44
set format x ''
set ylabel 'magnitude (dB re 1 V)'
set key bottom left box opaque font ',8'
plot [join $magnitude {, }]
set origin 0, 0.0
set size 1, 0.47
set format x '10^{%L}'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
unset key
set ytics 90
plot [join $phase {, }]
unset multiplot"
}
