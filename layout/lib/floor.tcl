# Tiers of device rows

# A tier is a band of rows of one MOS type. From the bottom up it holds the
# gate channel, a tap strip along its MOS rows, and the devices with their
# diffusion bottoms aligned. The drain and source tracks start over the
# devices, where a strap meets its track on the terminal's own Metal2, and
# go on above them as far as they need. The rows of a tier stand side by
# side, and a matched row ends in a dummy finger at both sides.
namespace eval ::layout::floor {
    variable gap 0.25
    variable rowgap 0.6
    variable margin 0.8
    variable pitch 0.5
}

# Return the nets of one element: drain, gate and source, or ends and body
proc ::layout::floor::nets {element} {
    return [dict get $element nets]
}

# Expand a row's names into placed elements with dummies at the ends
proc ::layout::floor::elements {row devices rail} {
    set result {}
    set inner {}
    foreach name [dict get $row sequence] {
        if {$name eq "dummy"} {
            lappend inner [llength $result]
            lappend result {}
            continue
        }
        if {![dict exists $devices $name]} {
            error "layout: row names $name, which the cell does not have"
        }
        lassign [dict get $devices $name] kind terminals parameters
        switch -- $kind {
            sg13_lv_nmos - sg13_lv_pmos {
                set unit [::layout::device::mos $kind \
                    [dict get $parameters w] [dict get $parameters l]]
                lassign $terminals drain gate source bulk
                if {$bulk ne $rail} {
                    error "layout: $name has its bulk on $bulk, the tier's rail is $rail"
                }
                lappend result [dict create name $name type mos unit $unit \
                    nets [list $drain $gate $source]]
            }
            rppd {
                if {[dict get $parameters b] != 0} {
                    error "layout: $name has [dict get $parameters b] bends, the generator draws only straight rppd"
                }
                set unit [::layout::device::rppd \
                    [dict get $parameters w] [dict get $parameters l]]
                lappend result [dict create name $name type rppd unit $unit \
                    nets $terminals]
            }
            default {
                error "layout: $name is a $kind, which a row can't hold"
            }
        }
    }

    # Give a dummy inside the row its neighbour's unit
    foreach index $inner {
        set neighbour ""
        foreach step {-1 1 -2 2 -3 3} {
            set other [lindex $result [expr {$index + $step}]]
            if {$other ne "" && [dict get $other type] eq "mos"} {
                set neighbour $other
                break
            }
        }
        if {$neighbour eq ""} {
            error "layout: a dummy in a row has no MOS neighbour"
        }
        lset result $index [dict create name dummy type mos \
            unit [dict get $neighbour unit] nets [list $rail $rail $rail]]
    }

    # Add a dummy of the outer unit at each end, every terminal on the rail
    if {[dict get $row dummies] && [llength $result] > 0} {
        foreach end {0 end} {
            set outer [lindex $result $end]
            if {[dict get $outer type] ne "mos"} {
                error "layout: a row with dummies must end in MOS devices"
            }
            set dummy [dict create name dummy type mos unit [dict get $outer unit] \
                nets [list $rail $rail $rail]]
            if {$end eq "0"} {
                set result [linsert $result 0 $dummy]
            } else {
                lappend result $dummy
            }
        }
    }
    return $result
}

# Append a net to an ordered set
proc ::layout::floor::add {setname net} {
    upvar 1 $setname nets
    if {$net ni $nets} {
        lappend nets $net
    }
}

