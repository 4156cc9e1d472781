# VCO bench measurements

namespace eval ::amblo::vcobench {
    # Control voltage of each step of benches/vco.sp; the last is vdd
    variable steps {0.3 0.4 0.5 0.6 0.7 0.8 0.9 vdd}

    # Measure from 6 ns to the end. A ring at low current takes several
    # nanoseconds to reach its steady period, so a step whose earlier and
    # later periods differ by more than 3 % has not settled and gives no
    # figure. A step with under three edges in the window has stopped.
    # The one exception is the lowest step while it is still slowing down:
    # its later frequency bounds its final one from above, which is the
    # side that the band's low edge needs.
    variable window_start 6e-9
    variable settle_share 0.03
    variable least_edges 3
    variable enable_level 0.5
    variable target 2.5e9
    variable start_step 4

    # Control voltages of benches/vco_skew.sp, and where it measures from
    variable skew_steps {0.5 0.65}
    variable skew_start 8e-9

    # Read the waveforms that the bench wrote
    # The first line names the vectors; every other line holds one number each.
    proc read_waves {path {count ""}} {
        variable steps
        if {$count eq ""} {
            set count [llength $steps]
        }
        set expected [list v(en)]
        for {set k 1} {$k <= $count} {incr k} {
            lappend expected v(op$k) v(on$k) i(vdd$k)
        }
        return [::amblo::waves::read $path $expected "vco bench"]
    }

