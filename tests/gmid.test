# gm/ID tables

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set amblo [file join $root bin amblo]
set tclsh [info nameofexecutable]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] amblo-gmid-[pid]]
file delete -force $scratch
file mkdir $scratch

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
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
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

# Load a table case
proc case {name} {
    return [::amblo::gmid::load [file join $::cases $name]]
}

# Say whether a value lies within a share of a second one
proc within {value expected share} {
    if {abs($value - $expected) <= $share * abs($expected)} {
        return ok
    }
    return "$value against $expected"
}

puts "gmid.test: lengths and devices"

test gmid-lengths-range {0.13:1.0 takes the eight standard lengths} -body {
    ::amblo::gmid::lengths 0.13:1.0
} -result {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1.0}

test gmid-lengths-flow {0.13:10 takes all fourteen} -body {
    llength [::amblo::gmid::lengths 0.13:10]
} -result 14

test gmid-lengths-single {a single length is a range of one} -body {
    ::amblo::gmid::lengths 2
} -result 2

test gmid-lengths-short {a length under the kit's 0.13 um is refused} -body {
    outcome {::amblo::gmid::lengths 0.12:1.0}
} -result "amblo: -L '0.12:1.0' leaves the kit's range of 0.13 um to 10.0 um"

test gmid-lengths-long {a length over the kit's 10 um is refused} -body {
    outcome {::amblo::gmid::lengths 5:10.5}
} -result "amblo: -L '5:10.5' leaves the kit's range of 0.13 um to 10.0 um"

test gmid-lengths-empty {a range without a standard length is refused} -body {
    outcome {::amblo::gmid::lengths 0.55:0.65}
} -match glob -result "amblo: -L '0.55:0.65' holds none of the standard lengths *"

test gmid-lengths-backwards {a range that runs backwards is refused} -body {
    outcome {::amblo::gmid::lengths 1:0.5}
} -result "amblo: -L '1:0.5' runs backwards"

test gmid-lengths-word {a range that is no number is refused} -body {
    outcome {::amblo::gmid::lengths short:long}
} -result "amblo: -L 'short:long' is not FROM:TO in um"

test gmid-device-unknown {an unknown device is refused} -body {
    outcome {::amblo::gmid::device nokit}
} -match glob -result "amblo: unknown device 'nokit', the kit has *"

test gmid-device-resistor {a device that is no MOS is refused} -body {
    outcome {::amblo::gmid::device rppd}
} -result "amblo: gmid takes a MOS device, rppd is not one"

test gmid-grid {133 VGS points and 23 VDS points} -body {
    list [llength [::amblo::gmid::vgs_values]] [lindex [::amblo::gmid::vgs_values] end] \
        [llength $::amblo::gmid::vds_values] [lindex $::amblo::gmid::vds_values 0] [lindex $::amblo::gmid::vds_values end]
} -result {133 1.32 23 0.025 1.32}

puts "gmid.test: lookups in a table of known values"

test gmid-lookup-grid {a lookup on a grid point returns the row} -body {
    ::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.13 0.6 0.3
} -result 14.56

test gmid-lookup-between {a lookup between grid points interpolates linearly} -body {
    # gm/ID = 20 - 10 VGS + VDS + 2 L at L 0.3, VGS 0.3, VDS 0.16
    within [::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.3 0.3 0.16] 17.76 1e-9
} -result ok

test gmid-lookup-low-vds {a lookup at VDS 0.019 V is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.13 0.6 0.019}
} -match glob -result "amblo: VDS 0.019 is outside the table */gmid_linear.txt (0.025 to 1.32), and amblo does not extrapolate"

test gmid-lookup-high-vds {a lookup at VDS 1.321 V is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.13 0.6 1.321}
} -match glob -result "amblo: VDS 1.321 is outside the table *"

test gmid-lookup-top-vds {a lookup at VDS 1.32 V is answered} -body {
    within [::amblo::gmid::lookup [case gmid_linear.txt] gds_id 0.13 0.6 1.32] 2.32 1e-9
} -result ok

test gmid-lookup-vgs {a lookup past the VGS range is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.13 1.33 0.3}
} -match glob -result "amblo: VGS 1.33 is outside the table *"

