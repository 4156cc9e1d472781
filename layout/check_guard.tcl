# Guard-ring check

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout lib guard.tcl]

# Take the cell and its folder from the environment, the VCO by default
set cell vco
if {[info exists env(GUARD_CELL)] && $env(GUARD_CELL) ne ""} {
    set cell $env(GUARD_CELL)
}
set folder [file join $root build mag $cell]
if {[info exists env(GUARD_PATH)] && $env(GUARD_PATH) ne ""} {
    set folder [file normalize $env(GUARD_PATH)]
}
set scratch [file join $root build guard]

proc ::layout::guard::main {cell folder scratch} {
    # Refuse a missing layout before Magic makes an empty cell of that name
    set source [file join $folder $cell.mag]
    if {![file isfile $source]} {
        error "guard ring check: no layout at $source"
    }
    puts "check-guard: reading $source"

    # Flatten the cell and write it out as one file
    addpath $folder
    load $cell -quiet
    set flat ${cell}_guard_flat
    flatten $flat
    load $flat -quiet
    file mkdir $scratch
    set path [file join $scratch $flat.mag]
    file delete -force $path
    save $path
    puts "check-guard: flattened into $path"

    # Check the ring on the flat rectangles
    set layers [read_mag $path]
    set faults [check $layers [cif scale out]]
    foreach fault [lrange $faults 0 9] {
        puts "check-guard: $fault"
    }
    if {[llength $faults] > 10} {
        puts "check-guard: and [expr {[llength $faults] - 10}] more shapes outside"
    }
    if {[llength $faults] > 0} {
        error "guard ring check: $cell fails with [llength $faults] fault(s)"
    }
    puts "check-guard: $cell passes: its p+ ring is closed and encloses every device"
}

if {[catch {::layout::guard::main $cell $folder $scratch} message]} {
    puts "check-guard: FAIL: $message"
    exit 1
}
puts "check-guard: PASS"
quit -noprompt
