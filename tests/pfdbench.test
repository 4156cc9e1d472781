# PFD bench measurements and post scripts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set tclsh [info nameofexecutable]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-pfdbench-[pid]]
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
    file copy [file join $::cases pfd_pulses_$name.sp] $folder
    if {[auto_execok ngspice] eq ""} {
        error "pfdbench.test: ngspice is not on PATH"
    }
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b pfd_pulses_$name.sp > ngspice.log 2>@1} message]
    cd $here
    if {$status} {
        error "pfdbench.test: ngspice failed on pfd_pulses_$name.sp: $message"
    }
    return $folder
}

# Measure one deck's waveforms as the post script does, rounded
proc measured {name} {
    set columns [::amblo::waves::read [file join [waves $name] pfd_waves.txt] $::amblo::pfdbench::vectors "pfd bench"]
    set result {}
    dict for {key value} [::amblo::pfdbench::measure $columns 1.2] {
        lappend result $key [format %.1f $value]
    }
    return $result
}

# Run the post script on a folder
proc post {folder {vdd 1.2} {script pfd_post.tcl}} {
    set status [catch {exec env SIGNOFF_DIR=$folder SIGNOFF_VDD=$vdd $::tclsh [file join $::root benches $script] 2>@1} output]
    return [list $status $output]
}

# Known cases
test pfdbench-known {a 300 ps pulse with no width error, upb 3 ps late and 100 uA} -body {
    measured known
} -result {pulse_ps 300.0 width_error_ps 0.0 complement_skew_ps 3.0 idd_ua 100.0}

test pfdbench-short {a pulse of 249 ps reads just under the 250 ps limit} -body {
    dict get [measured short] pulse_ps
} -result 249.0

test pfdbench-worst-first {the worst width error in the first cycle is found} -body {
    dict get [measured worst_first] width_error_ps
} -result 6.0

test pfdbench-worst-last {the worst width error in the last cycle is found, by size} -body {
    dict get [measured worst_last] width_error_ps
} -result 6.0

test pfdbench-skew-worst {the later of the two complements sets the skew} -body {
    dict get [measured skewed] complement_skew_ps
} -result 7.0

# Broken inputs
test pfdbench-missing-pulse {a cycle without a DN pulse fails and names it} -body {
    outcome {measured no_dn}
} -result {pfd bench: dn has 0 pulses in the cycle at 10 ps, expected one}

test pfdbench-missing-vector {a file without dnb fails} -body {
    string match "*names 'time v(ref) v(fb) v(up) v(upb) v(dn) i(vdd)'*" [outcome {measured no_dnb}]
} -result 1

test pfdbench-garbled {a file with a word for a number fails} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "time v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)"
    puts $channel "0 0 0 0 1.2 0 1.2 0"
    puts $channel "1e-12 0 0 zero 1.2 0 1.2 0"
    close $channel
    outcome {::amblo::waves::read $path $::amblo::pfdbench::vectors "pfd bench"}
} -match glob -result {pfd bench: * line 3 holds 'zero', not a number}

test pfdbench-short-run {waveforms that end before the last cycle fail} -body {
    set path [file join $scratch short.txt]
    set channel [open $path w]
    puts $channel "time v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)"
    puts $channel "0 0 0 0 1.2 0 1.2 0"
    puts $channel "50e-9 0 0 0 1.2 0 1.2 0"
    close $channel
    outcome {::amblo::pfdbench::measure [::amblo::waves::read $path $::amblo::pfdbench::vectors "pfd bench"] 1.2}
} -match glob -result {pfd bench: the waveforms end at 5e-08 s, before the last cycle}

# Post script
test pfdbench-post-prints {the post script prints the three figures} -body {
    lassign [post [waves known]] status output
    list $status [regexp -all -line {^(pulse_ps|width_error_ps|complement_skew_ps|idd_ua) = } $output]
} -result {0 4}

test pfdbench-post-missing {the post script fails on a folder without waveforms} -body {
    file mkdir [file join $scratch empty]
    post [file join $scratch empty]
} -result {1 {pfd post: pfd bench: no waveforms at *}} -match glob

