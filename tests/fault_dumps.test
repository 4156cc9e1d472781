# Fault dumps_to_rails

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set patch [file join $root tests faults dumps_to_rails.patch]

if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) amblo_fault_dumps_[pid]]
} else {
    set scratch [file join /tmp amblo_fault_dumps_[pid]]
}
file delete -force $scratch
file mkdir $scratch

# Copy the parts that the emit reads into a fresh folder
proc copy_project {name} {
    set copy [file join $::scratch $name]
    file mkdir $copy
    foreach part {bin lib design} {
        file copy [file join $::root $part] $copy
    }
    return $copy
}

# Apply the fault's patch to a copy
proc apply_patch {copy} {
    if {[auto_execok patch] eq ""} {
        error "patch not found on PATH"
    }
    puts "fault_dumps: applying the patch in $copy"
    exec patch -d $copy -p1 -i $::patch
}

# Emit the cell's netlist in a copy and return its lines
proc netlist {copy} {
    puts "fault_dumps: emitting the cp netlist in $copy"
    set here [pwd]
    cd $copy
    try {
        exec [info nameofexecutable] bin/amblo emit -cell cp -xschem build/xschem -netlist build/netlist 2>@1
    } finally {
        cd $here
    }
    set channel [open [file join $copy build netlist cp.spice] r]
    set lines [split [read $channel] \n]
    close $channel
    return [lsearch -all -inline -not -regexp $lines {^\*\*}]
}

# Return the drain of one instance
proc drain {lines name} {
    set line [lsearch -inline -nocase -regexp $lines "^x$name\\s"]
    if {$line eq ""} {
        error "the netlist has no instance $name"
    }
    return [lindex $line 1]
}

# Patch text
test fault_dumps-1.1 {the patch says first that it is a deliberate test bug} -body {
    set channel [open $patch r]
    set first [gets $channel]
    close $channel
    string match "Deliberate test bug*" $first
} -result 1

test fault_dumps-1.2 {the patch touches lib/amblo/topology.tcl alone} -body {
    set channel [open $patch r]
    set text [read $channel]
    close $channel
    lsort -unique [regexp -all -inline -line {^(?:---|\+\+\+) \S+} $text]
} -result {{+++ b/lib/amblo/topology.tcl} {--- a/lib/amblo/topology.tcl}}

# Netlists
test fault_dumps-2.1 {the clean netlist steers both dumps to dump} -body {
    set clean [netlist [copy_project clean]]
    list [drain $clean mn_dn_dump] [drain $clean mp_up_dump]
} -result {dump dump}

test fault_dumps-2.2 {the patched netlist puts the DN dump on vdd and the UP dump on vss, and changes nothing else} -body {
    set clean [netlist [copy_project before]]
    set copy [copy_project patched]
    apply_patch $copy
    set patched [netlist $copy]
    set changed {}
    foreach line $patched {
        if {$line ni $clean} {
            lappend changed [lindex $line 0]
        }
    }
    puts "fault_dumps:   changed instances: $changed"
    list [drain $patched mn_dn_dump] [drain $patched mp_up_dump] [lsort $changed]
} -result {vdd vss {Xmn_dn_dump Xmp_up_dump}}

file delete -force $scratch
cleanupTests
