# Guard-ring check

namespace eval ::layout::guard {
    # Layers that make a device, and the layer of the ring
    variable device_layers {nmos pmos ppolyres mimcap}
    variable ring_layer psubdiff
}

# Read the rectangles of a flat .mag file, by layer
# A line that is neither a header, a section, a rect nor a known keyword
# makes the file unreadable.
proc ::layout::guard::read_mag {path} {
    if {![file isfile $path]} {
        error "guard ring check: no layout at $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "guard ring check: $path is not a Magic layout"
    }
    set layers [dict create]
    set layer ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
                break
            }
            set layer $name
            continue
        }
        set word [lindex [split $line] 0]
        if {$word eq "rect"} {
            set values [lrange [split $line] 1 end]
            if {[llength $values] != 4 || ![string is integer -strict [lindex $values 0]] ||
                ![string is integer -strict [lindex $values 1]] || ![string is integer -strict [lindex $values 2]] ||
                ![string is integer -strict [lindex $values 3]] || $layer eq ""} {
                error "guard ring check: $path line $number is not a rectangle: $line"
            }
            dict lappend layers $layer $values
            continue
        }
        if {$word ni {tech magscale timestamp rlabel flabel port use transform box string properties}} {
            error "guard ring check: $path line $number can't be read: $line"
        }
        if {$word eq "use"} {
            error "guard ring check: $path is not flat, it uses another cell on line $number"
        }
    }
    if {!$ended} {
        error "guard ring check: $path ends without '<< end >>'"
    }
    return $layers
}

# Return the sorted distinct values of a list
proc ::layout::guard::distinct {values} {
    return [lsort -integer -unique $values]
}

# Check that the ring layer closes around every device
# Return a list of faults; an empty list passes. Scale turns the file's units
# into um for the messages. The plane is cut into cells
# at every rectangle edge, and the outside is flooded through every cell that
# the ring does not cover, diagonals included, so a corner touch counts as a
# gap. A device cell that the flood reaches lies outside a closed ring.
proc ::layout::guard::check {layers {scale 1.0}} {
    variable device_layers
    variable ring_layer

    # Collect the ring and the devices
    set ring {}
    if {[dict exists $layers $ring_layer]} {
        set ring [dict get $layers $ring_layer]
    }
    set devices {}
    foreach layer $device_layers {
        if {[dict exists $layers $layer]} {
            foreach rect [dict get $layers $layer] {
                lappend devices [list $layer {*}$rect]
            }
        }
    }
    if {[llength $devices] == 0} {
        return [list "the cell holds no device, so there is nothing for a guard ring to enclose"]
    }
    if {[llength $ring] == 0} {
        return [list "the cell has no guard ring: no $ring_layer shapes at all"]
    }

    # Cut the plane at every edge, with one cell of margin all round
    set xs {}
    set ys {}
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach device $devices {
        lassign $device layer x1 y1 x2 y2
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    set xs [distinct $xs]
    set ys [distinct $ys]
    set xs [concat [expr {[lindex $xs 0] - 1}] $xs [expr {[lindex $xs end] + 1}]]
    set ys [concat [expr {[lindex $ys 0] - 1}] $ys [expr {[lindex $ys end] + 1}]]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set xindex [dict create]
    set yindex [dict create]
    for {set i 0} {$i < [llength $xs]} {incr i} {
        dict set xindex [lindex $xs $i] $i
    }
    for {set j 0} {$j < [llength $ys]} {incr j} {
        dict set yindex [lindex $ys $j] $j
    }

    # Mark the cells that the ring covers
    set covered [dict create]
    foreach rect $ring {
        lassign $rect x1 y1 x2 y2
        for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2]} {incr i} {
            for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                dict set covered $i,$j 1
            }
        }
    }

    # Flood the outside from a corner cell
    set reached [dict create 0,0 1]
    set queue [list [list 0 0]]
    while {[llength $queue] > 0} {
        set next {}
        foreach cell $queue {
            lassign $cell i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1 1 1 1 -1 -1 1 -1 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $columns || $b >= $rows} {
                    continue
                }
                if {[dict exists $reached $a,$b] || [dict exists $covered $a,$b]} {
                    continue
                }
                dict set reached $a,$b 1
                lappend next [list $a $b]
            }
        }
        set queue $next
    }

    # Name each device that the outside reaches
    set faults {}
    foreach device $devices {
        lassign $device layer x1 y1 x2 y2
        set outside 0
        for {set i [dict get $xindex $x1]} {$i < [dict get $xindex $x2] && !$outside} {incr i} {
            for {set j [dict get $yindex $y1]} {$j < [dict get $yindex $y2]} {incr j} {
                if {[dict exists $reached $i,$j]} {
                    set outside 1
                    break
                }
            }
        }
        if {$outside} {
            lappend faults [format "a %s shape at (%.3f, %.3f) to (%.3f, %.3f) um lies outside a closed guard ring" \
                $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
        }
    }
    return $faults
}
