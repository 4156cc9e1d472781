# Waveform files

namespace eval ::amblo::waves {
    # Read a file that ngspice's wrdata wrote with one time scale
    # The first line names the vectors, which must be the expected ones in
    # order; every other line holds one number each.
    proc read {path expected what} {
        if {![file isfile $path]} {
            error "$what: no waveforms at $path"
        }
        set channel [open $path r]
        gets $channel header
        set names [string tolower [regsub -all {\s+} [string trim $header] " "]]
        set expected [concat time $expected]
        if {$names ne $expected} {
            close $channel
            error "$what: $path names '$names', expected '$expected'"
        }
        set columns [dict create]
        foreach name $expected {
            dict set columns $name {}
        }
        set number 1
        while {[gets $channel line] >= 0} {
            incr number
            if {[string trim $line] eq ""} {
                continue
            }
            if {[llength $line] != [llength $expected]} {
                close $channel
                error "$what: $path line $number has [llength $line] fields, expected [llength $expected]"
            }
            foreach name $expected value $line {
                if {![string is double -strict $value]} {
                    close $channel
                    error "$what: $path line $number holds '$value', not a number"
                }
                dict lappend columns $name $value
            }
        }
        close $channel
        if {[llength [dict get $columns time]] < 2} {
            error "$what: $path holds no time points"
        }
        return $columns
    }
}
