# VCO bench measurements and post scripts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set tclsh [info nameofexecutable]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-vcobench-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Run one ideal-pulse deck in a folder of its own and return the folder
# A missing ngspice or a failed run is an error, so every test that needs
# the waveforms fails.
proc waves {name} {
    set folder [file join $::scratch $name]
    if {[file isdirectory $folder]} {
        return $folder
    }
    file mkdir $folder
    file copy [file join $::cases vco_pulses_$name.sp] $folder
    if {[auto_execok ngspice] eq ""} {
        error "vcobench.test: ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b vco_pulses_$name.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "vcobench.test: ngspice failed on vco_pulses_$name.sp: $message"
    }
    return $folder
}

# Measure one deck's waveforms as the band bench does
proc measured {name} {
    set columns [::amblo::vcobench::read_waves [file join [waves $name] vco_waves.txt]]
    return [::amblo::vcobench::measure $columns 1.2]
}

# Round a figure for comparison
proc near {value {digits 4}} {
    return [format %.${digits}g $value]
}

# Run a post script in a folder with the given settings
proc post {script folder settings} {
    set names {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP AMBLO_VCO_PREDICTIONS}
    set saved [dict create]
    foreach name $names {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        unset -nocomplain ::env($name)
    }
    set ::env(SIGNOFF_DIR) $folder
    foreach {name value} $settings {
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set here [pwd]
    cd $::root
    set status [catch {exec $::tclsh [file join $::root benches $script] 2>@1} output]
    cd $here
    foreach name $names {
        unset -nocomplain ::env($name)
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        }
    }
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# Write a predictions file with one point's Kvco
proc predictions {name key kvco} {
    set path [file join $::scratch $name.tcl]
    set channel [open $path w]
    puts $channel "set predictions \[dict create\]"
    puts $channel "dict set predictions {$key} {kvco_ghz_v $kvco}"
    close $channel
    return $path
}

# Copy a waveform file with one line replaced
proc damaged {name line text} {
    set folder [file join $::scratch damaged-$name]
    file mkdir $folder
    set channel [open [file join [waves known] vco_waves.txt] r]
    set lines [split [read $channel] \n]
    close $channel
    set lines [lreplace $lines $line $line $text]
    set channel [open [file join $folder vco_waves.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    return $folder
}

puts "vcobench.test: edges and frequencies"

test vcobench-crossings-rise {rising crossings interpolate between points} -body {
    ::amblo::vcobench::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 rise
} -result {0.5 2.5}

test vcobench-crossings-fall {falling crossings after a time} -body {
    ::amblo::vcobench::crossings {0 1 2 3 4} {0 1 0 1 0} 0.5 fall 2.0
} -result {3.5}

test vcobench-frequency-few {two edges make a stopped step} -body {
    ::amblo::vcobench::frequency {1e-9 2e-9}
} -result 0.0

test vcobench-settled-steady {even periods give their frequency} -body {
    near [::amblo::vcobench::settled_frequency {1e-9 2e-9 3e-9 4e-9 5e-9} 5.5e-9]
} -result 1e+09

test vcobench-settled-rising {periods that shrink by more than 3 % have not settled} -body {
    ::amblo::vcobench::settled_frequency {0 1.00e-9 2.00e-9 2.96e-9 3.92e-9} 4.0e-9
} -result {}

test vcobench-settled-falling {periods that grow by more than 3 % have not settled} -body {
    ::amblo::vcobench::settled_frequency {0 0.96e-9 1.92e-9 2.92e-9 3.92e-9} 4.0e-9
} -result {}

test vcobench-settled-within {periods 2 % apart have settled, at the later ones} -body {
    near [::amblo::vcobench::settled_frequency {0 1.00e-9 2.00e-9 2.98e-9 3.96e-9} 4.0e-9]
} -result 1.02e+09

test vcobench-settled-stops {edges that end early have not settled} -body {
    ::amblo::vcobench::settled_frequency {1e-9 2e-9 3e-9 4e-9} 6.1e-9
} -result {}

test vcobench-mean-current-late {a window after the last point fails} -body {
    outcome {::amblo::vcobench::mean_current {0 1 2} {-1 -1 -1} 3}
} -result {vco bench: the waveforms end before the measurement window}

test vcobench-skew-late {out_n 2 ps after half a period gives 2 ps} -body {
    near [expr {1e12 * [::amblo::vcobench::skew {0 1e-9} {0.502e-9 1.502e-9} 1e-9]}]
} -result 2

test vcobench-skew-early {out_n 2 ps before half a period gives -2 ps} -body {
    near [expr {1e12 * [::amblo::vcobench::skew {0 1e-9} {0.498e-9 1.498e-9} 1e-9]}]
} -result -2

puts "vcobench.test: ideal pulse decks through ngspice"

test vcobench-known {known frequencies come back, with Kvco, vctrl, current, skew and start} -body {
    lassign [measured known] figures notes
    set result {}
    foreach name {f_low_ghz f_high_ghz f_top_ghz kvco_ghz_v vctrl_target_v idd_ma out_skew_ps start_ns} {
        lappend result $name [near [dict get $figures $name]]
    }
    list $result $notes
} -result {{f_low_ghz 1 f_high_ghz 3.5 f_top_ghz 4 kvco_ghz_v 2 vctrl_target_v 0.65 idd_ma 1.2 out_skew_ps 2 start_ns 1.008} {}}

test vcobench-edge-low {2.21 GHz at 0.3 V reads just past the 2.2 GHz edge} -body {
    lassign [measured edges] figures notes
    expr {[dict get $figures f_low_ghz] > 2.2 && [dict get $figures f_low_ghz] < 2.211}
} -result 1

test vcobench-edge-high {2.79 GHz at 0.9 V reads just short of the 2.8 GHz edge} -body {
    lassign [measured edges] figures notes
    expr {[dict get $figures f_high_ghz] < 2.8 && [dict get $figures f_high_ghz] > 2.789}
} -result 1

test vcobench-late {a ring that starts 5 ns late keeps its frequencies and shows the late start} -body {
    lassign [measured late] figures notes
    list [near [dict get $figures f_high_ghz]] [near [dict get $figures start_ns]]
} -result {3.5 4.508}

test vcobench-never {a ring that never starts gives no figure at all} -body {
    measured never
} -result {{} {}}

test vcobench-stopped {a ring stopped at 0.3 V that runs above gives f_low 0} -body {
    lassign [measured stopped] figures notes
    list [dict get $figures f_low_ghz] [near [dict get $figures f_high_ghz]]
} -result {0.0 3.5}

test vcobench-drift {steps still settling or stopping in the window give no figure and a note} -body {
    lassign [measured drift] figures notes
    list [dict exists $figures f_low_ghz] [dict exists $figures f_top_ghz] $notes
} -result {0 0 {{step 0.3 has not settled by the end of the run} {step vdd has not settled by the end of the run}}}

test vcobench-slowing-low {a lowest step still slowing down gives its later frequency as f_low, with a note} -body {
    lassign [measured slowing] figures notes
    set f [dict get $figures f_low_ghz]
    list [expr {$f >= 1.0 && $f < 1.03}] [lindex $notes end]
} -result {1 {step 0.3 is still slowing down, so f_low_ghz is its later frequency, which bounds it from above}}

test vcobench-slowing-high {a 0.9 V step still slowing down gives no f_high, while Kvco stands} -body {
    lassign [measured slowing] figures notes
    list [dict exists $figures f_high_ghz] [near [dict get $figures kvco_ghz_v]]
} -result {0 2}

test vcobench-bound-order {the bound takes the later periods, whichever half is longer} -body {
    set slowing [::amblo::vcobench::slowing_bound {0 1e-9 2e-9 3.2e-9 4.4e-9} 4.5e-9]
    set speeding [::amblo::vcobench::slowing_bound {0 1.2e-9 2.4e-9 3.4e-9 4.4e-9} 4.5e-9]
    list [near $slowing] $speeding
} -result {8.333e+08 {}}

test vcobench-bound-share {periods 2 % longer give no bound, 4 % longer give one} -body {
    set inside [::amblo::vcobench::slowing_bound {0 1e-9 2e-9 3.02e-9 4.04e-9} 4.5e-9]
    set past [::amblo::vcobench::slowing_bound {0 1e-9 2e-9 3.04e-9 4.08e-9} 4.5e-9]
    list $inside [near $past]
} -result {{} 9.615e+08}

puts "vcobench.test: reading waveforms"

test vcobench-read-missing {a missing waveform file fails} -body {
    outcome {::amblo::vcobench::read_waves [file join $scratch nothere vco_waves.txt]}
} -match glob -result {vco bench: no waveforms at *}

test vcobench-read-header {a header that names other vectors fails} -body {
    set folder [damaged header 0 "time v(en) v(op1)"]
    outcome {::amblo::vcobench::read_waves [file join $folder vco_waves.txt]}
} -match glob -result {*names 'time v(en) v(op1)', expected*}

test vcobench-read-word {a word among the numbers fails} -body {
    set folder [damaged word 5 "1e-11 0 0 0 garbage 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0"]
    outcome {::amblo::vcobench::read_waves [file join $folder vco_waves.txt]}
} -match glob -result {*line 6 holds 'garbage', not a number}

test vcobench-read-short {a short line fails} -body {
    set folder [damaged short 5 "1e-11 0 0"]
    outcome {::amblo::vcobench::read_waves [file join $folder vco_waves.txt]}
} -match glob -result {*line 6 has 3 fields, expected 26}

test vcobench-read-empty {a file with only its header fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set channel [open [file join [waves known] vco_waves.txt] r]
    gets $channel header
    close $channel
    set channel [open [file join $folder vco_waves.txt] w]
    puts $channel $header
    close $channel
    outcome {::amblo::vcobench::read_waves [file join $folder vco_waves.txt]}
} -match glob -result {*holds no time points}

test vcobench-measure-short-run {a run that ends before the window fails} -body {
    set columns [dict create time {0 1e-9} v(en) {0 1}]
    for {set k 1} {$k <= 8} {incr k} {
        dict set columns v(op$k) {0 0}
        dict set columns v(on$k) {0 0}
        dict set columns i(vdd$k) {0 0}
    }
    outcome {::amblo::vcobench::measure $columns 1.2}
} -match glob -result {vco bench: the waveforms end at 1e-09 s, before the measurement window}

puts "vcobench.test: post scripts"

set point {SIGNOFF_VDD 1.2 SIGNOFF_CORNER tt SIGNOFF_TEMP 27}

test vcobench-post-above {a prediction 25 % above the simulated Kvco reads 25 %} -body {
    set path [predictions above {tt 1.2 27} 2.5]
    lassign [post vco_post.tcl [waves known] [list {*}$point AMBLO_VCO_PREDICTIONS $path]] status output
    regexp {kvco_error_pct = (\S+)} $output -> error
    list $status [format %.3g $error]
} -result {0 25}

test vcobench-post-below {a prediction 25 % below the simulated Kvco reads 25 %} -body {
    set path [predictions below {tt 1.2 27} 1.5]
    lassign [post vco_post.tcl [waves known] [list {*}$point AMBLO_VCO_PREDICTIONS $path]] status output
    regexp {kvco_error_pct = (\S+)} $output -> error
    list $status [format %.3g $error]
} -result {0 25}

test vcobench-post-figures {the post script prints the band figures} -body {
    set path [predictions figures {tt 1.2 27} 2.0]
    lassign [post vco_post.tcl [waves known] [list {*}$point AMBLO_VCO_PREDICTIONS $path]] status output
    list $status [regexp -inline {f_low_ghz = \S+} $output] [regexp -inline {f_high_ghz = \S+} $output]
} -result {0 {{f_low_ghz = 1}} {{f_high_ghz = 3.5}}}

test vcobench-post-missing-point {a point that has no prediction fails} -body {
    set path [predictions other {tt 1.08 -40} 2.0]
    lassign [post vco_post.tcl [waves known] [list {*}$point AMBLO_VCO_PREDICTIONS $path]] status output
    list $status [string match "*has no prediction*tt 1.2 27*" $output]
} -result {1 1}

test vcobench-post-missing-file {a missing predictions file fails} -body {
    lassign [post vco_post.tcl [waves known] [list {*}$point AMBLO_VCO_PREDICTIONS [file join $scratch none.tcl]]] status output
    list $status [string match "*not found*" $output]
} -result {1 1}

test vcobench-post-garbled {a garbled waveform file fails} -body {
    set folder [damaged post 7 "1e-11 oops"]
    lassign [post vco_post.tcl $folder $point] status output
    list $status [string match "vco post: *line 8*" $output]
} -result {1 1}

test vcobench-post-no-waves {a run folder without waveforms fails} -body {
    file mkdir [file join $scratch bare]
    lassign [post vco_post.tcl [file join $scratch bare] $point] status output
    list $status [string match "vco post: *no waveforms at*" $output]
} -result {1 1}

test vcobench-post-no-corner {a run without SIGNOFF_CORNER fails} -body {
    lassign [post vco_post.tcl [waves known] {SIGNOFF_VDD 1.2 SIGNOFF_TEMP 27}] status output
    list $status $output
} -result {1 {vco post: SIGNOFF_CORNER is not set}}

test vcobench-post-never {a ring that never runs prints no figure and passes the run to the rows} -body {
    lassign [post vco_post.tcl [waves never] $point] status output
    list $status [regexp {=} $output]
} -result {0 0}

test vcobench-skew-post {the skew bench reads out_n 1.5 ps early as 1.5 ps} -body {
    lassign [post vco_skew_post.tcl [waves skew] {SIGNOFF_VDD 1.2}] status output
    regexp {out_skew_ps = (\S+)} $output -> skew
    list $status [format %.3g $skew]
} -result {0 1.5}

test vcobench-skew-post-garbled {the skew post script fails a waveform file of the band bench} -body {
    set folder [file join $scratch skew-garbled]
    file mkdir $folder
    file copy -force [file join [waves known] vco_waves.txt] [file join $folder vco_skew_waves.txt]
    lassign [post vco_skew_post.tcl $folder {SIGNOFF_VDD 1.2}] status output
    list $status [string match "vco skew post: *expected*" $output]
} -result {1 1}

test vcobench-skew-post-missing {the skew post script fails a run folder without waveforms} -body {
    file mkdir [file join $scratch skew-bare]
    lassign [post vco_skew_post.tcl [file join $scratch skew-bare] {SIGNOFF_VDD 1.2}] status output
    list $status [string match "vco skew post: *no waveforms at*" $output]
} -result {1 1}

test vcobench-skew-unbracketed {steps that don't bracket 2.5 GHz give no skew} -body {
    set columns [::amblo::vcobench::read_waves [file join [waves skew] vco_skew_waves.txt] 2]
    lassign [::amblo::vcobench::step_rows $columns 1.2 {0.5 0.65} 8e-9] rows notes
    ::amblo::vcobench::at_target [lrange $rows 1 1] {0.65} 1
} -result {}

file delete -force $scratch
cleanupTests
