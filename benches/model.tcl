#!/usr/bin/env tclsh
# Model bench: fit torus_vga_model to the channel's transistor runs and compare at code 63

set root [pwd]
source [file join $root measure measure.tcl]
source [file join $root measure fit.tcl]

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
foreach tool {ngspice iverilog vvp verilator} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not installed"
    }
}
set work $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# transistor runs
#
# Offset, output common mode and gain at both ends of each code range (1 to 47
# on the binary groups, 48 to 63 on group Q with the quad), the bandwidth at
# code 1 and the linearity triangle at code 63, all on the netlists that signoff
# gives. Each range end names the parameters that the model takes there.
set range_ends {
    1 {GAIN_CODE1 OFFSET_BINARY}
    47 {GAIN_CODE47 OFFSET_BINARY}
    48 {GAIN_CODE48 OFFSET_QUAD}
    63 {GAIN_CODE63 OFFSET_QUAD}
}
set codes [dict keys $range_ends]
set deck [list "* torus-vga model fit runs"]
foreach path [list $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) [file join $root spice torus_vga.spice]] {
    lappend deck ".include $path"
}
foreach part {fixture code channel} {
    lappend deck ".include [file join $root benches $part.spice]"
}
lappend deck {.param code=1} {vsupply vdd_src 0 {vdd}} \
    {vxi xi_ctl 0 dc 0 ac 1 pwl(0 0 2m 0.8 6m -0.8 8m 0)} .control {set filetype=ascii}
foreach code $codes {
    lappend deck "alterparam code = $code" reset op \
        {let rf = (v(replica_a) - v(replica_b))/0.4u} \
        {set resistance = "$&rf"} \
        {let offset = (v(out_p) - v(out_n))/(rf*1u)} \
        {let middle = (v(out_p) + v(out_n))/2} \
        "echo \"resistance_code$code = \$&rf\"" \
        "echo \"offset_code$code = \$&offset\"" \
        "echo \"common_mode_code$code = \$&middle\"" \
        {ac lin 1 100 100} \
        {let ratio = abs(v(out_p) - v(out_n))/($resistance*1u)} \
        "echo \"ratio_code$code = \$&ratio\""
}
lappend deck {alterparam code = 1} reset {ac dec 40 100 10meg} \
    {let magnitude = abs(v(out_p) - v(out_n))} \
    {let target = magnitude[0]/sqrt(2)} \
    {meas ac f3db when magnitude=$&target fall=1} \
    {echo "f3db_hz = $&f3db"}
lappend deck {alterparam code = 63} reset {save v(xi_ctl) v(out_p) v(out_n) v(replica_a) v(replica_b)} \
    {tran 10u 8m 0 10u} \
    {let rf = (v(replica_a) - v(replica_b))/0.4u} \
    {let xi = v(xi_ctl)} \
    {let xo = (v(out_p) - v(out_n))/(rf*1u)} \
    {write linearity.raw xi xo} .endc .end
write_file [file join $work model.sp] "[join $deck \n]\n"

# one thread, the decks' compatibility mode, and the project's root on the search
# path for the top level's own include
cd $work
write_file .spiceinit "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( \$sourcepath '$root' )\n"
file delete -force linearity.raw
if {[catch {exec ngspice -b model.sp 2>model.err} output]} {
    fail "ngspice failed: [string range $output end-2000 end]"
}
write_file model.log $output
foreach line [split "[read_file model.err]\n$output" \n] {
    if {[regexp -nocase {error|singular|no such vector|failed} $line]} {
        fail "ngspice: $line"
    }
}

set names {f3db_hz}
foreach code $codes {
    lappend names resistance_code$code offset_code$code common_mode_code$code ratio_code$code
}
if {[catch {fit::figures $output $names} figures]} {
    fail $figures
}
if {[catch {fit::curve linearity.raw} curve]} {
    fail $curve
}
lassign $curve inputs outputs

# fit
set parameters [dict create \
    RESISTANCE [dict get $figures resistance_code63] \
    COMMON_MODE [dict get $figures common_mode_code63] \
    GAIN_CODE1 [dict get $figures ratio_code1] \
    GAIN_CODE47 [dict get $figures ratio_code47] \
    GAIN_CODE48 [dict get $figures ratio_code48] \
    GAIN_CODE63 [dict get $figures ratio_code63] \
    OFFSET_BINARY [dict get $figures offset_code1] \
    OFFSET_QUAD [dict get $figures offset_code63] \
    POLE_HZ [dict get $figures f3db_hz]]
set residual [fit::residual $inputs $outputs [dict get $parameters GAIN_CODE63] [dict get $parameters OFFSET_QUAD]]
if {[catch {fit::series $inputs $residual} series]} {
    fail $series
}
dict set parameters ERROR_SQUARE [dict get $series square]
dict set parameters ERROR_CUBE [dict get $series cube]
file mkdir fitted
write_file [file join fitted torus_vga_parameters.svh] [fit::header $parameters $corner benches/model.tcl]
dict for {name value} $parameters {
    puts [format "%-13s %.6g" $name $value]
}

