# Charge pump layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {pattern draw devices route floor} {
    source [file join $root layout lib $part.tcl]
}
unset part

namespace eval ::cp {
    variable ports {vdd vss ibias up upb dn dnb out}
}

# Return each device's kind, terminals and checked sizes by name
proc ::cp::devices {root} {
    lappend ::auto_path [file join $root lib]
    package require amblo
    set sizes [::amblo::sizes::load [file join $root design sizes.tcl]]
    set devices [dict create]
    foreach entry [::amblo::sizes::cell $sizes cp] {
        lassign $entry name kind terminals parameters
        dict set devices $name [list $kind $terminals $parameters]
    }
    return $devices
}

# Return the finger counts of some devices as one pattern group
proc ::cp::group {devices names} {
    set counts [dict create]
    foreach name $names {
        dict set counts $name [dict get [lindex [dict get $devices $name] 2] ng]
    }
    return $counts
}

# Return every finger of some devices in order, without a pattern
proc ::cp::fingers {devices names} {
    set sequence {}
    foreach name $names {
        lappend sequence {*}[lrepeat [dict get [lindex [dict get $devices $name] 2] ng] $name]
    }
    return $sequence
}

# Return a row description
proc ::cp::row {sequence dummies} {
    return [dict create sequence $sequence dummies $dummies]
}

# Return matched rows for some pairs, one row for each unit size
#
# Pairs of one unit share a row, the first pair at the row's ends, so that a
# row's dummies always match its fingers.
proc ::cp::matched {devices pairs} {
    set byunit [dict create]
    foreach pair $pairs {
        set units {}
        foreach name $pair {
            lassign [dict get $devices $name] kind terminals parameters
            set unit [list $kind [dict get $parameters w] [dict get $parameters l]]
            if {$unit ni $units} {
                lappend units $unit
            }
        }
        dict lappend byunit $units [group $devices $pair]
    }
    set rows {}
    dict for {unit groups} $byunit {
        lappend rows [row [::layout::pattern::row $groups] 1]
    }
    return $rows
}

# Plan the tiers from the bottom up
proc ::cp::tiers {devices} {
    # NMOS mirror on ibias, two point-symmetric rows: the bias outputs pair
    # off at the ends and DN against its replica interdigitates at the centre
    lassign [::layout::pattern::rows [list \
        [group $devices {mn_bias mn_bias_p mn_bias_cp mn_amp_tail mn_buf_tail}] \
        [group $devices {mn_dn_src mn_dn_src_rep}]]] lower upper

    set tiers {}
    lappend tiers [dict create side nmos rail vss rows [list [row $lower 1]]]
    lappend tiers [dict create side nmos rail vss rows [list [row $upper 1]]]

    # NMOS amplifier and cascodes, each pair ABBA or interdigitated ABBA
    set switches [fingers $devices {mn_dn_sw mn_dn_dump mn_dn_sw_rep}]
    lappend tiers [dict create side nmos rail vss rows [list \
        [row $switches 0] \
        [row [fingers $devices mn_bias_cn] 0] \
        {*}[matched $devices {
            {mn_amp_mirl mn_amp_mirr}
            {mn_amp_inl mn_amp_inr}
            {mn_amp_casl mn_amp_casr}
            {mn_dn_cas mn_dn_cas_rep}}]]]

    # NMOS half of the dump buffer, its sink and its compensation resistor,
    # whose channel also reaches the buffer's capacitors
    lappend tiers [dict create side nmos rail vss rows [list \
        {*}[matched $devices {
            {mn_buf_inl mn_buf_inr}
            {mn_buf_casl mn_buf_casr}
            {mn_buf_mirl mn_buf_mirr}}] \
        [row [fingers $devices mn_buf_sink] 1] \
        [row r_buf_comp 0]]]

    # PMOS amplifier and cascodes, the switches above the NMOS ones, and
    # the resistor outside the tier's well
    set switches [fingers $devices {mp_up_sw mp_up_dump mp_up_sw_rep}]
    lappend tiers [dict create side pmos rail vdd rows [list \
        [row $switches 0] \
        [row [fingers $devices mp_bias_cp] 0] \
        {*}[matched $devices {
            {mp_amp_inl mp_amp_inr}
            {mp_buf_inl mp_buf_inr}
            {mp_amp_casl mp_amp_casr}
            {mp_buf_casl mp_buf_casr}
            {mp_up_cas mp_up_cas_rep}}] \
        [row [fingers $devices mp_buf_out] 0] \
        [row r_zero 0]]]

    # PMOS mirror on vbp and the trim devices on vtrim, two point-symmetric
    # rows: the bias outputs outside, UP against its replica inside, the trim
    # pair interdigitated at the centre
    lassign [::layout::pattern::rows [list \
        [group $devices {mp_bias mp_bias_cn mp_amp_tail mp_amp_srcl mp_amp_srcr mp_buf_tail mp_buf_srcl mp_buf_srcr}] \
        [group $devices {mp_up_fix mp_up_fix_rep}] \
        [group $devices {mp_up_trim mp_up_trim_rep}]]] lower upper
    lappend tiers [dict create side pmos rail vdd rows [list [row $lower 1]]]
    lappend tiers [dict create side pmos rail vdd rows [list [row $upper 1]]]
    return $tiers
}