# Pump bench from made-up charges
# Return a ramp from 0 to 1.2 V that crosses mid-supply at an edge
proc ramp {t edge} {
    set x [expr {($t - $edge) / 20e-12 + 0.5}]
    return [expr {1.2 * min(1.0, max(0.0, $x))}]
}

# Return columns whose currents put a given charge in each cycle of the pump bench
# ref and fb rise as 20 ps ramps, sampled every 2 ps so that each crossing
# falls where the ramp puts it.
proc pump_columns {charges {offsets {-20e-12 20e-12 1000e-12}}} {
    set columns [dict create time {} v(ref) {} v(fb) {} i(vout1) {} i(vout2) {} i(vout3) {}]
    for {set n 0} {$n <= 27500} {incr n} {
        set t [expr {$n * 2e-12}]
        dict lappend columns time $t
        set cycle [expr {int(floor(($t - 1e-9) / 10e-9))}]
        set edge [expr {5e-9 + $cycle * 10e-9}]
        set index [expr {$cycle - 2}]
        set offset [expr {$index >= 0 && $index < 3 ? [lindex $offsets $index] : 0.0}]
        set ref [expr {$t - $edge < 2.5e-9 ? [ramp $t $edge] : 1.2 - [ramp $t [expr {$edge + 5e-9}]]}]
        set fb [expr {$t - $edge < 2.5e-9 ? [ramp $t [expr {$edge + $offset}]] : 1.2 - [ramp $t [expr {$edge + $offset + 5e-9}]]}]
        dict lappend columns v(ref) [expr {$cycle < 0 ? 0.0 : $ref}]
        dict lappend columns v(fb) [expr {$cycle < 0 ? 0.0 : $fb}]
        foreach name {i(vout1) i(vout2) i(vout3)} level $charges {
            set value 0.0
            if {$index >= 0 && $index < 3 && $t - $edge >= 1e-9 && $t - $edge < 2e-9} {
                set value [expr {[lindex $level $index] / 1e-9}]
            }
            dict lappend columns $name $value
        }
    }
    return $columns
}

# Return a level's charges for a pump of 40 uA whose zero lies at an offset
proc level {zero} {
    set result {}
    foreach offset {-20e-12 20e-12 1000e-12} {
        lappend result [expr {40e-6 * ($offset - $zero)}]
    }
    return $result
}

test pfdbench-pump-known {a 40 uA pump with its zero at 5 ps reads 5 ps and no gain error} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level 5e-12] [level 5e-12] [level 5e-12]]] 1.2]
    list [expr {abs([dict get $figures offset_ps] - 5.0) < 0.1}] [expr {abs([dict get $figures gain_error_pct]) < 0.5}]
} -result {1 1}

test pfdbench-pump-worst-first {the worst offset at 0.3 V is found} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level -12e-12] [level 5e-12] [level 3e-12]]] 1.2]
    list [format %.1f [dict get $figures offset_signed_ps]] [dict get $figures offset_out_v]
} -result {-12.0 0.3}

test pfdbench-pump-worst-last {the worst offset at 0.9 V is found} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level 3e-12] [level 5e-12] [level 35e-12]]] 1.2]
    list [format %.1f [dict get $figures offset_ps]] [dict get $figures offset_out_v]
} -result {35.0 0.9}

test pfdbench-pump-gain {a slope 10 % above the pump current reads 10 %} -body {
    set charges {}
    foreach offset {-20e-12 20e-12} {
        lappend charges [expr {44e-6 * $offset}]
    }
    lappend charges [expr {[lindex $charges 1] + 40e-6 * 980e-12}]
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list $charges $charges $charges]] 1.2]
    expr {abs([dict get $figures gain_error_pct] - 10.0) < 0.5}
} -result 1

test pfdbench-pump-past-limit {a zero at 34.5 ps reads just past the 34 ps limit} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level 2e-12] [level 34.5e-12] [level -3e-12]]] 1.2]
    list [format %.1f [dict get $figures offset_ps]] [dict get $figures offset_out_v] [expr {[dict get $figures offset_ps] > 34.0}]
} -result {34.5 0.6 1}

