# Grid routing in channels

# Each channel has one horizontal Metal3 track per net. A device terminal
# reaches its track on a vertical Metal2 strap, and a net that spans several
# channels or leaves the cell gets a vertical Metal4 trunk across them.
namespace eval ::layout::route {
    variable pitch 0.5
    variable overhang 0.15
    variable shortest 1.0
    variable channels [dict create]
    variable landings [dict create]
    variable reach [dict create]
    variable trunks [dict create]
}

# Forget every channel and trunk
proc ::layout::route::reset {} {
    variable channels
    variable landings
    variable reach
    variable trunks
    set channels [dict create]
    set landings [dict create]
    set reach [dict create]
    set trunks [dict create]
}

# Open a channel whose tracks are given as net and y
proc ::layout::route::channel {name tracks} {
    variable channels
    if {[dict exists $channels $name]} {
        error "layout: channel $name opened twice"
    }
    dict set channels $name $tracks
}

# Return the y of a net's track in a channel
proc ::layout::route::track {name net} {
    variable channels
    if {![dict exists $channels $name $net]} {
        error "layout: channel $name has no track for $net"
    }
    return [dict get $channels $name $net]
}

# Draw a Metal2 strap from a terminal to its net's track
proc ::layout::route::strap {name net x from} {
    variable overhang
    variable landings
    set y [track $name $net]
    if {$from < $y} {
        set to [expr {$y + $overhang}]
    } else {
        set to [expr {$y - $overhang}]
    }
    ::layout::draw::vwire m2 $x $from $to
    ::layout::draw::via via2 $x $y
    set xs {}
    if {[dict exists $landings $name $net]} {
        set xs [dict get $landings $name $net]
    }
    dict set landings $name $net [linsert $xs end $x]
}

# Record a landing on a net's track that something else draws
proc ::layout::route::land {name net x} {
    variable landings
    track $name $net
    set xs {}
    if {[dict exists $landings $name $net]} {
        set xs [dict get $landings $name $net]
    }
    dict set landings $name $net [linsert $xs end $x]
}

# Ask that a net's trunk reach a height
proc ::layout::route::extend {net y} {
    variable reach
    dict lappend reach $net $y
}

# Return the nets that need a trunk
proc ::layout::route::spanning {ports} {
    variable channels
    set seen [dict create]
    dict for {name tracks} $channels {
        dict for {net y} $tracks {
            dict incr seen $net
        }
    }
    set nets {}
    dict for {net count} $seen {
        if {$count > 1 || $net in $ports} {
            lappend nets $net
        }
    }
    variable reach
    foreach net [dict keys $reach] {
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Give trunks their x, left to right from a start
proc ::layout::route::assign {nets start {step ""}} {
    variable trunks
    variable pitch
    if {$step eq ""} {
        set step $pitch
    }
    set x $start
    foreach net $nets {
        if {[dict exists $trunks $net]} {
            error "layout: net $net has two trunks"
        }
        dict set trunks $net $x
        set x [expr {$x + $step}]
    }
    return $x
}

# Return a trunk's x
proc ::layout::route::trunk {net} {
    variable trunks
    if {![dict exists $trunks $net]} {
        error "layout: net $net has no trunk"
    }
    return [dict get $trunks $net]
}

# Draw every track, trunk and trunk via
proc ::layout::route::finish {} {
    variable channels
    variable landings
    variable trunks
    variable reach
    variable overhang
    variable shortest

    # Draw the tracks over their landings and trunk
    set heights [dict create]
    dict for {name tracks} $channels {
        dict for {net y} $tracks {
            set xs {}
            if {[dict exists $landings $name $net]} {
                set xs [dict get $landings $name $net]
            }
            if {[dict exists $trunks $net]} {
                lappend xs [dict get $trunks $net]
                ::layout::draw::via via3 [dict get $trunks $net] $y
                dict lappend heights $net $y
            }
            if {[llength $xs] == 0} {
                error "layout: track $net in channel $name joins nothing"
            }
            set left [expr {[tcl::mathfunc::min {*}$xs] - $overhang}]
            set right [expr {[tcl::mathfunc::max {*}$xs] + $overhang}]
            if {$right - $left < $shortest} {
                set right [expr {$left + $shortest}]
            }
            ::layout::draw::hwire m3 $y $left $right
        }
    }

    # Draw the trunks between their lowest and highest point
    dict for {net x} $trunks {
        set ys {}
        if {[dict exists $heights $net]} {
            lappend ys {*}[dict get $heights $net]
        }
        if {[dict exists $reach $net]} {
            lappend ys {*}[dict get $reach $net]
        }
        if {[llength $ys] == 0} {
            error "layout: trunk $net reaches no track"
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - $overhang}]
        set top [expr {[tcl::mathfunc::max {*}$ys] + $overhang}]
        if {$top - $bottom < $shortest} {
            set top [expr {$bottom + $shortest}]
        }
        ::layout::draw::vwire m4 $x $bottom $top
    }
}