test gmid-lookup-length {a lookup past the table's lengths is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.7 0.6 0.3}
} -match glob -result "amblo: L 0.7 is outside the table *"

test gmid-lookup-column {an unknown column is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gmid 0.13 0.6 0.3}
} -match glob -result "amblo: no column 'gmid', expected id_w, gm_id, *"

test gmid-lookup-word {a lookup at a word is refused} -body {
    outcome {::amblo::gmid::lookup [case gmid_linear.txt] gm_id 0.13 high 0.3}
} -result "amblo: VGS 'high' is not a number"

puts "gmid.test: bad tables"

test gmid-load-empty {an empty table is refused} -body {
    outcome {case gmid_empty.txt}
} -match glob -result "amblo: gm/ID table */gmid_empty.txt is empty"

test gmid-load-garbled {a word in a table is refused} -body {
    outcome {case gmid_garbled.txt}
} -match glob -result "amblo: gm/ID table */gmid_garbled.txt line 7 is not 10 numbers: 0.13 0.60 0.3 abc *"

test gmid-load-missing-row {a table with a row missing is refused} -body {
    outcome {case gmid_missing_row.txt}
} -match glob -result "amblo: gm/ID table */gmid_missing_row.txt has 17 rows, its grid has 18"

test gmid-load-order {a table out of grid order is refused} -body {
    outcome {case gmid_out_of_order.txt}
} -match glob -result "amblo: gm/ID table */gmid_out_of_order.txt line 4 is out of grid order"

test gmid-load-command {a table that names no amblo command is refused} -body {
    outcome {case gmid_no_command.txt}
} -match glob -result "amblo: gm/ID table */gmid_no_command.txt line 1 does not name the amblo gmid command"

test gmid-load-missing {a missing table is named} -body {
    outcome {case gmid_absent.txt}
} -match glob -result "amblo: gm/ID table */gmid_absent.txt not found"

test gmid-open-missing-corner {a corner without a table is named} -body {
    outcome {::amblo::gmid::open_table $scratch sg13_lv_nmos ss -40}
} -match glob -result "amblo: no gm/ID table for sg13_lv_nmos at ss, -40 C (*/sg13_lv_nmos/ss_m40.txt), run make tables"

test gmid-rows-short {sweep data with lines missing is refused} -body {
    set data [file join $scratch short.txt]
    set channel [open $data w]
    puts $channel "0 0.025 0 1 2 3 4 5 6 7 8"
    close $channel
    outcome {::amblo::gmid::rows $data {0.13} sg13_lv_nmos}
} -match glob -result "*/short.txt has 1 lines, the grid has 3059"

test gmid-rows-none {missing sweep data is refused} -body {
    outcome {::amblo::gmid::rows [file join $scratch none.txt] {0.13} sg13_lv_nmos}
} -match glob -result "no sweep data in */none.txt"

puts "gmid.test: command errors"

test gmid-cli-no-device {the command needs -dev} -body {
    amblo {gmid -L 0.13:1.0}
} -result {1 {amblo: gmid needs -dev, such as -dev sg13_lv_nmos}}

test gmid-cli-nokit {an unknown device stops the command} -body {
    amblo [list gmid -dev nokit -out $scratch]
} -match glob -result {1 {amblo: unknown device 'nokit', *}}

