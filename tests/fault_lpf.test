# Fault filter_resistor_open

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patch [file join $root tests faults filter_resistor_open.patch]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-fault-lpf-[pid]]
file delete -force $scratch
file mkdir [file join $scratch layout]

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

puts "fault_lpf: applying the patch to a copy of layout/lpf.tcl"
file copy [file join $root layout lpf.tcl] [file join $scratch layout lpf.tcl]
set status [catch {exec patch -d $scratch -p1 -i $patch 2>@1} output]
puts "fault_lpf:   $output"

test fault-lpf-header {the patch says first that it is a deliberate test bug} -body {
    string match "Deliberate test bug*" [lindex [split [slurp $patch] \n] 0]
} -result 1

test fault-lpf-applies {the patch applies to the layout generator as it is} -body {
    set status
} -result 0

test fault-lpf-cut {the patch drops only the via stack at the resistor's lower end} -body {
    dropped [slurp [file join $root layout lpf.tcl]] [slurp [file join $scratch layout lpf.tcl]]
} -result {{stack $rx $low m2}}

test fault-lpf-wire-stays {the TopMetal1 wire to C1 is still drawn} -body {
    regexp {rect m6 \$rx \[expr \{\$low - \$half\}\]} [slurp [file join $scratch layout lpf.tcl]]
} -result 1

file delete -force $scratch
cleanupTests
