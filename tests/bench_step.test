# Charge pump step bench measurement

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set bench [file join $root benches cp_step.sp]
set cases [file join $root tests cases]

set figure_names {ring_pct settle_ns}
source [file join $root tests benchlib.tcl]

# Return the overshoot of a second-order step response in percent
proc overshoot {damping} {
    set pi [expr {acos(-1)}]
    return [expr {100 * exp(-$damping * $pi / sqrt(1 - $damping * $damping))}]
}

# Deck structure
test bench_step-1.1 {the bench instantiates the cell with its ports in order} -body {
    regexp -line {^x1 vdd vss ibias up upb dn dnb out cp$} [bench_body]
} -result 1

test bench_step-1.2 {the bench runs ngspice on one thread} -body {
    regexp -line {^set num_threads=1$} [bench_body]
} -result 1

# Overshoot against its hand value
test bench_step-2.1 {damping 0.5 rings by 16.3 %} -body {
    figure [run_fixture step_damped] ring_pct [overshoot 0.5] 0.3
} -result ok

test bench_step-2.2 {damping 0.3535 rings just past 30 %} -body {
    set run [run_fixture step_past]
    list [figure $run ring_pct [overshoot 0.3535] 0.3] [expr {[dict get $run figures ring_pct] > 30}]
} -result {ok 1}

test bench_step-2.3 {damping 0.3622 rings just inside 30 %} -body {
    set run [run_fixture step_inside]
    list [figure $run ring_pct [overshoot 0.3622] 0.3] [expr {[dict get $run figures ring_pct] < 30}]
} -result {ok 1}

test bench_step-2.4 {critical damping does not ring} -body {
    figure [run_fixture step_critical] ring_pct 0 0.3
} -result ok

# Settling against the envelope
# The error stays inside 1 mV once the envelope 20 mV exp(-damping wn t)/sqrt(1 - damping^2) is below it.
test bench_step-3.1 {settling ends inside the envelope bound} -body {
    set run [run_fixture step_damped]
    set wn [expr {2 * acos(-1) * 5e6}]
    set bound [expr {1e9 * log(20 / sqrt(1 - 0.25)) / (0.5 * $wn)}]
    set value [dict get $run figures settle_ns]
    puts "bench_step:   settle_ns = $value, envelope bound [format %.1f $bound]"
    expr {$value > 0 && $value <= $bound}
} -result 1

# Missing and garbled input
test bench_step-4.1 {a cell with no replica node fails} -body {
    verdict [run_fixture step_no_rep]
} -result {run failed, no figure}

test bench_step-4.4 {a replica that does not follow the step fails} -body {
    verdict [run_fixture step_stuck]
} -result {run failed, no figure}

test bench_step-4.2 {a deck with a broken expression fails} -body {
    verdict [run_fixture cp_garbled]
} -result {run failed, no figure}

test bench_step-4.3 {a deck with no cell named cp fails} -body {
    verdict [run_fixture cp_no_cell]
} -result {run failed, no figure}

file delete -force $scratch
cleanupTests