test gmid-cli-length {a length outside the kit's range stops the command} -body {
    amblo [list gmid -dev sg13_lv_nmos -L 0.1:1.0 -out $scratch]
} -result {1 {amblo: -L '0.1:1.0' leaves the kit's range of 0.13 um to 10.0 um}}

test gmid-cli-corner {a corner that the limits file lacks stops the command} -body {
    amblo [list gmid -dev sg13_lv_nmos -corners tt_99 -out $scratch]
} -match glob -result {1 {amblo: no corner 'tt_99' among tt_m40, tt_27, *}}

test gmid-cli-jobs {a worker count of zero is refused} -body {
    amblo [list gmid -dev sg13_lv_nmos -jobs 0 -out $scratch]
} -result {1 {amblo: -jobs '0' is not a positive whole number}}

test gmid-cli-no-ngspice {the command stops when ngspice is missing} -body {
    set empty [file join $scratch empty_path]
    file mkdir $empty
    amblo [list gmid -dev sg13_lv_nmos -L 0.13 -corners tt_27 -out $scratch] $empty
} -result {1 {amblo: ngspice not found on PATH}}

test gmid-cli-limits {a missing limits file stops the command} -body {
    amblo [list gmid -dev sg13_lv_nmos -limits [file join $scratch none.toml] -out $scratch]
} -match glob -result {1 {amblo: limits file */none.toml not found}}

# Second simulation
# Written apart from amblo's deck: operating points with finite differences
# for gm and gds, AC gate currents at 1 MHz for Cgg and Cgd, and the
# threshold by linear extrapolation at the peak gm of a sweep at VDS = 50 mV.
proc second_run {device} {
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set kit [::amblo::kit::root]
    set lines [list "* second run for $device" \
        ".lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt" \
        ".temp 27" \
        "vd d 0 dc [expr {$sign * 0.6}] ac 0" \
        "vg g 0 dc [expr {$sign * 0.6}] ac 0" \
        "xm d g 0 0 $device w=1u l=0.13u ng=1" \
        ".control" \
        "pre_osdi $kit/libs.tech/ngspice/osdi/psp103.osdi" \
        "pre_osdi $kit/libs.tech/ngspice/osdi/psp103_nqs.osdi" \
        "set num_threads=1" \
        "set numdgt=12"]

    # Currents at the point and 1 mV either side
    foreach {name gate drain} {id0 0.6 0.6 gate_up 0.601 0.6 gate_down 0.599 0.6 drain_up 0.6 0.601 drain_down 0.6 0.599} {
        lappend lines "alter vg dc = [expr {$sign * $gate}]" "alter vd dc = [expr {$sign * $drain}]" \
            "op" "let $name = abs(i(vd))" "print $name"
    }

    # Gate currents for a gate and a drain signal
    lappend lines "alter vg dc = [expr {$sign * 0.6}]" "alter vd dc = [expr {$sign * 0.6}]" \
        "alter vg ac = 1" "ac lin 1 1e6 1e6" "let gate_from_gate = imag(i(vg))" "print gate_from_gate" \
        "alter vg ac = 0" "alter vd ac = 1" "ac lin 1 1e6 1e6" "let gate_from_drain = imag(i(vg))" "print gate_from_drain"

    # Sweep at 50 mV for the threshold
    lappend lines "alter vd dc = [expr {$sign * 0.05}]" \
        "dc vg 0 [expr {$sign * 1.2}] [expr {$sign * 0.005}]" \
        "wrdata [file join $::scratch sweep_$device.txt] abs(i(vd))" \
        .endc .end
    set deck [file join $::scratch second_$device.sp]
    set channel [open $deck w]
    puts $channel [join $lines \n]
    close $channel

    set output [exec ngspice -b -n $deck 2>@1]
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value]} {
            dict set values $name $value
        }
    }

    # Extrapolate the threshold from the steepest point of the sweep
    set gates {}
    set currents {}
    set channel [open [file join $::scratch sweep_$device.txt] r]
    while {[gets $channel line] >= 0} {
        if {[llength $line] == 2} {
            lappend gates [expr {abs([lindex $line 0])}]
            lappend currents [lindex $line 1]
        }
    }
    close $channel
    set steepest 0.0
    for {set index 1} {$index < [llength $gates] - 1} {incr index} {
        set slope [expr {([lindex $currents $index+1] - [lindex $currents $index-1]) / ([lindex $gates $index+1] - [lindex $gates $index-1])}]
        if {$slope > $steepest} {
            set steepest $slope
            set threshold [expr {[lindex $gates $index] - [lindex $currents $index] / $slope - 0.025}]
        }
    }

    dict with values {}
    set gm [expr {($gate_up - $gate_down) / 0.002}]
    set gds [expr {($drain_up - $drain_down) / 0.002}]
    set cgg [expr {abs($gate_from_gate) / (2 * $::pi * 1e6)}]
    set cgd [expr {abs($gate_from_drain) / (2 * $::pi * 1e6)}]
    return [dict create id_w [expr {$id0 / 1.0}] gm_id [expr {$gm / $id0}] gds_id [expr {$gds / $id0}] \
        cgg_w $cgg cgd_w $cgd ft [expr {$gm / (2 * $::pi * $cgg)}] vth $threshold]
}

