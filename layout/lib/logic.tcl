# Logic cells in tiers

# A logic cell is a stack of tiers of single-finger devices, NMOS on vss and
# PMOS on vdd. Each net that joins two channels or leaves the cell gets a
# Metal4 trunk over the middle of its landings, so that short nets stay short.
namespace eval ::layout::logic {
    variable pitch 0.5
}

# Return each device's kind, terminals and checked sizes by name
proc ::layout::logic::devices {root cell} {
    lappend ::auto_path [file join $root lib]
    package require amblo
    set sizes [::amblo::sizes::load [file join $root design $cell.tcl]]
    set devices [dict create]
    foreach entry [::amblo::sizes::cell $sizes $cell] {
        lassign $entry name kind terminals parameters
        if {[dict exists $parameters ng] && [dict get $parameters ng] != 1} {
            error "layout: $name has [dict get $parameters ng] fingers, a logic cell takes one"
        }
        dict set devices $name [list $kind $terminals $parameters]
    }
    return $devices
}

# Check that the tiers hold every device once
proc ::layout::logic::check_rows {devices tiers} {
    set seen [dict create]
    foreach tier $tiers {
        foreach row [dict get $tier rows] {
            foreach name [dict get $row sequence] {
                if {$name eq "dummy"} {
                    continue
                }
                if {[dict exists $seen $name]} {
                    error "layout: $name is placed twice"
                }
                dict set seen $name 1
            }
        }
    }
    foreach name [dict keys $devices] {
        if {![dict exists $seen $name]} {
            error "layout: $name is in no row"
        }
    }
}

# Return where one tier's terminals will land, without drawing
# This follows the placement of ::layout::floor::tier for MOS rows.
proc ::layout::logic::plan_tier {tier devices x0} {
    set gap $::layout::floor::gap
    set rowgap $::layout::floor::rowgap
    set margin $::layout::floor::margin
    set rail [dict get $tier rail]
    set gate [dict create]
    set sd [dict create]
    set cursor [expr {$x0 + $margin}]
    set wellright $x0
    foreach row [dict get $tier rows] {
        foreach element [::layout::floor::elements $row $devices $rail] {
            if {[dict get $element type] ne "mos"} {
                error "layout: a logic cell holds MOS devices only"
            }
            lassign [dict get $element nets] drain input source
            set unit [dict get $element unit]
            set width [dict get $unit width]
            set centre [expr {$cursor + $width / 2.0}]
            set dx [expr {$centre - [dict get $unit centre]}]
            dict lappend sd $drain [expr {[dict get $unit drain] + $dx}]
            dict lappend sd $source [expr {[dict get $unit source] + $dx}]
            dict lappend gate $input $centre
            set wellright [expr {$cursor + $width + $margin}]
            set cursor [expr {$cursor + $width + $gap}]
        }
        set cursor [expr {$cursor - $gap + $rowgap}]
    }
    dict lappend gate $rail [expr {$x0 + 0.35}] [expr {$wellright - 0.35}]
    set right [expr {$cursor - $rowgap + $margin}]
    return [dict create gate $gate sd $sd right $right]
}

