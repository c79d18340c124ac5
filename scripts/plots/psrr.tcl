# Datasheet curve: gain from vdd to the differential and common-mode outputs at tt, codes 1 and 63
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set colours {1 "#1f4e9c" 63 "#c0392b"}
    set data ""
    set plot {}
    foreach code {1 63} {
        set raw [plots::raw $runs psrr tt psrr_code$code.raw]
        set rows {}
        foreach frequency [measure::vector $raw frequency_hz] differential [measure::vector $raw diff_db] \
            common [measure::vector $raw cm_db] {
            lappend rows [list $frequency $differential $common]
        }
        set names {}
        foreach path {diff cm} {
            foreach point {1k 100k} {
                lappend names psr_${path}_${point}_code${code}_db
            }
        }
        set figures [plots::figures $runs psrr tt $names]
        puts [format "tt, code %d: differential %.1f dB at 1 kHz and %.1f dB at 100 kHz, common mode %.1f and %.1f dB" \
            $code [dict get $figures psr_diff_1k_code${code}_db] [dict get $figures psr_diff_100k_code${code}_db] \
            [dict get $figures psr_cm_1k_code${code}_db] [dict get $figures psr_cm_100k_code${code}_db]]

        append data [plots::block code$code $rows]
        set colour [dict get $colours $code]
        lappend plot "\$code$code using 1:2 with lines lw 1.5 lc rgb '$colour' title 'code $code, V(out_p) - V(out_n)' noenhanced"
        lappend plot "\$code$code using 1:3 with lines lw 1.5 dt 2 lc rgb '$colour' title 'code $code, (V(out_p) + V(out_n))/2' noenhanced"
    }

    plots::render $png "$data
set title \"Gain from vdd to the outputs at tt, x_i = 0, 1 Ohm package resistance\\n{/*0.85 $plots::run}\"
set logscale x
set format x '10^{%L}'
set xrange \[10:1e6\]
set yrange \[-140:0\]
set ytics 20
set grid lc rgb '#dddddd'
set xlabel 'frequency (Hz)'
set ylabel 'gain from vdd (dB)'
set key bottom right box opaque font ',8'
plot [join $plot {, }]"
}
