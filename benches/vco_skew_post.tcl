# VCO skew bench post script

# Measure the skew at 2.5 GHz between the bench's two control steps. Run
# from the project root with SIGNOFF_DIR and SIGNOFF_VDD set. A missing or
# garbled waveform file fails, and a run whose steps don't bracket 2.5 GHz
# prints no skew.

set root [pwd]
lappend auto_path [file join $root lib]
package require amblo

# Read the run's settings
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "vco skew post: $name is not set"
        exit 1
    }
}

# Measure the waveforms
set voltages $::amblo::vcobench::skew_steps
if {[catch {
    set columns [::amblo::vcobench::read_waves [file join $env(SIGNOFF_DIR) vco_skew_waves.txt] [llength $voltages]]
    lassign [::amblo::vcobench::measure_skew $columns $env(SIGNOFF_VDD) $voltages $::amblo::vcobench::skew_start] figures notes
} message]} {
    puts stderr "vco skew post: $message"
    exit 1
}
foreach note $notes {
    puts "vco skew post: $note"
}
if {![dict exists $figures out_skew_ps]} {
    puts "vco skew post: the steps at [join $voltages { V and }] V don't bracket 2.5 GHz, so there is no skew"
}

# Print the figures
dict for {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
