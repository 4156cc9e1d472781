# VCO bench post script

# Measure the waveforms of one run and compare Kvco with amblo's prediction
# at the run's point. Run from the project root with SIGNOFF_DIR, SIGNOFF_VDD,
# SIGNOFF_CORNER and SIGNOFF_TEMP set. A missing prediction or waveform fails.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SIGNOFF_TEMP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "vco post: $name is not set"
        exit 1
    }
}
set predictions_file [file join $root design vco_predictions.tcl]
if {[info exists env(AMBLO_VCO_PREDICTIONS)]} {
    set predictions_file $env(AMBLO_VCO_PREDICTIONS)
}

if {[catch {
    set columns [::amblo::vcobench::read_waves [file join $env(SIGNOFF_DIR) vco_waves.txt]]
    lassign [::amblo::vcobench::measure $columns $env(SIGNOFF_VDD)] figures notes
} message]} {
    puts stderr "vco post: $message"
    exit 1
}
foreach note $notes {
    puts "vco post: $note"
}

# Print the figures
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}

# Compare Kvco with its prediction
if {[dict exists $figures kvco_ghz_v]} {
    if {[catch {
        set loaded [::amblo::predictions::load $predictions_file]
        set predicted [::amblo::predictions::figure $loaded $env(SIGNOFF_CORNER) $env(SIGNOFF_VDD) $env(SIGNOFF_TEMP) kvco_ghz_v]
    } message]} {
        puts stderr "vco post: $message"
        exit 1
    }
    set simulated [dict get $figures kvco_ghz_v]
    puts [format "kvco_predicted_ghz_v = %.6g" $predicted]
    puts [format "kvco_error_pct = %.6g" [expr {100.0 * abs($predicted - $simulated) / $simulated}]]
}
