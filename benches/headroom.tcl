#!/usr/bin/env tclsh
# Headroom bench: smallest V_DS - V_dsat over every MOSFET of the channel that carries
# current and must saturate (mode channel), or over the OTA's second stage with the
# input driven to full scale (mode swing)

set root [pwd]

# Devices meant to work in triode, as path:gate below the channel, with the reason
set triode {
    xdut.xota.xmsd:*    "start-up detector pull-down, holds kick at the rail"
    xdut.xota.xmn*_2:*  "lower segments of the stacked L=60 sinks, one long device with the top segment"
    xdut.xota.xmn*_3:*  "lower segments of the stacked L=60 sinks, one long device with the top segment"
    xdut.xbias.xm3[1-4]:* "lower segments of the stacked L=40 mirror sinks, one long device with the top segment"
    xdut.xbias.xm40:*   "lower segment of the DAC reference sink's stack, one long device with the top segment"
    xdut.xbias.xm25:*   "DAC fast-charge detector, holds dac_start at ground once dac_bias is up"
    xdut.xbias.xm2[789]:* "start timer and inverter, logic"
    xdut.xbias.xm30:*   "start inverter, logic"
    xdut.xdac.*:d?      "bit inverters, logic"
    xdut.xdac.*:db?     "bit inverters, logic"
    xdut.xdac.*:qen_b   "enable decode, logic"
    xdut.xdac.*:enb?    "enable decode, logic"
    xdut.xcore.*:qen_b  "gain core switches, which conduct in triode"
    xdut.xcore.*:qen    "gain core switches, which conduct in triode"
    xdut.xcore.*:en?    "gain core switches, which conduct in triode"
    xdut.*:pd           "power-down switches and inverters, logic"
    xdut.*:pd_b         "power-down switches, which conduct in triode"
    xdut.*:sleep        "power-down switches, logic"
    xdut.xdac.*:awake   "enable decode, logic"
}
switch -- [lindex $argv 0] {
    channel {
        set codes {1 8 15 16 31 32 47 48 63}
        set inputs {0 -0.8 0.8}
        set watched {xdut.*}
        set ratio_codes {1 8 63}
    }
    swing {
        set codes {63}
        set inputs {0 -1 1}
        set watched {xdut.xota.xm6* xdut.xota.xm7[pn]*}
        set ratio_codes {}
    }
    default {
        puts stderr "usage: headroom.tcl channel|swing"
        exit 2
    }
}

proc fail {message} {
    puts stderr "headroom: $message"
    exit 1
}

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [string map [list "\n+" " "] $text]
}

# ngspice cannot address a vector instance such as xmunit[3] in @m...[vds], so the
# deck reads a copy of the netlist with the brackets taken out of instance names
proc plain_names {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^([xX]\S*)(.*)$} $line -> name rest]} {
            set line [string map {\[ _ \] {}} $name]$rest
        }
        lappend lines $line
    }
    return [join $lines \n]
}
set netlist [file join $env(SIGNOFF_DIR) netlist_plain.spice]
set channel [open $netlist w]
puts $channel [plain_names [read_text $env(SIGNOFF_NETLIST)]]
close $channel

# subcircuits: name -> list of {instance model gate}
set subcircuits [dict create]
foreach path [list $netlist [file join $root spice torus_vga.spice]] {
    set current ""
    foreach line [split [read_text $path] \n] {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        if {[llength $fields] == 0} {
            continue
        }
        set first [lindex $fields 0]
        if {$first eq ".subckt"} {
            set current [lindex $fields 1]
            dict set subcircuits $current {}
        } elseif {$first eq ".ends"} {
            set current ""
        } elseif {$current ne "" && [string match x* $first]} {
            set words {}
            foreach field [lrange $fields 1 end] {
                if {[string first = $field] >= 0} {
                    break
                }
                lappend words $field
            }
            dict lappend subcircuits $current [list $first [lindex $words end] [lindex $words 1]]
        }
    }
}

# flatten from the channel down to the kit's transistors
proc transistors {subcircuits name prefix} {
    set found {}
    foreach instance [dict get $subcircuits $name] {
        lassign $instance label model gate
        if {[regexp {^sky130_fd_pr__[np]fet_} $model]} {
            lappend found [list $prefix.$label $model $gate]
        } elseif {[dict exists $subcircuits $model]} {
            lappend found {*}[transistors $subcircuits $model $prefix.$label]
        }
    }
    return $found
}
if {![dict exists $subcircuits torus_vga]} {
    fail "no torus_vga subcircuit"
}
set devices {}
foreach device [transistors $subcircuits torus_vga xdut] {
    set exempt 1
    lassign $device path model gate
    foreach pattern $watched {
        if {[string match $pattern $path]} {
            set exempt 0
        }
    }
    foreach {pattern reason} $triode {
        if {[string match $pattern $path:$gate]} {
            set exempt 1
        }
    }
    if {!$exempt} {
        lappend devices $device
    }
}
if {[llength $devices] == 0} {
    fail "no transistor found below torus_vga"
}

