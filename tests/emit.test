# Schematic emitter and xschem netlist

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set amblo [file join $root bin amblo]
set design [file join $root design sizes.tcl]
set tclsh [info nameofexecutable]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-emit-[pid]]
file delete -force $scratch
file mkdir $scratch

# Make an empty folder for one test
proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# List what a folder holds, hidden files too
proc contents {path} {
    set names {}
    foreach name [glob -nocomplain -tails -directory $path * .*] {
        if {$name ni {. ..}} {
            lappend names $name
        }
    }
    lsort $names
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run bin/amblo, returning exit status and output
proc amblo {arguments {path ""}} {
    global env
    set saved $env(PATH)
    if {$path ne ""} {
        set env(PATH) $path
    }
    set status [catch {exec $::tclsh $::amblo {*}$arguments 2>@1} output options]
    set env(PATH) $saved
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        regsub {\nchild process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

# Find the property string of one device line
proc device_line {netlist name} {
    foreach line [split $netlist \n] {
        if {[lindex $line 0] eq "X$name"} {
            return $line
        }
    }
    return ""
}

# Read key=value pairs from a netlist line
proc line_values {line} {
    set values [dict create]
    foreach field $line {
        if {[regexp {^(\w+)=(.*)$} $field -> key value]} {
            dict set values $key $value
        }
    }
    return $values
}

puts "emit.test: schematic"

test emit-schematic-header {the first line is xschem's and names the command} -body {
    set out [folder header]
    set sizes [::amblo::sizes::load $design]
    ::amblo::emit::schematic cp $sizes [file join $out cp.sch] "amblo emit -cell cp -sizes design/sizes.tcl"
    lindex [split [slurp [file join $out cp.sch]] \n] 0
} -result {v {xschem version=3.4.7 file_version=1.2 generator="amblo emit -cell cp -sizes design/sizes.tcl"}}

test emit-schematic-ports {ports are pins in the topology's order} -body {
    set out [folder ports]
    set sizes [::amblo::sizes::load $design]
    ::amblo::emit::schematic cp $sizes [file join $out cp.sch]
    set ports {}
    foreach line [split [slurp [file join $out cp.sch]] \n] {
        if {[regexp {^C \{(i|o|io)pin.sym\} .* lab=(\w+)\}$} $line -> kind port]} {
            lappend ports $port
        }
    }
    expr {$ports eq [::amblo::topology::cell cp ports]}
} -result 1

test emit-schematic-devices {each topology device is one kit instance} -body {
    set out [folder devices]
    set sizes [::amblo::sizes::load $design]
    ::amblo::emit::schematic cp $sizes [file join $out cp.sch]
    set count [regexp -all -line {^C \{sg13g2_pr/} [slurp [file join $out cp.sch]]]
    expr {$count == [llength [::amblo::topology::cell cp devices]]}
} -result 1

test emit-schematic-stable {two runs write the same bytes} -body {
    set out [folder stable]
    set sizes [::amblo::sizes::load $design]
    ::amblo::emit::schematic cp $sizes [file join $out first.sch]
    ::amblo::emit::schematic cp $sizes [file join $out second.sch]
    expr {[slurp [file join $out first.sch]] eq [slurp [file join $out second.sch]]}
} -result 1

test emit-schematic-missing-entry {a missing entry writes nothing} -body {
    set out [folder missing]
    set sizes [::amblo::sizes::load $design]
    dict unset sizes cp mn_dn_src
    list [outcome {::amblo::emit::schematic cp $sizes [file join $out cp.sch]}] [contents $out]
} -match glob -result {{*sizes.tcl has no entry for cp mn_dn_src} {}}

test emit-schematic-below-minimum {a size below the kit minimum writes nothing} -body {
    set out [folder below]
    set sizes [::amblo::sizes::load $design]
    dict set sizes cp mn_dn_sw l 0.12
    list [outcome {::amblo::emit::schematic cp $sizes [file join $out cp.sch]}] [contents $out]
} -match glob -result {{*: cp mn_dn_sw l = 0.12 is below the kit minimum 0.13} {}}

test emit-schematic-nokit {a topology device of unknown kind writes nothing} -body {
    set out [folder nokit]
    set saved $::amblo::topology::cells
    dict set ::amblo::topology::cells odd ports {a b}
    dict set ::amblo::topology::cells odd devices {{m_odd nokit {a b a a}}}
    set sizes [dict create odd [dict create m_odd {w 1 l 1 ng 1}]]
    set message [outcome {::amblo::emit::schematic odd $sizes [file join $out odd.sch]}]
    set ::amblo::topology::cells $saved
    list $message [contents $out]
} -match glob -result {{amblo: unknown device 'nokit'*} {}}

test emit-schematic-keeps-old {an error leaves an earlier schematic as it was} -body {
    set out [folder keep]
    set sizes [::amblo::sizes::load $design]
    ::amblo::emit::schematic cp $sizes [file join $out cp.sch]
    set before [slurp [file join $out cp.sch]]
    dict set sizes cp mn_dn_src w x
    outcome {::amblo::emit::schematic cp $sizes [file join $out cp.sch]}
    list [expr {[slurp [file join $out cp.sch]] eq $before}] [contents $out]
} -result {1 cp.sch}

puts "emit.test: netlist through xschem"

test emit-netlist-good {amblo emit netlists cp with the kit's devices} -body {
    if {[auto_execok xschem] eq ""} {
        error "xschem not found on PATH"
    }
    set out [folder good]
    lassign [amblo [list emit -sizes $design -xschem $out -netlist [file join $out net]]] status output
    if {$status} {
        error $output
    }
    set netlist [slurp [file join $out net cp.spice]]
    set header ""
    regexp -line {^\.subckt .*$} $netlist header
    set count [regexp -all -line {^X} $netlist]
    list $header [expr {$count == [llength [::amblo::topology::cell cp devices]]}] [contents [file join $out net]]
} -result {{.subckt cp vdd vss ibias up upb dn dnb out} 1 cp.spice}

test emit-netlist-models {device lines use the kit's models} -body {
    set netlist [slurp [file join $scratch good net cp.spice]]
    set models {}
    foreach line [split $netlist \n] {
        if {[string match X* $line]} {
            set name [string range [lindex $line 0] 1 end]
            foreach device [::amblo::topology::cell cp devices] {
                lassign $device device_name kind terminals
                if {$device_name eq $name} {
                    set position [expr {[llength $terminals] + 1}]
                    if {[lindex $line $position] ne $kind} {
                        lappend models "$name [lindex $line $position]"
                    }
                }
            }
        }
    }
    set models
} -result {}

test emit-netlist-replica {the main DN source and its replica have equal sizes} -body {
    set netlist [slurp [file join $scratch good net cp.spice]]
    set main [line_values [device_line $netlist mn_dn_src]]
    set replica [line_values [device_line $netlist mn_dn_src_rep]]
    list [dict get $main w] [expr {[dict get $main w] eq [dict get $replica w]}] \
        [expr {[dict get $main l] eq [dict get $replica l]}] \
        [expr {[dict get $main ng] eq [dict get $replica ng]}]
} -match glob -result {*u 1 1 1}

test emit-netlist-filter {the filter netlists from design/loop.tcl with its MIM unit counts} -body {
    set out [folder filter]
    set loop [file join $root design loop.tcl]
    lassign [amblo [list emit -cell lpf -sizes $loop -xschem $out -netlist [file join $out net]]] status output
    if {$status} {
        error $output
    }
    set netlist [slurp [file join $out net lpf.spice]]
    set sizes [::amblo::sizes::load $loop]
    set c1 [line_values [device_line $netlist c1]]
    set header ""
    regexp -line {^\.subckt .*$} $netlist header
    list $header [lrange [device_line $netlist r1] 0 3] [lrange [device_line $netlist c1] 0 3] \
        [expr {[dict get $c1 m] == [dict get $sizes lpf c1 m]}] [expr {[dict get $c1 m] > 1}]
} -result {{.subckt lpf vctrl vss} {Xr1 vctrl mid vss} {Xc1 mid vss cap_cmim} 1 1}

test emit-netlist-total-width {a MOS w is the finger width times the fingers} -body {
    set sizes [::amblo::sizes::load $design]
    set entry [dict get $sizes cp mn_dn_src]
    set netlist [slurp [file join $scratch good net cp.spice]]
    set main [line_values [device_line $netlist mn_dn_src]]
    set expected [expr {[dict get $entry w] * [dict get $entry ng]}]
    expr {abs([string trimright [dict get $main w] u] - $expected) < 1e-9}
} -result 1

test emit-netlist-ngspice {ngspice loads the subckt and solves an operating point} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice not found on PATH"
    }
    set out [folder ngspice]
    set kit [::amblo::kit::root]
    file copy [file join $kit libs.tech ngspice .spiceinit] $out
    set deck [file join $out load.sp]
    set channel [open $deck w]
    puts $channel [join [list \
        "* cp load check with ideal fixture sources" \
        ".lib cornerMOSlv.lib mos_tt" \
        ".lib cornerRES.lib res_typ" \
        ".lib cornerCAP.lib cap_typ" \
        ".include [file join $scratch good net cp.spice]" \
        "xcp vdd 0 ibias up upb dn dnb out cp" \
        "vdd vdd 0 1.2" \
        "iref vdd ibias 10u" \
        "vup up 0 0" \
        "vupb upb 0 1.2" \
        "vdn dn 0 0" \
        "vdnb dnb 0 1.2" \
        "vout out 0 0.6" \
        ".control" \
        "set num_threads=1" \
        "op" \
        "print v(ibias)" \
        ".endc" \
        ".end"] \n]
    close $channel
    set env(PDK_ROOT) [file dirname $kit]
    set env(PDK) [file tail $kit]
    set here [pwd]
    cd $out
    set status [catch {exec ngspice -b load.sp 2>@1} output]
    cd $here
    if {![regexp -line {^v\(ibias\) = (\S+)} $output -> value]} {
        error "ngspice printed no v(ibias):\n$output"
    }
    list [regexp -nocase {error} $output] [expr {$value > 0.1 && $value < 1.2}]
} -result {0 1}

puts "emit.test: errors"

test emit-no-xschem {a missing xschem is named and nothing is written} -body {
    set out [folder noxschem]
    set empty [folder emptybin]
    lassign [amblo [list emit -sizes $design -xschem $out -netlist [file join $out net]] $empty] status output
    list $status $output [contents $out]
} -result {1 {amblo: xschem not found on PATH} {}}

test emit-xschem-writes-nothing {an xschem run without a netlist is an error} -body {
    set out [folder silent]
    set fake [folder fakebin]
    set channel [open [file join $fake xschem] w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes [file join $fake xschem] -permissions 0755
    lassign [amblo [list emit -sizes $design -xschem $out -netlist [file join $out net]] "$fake:$env(PATH)"] status output
    list $status [string match "*amblo: xschem wrote no netlist for *" $output] [contents [file join $out net]]
} -result {1 1 {}}

test emit-netlist-garbled-schematic {a schematic xschem cannot read leaves no netlist} -body {
    if {[auto_execok xschem] eq ""} {
        error "xschem not found on PATH"
    }
    set out [folder garbled]
    set channel [open [file join $out cp.sch] w]
    puts $channel "not a schematic"
    close $channel
    set message [outcome {::amblo::emit::netlist [file join $out cp.sch] [file join $out net]}]
    list [string match "amblo: netlist * starts with '.subckt cp', expected '.subckt cp vdd vss ibias up upb dn dnb out'" $message] [contents [file join $out net]]
} -result {1 {}}

test emit-missing-sizes {a missing sizes file writes nothing} -body {
    set out [folder nosizes]
    lassign [amblo [list emit -sizes [file join $out absent.tcl] -xschem $out -netlist [file join $out net]]] status output
    list $status [string match "amblo: sizes file */absent.tcl not found" $output] [contents $out]
} -result {1 1 {}}

test emit-garbled-sizes {a garbled sizes file writes nothing} -body {
    set out [folder badsizes]
    set garbled [file join $root tests cases sizes_garbled.tcl]
    lassign [amblo [list emit -sizes $garbled -xschem $out -netlist [file join $out net]]] status output
    list $status [string match "amblo: sizes file *sizes_garbled.tcl does not load: *" $output] [contents $out]
} -result {1 1 {}}

test emit-unknown-command {an unknown command fails} -body {
    amblo [list frobnicate]
} -result {1 {amblo: unknown command 'frobnicate', try amblo help}}

test emit-unknown-option {an unknown option fails} -body {
    amblo [list emit -cells cp]
} -result {1 {amblo: unknown option -cells, expected -cell, -sizes, -xschem, -netlist}}

test emit-unknown-cell {a cell without topology fails} -body {
    set out [folder nocell]
    lassign [amblo [list emit -cell nocell -sizes $design -xschem $out -netlist [file join $out net]]] status output
    list $status $output [contents $out]
} -result {1 {amblo: no topology for cell 'nocell'} {}}

file delete -force $scratch
cleanupTests
