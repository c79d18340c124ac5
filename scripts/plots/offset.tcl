# Datasheet curve: histogram of the output offset at code 63 over 30 mismatch samples at tt
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set samples 30
    set offsets {}
    for {set sample 1} {$sample <= $samples} {incr sample} {
        set figures [plots::figures $runs offset tt_sample_$sample offset_pct]
        lappend offsets [dict get $figures offset_pct]
    }

    # sample standard deviation, as the sign-off row takes it
    set mean [expr {[tcl::mathop::+ {*}$offsets] / $samples}]
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + ($offset - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($samples - 1))}]
    puts [format "tt, %d samples: mean = %.3f %% FS, sigma = %.3f %% FS, from %.3f to %.3f %% FS" \
        $samples $mean $sigma [tcl::mathfunc::min {*}$offsets] [tcl::mathfunc::max {*}$offsets]]

    set rows {}
    foreach offset $offsets {
        lappend rows [list $offset]
    }
    set label [format {tt, %d samples, mean %.2f %%, sigma %.2f %%} $samples $mean $sigma]
    plots::render $png "[plots::block offsets $rows]
set title \"Output offset at code 63, fixed-seed mismatch\\n{/*0.85 $plots::run}\"
set xlabel 'V(out_p) - V(out_n) at x_i = 0 (% of full scale)'
set ylabel 'samples'
width = 0.25
bin(x) = width * floor(x / width) + width / 2
set xrange \[*<-2.5:2.5<*\]
set yrange \[0:*\]
set offsets 0, 0, 2, 0
set ytics 1
set boxwidth width * 0.9
set style fill solid 0.6 border lc rgb '#1f4e9c'
set grid ytics lc rgb '#dddddd'
set key top left box opaque font ',8'
plot \$offsets using (bin(\$1)):(1) smooth frequency with boxes lc rgb '#1f4e9c' title '$label' noenhanced"
}
