# Datasheet curve: small-signal gain over I_B/I_A against the gain code, 1 to 63
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set data ""
    set plot {}
    foreach corner $plots::corners {
        set names {ratio_min ratio_max}
        for {set code 1} {$code <= 63} {incr code} {
            lappend names ratio_code$code
        }
        set figures [plots::figures $runs gain_sweep $corner $names]
        set rows {}
        set ratios {}
        for {set code 1} {$code <= 63} {incr code} {
            set ratio [dict get $figures ratio_code$code]
            lappend rows [list $code $ratio]
            lappend ratios $code $ratio
        }
        lassign [plots::farthest $ratios 1.0] worst_code worst
        puts [format "%s: gain over I_B/I_A from %.4f to %.4f, farthest from 1 at code %d (%.4f)" \
            $corner [dict get $figures ratio_min] [dict get $figures ratio_max] \
            $worst_code $worst]

        append data [plots::block $corner $rows]
        lappend plot "\$$corner using 1:2 with linespoints lw 1.5 pt 7 ps 0.4 lc rgb '[plots::colour $corner]' title '$corner' noenhanced"
    }

    # limits of the specification's rows at codes 1, 8 and 63
    lappend plot "0.96 with lines dt 3 lc rgb '#808080' title 'limits at codes 1, 8 and 63'"
    lappend plot "1.04 with lines dt 3 lc rgb '#808080' notitle"

    plots::render $png "$data
set title \"Small-signal gain over I_B/I_A at 100 Hz\\n{/*0.85 $plots::run}\"
set xlabel 'gain code N (I_A = N x 160 nA)'
set ylabel 'gain over I_B/I_A'
set xrange \[0:64\]
set yrange \[*<0.94:1.10<*\]
set xtics 8
set mxtics 2
set grid lc rgb '#dddddd'
set key top right box opaque font ',8'
plot [join $plot {, }]"
}