test pfdbench-pump-positive-first {a positive worst offset at 0.3 V beats a smaller negative one at 0.9 V} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level 30e-12] [level 5e-12] [level -29e-12]]] 1.2]
    list [format %.1f [dict get $figures offset_ps]] [format %.1f [dict get $figures offset_signed_ps]] [dict get $figures offset_out_v]
} -result {30.0 30.0 0.3}

test pfdbench-pump-negative-last {a negative worst offset at 0.9 V beats a smaller positive one at 0.3 V} -body {
    set figures [::amblo::pfdbench::measure_pump [pump_columns [list [level 29e-12] [level 5e-12] [level -30e-12]]] 1.2]
    list [format %.1f [dict get $figures offset_ps]] [format %.1f [dict get $figures offset_signed_ps]] [dict get $figures offset_out_v]
} -result {30.0 -30.0 0.9}

# Write made-up pump columns to a waveform file, less some vectors
proc pump_file {name columns {skip {}}} {
    set names [lsearch -all -inline -not -exact {time v(ref) v(fb) i(vout1) i(vout2) i(vout3)} $skip]
    set path [file join $::scratch $name]
    file mkdir $path
    set channel [open [file join $path pfdcp_waves.txt] w]
    puts $channel [join $names " "]
    set count [llength [dict get $columns time]]
    for {set row 0} {$row < $count} {incr row} {
        set line {}
        foreach vector $names {
            lappend line [lindex [dict get $columns $vector] $row]
        }
        puts $channel [join $line " "]
    }
    close $channel
    return $path
}

# Run the pfdcp post script on a folder
proc pump_post {folder} {
    return [post $folder 1.2 pfdcp_post.tcl]
}

test pfdbench-pump-post-prints {the pfdcp post script prints the offset, its sign and the gain error} -body {
    lassign [pump_post [pump_file pump_good [pump_columns [list [level -8e-12] [level 5e-12] [level 3e-12]]]]] status output
    set levels {}
    foreach {line millivolts value} [regexp -all -inline -line {^offset_(\d+)mv_ps = (\S+)$} $output] {
        lappend levels $millivolts [format %.1f $value]
    }
    list $status [regexp -all -line {^(offset_ps|offset_signed_ps|gain_error_pct) = } $output] $levels
} -result {0 3 {300 -8.0 600 5.0 900 3.0}}

test pfdbench-pump-missing-vector {a pump file without the 0.9 V level's current fails} -body {
    pump_post [pump_file pump_short [pump_columns [list [level 0] [level 0] [level 0]]] i(vout3)]
} -match glob -result {1 {pfdcp post: pfdcp bench: * names 'time v(ref) v(fb) i(vout1) i(vout2)', expected *}}

test pfdbench-pump-garbled {a pump file with a word for a number fails} -body {
    set folder [pump_file pump_garbled [pump_columns [list [level 0] [level 0] [level 0]]]]
    set channel [open [file join $folder pfdcp_waves.txt] a]
    puts $channel "5.6e-08 0 0 nan-ish 0 0"
    close $channel
    pump_post $folder
} -match glob -result {1 {pfdcp post: pfdcp bench: * holds 'nan-ish', not a number*}}

test pfdbench-pump-post-missing {the pfdcp post script fails on a folder without waveforms} -body {
    file mkdir [file join $scratch pump_empty]
    pump_post [file join $scratch pump_empty]
} -match glob -result {1 {pfdcp post: pfdcp bench: no waveforms at *}}

test pfdbench-pump-dead {a pump that gives no more charge for a later fb fails} -body {
    outcome {::amblo::pfdbench::measure_pump [pump_columns [list {2e-15 1e-15 2e-14} [level 0] [level 0]]] 1.2}
} -result {pfdcp bench: the pump at 0.3 V gives no more charge for a later fb}

cleanupTests
file delete -force $scratch
