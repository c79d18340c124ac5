# Tests of the channel-model fit

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. measure measure.tcl]
source [file join $here .. measure fit.tcl]

proc near {value expected {tolerance 1e-6}} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc case_curve {name} {
    return [fit::curve [file join $::here cases $name]]
}

# model curve of fitted terms over the given inputs
proc model_outputs {inputs gain offset series} {
    lmap input $inputs {
        fit::evaluate $gain $offset [dict get $series square] [dict get $series cube] $input
    }
}

proc sweep {from to step} {
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-12} {incr index} {
        lappend values [expr {$from + $index * $step}]
    }
    return $values
}

# known answers

test quadratic-fit {x_o = x_i + 0.02 x_i^2 fits as a square term of 0.02 and no cube} -body {
    lassign [case_curve quadratic.raw] inputs outputs
    set series [fit::series $inputs [fit::residual $inputs $outputs 1.0 0.0]]
    list [near [dict get $series square] 0.02 1e-9] [near [dict get $series cube] 0.0 1e-9]
} -result {1 1}

test quadratic-peak {the fitted model of that curve peaks at 1.28 % at |x_i| = 0.8} -body {
    lassign [case_curve quadratic.raw] inputs outputs
    set series [fit::series $inputs [fit::residual $inputs $outputs 1.0 0.0]]
    near [measure::peak_error $inputs [model_outputs $inputs 1.0 0.0 $series]] 1.28 1e-7
} -result 1

test both-terms {offset, gain and both terms of a known curve come back} -body {
    set inputs [sweep -0.8 0.8 0.02]
    set outputs [lmap x $inputs {expr {0.001 + 0.99 * $x + 0.01 * $x ** 2 - 0.02 * $x ** 3}}]
    set series [fit::series $inputs [fit::residual $inputs $outputs 0.99 0.001]]
    list [near [dict get $series square] 0.01 1e-9] [near [dict get $series cube] -0.02 1e-9]
} -result {1 1}

test window {points past |x_i| = 0.8 do not enter the fit} -body {
    set inputs [sweep -1.0 1.0 0.05]
    set errors [lmap x $inputs {expr {abs($x) > 0.81 ? 5.0 : 0.03 * $x ** 3}}]
    set series [fit::series $inputs $errors]
    list [near [dict get $series square] 0.0 1e-9] [near [dict get $series cube] 0.03 1e-9]
} -result {1 1}

test clamp {the model limits x_o at full scale} -body {
    list [fit::evaluate 1.0 0.0 0.0 0.0 1.5] [fit::evaluate 1.0 0.0 0.0 0.0 -1.5]
} -result {1.0 -1.0}

# unequal curves in both orders

test agreement-orders {the difference of peak errors does not depend on the order} -body {
    lassign [case_curve quadratic.raw] inputs outputs
    set larger [measure::peak_error $inputs $outputs]
    lassign [case_curve unequal_rising.raw] inputs outputs
    set smaller [measure::peak_error $inputs $outputs]
    list [near [fit::agreement $larger $smaller] 0.38 1e-7] [near [fit::agreement $smaller $larger] 0.38 1e-7]
} -result {1 1}

test peak-ends {a cube of either sign peaks at the end where the error is larger} -body {
    set inputs [sweep -0.8 0.8 0.04]
    set rising [model_outputs $inputs 1.0 0.005 [dict create square 0.0 cube 0.01]]
    set falling [model_outputs $inputs 1.0 0.005 [dict create square 0.0 cube -0.01]]
    list [near [measure::peak_error $inputs $rising] 1.012 1e-7] [near [measure::peak_error $inputs $falling] 1.012 1e-7] \
        [near [measure::peak_error [lreverse $inputs] [lreverse $rising]] 1.012 1e-7]
} -result {1 1 1}

# inputs that must fail

test garbled-raw {a garbled raw file stops the fit} -body {
    case_curve garbled_value.raw
} -returnCodes error -match glob -result {*not a finite number*}

test garbled-nan {a nan in the raw file stops the fit} -body {
    case_curve garbled_nan.raw
} -returnCodes error -match glob -result {*not a finite number*}

test truncated-raw {a raw file cut short stops the fit} -body {
    case_curve truncated.raw
} -returnCodes error -match glob -result {*fields where*}

test figure-garbled {a figure that is not a number} -body {
    fit::figures "ratio_code1 = 0.99\nf3db_hz = abc\n" {ratio_code1 f3db_hz}
} -returnCodes error -match glob -result {*not a finite number*}

test figure-missing {a figure the run never printed} -body {
    fit::figures "ratio_code1 = 0.99\n" {ratio_code1 f3db_hz}
} -returnCodes error -match glob -result {*f3db_hz is missing*}

test figure-twice {a figure printed twice} -body {
    fit::figures "ratio_code1 = 0.99\nratio_code1 = 1.01\n" {ratio_code1}
} -returnCodes error -match glob -result {*twice*}

test figures-read {figures come back as numbers, other lines ignored} -body {
    set figures [fit::figures "Note: x\nratio_code1 = 9.94095e-01\nf3db_hz = 73143.1\n" {ratio_code1 f3db_hz}]
    list [near [dict get $figures ratio_code1] 0.994095] [near [dict get $figures f3db_hz] 73143.1]
} -result {1 1}

test too-few-points {one value of x_i cannot fix two terms} -body {
    fit::series {0.5 0.5 0.5} {0.001 0.001 0.001}
} -returnCodes error -match glob -result {*do not fix two terms*}

test unequal-lengths {x_i and x_o of different lengths} -body {
    fit::residual {0 0.1} {0} 1.0 0.0
} -returnCodes error -match glob -result {*points*}

test agreement-negative {a negative peak error is refused} -body {
    fit::agreement -0.1 0.3
} -returnCodes error -match glob -result {*not a non-negative number*}

# parameter file

test header-complete {the file says it is generated and has every parameter once} -body {
    set names {RESISTANCE COMMON_MODE GAIN_CODE1 GAIN_CODE47 GAIN_CODE48 GAIN_CODE63
        OFFSET_BINARY OFFSET_QUAD ERROR_SQUARE ERROR_CUBE POLE_HZ}
    set parameters [dict create]
    foreach name $names {
        dict set parameters $name 1.5
    }
    set lines [split [string trim [fit::header $parameters tt benches/model.tcl]] \n]
    list [string match "// Generated by benches/model.tcl*" [lindex $lines 0]] [llength $lines] \
        [lindex $lines end]
} -result {1 12 {localparam real POLE_HZ = 1.5;}}

test header-missing {a parameter left out} -body {
    fit::header [dict create RESISTANCE 8e5] tt benches/model.tcl
} -returnCodes error -match glob -result {*missing*}

test header-three-ranges {the parameters of the three code ranges of revision 3 are refused} -body {
    set parameters [dict create]
    foreach name {RESISTANCE COMMON_MODE GAIN_CODE1 GAIN_CODE7 GAIN_CODE8 GAIN_CODE31 GAIN_CODE32
            GAIN_CODE63 OFFSET_LOW OFFSET_MIDDLE OFFSET_HIGH ERROR_SQUARE ERROR_CUBE POLE_HZ} {
        dict set parameters $name 1.5
    }
    fit::header $parameters tt benches/model.tcl
} -returnCodes error -match glob -result {*GAIN_CODE47 is missing*}

cleanupTests
