# Four-phase divider study run

# Usage: tclsh probe.tcl FOLDER FRONT POINT GHZ [KNOBS] [WIRING_FF] [PERIODS]
# The run goes in .run/study/NAME beside FOLDER, NAME being FOLDER's last part.
# FRONT is twisted, retime or ring, POINT is ss, tt or ff. The run drives the
# study cell from an ideal differential source, with WIRING_FF (5 unless
# given) on every internal net, and prints the in_p cycles in each fb period
# and in each period of phase0 after the first, and the mean supply current.
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname [file dirname $here]]]
lappend auto_path [file join $root lib]
package require amblo
source [file join $here cell.tcl]

lassign $argv folder kind point frequency knobs wiring periods
if {$folder eq "" || $frequency eq ""} {
    puts stderr "usage: tclsh probe.tcl FOLDER FRONT POINT GHZ \[KNOBS\] \[WIRING_FF\] \[PERIODS\]"
    exit 2
}
if {$wiring eq ""} { set wiring 5 }
if {$periods eq ""} { set periods 3 }
set points {ss {ss_hot 1.08 125} tt {tt 1.2 27} ff {ff_cold 1.32 -40}}
if {![dict exists $points $point]} {
    puts stderr "probe: no point '$point', which is one of ss, tt and ff"
    exit 2
}
lassign [dict get $points $point] name vdd temp
set limits [::amblo::corners::load [file join $root signoff pll.limits.toml]]

# Write the subcircuit with wiring on every internal net
set ports {vdd vss in_p in_n en fb tap2 tap3 tap4 step1 step2 step3}
set widths [::four_phase::sizes $kind $knobs]
set lines [list ".subckt study [join $ports]"]
set nets {}
foreach entry [::four_phase::devices $kind] {
    lassign $entry device model terminals
    lappend lines "X$device [join $terminals] $model w=[dict get $widths $device]u l=0.13u ng=1 m=1"
    foreach net $terminals {
        if {$net ni $ports && $net ni $nets} { lappend nets $net }
    }
}
set index 0
foreach net [lsort $nets] {
    incr index
    lappend lines "cwire$index $net vss ${wiring}f"
}
lappend lines ".ends"

# Write the run folder, its start-up file and the deck
set hertz [expr {$frequency * 1e9}]
set stop [expr {2e-9 + ($periods + 1) * 25 / $hertz}]
set bench "vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})
bin_p in_p 0 v = time >= 1.5n ? {vdd} / 2 * (1 + tanh(8 * sin(6.283185307 * $hertz * (time - 1.5n)))) : 0
bin_n in_n 0 v = {vdd} - v(in_p)
x1 vdd 0 in_p in_n en fb 0 vdd vdd vdd vdd vdd study
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p $stop 0 10p
wrdata study_waves.txt v(in_p) v(fb) i(vdd) v(x1.phase0)
.endc
.end"
set where [dict create corner $name vdd $vdd temp $temp]
set label [file tail $folder]
set job [::amblo::size::run_job [file dirname $folder] study $label $label $limits $where "[join $lines \n]\n$bench"]
set folder [dict get $job run]

# Run it and count
puts "probe: $kind at $point, $frequency GHz, in $folder"
if {[catch {exec {*}[dict get $job command] > [dict get $job log] 2>@1} message]} {
    puts stderr "probe: ngspice failed: $message"
    exit 1
}
set columns [::amblo::waves::read [file join $folder study_waves.txt] {v(in_p) v(fb) i(vdd) v(x1.phase0)} "study run"]
set times [dict get $columns time]
set middle [expr {$vdd / 2.0}]
set counts [::amblo::divbench::counts $times [dict get $columns v(in_p)] [dict get $columns v(fb)] $middle 1.5e-9]
set phases [::amblo::divbench::counts $times [dict get $columns v(in_p)] [dict get $columns v(x1.phase0)] $middle 2.5e-9]
set sum 0.0
set samples 0
foreach time $times current [dict get $columns i(vdd)] {
    if {$time > 3e-9} {
        set sum [expr {$sum + $current}]
        incr samples
    }
}
puts [format "probe: %s %s %.2f GHz fb {%s} phase0 {%s} idd %.3f mA" $kind $point $frequency \
    $counts [lsort -unique -integer $phases] [expr {-$sum / $samples * 1e3}]]
