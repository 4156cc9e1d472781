# Sizes reader and kit facts

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require amblo

set cases [file join $root tests cases]
set design [file join $root design sizes.tcl]

# Load a case file
proc case {name} {
    return [::amblo::sizes::load [file join $::cases $name]]
}

# Return the error of a script, or its result
proc outcome {script} {
    catch {uplevel 1 $script} message
    return $message
}

puts "sizes.test: loading"

test sizes-load-design {design sizes load and hold cp} -body {
    set sizes [::amblo::sizes::load $design]
    dict exists $sizes cp mn_dn_src
} -result 1

test sizes-load-missing {a missing file is named} -body {
    outcome {::amblo::sizes::load [file join $cases sizes_absent.tcl]}
} -match glob -result "amblo: sizes file */tests/cases/sizes_absent.tcl not found"

test sizes-load-garbled {a garbled file is named} -body {
    outcome {case sizes_garbled.tcl}
} -match glob -result "amblo: sizes file */sizes_garbled.tcl does not load: *"

test sizes-load-unset {a file without sizes is refused} -body {
    outcome {case sizes_unset.tcl}
} -match glob -result "amblo: sizes file */sizes_unset.tcl does not set the variable sizes"

test sizes-load-odd {sizes that are no dict are refused} -body {
    outcome {case sizes_odd.tcl}
} -match glob -result "amblo: sizes file */sizes_odd.tcl: sizes is not a dict"

test sizes-load-unsafe {a sizes file cannot run programs} -body {
    outcome {case sizes_unsafe.tcl}
} -match glob -result "amblo: sizes file */sizes_unsafe.tcl does not load: invalid command name \"exec\""

puts "sizes.test: entries"

test sizes-entry-missing {a missing entry names cell and device} -body {
    set sizes [::amblo::sizes::load $design]
    dict unset sizes cp mn_dn_src
    outcome {::amblo::sizes::device $sizes cp mn_dn_src sg13_lv_nmos design/sizes.tcl}
} -result "design/sizes.tcl has no entry for cp mn_dn_src"

test sizes-entry-missing-origin {the message names the file that was loaded} -body {
    set sizes [case sizes_limits.tcl]
    outcome {::amblo::sizes::device $sizes cp mn_dn_src sg13_lv_nmos}
} -match glob -result "*/tests/cases/sizes_limits.tcl has no entry for cp mn_dn_src"

test sizes-cell-missing {a cell check stops at a missing entry} -body {
    set sizes [::amblo::sizes::load $design]
    dict unset sizes cp mn_dn_src_rep
    outcome {::amblo::sizes::cell $sizes cp design/sizes.tcl}
} -result "design/sizes.tcl has no entry for cp mn_dn_src_rep"

test sizes-cell-all {a cell check returns every topology device in order} -body {
    set sizes [::amblo::sizes::load $design]
    set checked [::amblo::sizes::cell $sizes cp]
    set names {}
    foreach device $checked {
        lappend names [lindex $device 0]
    }
    set expected {}
    foreach device [::amblo::topology::cell cp devices] {
        lappend expected [lindex $device 0]
    }
    expr {$names eq $expected && [llength $names] > 0}
} -result 1

puts "sizes.test: kit minimums"

# Each row: device, kind, expected result
set limits {
    mn_least    sg13_lv_nmos {w 0.15 l 0.13 ng 1}
    mp_least    sg13_lv_pmos {w 0.15 l 0.13 ng 1}
    c_least     cap_cmim     {w 2 l 2 m 1}
    c_units     cap_cmim     {w 2 l 2 m 8}
    c_nounits   cap_cmim     {*: edge c_nounits m = 0 is below the kit minimum 1}
    c_halfunit  cap_cmim     {*: edge c_halfunit m = '1.5' is not an integer (kit minimum 1)}
    r_least     rppd         {w 0.5 l 0.5 b 0}
    mn_narrow   sg13_lv_nmos {*: edge mn_narrow w = 0.149 is below the kit minimum 0.15}
    mn_short    sg13_lv_nmos {*: edge mn_short l = 0.129 is below the kit minimum 0.13}
    mn_nofinger sg13_lv_nmos {*: edge mn_nofinger ng = 0 is below the kit minimum 1}
    mp_narrow   sg13_lv_pmos {*: edge mp_narrow w = 0.149 is below the kit minimum 0.15}
    c_narrow    cap_cmim     {*: edge c_narrow w = 1.99 is below the kit minimum 2.0}
    c_short     cap_cmim     {*: edge c_short l = 1.99 is below the kit minimum 2.0}
    r_narrow    rppd         {*: edge r_narrow w = 0.49 is below the kit minimum 0.5}
    r_short     rppd         {*: edge r_short l = 0.49 is below the kit minimum 0.5}
    mn_word     sg13_lv_nmos {*: edge mn_word w = 'wide' is not a number (kit minimum 0.15)}
    mn_nan      sg13_lv_nmos {*: edge mn_nan w = 'NaN' is not a number (kit minimum 0.15)}
    mn_inf      sg13_lv_nmos {*: edge mn_inf l = 'Inf' is not a number (kit minimum 0.13)}
    mn_half     sg13_lv_nmos {*: edge mn_half ng = '1.5' is not an integer (kit minimum 1)}
    r_bends     rppd         {*: edge r_bends b = '-1' is not an integer (kit minimum 0)}
    mn_nong     sg13_lv_nmos {*: edge mn_nong has no ng (kit minimum 1)}
    mn_nf       sg13_lv_nmos {*: edge mn_nf (sg13_lv_nmos) has unknown key nf, expected w, l, ng}
    mn_m        sg13_lv_nmos {*: edge mn_m (sg13_lv_nmos) has unknown key m, expected w, l, ng}
}
foreach {name kind expected} $limits {
    test sizes-limit-$name "$name as $kind" -body {
        set sizes [case sizes_limits.tcl]
        outcome [list ::amblo::sizes::device $sizes edge $name $kind]
    } -match glob -result $expected
}

puts "sizes.test: kit kinds"

test sizes-kit-nokit {an unknown device kind is named} -body {
    outcome {::amblo::kit::device nokit}
} -match glob -result "amblo: unknown device 'nokit', the kit has *"

test sizes-entry-nokit {a sizes entry of an unknown kind is refused} -body {
    set sizes [case sizes_limits.tcl]
    outcome {::amblo::sizes::device $sizes edge mn_least nokit}
} -match glob -result "amblo: unknown device 'nokit'*"

test sizes-kit-terminals {terminal counts follow the symbols} -body {
    set counts {}
    foreach kind {sg13_lv_nmos sg13_lv_pmos cap_cmim rppd} {
        lappend counts [dict get [::amblo::kit::device $kind] terminals]
    }
    set counts
} -result {4 4 2 3}

test sizes-kit-symbols {every kit symbol exists in the kit} -body {
    set missing {}
    foreach kind [::amblo::kit::kinds] {
        set symbol [dict get [::amblo::kit::device $kind] symbol]
        if {![file isfile [file join [::amblo::kit::root] libs.tech xschem $symbol]]} {
            lappend missing $symbol
        }
    }
    set missing
} -result {}

cleanupTests