puts "gmid.test: a table from ngspice against a second simulation"

set tables [file join $scratch tables]
set built [amblo [list gmid -dev sg13_lv_nmos -L 0.13 -corners tt_27 -out $tables -jobs 1]]
puts "gmid.test: [lindex [split [lindex $built 1] \n] end]"
set built_pmos [amblo [list gmid -dev sg13_lv_pmos -L 0.13 -corners tt_27 -out $tables -jobs 1]]
puts "gmid.test: [lindex [split [lindex $built_pmos 1] \n] end]"

test gmid-build {the command writes the table of one corner} -body {
    list [lindex $built 0] [lindex [split [lindex $built 1] \n] end] [file exists [file join $tables sg13_lv_nmos tt_27.txt]]
} -result [list 0 "amblo: wrote 1 table to [file join $tables sg13_lv_nmos]" 1]

test gmid-build-first-line {the table's first line names the command} -body {
    set channel [open [file join $tables sg13_lv_nmos tt_27.txt] r]
    gets $channel line
    close $channel
    set line
} -result "# amblo gmid -dev sg13_lv_nmos -L 0.13, process tt, 27 C, W = 1 um, ng = 1"

test gmid-build-grid {the table holds the whole grid} -body {
    set table [::amblo::gmid::open_table $tables sg13_lv_nmos tt 27]
    list [dict get $table lengths] [llength [dict get $table vgs]] [llength [dict get $table vds]] [llength [dict get $table data]]
} -result {0.13 133 23 3059}

test gmid-build-run-folder {a good run leaves no run folder behind} -body {
    file exists [file join $tables .run sg13_lv_nmos tt_27]
} -result 0

set second [second_run sg13_lv_nmos]
set second_pmos [second_run sg13_lv_pmos]
foreach {column share} {id_w 0.01 gm_id 0.01 gds_id 0.02 cgg_w 0.01 cgd_w 0.01 ft 0.01} {
    test gmid-second-$column "NMOS $column at 0.6 V, 0.6 V agrees with the second run" -body {
        set table [::amblo::gmid::open_table $tables sg13_lv_nmos tt 27]
        set value [::amblo::gmid::lookup $table $column 0.13 0.6 0.6]
        puts "gmid.test:   $column table [format %.5g $value], second run [format %.5g [dict get $second $column]]"
        within $value [dict get $second $column] $share
    } -result ok
}

# The model's threshold and the extrapolated one are different definitions.
# At 0.13 um they were 0.458 V and 0.546 V here, so 25 % is the bound, which
# still catches a factor of 2 or a sign.
test gmid-second-vth "NMOS Vth at 50 mV agrees with the extrapolated threshold within 25 %" -body {
    set table [::amblo::gmid::open_table $tables sg13_lv_nmos tt 27]
    set value [::amblo::gmid::lookup $table vth 0.13 0.6 0.05]
    puts "gmid.test:   vth table [format %.4f $value], extrapolated [format %.4f [dict get $second vth]]"
    within $value [dict get $second vth] 0.25
} -result ok

foreach {column share} {id_w 0.01 gm_id 0.01 cgg_w 0.01} {
    test gmid-second-pmos-$column "PMOS $column at 0.6 V, 0.6 V agrees with the second run" -body {
        set table [::amblo::gmid::open_table $tables sg13_lv_pmos tt 27]
        set value [::amblo::gmid::lookup $table $column 0.13 0.6 0.6]
        puts "gmid.test:   pmos $column table [format %.5g $value], second run [format %.5g [dict get $second_pmos $column]]"
        within $value [dict get $second_pmos $column] $share
    } -result ok
}

test gmid-second-pmos-vth "PMOS Vth is a positive magnitude near the extrapolated one" -body {
    set table [::amblo::gmid::open_table $tables sg13_lv_pmos tt 27]
    set value [::amblo::gmid::lookup $table vth 0.13 0.6 0.05]
    puts "gmid.test:   pmos vth table [format %.4f $value], extrapolated [format %.4f [dict get $second_pmos vth]]"
    within $value [dict get $second_pmos vth] 0.25
} -result ok

file delete -force $scratch
cleanupTests
