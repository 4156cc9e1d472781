# VCO sizing and amblo size vco

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set tclsh [info nameofexecutable]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-size-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Run bin/amblo from the project root, returning exit status, stdout and stderr
proc amblo {arguments} {
    set here [pwd]
    cd $::root
    set status [catch {exec $::tclsh [file join $::root bin amblo] {*}$arguments 2> [file join $::scratch stderr.txt]} output]
    cd $here
    set errors [string trim [slurp [file join $::scratch stderr.txt]]]
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output $errors]
}

puts "size.test: picking the least and the greatest"

test size-pick-least-first {the least value wins when it comes first} -body {
    ::amblo::size::pick {a 1.0 b 2.0 c 3.0} least
} -result a

test size-pick-least-last {the least value wins when it comes last} -body {
    ::amblo::size::pick {a 3.0 b 2.0 c 1.0} least
} -result c

test size-pick-greatest-first {the greatest value wins when it comes first} -body {
    ::amblo::size::pick {a 3.0 b 2.0 c 1.0} greatest
} -result a

test size-pick-greatest-last {the greatest value wins when it comes last} -body {
    ::amblo::size::pick {a 1.0 b 2.0 c 3.0} greatest
} -result c

test size-pick-tie {of equal values the first wins} -body {
    ::amblo::size::pick {a 2.0 b 2.0} greatest
} -result a

test size-pick-sense {an unknown sense fails} -body {
    outcome {::amblo::size::pick {a 1.0} most}
} -result {amblo: pick takes least or greatest, not 'most'}

test size-pick-empty {an empty or odd list fails} -body {
    list [outcome {::amblo::size::pick {} least}] [outcome {::amblo::size::pick {a} least}]
} -result {{amblo: pick needs key and value pairs} {amblo: pick needs key and value pairs}}

puts "size.test: resistor lengths against the kit's formula"

test size-rppd-hand {3.2 kohm in a 1 um rppd is (3200 - 70) x 1.012 / 260 um, on the 5 nm grid} -body {
    set hand [expr {(3200.0 - 2 * 35.0 / 1.0) * (1.0 + 0.012) / 260.0}]
    list [::amblo::size::rppd_length 1.0 3200.0] [format %.3f [expr {round($hand / 0.005) * 0.005}]]
} -result {12.185 12.185}

test size-rppd-short {a resistance within 50 ohm of the two ends fails} -body {
    outcome {::amblo::size::rppd_length 1.0 100.0}
} -result {amblo: 100 ohm is too small for an rppd of 1.0 um}

puts "size.test: sizing on tables of one length"

set tables [file join $scratch tables]
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    set built [amblo [list gmid -dev $device -L 0.13 -out $tables]]
    puts "size.test: [lindex [split [lindex $built 1] \n] end]"
}
set limits [::amblo::corners::load [file join $root signoff pll.limits.toml]]

test size-vco-every-device {every device of the VCO's topology gets a size} -body {
    set result [::amblo::size::vco $limits $tables]
    set missing {}
    foreach entry [::amblo::topology::cell vco devices] {
        if {![dict exists [dict get $result sizes] [lindex $entry 0]]} {
            lappend missing [lindex $entry 0]
        }
    }
    set missing
} -result {}

test size-vco-slowest {the feed is sized at ss, 1.08 V, -40 C, where the PMOS is weakest} -body {
    dict get [::amblo::size::vco $limits $tables] design slowest
} -result {ss_hot 1.08 -40}

test size-vco-mirror {the feed is 16 times the diode} -body {
    set sizes [dict get [::amblo::size::vco $limits $tables] sizes]
    set diode [expr {[dict get $sizes mp_diode w] * [dict get $sizes mp_diode ng]}]
    set feed [expr {[dict get $sizes mp_feed w] * [dict get $sizes mp_feed ng]}]
    format %.3f [expr {$feed / $diode}]
} -result 16.000

test size-vco-feed-hand {the feed carries the ring's 1.5 mA at the slowest point's current density} -body {
    set result [::amblo::size::vco $limits $tables]
    set pmos [::amblo::loop::table $tables sg13_lv_pmos ss -40]
    set hand [expr {1.5e-3 / [::amblo::gmid::lookup $pmos id_w 0.13 0.65 0.1]}]
    expr {abs([dict get $result design feed_width] - $hand) < 0.05}
} -result 1

