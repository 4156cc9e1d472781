# LO budget

namespace eval ::amblo::budget {
    variable pi [expr {acos(-1)}]

    # Solver settings
    # Bisection stops when the bracket is narrower than this share of its
    # upper end. Targets of 20 dBc and more keep every limit inside the
    # brackets, where each rejection falls steadily as the error grows.
    variable tolerance 1e-9
    variable iterations 400
    variable gain_bracket 1.0
    variable phase_bracket_deg 30.0
    variable least_target 20.0

    variable expressions {image hd3 hd5}
    variable labels {image image hd3 HD3 hd5 HD5}

    # Return a rejection in dB, or inf where the unwanted term is zero
    proc decibels {wanted unwanted} {
        if {$unwanted <= 0.0} {
            return inf
        }
        return [expr {10.0 * log10($wanted / $unwanted)}]
    }

    # Image rejection from gain mismatch and phase error
    # The gain mismatch is (a1 - b1) over the mean of a1 and b1, and g = b1/a1.
    # The joint expression reduces to eq. 5.17 at zero phase and to eq. 5.19 at
    # g = 1. It is written with sin^2(phi/2) in place of 1 - cos(phi), which is
    # the same value without the cancellation at small angles.
    proc image {gain phase} {
        set g [expr {(1.0 - $gain / 2.0) / (1.0 + $gain / 2.0)}]
        set s [expr {4.0 * $g * sin($phase / 2.0) ** 2}]
        set wanted [expr {(1.0 + $g) ** 2 - $s}]
        set unwanted [expr {(1.0 - $g) ** 2 + $s}]
        return [decibels $wanted $unwanted]
    }

    # Harmonic rejection of the class-B pair for harmonic 3 or 5
    # Eq. 6.6 and 6.7: HDn = [((1 + d) cos(n theta) - 1)^2 + ((1 + d) sin(n theta))^2] / (2n)^2,
    # expanded to d^2 + 4 (1 + d) sin^2(n theta / 2) over (2n)^2.
    proc harmonic {order amplitude phase} {
        if {$order ni {3 5}} {
            error "amblo: harmonic $order is not 3 or 5"
        }
        set residual [expr {$amplitude ** 2 + 4.0 * (1.0 + $amplitude) * sin($order * $phase / 2.0) ** 2}]
        return [decibels [expr {(2.0 * $order) ** 2}] $residual]
    }

    # Evaluate one expression at a gain (fraction) and phase (radians)
    proc rejection {expression gain phase} {
        switch $expression {
            image { return [image $gain $phase] }
            hd3 { return [harmonic 3 $gain $phase] }
            hd5 { return [harmonic 5 $gain $phase] }
            default { error "amblo: unknown expression '$expression'" }
        }
    }

    # Say whether a rejection meets its target
    proc meets {rejection target} {
        if {$rejection eq "inf"} {
            return 1
        }
        return [expr {$rejection >= $target}]
    }

