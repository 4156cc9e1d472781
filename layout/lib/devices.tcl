# Kit devices through Magic's generators

namespace eval ::layout::device {
    variable units [dict create]
}

# Return the bounding box of one layer in the loaded cell
proc ::layout::device::extent {layers {area {-1000 -1000 1000 1000}}} {
    lassign $area left bottom right top
    select clear
    box values ${left}um ${bottom}um ${right}um ${top}um
    select area $layers
    set bounds [select bbox]
    select clear
    return $bounds
}

# Make one single-finger MOS unit and measure it
#
# A unit has its gate contact below the channel only, so that the drain and
# source can be strapped upwards and the gate downwards on Metal2. Asked for
# a contact on top, it has it above the channel only. Asked for no vias, it
# leaves the Metal2 off its drain and source, and the caller draws it.
proc ::layout::device::mos {kind w l {contact bottom} {vias 1}} {
    variable units
    set key [list $kind $w $l $contact]
    if {!$vias} {
        lappend key novias
    }
    if {[dict exists $units $key]} {
        return [dict get $units $key]
    }
    if {$kind ni {sg13_lv_nmos sg13_lv_pmos}} {
        error "layout: no MOS generator for '$kind'"
    }
    if {$contact ni {bottom top}} {
        error "layout: a gate contact goes at the bottom or the top, not '$contact'"
    }
    set top [expr {$contact eq "top"}]

    # Draw through the kit's generator
    set extra {}
    if {!$vias} {
        set extra {viasrc 0 viadrn 0}
    }
    set cell [magic::gencell_makecell sg13g2::$kind \
        w $w l $l nf 1 m 1 guard 0 topc $top botc [expr {!$top}] {*}$extra doports 0]

    # Measure the diffusion, which fixes every terminal
    set current [cellname list self]
    load $cell -quiet
    set diffusion [extent [expr {$kind eq "sg13_lv_nmos" ? "ndiff,ndc" : "pdiff,pdc"}]]
    load $current -quiet
    lassign $diffusion left bottom right top_edge
    if {abs(($top_edge - $bottom) - $w) > 0.006} {
        error "layout: $kind unit w=$w measures [expr {$top_edge - $bottom}] um of diffusion"
    }

    set rules $::sg13g2::ruleset
    set centre [expr {($left + $right) / 2.0}]
    set reach [expr {$l / 2.0 + [dict get $rules gate_to_diffcont]}]
    set unit [dict create \
        kind $kind w $w l $l cell $cell \
        width [expr {$right - $left}] \
        centre $centre \
        bottom $bottom \
        top $top_edge \
        drain [expr {$centre - $reach}] \
        source [expr {$centre + $reach}] \
        gate [expr {$top ? $top_edge + [dict get $rules gate_to_polycont] : $bottom - [dict get $rules gate_to_polycont]}]]
    dict set units $key $unit
    return $unit
}

# Make the rppd and measure its ends
#
# Give it bar 0, which the deck's contact-bar rule asks for, and keep the
# generator's substrate guard ring.
proc ::layout::device::rppd {w l} {
    set cell [magic::gencell_makecell sg13g2::rppd \
        w $w l $l m 1 nx 1 bar 0 guard 1 doports 0]
    set current [cellname list self]
    load $cell -quiet
    set low [extent m2 {-1000 -1000 1000 0}]
    set high [extent m2 {-1000 0 1000 1000}]
    set ring [extent psd,psc]
    load $current -quiet
    set ends {}
    foreach pad [list $low $high] {
        lassign $pad left bottom right top
        lappend ends [expr {($bottom + $top) / 2.0}]
    }
    return [dict create cell $cell ends $ends ring $ring]
}

# Make the MIM capacitor
#
# The generator's own check stops at 30 um, which the deck does not; the cell
# is drawn without that check.
proc ::layout::device::cmim {w l} {
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $w l $l nx 1 ny 1 doports 0]
    set current [cellname list self]
    load $cell -quiet
    set plate [extent m5]
    set top [extent mimcc]
    load $current -quiet
    return [dict create cell $cell plate $plate top $top]
}
