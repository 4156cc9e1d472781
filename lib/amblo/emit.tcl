# Schematic and netlist emitter

namespace eval ::amblo::emit {
    # The version line that the written schematics claim. xschem 3.4.7 reads
    # and writes file_version 1.2.
    variable version "xschem version=3.4.7 file_version=1.2"

    # Grid of the drawing
    variable column_step 360
    variable row_step 160
    variable rows 8

    # Write a number in um as a SPICE value
    proc micron {value} {
        return "[format %.6g $value]u"
    }

    # Read the pin positions of a kit symbol
    proc symbol_pins {symbol} {
        set path [file join [::amblo::kit::root] libs.tech xschem $symbol]
        if {![file isfile $path]} {
            error "amblo: kit symbol $symbol not found at $path"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set pins [dict create]
        foreach line [split $text \n] {
            if {[regexp {^B 5 (\S+) (\S+) (\S+) (\S+) \{.*\mname=(\w+)} $line -> x1 y1 x2 y2 pin]} {
                dict set pins $pin [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
        }
        return $pins
    }

    # Build the property string of one instance
    proc properties {name facts terminals parameters} {
        set model [dict get $facts model]
        switch [dict get $facts class] {
            mos {
                set width [expr {[dict get $parameters w] * [dict get $parameters ng]}]
                set fields [list name=$name \
                    l=[micron [dict get $parameters l]] \
                    w=[micron $width] \
                    ng=[dict get $parameters ng] \
                    m=1 model=$model spiceprefix=X]
            }
            cap {
                set fields [list name=$name model=$model \
                    w=[micron [dict get $parameters w]] \
                    l=[micron [dict get $parameters l]] \
                    m=[dict get $parameters m] spiceprefix=X]
            }
            res {
                set fields [list name=$name \
                    w=[micron [dict get $parameters w]] \
                    l=[micron [dict get $parameters l]] \
                    model=$model body=[lindex $terminals 2] spiceprefix=X \
                    b=[dict get $parameters b] m=1]
            }
        }
        return [join $fields " "]
    }

    # Choose the pin symbol of each port
    proc port_symbols {cell devices} {
        set others [dict create]
        set gates [dict create]
        foreach device $devices {
            lassign $device name kind terminals
            set facts [::amblo::kit::device $kind]
            foreach net $terminals pin [dict get $facts pins] {
                if {[dict get $facts class] eq "mos" && $pin eq "G"} {
                    dict set gates $net 1
                } else {
                    dict set others $net 1
                }
            }
        }

        # Take a port that only drives gates as an input
        set result [dict create]
        foreach port [::amblo::topology::cell $cell ports] {
            if {![dict exists $gates $port] && ![dict exists $others $port]} {
                error "amblo: port $port of $cell reaches no device"
            }
            if {![dict exists $others $port]} {
                dict set result $port ipin.sym
            } else {
                dict set result $port iopin.sym
            }
        }
        return $result
    }

    # Compose the schematic text
    proc compose {cell devices note} {
        variable version
        variable column_step
        variable row_step
        variable rows

        set lines [list "v \{$version generator=\"$note\"\}" "G \{\}" "K \{\}" "V \{\}" "S \{\}" "E \{\}"]

        # Place ports in the topology's order, which xschem keeps on the .subckt line
        set index 0
        dict for {port symbol} [port_symbols $cell $devices] {
            incr index
            lappend lines "C \{$symbol\} -200 [expr {$index * 40}] 0 0 \{name=p$index lab=$port\}"
        }

        # Place devices by columns, each pin with a net label
        set position 0
        set label 0
        foreach device $devices {
            lassign $device name kind terminals parameters
            set facts [::amblo::kit::device $kind]
            set symbol [dict get $facts symbol]
            set x [expr {($position / $rows) * $column_step}]
            set y [expr {($position % $rows) * $row_step}]
            incr position
            lappend lines "C \{$symbol\} $x $y 0 0 \{[properties $name $facts $terminals $parameters]\}"

            set pins [symbol_pins $symbol]
            foreach net $terminals pin [dict get $facts pins] {
                if {$pin eq "body"} {
                    continue
                }
                if {![dict exists $pins $pin]} {
                    error "amblo: kit symbol $symbol has no pin $pin"
                }
                lassign [dict get $pins $pin] dx dy
                set flip [expr {$dx < 0 ? 0 : 1}]
                incr label
                lappend lines [format "C {lab_pin.sym} %g %g 0 %d {name=l%d lab=%s}" \
                    [expr {$x + $dx}] [expr {$y + $dy}] $flip $label $net]
            }
        }
        return "[join $lines \n]\n"
    }

    # Write a file whole or not at all
    proc write_whole {path text} {
        set folder [file dirname $path]
        file mkdir $folder
        set partial [file join $folder .[file tail $path].[pid].part]
        try {
            set channel [open $partial w]
            fconfigure $channel -translation lf -encoding utf-8
            puts -nonewline $channel $text
            close $channel
            file rename -force $partial $path
        } on error {message options} {
            catch {close $channel}
            file delete -force $partial
            return -options $options $message
        }
    }

    # Write a cell's schematic
    proc schematic {cell sizes path {note ""}} {
        if {$note eq ""} {
            set note "amblo emit -cell $cell"
        }
        set devices [::amblo::sizes::cell $sizes $cell]
        set text [compose $cell $devices $note]
        write_whole $path $text
        return $path
    }

    # Refuse to go on without xschem
    proc require_xschem {} {
        if {[auto_execok xschem] eq ""} {
            error "amblo: xschem not found on PATH"
        }
    }

    # Run xschem in batch on a schematic
    proc netlist {schematic folder} {
        global env

        set cell [file rootname [file tail $schematic]]
        set target [file join $folder $cell.spice]
        require_xschem
        if {![file isfile $schematic]} {
            error "amblo: schematic $schematic not found"
        }
        set rcfile [file join [::amblo::kit::root] libs.tech xschem xschemrc]
        if {![file isfile $rcfile]} {
            error "amblo: kit xschemrc not found at $rcfile"
        }

        # Make ~/.xschem first, because xschem may exit 1 without a netlist where it is missing
        if {![info exists env(HOME)] || $env(HOME) eq ""} {
            error "amblo: HOME is not set, xschem needs it"
        }
        file mkdir [file join $env(HOME) .xschem]

        # Netlist into a private folder, then move the checked result in place
        file mkdir $folder
        set scratch [file join $folder .xschem.[pid]]
        file delete -force $scratch
        file mkdir $scratch
        set saved [dict create]
        foreach name {PDK_ROOT PDK} {
            if {[info exists env($name)]} {
                dict set saved $name $env($name)
            }
        }
        try {
            set env(PDK_ROOT) [file dirname [::amblo::kit::root]]
            set env(PDK) [file tail [::amblo::kit::root]]
            set command [list xschem -n -s -q -x -r --rcfile $rcfile \
                --tcl {set undo_type memory; set top_is_subckt 1} \
                -o [file normalize $scratch] -N $cell.spice [file normalize $schematic]]
            set status [catch {exec {*}$command < /dev/null 2>@1} output]
            set result [file join $scratch $cell.spice]
            if {![file isfile $result] || [file size $result] == 0} {
                error "amblo: xschem wrote no netlist for $schematic\n$output"
            }
            if {$status} {
                error "amblo: xschem failed on $schematic\n$output"
            }
            check_netlist $cell $result
            file rename -force $result $target
        } finally {
            foreach name {PDK_ROOT PDK} {
                if {[dict exists $saved $name]} {
                    set env($name) [dict get $saved $name]
                } else {
                    unset -nocomplain env($name)
                }
            }
            file delete -force $scratch
        }
        return $target
    }

    # Check a netlist against the topology
    proc check_netlist {cell path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel

        set ports [::amblo::topology::cell $cell ports]
        set devices [::amblo::topology::cell $cell devices]
        set expected ".subckt $cell [join $ports { }]"

        set header ""
        set names {}
        foreach line [split $text \n] {
            if {[string match -nocase .subckt* $line]} {
                if {$header ne ""} {
                    error "amblo: netlist $path has more than one .subckt"
                }
                set header [string trim $line]
            } elseif {[string match X* $line]} {
                lappend names [string range [lindex $line 0] 1 end]
            }
        }
        if {$header ne $expected} {
            error "amblo: netlist $path starts with '$header', expected '$expected'"
        }
        foreach device $devices {
            set name [lindex $device 0]
            if {$name ni $names} {
                error "amblo: netlist $path lacks device $name"
            }
        }
        if {[llength $names] != [llength $devices]} {
            error "amblo: netlist $path has [llength $names] devices, the topology of $cell has [llength $devices]"
        }
    }
}