test size-vco-low-current {the current at 0.3 V stays under the 0.4 mA rule} -body {
    expr {[dict get [::amblo::size::vco $limits $tables] design low_current] <= 0.4e-3}
} -result 1

puts "size.test: the command"

test size-command-no-cell {size without a cell fails} -body {
    lassign [amblo {size}] status output errors
    list $status $errors
} -result {1 {amblo: size takes vco, pfd or div, not ''}}

test size-command-other-cell {size of another cell fails} -body {
    lassign [amblo {size pll}] status output errors
    list $status $errors
} -result {1 {amblo: size takes vco, pfd or div, not 'pll'}}

test size-command-unknown {an unknown option fails} -body {
    lassign [amblo {size vco -speed 3}] status output errors
    list $status [string match "amblo: unknown option -speed*" $errors]
} -result {1 1}

test size-command-jobs {a job count of zero fails} -body {
    lassign [amblo {size vco -jobs 0}] status output errors
    list $status $errors
} -result {1 {amblo: -jobs '0' is not a positive whole number}}

test size-command-wiring {negative wiring fails} -body {
    lassign [amblo {size vco -wiring_ff -5}] status output errors
    list $status [string match "amblo: -wiring_ff*" $errors]
} -result {1 1}

test size-command-bench {a missing bench fails} -body {
    lassign [amblo [list size vco -bench [file join $scratch none.sp] -tables $tables -out [file join $scratch none]]] status output errors
    list $status [string match "amblo: bench * not found" $errors] [file exists [file join $scratch none]]
} -result {1 1 0}

test size-command-tables {missing tables fail and write nothing} -body {
    lassign [amblo [list size vco -tables [file join $scratch notables] -out [file join $scratch notables-out]]] status output errors
    list $status [file exists [file join $scratch notables-out vco.tcl]]
} -result {1 0}

# Run the command with an ideal-pulse deck in place of the bench, which
# gives known figures at every point in a fraction of a second
test size-command-pulses {the command writes the sizes and a prediction for each of the 21 points} -body {
    set out [file join $scratch pulses]
    lassign [amblo [list size vco -tables $tables -bench [file join $cases vco_pulses_known.sp] -out $out -jobs 2]] status output errors
    set loaded [::amblo::predictions::load [file join $out vco_predictions.tcl]]
    list $status [dict size [dict get $loaded predictions]] \
        [format %.3g [::amblo::predictions::figure $loaded tt 1.2 27 kvco_ghz_v]] \
        [string match "# amblo size vco -tables * -bench *" [lindex [split [slurp [file join $out vco.tcl]] \n] 0]]
} -result {0 21 2 1}

test size-command-order {the predictions follow the limits file's order, whatever order the runs finish in} -body {
    set loaded [::amblo::predictions::load [file join $scratch pulses vco_predictions.tcl]]
    set expected {}
    foreach point [::amblo::corners::points $limits] {
        if {[dict get $point key] ni $expected} {
            lappend expected [dict get $point key]
        }
    }
    expr {[dict keys [dict get $loaded predictions]] eq $expected}
} -result 1

test size-command-never {a bench in which the VCO never runs fails every point and writes nothing} -body {
    set out [file join $scratch never]
    lassign [amblo [list size vco -tables $tables -bench [file join $cases vco_pulses_never.sp] -out $out -jobs 2]] status output errors
    list $status [string match "*failed at 21 of 21 points*" $errors] [file exists [file join $out vco.tcl]]
} -result {1 1 0}

puts "size.test: the PFD and the divider"

test size-pfd-driver-hand {the UP driver's NMOS moves 24 um of PMOS gate in 25 ps at ss, 1.08 V, 125 C} -body {
    set point [dict create process ss temp 125 vdd 1.08]
    set nmos [::amblo::loop::table $tables sg13_lv_nmos ss 125]
    set pmos [::amblo::loop::table $tables sg13_lv_pmos ss 125]
    set charge [expr {24.0 * [::amblo::gmid::lookup $pmos cgg_w 0.13 1.08 1.08] * 1.08}]
    set n [expr {$charge / ([::amblo::gmid::lookup $nmos id_w 0.13 1.08 1.08] * 25e-12)}]
    set hand [list [format %g [expr {2.0 * ceil($n * 2.0) / 2.0}]] [format %g [expr {ceil($n * 2.0) / 2.0}]]]
    expr {[::amblo::logic::driver $tables $point 24.0 {sg13_lv_nmos sg13_lv_pmos}] eq $hand}
} -result 1

