# PFD bench post script

# Measure the waveforms of one run. Run from the project root with
# SIGNOFF_DIR and SIGNOFF_VDD set. A missing or garbled waveform fails.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "pfd post: $name is not set"
        exit 1
    }
}

# Measure and print
if {[catch {
    set columns [::amblo::waves::read [file join $env(SIGNOFF_DIR) pfd_waves.txt] $::amblo::pfdbench::vectors "pfd bench"]
    set figures [::amblo::pfdbench::measure $columns $env(SIGNOFF_VDD)]
} message]} {
    puts stderr "pfd post: $message"
    exit 1
}
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
