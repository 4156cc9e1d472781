# Unit test runner

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# Read the listed misses
proc read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path r]
    set number 0
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\S+)  +(\S.*)$} $line -> name reason]} {
            close $channel
            error "tests/misses line $number is not 'name  reason': $line"
        }
        dict set misses $name $reason
    }
    close $channel
    return $misses
}

# Run one test file in its own tclsh
proc run_file {path} {
    set command [list [info nameofexecutable] $path -verbose bpse]
    set channel [open |[list {*}$command 2>@1] r]
    set results [dict create]
    set totals {}
    while {[gets $channel line] >= 0} {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> name]} {
            dict set results $name passed
            continue
        }
        if {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> name why]} {
            dict set results $name "skipped ($why)"
            puts "    $line"
            continue
        }
        if {[regexp {^==== (\S+) FAILED$} $line -> name]} {
            dict set results $name failed
        }
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total passed skipped failed]} {
            set totals [list $total $passed $skipped $failed]
            continue
        }
        if {[string trim $line] ne ""} {
            puts "    $line"
        }
    }
    set crashed [catch {close $channel} message]
    if {$crashed} {
        puts "    exit: $message"
    }
    return [list $results $totals $crashed]
}

if {[catch {read_misses [file join $root tests misses]} misses]} {
    puts stderr $misses
    exit 1
}
set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
set passed 0
set failed 0
set broken {}
set seen [dict create]

puts "running [llength $files] test files"
foreach path $files {
    set name [file tail $path]
    set started [clock milliseconds]
    lassign [run_file $path] results totals crashed
    set seconds [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]

    # Count this file, holding listed misses apart
    set here_passed 0
    set here_failed 0
    set here_missed 0
    dict for {test result} $results {
        dict set seen $test $result
        if {$result eq "passed"} {
            incr here_passed
        } elseif {[dict exists $misses $test]} {
            incr here_missed
        } else {
            incr here_failed
        }
    }
    incr passed $here_passed
    incr failed $here_failed

    # Fail a file that crashed or whose totals disagree with its lines
    set problem ""
    if {$crashed} {
        set problem "crashed"
    } elseif {$totals eq ""} {
        set problem "printed no tcltest totals"
    } elseif {[lindex $totals 0] != [dict size $results]} {
        set problem "reports [lindex $totals 0] tests but [dict size $results] were read"
    }
    if {$problem ne ""} {
        lappend broken $name
        incr failed
        puts "$name: $problem"
    }
    puts [format "%-24s %3d passed, %3d failed, %3d listed misses (%s s)" $name $here_passed $here_failed $here_missed $seconds]
}

# Report the listed misses
if {[dict size $misses] > 0} {
    puts "listed misses:"
    dict for {test reason} $misses {
        if {![dict exists $seen $test]} {
            puts "  $test  did not run ($reason)"
        } elseif {[dict get $seen $test] eq "passed"} {
            puts "  $test  PASSES now, drop it from tests/misses ($reason)"
        } else {
            puts "  $test  [dict get $seen $test] ($reason)"
        }
    }
}

if {[dict size $seen] == 0} {
    puts "no test ran"
}
puts "$passed passed, $failed failed"
if {$failed > 0 || [llength $broken] > 0 || [dict size $seen] == 0} {
    exit 1
}
