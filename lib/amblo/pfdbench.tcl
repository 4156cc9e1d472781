# PFD bench measurements

namespace eval ::amblo::pfdbench {
    # Offsets of fb against ref in ps, one reference cycle each, after two
    # cycles in phase
    variable offsets {-200 -50 -10 -5 0 5 10 50 200}
    variable warmup 2
    variable first_edge 5e-9
    variable cycle 10e-9

    # Vectors of benches/pfd.sp
    variable vectors {v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)}

    # Return the pulses of one output between two times, each {rise fall}
    proc pulses {times values level from to} {
        set rises [::amblo::vcobench::crossings $times $values $level rise $from]
        set falls [::amblo::vcobench::crossings $times $values $level fall $from]
        set result {}
        foreach rise $rises {
            if {$rise >= $to} {
                break
            }
            set fall ""
            foreach candidate $falls {
                if {$candidate > $rise} {
                    set fall $candidate
                    break
                }
            }
            lappend result [list $rise $fall]
        }
        return $result
    }

    # Return the one pulse of an output in a cycle, or fail naming it
    proc one_pulse {columns name level from to label} {
        set found [pulses [dict get $columns time] [dict get $columns v($name)] $level $from $to]
        if {[llength $found] != 1} {
            error "pfd bench: $name has [llength $found] pulses in the cycle at $label ps, expected one"
        }
        lassign [lindex $found 0] rise fall
        if {$fall eq "" || $fall > $to} {
            error "pfd bench: $name does not end its pulse in the cycle at $label ps"
        }
        return [lindex $found 0]
    }

    # Return the worst time between each edge of an output and the
    # opposite edge of its complement nearest to it
    proc complement_skew {columns true complement level from to} {
        set times [dict get $columns time]
        set worst 0.0
        foreach direction {rise fall} other {fall rise} {
            set edges [::amblo::vcobench::crossings $times [dict get $columns v($true)] $level $direction $from]
            set others [::amblo::vcobench::crossings $times [dict get $columns v($complement)] $level $other $from]
            foreach edge $edges {
                if {$edge > $to} {
                    break
                }
                if {[llength $others] == 0} {
                    error "pfd bench: $complement never crosses against $true"
                }
                set nearest ""
                foreach candidate $others {
                    if {$nearest eq "" || abs($candidate - $edge) < abs($nearest - $edge)} {
                        set nearest $candidate
                    }
                }
                set worst [expr {max($worst, abs($nearest - $edge))}]
            }
        }
        return $worst
    }

    # Measure every figure of the bench
    # Each cycle must hold one UP and one DN pulse. The offset is read from
    # the edges of ref and fb, and the width error is the worst difference
    # between UP's width less DN's and that offset.
    proc measure {columns vdd} {
        variable offsets
        variable warmup
        variable first_edge
        variable cycle
        set level [expr {$vdd / 2.0}]
        set times [dict get $columns time]
        set last [expr {$first_edge + ($warmup + [llength $offsets]) * $cycle - $cycle / 2.0}]
        if {[lindex $times end] < $last} {
            error "pfd bench: the waveforms end at [format %.3g [lindex $times end]] s, before the last cycle"
        }

        set worst_error 0.0
        set pulse ""
        set index 0
        foreach offset $offsets {
            set edge [expr {$first_edge + ($warmup + $index) * $cycle}]
            set from [expr {$edge - 1e-9}]
            set to [expr {$edge + $cycle / 2.0 - 1e-9}]
            incr index
            set ref [lindex [::amblo::vcobench::crossings $times [dict get $columns v(ref)] $level rise $from] 0]
            set fb [lindex [::amblo::vcobench::crossings $times [dict get $columns v(fb)] $level rise $from] 0]
            if {$ref eq "" || $fb eq "" || $ref > $to || $fb > $to} {
                error "pfd bench: ref or fb has no rising edge in the cycle at $offset ps"
            }
            lassign [one_pulse $columns up $level $from $to $offset] up_rise up_fall
            lassign [one_pulse $columns dn $level $from $to $offset] dn_rise dn_fall
            set up_width [expr {$up_fall - $up_rise}]
            set dn_width [expr {$dn_fall - $dn_rise}]
            set error [expr {($up_width - $dn_width) - ($fb - $ref)}]
            if {abs($error) > abs($worst_error)} {
                set worst_error $error
            }
            if {$offset == 0} {
                set pulse [expr {min($up_width, $dn_width)}]
            }
        }
        if {$pulse eq ""} {
            error "pfd bench: no cycle at zero offset"
        }

        # Skew over every measured cycle
        set from [expr {$first_edge + $warmup * $cycle - 1e-9}]
        set skew [expr {max([complement_skew $columns up upb $level $from $last], \
            [complement_skew $columns dn dnb $level $from $last])}]

        # Supply current over the measured cycles
        set to [expr {$first_edge + ($warmup + [llength $offsets]) * $cycle - 1e-9}]
        set idd [::amblo::vcobench::mean_current_span $times [dict get $columns i(vdd)] $from $to]
        return [dict create pulse_ps [expr {$pulse * 1e12}] \
            width_error_ps [expr {abs($worst_error) * 1e12}] \
            complement_skew_ps [expr {$skew * 1e12}] idd_ua [expr {$idd * 1e6}]]
    }
}