# deck
set deck [open [file join $env(SIGNOFF_DIR) headroom.sp] w]
puts $deck "* torus-vga headroom"
puts $deck ".include $env(SIGNOFF_HEADER)"
puts $deck ".include $netlist"
puts $deck ".include [file join $root spice torus_vga.spice]"
foreach part {fixture code channel core_start} {
    puts $deck ".include [file join $root benches $part.spice]"
}
# x_i is held at each input for 100 us and ramped between them in 100 us, because
# an operating point away from x_i = 0 often needs source stepping, which can
# drive res_xhigh_po into overflow. The margins are read at the end of each hold.
set points {}
set time 0
foreach input $inputs {
    if {$time > 0} {
        incr time 100
    }
    lappend points ${time}u $input
    incr time 100
    lappend points ${time}u $input
}
set finish $time
puts $deck "vsupply vdd_src 0 {vdd}"
puts $deck "vxi xi_ctl 0 pwl([join $points " "])"
puts $deck ".control"
set saves {}
foreach device $devices {
    set instance "@m.[lindex $device 0].m[lindex $device 1]"
    lappend saves "$instance\[vds\]" "$instance\[vdsat\]" "$instance\[id\]"
}
foreach code $codes {
    puts $deck "alterparam code = $code"
    puts $deck "reset"
    foreach {drain saturation current} $saves {
        puts $deck "save $drain $saturation $current"
    }
    puts $deck "tran 1u ${finish}u 0 1u"
    puts $deck "linearize"
    # An extracted device may have drain and source swapped, which ngspice runs in
    # reverse mode with a negative V_DS, so the deck takes the magnitude.
    set index 0
    foreach input $inputs {
        incr index [expr {$index == 0 ? 99 : 200}]
        foreach device $devices {
            lassign $device path model gate
            set instance "@m.$path.m$model"
            puts $deck "let margin = abs($instance\[vds\]\[$index\]) - $instance\[vdsat\]\[$index\]"
            puts $deck "let current = abs($instance\[id\]\[$index\])"
            puts $deck "echo \"margin $code $input $path \$&margin \$&current\""
        }
    }
}
puts $deck ".endc"
puts $deck ".end"
close $deck

# run and read, one thread and the same compatibility mode as the decks
# The top level includes its starting voltages by a path from the project's root,
# so ngspice searches the root as well.
cd $env(SIGNOFF_DIR)
set init [open .spiceinit w]
puts $init "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck"
puts $init "setcs sourcepath = ( \$sourcepath '$root' )"
close $init
if {[catch {exec ngspice -b headroom.sp 2>headroom.err} output]} {
    fail "ngspice failed: [string range $output end-2000 end]"
}
set channel [open headroom.err r]
foreach line [split [read $channel] \n] {
    if {[regexp -nocase {error} $line]} {
        fail "ngspice: $line"
    }
}
close $channel
set log [open headroom.log w]
puts $log $output
close $log

set off_current 1e-9
set worst ""
set count 0
set supplied [dict create]
foreach line [split $output \n] {
    if {[regexp {^margin (\S+) (\S+) (\S+) (\S+) (\S+)$} $line -> code input path value current]} {
        if {![string is double -strict $value] || ![string is double -strict $current]} {
            fail "unreadable margin '$value' or current '$current' of $path"
        }
        incr count
        if {$input == 0 && [string match {xdut.xdac.xmsw[pn]*} $path]} {
            if {![dict exists $supplied "a $code"]} {
                dict set supplied "a $code" 0.0
            }
            dict set supplied "a $code" [expr {[dict get $supplied "a $code"] + $current}]
        } elseif {$input == 0 && $path eq "xdut.xreg.xmib"} {
            dict set supplied "b $code" $current
        }
        if {abs($value) > 5.0} {
            fail "margin of $value V for $path at code $code, x_i = $input: a false operating point"
        }

        # a device that is off has nothing to keep in saturation
        if {$current < $off_current} {
            continue
        }
        if {$worst eq "" || $value < [lindex $worst 0]} {
            set worst [list $value $path $code $input]
        }
    } elseif {[regexp -nocase {error|no such vector|singular} $line]} {
        fail "ngspice: $line"
    }
}
set expected [expr {[llength $codes] * [llength $inputs] * [llength $devices]}]
if {$count != $expected} {
    fail "$count margins read where $expected were written"
}
lassign $worst value path code input
puts "worst device: $path at code $code, x_i = $input"
puts [format "margin_mv = %.1f" [expr {1000.0 * $value}]]

# I_A is the sum of the DAC's switch currents and I_B the I_B tail's, both at
# x_i = 0. Their ratio over nominal (1 uA over N x 160 nA) must hold within 0.5 %.
if {[llength $ratio_codes] > 0} {
    set error 0.0
    foreach code $ratio_codes {
        if {![dict exists $supplied "a $code"] || ![dict exists $supplied "b $code"]} {
            fail "no DAC switch or I_B tail current read at code $code"
        }
        set ia [expr {[dict get $supplied "a $code"] / ($code * 160e-9)}]
        set ib [expr {[dict get $supplied "b $code"] / 1e-6}]
        puts [format "code %d: I_A %.5f, I_B %.5f, I_B/I_A %.5f of nominal" $code $ia $ib [expr {$ib / $ia}]]
        set error [expr {max($error, 100.0 * abs($ib / $ia - 1.0))}]
    }
    puts [format "current_ratio_error_pct = %.4f" $error]
}
