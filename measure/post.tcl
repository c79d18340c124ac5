#!/usr/bin/env tclsh
# Post script of the linearity, quad and function benches
#
#   post.tcl peak RAW FIGURE [LIMIT]      FIGURE = peak error of RAW (x_i, x_o)
#   post.tcl improvement RAW_WITH RAW_WITHOUT
#   post.tcl stepping                     operating points that needed stepping, from run.log
#
# RAW names a file in $SIGNOFF_DIR. Any failure exits non-zero.

source [file join [file dirname [file normalize [info script]]] measure.tcl]

proc curve_peak {name limit} {
    set raw [measure::read_raw [file join $::env(SIGNOFF_DIR) $name]]
    return [measure::peak_error [measure::vector $raw xi] [measure::vector $raw xo] $limit]
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 2
}

set mode [lindex $argv 0]
if {[catch {
    switch -- $mode {
        peak {
            lassign [lrange $argv 1 end] name figure limit
            if {$figure eq ""} {
                error "usage: post.tcl peak RAW FIGURE ?LIMIT?"
            }
            if {$limit eq ""} {
                set limit 0.8
            }
            puts [format "%s = %.4f" $figure [curve_peak $name $limit]]
        }
        improvement {
            lassign [lrange $argv 1 end] with without
            set peak_with [curve_peak $with 0.8]
            set peak_without [curve_peak $without 0.8]
            puts [format "peak_error_pct = %.4f" $peak_with]
            puts [format "peak_error_shorted_pct = %.4f" $peak_without]
            puts [format "improvement = %.3f" [measure::improvement $peak_without $peak_with]]
        }
        stepping {
            set log [open [file join $::env(SIGNOFF_DIR) run.log] r]
            set text [read $log]
            close $log
            set analyses [regexp -all {Doing analysis at TEMP} $text]
            if {$analyses == 0} {
                error "run.log holds no analysis"
            }
            set count [regexp -all -nocase {starting (true |dynamic )?(source|gmin) stepping|transient op started} $text]
            puts "stepping = $count"
        }
        default {
            error "unknown mode '$mode', expected peak, improvement or stepping"
        }
    }
} message]} {
    puts stderr "post.tcl: $message"
    exit 1
}
