# Loop filter layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {draw devices} {
    source [file join $root layout lib $part.tcl]
}
unset part

namespace eval ::lpf {
    variable ports {vctrl vss}

    # TopMetal1 wires are 3 um wide, above the deck's 1.64 um minimum, and
    # Metal5 bridges between bottom plates 10 um, well under the 30 um at
    # which Metal5 outside a MIM needs slits.
    variable top_width 3.0
    variable bridge 10.0

    # The resistor sits this far below the array
    variable clearance 6.0
}

# Return each device's sizes by name
proc ::lpf::devices {root} {
    lappend ::auto_path [file join $root lib]
    package require amblo
    set sizes [::amblo::sizes::load [file join $root design loop.tcl]]
    set devices [dict create]
    foreach entry [::amblo::sizes::cell $sizes lpf] {
        lassign $entry name kind terminals parameters
        dict set devices $name [list $kind $terminals $parameters]
    }
    return $devices
}

# Return the tiles of a grid in snake order, so that each follows the last
proc ::lpf::snake {count columns} {
    set tiles {}
    for {set index 0} {$index < $count} {incr index} {
        set row [expr {$index / $columns}]
        set column [expr {$index % $columns}]
        if {$row % 2} {
            set column [expr {$columns - 1 - $column}]
        }
        lappend tiles [list $row $column]
    }
    return $tiles
}

