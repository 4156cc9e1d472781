# Divider bench post script

# Measure the sweep of one run. Run from the project root with SIGNOFF_DIR
# and SIGNOFF_VDD set. A missing or garbled waveform fails.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "div post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) div_waves.txt] {v(in_p) v(fb) i(vdd)} "div bench"]
    lassign [::amblo::divbench::measure_sweep $columns $env(SIGNOFF_VDD)] figures passed
} message]} {
    puts stderr "div post: $message"
    exit 1
}
puts "div post: steps that divide by 25: [expr {[llength $passed] ? "[join $passed {, }] GHz" : "none"}]"
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
