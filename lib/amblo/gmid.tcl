# gm/ID tables

namespace eval ::amblo::gmid {
    # Lengths in um that a table may hold
    # The kit's model file states a valid range of 0.13 um to 10 um.
    variable standard {0.13 0.15 0.18 0.25 0.35 0.5 0.7 1.0 1.5 2 3 5 8 10}
    variable shortest 0.13
    variable longest 10.0

    # Grid
    # VDS is fine from 25 mV to 0.3 V because the charge pump works its
    # devices there at the ends of the control range, so the knee must be in
    # the table and not interpolated across.
    variable vgs_stop 1.32
    variable vgs_step 0.01
    variable vds_values {
        0.025 0.05 0.075 0.1 0.125 0.15 0.175 0.2 0.225 0.25 0.275 0.3
        0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.32
    }
    variable width 1.0

    # Columns of a table, with the names that lookups use
    variable header "L_um VGS_V VDS_V ID/W_A/um gm/ID_1/V gds/ID_1/V fT_Hz Cgg/W_F/um Cgd/W_F/um Vth_V"
    variable columns {l vgs vds id_w gm_id gds_id ft cgg_w cgd_w vth}

    # Operating-point values read from the model
    variable saved {ids gm gds cgg cgd cgsol cgdol vth}

    # Return the VGS grid
    proc vgs_values {} {
        variable vgs_stop
        variable vgs_step
        set result {}
        set count [expr {int(round($vgs_stop / $vgs_step))}]
        for {set index 0} {$index <= $count} {incr index} {
            lappend result [format %.2f [expr {$index * $vgs_step}]]
        }
        return $result
    }

    # Check the device kind
    proc device {name} {
        set facts [::amblo::kit::device $name]
        if {[dict get $facts class] ne "mos"} {
            error "amblo: gmid takes a MOS device, $name is not one"
        }
        return $facts
    }

    # Turn FROM:TO into the standard lengths in that range
    proc lengths {text} {
        variable standard
        variable shortest
        variable longest
        set parts [split $text :]
        if {[llength $parts] == 1} {
            lappend parts [lindex $parts 0]
        }
        if {[llength $parts] != 2} {
            error "amblo: -L '$text' is not FROM:TO in um"
        }
        foreach part $parts {
            if {![string is double -strict $part] || [string match -nocase *n* $part]} {
                error "amblo: -L '$text' is not FROM:TO in um"
            }
        }
        lassign $parts from to
        if {$from > $to} {
            error "amblo: -L '$text' runs backwards"
        }
        if {$from < $shortest - 1e-9 || $to > $longest + 1e-9} {
            error "amblo: -L '$text' leaves the kit's range of $shortest um to $longest um"
        }
        set result {}
        foreach length $standard {
            if {$length >= $from - 1e-9 && $length <= $to + 1e-9} {
                lappend result $length
            }
        }
        if {[llength $result] == 0} {
            error "amblo: -L '$text' holds none of the standard lengths [join $standard {, }]"
        }
        return $result
    }

    # Return the model library of the kit, refusing a missing one
    proc model_library {} {
        set path [file join [::amblo::kit::root] libs.tech ngspice models cornerMOSlv.lib]
        if {![file isfile $path]} {
            error "amblo: kit model library $path not found"
        }
        return $path
    }

    # Return the compiled models that the kit's MOS need
    proc model_binaries {} {
        set result {}
        foreach name {psp103.osdi psp103_nqs.osdi} {
            set path [file join [::amblo::kit::root] libs.tech ngspice osdi $name]
            if {![file isfile $path]} {
                error "amblo: kit model $path not found"
            }
            lappend result $path
        }
        return $result
    }

    # Name the model instance inside the kit's subcircuit
    proc instance {index device} {
        return "@n.x$index.n$device"
    }

    # Write the ngspice deck of one corner
    # The source and bulk sit at ground. A PMOS gets negative gate and drain
    # voltages, and the table keeps magnitudes.
    proc deck {device process temp lengths data note} {
        variable vgs_stop
        variable vgs_step
        variable vds_values
        variable width
        variable saved

        set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
        set lines [list "* $note" \
            ".lib [model_library] mos_$process" \
            ".temp $temp" \
            "vd d 0 0" \
            "vg g 0 0"]
        set index 0
        foreach length $lengths {
            incr index
            lappend lines "x$index d g 0 0 $device w=${width}u l=${length}u ng=1"
        }

        # Control script
        lappend lines .control
        foreach path [model_binaries] {
            lappend lines "pre_osdi $path"
        }
        lappend lines "set num_threads=1" "set wr_singlescale" "option numdgt=10"
        set vectors [list v(d) v(g)]
        for {set index 1} {$index <= [llength $lengths]} {incr index} {
            foreach value $saved {
                lappend vectors "[instance $index $device]\[$value\]"
            }
        }
        lappend lines "save [join $vectors]"

        # Sweep VGS once for each VDS, appending every sweep to the data file
        set first 1
        foreach vds $vds_values {
            lappend lines "alter vd dc = [expr {$sign * $vds}]"
            lappend lines [format "dc vg 0 %g %g" [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]]
            lappend lines "wrdata $data [join $vectors]"
            if {$first} {
                lappend lines "set appendwrite"
                set first 0
            }
        }
        lappend lines "echo gmid: sweeps done" .endc .end
        return "[join $lines \n]\n"
    }

