# Corner reader

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set cases [file join $root tests cases]
set limits_file [file join $root signoff pll.limits.toml]

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Load a limits case
proc case {name} {
    return [::amblo::corners::load [file join $::cases $name]]
}

# List the keys of some points
proc keys {points} {
    set result {}
    foreach point $points {
        lappend result [dict get $point key]
    }
    return $result
}

puts "corners.test: the project's limits file"

test corners-project-corners {the five corners in file order} -body {
    ::amblo::corners::names [::amblo::corners::load $limits_file]
} -result {tt ss_hot ff_cold sf_cold fs_hot}

test corners-project-ends {the supply and temperature ends of the rows} -body {
    set limits [::amblo::corners::load $limits_file]
    list [dict get $limits supplies] [dict get $limits temperatures]
} -result {{1.08 1.32} {-40 125}}

test corners-project-points {25 points, 21 of them distinct} -body {
    set points [::amblo::corners::points [::amblo::corners::load $limits_file]]
    list [llength $points] [llength [::amblo::corners::distinct $points]]
} -result {25 21}

test corners-project-first-points {a corner at its own point, then at the four ends} -body {
    set points [::amblo::corners::points [::amblo::corners::load $limits_file]]
    keys [lrange $points 0 5]
} -result {{tt 1.2 27} {tt 1.08 -40} {tt 1.08 125} {tt 1.32 -40} {tt 1.32 125} {ss_hot 1.08 125}}

test corners-project-splits {the split corners keep their own res and cap} -body {
    set limits [::amblo::corners::load $limits_file]
    set sf [::amblo::corners::corner $limits sf_cold]
    set fs [::amblo::corners::corner $limits fs_hot]
    list [dict get $sf res] [dict get $sf cap] [dict get $fs res] [dict get $fs cap] \
        [dict get [::amblo::corners::corner $limits tt] res]
} -result {bcs wcs wcs bcs typ}

test corners-project-tables {every process at every temperature, 15 in all} -body {
    set corners [::amblo::corners::table_corners [::amblo::corners::load $limits_file]]
    list [llength $corners] [lrange $corners 0 2] [lindex $corners end]
} -result {15 {{tt -40} {tt 27} {tt 125}} {fs 125}}

puts "corners.test: keys"

test corners-key-temperature {points that differ only in temperature have different keys} -body {
    set a [::amblo::corners::key tt 1.08 -40]
    set b [::amblo::corners::key tt 1.08 125]
    list $a $b [expr {$a ne $b}]
} -result {{tt 1.08 -40} {tt 1.08 125} 1}

test corners-key-supply {points that differ only in supply have different keys} -body {
    expr {[::amblo::corners::key ss_hot 1.08 125] ne [::amblo::corners::key ss_hot 1.32 125]}
} -result 1

test corners-key-form {a key does not depend on how a number was written} -body {
    expr {[::amblo::corners::key tt 1.20 27.0] eq [::amblo::corners::key tt 1.2 27]}
} -result 1

test corners-table-name {table names spell a minus as m} -body {
    list [::amblo::corners::table_name ss -40] [::amblo::corners::table_name tt 27] [::amblo::corners::table_name ff 125.0]
} -result {ss_m40 tt_27 ff_125}

puts "corners.test: a small case"

test corners-small-points {two corners and ends of 1.0, 1.4 V and 0, 100 C} -body {
    keys [::amblo::corners::points [case limits_small.toml]]
} -result {{tt 1.2 27} {tt 1 0} {tt 1 100} {tt 1.4 0} {tt 1.4 100} {ss_hot 1.08 125} {ss_hot 1 0} {ss_hot 1 100} {ss_hot 1.4 0} {ss_hot 1.4 100}}

test corners-small-defaults {a corner without res and cap takes typ} -body {
    set corner [::amblo::corners::corner [case limits_small.toml] tt]
    list [dict get $corner res] [dict get $corner cap] [dict get $corner params]
} -result {typ typ {ibias_scale 1.0}}

test corners-small-tables {the tables take the corners' and the rows' temperatures} -body {
    ::amblo::corners::table_corners [case limits_small.toml]
} -result {{tt 0} {tt 27} {tt 100} {tt 125} {ss 0} {ss 27} {ss 100} {ss 125}}

puts "corners.test: bad files"

test corners-missing-file {a missing file is named} -body {
    outcome {case limits_absent.toml}
} -match glob -result "amblo: limits file */limits_absent.toml not found"

test corners-garbled {a line that is no key and value stops the reader} -body {
    outcome {case limits_garbled.toml}
} -match glob -result "amblo: */limits_garbled.toml line 5: can't read 'vdd 1.2'"

test corners-multiline {a value over two lines stops the reader} -body {
    outcome {case limits_multiline.toml}
} -match glob -result "amblo: */limits_multiline.toml line 10: can't read the value *"

test corners-no-corner {a file without corners is refused} -body {
    outcome {case limits_no_corner.toml}
} -match glob -result "amblo: limits file */limits_no_corner.toml has no \\\[\\\[corner\\\]\\\]"

test corners-wrong-process {a process that the kit does not have is refused} -body {
    outcome {case limits_process.toml}
} -match glob -result "amblo: limits file */limits_process.toml: corner tt has process 'nokit', *"

test corners-no-temp {a corner without a temperature is refused} -body {
    outcome {case limits_no_temp.toml}
} -match glob -result "amblo: limits file */limits_no_temp.toml: a \\\[\\\[corner\\\]\\\] has no temp"

test corners-twice {a corner given twice is refused} -body {
    outcome {case limits_twice.toml}
} -match glob -result "amblo: limits file */limits_twice.toml: corner tt is given twice"

test corners-unknown-corner {asking for a corner that is not there fails} -body {
    outcome {::amblo::corners::corner [::amblo::corners::load $limits_file] nokit}
} -match glob -result "amblo: no corner 'nokit' in *, which has tt, ss_hot, ff_cold, sf_cold, fs_hot"

cleanupTests