namespace eval ::amblo::pfdbench {
    # Offsets of benches/pfdcp.sp in ps after its two cycles in phase, and its vectors
    variable pump_offsets {-20 20 1000}
    variable pump_vectors {v(ref) v(fb) i(vout1) i(vout2) i(vout3)}
    variable pump_levels {0.3 0.6 0.9}
}

# Integrate a current between two times
proc ::amblo::pfdbench::charge {times currents from to} {
    if {[lindex $times end] < $to - 1e-12} {
        error "pfdcp bench: the waveforms end before [format %.4g $to] s"
    }
    set sum 0.0
    set last_t ""
    foreach t $times i $currents {
        if {$t > $to} {
            break
        }
        if {$t >= $from && $last_t ne ""} {
            set sum [expr {$sum + 0.5 * ($i + $last_i) * ($t - $last_t)}]
        }
        set last_t $t
        set last_i $i
    }
    return $sum
}

# Measure the PFD and pump bench
# At each output level the net charge of the cycles at -20 ps and 20 ps
# gives the offset at which it would be zero, by a straight line, and their
# slope against the pump current, from the cycle at 1000 ps, gives the
# gain error. Each figure is the worst over the levels, with the level.
proc ::amblo::pfdbench::measure_pump {columns vdd} {
    variable pump_offsets
    variable pump_levels
    variable warmup
    variable first_edge
    variable cycle
    set level [expr {$vdd / 2.0}]
    set times [dict get $columns time]

    # Read each cycle's offset from its edges
    set offsets {}
    set windows {}
    for {set index 0} {$index < [llength $pump_offsets]} {incr index} {
        set edge [expr {$first_edge + ($warmup + $index) * $cycle}]
        set from [expr {$edge - 1e-9}]
        set to [expr {$edge + $cycle - 1e-9}]
        set ref [lindex [::amblo::vcobench::crossings $times [dict get $columns v(ref)] $level rise $from] 0]
        set fb [lindex [::amblo::vcobench::crossings $times [dict get $columns v(fb)] $level rise $from] 0]
        if {$ref eq "" || $fb eq "" || $ref > $to || $fb > $to} {
            error "pfdcp bench: ref or fb has no rising edge in the cycle at [lindex $pump_offsets $index] ps"
        }
        lappend offsets [expr {$fb - $ref}]
        lappend windows [list $from $to]
    }
    lassign $offsets low high wide

    set worst_offset ""
    set worst_gain ""
    set levels [dict create]
    foreach name {i(vout1) i(vout2) i(vout3)} out $pump_levels {
        set charges {}
        foreach window $windows {
            lappend charges [charge $times [dict get $columns $name] {*}$window]
        }
        lassign $charges q_low q_high q_wide
        set icp [expr {($q_wide - $q_high) / ($wide - $high)}]
        if {$icp <= 0} {
            error "pfdcp bench: the pump at $out V gives no UP current for a longer offset"
        }
        set slope [expr {($q_high - $q_low) / ($high - $low)}]
        if {$slope <= 0} {
            error "pfdcp bench: the pump at $out V gives no more charge for a later fb"
        }
        set zero [expr {$low - $q_low / $slope}]
        set gain [expr {100.0 * ($slope / $icp - 1.0)}]
        dict set levels $out [expr {$zero * 1e12}]
        if {$worst_offset eq "" || abs($zero) > abs([lindex $worst_offset 0])} {
            set worst_offset [list $zero $out]
        }
        if {$worst_gain eq "" || abs($gain) > abs([lindex $worst_gain 0])} {
            set worst_gain [list $gain $out]
        }
    }
    return [dict create offset_ps [expr {abs([lindex $worst_offset 0]) * 1e12}] \
        offset_signed_ps [expr {[lindex $worst_offset 0] * 1e12}] offset_out_v [lindex $worst_offset 1] \
        gain_error_pct [expr {abs([lindex $worst_gain 0])}] gain_out_v [lindex $worst_gain 1] \
        levels $levels]
}
