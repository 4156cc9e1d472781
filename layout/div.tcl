# Divider layout

set root [file dirname [file dirname [file normalize [info script]]]]
foreach part {draw devices route floor logic} {
    source [file join $root layout lib $part.tcl]
}
unset part

# Return one stage's flip-flops and inverter of one type, in order
proc div_flops {type stage} {
    set names {}
    foreach entry [::amblo::topology::cell div devices] {
        set name [lindex $entry 0]
        if {[string match ${type}_${stage}f* $name] || $name eq "${type}_${stage}_inv"} {
            lappend names $name
        }
    }
    return $names
}

# Return one tier's row: the first stage with its clock, or the second with the output
# The first stage goes on top, so that the inputs' trunks climb only its tiers.
proc div_row {type stage} {
    if {$stage == 1} {
        set head [list ${type}_dummy0 ${type}_gate_ne ${type}_gate_n ${type}_gate_p ${type}_gate_pe ${type}_clock0 ${type}_clocka ${type}_clock1 ${type}_en]
        set tail [list ${type}_clock2b]
    } else {
        set head [list ${type}_clock2]
        set tail [list ${type}_fbb ${type}_fb]
    }
    return [dict create sequence [concat $head [div_flops $type $stage] $tail] dummies 0]
}

lappend auto_path [file join $root lib]
package require amblo
set tiers {}
foreach stage {2 1} {
    lappend tiers [dict create side nmos rail vss rows [list [div_row mn $stage]]]
    lappend tiers [dict create side pmos rail vdd rows [list [div_row mp $stage]]]
}

if {[catch {::layout::logic::build $root div {vdd vss in_p in_n en fb} $tiers} message]} {
    if {![string match "layout: *" $message]} {
        set message "layout: $message"
    }
    puts stderr $message
    exit 1
}
quit -noprompt
