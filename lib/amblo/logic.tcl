# PFD and divider sizing

namespace eval ::amblo::logic {
    # Widths of the divider's flip-flops by role, in um at L = 0.13 um
    # The input stage is as wide as the output stage's PMOS so that x rises
    # within the clock's low half, and the precharged stage's NMOS is wide so
    # that y falls before the output stage has pulled a held-high output far
    # down. An output that dips on every clock edge would clock the second
    # stage twice.
    variable flop_roles {
        input_p   2.0
        input_n   1.0
        pre_p     1.5
        eval_n    3.0
        out_p     3.0
        out_n     1.5
        reset     1.0
    }

    # Clock path of the first stage, each {p n}
    # The NAND's input, 4 um and 5 um, matches the inverter of P 6 um and
    # N 3 um that loads each VCO output in the vco bench. The last inverter
    # grows with the first stage's scale.
    variable clock_gate {4 5}
    variable clock_middle {{6 3} {12 6}}
    variable clock_buffer {10 6}

    # The second stage's flip-flops and clock buffer
    # Its clock, fb and every node carry 10 to 30 fF of wiring, and a slow
    # clock edge leaves both of a stage's clocked devices on, so the second
    # stage keeps the first's widths at unit scale and a strong buffer.
    variable second_scale 1.0
    variable second_buffer {6 3}
    variable small {2 1}
}

# Return a MOS entry
proc ::amblo::logic::mos {w {l 0.13}} {
    return [dict create w [format %g $w] l [format %g $l] ng 1]
}

# Return each flop device's role from its name
proc ::amblo::logic::flop_role {name} {
    set suffix [lindex [split $name _] end]
    set type [string range $name 0 1]
    switch -glob -- "$type $suffix" {
        "mp d" - "mp ck" - "mp a" - "mp b" - "mp cka" - "mp ckb" { return input_p }
        "mn d" - "mn a" - "mn b" { return input_n }
        "mp pre" { return pre_p }
        "mn x" - "mn xa" - "mn xb" - "mn ck" { return eval_n }
        "mp en" - "mp y" { return out_p }
        "mn out" - "mn y" - "mn en" { return out_n }
        "mn rst" - "mp rst" { return reset }
    }
    error "amblo: no role for divider device $name"
}

# Size the divider from a scale of the first stage's flip-flops
proc ::amblo::logic::div_sizes {scale} {
    variable flop_roles
    variable second_scale
    variable second_buffer
    variable clock_gate
    variable clock_middle
    variable clock_buffer
    variable small
    set sizes [dict create]
    foreach entry [::amblo::topology::cell div devices] {
        set name [lindex $entry 0]
        if {[regexp {^m[pn]_([12])f[123]_} $name -> stage]} {
            set role [flop_role $name]
            set factor [expr {$stage == 1 ? $scale : $second_scale}]
            set w [expr {$role eq "reset" ? 1.0 : [dict get $flop_roles $role] * $factor}]
            dict set sizes $name [mos [expr {max(1.0, round($w * 4) / 4.0)}]]
            continue
        }
        lassign $small p n
        switch -glob -- $name {
            mp_gate_* { dict set sizes $name [mos [lindex $clock_gate 0]] }
            mn_gate_* { dict set sizes $name [mos [lindex $clock_gate 1]] }
            mp_clock0 - mp_dummy0 { dict set sizes $name [mos [lindex $clock_middle 0 0]] }
            mn_clock0 - mn_dummy0 { dict set sizes $name [mos [lindex $clock_middle 0 1]] }
            mp_clocka { dict set sizes $name [mos [lindex $clock_middle 1 0]] }
            mn_clocka { dict set sizes $name [mos [lindex $clock_middle 1 1]] }
            mp_clock1 { dict set sizes $name [mos [expr {[lindex $clock_buffer 0] * $scale}]] }
            mn_clock1 { dict set sizes $name [mos [expr {[lindex $clock_buffer 1] * $scale}]] }
            mp_clock2b { dict set sizes $name [mos [expr {[lindex $second_buffer 0] / 2.0}]] }
            mn_clock2b { dict set sizes $name [mos [expr {[lindex $second_buffer 1] / 2.0}]] }
            mp_clock2 - mp_fb { dict set sizes $name [mos [lindex $second_buffer 0]] }
            mn_clock2 - mn_fb { dict set sizes $name [mos [lindex $second_buffer 1]] }
            mp_* { dict set sizes $name [mos $p] }
            mn_* { dict set sizes $name [mos $n] }
        }
    }
    return [lsort -stride 2 -index 0 $sizes]
}