    # Read one corner's sweep data into table rows
    proc rows {data lengths device} {
        variable vds_values
        variable width
        variable saved
        set pi [expr {acos(-1)}]

        if {![file isfile $data] || [file size $data] == 0} {
            error "no sweep data in $data"
        }
        set vgs_list [vgs_values]
        set per_sweep [llength $vgs_list]
        set fields [expr {1 + 2 + [llength $lengths] * [llength $saved]}]

        set channel [open $data r]
        set lines {}
        while {[gets $channel line] >= 0} {
            if {[string trim $line] ne ""} {
                lappend lines $line
            }
        }
        close $channel

        set expected [expr {$per_sweep * [llength $vds_values]}]
        if {[llength $lines] != $expected} {
            error "$data has [llength $lines] lines, the grid has $expected"
        }

        # Check each line against the grid and split it by device
        set values [dict create]
        set number 0
        foreach vds $vds_values {
            foreach vgs $vgs_list {
                set line [lindex $lines $number]
                incr number
                if {[llength $line] != $fields} {
                    error "$data line $number has [llength $line] fields, expected $fields"
                }
                foreach field $line {
                    if {![string is double -strict $field]} {
                        error "$data line $number holds '$field', not a number"
                    }
                }
                set drain [expr {abs([lindex $line 1])}]
                set gate [expr {abs([lindex $line 2])}]
                if {abs($drain - $vds) > 1e-6 || abs($gate - $vgs) > 1e-6} {
                    error "$data line $number is at VGS $gate, VDS $drain, expected $vgs and $vds"
                }
                set offset 3
                foreach length $lengths {
                    set point [dict create]
                    foreach value $saved {
                        dict set point $value [lindex $line $offset]
                        incr offset
                    }
                    dict lappend values $length [list $vgs $vds $point]
                }
            }
        }

        # Turn the model's values into table columns
        set result {}
        foreach length $lengths {
            foreach entry [dict get $values $length] {
                lassign $entry vgs vds point
                dict with point {}
                set current [expr {abs($ids)}]
                if {$current == 0.0} {
                    error "zero drain current at L $length um, VGS $vgs, VDS $vds"
                }
                set gate_total [expr {$cgg + $cgsol + $cgdol}]
                set drain_gate [expr {$cgd + $cgdol}]
                if {$gate_total <= 0.0} {
                    error "gate capacitance $gate_total F at L $length um, VGS $vgs, VDS $vds"
                }
                lappend result [format "%g %s %s %.5e %.5e %.5e %.5e %.5e %.5e %.5f" \
                    $length $vgs $vds [expr {$current / $width}] \
                    [expr {abs($gm) / $current}] [expr {abs($gds) / $current}] \
                    [expr {abs($gm) / (2.0 * $pi * $gate_total)}] \
                    [expr {$gate_total / $width}] [expr {$drain_gate / $width}] \
                    [expr {abs($vth)}]]
            }
        }
        return $result
    }

    # Return the path of one table
    proc table_path {folder device process temp} {
        return [file join $folder $device [::amblo::corners::table_name $process $temp].txt]
    }

    # Start ngspice on one job
    proc start {job} {
        variable running
        global env
        set saved [expr {[info exists env(OMP_NUM_THREADS)] ? $env(OMP_NUM_THREADS) : ""}]
        set env(OMP_NUM_THREADS) 1
        if {[dict exists $job command]} {
            set command [list {*}[dict get $job command] 2>@1]
        } else {
            set command [list ngspice -b -n [dict get $job deck] 2>@1]
        }
        set channel [open |$command r]
        if {$saved eq ""} {
            unset env(OMP_NUM_THREADS)
        } else {
            set env(OMP_NUM_THREADS) $saved
        }
        fconfigure $channel -blocking 0
        dict set job started [clock milliseconds]
        dict set running $channel $job
        set ::amblo::gmid::output($channel) ""
        fileevent $channel readable [list ::amblo::gmid::finish $channel]
    }

