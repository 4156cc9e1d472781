# PFD layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {draw devices route floor logic} {
    source [file join $root layout lib $part.tcl]
}
unset part

# Return a row of one type, ref's half on the left and fb's mirrored on the right
# The PMOS row ends in the two gates that make DN's load up to UP's.
proc pfd_row {type} {
    set half {keepc keept comp pass true inv1 buf}
    if {$type eq "mn"} {
        lappend half a clk rst
    } else {
        lappend half b clk rst
    }
    set middle [list ${type}_nor_u ${type}_delay1 ${type}_en ${type}_hold_e ${type}_rst ${type}_hold_r ${type}_delay2 ${type}_nor_d]
    set left {}
    set right {}
    foreach name $half {
        lappend left ${type}_u_$name
        set right [linsert $right 0 ${type}_d_$name]
    }
    if {$type eq "mp"} {
        lappend right mp_d_loadc mp_d_loadt
    }
    return [dict create sequence [concat $left $middle $right] dummies 0]
}

set tiers [list \
    [dict create side nmos rail vss rows [list [pfd_row mn]]] \
    [dict create side pmos rail vdd rows [list [pfd_row mp]]]]

if {[catch {::layout::logic::build $root pfd {vdd vss ref fb en up upb dn dnb} $tiers} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
