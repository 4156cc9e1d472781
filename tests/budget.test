# LO budget

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set amblo [file join $root bin amblo]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1)}]
set degree [expr {$pi / 180.0}]

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Run bin/amblo, returning exit status and output
proc amblo {arguments} {
    set status [catch {exec $::tclsh $::amblo {*}$arguments 2>@1} output options]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# Say whether a value lies within a tolerance of a hand value
proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "$value, hand value $expected"
}

# Solve the plan's targets once
proc plain_solution {} {
    ::amblo::budget::solve {image 40 hd3 40 hd5 40} 1.25e9 1e-12
}

puts "budget.test: hand-worked points"

# Hand values
# image: (1 + g)/(1 - g) = 100 gives g = 99/101, which is a1 = 1.01, b1 = 0.99, 2.000 %.
# image: cot(phi/2) = 100 gives phi = 2 atan(0.01) = 1.1459 deg.
# HD3: d/6 = 0.01 gives 6.0 %, and (2/6) sin(3 theta/2) = 0.01 gives 1.1461 deg.
# HD5: d/10 = 0.01 gives 10.0 %, and (2/10) sin(5 theta/2) = 0.01 gives 1.1464 deg.
test budget-image-gain {40 dBc of image allows 2.000 % gain mismatch} -body {
    near [expr {100 * [dict get [plain_solution] alone image gain]}] 2.000 0.0005
} -result ok

test budget-image-phase {40 dBc of image allows 1.146 degrees} -body {
    near [expr {[dict get [plain_solution] alone image phase] / $degree}] [expr {2 * atan(0.01) / $degree}] 1e-6
} -result ok

test budget-hd3-gain {40 dBc of HD3 allows 6.0 % amplitude error} -body {
    near [expr {100 * [dict get [plain_solution] alone hd3 gain]}] 6.0 0.0005
} -result ok

test budget-hd3-phase {40 dBc of HD3 allows 1.146 degrees} -body {
    near [expr {[dict get [plain_solution] alone hd3 phase] / $degree}] [expr {2.0 / 3.0 * asin(0.03) / $degree}] 1e-6
} -result ok

test budget-hd5-gain {40 dBc of HD5 allows 10.0 % amplitude error} -body {
    near [expr {100 * [dict get [plain_solution] alone hd5 gain]}] 10.0 0.0005
} -result ok

test budget-hd5-phase {40 dBc of HD5 allows 1.146 degrees} -body {
    near [expr {[dict get [plain_solution] alone hd5 phase] / $degree}] [expr {2.0 / 5.0 * asin(0.05) / $degree}] 1e-6
} -result ok

test budget-thesis-hd3 {1 degree and 1 % give 41.0 dBc of HD3} -body {
    near [::amblo::budget::rejection hd3 0.01 $degree] 41.0 0.05
} -result ok

test budget-thesis-hd5 {1 degree and 1 % give 41.1 dBc of HD5} -body {
    near [::amblo::budget::rejection hd5 0.01 $degree] 41.1 0.05
} -result ok

# Hand value: 2 atan(0.01) rad / (2 pi 1.25 GHz) = 2.546 ps, and the balanced
# pair scales it by 1/sqrt(2) to 1.80 ps, where image rejection is about
# 4/(e^2 + phi^2) with e and phi each at 1/sqrt(2) of their limits.
test budget-skew {1.146 degrees at 1.25 GHz is 2.55 ps} -body {
    near [expr {1e12 * [dict get [plain_solution] skews phase_only total]}] 2.55 0.005
} -result ok

test budget-balanced-skew {the balanced pair leaves 1.80 ps} -body {
    near [expr {1e12 * [dict get [plain_solution] skews balanced total]}] 1.80 0.005
} -result ok

test budget-skew-split {1 ps goes to the VCO pair and the rest to the quadrature divider} -body {
    set skew [dict get [plain_solution] skews balanced]
    list [near [expr {1e12 * [dict get $skew vco]}] 1.0 1e-9] \
        [near [expr {1e12 * [dict get $skew divider]}] [expr {1e12 * [dict get $skew total] - 1.0}] 1e-9]
} -result {ok ok}