# Give nets track ranks by the left-edge method
# Each net spans its landings and its trunk; nets on one rank keep a gap.
proc ::layout::logic::ranks {landings trunks} {
    set spans {}
    dict for {net xs} $landings {
        if {[dict exists $trunks $net]} {
            lappend xs [dict get $trunks $net]
        }
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set right [expr {max([tcl::mathfunc::max {*}$xs] + 0.15, $left + 1.0)}]
        lappend spans [list $net $left $right]
    }
    set ends {}
    set result [dict create]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set chosen -1
        for {set rank 0} {$rank < [llength $ends]} {incr rank} {
            if {[lindex $ends $rank] + 0.6 <= $left} {
                set chosen $rank
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        dict set result $net $chosen
    }
    return $result
}

# Give each trunk a free column near the middle of its landings
# Ports too run up from the middle of their landings, so that each output
# of a mirrored cell has wiring like its partner's.
proc ::layout::logic::trunk_columns {landings nets ports left right} {
    variable pitch
    set taken [dict create]
    set columns [dict create]
    set order {}
    foreach net $nets {
        set xs [dict get $landings $net]
        set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        lappend order [list $net $middle]
    }
    foreach entry [lsort -real -index 1 $order] {
        lassign $entry net middle
        set slot [expr {round($middle / $pitch)}]
        set found ""
        for {set step 0} {$step < 1000 && $found eq ""} {incr step} {
            foreach candidate [list [expr {$slot + $step}] [expr {$slot - $step}]] {
                set cx [expr {$candidate * $pitch}]
                if {![dict exists $taken $candidate] && $cx > $left && $cx < $right} {
                    set found $candidate
                    break
                }
            }
        }
        if {$found eq ""} {
            error "layout: no free column for the trunk of $net"
        }
        dict set taken $found 1
        dict set columns $net [expr {$found * $pitch}]
    }
    return $columns
}

# Return every net's landings over all tiers, and the nets that need a trunk
# A net needs one when it joins two channels or leaves the cell.
proc ::layout::logic::spanning {plans ports} {
    set all [dict create]
    set channels [dict create]
    foreach plan $plans {
        foreach channel {gate sd} {
            dict for {net xs} [dict get $plan $channel] {
                dict incr channels $net
                foreach x $xs {
                    dict lappend all $net $x
                }
            }
        }
    }
    set spanning {}
    dict for {net count} $channels {
        if {$count > 1 || $net in $ports} {
            lappend spanning $net
        }
    }
    foreach port $ports {
        if {$port ni $spanning} {
            error "layout: port $port joins no device"
        }
    }
    return [list $all $spanning]
}

# Draw a logic cell from its tiers and write its views
proc ::layout::logic::build {root cell ports tiers} {
    puts "layout: reading design/$cell.tcl"
    set devices [devices $root $cell]
    check_rows $devices $tiers

    load $cell -quiet
    ::layout::route::reset

    # Plan every tier's landings, then the trunks, then the tracks
    set x0 0.0
    set plans {}
    set right 0.0
    foreach tier $tiers {
        set plan [plan_tier $tier $devices $x0]
        lappend plans $plan
        set right [expr {max($right, [dict get $plan right])}]
    }
    lassign [spanning $plans $ports] all spanning
    set columns [trunk_columns $all $spanning $ports $x0 $right]

    # Stack the tiers with their shared tracks
    set y 0.0
    set index 0
    foreach tier $tiers plan $plans {
        incr index
        set trunks [dict create]
        foreach net $spanning {
            dict set trunks $net [dict get $columns $net]
        }
        dict set tier ranks [dict create \
            gate [ranks [dict get $plan gate] $trunks] \
            sd [ranks [dict get $plan sd] $trunks]]
        set extent [::layout::floor::tier $index $tier $devices $x0 $y]
        set y [dict get $extent top]
    }
    set top $y

    finish $root $cell $ports $columns $spanning $top
}

# Route the trunks, label the ports and write the views of a logic cell
proc ::layout::logic::finish {root cell ports columns spanning top} {
    # Run every port up to the top edge and draw the trunks
    foreach port $ports {
        ::layout::route::extend $port [expr {$top - 0.4}]
    }
    dict for {net x} $columns {
        ::layout::route::assign [list $net] $x
    }
    puts "layout: routing [llength $spanning] trunks"
    ::layout::route::finish

    # Label the ports on their trunks
    set number 0
    foreach port $ports {
        incr number
        ::layout::draw::pin $port m4 [::layout::route::trunk $port] [expr {$top - 0.5}] $number
    }

    # Write the views
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {$urx - $llx}]
    set height [expr {$ury - $lly}]
    puts [format "layout: %s is %.2f x %.2f um, %.0f um2" $cell $width $height [expr {$width * $height}]]
    set folder [file join $root build mag $cell]
    file mkdir $folder [file join $root build gds]
    set raw [file join $root build gds $cell.magic.gds]
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $folder
    writeall force {*}$cells
    cd $root
    gds write $raw
    puts "layout: wrote build/mag/$cell/$cell.mag and $raw"
}
