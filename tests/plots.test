# Tests of the datasheet plot helpers that read runs and pick a worst

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts plots common.tcl]
set runs [file join $here cases runs]

# figures from a run's log

test figures-known {every "name = number" line, and no other} -body {
    set figures [plots::figures $runs gain_sweep tt]
    list [lsort [dict keys $figures]] [plots::figure $figures ratio_code2] [plots::figure $figures ratio_max]
} -result {{ratio_code1 ratio_code2 ratio_max ratio_min} 1.00219 1.02495}

test figures-missing-name {a figure the run did not print fails} -body {
    plots::figure [plots::figures $runs gain_sweep tt] ratio_code3
} -returnCodes error -match glob -result {*no figure ratio_code3*}

test figures-garbled {a value that is no number fails} -body {
    plots::figures $runs gain_sweep garbled
} -returnCodes error -match glob -result {*ratio_code2 is 'nan'*}

test figures-no-run {a corner that was not run fails} -body {
    plots::figures $runs gain_sweep ff_hot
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
