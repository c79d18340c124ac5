# Datasheet curve: input-referred noise density at codes 1 and 63
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set data ""
    set plot {}
    foreach corner $plots::corners {
        set figures [plots::figures $runs noise $corner {noise_code1_pa noise_code63_pa}]
        foreach code {1 63} dash {1 2} {
            set raw [plots::raw $runs noise $corner noise_code$code.raw]
            set rows {}
            foreach frequency [measure::vector $raw frequency] density [measure::vector $raw density_pa] {
                lappend rows [list $frequency $density]
            }
            set total [dict get $figures noise_code${code}_pa]
            puts [format "%s: code %d, %.1f pA rms from 100 Hz to 50 kHz" $corner $code $total]

            set name ${corner}_code$code
            append data [plots::block $name $rows]
            lappend plot "\$$name using 1:2 with lines lw 1.5 dt $dash lc rgb '[plots::colour $corner]' title '[format {%s, code %d, %.0f pA rms} $corner $code $total]' noenhanced"
        }
    }

    plots::render $png "$data
set title \"Input-referred noise, differential current (x_i = 1 is I_A)\\n{/*0.85 $plots::run}\"
set xlabel 'frequency (Hz)'
set ylabel 'density (pA/sqrt(Hz))'
set logscale xy
set format x '10^{%L}'
set xrange \[100:50e3\]
set grid xtics ytics mxtics mytics lc rgb '#dddddd'
set key top right box opaque font ',8'
plot [join $plot {, }]"
}