# Return a third of a width, rounded up to 0.5 um and at least 1 um
proc ::amblo::logic::third {width} {
    return [format %g [expr {max(1.0, ceil($width / 3.0 * 2.0) / 2.0)}]]
}

# Return the pass gate's width for a driver's width
# The pass gate is half the first inverter's width, at least 0.5 um. The pump
# steers each source between out and dump, so the complement's timing
# against its output sets how much charge each switch pair moves. On the
# extracted PFD and pump at 20 points, with keepers at a fifth of the driver,
# a pass gate at 110 % of the first inverter left an offset of 144 ps, at
# 75 % 92 ps, at 60 % 42 ps and at half width 27 ps.
proc ::amblo::logic::pass {width} {
    return [format %g [expr {max(0.5, round([third $width] * 0.5 * 4.0) / 4.0)}]]
}

# Return a keeper's width for a driver's width
# Keepers at 60 % of the driver pull a late output to the other's crossing
# at the corners where the pass gate and the inverter part. On the extracted
# PFD and pump at 20 points, keepers at 40 % left the complement 25.4 ps
# from its output at ss_hot, 1.08 V, -40 C, and keepers at 80 % and 100 %
# moved the pump's offset at 125 C to 33 and 42 ps, against 25 ps at 60 %.
# Across the drivers' inputs, keepers of half or a quarter of the first
# inverter latched the pair in probe runs.
proc ::amblo::logic::keeper {width} {
    return [format %g [expr {max(1.0, round($width * 0.6 * 4.0) / 4.0)}]]
}

# Size the PFD from the delay inverters' length and the output drivers' widths
# Both halves take the same driver, a {p n} pair.
proc ::amblo::logic::pfd_sizes {delay_length driver {balance 1}} {
    variable small
    lassign $small p n
    set sizes [dict create]
    foreach entry [::amblo::topology::cell pfd devices] {
        set name [lindex $entry 0]
        switch -glob -- $name {
            mp_delay* { dict set sizes $name [mos $p $delay_length] }
            mn_delay* { dict set sizes $name [mos $n $delay_length] }
            mp_?_comp - mp_?_true { dict set sizes $name [mos [lindex $driver 0]] }
            mn_?_comp - mn_?_true { dict set sizes $name [mos [lindex $driver 1]] }
            mp_?_inv1 { dict set sizes $name [mos [third [lindex $driver 0]]] }
            mn_?_inv1 { dict set sizes $name [mos [third [lindex $driver 1]]] }
            mp_?_pass { dict set sizes $name [mos [pass [lindex $driver 0]]] }
            mn_?_pass { dict set sizes $name [mos [pass [lindex $driver 1]]] }
            mp_?_keep* { dict set sizes $name [mos [keeper [lindex $driver 0]]] }
            mn_?_keep* { dict set sizes $name [mos [keeper [lindex $driver 1]]] }
            mp_d_load* { dict set sizes $name [mos $balance] }
            mp_?_clk - mp_?_rst - mp_?_b - mp_nor_* - mp_hold_* { dict set sizes $name [mos 2] }
            mn_?_clk - mn_?_a { dict set sizes $name [mos 2] }
            mp_rst { dict set sizes $name [mos 4] }
            mn_rst { dict set sizes $name [mos 2] }
            mp_* { dict set sizes $name [mos $p] }
            mn_* { dict set sizes $name [mos $n] }
        }
    }
    return [lsort -stride 2 -index 0 $sizes]
}

# Write a cell's sizes file
proc ::amblo::logic::sizes_file {cell sizes design note} {
    set lines [list "# $note" \
        "# Sizes of the $cell, written by amblo size $cell. Rebuild them with the command above instead of editing them." \
        "" "set $cell \[dict create\]"]
    dict for {key value} $design {
        lappend lines "dict set $cell $key {$value}"
    }
    lappend lines "" "set sizes \[dict create\]"
    foreach {name parameters} $sizes {
        lappend lines "dict set sizes $cell $name {$parameters}"
    }
    return "[join $lines \n]\n"
}

