# VCO bench fixtures

# Write the ideal-pulse decks that tests/vcobench.test runs in place of the
# VCO. Each deck writes vco_waves.txt with the bench's vectors, from pulse
# sources at known frequencies. Run it from the project root when a case
# changes: tclsh tests/cases/vco_pulses.tcl

set folder [file dirname [file normalize [info script]]]

# Return a pulse source line for an output that runs from a delay
proc pulse {name node frequency delay} {
    set period [expr {1.0 / $frequency}]
    set rise 20e-12
    set width [expr {$period / 2.0 - $rise}]
    return [format "%s %s 0 pulse(0 {vdd} %.6g %.6g %.6g %.6g %.6g)" $name $node $delay $rise $rise $width $period]
}

# Write one deck from a list of steps, each {frequency delay skew}
# A frequency of 0 holds both outputs low. A step may instead be a list
# whose first word is "lines" followed by its own source lines.
proc deck {name about steps {stop 12e-9}} {
    set lines [list "* $about" \
        "* Written by tests/cases/vco_pulses.tcl; rebuild it with that script instead of editing it." \
        ".param vdd=1.2" \
        "ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)"]
    set k 0
    set vectors {v(en)}
    foreach step $steps {
        incr k
        lappend lines "vdd$k vdd$k 0 {vdd}" "rload$k vdd$k 0 1k"
        if {[lindex $step 0] eq "lines"} {
            lappend lines {*}[string map [list %K $k] [lrange $step 1 end]]
        } else {
            lassign $step frequency delay skew
            if {$frequency == 0} {
                lappend lines "vop$k op$k 0 0" "von$k on$k 0 0"
            } else {
                set period [expr {1.0 / $frequency}]
                lappend lines [pulse vop$k op$k $frequency $delay]
                lappend lines [pulse von$k on$k $frequency [expr {$delay + $period / 2.0 + $skew}]]
            }
        }
        lappend vectors v(op$k) v(on$k) i(vdd$k)
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        [format "tran 10p %.6g 0 10p" $stop] "wrdata vco_waves.txt [join $vectors]" ".endc" ".end"
    set channel [open [file join $::folder vco_pulses_$name.sp] w]
    puts $channel [join $lines \n]
    close $channel
    puts "vco_pulses: wrote tests/cases/vco_pulses_$name.sp"
}

# Known frequencies, with out_n 2 ps late at the two steps around 2.5 GHz
deck known "Known frequencies: 1.0 to 4.0 GHz, 2.4 and 2.6 GHz at 0.6 V and 0.7 V" {
    {1.0e9 1.0e-9 0}
    {1.5e9 1.0e-9 0}
    {2.0e9 1.0e-9 0}
    {2.4e9 1.5e-9 2e-12}
    {2.6e9 1.0e-9 2e-12}
    {3.0e9 1.0e-9 0}
    {3.5e9 1.0e-9 0}
    {4.0e9 1.0e-9 0}
}

# Just past both band edges
deck edges "Just past the band edges: 2.21 GHz at 0.3 V and 2.79 GHz at 0.9 V" {
    {2.21e9 1.0e-9 0}
    {2.30e9 1.0e-9 0}
    {2.40e9 1.0e-9 0}
    {2.45e9 1.0e-9 0}
    {2.55e9 1.0e-9 0}
    {2.70e9 1.0e-9 0}
    {2.79e9 1.0e-9 0}
    {2.90e9 1.0e-9 0}
}

# Every output starts 5 ns after en
deck late "A ring that starts late: every output from 5 ns" {
    {1.0e9 5e-9 0}
    {1.5e9 5e-9 0}
    {2.0e9 5e-9 0}
    {2.4e9 5e-9 0}
    {2.6e9 5e-9 0}
    {3.0e9 5e-9 0}
    {3.5e9 5e-9 0}
    {4.0e9 5e-9 0}
}

# Nothing ever runs
deck never "A ring that never starts: every output held low" {
    {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0} {0 0 0}
}

# The lowest step is stopped
deck stopped "A ring stopped at 0.3 V that runs at the higher steps" {
    {0 0 0}
    {1.5e9 1.0e-9 0}
    {2.0e9 1.0e-9 0}
    {2.4e9 1.0e-9 0}
    {2.6e9 1.0e-9 0}
    {3.0e9 1.0e-9 0}
    {3.5e9 1.0e-9 0}
    {4.0e9 1.0e-9 0}
}

# The lowest step speeds up from 1.0 GHz to 1.1 GHz at 9 ns, and the
# highest stops at 10 ns
deck drift "A ring still speeding up at 0.3 V, and one that stops at vdd" [list \
    [list lines \
        [pulse va%K a%K 1.0e9 1.0e-9] [pulse vb%K b%K 1.1e9 1.0e-9] \
        "bop%K op%K 0 v = time < 9n ? v(a%K) : v(b%K)" "bon%K on%K 0 v = time < 9n ? v(a%K) : v(b%K)"] \
    {1.5e9 1.0e-9 0} \
    {2.0e9 1.0e-9 0} \
    {2.4e9 1.0e-9 0} \
    {2.6e9 1.0e-9 0} \
    {3.0e9 1.0e-9 0} \
    {3.5e9 1.0e-9 0} \
    [list lines \
        [pulse vc%K c%K 4.0e9 1.0e-9] \
        "bop%K op%K 0 v = time < 10n ? v(c%K) : 0" "bon%K on%K 0 v = 0"]]

# Return the lines of a step that changes frequency at 9 ns
# The later source's edges follow the earlier one's last edge by one of its
# own periods, so that no period in between is short.
proc change {before after} {
    set last [expr {1e-9 + floor((9e-9 - 1e-9) * $before) / $before}]
    set period [expr {1.0 / $after}]
    set delay [expr {fmod($last + $period, $period)}]
    return [list lines [pulse va%K a%K $before 1.0e-9] [pulse vb%K b%K $after $delay] \
        "bop%K op%K 0 v = time < 9n ? v(a%K) : v(b%K)" "bon%K on%K 0 v = time < 9n ? v(a%K) : v(b%K)"]
}

# The lowest and the 0.9 V steps slow down by a tenth at 9 ns
deck slowing "Rings still slowing down at 0.3 V and at 0.9 V" [list \
    [change 1.1e9 1.0e9] \
    {1.5e9 1.0e-9 0} \
    {2.0e9 1.0e-9 0} \
    {2.4e9 1.0e-9 0} \
    {2.6e9 1.0e-9 0} \
    {3.0e9 1.0e-9 0} \
    [change 3.85e9 3.5e9] \
    {4.0e9 1.0e-9 0}]

# The skew bench's two steps around 2.5 GHz, out_n 1.5 ps early
proc skew_deck {} {
    set lines [list "* Skew bench: 2.2 GHz and 2.8 GHz, out_n 1.5 ps early" \
        "* Written by tests/cases/vco_pulses.tcl; rebuild it with that script instead of editing it." \
        ".param vdd=1.2" \
        "ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)"]
    set k 0
    foreach frequency {2.2e9 2.8e9} {
        incr k
        set period [expr {1.0 / $frequency}]
        lappend lines "vdd$k vdd$k 0 {vdd}" "rload$k vdd$k 0 1k"
        lappend lines [pulse vop$k op$k $frequency 1e-9]
        lappend lines [pulse von$k on$k $frequency [expr {1e-9 + $period / 2.0 - 1.5e-12}]]
    }
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        "tran 10p 16n 0 10p" "wrdata vco_skew_waves.txt v(en) v(op1) v(on1) i(vdd1) v(op2) v(on2) i(vdd2)" ".endc" ".end"
    set channel [open [file join $::folder vco_pulses_skew.sp] w]
    puts $channel [join $lines \n]
    close $channel
    puts "vco_pulses: wrote tests/cases/vco_pulses_skew.sp"
}
skew_deck
