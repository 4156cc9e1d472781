# PFD and pump bench post script

# Measure the charges of one run. Run from the project root with SIGNOFF_DIR
# and SIGNOFF_VDD set. A missing or garbled waveform fails.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "pfdcp post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) pfdcp_waves.txt] $::amblo::pfdbench::pump_vectors "pfdcp bench"]
    set figures [::amblo::pfdbench::measure_pump $columns $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "pfdcp post: $message"
    exit 1
}
puts [format "pfdcp post: the worst offset is at %g V, the worst gain error at %g V" \
    [dict get $figures offset_out_v] [dict get $figures gain_out_v]]
foreach name {offset_ps offset_signed_ps gain_error_pct} {
    puts [format "%s = %.6g" $name [dict get $figures $name]]
}

# Print each level's signed offset, named by its millivolts
dict for {out zero} [dict get $figures levels] {
    puts [format "offset_%dmv_ps = %.6g" [expr {round($out * 1000)}] $zero]
}
