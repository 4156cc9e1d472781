# VCO layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {draw devices route floor} {
    source [file join $root layout lib $part.tcl]
}
unset part

namespace eval ::vco {
    variable ports {vdd vss vctrl en out_p out_n}

    # The guard ring is a p+ strip this far outside everything else
    variable ring_gap 1.5
    variable ring_width 0.3
}

# Return each device's kind, terminals and checked sizes by name
proc ::vco::devices {root} {
    lappend ::auto_path [file join $root lib]
    package require amblo
    set sizes [::amblo::sizes::load [file join $root design vco.tcl]]
    set devices [dict create]
    foreach entry [::amblo::sizes::cell $sizes vco] {
        lassign $entry name kind terminals parameters
        dict set devices $name [list $kind $terminals $parameters]
    }
    return $devices
}

# Return every finger of some devices in order
proc ::vco::fingers {devices names} {
    set sequence {}
    foreach name $names {
        lassign [dict get $devices $name] kind terminals parameters
        if {[dict exists $parameters ng]} {
            lappend sequence {*}[lrepeat [dict get $parameters ng] $name]
        } else {
            lappend sequence $name
        }
    }
    return $sequence
}

# Return a row description
proc ::vco::row {sequence dummies} {
    return [dict create sequence $sequence dummies $dummies]
}

# Plan the tiers above the ring and buffers from the bottom up
proc ::vco::tiers {devices} {
    set tiers {}

    # NMOS: the converter and the preset, then the resistors in a tier of
    # their own, which keeps every tier within the core's width
    set converter [fingers $devices {mn_en mn_preset mn_conv mn_conv_sw}]
    lappend tiers [dict create side nmos rail vss rows [list [row $converter 0]]]
    lappend tiers [dict create side nmos rail vss rows [list [row {r_deg r_keep} 0]]]

    # PMOS on vdd: the enable, and the mirror with the diode in the middle of the feed
    lassign [dict get $devices mp_feed] kind terminals parameters
    set half [expr {[dict get $parameters ng] / 2}]
    set mirror [concat [lrepeat $half mp_feed] [fingers $devices mp_diode] \
        [lrepeat [expr {[dict get $parameters ng] - $half}] mp_feed]]
    lappend tiers [dict create side pmos rail vdd rows [list \
        [row [fingers $devices {mp_en}] 0] [row $mirror 1]]]
    return $tiers
}

# Climb from a drain's Metal2 pad to its net's track on a Metal4 stub
proc ::vco::stub {channel net x from} {
    set y [::layout::route::track $channel $net]
    ::layout::draw::via via2 $x $from
    ::layout::draw::rect m3 [expr {$x - 0.2}] [expr {$from - 0.2}] [expr {$x + 0.2}] [expr {$from + 0.2}]
    ::layout::draw::via via3 $x $from
    ::layout::draw::vwire m4 $x [expr {min($from, $y) - 0.15}] [expr {max($from, $y) + 0.15}]
    ::layout::draw::via via3 $x $y
    ::layout::route::land $channel $net $x
}

# Draw a tap strip, which the source straps that cross it tie to their rail
proc ::vco::tap {side x1 x2 y} {
    if {$side eq "nmos"} {
        set diff psd
        set cut psc
    } else {
        set diff nsd
        set cut nsc
    }
    ::layout::draw::rect $diff [expr {$x1 + 0.1}] [expr {$y - 0.15}] [expr {$x2 - 0.1}] [expr {$y + 0.15}]
    ::layout::draw::rect m1 [expr {$x1 + 0.15}] [expr {$y - 0.15}] [expr {$x2 - 0.15}] [expr {$y + 0.15}]
    ::layout::draw::rect $cut [expr {$x1 + 0.2}] [expr {$y - 0.08}] [expr {$x2 - 0.2}] [expr {$y + 0.08}]
}