test size-pfd-halves-alike {both halves get the same drivers and DN's load is made up} -body {
    set sizes [::amblo::logic::pfd_sizes 0.35 {14 7} 20]
    list [dict get $sizes mp_u_true w] [dict get $sizes mp_d_true w] [dict get $sizes mp_d_loadt w] \
        [dict get $sizes mn_delay1 l] [dict get $sizes mp_u_pass w] [dict get $sizes mn_u_keept w]
} -result {14 14 20 0.35 2.5 4.25}

test size-pfd-every-device {every device of the PFD's topology gets a size} -body {
    set sizes [::amblo::logic::pfd_sizes 0.13 {4 2} 1]
    set missing {}
    foreach entry [::amblo::topology::cell pfd devices] {
        if {![dict exists $sizes [lindex $entry 0]]} {
            lappend missing [lindex $entry 0]
        }
    }
    set missing
} -result {}

test size-div-every-device {every device of the divider's topology gets a size, none under 1 um} -body {
    set narrow {}
    set sizes [::amblo::logic::div_sizes 1.0]
    foreach entry [::amblo::topology::cell div devices] {
        set name [lindex $entry 0]
        if {![dict exists $sizes $name] || [dict get $sizes $name w] < 1.0} {
            lappend narrow $name
        }
    }
    set narrow
} -result {}

test size-div-scale {the first stage scales and the second does not} -body {
    set sizes [::amblo::logic::div_sizes 2.0]
    list [dict get $sizes mn_1f1_ck w] [dict get $sizes mn_2f1_ck w] [dict get $sizes mn_1f1_rst w]
} -result {6 3 1}

test size-pfd-no-tables {amblo size pfd with missing tables fails and writes nothing} -body {
    set out [file join $scratch pfd-none]
    lassign [amblo [list size pfd -tables [file join $scratch notables] -out $out]] status output errors
    list $status [string match "*table*" $errors] [file exists [file join $out pfd.tcl]]
} -result {1 1 0}

test size-pfd-nokit {amblo size pfd with the device nokit fails and writes nothing} -body {
    set out [file join $scratch pfd-nokit]
    lassign [amblo [list size pfd -nmos nokit -tables $tables -out $out]] status output errors
    list $status [string match "*nokit*" $errors] [file exists [file join $out pfd.tcl]]
} -result {1 1 0}

test size-pfd-unreachable {a pulse that no delay length reaches fails and writes nothing} -body {
    set out [file join $scratch pfd-far]
    lassign [amblo [list size pfd -pulse_ps 100000 -tables $tables -out $out -jobs 2]] status output errors
    list $status [string match "amblo: no delay length gives a pulse of 100000 ps*" $errors] \
        [file exists [file join $out pfd.tcl]] [file exists [file join $out pfd_predictions.tcl]]
} -result {1 1 0 0}

test size-div-no-tables {amblo size div with missing tables fails and writes nothing} -body {
    set out [file join $scratch div-none]
    lassign [amblo [list size div -tables [file join $scratch notables] -out $out]] status output errors
    list $status [string match "*table*" $errors] [file exists [file join $out div.tcl]]
} -result {1 1 0}

test size-div-nokit {amblo size div with the device nokit fails and writes nothing} -body {
    set out [file join $scratch div-nokit]
    lassign [amblo [list size div -pmos nokit -tables $tables -out $out]] status output errors
    list $status [string match "*nokit*" $errors] [file exists [file join $out div.tcl]]
} -result {1 1 0}

test size-div-unreachable {a hundred times the VCO's top frequency fails and writes nothing} -body {
    set out [file join $scratch div-far]
    lassign [amblo [list size div -margin 100 -tables $tables -out $out -jobs 2]] status output errors
    list $status [string match "amblo: no first-stage scale up to 3.0 divides by 25 at 100 times*" $errors] \
        [file exists [file join $out div.tcl]]
} -result {1 1 0}

file delete -force $scratch
cleanupTests
