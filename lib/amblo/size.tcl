# Cell sizing

namespace eval ::amblo::size {
    # VCO design constants
    # The ring keeps the two-stage shape at L = 0.13 um, with 12 um PMOS and
    # 6 um NMOS drivers to make up for the extracted wiring, and latches at
    # 62.5 % of them. In extracted probes, latches at 46 % or less gave no
    # oscillation at ss, 1.08 V, -40 C, and at 54 % the ring stuck with both
    # nodes of each stage equal at ff, 1.32 V, 125 C with vctrl at vdd.
    # The currents and voltages below come from probe runs of the fed ring
    # outside the repository, and doc/vco.md lists them.
    variable vco_rules {
        finger 4.0
        feed_finger 24.0
        length 0.13
        mirror 16
        ring_current 1.5e-3
        feed_drive 0.65
        feed_drop 0.1
        control_high 0.9
        control_low 0.3
        converter_drain 0.15
        converter_drain_low 0.6
        low_current 0.4e-3
        keep_current 150e-6
        keep_ring 0.6
        switch_share 2
    }

    # Fixed parts of the cell, each {w l ng}
    variable vco_fixed {
        mp_en        {2 0.13 1}
        mn_en        {1 0.13 1}
        mn_preset    {1 8 1}
        mn_hold      {2 0.13 1}
        mp_hold      {2 0.13 1}
        mn_hold_dummy {2 0.13 1}
        mp_hold_dummy {2 0.13 1}
        mp_drv1p     {12 0.13 1}
        mn_drv1p     {6 0.13 1}
        mp_drv1n     {12 0.13 1}
        mn_drv1n     {6 0.13 1}
        mp_drv2p     {12 0.13 1}
        mn_drv2p     {6 0.13 1}
        mp_drv2n     {12 0.13 1}
        mn_drv2n     {6 0.13 1}
        mp_lat1p     {7.5 0.13 1}
        mn_lat1p     {3.75 0.13 1}
        mp_lat1n     {7.5 0.13 1}
        mn_lat1n     {3.75 0.13 1}
        mp_lat2p     {7.5 0.13 1}
        mn_lat2p     {3.75 0.13 1}
        mp_lat2n     {7.5 0.13 1}
        mn_lat2n     {3.75 0.13 1}
        mp_bufa_p    {6 0.13 1}
        mn_bufa_p    {3 0.13 1}
        mp_bufb_p    {10 0.13 1}
        mn_bufb_p    {5 0.13 1}
        mp_bufc_p    {10 0.13 1}
        mn_bufc_p    {5 0.13 1}
        mp_bufa_n    {6 0.13 1}
        mn_bufa_n    {3 0.13 1}
        mp_bufb_n    {10 0.13 1}
        mn_bufb_n    {5 0.13 1}
        mp_bufc_n    {10 0.13 1}
        mn_bufc_n    {5 0.13 1}
    }

    # Passive parts that no rule sizes
    # The coupling MIM of 9 um holds about 120 fF against the self-biased
    # inverter's 25 fF, and the 20 um bias resistor gives it about 10 kohm,
    # so the coupling passes everything above about 150 MHz.
    variable vco_passive {
        c_couple_p {w 9 l 9 m 1}
        c_couple_n {w 9 l 9 m 1}
        r_bias_p   {w 0.5 l 20 b 0}
        r_bias_n   {w 0.5 l 20 b 0}
    }

    # Return the key of the least or greatest value in a list of key and value pairs
    # The first of equal values wins.
    proc pick {pairs sense} {
        if {$sense ni {least greatest}} {
            error "amblo: pick takes least or greatest, not '$sense'"
        }
        if {[llength $pairs] == 0 || [llength $pairs] % 2} {
            error "amblo: pick needs key and value pairs"
        }
        set chosen ""
        foreach {key value} $pairs {
            if {$chosen eq "" || ($sense eq "least" && $value < $best) || ($sense eq "greatest" && $value > $best)} {
                set chosen $key
                set best $value
            }
        }
        return $chosen
    }

    # Find the inverse of a rising lookup in VGS
    proc gate_for {table length current_density vds what} {
        set grid [dict get $table vgs]
        set previous ""
        foreach vgs $grid {
            set value [::amblo::gmid::lookup $table id_w $length $vgs $vds]
            if {$value >= $current_density} {
                if {$previous eq ""} {
                    return $vgs
                }
                lassign $previous low low_value
                return [expr {$low + ($vgs - $low) * ($current_density - $low_value) / ($value - $low_value)}]
            }
            set previous [list $vgs $value]
        }
        error "amblo: $what needs more than [lindex $grid end] V of gate drive for [format %.3g $current_density] A/um"
    }