# Draw the ring and its buffers as columns of inverters and return the extent
# Each column holds an NMOS with its gate contact on top and a PMOS above it
# with its gate contact below, so that both gates face a middle channel that
# holds one track for each node. The two buffer chains share their tracks'
# heights, each over its own side, so that their loads match. Outputs climb to it on Metal4 stubs, gates
# on Metal2 straps, and sources run out to a vss track below and a rail track
# above. The ring's PMOS sit in a well on vtop in the middle, and each
# buffer chain's PMOS in a well on vdd at one side, the two chains mirrored.
proc ::vco::core {devices x0 y0} {
    set groups {
        {vdd  {{mn_bufc_p mp_bufc_p} {mn_bufb_p mp_bufb_p} {mn_bufa_p mp_bufa_p}}}
        {vtop {{mn_hold mp_hold_dummy} {mn_drv1p mp_drv1p} {mn_lat1p mp_lat1p}
               {mn_drv2p mp_drv2p} {mn_lat2p mp_lat2p} {mn_lat2n mp_lat2n}
               {mn_drv2n mp_drv2n} {mn_lat1n mp_lat1n} {mn_drv1n mp_drv1n}
               {mn_hold_dummy mp_hold}}}
        {vdd  {{mn_bufa_n mp_bufa_n} {mn_bufb_n mp_bufb_n} {mn_bufc_n mp_bufc_n}}}
    }
    set middle {vss enb out_p ob_p ib_p oa_p cn bp cp bn oa_n ib_n ob_n out_n en vtop}
    set pitch 0.5
    set gap 3.8

    # Make the units and find the tallest of each kind
    set units [dict create]
    set tall [dict create nmos 0.0 pmos 0.0]
    set wide 0.0
    foreach group $groups {
        foreach column [lindex $group 1] {
            foreach name $column side {nmos pmos} contact {top bottom} {
                lassign [dict get $devices $name] kind terminals parameters
                if {[dict get $parameters ng] != 1} {
                    error "layout: core device $name has [dict get $parameters ng] fingers, the core takes one"
                }
                set unit [::layout::device::mos $kind [dict get $parameters w] [dict get $parameters l] $contact]
                dict set units $name $unit
                dict set tall $side [expr {max([dict get $tall $side], [dict get $unit w])}]
                set wide [expr {max($wide, [dict get $unit width])}]
            }
        }
    }

    # Stack the heights from the bottom
    set bottom_track [expr {$y0 + 0.25}]
    set ntap [expr {$bottom_track + 0.6}]
    set ndiff [expr {$ntap + 0.92}]
    set mid0 [expr {$ndiff + [dict get $tall nmos] + 0.9}]
    set tracks [dict create]
    set index 0
    foreach row $middle {
        foreach net $row {
            dict set tracks $net [expr {$mid0 + $index * $pitch}]
        }
        incr index
    }
    set pdiff [::layout::draw::snap [expr {$mid0 + ([llength $middle] - 1) * $pitch + 1.0}]]
    set ptop [expr {$pdiff + [dict get $tall pmos]}]
    set ptap [expr {$ptop + 0.92}]
    set top_track [expr {$ptap + 0.6}]
    ::layout::route::channel core.bottom [dict create vss $bottom_track]
    ::layout::route::channel core.middle $tracks
    ::layout::route::channel core.top [dict create vtop $top_track vdd [expr {$top_track + $pitch}]]

    # Place each group's columns and join their terminals to the tracks
    set x [expr {$x0 + 0.8}]
    set spans {}
    foreach group $groups {
        lassign $group rail columns
        set start $x
        foreach column $columns {
            set centre [expr {$x + $wide / 2.0}]
            foreach name $column base [list $ndiff $pdiff] side {nmos pmos} {
                set unit [dict get $units $name]
                lassign [dict get $devices $name] kind terminals parameters
                lassign $terminals drain gate source bulk
                if {$side eq "pmos" && $bulk ne $rail} {
                    error "layout: $name has its bulk on $bulk, its group's well is on $rail"
                }
                set dx [expr {$centre - [dict get $unit centre]}]
                set dy [expr {$base - [dict get $unit bottom]}]
                ::layout::draw::place [dict get $unit cell] $dx $dy
                set mid [expr {$base + [dict get $unit w] / 2.0}]
                stub core.middle $drain [expr {[dict get $unit drain] + $dx}] $mid
                ::layout::route::strap core.middle $gate $centre [expr {[dict get $unit gate] + $dy + ($side eq "nmos" ? -0.1 : 0.1)}]
                set sx [expr {[dict get $unit source] + $dx}]
                if {$side eq "nmos"} {
                    ::layout::route::strap core.bottom $source $sx [expr {$base + 0.3}]
                    ::layout::draw::via via1 $sx $ntap
                } else {
                    ::layout::route::strap core.top $source $sx [expr {$base + [dict get $unit w] - 0.3}]
                    ::layout::draw::via via1 $sx $ptap
                }
            }
            set x [expr {$x + $wide + 0.3}]
        }
        lappend spans [list $rail [expr {$start - 0.8}] [expr {$x - 0.3 + 0.8}]]
        set x [expr {$x - 0.3 + $gap}]
    }
    set right [expr {$x - $gap + 0.8}]

    # Tap the substrate under the NMOS, and give each group's PMOS its own well and tap
    tap nmos $x0 $right $ntap
    foreach span $spans {
        lassign $span rail left far
        tap pmos $left $far $ptap
        ::layout::draw::rect nwell [expr {$left - 0.3}] [expr {$pdiff - 0.6}] [expr {$far + 0.3}] [expr {$ptap + 0.6}]
    }
    puts [format "layout: ring and buffers, %.2f um wide, from y %.2f to %.2f" [expr {$right - $x0}] $y0 [expr {$top_track + $pitch + 0.25}]]
    return [dict create right $right top [expr {$top_track + $pitch + 0.25}] spans $spans]
}