# Place a MIM over a channel and reach both plates from the channel's tracks
#
# The bottom plate is reached at its left rim by a Metal4 stub with a column
# of vias, the top plate by a TopMetal1 strip down to a Metal5 island below
# the capacitor and a Metal4 stub from there. Each stub lands on its net's
# track, which the router then extends to it.
proc ::cp::mim {devices name channel x y} {
    lassign [dict get $devices $name] kind terminals parameters
    lassign $terminals plate bottomplate
    set cap [::layout::device::cmim [dict get $parameters w] [dict get $parameters l]]
    lassign [dict get $cap plate] left bottom right top
    set ox [expr {$x - $left}]
    set oy [expr {$y - $bottom}]
    ::layout::draw::place [dict get $cap cell] $ox $oy
    set platebottom [expr {$bottom + $oy}]
    set platetop [expr {$top + $oy}]

    # Bottom plate from its rim
    set rimx [expr {$x + 0.3}]
    set low [::layout::route::track $channel $bottomplate]
    ::layout::route::land $channel $bottomplate $rimx
    ::layout::draw::via via3 $rimx $low
    ::layout::draw::vwire m4 $rimx [expr {min($low, $platebottom + 1.0) - 0.15}] \
        [expr {max($low, $platetop - 1.0) + 0.15}]
    for {set ry [expr {$platebottom + 1.0}]} {$ry < $platetop - 1.0} {set ry [expr {$ry + 2.0}]} {
        ::layout::draw::via via4 $rimx $ry
    }

    # Top plate through an island below
    set platex [expr {[lindex [dict get $cap top] 0] + $ox + 1.2}]
    set island [expr {$platebottom - 2.0}]
    set low [::layout::route::track $channel $plate]
    ::layout::route::land $channel $plate $platex
    ::layout::draw::via via3 $platex $low
    ::layout::draw::vwire m4 $platex [expr {min($low, $island) - 0.15}] [expr {max($low, $island) + 0.15}]
    ::layout::draw::rect m5 [expr {$platex - 1.0}] [expr {$island - 1.0}] [expr {$platex + 1.0}] [expr {$island + 1.0}]
    ::layout::draw::via via4 $platex $island
    ::layout::draw::rect via5 [expr {$platex - 0.31}] [expr {$island - 0.31}] [expr {$platex + 0.31}] [expr {$island + 0.31}]
    ::layout::draw::rect m6 [expr {$platex - 1.0}] [expr {$island - 1.0}] [expr {$platex + 1.0}] [expr {$platebottom + 2.0}]
    puts [format "layout: %s at %.2f, %.2f, %.2f um high" $name $x $y [expr {$top - $bottom}]]
    return [expr {$top - $bottom}]
}