namespace eval ::amblo::logic {
    # PFD design constants
    # Each output driver swings its pump gate in about the edge time at the
    # slowest point.
    variable pfd_rules {
        edge_ps 25
        delay_lengths {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1.0}
    }
}

# Return the gate width that a cp device presents, in um
proc ::amblo::logic::pump_gate {pump name} {
    if {![dict exists $pump cp $name]} {
        error "amblo: the pump's sizes have no entry for $name"
    }
    set entry [dict get $pump cp $name]
    foreach key {w ng} {
        if {![dict exists $entry $key]} {
            error "amblo: the pump's $name has no $key"
        }
    }
    return [expr {[dict get $entry w] * [dict get $entry ng]}]
}

# Size an output driver for a gate load at a point
# The NMOS carries the load's charge in the edge time; the PMOS is twice it.
proc ::amblo::logic::driver {tables point width devices} {
    variable pfd_rules
    lassign $devices n_device p_device
    set nmos [::amblo::loop::table $tables $n_device [dict get $point process] [dict get $point temp]]
    set vdd [dict get $point vdd]
    set load_table [::amblo::loop::table $tables $p_device [dict get $point process] [dict get $point temp]]
    set cgg [::amblo::gmid::lookup $load_table cgg_w 0.13 $vdd $vdd]
    set charge [expr {$width * $cgg * $vdd}]
    set current [::amblo::gmid::lookup $nmos id_w 0.13 $vdd $vdd]
    set n [expr {$charge / ($current * [dict get $pfd_rules edge_ps] * 1e-12)}]
    set n [expr {max(1.0, ceil($n * 2.0) / 2.0)}]
    return [list [format %g [expr {2.0 * $n}]] [format %g $n]]
}

# Open every table that the points need, so that a missing one fails first
proc ::amblo::logic::check_tables {limits tables devices} {
    foreach device $devices {
        ::amblo::gmid::device $device
        foreach entry [::amblo::corners::table_corners $limits] {
            lassign $entry process temp
            ::amblo::loop::table $tables $device $process $temp
        }
    }
}

# Return the points with the least and the greatest speed index
proc ::amblo::logic::extremes {points} {
    set speeds {}
    dict for {key point} $points {
        lappend speeds $key [dict get $point speed]
    }
    return [list [::amblo::size::pick $speeds least] [::amblo::size::pick $speeds greatest]]
}

# Run a bench on a cell's sized subcircuit at some points
# Each job is {name key sizes ?body?}, the body standing in for the bench's
# own; the measure command gets the run folder and the point's vdd and
# returns figures. Return a dict of name to figures, and fail naming every
# run that failed.
proc ::amblo::logic::run_bench {cell bench jobs limits folder workers measure say} {
    if {[auto_execok ngspice] eq ""} {
        error "amblo: ngspice not found on PATH"
    }
    set runs {}
    foreach job $jobs {
        lassign $job name key sizes body
        if {$body eq ""} {
            set body [::amblo::size::bench_body $bench]
        }
        set point ""
        foreach candidate [::amblo::corners::points $limits] {
            if {[dict get $candidate key] eq $key} {
                set point $candidate
                break
            }
        }
        if {$point eq ""} {
            error "amblo: no point $key in the limits"
        }
        set label [string map {" " _ - m . p} $name]
        set text "[::amblo::size::subcircuit $cell [dict create $cell $sizes]]\n$body"
        lappend runs [::amblo::size::run_job $folder $cell $label $name $limits $point $text]
    }
    variable results [dict create]
    variable failures {}
    ::amblo::gmid::run_all $runs $workers [list ::amblo::logic::collect $cell $measure $say]
    if {[llength $failures] > 0} {
        error "amblo: the $cell bench failed in [llength $failures] of [llength $runs] runs\n[join $failures \n]"
    }
    return $results
}