    # Length of a rppd for a resistance at typ, 27 C
    proc rppd_length {width resistance} {
        set kit $::amblo::loop::kit
        set ends [expr {2.0 * [dict get $kit end] / $width}]
        if {$resistance <= $ends + 50.0} {
            error "amblo: [format %.4g $resistance] ohm is too small for an rppd of $width um"
        }
        set length [expr {($resistance - $ends) * ($width + [dict get $kit dw]) / [dict get $kit rsh typ]}]
        return [format %.3f [expr {round($length / 0.005) * 0.005}]]
    }

    # Scale of the rppd's sheet resistance at a point's res corner
    proc res_scale {point} {
        set kit $::amblo::loop::kit
        return [expr {[dict get $kit rsh [dict get $point res]] / [dict get $kit rsh typ]}]
    }

    # Ring current at the bottom of the control range at one point
    # The converter's leakage settles with its own drop across the
    # degeneration, then the mirror scales it, and the keep-alive resistor
    # adds its current from vdd.
    proc low_current_at {tables point width degeneration keep mirror} {
        variable vco_rules
        dict with vco_rules {}
        set nmos [::amblo::loop::table $tables sg13_lv_nmos [dict get $point process] [dict get $point temp]]
        set scale [res_scale $point]
        set leak 0.0
        for {set step 0} {$step < 50} {incr step} {
            set vgs [expr {max(0.0, $control_low - $leak * $degeneration * $scale)}]
            set leak [expr {$width * [::amblo::gmid::lookup $nmos id_w $length $vgs $converter_drain_low]}]
        }
        set kept [expr {([dict get $point vdd] - $keep_ring) / ($keep * $scale)}]
        return [expr {$mirror * $leak + $kept}]
    }

    # Size the VCO from the tables
    proc vco {limits tables} {
        variable vco_rules
        variable vco_fixed
        variable vco_passive
        dict with vco_rules {}

        # Find the point where the feed is weakest at its gate drive
        set points [::amblo::loop::points $limits $tables]
        set feeds {}
        dict for {key point} $points {
            set pmos [::amblo::loop::table $tables sg13_lv_pmos [dict get $point process] [dict get $point temp]]
            lappend feeds $key [::amblo::gmid::lookup $pmos id_w $length $feed_drive $feed_drop]
        }
        set slowest [pick $feeds least]
        set slow [dict get $points $slowest]
        set slow_pmos [::amblo::loop::table $tables sg13_lv_pmos [dict get $slow process] [dict get $slow temp]]
        set slow_nmos [::amblo::loop::table $tables sg13_lv_nmos [dict get $slow process] [dict get $slow temp]]

        # Size the feed to carry the ring's current at the slowest point with
        # a small drop, and the diode as a mirror of it
        set feed_width [expr {$ring_current / [dict get $feeds $slowest]}]
        set diode_fingers [expr {max(1, int(ceil($feed_width / $mirror / $feed_finger)))}]
        set diode_width [expr {$diode_fingers * $feed_finger}]
        set feed_fingers [expr {$diode_fingers * $mirror}]

        # Keep a small current in the ring from vdd at the lowest supply
        set keep [expr {([dict get $slow vdd] - $keep_ring) / $keep_current}]

        # Each converter width gets the degeneration that drives the diode to
        # the feed's gate drive at the top of the control range at the slowest
        # point. Take the widest whose leakage at the bottom of the range,
        # with that degeneration and mirrored into the ring, and the
        # keep-alive current stay under the low current at every point.
        set diode_current [expr {$diode_width * [::amblo::gmid::lookup $slow_pmos id_w $length $feed_drive $feed_drive]}]
        set chosen ""
        for {set fingers 1} {$fingers <= 16} {incr fingers} {
            set width [expr {$fingers * $finger}]
            if {[catch {gate_for $slow_nmos $length [expr {$diode_current / $width}] $converter_drain "the converter"} gate]} {
                continue
            }
            set degeneration [expr {($control_high - $gate) / $diode_current / [res_scale $slow]}]
            if {$degeneration <= 0} {
                continue
            }
            set totals {}
            dict for {key point} $points {
                lappend totals $key [low_current_at $tables $point $width $degeneration $keep $mirror]
            }
            set worst [pick $totals greatest]
            set total [dict get $totals $worst]
            if {$total <= $low_current} {
                set chosen [list $fingers $gate $degeneration $worst $total]
            }
        }
        if {$chosen eq ""} {
            error "amblo: no converter width keeps the ring under [format %.3g $low_current] A at 0.3 V"
        }
        lassign $chosen converter_fingers converter_gate degeneration leakiest leak

        # Collect the sizes
        set sizes [dict create]
        dict for {name size} $vco_fixed {
            lassign $size w l ng
            dict set sizes $name [dict create w $w l $l ng $ng]
        }
        dict for {name entry} $vco_passive {
            dict set sizes $name $entry
        }
        dict set sizes mn_conv [dict create w [format %g $finger] l $length ng $converter_fingers]
        dict set sizes mn_conv_sw [dict create w [format %g $finger] l $length ng [expr {$converter_fingers * $switch_share}]]
        dict set sizes mp_diode [dict create w [format %g $feed_finger] l $length ng $diode_fingers]
        dict set sizes mp_feed [dict create w [format %g $feed_finger] l $length ng $feed_fingers]
        dict set sizes r_deg [dict create w 1 l [rppd_length 1.0 $degeneration] b 0]
        dict set sizes r_keep [dict create w 1 l [rppd_length 1.0 $keep] b 0]

        set design [dict create slowest $slowest leakiest $leakiest \
            feed_width [format %.1f $feed_width] diode_current [format %.4g $diode_current] \
            converter_gate [format %.3f $converter_gate] degeneration [format %.1f $degeneration] \
            keep [format %.1f $keep] converter_fingers $converter_fingers \
            low_current [format %.4g $leak]]
        return [dict create sizes [lsort -stride 2 -index 0 $sizes] design $design]
    }

