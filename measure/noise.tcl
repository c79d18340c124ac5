#!/usr/bin/env tclsh
# Post script of the noise bench: each block's and device's share of the output noise

source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Lines of a netlist with continuation lines joined
proc netlist_lines {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        if {[string match "+*" $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Instance lines of every subcircuit, by lower-case cell and instance name
proc subcircuits {paths} {
    set cells [dict create]
    foreach path $paths {
        set cell ""
        foreach line [netlist_lines $path] {
            set fields [regexp -all -inline {\S+} [string tolower $line]]
            if {[lindex $fields 0] eq ".subckt"} {
                set cell [lindex $fields 1]
            } elseif {[lindex $fields 0] eq ".ends"} {
                set cell ""
            } elseif {$cell ne "" && [llength $fields] > 2} {
                dict set cells $cell [lindex $fields 0] $fields
            }
        }
    }
    return $cells
}

# Group of a device: the leaf cell and gate net of a transistor, else the device
proc group_of {cells path} {
    if {[regexp {^rnoise_fb([pn])$} $path -> side]} {
        return "xrfb$side 4kT/R by hand"
    }
    set parts [split $path .]
    if {[llength $parts] != 3 || [lindex $parts 0] ne "xdut"} {
        return $path
    }
    lassign $parts top block device
    if {![dict exists $cells torus_vga $block]} {
        return $path
    }
    set cell [lindex [dict get $cells torus_vga $block] end]
    if {![dict exists $cells $cell $device]} {
        return $path
    }
    set fields [dict get $cells $cell $device]
    if {![string match *fet* [lindex $fields 5]]} {
        return $path
    }
    return "$cell gate [lindex $fields 2]"
}

# Device of one per-device total, or "" for one of its partial sources
proc device_of {name} {
    if {[regexp {\.(1overf|id|ig[bds]|rb[a-z][a-z]|r[dgs]|corl)$} $name]
        || [regexp {_(thermal|1overf)$} $name]} {
        return ""
    }
    if {[regexp {^m\.(.+)\.m[^.]+$} $name -> path]} {
        return $path
    }
    if {[regexp {^r\.(.+)$} $name -> path]} {
        set parts [split $path .]
        if {[llength $parts] > 3} {
            set parts [lrange $parts 0 end-1]
        }
        return [join $parts .]
    }
    return $name
}

proc block_of {path} {
    set parts [split $path .]
    if {[lindex $parts 0] eq "xdut" && [llength $parts] > 2} {
        return [lindex $parts 1]
    }
    switch -glob -- $path {
        rnoise_fb* {return "R_f by hand"}
        rnoise_l* {return "OTA loads by hand"}
    }
    return "fixture"
}

proc add {name key value} {
    upvar $name table
    if {![dict exists $table $key]} {
        dict set table $key 0.0
    }
    dict set table $key [expr {[dict get $table $key] + $value}]
}

proc percent {part total} {
    return [format %.1f [expr {100.0*$part/$total}]]
}

proc contributors {directory code cells} {
    set raw [measure::read_raw [file join $directory noise_devices_code$code.raw]]
    set total [expr {[measure::vector $raw onoise_total]**2}]
    set devices [dict create]
    set blocks [dict create]
    set sum 0.0
    foreach key [dict keys $raw] {
        if {![regexp {^v\(onoise_total[._](.+)\)$} $key -> name]} {
            continue
        }
        set path [device_of $name]
        if {$path eq ""} {
            continue
        }
        set power [expr {[lindex [dict get $raw $key] 0]**2}]
        add devices $path $power
        add blocks [block_of $path] $power
        set sum [expr {$sum + $power}]
    }
    if {$total <= 0 || abs($sum - $total) > 0.01*$total} {
        error "code $code: the devices add up to [percent $sum $total] % of onoise_total"
    }

    set groups [dict create]
    foreach {path power} $devices {
        add groups [group_of $cells $path] $power
    }

    foreach {title table} {block blocks "gate net" groups} {
        set text {}
        foreach {name power} [lsort -stride 2 -index 1 -real -decreasing [set $table]] {
            if {[llength $text] < 8 && 100.0*$power/$total >= 0.5} {
                lappend text "$name [percent $power $total] %"
            }
        }
        puts "code $code output noise by $title: [join $text {, }]"
    }
    lassign [lsort -stride 2 -index 1 -real -decreasing $groups] group power
    set largest ""
    foreach {path part} [lsort -stride 2 -index 1 -real -decreasing $devices] {
        if {[group_of $cells $path] eq $group} {
            set largest "$path [percent $part $total] %"
            break
        }
    }
    puts "dominant contributor at code $code: $group, [percent $power $total] % of the output noise power, largest device $largest"
}

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "SIGNOFF_DIR is not set"
    exit 2
}
if {[catch {
    set directory $env(SIGNOFF_DIR)
    set cells [subcircuits [glob -nocomplain -directory $directory run.sp cells.spice]]
    foreach code {1 8 63} {
        contributors $directory $code $cells
    }
} message]} {
    puts stderr "noise.tcl: $message"
    exit 1
}
