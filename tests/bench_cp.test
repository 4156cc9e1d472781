# Charge pump bench measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches cp.sp]
set cases [file join $root tests cases]

set figure_names {mismatch_pct icp_ua worst_v}
source [file join $root tests benchlib.tcl]

# Deck structure
test bench_cp-1.1 {the bench instantiates the cell with its ports in order} -body {
    regexp -line {^x1 vdd vss ibias up upb dn dnb out cp$} [bench_body]
} -result 1

test bench_cp-1.2 {the bench runs ngspice on one thread} -body {
    regexp -line {^set num_threads=1$} [bench_body]
} -result 1

test bench_cp-1.3 {the bench has one control block} -body {
    list [regexp -all -line {^\.control$} [bench_body]] [regexp -all -line {^\.endc$} [bench_body]]
} -result {1 1}

test bench_cp-1.4 {the bench carries no cell or model of its own} -body {
    regexp -nocase -line {^\s*\.(subckt|lib|include|model)\M} [bench_body]
} -result 0

# Equal currents
test bench_cp-2.1 {equal currents give no mismatch} -body {
    set run [run_fixture cp_equal]
    list [figure $run mismatch_pct 0 1e-4] [figure $run icp_ua 40 1e-3]
} -result {ok ok}

# Constant mismatch around the limit
test bench_cp-2.2 {UP 2.01 % above DN is just past the limit} -body {
    set run [run_fixture cp_up_over]
    set expected [expr {100 * (40.402 - 39.598) / ((40.402 + 39.598) / 2)}]
    list [figure $run mismatch_pct $expected 1e-4] [expr {[dict get $run figures mismatch_pct] > 2}]
} -result {ok 1}

test bench_cp-2.3 {DN 1.99 % above UP is just inside the limit} -body {
    set run [run_fixture cp_dn_over]
    set expected [expr {100 * (40.398 - 39.602) / ((40.398 + 39.602) / 2)}]
    list [figure $run mismatch_pct $expected 1e-4] [expr {[dict get $run figures mismatch_pct] < 2}]
} -result {ok 1}

# Worst point at either end of the sweep
# At the other end, at the least point and with the sign kept, each case gives another figure.
test bench_cp-3.1 {worst point first, DN above UP there} -body {
    set run [run_fixture cp_worst_first]
    set expected [expr {100 * (40 - 38.8) / ((40 + 38.8) / 2)}]
    list [figure $run mismatch_pct $expected 1e-4] \
        [figure $run worst_v 0.3 1e-6] \
        [figure $run icp_ua [expr {(39.6 + 40) / 2}] 1e-3]
} -result {ok ok ok}

test bench_cp-3.2 {worst point last, UP above DN there} -body {
    set run [run_fixture cp_worst_last]
    set expected [expr {100 * (40 - 38.64) / ((40 + 38.64) / 2)}]
    list [figure $run mismatch_pct $expected 1e-4] \
        [figure $run worst_v 0.9 1e-6] \
        [figure $run icp_ua [expr {(40 + 40.26) / 2}] 1e-3]
} -result {ok ok ok}

# Currents that do not flow the right way
test bench_cp-4.1 {UP reversed at one point fails} -body {
    verdict [run_fixture cp_up_reversed]
} -result {run failed, no figure}

test bench_cp-4.2 {DN stopped at one point fails} -body {
    verdict [run_fixture cp_dn_zero]
} -result {run failed, no figure}

# Missing and garbled input
test bench_cp-5.1 {a cell with out left unconnected fails} -body {
    verdict [run_fixture cp_open_out]
} -result {run failed, no figure}

test bench_cp-5.2 {a deck with a broken expression fails} -body {
    verdict [run_fixture cp_garbled]
} -result {run failed, no figure}

test bench_cp-5.3 {a deck cut off inside the cell fails} -body {
    verdict [run_fixture cp_truncated]
} -result {run failed, no figure}

test bench_cp-5.4 {a deck with no cell named cp fails} -body {
    verdict [run_fixture cp_no_cell]
} -result {run failed, no figure}

file delete -force $scratch
cleanupTests