test budget-rows-bind {image binds all three rows at 40 dBc each} -body {
    set rows [dict get [plain_solution] rows]
    list [dict get $rows gain_only binds] [dict get $rows phase_only binds] [dict get $rows balanced binds]
} -result {image image image}

test budget-balanced-fraction {both errors take the same fraction of their limits} -body {
    set solution [plain_solution]
    set row [dict get $solution rows balanced]
    set by_gain [expr {[dict get $row gain] / [dict get $solution rows gain_only gain]}]
    set by_phase [expr {[dict get $row phase] / [dict get $solution rows phase_only phase]}]
    list [near $by_gain $by_phase 1e-12] [near $by_gain [expr {1 / sqrt(2)}] 0.002]
} -result {ok ok}

puts "budget.test: zero and just past each limit"

test budget-zero {zero mismatch gives infinite rejection} -body {
    list [::amblo::budget::rejection image 0 0] [::amblo::budget::rejection hd3 0 0] [::amblo::budget::rejection hd5 0 0]
} -result {inf inf inf}

test budget-zero-printed {the command prints infinite rejection as a word} -body {
    lassign [amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -gain_pct 0 -phase_deg 0}] status output
    list $status [regexp -all {\minfinite\s+40\s+met} $output] [regexp {\minf\M|Inf} $output]
} -result {0 3 0}

# Check the evaluation just inside and just past one limit
proc edge {expression field} {
    set solution [plain_solution]
    set limit [dict get $solution alone $expression $field]
    set result {}
    foreach scale {0.999999 1.000001} {
        set value [expr {$limit * $scale}]
        if {$field eq "gain"} {
            set point [::amblo::budget::evaluate {image 40 hd3 40 hd5 40} $value 0.0]
        } else {
            set point [::amblo::budget::evaluate {image 40 hd3 40 hd5 40} 0.0 $value]
        }
        lappend result [dict get $point $expression met]
    }
    return $result
}

foreach expression {image hd3 hd5} {
    foreach field {gain phase} {
        test budget-edge-$expression-$field "$expression is met inside its $field limit and missed just past it" -body {
            edge $expression $field
        } -result {1 0}
    }
}

test budget-edge-balanced {the balanced pair is met and missed just past it} -body {
    set row [dict get [plain_solution] rows balanced]
    set result {}
    foreach scale {0.999999 1.000001} {
        set point [::amblo::budget::evaluate {image 40 hd3 40 hd5 40} \
            [expr {$scale * [dict get $row gain]}] [expr {$scale * [dict get $row phase]}]]
        lappend result [dict get $point image met]
    }
    return $result
} -result {1 0}

test budget-target-past {a target just above the rejection at a point is missed} -body {
    set value [::amblo::budget::rejection hd3 0.01 $degree]
    set above [::amblo::budget::evaluate [list image 20 hd3 [expr {$value + 0.001}] hd5 20] 0.01 $degree]
    set below [::amblo::budget::evaluate [list image 20 hd3 [expr {$value - 0.001}] hd5 20] 0.01 $degree]
    list [dict get $above hd3 met] [dict get $below hd3 met]
} -result {0 1}

test budget-point-printed {the command says missed for the image at 1 degree and 1 %} -body {
    lassign [amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -gain_pct 1 -phase_deg 1}] status output
    list $status [regexp {\nimage\s+39\.95\s+40\s+missed} $output] [regexp {\nHD3\s+40\.99\s+40\s+met} $output] \
        [regexp {\nHD5\s+41\.09\s+40\s+met} $output]
} -result {0 1 1 1}

puts "budget.test: the binding expression"

test budget-binds-hd3 {a tighter HD3 binds before the image} -body {
    set solution [::amblo::budget::solve {image 40 hd3 50 hd5 40} 1.25e9 1e-12]
    list [dict get $solution rows gain_only binds] [dict get $solution rows phase_only binds] \
        [near [expr {100 * [dict get $solution rows gain_only gain]}] [expr {600 * pow(10, -2.5)}] 0.0005]
} -result {hd3 hd3 ok}

test budget-binds-image {a tighter image binds before HD3} -body {
    set solution [::amblo::budget::solve {image 55 hd3 40 hd5 40} 1.25e9 1e-12]
    list [dict get $solution rows gain_only binds] [dict get $solution rows phase_only binds] [dict get $solution rows balanced binds]
} -result {image image image}

