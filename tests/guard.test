# Guard-ring check

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib guard.tcl]
set cases [file join $root tests cases guard]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-guard-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Write a flat .mag file from layer and rectangle pairs
proc write_mag {name body} {
    set path [file join $::scratch $name.mag]
    set channel [open $path w]
    puts $channel "magic\ntech ihp-sg13g2\nmagscale 1 2\ntimestamp 0"
    puts -nonewline $channel $body
    close $channel
    return $path
}

# A square ring of width 60 from 0 to 1000, as layers
proc ring {} {
    return [dict create psubdiff {{0 0 1000 60} {0 940 1000 1000} {0 60 60 940} {940 60 1000 940}}]
}

# Run the Magic driver on one case, returning its status and check-guard lines
proc driver {cell {folder ""}} {
    if {$folder eq ""} {
        set folder $::cases
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set ::env(GUARD_CELL) $cell
    set ::env(GUARD_PATH) $folder
    set status [catch {exec magic -dnull -noconsole -rcfile $rc [file join $::root layout check_guard.tcl] < /dev/null 2>@1} output]
    unset ::env(GUARD_CELL) ::env(GUARD_PATH)
    set lines {}
    foreach line [split $output \n] {
        if {[string match "check-guard:*" $line]} {
            lappend lines $line
        }
    }
    return [list $status [join $lines \n]]
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}

puts "guard.test: reading flat layouts"

test guard-read-rects {rectangles come back by layer} -body {
    set path [write_mag read "<< nmos >>\nrect 1 2 3 4\n<< psubdiff >>\nrect 0 0 10 1\nrect 0 9 10 10\n<< end >>\n"]
    ::layout::guard::read_mag $path
} -result {nmos {{1 2 3 4}} psubdiff {{0 0 10 1} {0 9 10 10}}}

test guard-read-missing {a missing layout fails} -body {
    outcome {::layout::guard::read_mag [file join $scratch nothere.mag]}
} -match glob -result {guard ring check: no layout at *nothere.mag}

test guard-read-short-rect {a rectangle with three numbers fails} -body {
    set path [write_mag short "<< nmos >>\nrect 1 2 3\n<< end >>\n"]
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*line 6 is not a rectangle: rect 1 2 3}

test guard-read-word {a rectangle with a word in it fails} -body {
    set path [write_mag word "<< nmos >>\nrect 1 2 x 4\n<< end >>\n"]
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*is not a rectangle*}

test guard-read-unknown {an unknown line fails} -body {
    set path [write_mag unknown "<< nmos >>\nrect 1 2 3 4\npolygon 1 2\n<< end >>\n"]
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*line 7 can't be read: polygon 1 2}

test guard-read-no-end {a file cut short fails} -body {
    set path [write_mag cut "<< nmos >>\nrect 1 2 3 4\n"]
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*ends without '<< end >>'}

test guard-read-not-magic {a file that is not a Magic layout fails} -body {
    set path [file join $scratch text.mag]
    set channel [open $path w]
    puts $channel "hello\n<< end >>"
    close $channel
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*is not a Magic layout}

test guard-read-not-flat {a layout that uses a subcell fails} -body {
    set path [write_mag deep "use inner inner_0\n<< end >>\n"]
    outcome {::layout::guard::read_mag $path}
} -match glob -result {*is not flat*}

puts "guard.test: checking rings"

test guard-closed {a closed ring round a device passes} -body {
    set layers [ring]
    dict set layers nmos {{400 400 460 600}}
    ::layout::guard::check $layers
} -result {}

test guard-gap {a gap of 20 units in one side fails} -body {
    set layers [dict create psubdiff {{0 0 1000 60} {0 940 1000 1000} {0 60 60 940} {940 60 1000 500} {940 520 1000 940}}]
    dict set layers nmos {{400 400 460 600}}
    llength [::layout::guard::check $layers]
} -result 1

test guard-gap-one-unit {a gap of one unit fails} -body {
    set layers [dict create psubdiff {{0 0 1000 60} {0 940 1000 1000} {0 60 60 940} {940 60 1000 500} {940 501 1000 940}}]
    dict set layers pmos {{400 400 460 600}}
    llength [::layout::guard::check $layers]
} -result 1

test guard-corner-touch {two sides that meet only at a corner leave a gap} -body {
    set layers [dict create psubdiff {{0 0 1000 60} {60 940 1000 1000} {0 60 60 940} {940 60 1000 940}}]
    dict set layers nmos {{400 400 460 600}}
    llength [::layout::guard::check $layers]
} -result 1

test guard-outside {a resistor outside the ring fails and is named} -body {
    set layers [ring]
    dict set layers nmos {{400 400 460 600}}
    dict set layers ppolyres {{1200 400 1260 900}}
    ::layout::guard::check $layers
} -result {{a ppolyres shape at (1200.000, 400.000) to (1260.000, 900.000) um lies outside a closed guard ring}}

test guard-across {a device that crosses the ring fails} -body {
    set layers [ring]
    dict set layers mimcap {{900 400 1100 600}}
    llength [::layout::guard::check $layers]
} -result 1

test guard-order-first {one device out and one in: only the outer one is named, outer first} -body {
    set layers [ring]
    dict set layers nmos {{1200 400 1260 600} {400 400 460 600}}
    lindex [::layout::guard::check $layers] 0
} -match glob -result {a nmos shape at (1200.000,*}

test guard-order-second {one device out and one in: only the outer one is named, inner first} -body {
    set layers [ring]
    dict set layers nmos {{400 400 460 600} {1200 400 1260 600}}
    set faults [::layout::guard::check $layers]
    list [llength $faults] [string match {a nmos shape at (1200.000,*} [lindex $faults 0]]
} -result {1 1}

test guard-scale {the scale turns units into um} -body {
    set layers [ring]
    dict set layers nmos {{1200 400 1260 600}}
    ::layout::guard::check $layers 0.005
} -result {{a nmos shape at (6.000, 2.000) to (6.300, 3.000) um lies outside a closed guard ring}}

test guard-no-ring {a cell without the ring layer fails} -body {
    ::layout::guard::check [dict create nmos {{400 400 460 600}}]
} -result {{the cell has no guard ring: no psubdiff shapes at all}}

test guard-no-device {a cell without devices fails} -body {
    ::layout::guard::check [ring]
} -result {{the cell holds no device, so there is nothing for a guard ring to enclose}}

puts "guard.test: running the Magic driver on tests/cases/guard"

test guard-driver-clean {the driver passes a closed ring} -body {
    lassign [driver clean] status lines
    list $status [lindex [split $lines \n] end]
} -result {0 {check-guard: PASS}}

test guard-driver-clean-quiet {a passing check never says guard ring, which the fault listens for} -body {
    lassign [driver clean] status lines
    string match -nocase "*guard ring*" $lines
} -result 0

test guard-driver-gap {the driver fails a ring with a gap and says guard ring} -body {
    lassign [driver gap] status lines
    list $status [string match "*outside a closed guard ring*" $lines] [string match "*check-guard: FAIL*" $lines]
} -result {1 1 1}

test guard-driver-corner {the driver fails a ring whose sides meet only at a corner} -body {
    lindex [driver corner] 0
} -result 1

test guard-driver-outside {the driver fails a device outside the ring} -body {
    lassign [driver outside] status lines
    list $status [string match "*ppolyres shape*outside a closed guard ring*" $lines]
} -result {1 1}

test guard-driver-missing {the driver fails a missing layout} -body {
    lassign [driver nothere] status lines
    list $status [string match "*no layout at*nothere.mag*" $lines]
} -result {1 1}

test guard-driver-garbled {the driver fails a garbled layout} -body {
    lassign [driver garbled] status lines
    list $status [string match "*check-guard: FAIL*" $lines]
} -result {1 1}

test guard-driver-no-ring {the driver fails a cell with no ring and says guard ring} -body {
    lassign [driver noring] status lines
    list $status [string match "*no guard ring*" $lines]
} -result {1 1}

file delete -force $scratch
cleanupTests
