# Divider bench fixtures

# Write the ideal-pulse decks that tests/divbench.test runs in place of the
# VCO and divider. Each deck writes its bench's waveform file from a pulse
# source on out_p and a PWL source on fb whose rising edges follow a list of
# counts. Run it from the project root when a case changes:
# tclsh tests/cases/div_pulses.tcl

set folder [file dirname [file normalize [info script]]]

# Write one deck: fb rises a quarter period after the first out_p edge past
# 2 ns, then once after each count of out_p periods. A count list of none
# holds fb low throughout.
proc deck {bench name about period counts} {
    set first [expr {2e-9 + 0.5 * $period}]
    set edges {}
    if {$counts ne "none"} {
        set edges [list [expr {$first + 0.25 * $period}]]
        set at [lindex $edges 0]
        foreach count $counts {
            set at [expr {$at + $count * $period}]
            lappend edges $at
        }
    }
    set points {0 0}
    foreach edge $edges {
        lappend points [format %.6g [expr {$edge - 10e-12}]] 0 [format %.6g [expr {$edge + 10e-12}]] {{vdd}}
        lappend points [format %.6g [expr {$edge + 2e-9}]] {{vdd}} [format %.6g [expr {$edge + 2.02e-9}]] 0
    }
    if {[llength $edges] == 0} {
        set stop 50e-9
    } else {
        set stop [expr {[lindex $edges end] + 2.5e-9}]
    }
    set lines [list "* $about" \
        "* Written by tests/cases/div_pulses.tcl; rebuild it with that script instead of editing it." \
        ".param vdd=1.2" \
        [format "vout out_p 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)" [expr {$first - 10e-12}] [expr {$period / 2.0 - 20e-12}] $period] \
        "rout out_p 0 1k" \
        "vfb fb 0 pwl([join $points { }])" "rfb fb 0 1k" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        [format "tran 10p %.6g 0 10p" $stop] "wrdata ${bench}_waves.txt v(out_p) v(fb)" ".endc" ".end"]
    set channel [open [file join $::folder ${bench}_pulses_$name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    puts "div_pulses: wrote tests/cases/${bench}_pulses_$name.sp"
}

# Top-frequency cases at 2.5 GHz
deck div_vco good "Nine fb periods of 25 cycles at 2.5 GHz" 400e-12 {25 25 25 25 25 25 25 25 25}
deck div_vco least "Eight fb periods of 25 cycles at 2.5 GHz, as the bench stops" 400e-12 {25 25 25 25 25 25 25 25}
deck div_vco dropped "Nine fb periods of 25 cycles at 2.5 GHz but the fifth, which holds 24" 400e-12 {25 25 25 25 24 25 25 25 25}
deck div_vco extra "Nine fb periods of 25 cycles at 2.5 GHz but the last, which holds 26" 400e-12 {25 25 25 25 25 25 25 25 26}
deck div_vco few "Seven fb periods of 25 cycles at 2.5 GHz" 400e-12 {25 25 25 25 25 25 25}

# Restart cases at 0.8 GHz
deck div_restart good "Two fb periods of 25 cycles at 0.8 GHz, as the bench stops" 1.25e-9 {25 25}
deck div_restart dropped "Two fb periods at 0.8 GHz, the second of which holds 24" 1.25e-9 {25 24}
deck div_restart extra "Two fb periods at 0.8 GHz, the first of which holds 26" 1.25e-9 {26 25}
deck div_restart few "One fb period of 25 cycles at 0.8 GHz" 1.25e-9 {25}
deck div_restart dead "fb held low while out_p runs at 0.8 GHz" 1.25e-9 none