    # Write design/vco.tcl
    proc vco_file {result note} {
        set lines [list "# $note" \
            "# Sizes of the VCO, written by amblo size vco. Rebuild them with the command above instead of editing them." \
            "" "set vco \[dict create\]"]
        dict for {key value} [dict get $result design] {
            lappend lines "dict set vco $key {$value}"
        }
        lappend lines "" "set sizes \[dict create\]"
        foreach {name parameters} [dict get $result sizes] {
            lappend lines "dict set sizes vco $name {$parameters}"
        }
        return "[join $lines \n]\n"
    }
}

namespace eval ::amblo::size {
    # Write a cell's subcircuit from its topology and sizes, as emit's netlist has it
    # Wiring capacitance may be added to each internal net, in F.
    proc subcircuit {cell sizes {wiring {}}} {
        set lines [list ".subckt $cell [join [::amblo::topology::cell $cell ports]]"]
        foreach entry [::amblo::sizes::cell $sizes $cell] {
            lassign $entry name kind terminals parameters
            set facts [::amblo::kit::device $kind]
            switch [dict get $facts class] {
                mos {
                    set width [expr {[dict get $parameters w] * [dict get $parameters ng]}]
                    lappend lines "X$name [join $terminals] $kind w=[::amblo::emit::micron $width] l=[::amblo::emit::micron [dict get $parameters l]] ng=[dict get $parameters ng] m=1"
                }
                cap {
                    lappend lines "X$name [join $terminals] cap_cmim w=[::amblo::emit::micron [dict get $parameters w]] l=[::amblo::emit::micron [dict get $parameters l]] m=[dict get $parameters m]"
                }
                res {
                    lassign $terminals plus minus body
                    lappend lines "X$name $plus $minus $body rppd w=[::amblo::emit::micron [dict get $parameters w]] l=[::amblo::emit::micron [dict get $parameters l]] m=1 b=[dict get $parameters b]"
                }
            }
        }
        set index 0
        dict for {net capacitance} $wiring {
            incr index
            lappend lines "cwire$index $net vss [format %.6g $capacitance]"
        }
        lappend lines ".ends"
        return [join $lines \n]
    }

    # Write the header of an own run at one point
    proc header {corner vdd temp} {
        set models [file join [::amblo::kit::root] libs.tech ngspice models]
        set lines [list "* amblo run at [dict get $corner name], $vdd V, $temp C" \
            ".lib [file join $models cornerMOSlv.lib] mos_[dict get $corner process]" \
            ".lib [file join $models cornerRES.lib] res_[dict get $corner res]" \
            ".lib [file join $models cornerCAP.lib] cap_[dict get $corner cap]" \
            ".temp $temp" ".param vdd=$vdd"]
        dict for {name value} [dict get $corner params] {
            lappend lines ".param $name=$value"
        }
        return [join $lines \n]
    }

    # Return a bench deck without its title line
    proc bench_body {path} {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        return [join [lrange [split $text \n] 1 end] \n]
    }

    # Load the compiled models of the kit ahead of a deck's own control lines
    proc model_control {} {
        set lines {}
        foreach name {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
            lappend lines "pre_osdi [file join [::amblo::kit::root] libs.tech ngspice osdi $name]"
        }
        return [join $lines \n]
    }
}

