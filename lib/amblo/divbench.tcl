# Divider bench measurements

namespace eval ::amblo::divbench {
    variable ratio 25
    variable least_periods 8

    # Least fb periods that the VCO and divider benches count after fb's
    # first edge. Each bench's edge counter stops its run one edge later.
    variable bench_periods {div_vco 8 div_restart 2}

    # Input steps of benches/div.sp in GHz, each held for ten fb periods
    # from 1.5 ns. The first period of each step is left out.
    variable steps {2.5 3.0 3.5 4.0 4.5 5.0 5.5 6.0 6.5 7.0 7.5 8.0 9.0}
    variable step_periods 10
    variable first_input 1.5e-9
    variable current_step 2.5
}

# Return each step's frequency, start and end
proc ::amblo::divbench::step_spans {} {
    variable steps
    variable step_periods
    variable first_input
    variable ratio
    set start $first_input
    set spans {}
    foreach frequency $steps {
        set span [expr {$step_periods * $ratio / ($frequency * 1e9)}]
        lappend spans [list $frequency $start [expr {$start + $span}]]
        set start [expr {$start + $span}]
    }
    return $spans
}

# Measure the sweep: f_max and the supply current at 2.5 GHz
# A step passes when every fb period that starts after its first period
# and ends inside it holds the ratio, over at least the least count of
# periods. f_max is the last step that passes before the first that fails,
# so a divider that fails at the first step prints none.
proc ::amblo::divbench::measure_sweep {columns vdd} {
    variable current_step
    set times [dict get $columns time]
    set level [expr {$vdd / 2.0}]
    set spans [step_spans]
    if {[lindex $times end] < [lindex $spans end 2] - 1e-12} {
        error "div bench: the waveforms end at [format %.4g [lindex $times end]] s, before the last step"
    }
    set figures [dict create]
    set passed {}
    set failed 0
    foreach span $spans {
        lassign $span frequency start stop
        set guard [expr {$start + $::amblo::divbench::ratio / ($frequency * 1e9)}]
        set counts [counts $times [dict get $columns v(in_p)] [dict get $columns v(fb)] $level $guard $stop]
        if {[ratio_ok $counts]} {
            lappend passed $frequency
            if {!$failed} {
                dict set figures f_max_ghz $frequency
            }
        } else {
            set failed 1
        }
        if {$frequency == $current_step} {
            dict set figures idd_ma [expr {1e3 * [::amblo::vcobench::mean_current_span $times [dict get $columns i(vdd)] $start $stop]}]
        }
    }
    return [list $figures $passed]
}

# Measure a VCO and divider bench: the count and the VCO's frequency
# The periods after the first fb edge are counted, and the frequency comes
# from out_p's edges over the last half of the run. Fewer periods than the
# least count fail, since the bench stops on a count of fb edges and a run
# that ends short of it has met its time bound.
proc ::amblo::divbench::measure_vco {columns vdd least what} {
    set times [dict get $columns time]
    set level [expr {$vdd / 2.0}]
    set edges [::amblo::vcobench::crossings $times [dict get $columns v(fb)] $level rise]
    set counts {}
    if {[llength $edges] > 0} {
        set counts [counts $times [dict get $columns v(out_p)] [dict get $columns v(fb)] $level [lindex $edges 0]]
    }
    if {[llength $counts] < $least} {
        error [format "%s: fb rises %d times up to %.4g s, which leaves %d periods after the first edge, fewer than the %d counted" \
            $what [llength $edges] [lindex $times end] [llength $counts] $least]
    }
    set half [expr {[lindex $times end] / 2.0}]
    set frequency [::amblo::vcobench::frequency [::amblo::vcobench::crossings $times [dict get $columns v(out_p)] $level rise $half]]
    return [dict create ratio_ok [ratio_ok $counts $least] periods [llength $counts] f_vco_ghz [expr {$frequency / 1e9}]]
}

# Count the rising input edges in each period of fb after a time
# An edge that lands within a femtosecond of an fb edge counts in the later
# period, so that a count never depends on rounding.
proc ::amblo::divbench::counts {times input fb level from {to ""}} {
    set inputs [::amblo::vcobench::crossings $times $input $level rise $from]
    set edges [::amblo::vcobench::crossings $times $fb $level rise $from]
    if {$to ne ""} {
        set kept {}
        foreach edge $edges {
            if {$edge <= $to} {
                lappend kept $edge
            }
        }
        set edges $kept
    }
    set result {}
    set index 0
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        set count 0
        while {$index < [llength $inputs] && [lindex $inputs $index] < $start - 1e-15} {
            incr index
        }
        set k $index
        while {$k < [llength $inputs] && [lindex $inputs $k] < $stop - 1e-15} {
            incr count
            incr k
        }
        lappend result $count
    }
    return $result
}

# Return 1 when there are enough periods and each holds the ratio
proc ::amblo::divbench::ratio_ok {counts {least ""}} {
    variable ratio
    variable least_periods
    if {$least eq ""} {
        set least $least_periods
    }
    if {[llength $counts] < $least} {
        return 0
    }
    foreach count $counts {
        if {$count != $ratio} {
            return 0
        }
    }
    return 1
}