# Place a coupling MIM over its bottom plate's trunk, its top plate reached from an island beside it
# A mirrored one has its right rim over the trunk and its island to the left.
proc ::vco::couple {devices name y {mirrored 0}} {
    lassign [dict get $devices $name] kind terminals parameters
    lassign $terminals plate bottom
    set cap [::layout::device::cmim [dict get $parameters w] [dict get $parameters l]]
    lassign [dict get $cap plate] left low right high
    set bottomx [::layout::route::trunk $bottom]
    set platex [::layout::route::trunk $plate]

    # Put the plate's rim over the bottom plate's trunk
    if {$mirrored} {
        set ox [expr {$bottomx + 0.3 - $right}]
    } else {
        set ox [expr {$bottomx - 0.3 - $left}]
    }
    set oy [expr {$y - $low}]
    ::layout::draw::place [dict get $cap cell] $ox $oy
    set platebottom [expr {$low + $oy}]
    set platetop [expr {$high + $oy}]
    for {set ry [expr {$platebottom + 1.0}]} {$ry < $platetop - 0.5} {set ry [expr {$ry + 2.0}]} {
        ::layout::route::extend $bottom $ry
        lappend ::vco::rims [list $bottomx $ry]
    }

    # Bring the top plate out on TopMetal1 to an island on Metal5 below the plate
    set island [expr {$platebottom - 2.0}]
    ::layout::route::extend $plate $island
    lassign [dict get $cap top] topleft topbottom topright toptop
    if {$platex - 1.0 < $topleft + $ox - 0.001 || $platex + 1.0 > $topright + $ox + 0.001} {
        error "layout: the $plate trunk at $platex does not lie under the top plate of $name"
    }
    lappend ::vco::islands [list $platex $island $platebottom]
    return $platetop
}

