# Divider restart bench post script

# Count the VCO's edges in each fb period of one run with vctrl at 0 V.
# Run from the project root with SIGNOFF_DIR and SIGNOFF_VDD set. A missing
# or garbled waveform fails, and so do fewer than two fb periods after the
# first fb edge.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "div_restart post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) div_restart_waves.txt] {v(out_p) v(fb)} "div_restart bench"]
    set least [dict get $::amblo::divbench::bench_periods div_restart]
    set figures [::amblo::divbench::measure_vco $columns $env(SIGNOFF_VDD) $least "div_restart bench"]
} message]} {
    puts stderr "div_restart post: $message"
    exit 1
}
puts "div_restart post: [dict get $figures periods] fb periods counted, at least $least needed"
foreach name {ratio_ok f_vco_ghz} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
