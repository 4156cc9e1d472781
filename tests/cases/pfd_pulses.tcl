# PFD bench fixtures

# Write the ideal-pulse decks that tests/pfdbench.test runs in place of the
# PFD. Each deck writes pfd_waves.txt with the bench's vectors from PWL
# sources whose edges cross mid-supply at known times, and a 12 kohm load
# that draws 100 uA from vdd. Run it from the
# project root when a case changes: tclsh tests/cases/pfd_pulses.tcl

set folder [file dirname [file normalize [info script]]]
set offsets {0 0 -200 -50 -10 -5 0 5 10 50 200}
set rise 20e-12

# Return PWL points for pulses, each {mid-rise mid-fall}, from a low level
proc pwl {pulses {inverted 0}} {
    set low [expr {$inverted ? "{vdd}" : 0}]
    set high [expr {$inverted ? 0 : "{vdd}"}]
    set points [list 0 $low]
    foreach pulse $pulses {
        lassign $pulse up down
        set half [expr {$::rise / 2.0}]
        lappend points [format %.6g [expr {$up - $half}]] $low [format %.6g [expr {$up + $half}]] $high
        lappend points [format %.6g [expr {$down - $half}]] $high [format %.6g [expr {$down + $half}]] $low
    }
    return "pwl([join $points { }])"
}

# Write one deck from a proc that gives each signal's pulses in a cycle
# The proc gets the cycle's index, ref's and fb's edges, and returns a dict
# of up, upb, dn and dnb, each a {mid-rise mid-fall} pair or empty.
proc deck {name about shape {skip {}}} {
    set pulses [dict create ref {} fb {} up {} upb {} dn {} dnb {}]
    set index 0
    foreach offset $::offsets {
        set ref [expr {5e-9 + $index * 10e-9}]
        set fb [expr {$ref + $offset * 1e-12}]
        dict lappend pulses ref [list $ref [expr {$ref + 5e-9}]]
        dict lappend pulses fb [list $fb [expr {$fb + 5e-9}]]
        dict for {signal pair} [$shape $index $ref $fb] {
            if {$pair ne ""} {
                dict lappend pulses $signal $pair
            }
        }
        incr index
    }
    set lines [list "* $about" \
        "* Written by tests/cases/pfd_pulses.tcl; rebuild it with that script instead of editing it." \
        ".param vdd=1.2"]
    set vectors {}
    foreach signal {ref fb up upb dn dnb} {
        if {$signal in $skip} {
            continue
        }
        set inverted [expr {$signal in {upb dnb}}]
        lappend lines "v$signal $signal 0 [pwl [dict get $pulses $signal] $inverted]"
        lappend lines "r$signal $signal 0 1k"
        lappend vectors v($signal)
    }
    lappend lines "vdd vdd 0 {vdd}" "rdd vdd 0 12k"
    lappend vectors i(vdd)
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "tran 1p 110n 0 20p" "wrdata pfd_waves.txt [join $vectors]" ".endc" ".end"
    set channel [open [file join $::folder pfd_pulses_$name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    puts "pfd_pulses: wrote tests/cases/pfd_pulses_$name.sp"
}

# Return an ideal cycle: each output rises 100 ps after its input, both
# fall 400 ps after the later input, and each complement crosses with its
# output, late by the given skews
proc ideal {ref fb {width 400e-12} {error 0.0} {up_skew 0.0} {dn_skew 0.0}} {
    set fall [expr {max($ref, $fb) + $width}]
    set up [list [expr {$ref + 100e-12}] [expr {$fall + $error}]]
    set dn [list [expr {$fb + 100e-12}] $fall]
    set upb [list [expr {[lindex $up 0] + $up_skew}] [expr {[lindex $up 1] + $up_skew}]]
    set dnb [list [lindex $dn 0] [expr {[lindex $dn 1] + $dn_skew}]]
    return [dict create up $up upb $upb dn $dn dnb $dnb]
}

# Known widths: a 300 ps pulse, no width error, upb 3 ps late
proc known {index ref fb} {
    return [ideal $ref $fb 400e-12 0.0 3e-12]
}
deck known "Known pulses: 300 ps at zero offset, no width error, upb 3 ps late" known

# A pulse just short of 250 ps
proc short {index ref fb} {
    return [ideal $ref $fb 349e-12]
}
deck short "A 249 ps pulse at zero offset" short

# The worst width error first, at -200 ps, and last, at 200 ps
proc first {index ref fb} {
    return [ideal $ref $fb 400e-12 [expr {$index == 2 ? 6e-12 : 2e-12}]]
}
deck worst_first "Width error of 6 ps at -200 ps and 2 ps elsewhere" first
proc last {index ref fb} {
    return [ideal $ref $fb 400e-12 [expr {$index == 10 ? -6e-12 : 2e-12}]]
}
deck worst_last "Width error of -6 ps at 200 ps and 2 ps elsewhere" last

# dnb 7 ps late at its rise only, upb 3 ps late at both edges
proc skewed {index ref fb} {
    return [ideal $ref $fb 400e-12 0.0 3e-12 7e-12]
}
deck skewed "upb 3 ps late, dnb 7 ps late when it rises" skewed

# No DN pulse in the cycle at 10 ps
proc gap {index ref fb} {
    set cycle [ideal $ref $fb]
    if {$index == 8} {
        dict set cycle dn {}
        dict set cycle dnb {}
    }
    return $cycle
}
deck no_dn "No DN pulse in the cycle at 10 ps" gap

# No dnb vector at all
deck no_dnb "The deck writes no dnb" known dnb
