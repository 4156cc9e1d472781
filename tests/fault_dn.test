# Fault dn_width_halved

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set patch [file join $root tests faults dn_width_halved.patch]

# Scratch folder
if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) amblo_fault_dn_[pid]]
} else {
    set scratch [file join /tmp amblo_fault_dn_[pid]]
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
    puts "fault_dn: applying the patch in $copy"
    exec patch -d $copy -p1 -i $::patch
}

# Emit the cell's netlist in a copy and return its path
proc emit_netlist {copy} {
    puts "fault_dn: emitting the cp netlist in $copy"
    set here [pwd]
    cd $copy
    try {
        exec [info nameofexecutable] bin/amblo emit -cell cp -xschem build/xschem -netlist build/netlist 2>@1
    } finally {
        cd $here
    }
    return [file join $copy build netlist cp.spice]
}

# Return the w and ng of one instance in a netlist
proc instance_size {netlist name} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp {^(\S+)} $line -> instance] && [string equal -nocase $instance x$name]} {
            if {![regexp {\mw=([0-9.eE+-]+)u\M} $line -> width]} {
                error "$name in $netlist has no width in um: $line"
            }
            if {![regexp {\mng=([0-9]+)\M} $line -> fingers]} {
                error "$name in $netlist has no finger count: $line"
            }
            return [list $width $fingers]
        }
    }
    error "$netlist has no instance $name"
}

# Compare the main DN source with its replica
proc dn_ratio {netlist} {
    lassign [instance_size $netlist mn_dn_src] main_width main_fingers
    lassign [instance_size $netlist mn_dn_src_rep] replica_width replica_fingers
    puts "fault_dn:   mn_dn_src w=${main_width}u ng=$main_fingers, mn_dn_src_rep w=${replica_width}u ng=$replica_fingers"
    return [list [expr {double($main_width) / $replica_width}] [expr {double($main_fingers) / $replica_fingers}]]
}

# List the values of one sizes dict that another lacks or holds otherwise
proc differences {one two} {
    set found {}
    dict for {cell devices} $one {
        dict for {name parameters} $devices {
            dict for {key value} $parameters {
                if {![dict exists $two $cell $name $key]} {
                    lappend found [list $cell $name $key $value missing]
                } elseif {[dict get $two $cell $name $key] != $value} {
                    lappend found [list $cell $name $key $value [dict get $two $cell $name $key]]
                }
            }
        }
    }
    return $found
}

# Patch text
test fault_dn-1.1 {the patch says first that it is a deliberate test bug} -body {
    set channel [open $patch r]
    set first [gets $channel]
    close $channel
    string match -nocase "*deliberate test bug*" $first
} -result 1

test fault_dn-1.2 {the patch touches design/sizes.tcl alone} -body {
    set channel [open $patch r]
    set text [read $channel]
    close $channel
    lsort -unique [regexp -all -inline -line {^(?:---|\+\+\+) \S+} $text]
} -result {{+++ b/design/sizes.tcl} {--- a/design/sizes.tcl}}

# Patched sizes
test fault_dn-2.1 {the patched sizes differ from the clean ones in mn_dn_src ng alone} -body {
    set copy [copy_project sizes]
    apply_patch $copy
    set clean [::amblo::sizes::load [file join $root design sizes.tcl]]
    set patched [::amblo::sizes::load [file join $copy design sizes.tcl]]
    set changes [differences $clean $patched]
    set added [lsearch -all -inline -index 4 [differences $patched $clean] missing]
    puts "fault_dn:   changed: $changes, added: $added"

    # Expect the finger count halved and nothing else
    lassign [lindex $changes 0] cell name key before after
    list [llength $changes] $cell $name $key [expr {$after == $before / 2}] [llength $added]
} -result {1 cp mn_dn_src ng 1 0}

# Netlists
test fault_dn-3.1 {the clean netlist has equal main and replica DN sources} -body {
    dn_ratio [emit_netlist [copy_project clean]]
} -result {1.0 1.0}

test fault_dn-3.2 {the patched netlist has the main DN source at half the replica's width} -body {
    set copy [copy_project patched]
    apply_patch $copy
    dn_ratio [emit_netlist $copy]
} -result {0.5 0.5}

file delete -force $scratch
cleanupTests