# Draw the guard ring around a box and tie it to vss
proc ::vco::guard {left bottom right top} {
    variable ring_width
    set half [expr {$ring_width / 2.0}]
    foreach {x1 y1 x2 y2} [list \
        $left $bottom $right [expr {$bottom + $ring_width}] \
        $left [expr {$top - $ring_width}] $right $top \
        $left $bottom [expr {$left + $ring_width}] $top \
        [expr {$right - $ring_width}] $bottom $right $top] {
        ::layout::draw::rect psd [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
        ::layout::draw::rect m1 $x1 $y1 $x2 $y2
    }

    # Put contacts along each side, clear of the corners
    set inset [expr {$half + 0.4}]
    ::layout::draw::rect psc [expr {$left + $inset}] [expr {$bottom + $half - 0.08}] [expr {$right - $inset}] [expr {$bottom + $half + 0.08}]
    ::layout::draw::rect psc [expr {$left + $inset}] [expr {$top - $half - 0.08}] [expr {$right - $inset}] [expr {$top - $half + 0.08}]
    ::layout::draw::rect psc [expr {$left + $half - 0.08}] [expr {$bottom + $inset}] [expr {$left + $half + 0.08}] [expr {$top - $inset}]
    ::layout::draw::rect psc [expr {$right - $half - 0.08}] [expr {$bottom + $inset}] [expr {$right - $half + 0.08}] [expr {$top - $inset}]
}

# Draw the cell and write it
proc ::vco::main {root} {
    variable ports
    variable ring_gap
    variable ring_width
    variable rims {}
    variable islands {}
    puts "layout: reading design/vco.tcl"
    set devices [devices $root]

    load vco -quiet
    ::layout::route::reset
    set tiers [tiers $devices]
    set index 0

    # Draw the ring and buffers
    set x0 0.0
    set core [core $devices $x0 0.0]
    set coreright [dict get $core right]
    set y [dict get $core top]
    set right $coreright

    # Stack the two chains' bias resistors above the buffers, mirrored
    set extent [::layout::floor::tier rp [dict create side nmos rail vss rows [list [row r_bias_p 0]]] $devices $x0 $y]
    set width [expr {[dict get $extent right] - $x0}]
    set mirrored [::layout::floor::tier rn [dict create side nmos rail vss rows [list [row r_bias_n 0]]] $devices [expr {$coreright - $width}] [dict get $extent top]]
    set y [dict get $mirrored top]

    # Stack the other tiers above them
    foreach tier $tiers {
        incr index
        set extent [::layout::floor::tier $index $tier $devices $x0 $y]
        foreach pattern [dict get $extent patterns] {
            puts "layout:   row [join $pattern { }]"
        }
        set y [dict get $extent top]
        set right [expr {max($right, [dict get $extent right])}]
    }
    set top $y

    # Put each chain's trunks outside its side of the ring and buffers, mirrored
    foreach {net offset} {out_p 0.6 ob_p 1.1 ib_p 2.7 oa_p 7.2} {
        ::layout::route::assign [list $net] [expr {$x0 - $offset}]
    }
    foreach {net offset} {out_n 0.6 ob_n 1.1 ib_n 2.7 oa_n 7.2} {
        ::layout::route::assign [list $net] [expr {$coreright + $offset}]
    }

    # Put the others outside the chains' trunks, alternately right and left,
    # so that the tracks that cross the two chains' trunks come in like numbers
    set chains {out_p ob_p ib_p oa_p out_n ob_n ib_n oa_n}
    set rest {}
    foreach net [::layout::route::spanning $ports] {
        if {$net ni $chains} {
            lappend rest $net
        }
    }
    set outer [expr {max($right - $coreright, 7.2) + 1.0}]
    set side 0
    set rightx [expr {$coreright + $outer}]
    set leftx [expr {$x0 - $outer}]
    foreach net $rest {
        if {$side == 0} {
            ::layout::route::assign [list $net] $rightx
            set rightx [expr {$rightx + 0.5}]
        } else {
            ::layout::route::assign [list $net] $leftx
            set leftx [expr {$leftx - 0.5}]
        }
        set side [expr {1 - $side}]
    }

    # Put the coupling capacitors above the rows
    set capstop $top
    set capstop [expr {max($capstop, [couple $devices c_couple_p [expr {$top + 3.0}]])}]
    set capstop [expr {max($capstop, [couple $devices c_couple_n [expr {$top + 3.0}] 1])}]

    # Run every port's trunk up past the capacitors
    set pintop [expr {$capstop + 1.0}]
    foreach port $ports {
        ::layout::route::extend $port $pintop
    }
    puts "layout: routing [llength [::layout::route::spanning $ports]] trunks"
    ::layout::route::finish

    # Drop the rim vias and build each top plate's island
    foreach rim $rims {
        lassign $rim rx ry
        ::layout::draw::via via4 $rx $ry
    }
    foreach entry $islands {
        lassign $entry px island platebottom
        ::layout::draw::rect m5 [expr {$px - 1.0}] [expr {$island - 1.0}] [expr {$px + 1.0}] [expr {$island + 1.0}]
        ::layout::draw::via via4 $px $island
        ::layout::draw::rect via5 [expr {$px - 0.31}] [expr {$island - 0.31}] [expr {$px + 0.31}] [expr {$island + 0.31}]
        ::layout::draw::rect m6 [expr {$px - 1.0}] [expr {$island - 1.0}] [expr {$px + 1.0}] [expr {$platebottom + 2.0}]
    }

    # Label the ports on their trunks
    set number 0
    foreach port $ports {
        incr number
        ::layout::draw::pin $port m4 [::layout::route::trunk $port] [expr {$pintop - 0.1}] $number
    }

    # Close the guard ring around everything and tie it to the vss trunk
    select top cell
    lassign [box values] llx lly urx ury
    set ringleft [expr {$llx - $ring_gap}]
    set ringbottom [expr {$lly - $ring_gap}]
    set ringright [expr {$urx + $ring_gap}]
    set ringtop [expr {$ury + $ring_gap}]
    guard $ringleft $ringbottom $ringright $ringtop
    set vssx [::layout::route::trunk vss]
    set tiey [expr {$ringbottom + $ring_width / 2.0}]
    ::layout::draw::via via1 $vssx $tiey
    ::layout::draw::rect m2 [expr {$vssx - 0.3}] [expr {$tiey - 0.3}] [expr {$vssx + 0.3}] [expr {$tiey + 0.3}]
    ::layout::draw::via via2 $vssx $tiey
    ::layout::draw::rect m3 [expr {$vssx - 0.3}] [expr {$tiey - 0.3}] [expr {$vssx + 0.3}] [expr {$tiey + 0.3}]
    ::layout::draw::via via3 $vssx $tiey
    ::layout::draw::vwire m4 $vssx [expr {$tiey - 0.3}] [expr {$lly + 0.2}]

    # Write the views
    select top cell
    lassign [box values] llx lly urx ury
    set width [expr {$urx - $llx}]
    set height [expr {$ury - $lly}]
    puts [format "layout: vco is %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]
    set folder [file join $root build mag vco]
    file mkdir $folder [file join $root build gds]
    set raw [file join $root build gds vco.magic.gds]
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd $folder
    writeall force {*}$cells
    cd $root
    gds write $raw
    puts "layout: wrote build/mag/vco/vco.mag and $raw"
}

if {[catch {::vco::main $root} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