# Draw one tier from its lower left corner and return its extent
proc ::layout::floor::tier {index tier devices x0 y0} {
    variable gap
    variable rowgap
    variable margin
    variable pitch

    set side [dict get $tier side]
    set rail [dict get $tier rail]
    puts "layout: tier $index ($side) [llength [dict get $tier rows]] rows"

    # Expand the rows
    set rows {}
    foreach row [dict get $tier rows] {
        lappend rows [elements $row $devices $rail]
    }

    # Collect each channel's nets
    set gatenets [list $rail]
    set sdnets {}
    set highest 0.0
    foreach row $rows {
        foreach element $row {
            lassign [nets $element] first second third
            if {[dict get $element type] eq "mos"} {
                add gatenets $second
                add sdnets $first
                add sdnets $third
                set highest [expr {max($highest, [dict get $element unit w])}]
            } else {
                add sdnets $first
                add sdnets $second
                add gatenets $third
                lassign [dict get $element unit ring] ringleft ringbottom ringright ringtop
                set highest [expr {max($highest, $ringright - $ringleft - 0.37)}]
            }
        }
    }

    # Stack the tier's heights
    # A tier may give each net a track rank, so that nets whose spans do not
    # overlap share a height; otherwise each net has a track of its own.
    set granks [dict create]
    set sranks [dict create]
    for {set i 0} {$i < [llength $gatenets]} {incr i} {
        dict set granks [lindex $gatenets $i] $i
    }
    for {set i 0} {$i < [llength $sdnets]} {incr i} {
        dict set sranks [lindex $sdnets $i] $i
    }
    if {[dict exists $tier ranks]} {
        set granks [dict get $tier ranks gate]
        set sranks [dict get $tier ranks sd]
        foreach net $gatenets {
            if {![dict exists $granks $net]} {
                error "layout: tier $index gives gate net $net no track"
            }
        }
        foreach net $sdnets {
            if {![dict exists $sranks $net]} {
                error "layout: tier $index gives net $net no track"
            }
        }
    }
    set gatetracks [dict create]
    set count 0
    dict for {net rank} $granks {
        dict set gatetracks $net [expr {$y0 + 0.25 + $rank * $pitch}]
        set count [expr {max($count, $rank + 1)}]
    }
    set gatetop [expr {$y0 + 0.25 + ($count - 1) * $pitch}]
    set tap [::layout::draw::snap [expr {$gatetop + 0.6}]]
    set diffusion [::layout::draw::snap [expr {$tap + 0.92}]]
    set sdbase [::layout::draw::snap [expr {$diffusion + 0.45}]]
    set sdtracks [dict create]
    set count 0
    dict for {net rank} $sranks {
        dict set sdtracks $net [expr {$sdbase + $rank * $pitch}]
        set count [expr {max($count, $rank + 1)}]
    }
    set top [expr {max($sdbase + ($count - 1) * $pitch + 0.25, $diffusion + $highest + 0.45)}]

    # Give PMOS rows taller than the latch-up reach a second tap strip above them
    set toptap ""
    if {$side eq "pmos" && $highest > 18.0} {
        set toptap [::layout::draw::snap [expr {$diffusion + $highest + 0.75}]]
        set top [expr {max($top, $toptap + 0.75)}]
    }
    puts [format "layout:   from y %.2f, taps at %.2f, diffusion at %.2f, top at %.2f, %d gate and %d drain-source tracks" \
        $y0 $tap $diffusion $top [llength $gatenets] [llength $sdnets]]
    ::layout::route::channel t$index.gate $gatetracks
    ::layout::route::channel t$index.sd $sdtracks

    # Place the rows left to right
    set cursor [expr {$x0 + $margin}]
    set wellright $x0
    set patterns {}
    foreach row $rows {
        set names {}
        foreach element $row {
            lappend names [dict get $element name]
            lassign [nets $element] first second third
            set unit [dict get $element unit]
            if {[dict get $element type] eq "mos"} {
                set width [dict get $unit width]
                set centre [expr {$cursor + $width / 2.0}]
                set dx [expr {$centre - [dict get $unit centre]}]
                set dy [expr {$diffusion - [dict get $unit bottom]}]
                ::layout::draw::place [dict get $unit cell] $dx $dy

                # Strap drain and source up, the gate down
                set from [expr {$diffusion + 0.3}]
                ::layout::route::strap t$index.sd $first [expr {[dict get $unit drain] + $dx}] $from
                ::layout::route::strap t$index.sd $third [expr {[dict get $unit source] + $dx}] $from
                set from [expr {[dict get $unit gate] + $dy + 0.1}]
                ::layout::route::strap t$index.gate $second $centre $from
                set wellright [expr {$cursor + $width + $margin}]
                set cursor [expr {$cursor + $width + $gap}]
            } else {
                # Turn the resistor across the tier; Magic's 90 maps x, y to y, -x
                # Keep it out of the tier's well and tap strip
                lassign [dict get $unit ring] ringleft ringbottom ringright ringtop
                set cursor [expr {max($cursor, $wellright) + 1.5}]
                set ox [expr {$cursor - $ringbottom}]
                set oy [expr {$tap + 0.55 + $ringright}]
                ::layout::draw::place [dict get $unit cell] $ox $oy 90
                foreach end [dict get $unit ends] net [list $first $second] {
                    ::layout::route::strap t$index.sd $net [expr {$ox + $end}] $oy
                }

                # Tie the guard ring down at its middle
                set ring [expr {$oy - $ringright + 0.15}]
                ::layout::draw::rect m1 [expr {$ox - 0.15}] [expr {$ring - 0.15}] \
                    [expr {$ox + 0.15}] [expr {$ring + 0.15}]
                ::layout::draw::via via1 $ox $ring
                ::layout::route::strap t$index.gate $third $ox [expr {$ring + 0.15}]
                set cursor [expr {$cursor + ($ringtop - $ringbottom) + 0.3 + $gap}]
            }
        }
        lappend patterns $names
        set cursor [expr {$cursor - $gap + $rowgap}]
    }
    set right [expr {$cursor - $rowgap + $margin}]
    puts [format "layout:   %.2f um wide" [expr {$right - $x0}]]

    # Draw the tap strip under the MOS rows and tie both ends to the rail
    # A tier of resistors alone has no MOS rows, so it gets no strip.
    if {$wellright == $x0} {
        return [dict create right $right top $top patterns $patterns \
            gate $gatetracks sd $sdtracks tap $tap diffusion $diffusion]
    }
    if {$side eq "nmos"} {
        set diff psd
        set cut psc
    } else {
        set diff nsd
        set cut nsc
    }
    ::layout::draw::rect $diff [expr {$x0 + 0.1}] [expr {$tap - 0.15}] [expr {$wellright - 0.1}] [expr {$tap + 0.15}]
    ::layout::draw::rect m1 [expr {$x0 + 0.15}] [expr {$tap - 0.15}] [expr {$wellright - 0.15}] [expr {$tap + 0.15}]
    ::layout::draw::rect $cut [expr {$x0 + 0.2}] [expr {$tap - 0.08}] [expr {$wellright - 0.2}] [expr {$tap + 0.08}]
    foreach x [list [expr {$x0 + 0.35}] [expr {$wellright - 0.35}]] {
        ::layout::draw::via via1 $x $tap
        ::layout::route::strap t$index.gate $rail $x [expr {$tap + 0.15}]
    }

    # Join a top strip to the bottom one along both ends on Metal1
    if {$toptap ne ""} {
        ::layout::draw::rect $diff [expr {$x0 + 0.1}] [expr {$toptap - 0.15}] [expr {$wellright - 0.1}] [expr {$toptap + 0.15}]
        ::layout::draw::rect m1 [expr {$x0 + 0.15}] [expr {$toptap - 0.15}] [expr {$wellright - 0.15}] [expr {$toptap + 0.15}]
        ::layout::draw::rect $cut [expr {$x0 + 0.2}] [expr {$toptap - 0.08}] [expr {$wellright - 0.2}] [expr {$toptap + 0.08}]
        foreach x [list [expr {$x0 + 0.3}] [expr {$wellright - 0.3}]] {
            ::layout::draw::rect m1 [expr {$x - 0.15}] [expr {$tap - 0.15}] [expr {$x + 0.15}] [expr {$toptap + 0.15}]
        }
    }

    # Cover a PMOS tier with one well, past the tap strips' ends
    if {$side eq "pmos"} {
        set welltop [expr {$toptap eq "" ? $diffusion + $highest + 0.4 : $toptap + 0.6}]
        ::layout::draw::rect nwell [expr {$x0 - 0.3}] [expr {$tap - 0.6}] [expr {$wellright + 0.3}] $welltop
    }

    return [dict create right $right top $top patterns $patterns \
        gate $gatetracks sd $sdtracks tap $tap diffusion $diffusion]
}
