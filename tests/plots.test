# Tests of the datasheet plot helpers that read runs and pick a worst

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots common.tcl]
set runs [file join $here cases runs]

# figures from a run's log

test figures-known {the names asked for, and no other} -body {
    set figures [plots::figures $runs gain_sweep tt {ratio_code2 ratio_max}]
    list [lsort [dict keys $figures]] [dict get $figures ratio_code2] [dict get $figures ratio_max]
} -result {{ratio_code2 ratio_max} 1.00219 1.02495}

test figures-missing-name {a figure the run did not print fails} -body {
    plots::figures $runs gain_sweep tt {ratio_code1 ratio_code3}
} -returnCodes error -match glob -result {*tt/run.log: figure ratio_code3 is missing}

test figures-repeated-name {a figure printed twice fails} -body {
    plots::figures $runs gain_sweep repeated {ratio_code1 ratio_code2}
} -returnCodes error -match glob -result {*figure ratio_code2 is printed twice}

test figures-garbled {a value that is no number fails} -body {
    plots::figures $runs gain_sweep garbled {ratio_code1 ratio_code2}
} -returnCodes error -match glob -result {*ratio_code2 is 'nan'*}

test figures-no-run {a corner that was not run fails} -body {
    plots::figures $runs gain_sweep ff_hot {ratio_code1}
} -returnCodes error -match glob -result {*no run folder*}

# worst against a reference, unequal values in both orders

test farthest-above-first {the larger excursion above 1 wins over a smaller one below} -body {
    plots::farthest {7 1.087 32 0.956} 1.0
} -result {7 1.087}

test farthest-below-first {the same values given in the other order} -body {
    plots::farthest {32 0.956 7 1.087} 1.0
} -result {7 1.087}

test farthest-below-wins {a larger excursion below 1 wins} -body {
    list [plots::farthest {3 1.02 9 0.97} 1.0] [plots::farthest {9 0.97 3 1.02} 1.0]
} -result {{9 0.97} {9 0.97}}

test farthest-empty {an empty list fails} -body {
    plots::farthest {} 1.0
} -returnCodes error -match glob -result {*no key-value list*}

test farthest-odd {a key without its value fails} -body {
    plots::farthest {1 1.0 2} 1.0
} -returnCodes error -match glob -result {*no key-value list*}

cleanupTests
