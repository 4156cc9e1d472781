# Divider and VCO bench post script

# Count the VCO's edges in each fb period of one run. Run from the project
# root with SIGNOFF_DIR and SIGNOFF_VDD set. A missing or garbled waveform
# fails, and so do fewer than eight fb periods after the first fb edge.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "div_vco post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) div_vco_waves.txt] {v(out_p) v(fb)} "div_vco bench"]
    set least [dict get $::amblo::divbench::bench_periods div_vco]
    set figures [::amblo::divbench::measure_vco $columns $env(SIGNOFF_VDD) $least "div_vco bench"]
} message]} {
    puts stderr "div_vco post: $message"
    exit 1
}
puts "div_vco post: [dict get $figures periods] fb periods counted, at least $least needed"
foreach name {ratio_ok f_vco_ghz} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}
