#!/usr/bin/env tclsh
# OpenROAD flow of gain_code on sky130hd with its own slow and fast timing, run from the project's root

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc run_logged {log args} {
    if {[catch {exec {*}$args >& $log} message]} {
        fail "[lindex $args 0] failed, see $log"
    }
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys klayout} {
    if {[auto_execok $tool] eq ""} {
        fail "missing tool $tool"
    }
}
if {![file exists [file join $::env(FLOW_HOME) Makefile]]} {
    fail "no OpenROAD flow in $::env(FLOW_HOME)"
}
if {![file exists rtl/gain_code.sv] || ![file exists flow/config.mk]} {
    fail "run from the project's root"
}

set root [pwd]
set work [file join $root build flow]
set results [file join $work results sky130hd gain_code base]
set reports [file join $work reports sky130hd gain_code base]

# stock flow
# The flow starts from an empty folder every time, because ORFS decides what
# to rebuild by file times and would otherwise reuse a stale route.
file delete -force $work
file mkdir $work
cd $work
run_logged [file join $work flow.log] \
    make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] PROJECT_ROOT=$root \
    WORK_HOME=$work NUM_CORES=1 finish
cd $root

set final_odb [file join $results 6_final.odb]
if {![file exists $final_odb]} {
    fail "no $final_odb"
}

# timing, one corner per session
set lib_dir [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rcx_dir [file join $::env(PDK_ROOT) sky130A libs.tech openlane]
set corners {
    slow sky130_fd_sc_hd__ss_n40C_1v60.lib rules.openrcx.sky130A.max.calibre
    fast sky130_fd_sc_hd__ff_n40C_1v95.lib rules.openrcx.sky130A.min.calibre
}
set setup_slack {}
set hold_slack {}
foreach {corner lib rules} $corners {
    set ::env(FINAL_ODB) $final_odb
    set ::env(CORNER_LIB) [file join $lib_dir $lib]
    set ::env(RCX_RULES) [file join $rcx_dir $rules]
    set ::env(SDC_PATH) [file join $root flow constraint.sdc]
    set ::env(SPEF_PATH) [file join $work final_$corner.spef]
    foreach path [list $::env(CORNER_LIB) $::env(RCX_RULES)] {
        if {![file exists $path]} {
            fail "no $path"
        }
    }
    set log [file join $work timing_$corner.log]
    run_logged $log openroad -exit -no_init -no_splash -threads 1 [file join $root flow final_timing.tcl]

    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach {kind store} {setup setup_slack hold hold_slack} {
        if {![regexp -line "^corner_${kind}_slack (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $kind slack in $log"
        }
        # OpenSTA gives a huge slack when nothing is timed
        if {abs($value) > 1e6} {
            fail "$kind check unconstrained at $corner, see $log"
        }
        lappend $store $value
        puts "$corner $kind slack $value ns"
    }
}

# detailed-route DRC
set drc_report [file join $reports 5_route_drc.rpt]
if {![file exists $drc_report]} {
    fail "no $drc_report"
}
set channel [open $drc_report]
set violations [regexp -all -line {^\s*violation type:} [read $channel]]
close $channel

# the router's own count must agree with its report
set route_log [file join $work logs sky130hd gain_code base 5_2_route.log]
if {![file exists $route_log]} {
    fail "no $route_log"
}
set channel [open $route_log]
set counts [regexp -all -inline -line {Number of violations = (\d+)\.} [read $channel]]
close $channel
if {[llength $counts] == 0} {
    fail "no violation count in $route_log"
}
if {[lindex $counts end] != $violations} {
    fail "$route_log counts [lindex $counts end] violations, $drc_report lists $violations"
}

puts [format "setup_slack_ns = %.3f" [tcl::mathfunc::min {*}$setup_slack]]
puts [format "hold_slack_ns = %.3f" [tcl::mathfunc::min {*}$hold_slack]]
puts "route_violations = $violations"