# Measure one finished run
proc ::amblo::logic::collect {cell measure say job count total} {
    variable results
    variable failures
    set name [dict get $job name]
    if {[dict get $job status]} {
        lappend failures "$name: ngspice failed, see [dict get $job log]"
        {*}$say "amblo size $cell: $name failed, $count of $total"
        return
    }
    if {[catch {{*}$measure [dict get $job run] [dict get $job vdd]} figures]} {
        lappend failures "$name: $figures"
        {*}$say "amblo size $cell: $name failed, $count of $total"
        return
    }
    dict set results $name $figures
    file delete -force [dict get $job run]
    set shown {}
    dict for {figure value} $figures {
        lappend shown [format "%s %.3g" $figure $value]
    }
    {*}$say [format "amblo size %s: %s done, %d of %d (%.1f s): %s" $cell $name $count $total [dict get $job seconds] [join $shown {, }]]
}

# Measure a PFD run folder
proc ::amblo::logic::measure_pfd {run vdd} {
    set columns [::amblo::waves::read [file join $run pfd_waves.txt] $::amblo::pfdbench::vectors "pfd bench"]
    return [::amblo::pfdbench::measure $columns $vdd]
}

# Size the PFD and predict it at every point
# Take the shortest delay length whose pulse at the fastest point reaches
# the pulse that the pump needs, then run the bench at every point.
proc ::amblo::logic::pfd {limits tables pump bench folder workers target devices {say puts}} {
    variable pfd_rules
    check_tables $limits $tables $devices
    set points [::amblo::loop::points $limits $tables]
    lassign [extremes $points] slowest fastest
    set slow [dict get $points $slowest]

    # Drive each pump gate at the slowest point, both halves alike
    # The DN half carries a PMOS gate on each output that makes its load up
    # to the UP half's.
    set up_load [expr {max([pump_gate $pump mp_up_sw], [pump_gate $pump mp_up_dump])}]
    set dn_load [expr {max([pump_gate $pump mn_dn_sw], [pump_gate $pump mn_dn_dump])}]
    set balance [expr {max(1.0, $up_load - $dn_load)}]
    set drive [driver $tables $slow $up_load $devices]
    {*}$say "amblo size pfd: slowest point $slowest, fastest $fastest"
    {*}$say "amblo size pfd: drivers P/N $drive um, DN load made up with [format %g $balance] um of PMOS gate"

    # Try the delay lengths at the fastest point, shortest first, as many
    # at once as there are workers, and stop at the first batch that reaches
    # the pulse
    set chosen ""
    set lengths [dict get $pfd_rules delay_lengths]
    for {set first 0} {$first < [llength $lengths] && $chosen eq ""} {incr first $workers} {
        set batch [lrange $lengths $first [expr {$first + $workers - 1}]]
        set jobs {}
        foreach length $batch {
            lappend jobs [list "$fastest L=$length" $fastest [pfd_sizes $length $drive $balance]]
        }
        set tried [run_bench pfd $bench $jobs $limits $folder $workers ::amblo::logic::measure_pfd $say]
        foreach length $batch {
            set pulse [dict get $tried "$fastest L=$length" pulse_ps]
            if {$pulse >= $target} {
                set chosen $length
                break
            }
        }
    }
    if {$chosen eq ""} {
        error [format "amblo: no delay length gives a pulse of %g ps at %s; the longest gives %.1f ps" \
            $target $fastest $pulse]
    }
    {*}$say "amblo size pfd: delay length $chosen um"
    set sizes [pfd_sizes $chosen $drive $balance]

    # Predict every point
    set jobs {}
    dict for {key point} $points {
        lappend jobs [list $key $key $sizes]
    }
    set predicted [run_bench pfd $bench $jobs $limits $folder $workers ::amblo::logic::measure_pfd $say]
    set ordered [dict create]
    dict for {key point} $points {
        dict set ordered $key [dict get $predicted $key]
    }
    set design [dict create slowest $slowest fastest $fastest pulse_target_ps [format %g $target] \
        delay_length $chosen driver $drive balance [format %g $balance]]
    return [dict create sizes $sizes design $design predicted $ordered]
}

namespace eval ::amblo::logic {
    # Divider sizing
    # The first stage must divide the VCO's output at vctrl = vdd, at each
    # point's own speed. Each scale of its flip-flops is tried on the sized
    # schematic at the points where that is hardest, and the least that
    # divides correctly wins.
    # The extracted first stage at unit scale divided by 35 at 2.5 GHz at
    # ss, 1.08 V, 125 C in probe runs, where twice the scale divided by 25,
    # so the scales start at 2.
    variable div_rules {
        scales {2.0 2.5 3.0}
        periods 9
    }
}