    # List the times at which a waveform crosses a level, rising or falling
    proc crossings {times values level direction {from 0.0}} {
        set result {}
        set last_t [lindex $times 0]
        set last_v [lindex $values 0]
        foreach t [lrange $times 1 end] v [lrange $values 1 end] {
            set up [expr {$last_v < $level && $v >= $level}]
            set down [expr {$last_v > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                set crossing [expr {$last_t + ($level - $last_v) * ($t - $last_t) / ($v - $last_v)}]
                if {$crossing >= $from} {
                    lappend result $crossing
                }
            }
            set last_t $t
            set last_v $v
        }
        return $result
    }

    # Frequency from rising edges, zero when there are too few
    proc frequency {edges} {
        variable least_edges
        if {[llength $edges] < $least_edges} {
            return 0.0
        }
        return [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    }

    # Mean of a current over the window, as a positive supply current
    proc mean_current {times currents from} {
        if {[lindex $times end] <= $from} {
            error "vco bench: the waveforms end before the measurement window"
        }
        return [mean_current_span $times $currents $from [lindex $times end]]
    }

    # Mean of a current between two times, as a positive supply current
    proc mean_current_span {times currents from to} {
        set sum 0.0
        set span 0.0
        set last_t ""
        foreach t $times i $currents {
            if {$t > $to} {
                break
            }
            if {$t >= $from && $last_t ne ""} {
                set sum [expr {$sum - 0.5 * ($i + $last_i) * ($t - $last_t)}]
                set span [expr {$span + $t - $last_t}]
            }
            set last_t $t
            set last_i $i
        }
        if {$span <= 0} {
            error "bench: no time points between [format %.4g $from] s and [format %.4g $to] s"
        }
        return [expr {$sum / $span}]
    }

    # Skew of out_n's rising edge against half a period after out_p's
    proc skew {rising_p rising_n period} {
        set values {}
        foreach edge $rising_p {
            foreach other $rising_n {
                if {$other > $edge} {
                    lappend values [expr {$other - $edge - $period / 2.0}]
                    break
                }
            }
        }
        if {[llength $values] == 0} {
            return ""
        }
        return [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    # Value of a waveform at a time, linear between points
    proc value_at {times values time} {
        set last_t [lindex $times 0]
        set last_v [lindex $values 0]
        foreach t $times v $values {
            if {$t >= $time} {
                if {$t == $last_t} {
                    return $v
                }
                return [expr {$last_v + ($v - $last_v) * ($time - $last_t) / ($t - $last_t)}]
            }
            set last_t $t
            set last_v $v
        }
        return $last_v
    }

    # Return the mean period of the earlier and of the later half of the edges
    proc period_halves {edges} {
        set periods {}
        foreach earlier [lrange $edges 0 end-1] later [lrange $edges 1 end] {
            lappend periods [expr {$later - $earlier}]
        }
        set half [expr {[llength $periods] / 2}]
        set early [lrange $periods 0 [expr {$half - 1}]]
        set late [lrange $periods $half end]
        return [list [expr {[tcl::mathop::+ {*}$early] / [llength $early]}] \
            [expr {[tcl::mathop::+ {*}$late] / [llength $late]}]]
    }

    # Frequency from the later half of the window's periods
    # Return 0 for a stopped step, and an empty string when the earlier and
    # later periods differ by more than the settling share or the edges end
    # more than two periods before the run does.
    proc settled_frequency {edges end} {
        variable settle_share
        variable least_edges
        if {[llength $edges] < $least_edges} {
            return 0.0
        }
        lassign [period_halves $edges] mean_early mean_late
        if {abs($mean_late - $mean_early) > $settle_share * $mean_late} {
            return ""
        }
        if {$end - [lindex $edges end] > 2.0 * $mean_late} {
            return ""
        }
        return [expr {1.0 / $mean_late}]
    }

    # Return the later frequency of a step whose periods still lengthen
    # Return nothing for a step that has settled, is speeding up or stops.
    proc slowing_bound {edges end} {
        variable settle_share
        variable least_edges
        if {[llength $edges] < $least_edges} {
            return ""
        }
        lassign [period_halves $edges] mean_early mean_late
        if {$mean_late - $mean_early <= $settle_share * $mean_late} {
            return ""
        }
        if {$end - [lindex $edges end] > 2.0 * $mean_late} {
            return ""
        }
        return [expr {1.0 / $mean_late}]
    }

    # Measure each step's frequency, current and skew over the window
    # Return the rows, one a step, and notes on steps that have not settled.
    proc step_rows {columns vdd labels from} {
        set times [dict get $columns time]
        set half [expr {$vdd / 2.0}]
        set end [lindex $times end]
        if {$end <= $from} {
            error "vco bench: the waveforms end at [format %.3g $end] s, before the measurement window"
        }
        set rows {}
        set notes {}
        for {set k 1} {$k <= [llength $labels]} {incr k} {
            set rising_p [crossings $times [dict get $columns v(op$k)] $half rise $from]
            set rising_n [crossings $times [dict get $columns v(on$k)] $half rise $from]
            set f [settled_frequency $rising_p $end]
            set row [dict create f $f current [mean_current $times [dict get $columns i(vdd$k)] $from] skew "" bound ""]
            if {$f eq ""} {
                dict set row bound [slowing_bound $rising_p $end]
                lappend notes "step [lindex $labels [expr {$k - 1}]] has not settled by the end of the run"
            } elseif {$f > 0} {
                dict set row skew [skew $rising_p $rising_n [expr {1.0 / $f}]]
            }
            lappend rows $row
        }
        return [list $rows $notes]
    }

    # Interpolate Kvco, vctrl, current and skew at the target frequency
    # Take the first pair of neighbouring steps whose frequencies bracket it,
    # among the first count steps; return nothing when no pair does.
    proc at_target {rows voltages count} {
        variable target
        set figures [dict create]
        for {set k 0} {$k < $count - 1} {incr k} {
            set low [lindex $rows $k]
            set high [lindex $rows [expr {$k + 1}]]
            set fl [dict get $low f]
            set fh [dict get $high f]
            if {$fl eq "" || $fh eq ""} {
                continue
            }
            if {$fl <= $target && $fh > $target} {
                set span [expr {[lindex $voltages [expr {$k + 1}]] - [lindex $voltages $k]}]
                set share [expr {($target - $fl) / ($fh - $fl)}]
                dict set figures kvco_ghz_v [expr {($fh - $fl) / $span / 1e9}]
                dict set figures vctrl_target_v [expr {[lindex $voltages $k] + $share * $span}]
                dict set figures idd_ma [expr {1e3 * ([dict get $low current] + $share * ([dict get $high current] - [dict get $low current]))}]
                if {[dict get $low skew] ne "" && [dict get $high skew] ne ""} {
                    set value [expr {[dict get $low skew] + $share * ([dict get $high skew] - [dict get $low skew])}]
                } elseif {$share < 0.5 && [dict get $low skew] ne ""} {
                    set value [dict get $low skew]
                } else {
                    set value [dict get $high skew]
                }
                if {$value ne ""} {
                    dict set figures out_skew_ps [expr {abs($value) * 1e12}]
                }
                break
            }
        }
        return $figures
    }

    # Measure every figure of the band bench
    # Return the figures and a list of notes on steps that gave none.
    proc measure {columns vdd} {
        variable steps
        variable window_start
        variable start_step

        lassign [step_rows $columns $vdd $steps $window_start] rows notes

        # Say nothing about a VCO that never runs
        set running 0
        foreach row $rows {
            if {[dict get $row f] ne "" && [dict get $row f] > 0} {
                set running 1
            }
        }
        if {!$running} {
            return [list [dict create] $notes]
        }

        set figures [dict create]
        foreach name {f_low_ghz f_high_ghz f_top_ghz} index {0 6 7} {
            set f [dict get [lindex $rows $index] f]
            if {$f ne ""} {
                dict set figures $name [expr {$f / 1e9}]
            }
        }

        # Bound a lowest step that is still slowing down from above
        set bound [dict get [lindex $rows 0] bound]
        if {![dict exists $figures f_low_ghz] && $bound ne ""} {
            dict set figures f_low_ghz [expr {$bound / 1e9}]
            lappend notes "step [lindex $steps 0] is still slowing down, so f_low_ghz is its later frequency, which bounds it from above"
        }

        # Slope, current and skew at the target, between 0.3 V and 0.9 V
        set figures [dict merge $figures [at_target $rows [lrange $steps 0 6] 7]]

        # Start: from en's rise to out_p's first full swing at the middle step
        set times [dict get $columns time]
        set enable [crossings $times [dict get $columns v(en)] [expr {$vdd / 2.0}] rise]
        if {[llength $enable] > 0} {
            set t_en [lindex $enable 0]
            set wave [dict get $columns v(op$start_step)]
            set low [crossings $times $wave [expr {0.1 * $vdd}] fall $t_en]
            set first_low $t_en
            if {[value_at $times $wave $t_en] >= 0.1 * $vdd} {
                set first_low [lindex $low 0]
            }
            if {$first_low ne ""} {
                set high [crossings $times $wave [expr {0.9 * $vdd}] rise $first_low]
                if {[llength $high] > 0} {
                    dict set figures start_ns [expr {([lindex $high 0] - $t_en) * 1e9}]
                }
            }
        }
        return [list $figures $notes]
    }

    # Measure the skew bench, whose steps bracket the target
    # Return the skew and current at the target and the notes.
    proc measure_skew {columns vdd voltages from} {
        lassign [step_rows $columns $vdd $voltages $from] rows notes
        set figures [at_target $rows $voltages [llength $voltages]]
        dict unset figures kvco_ghz_v
        dict unset figures vctrl_target_v
        return [list $figures $notes]
    }
}