# Paint a via stack from one metal up to TopMetal1 at a point
proc ::lpf::stack {x y from} {
    set order {m1 via1 m2 via2 m3 via3 m4 via4 m5}
    set start [lsearch $order $from]
    foreach {metal cut} [lrange $order $start end] {
        ::layout::draw::rect $metal [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        if {$cut ne ""} {
            ::layout::draw::via $cut $x $y
        }
    }
    ::layout::draw::rect m5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    ::layout::draw::rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    ::layout::draw::rect m6 [expr {$x - 1.5}] [expr {$y - 1.5}] [expr {$x + 1.5}] [expr {$y + 1.5}]
}

# Draw the cell and write it
proc ::lpf::main {root} {
    variable ports
    variable top_width
    variable bridge
    variable clearance

    puts "layout: reading design/loop.tcl"
    set devices [devices $root]
    load lpf -quiet

    # Draw one unit of each capacitor
    set units [dict create]
    set order {}
    foreach name {c2 c1} {
        lassign [dict get $devices $name] kind terminals parameters
        set side [dict get $parameters w]
        if {abs($side - [dict get $parameters l]) > 1e-9} {
            error "layout: $name units are $side um by [dict get $parameters l] um, the array takes square units"
        }
        set cap [::layout::device::cmim $side $side]
        dict set units $name [dict create cap $cap side $side]
        lappend order {*}[lrepeat [dict get $parameters m] $name]
        puts "layout: $name is [dict get $parameters m] unit(s) of $side um"
    }

    # Place the units on a square grid, C2 first, in snake order
    set largest 0.0
    dict for {name unit} $units {
        set largest [expr {max($largest, [dict get $unit side])}]
    }
    # Space the units so that the top plates' TopMetal1, 0.2 um inside each
    # MIM, keep the deck's 1.64 um (TM1.b), and fill each tile with Metal5 so
    # that the bottom plates merge across the 0.1 um left between them.
    set pitch [expr {$largest + 1.3}]
    set count [llength $order]
    set columns [expr {int(ceil(sqrt($count)))}]
    set tiles [snake $count $columns]
    set centres {}
    foreach name $order tile $tiles {
        lassign $tile row column
        set x [expr {($column + 0.5) * $pitch}]
        set y [expr {($row + 0.5) * $pitch}]
        ::layout::draw::place [dict get $units $name cap cell] $x $y
        lappend centres [list $name $x $y]
    }
    puts [format "layout: %d MIM units on a grid of %d columns at %.2f um" [llength $order] $columns $pitch]

    # Fill each tile's Metal5 unless its unit leaves a rim that would need slits
    foreach entry $centres {
        lassign $entry name x y
        set rim [expr {($pitch - [dict get $units $name side]) / 2.0 - 0.6}]
        if {$rim <= 20.0} {
            ::layout::draw::rect m5 [expr {$x - $pitch / 2.0}] [expr {$y - $pitch / 2.0}] \
                [expr {$x + $pitch / 2.0}] [expr {$y + $pitch / 2.0}]
        }
    }

    # Join neighbours: bottom plates on Metal5 always, top plates on TopMetal1 within a capacitor
    set half [expr {$top_width / 2.0}]
    for {set index 1} {$index < $count} {incr index} {
        lassign [lindex $centres [expr {$index - 1}]] previous px py
        lassign [lindex $centres $index] name x y
        if {abs($px - $x) < 1e-6} {
            ::layout::draw::rect m5 [expr {$x - $bridge / 2.0}] $py [expr {$x + $bridge / 2.0}] $y
        } else {
            ::layout::draw::rect m5 $px [expr {$y - $bridge / 2.0}] $x [expr {$y + $bridge / 2.0}]
        }
        if {$name eq $previous} {
            if {abs($px - $x) < 1e-6} {
                ::layout::draw::rect m6 [expr {$x - $half}] $py [expr {$x + $half}] $y
            } else {
                ::layout::draw::rect m6 $px [expr {$y - $half}] $x [expr {$y + $half}]
            }
        }
    }

    # Find where C2 ends and C1 begins, both in the bottom row
    set first_c1 [lsearch -index 0 $centres c1]
    lassign [lindex $centres 0] name c2x c2y
    lassign [lindex $centres $first_c1] name c1x c1y
    if {[lindex $tiles $first_c1 0] != 0} {
        error "layout: C2 fills the bottom row, so the resistor cannot reach C1 from below"
    }

    # Put the resistor under the first C2 unit, its upper end towards vctrl
    lassign [dict get $devices r1] kind terminals parameters
    set resistor [::layout::device::rppd [dict get $parameters w] [dict get $parameters l]]
    lassign [dict get $resistor ring] ringleft ringbottom ringright ringtop
    set rx $c2x
    set ry [expr {-$clearance - $ringtop}]
    ::layout::draw::place [dict get $resistor cell] $rx $ry
    lassign [dict get $resistor ends] low high
    set low [expr {$ry + $low}]
    set high [expr {$ry + $high}]
    puts [format "layout: r1 is %s um by %s um, ends at %.3f and %.3f um" [dict get $parameters w] [dict get $parameters l] $low $high]

    # Bring vctrl up from the upper end into C2
    stack $rx $high m2
    ::layout::draw::rect m6 [expr {$rx - $half}] $high [expr {$rx + $half}] $c2y

    # Bring mid from the lower end across and up into the first C1 unit
    stack $rx $low m2
    ::layout::draw::rect m6 $rx [expr {$low - $half}] [expr {$c1x + $half}] [expr {$low + $half}]
    ::layout::draw::rect m6 [expr {$c1x - $half}] [expr {$low - $half}] [expr {$c1x + $half}] $c1y

    # Tie the guard ring to the bottom plates on vss, off the ring's left side
    set ringx [expr {$rx + $ringleft}]
    set tiex [expr {$ringx - 2.0}]
    ::layout::draw::rect m1 $tiex [expr {$ry - 0.3}] [expr {$ringx + 0.3}] [expr {$ry + 0.3}]
    ::layout::draw::rect m1 [expr {$tiex - 0.3}] [expr {$ry - 0.3}] [expr {$tiex + 0.3}] [expr {$ry + 0.3}]
    ::layout::draw::via via1 $tiex $ry
    foreach {metal cut} {m2 via2 m3 via3 m4 via4} {
        ::layout::draw::rect $metal [expr {$tiex - 0.3}] [expr {$ry - 0.3}] [expr {$tiex + 0.3}] [expr {$ry + 0.3}]
        ::layout::draw::via $cut $tiex $ry
    }
    set plate_bottom [expr {$c2y - [dict get $units c2 side] / 2.0 - 0.6}]
    ::layout::draw::rect m5 [expr {$tiex - 1.0}] [expr {$ry - 1.0}] [expr {$tiex + 1.0}] [expr {$plate_bottom + 1.0}]

    # Label the ports
    ::layout::draw::pin vctrl m6 $rx [expr {($high + $plate_bottom) / 2.0}] 1
    ::layout::draw::pin vss m5 $tiex [expr {($ry + $plate_bottom) / 2.0}] 2

    # Write the views
    select top cell
    lassign [box values] llx lly urx ury
    set area [expr {($urx - $llx) * ($ury - $lly)}]
    puts [format "layout: lpf is %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] $area]
    # Keep the views apart from the charge pump's, whose generated cells may share names
    set folder [file join $root build mag lpf]
    file mkdir $folder [file join $root build gds]
    set raw [file join $root build gds lpf.magic.gds]
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $folder
    writeall force {*}$cells
    cd $root
    gds write $raw
    puts "layout: wrote build/mag/lpf/lpf.mag and $raw"
}

if {[catch {::lpf::main $root} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
