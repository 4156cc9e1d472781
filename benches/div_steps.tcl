# Divider sweep deck

# Write benches/div.sp, whose input steps up in frequency with its phase
# continuous, each step long enough for ten fb periods. Run it from the
# project root when the steps change: tclsh benches/div_steps.tcl

set folder [file dirname [file normalize [info script]]]
lappend auto_path [file join [file dirname $folder] lib]
package require amblo

# Build the phase as a chain of conditions, one a step, the latest outermost
# The phase starts at a quarter period back, so that the input starts low.
set phase [expr {-acos(-1) / 2.0}]
set pieces {}
set stops {}
foreach span [::amblo::divbench::step_spans] {
    lassign $span frequency start stop
    lappend pieces [list $start $phase [expr {$frequency * 1e9}]]
    set phase [expr {$phase + 2.0 * acos(-1) * $frequency * 1e9 * ($stop - $start)}]
    lappend stops $stop
}
set expression 0
foreach piece $pieces {
    lassign $piece from offset frequency
    set expression [format "(time >= %.9g ? %.12g + 6.283185307179586 * %.9g * (time - %.9g) : %s)" \
        $from $offset $frequency $from $expression]
}

set lines [list "* Divider speed: the input steps up in frequency" \
    "* Written by benches/div_steps.tcl; rebuild it with that script instead of editing it." \
    "" "* Supply and enable" "* en rises at 1 ns; the input starts at 1.5 ns." \
    "vdd vdd 0 {vdd}" "ven en 0 pwl(0 0 1n 0 1.02n {vdd})" "" \
    "* Differential input, rail to rail, at [join $::amblo::divbench::steps {, }] GHz" \
    "bph phase 0 v = $expression" \
    "bin_p in_p 0 v = time >= 1.5n ? {vdd} / 2 * (1 + tanh(8 * sin(v(phase)))) : 0" \
    "bin_n in_n 0 v = {vdd} - v(in_p)" "" \
    "x1 vdd 0 in_p in_n en fb div" "" \
    ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" "" \
    "* Hold the step at 10 ps, so that the fastest input has 11 points a period" \
    [format "tran 10p %.6g 0 10p" [lindex $stops end]] "" \
    "* Write the waveforms for the post script, which counts the edges" \
    "wrdata div_waves.txt v(in_p) v(fb) i(vdd)" "echo div bench: waveforms written" ".endc" "" ".end"]
set channel [open [file join $folder div.sp] w]
puts $channel [join $lines \n]
close $channel
puts "div_steps: wrote benches/div.sp, [llength $pieces] steps to [format %.4g [lindex $stops end]] s"
