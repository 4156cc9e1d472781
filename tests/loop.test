# Loop design, predictions and filter sizes

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set amblo [file join $root bin amblo]
set tclsh [info nameofexecutable]
set pi [expr {acos(-1)}]
set boltzmann 1.380649e-23

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-loop-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

# Run bin/amblo in a folder, returning exit status, stdout and stderr
proc amblo {arguments {folder ""}} {
    if {$folder eq ""} {
        set folder $::root
    }
    set here [pwd]
    cd $folder
    set status [catch {exec $::tclsh [file join $folder bin amblo] {*}$arguments 2> [file join $::scratch stderr.txt]} output]
    cd $here
    set channel [open [file join $::scratch stderr.txt] r]
    set errors [string trim [read $channel]]
    close $channel
    if {$status} {
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return [list $status $output $errors]
}

# Say whether a value lies within a share of a second one
proc within {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

# Read a whole file
proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Make a loop from a design and its request
proc loop_of {fc kvco {icp 40e-6}} {
    set filter [::amblo::loop::design 100e6 25 $fc 60 $kvco $icp]
    dict create fref 100e6 divide 25 kvco $kvco icp $icp \
        r [dict get $filter r] c1 [dict get $filter c1] c2 [dict get $filter c2]
}

puts "loop.test: filter at the hand-worked points"

# Hand values from the plan: 4 MHz, 40 uA, 4 GHz/V gives 37.8, 2.71 and 35.1 pF
# and 4.23 kohm; 5 MHz and 6.3 GHz/V gives 38.1, 2.74 and 35.4 pF and 3.36 kohm.
test loop-hand-4mhz {4 MHz, 40 uA and 4 GHz/V} -body {
    set filter [::amblo::loop::design 100e6 25 4e6 60 4e9 40e-6]
    list [format %.1f [expr {[dict get $filter ctot] * 1e12}]] [format %.2f [expr {[dict get $filter c2] * 1e12}]] \
        [format %.1f [expr {[dict get $filter c1] * 1e12}]] [format %.2f [expr {[dict get $filter r] / 1e3}]]
} -result {37.8 2.71 35.1 4.23}

test loop-hand-5mhz {5 MHz, 40 uA and 6.3 GHz/V} -body {
    set filter [::amblo::loop::design 100e6 25 5e6 60 6.3e9 40e-6]
    list [format %.1f [expr {[dict get $filter ctot] * 1e12}]] [format %.2f [expr {[dict get $filter c2] * 1e12}]] \
        [format %.1f [expr {[dict get $filter c1] * 1e12}]] [format %.2f [expr {[dict get $filter r] / 1e3}]]
} -result {38.1 2.74 35.4 3.36}

# Second evaluation of the open-loop gain
# Written apart from amblo's: the gain in the form K (1 + j w T2) / ((j w)^2 (1 + j w T1)),
# with T2 = R C1 and T1 = R C1 C2 / (C1 + C2), and the crossover found by a
# fine scan with interpolation in place of a bisection.
proc second_gain {loop} {
    dict with loop {}
    set total [expr {$c1 + $c2}]
    set t2 [expr {$r * $c1}]
    set t1 [expr {$r * $c1 * $c2 / $total}]
    set k [expr {$kvco * $icp / ($divide * $total)}]
    set previous ""
    for {set index 0} {$index <= 5000} {incr index} {
        set f [expr {1e5 * pow(10.0, $index / 1000.0)}]
        set w [expr {2 * $::pi * $f}]
        set magnitude [expr {$k * sqrt(1 + ($w * $t2) ** 2) / ($w * $w * sqrt(1 + ($w * $t1) ** 2))}]
        if {$previous ne "" && $magnitude <= 1.0} {
            lassign $previous last_f last_m
            set share [expr {log($last_m) / (log($last_m) - log($magnitude))}]
            set crossing [expr {$last_f * pow($f / $last_f, $share)}]
            set wc [expr {2 * $::pi * $crossing}]
            set margin [expr {(atan($wc * $t2) - atan($wc * $t1)) * 180 / $::pi}]
            return [list $crossing $margin]
        }
        set previous [list $f $magnitude]
    }
    error "no crossing"
}

puts "loop.test: crossover and phase margin against a second evaluation"

test loop-second-design {the designed loop crosses at 5 MHz with 60 degrees} -body {
    set loop [loop_of 5e6 9.5e9]
    set frequency [::amblo::loop::crossover $loop]
    lassign [second_gain $loop] crossing margin
    list [within $frequency $crossing 1e-4] [within [::amblo::loop::margin $loop $frequency] $margin 1e-4] \
        [within $frequency 5e6 1e-6] [within $margin 60.0 1e-4]
} -result {ok ok ok ok}

test loop-second-moved {a loop with Kvco, Icp, R and C moved off the design agrees too} -body {
    set loop [loop_of 5e6 9.5e9]
    dict set loop kvco [expr {1.6 * 9.5e9}]
    dict set loop icp 44e-6
    dict set loop r [expr {0.9 * [dict get $loop r]}]
    dict set loop c1 [expr {1.1 * [dict get $loop c1]}]
    dict set loop c2 [expr {1.1 * [dict get $loop c2]}]
    set frequency [::amblo::loop::crossover $loop]
    lassign [second_gain $loop] crossing margin
    puts "loop.test:   crossover [format %.4g $frequency] Hz, second [format %.4g $crossing] Hz, margin [format %.3f [::amblo::loop::margin $loop $frequency]], second [format %.3f $margin]"
    list [within $frequency $crossing 1e-4] [within [::amblo::loop::margin $loop $frequency] $margin 1e-4] \
        [expr {$frequency > 6e6}]
} -result {ok ok 1}

test loop-second-prediction {a committed prediction agrees with the second evaluation at its point} -body {
    set loaded [::amblo::predictions::load [file join $root design predictions.tcl]]
    set point [::amblo::predictions::get $loaded ff_cold 1.32 -40]
    set loop [dict create fref 100e6 divide 25 kvco [dict get $point kvco_hz_v] icp [dict get $point icp_a] \
        r [dict get $point r_ohm] c1 [dict get $point c1_f] c2 [dict get $point c2_f]]
    lassign [second_gain $loop] crossing margin
    list [within [dict get $point crossover_hz] $crossing 1e-4] [within [dict get $point pm_deg] $margin 1e-4]
} -result {ok ok}

test loop-sampling {the PFD's sampling costs 14.4 degrees at 8 MHz} -body {
    format %.2f [::amblo::loop::sampling_lag [loop_of 5e6 9.5e9] 8e6]
} -result 14.40

puts "loop.test: lock time and its warning"

# Hand calculation at 5 MHz, 9.5 GHz/V and 40 uA with a 0.25 V start error:
# C1 + C2 = 57.48 pF slews in 0.25 x 57.48 pF / (0.56 x 40 uA) = 0.6415 us;
# wn = sqrt(9.5e9 x 40e-6 / (25 x 57.48 pF)) = 1.626e7 rad/s and
# zeta = wn R C1 / 2 = 1.626e7 x 118.8 ns / 2 = 0.966, so 5.3 / (zeta wn) = 0.3374 us.
test loop-lock-hand {lock at the design point is 0.979 us} -body {
    set lock [::amblo::loop::lock_time [loop_of 5e6 9.5e9] 0.25]
    list [within [dict get $lock slew] 0.6415e-6 0.001] [within [dict get $lock settle] 0.3374e-6 0.002] \
        [within [dict get $lock total] 0.979e-6 0.002]
} -result {ok ok ok}

test loop-warning-past {a lock just past 1.5 us is warned} -body {
    llength [::amblo::loop::lock_warnings {{tt 1.2 27} {lock_time_s 1.5001e-6}} 1.5e-6]
} -result 1

test loop-warning-inside {a lock just inside 1.5 us is not} -body {
    llength [::amblo::loop::lock_warnings {{tt 1.2 27} {lock_time_s 1.4999e-6}} 1.5e-6]
} -result 0

test loop-warning-worst {the warning names the worst point in either order} -body {
    set first [::amblo::loop::lock_warnings {a {lock_time_s 1.6e-6} b {lock_time_s 1.9e-6}} 1.5e-6]
    set second [::amblo::loop::lock_warnings {b {lock_time_s 1.9e-6} a {lock_time_s 1.6e-6}} 1.5e-6]
    list [string match "*at 2 of 2 points, worst 1.900 us at b" [lindex $first 0]] \
        [string match "*at 2 of 2 points, worst 1.900 us at b" [lindex $second 0]]
} -result {1 1}

puts "loop.test: the resistor's share of the jitter"

# Second evaluation of the resistor's jitter
# The same densities written from T1 and T2, integrated by the midpoint rule in log f.
proc second_resistor {loop temp} {
    dict with loop {}
    set total [expr {$c1 + $c2}]
    set t2 [expr {$r * $c1}]
    set t1 [expr {$r * $c1 * $c2 / $total}]
    set k [expr {$kvco * $icp / ($divide * $total)}]
    set density [expr {4 * $::boltzmann * ($temp + 273.15) * $r}]
    set sum 0.0
    set steps 4000
    set span [expr {log(1e8 / 1e4)}]
    for {set index 0} {$index < $steps} {incr index} {
        set f [expr {1e4 * exp(($index + 0.5) * $span / $steps)}]
        set w [expr {2 * $::pi * $f}]
        set scale [expr {-$k / ($w * $w * (1 + ($w * $t1) ** 2))}]
        set re [expr {1 + $scale * (1 + $w * $w * $t1 * $t2)}]
        set im [expr {$scale * $w * ($t2 - $t1)}]
        set divider [expr {1.0 / ((1 + $c2 / $c1) ** 2 + ($w * $r * $c2) ** 2)}]
        set phase [expr {$density * $divider * (2 * $::pi * $kvco / $w) ** 2 / ($re * $re + $im * $im)}]
        set sum [expr {$sum + $phase * $f * $span / $steps}]
    }
    return [expr {sqrt($sum) / (2 * $::pi * $divide * $fref)}]
}

test loop-resistor-second {the resistor's jitter agrees with a second integration} -body {
    set loop [loop_of 5e6 9.5e9]
    set value [dict get [::amblo::loop::jitter $loop 27] resistor]
    set second [second_resistor $loop 27]
    puts "loop.test:   resistor [format %.4g $value] s, second [format %.4g $second] s"
    within $value $second 0.01
} -result ok

test loop-resistor-crossover {the resistor's share does not move with the crossover} -body {
    set four [dict get [::amblo::loop::jitter [loop_of 4e6 4e9] 27] resistor]
    set two [dict get [::amblo::loop::jitter [loop_of 2e6 4e9] 27] resistor]
    within $four $two 0.01
} -result ok

test loop-resistor-temperature {the resistor's share goes with the root of the temperature} -body {
    set loop [loop_of 5e6 9.5e9]
    set hot [dict get [::amblo::loop::jitter $loop 125] resistor]
    set room [dict get [::amblo::loop::jitter $loop 27] resistor]
    within [expr {$hot / $room}] [expr {sqrt(398.15 / 300.15)}] 1e-6
} -result ok

# The plan's hand estimate was 1.1 ps at 4 MHz, 40 uA and 4 GHz/V. Its
# integral was rough, so the bound is 25 %, which still catches a factor of 2.
test loop-resistor-plan {the resistor gives about 1.1 ps at 4 MHz, 40 uA and 4 GHz/V} -body {
    set value [dict get [::amblo::loop::jitter [loop_of 4e6 4e9] 27] resistor]
    puts "loop.test:   resistor at 4 MHz [format %.3f [expr {$value * 1e12}]] ps"
    within $value 1.1e-12 0.25
} -result ok

puts "loop.test: the Kvco that the band needs"

# Hand values for speed indices of 1 and 2.33: the ratio f(0.9)/f(0.3) must be
# 3.08/1.98 x 2.33 = 3.624, so v0 = (3.624 x 0.3 - 0.9)/2.624 = 0.0714 V, the
# slowest point needs 3.08 GHz / 0.8286 V = 3.717 GHz/V, and the geometric
# mean of 3.717 and 8.661 GHz/V is 5.674 GHz/V.
test loop-needed-hand {two points of speed 1 and 2.33} -body {
    set needed [::amblo::loop::needed_kvco {a {speed 1.0} b {speed 2.33}}]
    list [within [dict get $needed offset] 0.07138 0.001] [within [dict get $needed slowest] 3.717e9 0.001] \
        [within [dict get $needed kvco] 5.674e9 0.001]
} -result {ok ok ok}

test loop-needed-order {the least and greatest speed are found in either order} -body {
    set one [::amblo::loop::needed_kvco {a {speed 1.0} b {speed 2.33} c {speed 1.5}}]
    set two [::amblo::loop::needed_kvco {c {speed 1.5} b {speed 2.33} a {speed 1.0}}]
    list [dict get $one slowest] [dict get $one fastest] [expr {[dict get $one slowest] == [dict get $two slowest]}] \
        [expr {[dict get $one fastest] == [dict get $two fastest]}]
} -match glob -result {* * 1 1}

puts "loop.test: filter sizes against ngspice"

# Simulate the drawn filter's devices at one corner and temperature
proc simulated {sizes res cap temp} {
    set kit [::amblo::kit::root]
    set r [dict get $sizes r1]
    set c [dict get $sizes c1]
    set deck [file join $::scratch devices_$res$cap.sp]
    set channel [open $deck w]
    puts $channel [join [list "* filter devices" \
        ".lib $kit/libs.tech/ngspice/models/cornerRES.lib res_$res" \
        ".lib $kit/libs.tech/ngspice/models/cornerCAP.lib cap_$cap" \
        ".temp $temp" \
        "vr a 0 dc 1m" \
        "xr a 0 0 rppd w=[dict get $r w]u l=[dict get $r l]u b=0 m=1" \
        "vc b 0 dc 0 ac 1" \
        "xc b 0 cap_cmim w=[dict get $c w]u l=[dict get $c l]u m=[dict get $c m]" \
        ".control" "pre_osdi $kit/libs.tech/ngspice/osdi/r3_cmc.osdi" "set numdgt=10" \
        "op" "let resistance = 1m / abs(i(vr))" "print resistance" \
        "ac lin 1 1e6 1e6" "let capacitance = abs(imag(i(vc))) / (2 * pi * 1e6)" "print capacitance" \
        ".endc" ".end"] \n]
    close $channel
    set values [dict create]
    foreach line [split [exec ngspice -b -n $deck 2>@1] \n] {
        if {[regexp {^(resistance|capacitance) = (\S+)} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }
    return $values
}

foreach {res cap temp} {typ typ 27 wcs bcs 125 bcs wcs -40} {
    test loop-devices-$res-$cap-$temp "R and C1 at $res, $cap, $temp C agree with ngspice" -body {
        set sizes [::amblo::loop::realise [::amblo::loop::design 100e6 25 5e6 60 9.5e9 40e-6]]
        set built [::amblo::loop::built $sizes $res $cap $temp]
        set values [simulated $sizes $res $cap $temp]
        puts "loop.test:   $res $cap $temp: R [format %.1f [dict get $built r]] against [format %.1f [dict get $values resistance]], C1 [format %.4g [dict get $built c1]] against [format %.4g [dict get $values capacitance]]"
        list [within [dict get $built r] [dict get $values resistance] 0.002] [within [dict get $built c1] [dict get $values capacitance] 0.002]
    } -result {ok ok}
}

test loop-realise-units {units stay under 70 um a side and add up to the value} -body {
    set filter [::amblo::loop::design 100e6 25 5e6 60 9.5e9 40e-6]
    set sizes [::amblo::loop::realise $filter]
    set built [::amblo::loop::built $sizes typ typ 27]
    list [dict get $sizes c1 m] [expr {[dict get $sizes c1 w] <= 70}] [within [dict get $built c1] [dict get $filter c1] 0.001] \
        [within [dict get $built c2] [dict get $filter c2] 0.001] [within [dict get $built r] [dict get $filter r] 0.001]
} -result {8 1 ok ok ok}

test loop-realise-small {a resistor too small for an rppd is refused} -body {
    outcome {::amblo::loop::realise {r 100.0 c1 1e-11 c2 1e-12}}
} -result "amblo: R of 100 ohm is too small for an rppd of 1.0 um"

puts "loop.test: requests"

foreach {name arguments message} {
    pm-zero {-pm 0} "amblo: -pm 0 is not between 0 and 90 degrees"
    pm-ninety {-pm 90} "amblo: -pm 90 is not between 0 and 90 degrees"
    bw-high {-bw 10.1e6} "amblo: -bw 10.1e6 is above fref/10 (10000000.0 Hz), where the continuous-time loop model no longer holds"
    n-negative {-N -25} "amblo: -N -25 is not a positive whole number"
    n-fraction {-N 25.5} "amblo: -N 25.5 is not a positive whole number"
    kvco-word {-kvco fast} "amblo: -kvco 'fast' is not a number"
    kvco-nan {-kvco NaN} "amblo: -kvco 'NaN' is not a number"
    icp-zero {-icp 0} "amblo: -icp 0 is not a positive current"
} {
    test loop-request-$name "a bad request ($arguments) is refused and writes nothing" -body {
        set out [file join $scratch bad_$name]
        set request [dict merge {-fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9} $arguments]
        lassign [amblo [list loop {*}$request -out $out]] status output errors
        list $status $errors [file exists $out]
    } -result [list 1 $message 0]
}

test loop-request-missing {a missing option is named} -body {
    lassign [amblo [list loop -fref 100e6 -N 25 -pm 60 -out [file join $scratch bad_missing]]] status output errors
    list $status $errors
} -result {1 {amblo: loop needs -bw}}

test loop-request-unknown {an unknown option is named} -body {
    lassign [amblo [list loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -zeta 0.7]] status output errors
    list $status [string match "amblo: unknown option -zeta, expected *" $errors]
} -result {1 1}

test loop-request-tables {a missing table stops the command and writes nothing} -body {
    set out [file join $scratch bad_tables]
    lassign [amblo [list loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -tables [file join $scratch none] -out $out]] status output errors
    list $status [string match "amblo: no gm/ID table for sg13_lv_nmos at tt, 27 C *" $errors] [file exists $out]
} -result {1 1 0}

puts "loop.test: predictions"

test loop-predictions-keys {the committed predictions hold the 21 distinct points} -body {
    dict size [dict get [::amblo::predictions::load [file join $root design predictions.tcl]] predictions]
} -result 21

test loop-predictions-missing {a point without a prediction fails to look up} -body {
    set loaded [::amblo::predictions::load [file join $root design predictions.tcl]]
    outcome {::amblo::predictions::get $loaded ss_hot 1.32 27}
} -match glob -result "amblo: */design/predictions.tcl has no prediction for ss_hot 1.32 27"

test loop-predictions-figure {a figure a point lacks fails to look up} -body {
    set loaded [::amblo::predictions::load [file join $root design predictions.tcl]]
    outcome {::amblo::predictions::figure $loaded tt 1.2 27 kvco_error_pct}
} -match glob -result "amblo: */design/predictions.tcl has no kvco_error_pct for tt 1.2 27"

test loop-predictions-temperature {two points that differ only in temperature predict differently} -body {
    set loaded [::amblo::predictions::load [file join $root design predictions.tcl]]
    set cold [::amblo::predictions::get $loaded tt 1.08 -40]
    set hot [::amblo::predictions::get $loaded tt 1.08 125]
    list [expr {[dict get $cold r_ohm] < [dict get $hot r_ohm]}] \
        [expr {[dict get $cold jitter_resistor_s] < [dict get $hot jitter_resistor_s]}] \
        [expr {[dict get $cold kvco_hz_v] != [dict get $hot kvco_hz_v]}]
} -result {1 1 1}

test loop-predictions-garbled {a garbled predictions file fails} -body {
    set path [file join $scratch garbled.tcl]
    set channel [open $path w]
    puts $channel "set predictions \{unbalanced"
    close $channel
    outcome {::amblo::predictions::load $path}
} -match glob -result "amblo: predictions file */garbled.tcl does not load: *"

test loop-predictions-absent {a missing predictions file fails} -body {
    outcome {::amblo::predictions::load [file join $scratch none.tcl]}
} -match glob -result "amblo: predictions file */none.tcl not found"

puts "loop.test: the command on tables of one length"

# Build small tables once
set tables [file join $scratch tables]
foreach device {sg13_lv_nmos sg13_lv_pmos} {
    set built [amblo [list gmid -dev $device -L 0.13 -out $tables]]
    puts "loop.test: [lindex [split [lindex $built 1] \n] end]"
}

# Copy what the command could read into a fresh tree
proc tree {name} {
    set base [file join $::scratch $name]
    file mkdir $base
    foreach part {bin lib design} {
        file copy -force [file join $::root $part] $base
    }
    file mkdir [file join $base signoff]
    file copy -force [file join $::root signoff pll.limits.toml] [file join $base signoff]
    return $base
}

test loop-command-runs {the command prints the filter and writes both files} -body {
    set base [tree runs]
    lassign [amblo [list loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -tables $tables -out out] $base] status output errors
    list $status [regexp {8 cap_cmim of 66.62 um by 66.62 um} $output] [file exists [file join $base out loop.tcl]] \
        [file exists [file join $base out predictions.tcl]] [string trim [lindex [split [slurp [file join $base out loop.tcl]] \n] 0]]
} -result [list 0 1 1 1 "# amblo loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -tables $tables"]

test loop-command-independent {sizes and VCO predictions do not change what the command writes} -body {
    set base [tree independent]
    set arguments [list loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -tables $tables -out design]
    lassign [amblo $arguments $base] status first
    set files [list [slurp [file join $base design loop.tcl]] [slurp [file join $base design predictions.tcl]]]

    # Change the sizes and give the design a VCO's predictions
    set channel [open [file join $base design sizes.tcl] a]
    puts $channel "dict set sizes cp mn_dn_src {w 3 l 9 ng 2}"
    close $channel
    set channel [open [file join $base design predictions.tcl] a]
    puts $channel "dict set predictions {tt 1.2 27} {kvco_hz_v 4e9}"
    close $channel
    set channel [open [file join $base design vco.tcl] w]
    puts $channel "set kvco 4e9"
    close $channel

    lassign [amblo $arguments $base] status_again second
    set again [list [slurp [file join $base design loop.tcl]] [slurp [file join $base design predictions.tcl]]]
    list $status $status_again [expr {$first eq $second}] [expr {$files eq $again}]
} -result {0 0 1 1}

test loop-command-estimate {without -kvco the command estimates it and says so} -body {
    set base [tree estimate]
    lassign [amblo [list loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -tables $tables -out out] $base] status output errors
    list $status [regexp {Kvco estimated from the gm/ID tables and the control range} $output] \
        [regexp {kvco_source estimated} [slurp [file join $base out loop.tcl]]]
} -result {0 1 1}

test loop-command-slow {the 2 MHz request works and warns of its lock time} -body {
    set base [tree slow]
    lassign [amblo [list loop -fref 100e6 -N 25 -bw 2e6 -pm 60 -kvco 9.5e9 -tables $tables -out out] $base] status output errors
    list $status [string match "amblo: warning: predicted lock time exceeds 1.5 us at * of 21 points, worst *" $errors]
} -result {0 1}

# The plan's probe of the ring found the fastest point 2.33 times the slowest
# at vctrl = 0.9 V. The speed index should spread about as much.
test loop-speed-spread {the ring speed index spreads about as far as the probe's ring} -body {
    set limits [::amblo::corners::load [file join $root signoff pll.limits.toml]]
    lassign [::amblo::loop::speed_range [::amblo::loop::points $limits $tables]] mean least greatest
    puts "loop.test:   speed index spreads [format %.3f [expr {$greatest / $least}]] times"
    within [expr {$greatest / $least}] 2.33 0.15
} -result ok

file delete -force $scratch
cleanupTests