# Return a deck body that drives the divider at one frequency
# Both inputs swing rail to rail in antiphase from 1.5 ns, en rises at 1 ns,
# and the run lasts the given number of fb periods.
proc ::amblo::logic::div_check_body {frequency periods} {
    set period [expr {1.0 / $frequency}]
    set width [expr {$period / 2.0 - 15e-12}]
    set stop [expr {1.5e-9 + $periods * 25 * $period}]
    return [join [list \
        "vdd vdd 0 {vdd}" \
        "ven en 0 pwl(0 0 1n 0 1.02n {vdd})" \
        [format "vinp in_p 0 pulse(0 {vdd} 1.5n 15p 15p %.6g %.6g)" $width $period] \
        [format "vinn in_n 0 pulse({vdd} 0 1.5n 15p 15p %.6g %.6g)" $width $period] \
        "x1 vdd 0 in_p in_n en fb div" \
        ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" "option numdgt=8" \
        [format "tran 10p %.6g 0 10p" $stop] \
        "wrdata div_waves.txt v(in_p) v(fb)" ".endc" ".end"] \n]
}

# Measure a divider check run folder
proc ::amblo::logic::measure_div {run vdd} {
    set columns [::amblo::waves::read [file join $run div_waves.txt] {v(in_p) v(fb)} "divider check"]
    set counts [::amblo::divbench::counts [dict get $columns time] [dict get $columns v(in_p)] \
        [dict get $columns v(fb)] [expr {$vdd / 2.0}] 1.5e-9]
    return [dict create ratio_ok [::amblo::divbench::ratio_ok $counts] periods [llength $counts]]
}

# Size the divider for the VCO's top frequency at every point
# Check at the point where the VCO's top frequency is highest against the
# devices' speed, and at the point where it is highest outright.
proc ::amblo::logic::div {limits tables vco_predictions folder workers margin devices {say puts}} {
    variable div_rules
    check_tables $limits $tables $devices
    set points [::amblo::loop::points $limits $tables]
    set loaded [::amblo::predictions::load $vco_predictions]
    set ratios {}
    set tops {}
    dict for {key point} $points {
        set top [::amblo::predictions::figure $loaded [dict get $point corner] [dict get $point vdd] [dict get $point temp] f_top_ghz]
        lappend ratios $key [expr {$top / [dict get $point speed]}]
        lappend tops $key $top
    }
    set hardest [::amblo::size::pick $ratios greatest]
    set highest [::amblo::size::pick $tops greatest]
    set checks [lsort -unique [list $hardest $highest]]
    foreach key $checks {
        {*}$say [format "amblo size div: checking %s at %g times the VCO's top, %.3f GHz" $key $margin [expr {$margin * [dict get $tops $key]}]]
    }

    # Try the scales from the least, one at a time, and stop at the first
    # that divides correctly at every check
    set chosen ""
    foreach scale [dict get $div_rules scales] {
        set jobs {}
        foreach key $checks {
            set body [div_check_body [expr {$margin * [dict get $tops $key] * 1e9}] [dict get $div_rules periods]]
            lappend jobs [list "$key x$scale" $key [div_sizes $scale] $body]
        }
        set tried [run_bench div "" $jobs $limits $folder $workers ::amblo::logic::measure_div $say]
        set good 1
        foreach key $checks {
            if {![dict get $tried "$key x$scale" ratio_ok]} {
                set good 0
            }
        }
        if {$good} {
            set chosen $scale
            break
        }
    }
    if {$chosen eq ""} {
        error [format "amblo: no first-stage scale up to %s divides by 25 at %g times the VCO's top frequency at %s" \
            [lindex [dict get $div_rules scales] end] $margin [join $checks " and "]]
    }
    {*}$say "amblo size div: first-stage scale $chosen"
    set design [dict create hardest $hardest highest $highest \
        f_top_ghz [format %.4g [dict get $tops $highest]] scale $chosen]
    return [dict create sizes [div_sizes $chosen] design $design]
}
