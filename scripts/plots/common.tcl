# Helpers of the datasheet plot scripts: run folders, figures and gnuplot

set plots_root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $plots_root measure measure.tcl]
source [file join $plots_root measure fit.tcl]

namespace eval plots {
    variable corners {tt ss_cold ff_hot}
    variable colours {tt "#1f4e9c" ss_cold "#2e8b57" ff_hot "#c0392b"}
    variable run "run datasheet (benches/datasheet.toml), extracted gain core, other leaves schematic"
}

# Run folder of a bench at a corner or sample, as signoff leaves it
proc plots::folder {runs bench where} {
    set path [file join $runs $bench $where]
    if {![file isdirectory $path]} {
        error "no run folder $path, run make datasheet-runs first"
    }
    return $path
}

proc plots::raw {runs bench where name} {
    return [measure::read_raw [file join [folder $runs $bench $where] $name]]
}

# Figures that a run printed as "name = number", each of the names exactly once
proc plots::figures {runs bench where names} {
    set path [file join [folder $runs $bench $where] run.log]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[catch {fit::figures $text $names} figures]} {
        error "$path: $figures"
    }
    return $figures
}

# Key and value of the entry farthest from a reference, from a key-value list
proc plots::farthest {pairs reference} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "no key-value list to pick a worst from: '$pairs'"
    }
    set worst {}
    foreach {key value} $pairs {
        if {$worst eq "" || abs($value - $reference) > abs([lindex $worst 1] - $reference)} {
            set worst [list $key $value]
        }
    }
    return $worst
}

# Text for gnuplot's enhanced mode in single quotes, underscores kept
proc plots::text {text} {
    return [string map {_ \\_} $text]
}

proc plots::colour {corner} {
    variable colours
    return [dict get $colours $corner]
}

# Inline gnuplot data block from a list of rows
proc plots::block {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
    return $text
}

# Render a gnuplot script into a 640 x 400 PNG
proc plots::render {png script} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed (Debian package gnuplot-nox)"
    }
    file mkdir [file dirname $png]
    file delete -force $png
    set preamble "set terminal pngcairo size 640,400 font 'DejaVu Sans,9'\nset output '$png'\n"
    exec -ignorestderr gnuplot << "$preamble$script\nunset output\n"
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

# Run a script's body with RUNS and PNG from the command line, exit 1 on any error
proc plots::main {body} {
    global argv argv0
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh $argv0 RUNS PNG"
        exit 2
    }
    lassign $argv runs png
    if {[catch {apply [list {runs png} $body] $runs $png} message]} {
        puts stderr "[file tail $argv0]: $message"
        exit 1
    }
}
