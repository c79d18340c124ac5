#!/usr/bin/env tclsh
# Logic bench of gain_code: Verilator lint, the testbenches around the channel model and the Icarus reset test

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Runs a tool with its output in a log. A non-zero exit fails the bench unless
# the caller takes the status itself.
proc run_logged {log may_fail args} {
    set status [catch {exec {*}$args >& $log} message options]
    if {$status != 0} {
        set code [lindex [dict get $options -errorcode] 0]
        if {!$may_fail || $code ne "CHILDSTATUS"} {
            fail "[lindex $args 0] failed, see $log"
        }
    }
    return [read_text $log]
}

# the one figure line that a testbench prints
proc figure {text name log} {
    set values [regexp -all -inline -line "^$name = (\\d+)\$" $text]
    if {[llength $values] != 2} {
        fail "no single '$name' line in $log"
    }
    return [lindex $values 1]
}

if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
    fail "SIGNOFF_DIR is not set"
}
set run_dir [file normalize $::env(SIGNOFF_DIR)]
set root [pwd]

foreach tool {verilator iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
set rtl [file join $root rtl gain_code.sv]
set model [file join $root model torus_vga_model.sv]
set parameters [file join $root model tt]
set testbench [file join $root benches logic gain_code_tb.sv]
set reset_testbench [file join $root benches logic gain_code_reset_tb.sv]
set powerdown_testbench [file join $root benches logic powerdown_tb.sv]
foreach path [list $rtl $model [file join $parameters torus_vga_parameters.svh] $testbench $reset_testbench \
        $powerdown_testbench] {
    if {![file exists $path]} {
        fail "missing $path"
    }
}
file mkdir $run_dir
cd $run_dir

# lint
# Verilator exits non-zero on any warning under -Wall, so its status is read
# from the text: warnings are failures, any other error voids the bench.
set log [file join $run_dir lint.log]
set text [run_logged $log 1 verilator --lint-only -Wall $rtl]
set warnings [regexp -all -inline -line {^%Warning.*$} $text]
foreach line [regexp -all -inline -line {^%Error.*$} $text] {
    if {![regexp {^%Error: Exiting due to \d+ warning} $line]} {
        fail "verilator: $line"
    }
}
foreach line $warnings {
    puts "lint: $line"
}
set lint_failures [llength $warnings]

# Builds a testbench in Icarus and runs it, prints its lines that match the pattern,
# and returns the figure it prints
proc icarus {name arguments figure_name pattern} {
    global run_dir
    set log [file join $run_dir $name.log]
    run_logged [file join $run_dir ${name}_build.log] 0 iverilog -g2012 -Wall -o $name.vvp {*}$arguments
    set text [run_logged $log 0 vvp -n $name.vvp]
    foreach line [regexp -all -inline -line $pattern $text] {
        puts $line
    }
    return [figure $text $figure_name $log]
}

# testbench around the channel model
set bench_failures [icarus gain_code_tb [list -I $parameters $rtl $model $testbench] failures {^(?:FAIL|step) .*$}]

# power-down and wake-up of the channel model, in Icarus and in Verilator
# The chip's simulations run the model in both. The testbench's computed delays
# are never zero, which Verilator cannot see, hence --no-sched-zero-delay.
set powerdown_failures [icarus powerdown_tb [list -I $parameters $rtl $model $powerdown_testbench] failures \
    {^(?:FAIL|powerdown) .*$}]

set log [file join $run_dir powerdown_tb_verilator.log]
file delete -force powerdown_verilated
run_logged [file join $run_dir powerdown_tb_verilator_build.log] 0 \
    verilator --binary --timing --no-sched-zero-delay -Wall -j 1 -I$parameters --Mdir powerdown_verilated \
    --top-module powerdown_tb -o powerdown_tb $rtl $model $powerdown_testbench
set text [run_logged $log 0 [file join $run_dir powerdown_verilated powerdown_tb]]
incr powerdown_failures [figure $text failures $log]
foreach line [regexp -all -inline -line {^FAIL .*$} $text] {
    puts "verilator: $line"
}

# reset test
set unknown_outputs [icarus gain_code_reset_tb [list $rtl $reset_testbench] unknown_outputs {^unknown: .*$}]

puts "failures = [expr {$lint_failures + $bench_failures + $powerdown_failures}]"
puts "unknown_outputs = $unknown_outputs"
