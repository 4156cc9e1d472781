# Drawing primitives

namespace eval ::layout::draw {
    # Cut types of Magic's IHP technology, each with the metals it joins
    variable vias {
        via1 {m1 m2}
        via2 {m2 m3}
        via3 {m3 m4}
        via4 {m4 m5}
    }

    # Wire width
    variable width 0.2
}

# Snap a coordinate to the 5 nm grid
proc ::layout::draw::snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Paint one rectangle, corners in um in any order
proc ::layout::draw::rect {layer x1 y1 x2 y2} {
    set left [snap [expr {min($x1, $x2)}]]
    set right [snap [expr {max($x1, $x2)}]]
    set bottom [snap [expr {min($y1, $y2)}]]
    set top [snap [expr {max($y1, $y2)}]]
    if {$right <= $left || $top <= $bottom} {
        error "layout: empty $layer rectangle $x1 $y1 $x2 $y2"
    }
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

# Paint a vertical wire centred on x
proc ::layout::draw::vwire {layer x y1 y2 {wide ""}} {
    variable width
    if {$wide eq ""} {
        set wide $width
    }
    set half [expr {$wide / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Paint a horizontal wire centred on y
proc ::layout::draw::hwire {layer y x1 x2 {wide ""}} {
    variable width
    if {$wide eq ""} {
        set wide $width
    }
    set half [expr {$wide / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# Paint one via of 0.2 um centred on a point
#
# Magic writes a 0.19 um cut inside the 0.2 um contact area, which leaves the
# 5 nm side enclosure; the wires that meet here give the endcaps.
proc ::layout::draw::via {kind x y} {
    variable vias
    if {![dict exists $vias $kind]} {
        error "layout: unknown via '$kind'"
    }
    rect $kind [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Label a port on metal at a point
proc ::layout::draw::pin {name layer x y index} {
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make $index
    select clear
}

# Place a cell with its origin at a point
proc ::layout::draw::place {cell x y {orient ""}} {
    set x [snap $x]
    set y [snap $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        return [getcell $cell child 0 0]
    }
    return [getcell $cell child 0 0 $orient]
}
