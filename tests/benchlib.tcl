# Bench test helpers

# Each test file sets bench, cases and figure_names before sourcing this file.

# Scratch folder
if {[info exists ::env(TMPDIR)]} {
    set scratch [file join $::env(TMPDIR) amblo_bench_[file rootname [file tail $::bench]]_[pid]]
} else {
    set scratch [file join /tmp amblo_bench_[file rootname [file tail $::bench]]_[pid]]
}
file mkdir $scratch

# Return the bench deck without its title line
proc bench_body {} {
    set channel [open $::bench r]
    set text [read $channel]
    close $channel
    return [join [lrange [split $text \n] 1 end] \n]
}

# Run the bench on one fixture cell and return its exit status, figures and log
# The deck is the bench itself with the fixture standing in for the cell and
# the supply and bias parameters that signoff would supply.
proc run_fixture {name} {
    puts "[file rootname [file tail $::bench]]: running the bench on $name"
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice not found on PATH"
    }
    set fixture [file join $::cases $name.sp]
    if {![file exists $fixture]} {
        error "no fixture $fixture"
    }

    # Write the deck
    set deck [file join $::scratch $name.sp]
    set channel [open $deck w]
    puts $channel "* bench [file tail $::bench] on fixture $name"
    puts $channel ".param vdd=1.2"
    puts $channel ".param ibias_scale=1.0"
    puts $channel ".include $fixture"
    puts $channel [bench_body]
    close $channel

    # Run ngspice without any start-up file
    set status 0
    if {[catch {exec {*}$ngspice -b -n $deck 2>@1} log options]} {
        set code [lindex [dict get $options -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $options -errorcode] 2]
        } elseif {$code ne "NONE"} {
            error "ngspice did not run: $log"
        }
    }

    # Collect the printed figures
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z_]+) = (\S+)\s*$} $line -> key value] && $key in $::figure_names} {
            dict set figures $key $value
        }
    }
    return [dict create status $status figures $figures log $log]
}

# Check one figure against its hand value
proc figure {run key expected tolerance} {
    if {[dict get $run status] != 0} {
        return "ngspice exit status [dict get $run status]"
    }
    if {![dict exists $run figures $key]} {
        return "no $key printed"
    }
    set value [dict get $run figures $key]
    if {![string is double -strict $value]} {
        return "$key is not a number: $value"
    }
    if {abs($value - $expected) > $tolerance} {
        return "$key = $value, hand value $expected"
    }
    puts "[file rootname [file tail $::bench]]:   $key = $value (hand value [format %.6g $expected])"
    return ok
}

# Say how a broken fixture ended
proc verdict {run} {
    if {[dict get $run status] != 0} {
        set ending "run failed"
    } else {
        set ending "run passed"
    }
    if {[dict size [dict get $run figures]] == 0} {
        set printed "no figure"
    } else {
        set printed "printed [dict keys [dict get $run figures]]"
    }
    puts "[file rootname [file tail $::bench]]:   $ending, $printed"
    return "$ending, $printed"
}
