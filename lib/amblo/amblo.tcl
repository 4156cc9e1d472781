# amblo package

package require Tcl 8.6

namespace eval ::amblo {
    variable home [file dirname [file normalize [info script]]]
}

# Load parts
foreach part {topology kit sizes emit corners budget gmid loop predictions size vcobench logic waves pfdbench divbench} {
    source [file join $::amblo::home $part.tcl]
}
unset part

package provide amblo 0.1
