# Common-centroid patterns

namespace eval ::layout::pattern {
    namespace export spread row rows
}

# Spread the fingers of several devices evenly over one run
proc ::layout::pattern::spread {counts} {
    set total 0
    set placed [dict create]
    dict for {name count} $counts {
        incr total $count
        dict set placed $name 0
    }

    # Pick at each slot the device that lags its share the most, on a tie
    # the one with fewer fingers and then the first by name, so that the
    # order of the counts does not matter
    set sequence {}
    for {set slot 1} {$slot <= $total} {incr slot} {
        set best ""
        set bestlag -1e9
        foreach name [lsort [dict keys $counts]] {
            set count [dict get $counts $name]
            set done [dict get $placed $name]
            if {$done >= $count} {
                continue
            }
            set lag [expr {double($slot) * $count / $total - $done}]
            if {$best eq "" || $lag > $bestlag + 1e-9 ||
                ($lag > $bestlag - 1e-9 && $count < [dict get $counts $best])} {
                set best $name
                set bestlag $lag
            }
        }
        lappend sequence $best
        dict incr placed $best
    }
    return $sequence
}

# Build one row that is symmetric about its centre
#
# Each group is a dict of device and finger count, and the first group lands
# at the row's ends. A device with an odd count leaves one finger over; two
# such fingers go to mirrored places and a last one to the centre, so a row
# with several odd counts is common-centroid only with its partner row.
proc ::layout::pattern::row {groups} {
    set left {}
    set right {}
    set leftover {}

    foreach group $groups {
        set halves [dict create]
        set singles {}
        dict for {name count} $group {
            if {![string is integer -strict $count] || $count < 0} {
                error "layout: finger count '$count' of $name is not a count"
            }
            if {$count / 2 > 0} {
                dict set halves $name [expr {$count / 2}]
            }
            if {$count % 2} {
                lappend singles $name
            }
        }

        # Pair the group's single fingers at its outer end
        while {[llength $singles] >= 2} {
            lappend left [lindex $singles 0]
            lappend right [lindex $singles 1]
            set singles [lrange $singles 2 end]
        }
        lappend leftover {*}$singles

        # Interdigitate the halves, mirrored on the right
        set half [spread $halves]
        lappend left {*}$half
        lappend right {*}$half
    }

    # Place fingers left over from groups nearest the centre
    set centre {}
    while {[llength $leftover] >= 2} {
        lappend left [lindex $leftover 0]
        lappend right [lindex $leftover 1]
        set leftover [lrange $leftover 2 end]
    }
    set centre $leftover

    return [concat $left $centre [lreverse $right]]
}

# Build two rows that are point-symmetric about their common centre
#
# The second row is the first turned through 180 degrees. A device with an odd
# count has one finger more in the first row; its finger nearest the centre
# of the second row becomes a dummy, which keeps both rows alike in length.
proc ::layout::pattern::rows {groups} {
    set upper {}
    set odd {}
    foreach group $groups {
        set first [dict create]
        dict for {name count} $group {
            if {![string is integer -strict $count] || $count < 0} {
                error "layout: finger count '$count' of $name is not a count"
            }
            dict set first $name [expr {($count + 1) / 2}]
            if {$count % 2} {
                lappend odd $name
            }
        }
        lappend upper $first
    }
    set top [row $upper]
    set bottom [lreverse $top]

    # Turn one finger of each odd device into a dummy
    set middle [expr {([llength $bottom] - 1) / 2.0}]
    foreach name $odd {
        set best -1
        foreach index [lsearch -all -exact $bottom $name] {
            if {$best < 0 || abs($index - $middle) < abs($best - $middle)} {
                set best $index
            }
        }
        lset bottom $best dummy
    }
    return [list $top $bottom]
}