    # Collect one finished ngspice run
    proc finish {channel} {
        variable running
        variable finished
        variable output
        append output($channel) [read $channel]
        if {![eof $channel]} {
            return
        }
        fconfigure $channel -blocking 1
        set status [catch {close $channel} message]
        set job [dict get $running $channel]
        dict unset running $channel

        # Keep the run's output in its folder
        set log [open [dict get $job log] w]
        puts -nonewline $log $output($channel)
        close $log
        unset output($channel)
        dict set job status $status
        dict set job message $message
        dict set job seconds [expr {([clock milliseconds] - [dict get $job started]) / 1000.0}]
        lappend finished $job
    }

    # Run jobs with at most the given number at once
    proc run_all {jobs workers report} {
        variable running
        variable finished
        set running [dict create]
        set finished {}
        set waiting $jobs
        set done {}
        while {[llength $waiting] > 0 || [dict size $running] > 0} {
            while {[llength $waiting] > 0 && [dict size $running] < $workers} {
                start [lindex $waiting 0]
                set waiting [lrange $waiting 1 end]
            }
            vwait ::amblo::gmid::finished
            set batch $finished
            set finished {}

            # Start the next runs before converting the finished ones
            while {[llength $waiting] > 0 && [dict size $running] < $workers} {
                start [lindex $waiting 0]
                set waiting [lrange $waiting 1 end]
            }
            foreach job $batch {
                lappend done $job
                {*}$report $job [llength $done] [llength $jobs]
            }
        }
        return $done
    }

    # Count the cores
    proc cores {} {
        if {![catch {exec nproc} count] && [string is integer -strict $count] && $count > 0} {
            return $count
        }
        return 1
    }

    # Build the tables of one device at the chosen corners
    proc build {device lengths corners folder workers note {say puts}} {
        device $device
        if {[auto_execok ngspice] eq ""} {
            error "amblo: ngspice not found on PATH"
        }
        model_library
        model_binaries

        # Write one deck in its own run folder for each corner
        set jobs {}
        foreach corner $corners {
            lassign $corner process temp
            set name [::amblo::corners::table_name $process $temp]
            set run [file normalize [file join $folder .run $device $name]]
            file delete -force $run
            file mkdir $run
            set data [file join $run sweep.txt]
            set deck_path [file join $run gmid.sp]
            set channel [open $deck_path w]
            puts -nonewline $channel [deck $device $process $temp $lengths $data "$note, $name"]
            close $channel
            lappend jobs [dict create name $name process $process temp $temp run $run \
                deck $deck_path log [file join $run ngspice.log] data $data]
        }

        {*}$say "amblo gmid: $device, [llength $corners] corners, [llength $lengths] lengths, $workers workers"
        variable failures {}
        variable written {}
        run_all $jobs $workers [list ::amblo::gmid::collect $say $folder $device $lengths $note]
        if {[llength $failures] > 0} {
            error "amblo: gmid failed at [llength $failures] of [llength $jobs] corners\n[join $failures \n]"
        }
        return $written
    }

    # Turn a finished run into its table while the other runs go on
    proc collect {say folder device lengths note job count total} {
        variable failures
        variable written
        set name [dict get $job name]
        if {[dict get $job status]} {
            set problem "ngspice failed, see [dict get $job log]"
        } elseif {[catch {rows [dict get $job data] $lengths $device} table]} {
            set problem $table
        } else {
            set problem ""
            set path [table_path $folder $device [dict get $job process] [dict get $job temp]]
            set first "# $note, process [dict get $job process], [format %g [dict get $job temp]] C, W = 1 um, ng = 1"
            ::amblo::emit::write_whole $path "$first\n# $::amblo::gmid::header\n[join $table \n]\n"
            lappend written $path
            file delete -force [dict get $job run]
        }

        # Report it
        if {$problem eq ""} {
            {*}$say [format "amblo gmid: %s done, %d of %d (%.1f s)" $name $count $total [dict get $job seconds]]
        } else {
            lappend failures "$name: $problem"
            {*}$say [format "amblo gmid: %s failed, %d of %d: %s" $name $count $total $problem]
        }
    }

