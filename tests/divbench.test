# Divider bench measurements and post scripts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set tclsh [info nameofexecutable]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-divbench-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Run one ideal-pulse deck in a folder of its own and return the folder
proc waves {name} {
    set folder [file join $::scratch $name]
    if {[file isdirectory $folder]} {
        return $folder
    }
    file mkdir $folder
    file copy [file join $::cases div_pulses_$name.sp] $folder
    if {[auto_execok ngspice] eq ""} {
        error "divbench.test: ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b div_pulses_$name.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "divbench.test: ngspice failed on div_pulses_$name.sp: $message"
    }
    return $folder
}

# Run the VCO and divider post script on a folder
proc post {folder {vdd 1.2}} {
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd $::tclsh [file join $::root benches div_vco_post.tcl] 2>@1} output]
    return [list $status $output]
}

# Return the figure lines of a post script's output
proc figures {output} {
    return [regexp -all -inline -line {^\w+ = \S+$} $output]
}

# Counting
test divbench-good {nine periods of 25 give ratio_ok = 1 and the VCO's 2.5 GHz} -body {
    lassign [post [waves good]] status output
    list $status [figures $output]
} -result {0 {{ratio_ok = 1} {f_vco_ghz = 2.5}}}

test divbench-dropped {a period that holds 24 gives ratio_ok = 0} -body {
    lassign [post [waves dropped]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 0}}

test divbench-extra-last {a last period that holds 26 gives ratio_ok = 0} -body {
    lassign [post [waves extra]] status output
    lindex [figures $output] 0
} -result {ratio_ok = 0}

test divbench-few {seven good periods, one short of eight counted, give ratio_ok = 0} -body {
    lassign [post [waves few]] status output
    lindex [figures $output] 0
} -result {ratio_ok = 0}

test divbench-counts {the counts follow the periods edge by edge} -body {
    set columns [::amblo::waves::read [file join [waves dropped] div_vco_waves.txt] {v(out_p) v(fb)} "div_vco bench"]
    ::amblo::divbench::counts [dict get $columns time] [dict get $columns v(out_p)] [dict get $columns v(fb)] 0.6 0
} -result {25 25 25 25 24 25 25 25 25}

# Broken inputs
test divbench-missing {a folder without waveforms fails} -body {
    file mkdir [file join $scratch empty]
    post [file join $scratch empty]
} -match glob -result {1 {div_vco post: div_vco bench: no waveforms at *}}

test divbench-garbled {a file with a word for a number fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "time v(out_p) v(fb)"
    puts $channel "0 0 0"
    puts $channel "1e-12 high 0"
    close $channel
    outcome {::amblo::waves::read $path {v(out_p) v(fb)} "div_vco bench"}
} -match glob -result {div_vco bench: * line 3 holds 'high', not a number}

test divbench-missing-vector {a file without fb fails} -body {
    set path [file join $scratch nofb.txt]
    set channel [open $path w]
    puts $channel "time v(out_p)"
    puts $channel "0 0"
    close $channel
    outcome {::amblo::waves::read $path {v(out_p) v(fb)} "div_vco bench"}
} -match glob -result {div_vco bench: * names 'time v(out_p)', expected 'time v(out_p) v(fb)'}

# Sweep, from made-up waveforms
# Return sweep columns whose fb holds the given count at each step, and whose
# supply draws a known current at each step, 1 mA at the first
proc sweep_columns {counts_by_step} {
    set columns [dict create time {} v(in_p) {} v(fb) {} i(vdd) {}]
    set spans [::amblo::divbench::step_spans]
    set in_edges {}
    set fb_edges {}
    foreach span $spans count $counts_by_step {
        lassign $span frequency start stop
        set period [expr {1.0 / ($frequency * 1e9)}]
        set t [expr {$start + 0.25 * $period}]
        set n 0
        while {$t < $stop - 1e-15} {
            lappend in_edges $t
            if {$n % $count == 0} {
                lappend fb_edges [expr {$t + 0.1 * $period}]
            }
            incr n
            set t [expr {$t + $period}]
        }
    }
    set all [lsort -real [concat $in_edges $fb_edges]]
    dict lappend columns time 0.0
    dict lappend columns v(in_p) 0.0
    dict lappend columns v(fb) 0.0
    dict lappend columns i(vdd) -1e-3
    foreach edge $all {
        set in [expr {$edge in $in_edges}]
        foreach dt {-2e-12 2e-12 20e-12} level {0 1 0} {
            dict lappend columns time [expr {$edge + $dt}]
            dict lappend columns v(in_p) [expr {$in ? 1.2 * $level : 0.0}]
            dict lappend columns v(fb) [expr {$in ? 0.0 : 1.2 * $level}]
            dict lappend columns i(vdd) [expr {$edge < [lindex $spans 0 2] ? -1e-3 : -2e-3}]
        }
    }
    dict lappend columns time [lindex $spans end 2]
    dict lappend columns v(in_p) 0.0
    dict lappend columns v(fb) 0.0
    dict lappend columns i(vdd) -2e-3
    return $columns
}

test divbench-sweep-all {a divider that holds 25 at every step reads the top step and 1 mA} -body {
    lassign [::amblo::divbench::measure_sweep [sweep_columns [lrepeat 13 25]] 1.2] figures passed
    list [dict get $figures f_max_ghz] [format %.3f [dict get $figures idd_ma]]
} -result {9.0 1.000}

test divbench-sweep-drop {a step that drops a cycle ends f_max below it} -body {
    lassign [::amblo::divbench::measure_sweep [sweep_columns {25 25 25 25 25 24 25 25 25 25 25 25 25}] 1.2] figures passed
    dict get $figures f_max_ghz
} -result 4.5

test divbench-sweep-first {a divider that fails at the first step prints no f_max} -body {
    lassign [::amblo::divbench::measure_sweep [sweep_columns [lrepeat 13 24]] 1.2] figures passed
    dict exists $figures f_max_ghz
} -result 0

test divbench-sweep-last {a divider that fails only at the top step reads the step below} -body {
    lassign [::amblo::divbench::measure_sweep [sweep_columns [concat [lrepeat 12 25] 26]] 1.2] figures passed
    dict get $figures f_max_ghz
} -result 8.0

test divbench-sweep-short {waveforms that end before the last step fail} -body {
    set columns [dict create time {0 1e-9} v(in_p) {0 0} v(fb) {0 0} i(vdd) {0 0}]
    outcome {::amblo::divbench::measure_sweep $columns 1.2}
} -match glob -result {div bench: the waveforms end at 1e-09 s, before the last step}

cleanupTests
file delete -force $scratch
