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
proc waves {bench name} {
    set folder [file join $::scratch ${bench}_$name]
    if {[file isdirectory $folder]} {
        return $folder
    }
    file mkdir $folder
    set deck ${bench}_pulses_$name.sp
    file copy [file join $::cases $deck] $folder
    if {[auto_execok ngspice] eq ""} {
        error "divbench.test: ngspice is not on PATH"
    }
    puts "divbench: running $deck"
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "divbench.test: ngspice failed on $deck: $message"
    }
    return $folder
}

# Run a bench's post script on a folder
proc post {bench folder {vdd 1.2}} {
    puts "divbench: running div_count_post.tcl $bench on [file tail $folder]"
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd $::tclsh [file join $::root benches div_count_post.tcl] $bench 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

# Return the figure lines of a post script's output
proc figures {output} {
    return [regexp -all -inline -line {^\w+ = \S+$} $output]
}

# Write a waveform file of the given lines into a folder of its own
proc written {bench name lines} {
    set folder [file join $::scratch ${bench}_$name]
    file mkdir $folder
    set channel [open [file join $folder ${bench}_waves.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

# Return a bench deck's lines outside comments
proc deck_lines {bench} {
    set channel [open [file join $::root benches $bench.sp] r]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] ne "" && [string index $line 0] ne "*"} {
            lappend lines [string trim $line]
        }
    }
    close $channel
    return $lines
}

# Return the divider's nodes in a deck, checked against the cell's ports
proc divider_nodes {bench} {
    set line [lsearch -inline -regexp [deck_lines $bench] {^xdiv\s}]
    set nodes [lrange $line 1 end-1]
    set ports [::amblo::topology::cell div ports]
    if {[llength $nodes] != [llength $ports] || [lindex $line end] ne "div"} {
        error "$bench.sp: the divider's line '$line' does not match its ports '$ports'"
    }
    return $nodes
}

# Counting at the top frequency
puts "divbench.test: counting at the top frequency"
test divbench-good {nine periods of 25 give ratio_ok = 1 and the VCO's 2.5 GHz} -body {
    lassign [post div_vco [waves div_vco good]] status output
    list $status [figures $output]
} -result {0 {{ratio_ok = 1} {f_vco_ghz = 2.5}}}

test divbench-least {eight periods of 25, where the bench stops, give ratio_ok = 1} -body {
    lassign [post div_vco [waves div_vco least]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 1}}

test divbench-dropped {a period that holds 24 gives ratio_ok = 0} -body {
    lassign [post div_vco [waves div_vco dropped]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 0}}

test divbench-extra-last {a last period that holds 26 gives ratio_ok = 0} -body {
    lassign [post div_vco [waves div_vco extra]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 0}}

test divbench-few {seven good periods, one short of eight, fail with no figure} -body {
    lassign [post div_vco [waves div_vco few]] status output
    list $status [figures $output] $output
} -match glob -result {1 {} {*div_vco post: div_vco bench: fb rises 8 times up to *, which leaves 7 periods after the first edge, fewer than the 8 counted}}

test divbench-counts {the counts follow the periods edge by edge} -body {
    set columns [::amblo::waves::read [file join [waves div_vco dropped] div_vco_waves.txt] {v(out_p) v(fb)} "div_vco bench"]
    ::amblo::divbench::counts [dict get $columns time] [dict get $columns v(out_p)] [dict get $columns v(fb)] 0.6 0
} -result {25 25 25 25 24 25 25 25 25}

# Counting at the bottom frequency
puts "divbench.test: counting at the bottom frequency"
test divbench-restart-good {two periods of 25, where the bench stops, give ratio_ok = 1 and the VCO's 0.8 GHz} -body {
    lassign [post div_restart [waves div_restart good]] status output
    list $status [figures $output]
} -result {0 {{ratio_ok = 1} {f_vco_ghz = 0.8}}}

test divbench-restart-dropped {a period that holds 24 gives ratio_ok = 0} -body {
    lassign [post div_restart [waves div_restart dropped]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 0}}

test divbench-restart-extra {a period that holds 26 gives ratio_ok = 0} -body {
    lassign [post div_restart [waves div_restart extra]] status output
    list $status [lindex [figures $output] 0]
} -result {0 {ratio_ok = 0}}

test divbench-restart-few {one period, one short of two, fails with no figure} -body {
    lassign [post div_restart [waves div_restart few]] status output
    list $status [figures $output] $output
} -match glob -result {1 {} {*div_restart post: div_restart bench: fb rises 2 times up to *, which leaves 1 periods after the first edge, fewer than the 2 counted}}

test divbench-restart-dead {an fb that never rises fails with no figure} -body {
    lassign [post div_restart [waves div_restart dead]] status output
    list $status [figures $output] $output
} -match glob -result {1 {} {*div_restart post: div_restart bench: fb rises 0 times up to 5e-08 s, which leaves 0 periods after the first edge, fewer than the 2 counted}}

# Broken inputs, for each post script
puts "divbench.test: broken waveform files"
foreach bench {div_vco div_restart} {
    test divbench-$bench-missing "a folder without waveforms fails $bench" -body {
        file mkdir [file join $scratch ${bench}_empty]
        post $bench [file join $scratch ${bench}_empty]
    } -match glob -result "1 {*$bench post: $bench bench: no waveforms at *}"

    test divbench-$bench-garbled "a word for a number fails $bench" -body {
        lassign [post $bench [written $bench garbled {{time v(out_p) v(fb)} {0 0 0} {1e-12 high 0}}]] status output
        list $status [figures $output] $output
    } -match glob -result "1 {} {*$bench post: $bench bench: * line 3 holds 'high', not a number}"

    test divbench-$bench-cut "a last line cut short fails $bench" -body {
        lassign [post $bench [written $bench cut {{time v(out_p) v(fb)} {0 0 0} {1e-12 1.2 0} {2e-12 1.2}}]] status output
        list $status [figures $output] $output
    } -match glob -result "1 {} {*$bench post: $bench bench: * line 4 has 2 fields, expected 3}"

    test divbench-$bench-no-fb "a file without fb fails $bench" -body {
        lassign [post $bench [written $bench nofb {{time v(out_p)} {0 0}}]] status output
        list $status $output
    } -match glob -result "1 {*$bench post: $bench bench: * names 'time v(out_p)', expected 'time v(out_p) v(fb)'}"
}

# The post script's argument
puts "divbench.test: the post script's bench argument"
test divbench-post-unknown {a bench that the post script does not count fails} -body {
    lassign [post div [waves div_vco good]] status output
    list $status $output
} -match glob -result {1 {div count post: give one bench of div_vco or div_restart, not 'div'}}

test divbench-post-none {a post script run without a bench fails} -body {
    set status [catch {exec env SIGNOFF_DIR=[waves div_vco good] SIGNOFF_VDD=1.2 $::tclsh [file join $::root benches div_count_post.tcl] 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {div count post: give one bench of div_vco or div_restart, not ''}}

# Bench decks
puts "divbench.test: the bench decks"
foreach bench {div_vco div_restart} {
    test divbench-$bench-ports "$bench joins the divider to the VCO's outputs on the cell's ports" -body {
        lrange [divider_nodes $bench] 0 5
    } -result {vdd 0 out_p out_n en fb}

    test divbench-$bench-counter "the edge counter of $bench stops one fb edge past the periods counted" -body {
        set lines [deck_lines $bench]
        set stages [llength [lsearch -all -regexp $lines {^aedge\d+\s.*\sstage$}]]
        set stop [lsearch -regexp $lines {^stop when v\(done\) > 0\.5$}]
        set tran [lsearch -regexp $lines {^tran 10p \S+ 0 10p$}]
        list [expr {$stages - [dict get $::amblo::divbench::bench_periods $bench]}] [expr {$stop >= 0 && $stop < $tran}]
    } -result {1 1}

    test divbench-$bench-writes "$bench writes the file that its post script reads" -body {
        expr {"wrdata ${bench}_waves.txt v(out_p) v(fb)" in [deck_lines $bench]}
    } -result 1
}

# Counts of other users
puts "divbench.test: counts for the sweep and the sizing check"
test divbench-ratio-default {without a least count, seven periods still give 0 for the sweep and the sizing check} -body {
    list [::amblo::divbench::ratio_ok [lrepeat 7 25]] [::amblo::divbench::ratio_ok [lrepeat 8 25]] [::amblo::divbench::ratio_ok {25 25} 2]
} -result {0 1 1}

# Sweep, from made-up waveforms
puts "divbench.test: the sweep from made-up edges"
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