namespace eval ::amblo::size {
    # Write one run folder and return its job for run_all
    # The folder holds a start-up file that loads the kit's compiled models
    # and the deck, which is the point's header followed by the text.
    proc run_job {folder cell label name limits point text} {
        set corner [::amblo::corners::corner $limits [dict get $point corner]]
        set run [file normalize [file join $folder .run $cell $label]]
        file delete -force $run
        file mkdir $run
        set channel [open [file join $run .spiceinit] w]
        foreach model {psp103.osdi psp103_nqs.osdi r3_cmc.osdi} {
            puts $channel "osdi [file join [::amblo::kit::root] libs.tech ngspice osdi $model]"
        }
        close $channel
        set deck [file join $run $cell.sp]
        set channel [open $deck w]
        puts $channel [header $corner [dict get $point vdd] [dict get $point temp]]
        puts $channel $text
        close $channel
        return [dict create name $name run $run deck $deck log [file join $run ngspice.log] \
            vdd [dict get $point vdd] command [list sh -c "cd [list $run] && exec ngspice -b $cell.sp"]]
    }

    # Predict the VCO at every distinct point with the vco bench
    # Each point runs the bench on the sized subcircuit, with an estimate of
    # the wiring on each internal net, in a run folder of its own.
    proc vco_predictions {sizes limits bench folder workers wiring {say puts}} {
        if {[auto_execok ngspice] eq ""} {
            error "amblo: ngspice not found on PATH"
        }
        set subcircuit [subcircuit vco $sizes $wiring]
        set body [bench_body $bench]
        set jobs {}
        set keys {}
        foreach point [::amblo::corners::points $limits] {
            set key [dict get $point key]
            if {$key in $keys} {
                continue
            }
            lappend keys $key
            set label [string map {" " _ - m} $key]
            lappend jobs [run_job $folder vco $label $key $limits $point "$subcircuit\n$body"]
        }
        {*}$say "amblo size vco: predicting [llength $jobs] points with $workers workers"
        variable predicted [dict create]
        variable failed {}
        ::amblo::gmid::run_all $jobs $workers [list ::amblo::size::collect_vco $say]
        if {[llength $failed] > 0} {
            error "amblo: the vco bench failed at [llength $failed] of [llength $jobs] points\n[join $failed \n]"
        }

        # Put the points back in the limits file's order, whatever order they finished in
        set ordered [dict create]
        foreach key $keys {
            dict set ordered $key [dict get $predicted $key]
        }
        return $ordered
    }

    # Measure a finished prediction run
    proc collect_vco {say job count total} {
        variable predicted
        variable failed
        set key [dict get $job name]
        if {[dict get $job status]} {
            lappend failed "$key: ngspice failed, see [dict get $job log]"
            {*}$say "amblo size vco: $key failed, $count of $total"
            return
        }
        if {[catch {
            set columns [::amblo::vcobench::read_waves [file join [dict get $job run] vco_waves.txt]]
            lassign [::amblo::vcobench::measure $columns [dict get $job vdd]] figures notes
        } message]} {
            lappend failed "$key: $message"
            {*}$say "amblo size vco: $key failed, $count of $total"
            return
        }
        if {![dict exists $figures kvco_ghz_v]} {
            lappend failed "$key: the VCO gives no Kvco at 2.5 GHz between 0.3 V and 0.9 V [join $notes {, }]"
        }
        foreach note $notes {
            {*}$say "amblo size vco: $key: $note"
        }
        dict set predicted $key $figures
        file delete -force [dict get $job run]
        set shown {}
        foreach name {f_low_ghz f_high_ghz kvco_ghz_v f_top_ghz} {
            if {[dict exists $figures $name]} {
                lappend shown [format "%s %.3g" $name [dict get $figures $name]]
            }
        }
        {*}$say [format "amblo size vco: %s done, %d of %d (%.1f s): %s" $key $count $total [dict get $job seconds] [join $shown {, }]]
    }

    # Write design/vco_predictions.tcl
    proc vco_predictions_file {predicted note wiring} {
        set total 0.0
        dict for {net value} $wiring {
            set total [expr {$total + $value}]
        }
        set about [list \
            "They come from benches/vco.sp run on the sized subcircuit, with [format %.0f [expr {$total * 1e15}]] fF of estimated wiring" \
            "spread over its internal nets. Frequencies are in GHz, Kvco in GHz/V at 2.5 GHz, the current in mA."]
        return [::amblo::predictions::text VCO vco $note $about $predicted]
    }

    # Spread a wiring total over a cell's internal nets
    proc spread_wiring {cell sizes total} {
        set ports [::amblo::topology::cell $cell ports]
        set nets {}
        foreach entry [::amblo::topology::cell $cell devices] {
            foreach net [lindex $entry 2] {
                if {$net ni $ports && $net ni $nets} {
                    lappend nets $net
                }
            }
        }
        set result [dict create]
        foreach net [lsort $nets] {
            dict set result $net [expr {$total / [llength $nets]}]
        }
        return $result
    }
}
