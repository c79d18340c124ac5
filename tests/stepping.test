# Tests of the stepping count that the operating-point grid reads from a run's log

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set post [file join $here .. measure post.tcl]

# the run folder goes to the script alone, so later test files see the environment unchanged
proc stepping {case} {
    return [exec env SIGNOFF_DIR=[file join $::here cases stepping $case] tclsh $::post stepping]
}

test stepping-none {a log with no stepping counts 0} -body {
    stepping clean
} -result {stepping = 0}

test stepping-source-and-gmin {source and dynamic gmin stepping are both counted} -body {
    stepping stepped
} -result {stepping = 2}

test stepping-no-analysis {a log with no analysis is an error, not a zero} -body {
    catch {stepping empty} message
    string match *no\ analysis* $message
} -result 1

test stepping-missing-log {a missing log is an error} -body {
    catch {stepping nowhere}
} -result 1

cleanupTests
