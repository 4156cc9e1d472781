# Divider count post script

# Count the VCO's edges in each fb period of one run of div_vco, at vctrl =
# vdd, or div_restart, at vctrl = 0 V, named as the only argument. Run from
# the project root with SIGNOFF_DIR and SIGNOFF_VDD set. A missing or garbled
# waveform fails, and so do fewer fb periods after the first fb edge than
# the bench counts.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the bench and the run's settings
set bench [lindex $argv 0]
if {[llength $argv] != 1 || ![dict exists $::amblo::divbench::bench_periods $bench]} {
    puts stderr "div count post: give one bench of [join [dict keys $::amblo::divbench::bench_periods] { or }], not '$argv'"
    exit 1
}
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "$bench post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) ${bench}_waves.txt] {v(out_p) v(fb)} "$bench bench"]
    set least [dict get $::amblo::divbench::bench_periods $bench]
    set figures [::amblo::divbench::measure_vco $columns $env(SIGNOFF_VDD) $least "$bench bench"]
} message]} {
    puts stderr "$bench post: $message"
    exit 1
}
puts "$bench post: [dict get $figures periods] fb periods counted, at least $least needed"
foreach name {ratio_ok f_vco_ghz} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
