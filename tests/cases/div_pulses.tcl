# Divider bench fixtures

# Write the ideal-pulse decks that tests/divbench.test runs in place of the
# VCO and divider. Each deck writes div_vco_waves.txt from a 2.5 GHz pulse
# source on out_p and a PWL source on fb whose rising edges follow a list of
# counts. Run it from the project root when a case changes:
# tclsh tests/cases/div_pulses.tcl

set folder [file dirname [file normalize [info script]]]

# Write one deck: fb rises a quarter period after the first out_p edge past
# 2 ns, then once after each count of out_p periods
proc deck {name about counts} {
    set period 400e-12
    set first [expr {2e-9 + 0.5 * $period}]
    set edges [list [expr {$first + 0.25 * $period}]]
    set at [lindex $edges 0]
    foreach count $counts {
        set at [expr {$at + $count * $period}]
        lappend edges $at
    }
    set points {0 0}
    foreach edge $edges {
        lappend points [format %.6g [expr {$edge - 10e-12}]] 0 [format %.6g [expr {$edge + 10e-12}]] {{vdd}}
        lappend points [format %.6g [expr {$edge + 2e-9}]] {{vdd}} [format %.6g [expr {$edge + 2.02e-9}]] 0
    }
    set stop [expr {[lindex $edges end] + 2.5e-9}]
    set lines [list "* $about" \
        "* Written by tests/cases/div_pulses.tcl; rebuild it with that script instead of editing it." \
        ".param vdd=1.2" \
        [format "vout out_p 0 pulse(0 {vdd} %.6g 20p 20p %.6g %.6g)" [expr {$first - 10e-12}] [expr {$period / 2.0 - 20e-12}] $period] \
        "rout out_p 0 1k" \
        "vfb fb 0 pwl([join $points { }])" "rfb fb 0 1k" \
        ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        [format "tran 10p %.6g 0 10p" $stop] "wrdata div_vco_waves.txt v(out_p) v(fb)" ".endc" ".end"]
    set channel [open [file join $::folder div_pulses_$name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    puts "div_pulses: wrote tests/cases/div_pulses_$name.sp"
}

deck good "Nine fb periods of 25 cycles" {25 25 25 25 25 25 25 25 25}
deck dropped "Nine fb periods of 25 cycles but the fifth, which holds 24" {25 25 25 25 24 25 25 25 25}
deck extra "Nine fb periods of 25 cycles but the last, which holds 26" {25 25 25 25 25 25 25 25 26}
deck few "Seven fb periods of 25 cycles" {25 25 25 25 25 25 25}