test budget-binds-hd5 {a tighter HD5 binds the gain row} -body {
    set solution [::amblo::budget::solve {image 40 hd3 40 hd5 55} 1.25e9 1e-12]
    list [dict get $solution rows gain_only binds] \
        [near [expr {100 * [dict get $solution rows gain_only gain]}] [expr {1000 * pow(10, -2.75)}] 0.0005]
} -result {hd5 ok}

test budget-binds-split {gain and phase can bind on different expressions} -body {
    set solution [::amblo::budget::solve {image 40 hd3 40 hd5 46} 1.25e9 1e-12]
    list [dict get $solution rows gain_only binds] [dict get $solution rows phase_only binds]
} -result {image hd5}

test budget-carrier {the skew scales with one over the carrier} -body {
    set high [dict get [::amblo::budget::solve {image 40 hd3 40 hd5 40} 2.5e9 1e-12] skews phase_only total]
    set low [dict get [plain_solution] skews phase_only total]
    near [expr {$low / $high}] 2.0 1e-9
} -result ok

puts "budget.test: errors"

test budget-solver-bracket {a limit outside the bracket is an error, not a figure} -body {
    outcome {::amblo::budget::bisect {apply {x {expr {1}}}} 1.0 "a test"}
} -result "amblo: a test is still met at the end of the bracket (1.0)"

test budget-solver-start {a target missed with no error is an error} -body {
    outcome {::amblo::budget::bisect {apply {x {expr {0}}}} 1.0 "a test"}
} -result "amblo: a test is missed even with no error"

test budget-cli-plain {the command prints the three rows and the skew split} -body {
    lassign [amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40}] status output
    list $status [regexp {\ngain only\s+2\.000\s+0\.000\s+image} $output] \
        [regexp {\nphase only\s+0\.000\s+1\.146\s+image} $output] \
        [regexp {\nbalanced\s+1\.414\s+0\.810\s+image} $output] \
        [regexp {\nbalanced\s+1\.80\d\s+1\.000\s+0\.80\d} $output]
} -result {0 1 1 1 1}

test budget-cli-negative {a negative target is refused} -body {
    amblo {budget -image_dbc -40 -hd3_dbc 40 -hd5_dbc 40}
} -result {1 {amblo: -image_dbc -40 is not a positive number of dBc}}

test budget-cli-zero {a zero target is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 0 -hd5_dbc 40}
} -result {1 {amblo: -hd3_dbc 0 is not a positive number of dBc}}

test budget-cli-word {a target that is no number is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc forty}
} -result {1 {amblo: -hd5_dbc 'forty' is not a number}}

test budget-cli-nan {NaN is refused} -body {
    amblo {budget -image_dbc NaN -hd3_dbc 40 -hd5_dbc 40}
} -result {1 {amblo: -image_dbc 'NaN' is not a number}}

test budget-cli-low {a target under 20 dBc is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 19.9 -hd5_dbc 40}
} -match glob -result {1 {amblo: -hd3_dbc 19.9 is below 20.0 dBc, *}}

test budget-cli-missing {a missing target is named} -body {
    amblo {budget -image_dbc 40 -hd5_dbc 40}
} -result {1 {amblo: budget needs -hd3_dbc}}

test budget-cli-unknown {an unknown option is named} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -hd7_dbc 40}
} -match glob -result {1 {amblo: unknown option -hd7_dbc, expected *}}

test budget-cli-no-value {an option without a value is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc}
} -result {1 {amblo: option -hd5_dbc has no value}}

test budget-cli-carrier {a carrier of zero is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -carrier 0}
} -result {1 {amblo: -carrier is zero}}

test budget-cli-negative-point {a negative phase error is refused} -body {
    amblo {budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -phase_deg -1}
} -result {1 {amblo: -phase_deg -1 is negative}}

test budget-cli-no-room {a skew smaller than the VCO pair's share leaves none for the divider} -body {
    lassign [amblo {budget -image_dbc 60 -hd3_dbc 40 -hd5_dbc 40}] status output
    list $status [regexp {\nbalanced\s+0\.180\s+1\.000\s+none left} $output] [regexp {warning: the VCO pair} $output]
} -result {0 1 1}

cleanupTests
