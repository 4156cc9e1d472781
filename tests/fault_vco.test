# Faults of the VCO

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-fault-vco-[pid]]
file delete -force $scratch
file mkdir [file join $scratch layout] [file join $scratch design]

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Return the lines of one text that another lacks
proc dropped {before after} {
    set kept [split $after \n]
    set result {}
    foreach line [split $before \n] {
        if {$line ni $kept} {
            lappend result [string trim $line]
        }
    }
    return $result
}

# Apply a patch to the copy, returning its status
proc apply {name} {
    set patch [file join $::root tests faults $name.patch]
    set status [catch {exec patch -d $::scratch -p1 -i $patch 2>@1} output]
    puts "fault_vco:   $output"
    return $status
}

puts "fault_vco: applying the patches to copies of layout/vco.tcl and design/vco.tcl"
file copy [file join $root layout vco.tcl] [file join $scratch layout vco.tcl]
file copy [file join $root design vco.tcl] [file join $scratch design vco.tcl]
set guard_status [apply guard_ring_removed]
set load_status [apply vco_load_off_band]

foreach name {guard_ring_removed vco_load_off_band} {
    test fault-vco-header-$name {the patch says first that it is a deliberate test bug} -body {
        string match "Deliberate test bug*" [lindex [split [slurp [file join $root tests faults $name.patch]] \n] 0]
    } -result 1
}

test fault-vco-guard-applies {the guard patch applies to the layout generator as it is} -body {
    set guard_status
} -result 0

test fault-vco-guard-cut {the guard patch drops only the call that draws the ring} -body {
    dropped [slurp [file join $root layout vco.tcl]] [slurp [file join $scratch layout vco.tcl]]
} -result {{guard $ringleft $ringbottom $ringright $ringtop}}

test fault-vco-load-applies {the load patch applies to the sizes as they are} -body {
    set load_status
} -result 0

test fault-vco-load-diode {the load patch changes only the diode's size} -body {
    dropped [slurp [file join $root design vco.tcl]] [slurp [file join $scratch design vco.tcl]]
} -match glob -result {{dict set sizes vco mp_diode *}}

test fault-vco-load-smaller {the load patch makes the diode narrower, which raises every stage's current} -body {
    set before ""
    set after ""
    regexp {dict set sizes vco mp_diode \{w (\S+) l \S+ ng (\d+)\}} [slurp [file join $root design vco.tcl]] -> w ng
    set before [expr {$w * $ng}]
    regexp {dict set sizes vco mp_diode \{w (\S+) l \S+ ng (\d+)\}} [slurp [file join $scratch design vco.tcl]] -> w ng
    set after [expr {$w * $ng}]
    expr {$after < $before}
} -result 1

file delete -force $scratch
cleanupTests