# model runs
#
# The same triangle in Icarus and in Verilator, code 0 against code 1, and x_i =
# +-0.5 at both ends of each code range. The output is read back through R_f of
# the parameter file, as the deck reads it.
proc model_curve {simulator folder} {
    global root range_ends
    set sources [list [file join $root model torus_vga_model.sv] [file join $root benches model sweep_tb.sv]]
    switch -- $simulator {
        icarus {
            exec iverilog -g2012 -Wall -I $folder -o sweep.vvp {*}$sources 2>@1
            set text [exec vvp -n sweep.vvp]
        }
        verilator {
            file delete -force verilated
            exec verilator --binary --timing -Wall -j 1 -I$folder --Mdir verilated \
                --top-module sweep_tb -o sweep {*}$sources >verilator.log 2>@1
            set text [exec [file join verilated sweep]]
        }
    }
    set parameters [dict create]
    foreach line [split [read_file [file join $folder torus_vga_parameters.svh]] \n] {
        if {[regexp {^localparam real (\w+) = (\S+);$} $line -> name value]} {
            dict set parameters $name $value
        }
    }
    set resistance [expr {[dict exists $parameters RESISTANCE] ? [dict get $parameters RESISTANCE] : ""}]
    if {![string is double -strict $resistance] || !($resistance > 0)} {
        error "no resistance in $folder"
    }

    set inputs {}
    set outputs {}
    set levels [dict create]
    set ends [dict create]
    foreach line [split $text \n] {
        if {[regexp {^sample (\S+) (\S+) (\S+) (\S+)$} $line -> time input plus minus]} {
            lappend inputs [expr {double($input)}]
            lappend outputs [expr {($plus - $minus) / ($resistance * 1e-6)}]
        } elseif {[regexp {^code (\d+) (\S+) (\S+)$} $line -> code plus minus]} {
            dict set levels $code [list $plus $minus]
        } elseif {[regexp {^end (\d+) (\S+) (\S+) (\S+)$} $line -> code input plus minus]} {
            dict lappend ends $code [list $input [expr {($plus - $minus) / ($resistance * 1e-6)}]]
        }
    }
    if {[llength $inputs] != 801 || [dict size $levels] != 2 || [dict size $ends] != 4} {
        error "$simulator printed [llength $inputs] samples, [dict size $levels] code levels\
            and [dict size $ends] range ends"
    }

    # At the ends of a range the model must give its own measured gain and the
    # range's offset, which fails a model that puts a code in the wrong range.
    foreach {code names} $range_ends {
        lassign $names gain offset
        if {![dict exists $ends $code] || [llength [dict get $ends $code]] != 2} {
            error "$simulator printed no x_i = +-0.5 at code $code"
        }
        foreach point [dict get $ends $code] {
            lassign $point input output
            set expected [fit::evaluate [dict get $parameters $gain] [dict get $parameters $offset] \
                [dict get $parameters ERROR_SQUARE] [dict get $parameters ERROR_CUBE] $input]
            if {abs($output - $expected) > 1e-6} {
                error "$simulator gives x_o = $output at code $code and x_i = $input, not $expected"
            }
        }
    }
    return [list $inputs $outputs $levels]
}

set transistors [measure::peak_error $inputs $outputs]
set peaks [dict create]
foreach simulator {icarus verilator} {
    if {[catch {model_curve $simulator [file join $work fitted]} result]} {
        fail "$simulator: $result"
    }
    lassign $result model_inputs model_outputs levels
    foreach plus_minus [dict get $levels 0] reference [dict get $levels 1] {
        if {abs($plus_minus - $reference) > 1e-9} {
            fail "$simulator: code 0 gives [dict get $levels 0], code 1 gives [dict get $levels 1]"
        }
    }
    dict set peaks $simulator [measure::peak_error $model_inputs $model_outputs]
    write_file $simulator.curve [join [lmap x $model_inputs y $model_outputs {list $x $y}] \n]
}
if {abs([dict get $peaks icarus] - [dict get $peaks verilator]) > 1e-4} {
    fail "Icarus and Verilator differ: $peaks"
}
set delta [fit::agreement [dict get $peaks icarus] $transistors]
puts [format "transistor_peak_error_pct = %.4f" $transistors]
puts [format "model_peak_error_pct = %.4f" [dict get $peaks icarus]]
puts [format "delta_pp = %.4f" $delta]

# the committed parameter file is the fit at tt, so it must agree here too
if {$corner eq "tt"} {
    if {[catch {model_curve icarus [file join $root model tt]} result]} {
        fail "committed parameters: $result"
    }
    lassign $result model_inputs model_outputs
    set committed [measure::peak_error $model_inputs $model_outputs]
    puts [format "committed_delta_pp = %.4f" [fit::agreement $committed $transistors]]
}
