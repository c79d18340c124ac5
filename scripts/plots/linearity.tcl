# Datasheet curve: x_o - x_i against x_i at code 63, with the quad and with it shorted
source [file join [file dirname [file normalize [info script]]] common.tcl]

plots::main {
    set data ""
    set plot {}
    set index 0
    foreach corner $plots::corners {
        set curves [list \
            quad [plots::raw $runs linearity $corner linearity.raw] \
            shorted [plots::raw $runs quad $corner shorted.raw]]
        foreach {variant raw} $curves {
            set inputs [measure::vector $raw xi]
            set outputs [measure::vector $raw xo]
            set peak [measure::peak_error $inputs $outputs]
            puts [format "%s %s: peak |x_o - x_i| = %.3f %% FS" $corner $variant $peak]

            set rows {}
            foreach input $inputs output $outputs {
                lappend rows [list $input [expr {100.0 * ($output - $input)}]]
            }
            set name curve$index
            append data [plots::block $name $rows]
            set dash [expr {$variant eq "quad" ? 1 : 2}]
            set label [expr {$variant eq "quad" ? "$corner, with quad" : "$corner, quad shorted"}]
            lappend plot "\$$name using 1:2 with lines lw 1.5 dt $dash lc rgb '[plots::colour $corner]' title '$label' noenhanced"
            incr index
        }
    }

    plots::render $png "$data
set title \"x_o - x_i at code 63\\n{/*0.85 $plots::run}\"
set xlabel 'x_i (full scale = 1)'
set ylabel 'x_o - x_i (% of full scale)'
set xrange \[-0.8:0.8\]
set grid lc rgb '#dddddd'
set key bottom right box opaque font ',8'
plot [join $plot {, }]"
}
