# PFD layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {draw devices route floor logic mirror} {
    source [file join $root layout lib $part.tcl]
}
unset part

# fb's half is drawn as the mirror image of ref's about the cell's centre, so
# that each net of one half has the wiring of its partner in the other. The
# PMOS row ends on the right in the two gates that make DN's load up to UP's,
# and begins on the left in two dummies of their unit, whose terminals are all
# on vdd. The up and upb tracks run on to the mirror of the balancing gates.
#
# Two things stay unmatched. The balancing gates' gate heads and their short
# Metal2 straps add wiring to dn and dnb that up and upb lack. The reset logic
# in the middle has nets without partners, which couple a little differently
# to bu and bd.

# Name ref's half of a row, left to right
proc pfd_half {type} {
    set half {}
    foreach name {keepc keept comp pass true inv1 buf} {
        lappend half ${type}_u_$name
    }
    if {$type eq "mn"} {
        lappend half mn_u_a
    } else {
        lappend half mp_u_b
    }
    lappend half ${type}_u_clk ${type}_u_rst
    return $half
}

# Return a device's partner in fb's half
proc pfd_partner {name} {
    return [string map {_u_ _d_} $name]
}

# Return a row of one type, ref's half on the left and fb's mirrored on the right
proc pfd_row {type} {
    set left [pfd_half $type]
    set right [lmap name [lreverse $left] {pfd_partner $name}]
    set middle [list ${type}_nor_u ${type}_delay1 ${type}_en ${type}_hold_e ${type}_rst ${type}_hold_r ${type}_delay2 ${type}_nor_d]
    if {$type eq "mp"} {
        set left [concat {dummy:mp_d_loadt dummy:mp_d_loadc} $left]
        lappend right mp_d_loadc mp_d_loadt
    }
    return [dict create sequence [concat $left $middle $right] dummies 0]
}

# Pair the devices and nets of the two halves
set devices [dict create]
foreach type {mn mp} {
    foreach name [pfd_half $type] {
        dict set devices $name [pfd_partner $name]
    }
}
set nets [dict create ref fb up dn upb dnb]
foreach stem {a b n k} {
    dict set nets ${stem}u ${stem}d
}
foreach stage {0 1 2} {
    dict set nets u$stage d$stage
}
set options [dict create nets $nets devices $devices symmetric {rst vdd vss} centre {rst}]

set tiers [list \
    [dict create side nmos rail vss rows [list [pfd_row mn]]] \
    [dict create side pmos rail vdd rows [list [pfd_row mp]]]]

if {[catch {::layout::mirror::build $root pfd {vdd vss ref fb en up upb dn dnb} $tiers $options} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