# Draw the cell and write it
proc ::cp::main {root} {
    variable ports
    puts "layout: reading sizes"
    set devices [devices $root]

    load cp -quiet
    ::layout::route::reset
    set tiers [tiers $devices]

    # Stack the tiers
    set x0 0.0
    set y 0.0
    set right 0.0
    set index 0
    set extents {}
    foreach tier $tiers {
        incr index
        set extent [::layout::floor::tier $index $tier $devices $x0 $y]
        foreach pattern [dict get $extent patterns] {
            puts "layout:   row [join $pattern { }]"
        }
        lappend extents $extent
        set y [dict get $extent top]
        set right [expr {max($right, [dict get $extent right])}]
    }
    set top $y

    # Stack the buffer's capacitors right of the tiers, each with its island
    # below. The upper one sits 3 um further right, so that the lower one's
    # stubs pass beside it.
    set capx [expr {$right + 2.0}]
    set capy 3.5
    foreach name {c_dump c_buf_comp} {
        set height [mim $devices $name t4.sd $capx $capy]
        set capx [expr {$capx + 3.0}]
        set capy [expr {$capy + $height + 4.0}]
    }

    # Put the capacitor over the rows at the top left
    puts "layout: placing c_zero"
    lassign [dict get $devices c_zero] kind terminals parameters
    lassign $terminals plate bottomplate
    set cap [::layout::device::cmim [dict get $parameters w] [dict get $parameters l]]
    set trunkstart [expr {$x0 + 0.3}]
    set order [list out dn dnb up upb $bottomplate vdd ibias $plate]
    set vssx [expr {$trunkstart + [lsearch $order $bottomplate] * 0.5}]
    lassign [dict get $cap plate] left bottom capright captop
    set ox [expr {$vssx - 0.3 - $left}]
    set oy [expr {$top - $captop}]
    ::layout::draw::place [dict get $cap cell] $ox $oy
    set platebottom [expr {$bottom + $oy}]
    set platetop [expr {$captop + $oy}]

    # Reach the bottom plate's rim from its trunk, the top plate from an island below
    set rims {}
    for {set ry [expr {$platebottom + 1.0}]} {$ry < $platetop - 1.0} {set ry [expr {$ry + 2.0}]} {
        lappend rims $ry
        ::layout::route::extend $bottomplate $ry
    }
    set island [expr {$platebottom - 2.0}]
    ::layout::route::extend $plate $island

    # Run every port's trunk up to the top edge
    foreach port $ports {
        ::layout::route::extend $port [expr {$top - 0.4}]
    }

    # Give trunks to nets that span channels, ports first near the switches
    set spanning [::layout::route::spanning $ports]
    set left {}
    foreach net $order {
        if {$net in $spanning} {
            lappend left $net
        }
    }
    foreach net $spanning {
        if {$net ni $left} {
            lappend left $net
        }
    }
    ::layout::route::assign $left $trunkstart
    if {abs([::layout::route::trunk $bottomplate] - $vssx) > 0.001} {
        error "layout: the $bottomplate trunk is not under the capacitor's rim"
    }
    puts "layout: routing [llength $left] trunks"
    ::layout::route::finish

    # Drop the rim vias
    foreach ry $rims {
        ::layout::draw::via via4 $vssx $ry
    }

    # Bring the top plate out on TopMetal1 to an island on Metal5
    set platex [::layout::route::trunk $plate]
    if {$platex - 1.0 < [lindex [dict get $cap top] 0] + $ox - 0.001} {
        error "layout: the $plate trunk lies too near the top plate's edge for its TopMetal1 strip"
    }
    ::layout::draw::rect m5 [expr {$platex - 1.0}] [expr {$island - 1.0}] [expr {$platex + 1.0}] [expr {$island + 1.0}]
    ::layout::draw::via via4 $platex $island
    ::layout::draw::rect via5 [expr {$platex - 0.31}] [expr {$island - 0.31}] [expr {$platex + 0.31}] [expr {$island + 0.31}]
    ::layout::draw::rect m6 [expr {$platex - 1.0}] [expr {$island - 1.0}] [expr {$platex + 1.0}] [expr {$platebottom + 2.0}]

    # Label the ports on their trunks
    set number 0
    foreach port $ports {
        incr number
        set x [::layout::route::trunk $port]
        ::layout::draw::pin $port m4 $x [expr {$top - 0.5}] $number
    }

    # Write the views
    select top cell
    lassign [box values] llx lly urx ury
    set area [expr {($urx - $llx) * ($ury - $lly)}]
    puts [format "layout: cp is %.2f x %.2f um, %.0f um2" [expr {$urx - $llx}] [expr {$ury - $lly}] $area]
    file mkdir [file join $root build mag] [file join $root build gds]
    set raw [file join $root build gds cp.magic.gds]
    # Leave out Magic's empty start-up cell, which has no name to write
    set cells [lsearch -all -inline -not -exact [cellname list allcells] "(UNNAMED)"]
    cd [file join $root build mag]
    writeall force {*}$cells
    cd $root
    gds write $raw
    puts "layout: wrote build/mag/cp.mag and $raw"
}

if {[catch {::cp::main $root} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
