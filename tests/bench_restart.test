# Charge pump restart bench measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches cp_restart.sp]
set cases [file join $root tests cases]

set figure_names {iup_low_ua}
source [file join $root tests benchlib.tcl]

# Deck structure
test bench_restart-1.1 {the bench instantiates the cell with its ports in order} -body {
    regexp -line {^x1 vdd vss ibias up upb dn dnb out cp$} [bench_body]
} -result 1

test bench_restart-1.2 {the bench runs ngspice on one thread} -body {
    regexp -line {^set num_threads=1$} [bench_body]
} -result 1

# Least UP current inside and at both ends of the sweep
test bench_restart-2.1 {a dip between two points inside the sweep} -body {
    figure [run_fixture restart_dip] iup_low_ua 7 1e-3
} -result ok

test bench_restart-2.2 {the least current at the dead rail, just under 4 uA} -body {
    set run [run_fixture restart_rising]
    list [figure $run iup_low_ua 3.99 1e-3] [expr {[dict get $run figures iup_low_ua] < 4}]
} -result {ok 1}

test bench_restart-2.3 {the least current at 0.30 V, just over 4 uA} -body {
    set run [run_fixture restart_falling]
    list [figure $run iup_low_ua 4.01 1e-3] [expr {[dict get $run figures iup_low_ua] > 4}]
} -result {ok 1}

test bench_restart-2.4 {an UP source that is off at the rail prints zero} -body {
    figure [run_fixture restart_dead] iup_low_ua 0 1e-6
} -result ok

# Missing and garbled input
test bench_restart-3.1 {a cell with out left unconnected fails} -body {
    verdict [run_fixture cp_open_out]
} -result {run failed, no figure}

test bench_restart-3.2 {a deck with a broken expression fails} -body {
    verdict [run_fixture cp_garbled]
} -result {run failed, no figure}

test bench_restart-3.3 {a deck with no cell named cp fails} -body {
    verdict [run_fixture cp_no_cell]
} -result {run failed, no figure}

file delete -force $scratch
cleanupTests