    # Read a table and check that it holds the whole grid
    proc load {path} {
        variable header
        variable columns
        if {![file isfile $path]} {
            error "amblo: gm/ID table $path not found"
        }
        set channel [open $path r]
        set text [read $channel]
        close $channel
        set lines [split [string trimright $text \n] \n]
        if {[string trim $text] eq ""} {
            error "amblo: gm/ID table $path is empty"
        }
        if {![string match "# amblo gmid *" [lindex $lines 0]]} {
            error "amblo: gm/ID table $path line 1 does not name the amblo gmid command"
        }
        if {[lindex $lines 1] ne "# $header"} {
            error "amblo: gm/ID table $path line 2 is not the column header"
        }

        # Read the rows and the grid they span
        # Each row is scanned in one call, and a row with any letter but e is
        # refused, which keeps out inf, nan and words that scan would pass.
        set data [lrange $lines 2 end]
        if {[llength $data] == 0} {
            error "amblo: gm/ID table $path has no rows"
        }
        set format [string repeat "%g " [llength $columns]]%s
        set seen [dict create l {} vgs {} vds {}]
        set number 2
        foreach line $data {
            incr number
            set count [scan $line $format l vgs vds a b c d e f g extra]
            if {$count != [llength $columns] || [regexp {[^-+.0-9eE \t]} $line]} {
                error "amblo: gm/ID table $path line $number is not [llength $columns] numbers: $line"
            }
            dict set seen l $l 1
            dict set seen vgs $vgs 1
            dict set seen vds $vds 1
        }
        set lengths [lsort -real [dict keys [dict get $seen l]]]
        set vgs_list [lsort -real [dict keys [dict get $seen vgs]]]
        set vds_list [lsort -real [dict keys [dict get $seen vds]]]

        # Check that the rows run L, then VDS, then VGS, over the full grid
        set expected [expr {[llength $lengths] * [llength $vds_list] * [llength $vgs_list]}]
        if {[llength $data] != $expected} {
            error "amblo: gm/ID table $path has [llength $data] rows, its grid has $expected"
        }
        set index 0
        foreach length $lengths {
            foreach vds $vds_list {
                foreach vgs $vgs_list {
                    scan [lindex $data $index] "%g %g %g" l g d
                    if {$l != $length || $g != $vgs || $d != $vds} {
                        error "amblo: gm/ID table $path line [expr {$index + 3}] is out of grid order"
                    }
                    incr index
                }
            }
        }
        return [dict create path $path lengths $lengths vgs $vgs_list vds $vds_list data $data]
    }

    # Find the grid cell around a value, refusing to extrapolate
    proc bracket {grid value what path} {
        set first [lindex $grid 0]
        set last [lindex $grid end]
        if {$value < $first - 1e-12 || $value > $last + 1e-12} {
            error "amblo: $what $value is outside the table $path ($first to $last), and amblo does not extrapolate"
        }
        if {[llength $grid] == 1} {
            return [list 0 0 0.0]
        }
        for {set index 0} {$index < [llength $grid] - 1} {incr index} {
            set low [lindex $grid $index]
            set high [lindex $grid [expr {$index + 1}]]
            if {$value <= $high + 1e-12} {
                set weight [expr {($value - $low) / double($high - $low)}]
                return [list $index [expr {$index + 1}] [expr {max(0.0, min(1.0, $weight))}]]
            }
        }
        error "amblo: $what $value could not be placed in $path"
    }

    # Look up one column at L, VGS and VDS, linear between grid points
    proc lookup {table column length vgs vds} {
        variable columns
        set position [lsearch -exact $columns $column]
        if {$position < 3} {
            error "amblo: no column '$column', expected [join [lrange $columns 3 end] {, }]"
        }
        foreach {name value} [list L $length VGS $vgs VDS $vds] {
            if {![string is double -strict $value]} {
                error "amblo: $name '$value' is not a number"
            }
        }
        set path [dict get $table path]
        set lengths [dict get $table lengths]
        set vgs_list [dict get $table vgs]
        set vds_list [dict get $table vds]
        lassign [bracket $lengths $length "L" $path] l0 l1 wl
        lassign [bracket $vds_list $vds "VDS" $path] d0 d1 wd
        lassign [bracket $vgs_list $vgs "VGS" $path] g0 g1 wg

        set data [dict get $table data]
        set nd [llength $vds_list]
        set ng [llength $vgs_list]
        set result 0.0
        foreach {li lw} [list $l0 [expr {1 - $wl}] $l1 $wl] {
            foreach {di dw} [list $d0 [expr {1 - $wd}] $d1 $wd] {
                foreach {gi gw} [list $g0 [expr {1 - $wg}] $g1 $wg] {
                    set weight [expr {$lw * $dw * $gw}]
                    if {$weight == 0.0} {
                        continue
                    }
                    set row [lindex $data [expr {($li * $nd + $di) * $ng + $gi}]]
                    set result [expr {$result + $weight * [lindex $row $position]}]
                }
            }
        }
        return $result
    }

    # Open the table of one corner, naming a missing one plainly
    proc open_table {folder device process temp} {
        set path [table_path $folder $device $process $temp]
        if {![file isfile $path]} {
            error "amblo: no gm/ID table for $device at $process, [format %g $temp] C ($path), run make tables"
        }
        return [load $path]
    }
}
