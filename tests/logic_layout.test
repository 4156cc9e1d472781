# Logic-cell layout planning

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib logic.tcl]

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Track ranks
test logic-ranks-share {nets whose spans lie apart share a rank} -body {
    ::layout::logic::ranks [dict create a {0 2} b {4 6}] {}
} -result {a 0 b 0}

test logic-ranks-overlap {overlapping nets get ranks of their own, in either order} -body {
    list [::layout::logic::ranks [dict create a {0 5} b {3 8}] {}] \
        [::layout::logic::ranks [dict create b {3 8} a {0 5}] {}]
} -result {{a 0 b 1} {a 0 b 1}}

test logic-ranks-gap {spans 0.3 um apart, under the 0.6 um gap, do not share} -body {
    ::layout::logic::ranks [dict create a {0 2} b {2.6 4}] {}
} -result {a 0 b 1}

test logic-ranks-gap-kept {spans just past the gap share} -body {
    ::layout::logic::ranks [dict create a {0 2} b {2.91 4}] {}
} -result {a 0 b 0}

test logic-ranks-trunk {a trunk far off stretches its net's span} -body {
    ::layout::logic::ranks [dict create a {0 2} b {4 6}] [dict create a 5]
} -result {a 0 b 1}

# Row checks
test logic-rows-twice {a device placed twice fails} -body {
    outcome {::layout::logic::check_rows [dict create m1 x m2 x] [list [dict create rows [list [dict create sequence {m1 m2 m1}]]]]}
} -result {layout: m1 is placed twice}

test logic-rows-missing {a device in no row fails} -body {
    outcome {::layout::logic::check_rows [dict create m1 x m2 x] [list [dict create rows [list [dict create sequence {m1}]]]]}
} -result {layout: m2 is in no row}

test logic-rows-whole {every device once passes} -body {
    ::layout::logic::check_rows [dict create m1 x m2 x] [list [dict create rows [list [dict create sequence {m2 dummy m1}]]]]
} -result {}

cleanupTests