    # Find the largest x in [0, upper] at which the test still holds
    # The test holds at 0 and must fail at upper, else the limit lies outside
    # the bracket and the solver says so.
    proc bisect {test upper what} {
        variable tolerance
        variable iterations
        if {![{*}$test 0.0]} {
            error "amblo: $what is missed even with no error"
        }
        if {[{*}$test $upper]} {
            error "amblo: $what is still met at the end of the bracket ($upper)"
        }
        set low 0.0
        set high $upper
        for {set step 0} {$step < $iterations} {incr step} {
            if {$high - $low <= $tolerance * $high} {
                return $low
            }
            set middle [expr {($low + $high) / 2.0}]
            if {[{*}$test $middle]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        error "amblo: $what did not converge in $iterations steps"
    }

    # Test an expression at a fraction k of a gain and phase pair
    proc holds {expression target gain phase k} {
        meets [rejection $expression [expr {$k * $gain}] [expr {$k * $phase}]] $target
    }

    # Check a target in dBc
    proc target {name value} {
        variable least_target
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "amblo: -$name '$value' is not a number"
        }
        if {$value <= 0} {
            error "amblo: -$name $value is not a positive number of dBc"
        }
        if {$value < $least_target} {
            error "amblo: -$name $value is below $least_target dBc, where the errors leave the range that the solver brackets"
        }
        return [expr {double($value)}]
    }

    # Solve the budget for three targets
    proc solve {targets carrier vco_skew} {
        variable pi
        variable expressions
        variable gain_bracket
        variable phase_bracket_deg
        variable labels

        set phase_bracket [expr {$phase_bracket_deg * $pi / 180.0}]

        # Limits of each expression alone
        set alone [dict create]
        foreach expression $expressions {
            set goal [dict get $targets $expression]
            set label [dict get $labels $expression]
            set gain [bisect [list holds $expression $goal 1.0 0.0] $gain_bracket "$label gain"]
            set phase [bisect [list holds $expression $goal 0.0 1.0] $phase_bracket "$label phase"]
            dict set alone $expression [dict create gain $gain phase $phase]
        }

        # Bind each single error to the least limit, the first in order on a tie
        set rows [dict create]
        foreach {case field} {gain_only gain phase_only phase} {
            set least ""
            foreach expression $expressions {
                set value [dict get $alone $expression $field]
                if {$least eq "" || $value < $least} {
                    set least $value
                    set binds $expression
                }
            }
            set gain [expr {$field eq "gain" ? $least : 0.0}]
            set phase [expr {$field eq "phase" ? $least : 0.0}]
            dict set rows $case [dict create gain $gain phase $phase binds $binds]
        }

        # Scale both limits down together until every expression meets its target
        set gain_limit [dict get $rows gain_only gain]
        set phase_limit [dict get $rows phase_only phase]
        set least ""
        foreach expression $expressions {
            set goal [dict get $targets $expression]
            set test [list holds $expression $goal $gain_limit $phase_limit]
            if {[{*}$test 1.0]} {
                set k 1.0
            } else {
                set k [bisect $test 1.0 "[dict get $labels $expression] balanced pair"]
            }
            if {$least eq "" || $k < $least} {
                set least $k
                set binds $expression
            }
        }
        dict set rows balanced [dict create gain [expr {$least * $gain_limit}] \
            phase [expr {$least * $phase_limit}] binds $binds fraction $least]

        # Rejection of every expression in every row
        foreach case {gain_only phase_only balanced} {
            foreach expression $expressions {
                dict set rows $case $expression [rejection $expression \
                    [dict get $rows $case gain] [dict get $rows $case phase]]
            }
        }

        # Skew at the carrier and its split
        set skews [dict create]
        foreach case {phase_only balanced} {
            set skew [expr {[dict get $rows $case phase] / (2.0 * $pi * $carrier)}]
            dict set skews $case [dict create total $skew vco $vco_skew divider [expr {$skew - $vco_skew}]]
        }

        return [dict create targets $targets carrier $carrier alone $alone rows $rows skews $skews]
    }

    # Evaluate every expression at one gain and phase pair
    proc evaluate {targets gain phase} {
        variable expressions
        set result [dict create]
        foreach expression $expressions {
            set value [rejection $expression $gain $phase]
            set met [meets $value [dict get $targets $expression]]
            dict set result $expression [dict create rejection $value met $met]
        }
        return $result
    }

    # Format a rejection, keeping infinity as a word
    proc decibel_text {value} {
        if {$value eq "inf"} {
            return infinite
        }
        return [format %.2f $value]
    }

    # Write the budget as text
    proc report {solution {point ""}} {
        variable pi
        variable expressions
        variable labels
        variable tolerance

        set targets [dict get $solution targets]
        set carrier [dict get $solution carrier]
        set degrees [expr {180.0 / $pi}]
        set lines {}

        lappend lines [format "amblo budget: image %g dBc, HD3 %g dBc, HD5 %g dBc, carrier %g GHz" \
            [dict get $targets image] [dict get $targets hd3] [dict get $targets hd5] [expr {$carrier / 1e9}]]
        lappend lines "solver: bisection to a relative tolerance of $tolerance"
        lappend lines ""

        # Single limits
        lappend lines "limits of each expression alone"
        lappend lines [format "%-12s %9s %11s" expression "gain %" "phase deg"]
        foreach expression $expressions {
            lappend lines [format "%-12s %9.3f %11.3f" [dict get $labels $expression] \
                [expr {100.0 * [dict get $solution alone $expression gain]}] \
                [expr {$degrees * [dict get $solution alone $expression phase]}]]
        }
        lappend lines ""

        # Budget rows
        lappend lines [format "%-12s %9s %11s %7s %11s %9s %9s" case "gain %" "phase deg" binds "image dBc" "HD3 dBc" "HD5 dBc"]
        foreach {case name} {gain_only "gain only" phase_only "phase only" balanced balanced} {
            set row [dict get $solution rows $case]
            lappend lines [format "%-12s %9.3f %11.3f %7s %11s %9s %9s" $name \
                [expr {100.0 * [dict get $row gain]}] [expr {$degrees * [dict get $row phase]}] \
                [dict get $labels [dict get $row binds]] \
                [decibel_text [dict get $row image]] [decibel_text [dict get $row hd3]] \
                [decibel_text [dict get $row hd5]]]
        }
        lappend lines ""

        # Skew rows
        lappend lines [format "edge skew at %g GHz" [expr {$carrier / 1e9}]]
        lappend lines [format "%-12s %9s %13s %23s" case "skew ps" "VCO pair ps" "quadrature divider ps"]
        foreach {case name} {phase_only "phase only" balanced balanced} {
            set skew [dict get $solution skews $case]
            set divider [dict get $skew divider]
            if {$divider > 0} {
                set divider_text [format %.3f [expr {$divider * 1e12}]]
            } else {
                set divider_text "none left"
            }
            lappend lines [format "%-12s %9.3f %13.3f %23s" $name [expr {[dict get $skew total] * 1e12}] \
                [expr {[dict get $skew vco] * 1e12}] $divider_text]
        }

        # One point, when asked
        if {$point ne ""} {
            lassign $point gain phase
            lappend lines ""
            lappend lines [format "at gain %.3f %%, phase %.3f deg" [expr {100.0 * $gain}] [expr {$degrees * $phase}]]
            lappend lines [format "%-12s %15s %12s %8s" expression "rejection dBc" "target dBc" result]
            dict for {expression result} [evaluate $targets $gain $phase] {
                lappend lines [format "%-12s %15s %12g %8s" [dict get $labels $expression] \
                    [decibel_text [dict get $result rejection]] [dict get $targets $expression] \
                    [expr {[dict get $result met] ? "met" : "missed"}]]
            }
        }
        return [join $lines \n]
    }
}
