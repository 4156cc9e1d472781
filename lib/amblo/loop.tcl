# Loop design and predictions

namespace eval ::amblo::loop {
    variable pi [expr {acos(-1)}]
    variable boltzmann 1.380649e-23

    # Band and control range
    # The band must hold 2.2 to 2.8 GHz between 0.3 V and 0.9 V with 10 %
    # margin at each edge.
    variable band {low 2.2e9 high 2.8e9 margin 0.1 vlow 0.3 vhigh 0.9}

    # Kit facts for the filter's devices
    # The rppd has a sheet resistance for each corner, two temperature
    # coefficients, 35 ohm um of end resistance at each end, and a width
    # 0.012 um wider than drawn, 0.006 um from the subcircuit and 0.006 um more
    # from the model's xw. The cap_cmim has 1.5 fF/um2 and 0.04 fF/um of edge,
    # scaled by its corner. All come from the kit's model files.
    variable kit {
        rsh {typ 260.0 bcs 234.0 wcs 286.0}
        tc1 170e-6 tc2 0.4e-6 tc1_end -950e-6 end 35.0 dw 0.012
        carea 1.5e-15 cedge 0.04e-15 cap {typ 1.0 bcs 0.9 wcs 1.1}
    }

    # Filter layout choices
    # A MIM device may hold at most 5625 um2 (rule MIM.g); units stop at 70 um
    # a side to keep clear of it. The resistor is 1 um wide.
    variable unit_side_max 70.0
    variable resistor_width 1.0

    # Estimates used until the blocks they stand for are designed
    variable estimates {
        start_error_v 0.25
        pump_duty 0.56
        settling_constants 5.3
        vco_fom_db -158.0
        vco_power_w 0.64e-3
        pump_gamma 0.667
        pump_gm_id 10.0
        pump_on_s 150e-12
        converter_noise_ohm 5000.0
        converter_flicker_hz 1e6
    }
    variable notes {
        start_error_v "worst start error of vctrl against its lock level, from the plan's 0.25 V"
        pump_duty "mean pump duty while vctrl slews"
        settling_constants "time constants of settling to 50 ps in 10 ns"
        vco_fom_db "ring oscillator figure of merit"
        vco_power_w "ring power, 0.53 mA at 1.2 V from the VCO probe"
        pump_gamma "channel noise factor of the pump's sources"
        pump_gm_id "gm/ID of the pump's sources, in 1/V"
        pump_on_s "time each source drives vctrl in a locked cycle, set by the PFD's reset"
        converter_noise_ohm "input noise resistance of the V-to-I converter with its degeneration"
        converter_flicker_hz "flicker corner of the V-to-I converter's input noise"
    }

    variable warn_lock_s 1.5e-6
    variable jitter_band {1e4 1e8}
    variable steps_per_decade 100

    # Complex helpers
    proc cmul {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
    }
    proc cdiv {a b} {
        lassign $a ar ai
        lassign $b br bi
        set d [expr {$br * $br + $bi * $bi}]
        list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
    }
    proc cadd {a b} {
        lassign $a ar ai
        lassign $b br bi
        list [expr {$ar + $br}] [expr {$ai + $bi}]
    }
    proc cabs2 {a} {
        lassign $a ar ai
        expr {$ar * $ar + $ai * $ai}
    }

    # Size the filter for a crossover and phase margin
    proc design {fref divide bandwidth margin kvco icp} {
        variable pi
        set wc [expr {2.0 * $pi * $bandwidth}]
        set phi [expr {$margin * $pi / 180.0}]
        set t1 [expr {(1.0 / cos($phi) - tan($phi)) / $wc}]
        set t2 [expr {1.0 / ($wc * $wc * $t1)}]
        set total [expr {$icp * $kvco / ($divide * $wc * $wc) * sqrt((1.0 + ($wc * $t2) ** 2) / (1.0 + ($wc * $t1) ** 2))}]
        set c2 [expr {$total * $t1 / $t2}]
        set c1 [expr {$total - $c2}]
        set r [expr {$t2 / $c1}]
        return [dict create t1 $t1 t2 $t2 ctot $total c1 $c1 c2 $c2 r $r]
    }

    # Impedance of the filter at a frequency
    proc impedance {r c1 c2 frequency} {
        variable pi
        set w [expr {2.0 * $pi * $frequency}]
        set branch [list $r [expr {-1.0 / ($w * $c1)}]]
        set admittance [cadd [cdiv {1.0 0.0} $branch] [list 0.0 [expr {$w * $c2}]]]
        return [cdiv {1.0 0.0} $admittance]
    }

    # Open-loop gain Kvco Icp Z / (N j w), with Kvco in Hz/V
    proc gain {loop frequency} {
        variable pi
        dict with loop {}
        set w [expr {2.0 * $pi * $frequency}]
        set z [impedance $r $c1 $c2 $frequency]
        return [cdiv [cmul [list [expr {$kvco * $icp}] 0.0] $z] [list 0.0 [expr {$divide * $w}]]]
    }

    # Find where the open-loop gain falls through one
    proc crossover {loop} {
        set low 1e3
        set high [dict get $loop fref]
        if {[cabs2 [gain $loop $low]] < 1.0 || [cabs2 [gain $loop $high]] > 1.0} {
            error "amblo: the loop gain does not cross one between $low Hz and $high Hz"
        }
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {sqrt($low * $high)}]
            if {[cabs2 [gain $loop $middle]] > 1.0} {
                set low $middle
            } else {
                set high $middle
            }
            if {$high / $low - 1.0 < 1e-10} {
                return $middle
            }
        }
        error "amblo: the crossover did not converge"
    }

    # Phase margin at a frequency, in degrees
    proc margin {loop frequency} {
        variable pi
        lassign [gain $loop $frequency] re im
        return [expr {180.0 + atan2($im, $re) * 180.0 / $pi}]
    }

    # Extra lag of the PFD's sampling, half a reference period, in degrees
    proc sampling_lag {loop frequency} {
        return [expr {180.0 * $frequency / [dict get $loop fref]}]
    }

    # Lock time from the worst start error
    # vctrl first slews at the pump's mean duty, then the loop settles over a
    # number of time constants 1/(zeta wn) of its second-order approximation.
    proc lock_time {loop start_error} {
        variable estimates
        dict with loop {}
        set total [expr {$c1 + $c2}]
        set slew [expr {$start_error * $total / ([dict get $estimates pump_duty] * $icp)}]
        set wn [expr {sqrt($kvco * $icp / ($divide * $total))}]
        set zeta [expr {$wn * $r * $c1 / 2.0}]
        set settle [expr {[dict get $estimates settling_constants] / ($zeta * $wn)}]
        return [dict create slew $slew settle $settle total [expr {$slew + $settle}]]
    }

    # Integrate the output phase noise of each source and turn it into jitter
    proc jitter {loop temp} {
        variable pi
        variable boltzmann
        variable estimates
        variable jitter_band
        variable steps_per_decade
        dict with loop {}
        dict with estimates {}

        set kelvin [expr {$temp + 273.15}]
        set carrier [expr {$divide * $fref}]
        set resistor_psd [expr {4.0 * $boltzmann * $kelvin * $r}]
        set pump_psd [expr {2.0 * 4.0 * $boltzmann * $kelvin * $pump_gamma * $pump_gm_id * $icp * $pump_on_s * $fref}]
        set converter_psd [expr {4.0 * $boltzmann * $kelvin * $converter_noise_ohm}]
        set vco_level [expr {2.0 * pow(10.0, ($vco_fom_db - 10.0 * log10($vco_power_w / 1e-3)) / 10.0) * $carrier * $carrier}]

        lassign $jitter_band start stop
        set count [expr {int(round(log10($stop / $start) * $steps_per_decade))}]
        set sums {resistor 0.0 pump 0.0 vco 0.0 converter 0.0}
        set previous ""
        for {set index 0} {$index <= $count} {incr index} {
            set f [expr {$start * pow(10.0, double($index) / $steps_per_decade)}]
            set w [expr {2.0 * $pi * $f}]
            set g [gain $loop $f]
            set closed [cabs2 [cadd {1.0 0.0} $g]]

            # Phase noise density of each source at the output
            set to_phase [expr {(2.0 * $pi * $kvco / $w) ** 2 / $closed}]
            set divider [cabs2 [cdiv {1.0 0.0} [list [expr {1.0 + $c2 / $c1}] [expr {$w * $c2 * $r}]]]]
            set values [dict create \
                resistor [expr {$resistor_psd * $divider * $to_phase}] \
                pump [expr {$pump_psd * (2.0 * $pi * $divide / $icp) ** 2 * [cabs2 $g] / $closed}] \
                vco [expr {$vco_level / ($f * $f) / $closed}] \
                converter [expr {$converter_psd * (1.0 + $converter_flicker_hz / $f) * $to_phase}]]

            # Add the trapezoid under each density
            if {$previous ne ""} {
                lassign $previous last_f last_values
                foreach name [dict keys $sums] {
                    dict set sums $name [expr {[dict get $sums $name] + 0.5 * ($f - $last_f) * ([dict get $values $name] + [dict get $last_values $name])}]
                }
            }
            set previous [list $f $values]
        }

        set result [dict create]
        set total 0.0
        foreach name [dict keys $sums] {
            set variance [dict get $sums $name]
            set total [expr {$total + $variance}]
            dict set result $name [expr {sqrt($variance) / (2.0 * $pi * $carrier)}]
        }
        dict set result total [expr {sqrt($total) / (2.0 * $pi * $carrier)}]
        return $result
    }
}

namespace eval ::amblo::loop {
    # Ring speed index of a point from the gm/ID tables
    # A ring stage's delay goes as C vdd / I, so the index is the drive current
    # of both devices at L = 0.13 um with VGS = VDS = vdd, over vdd times their
    # gate capacitance. Its spread over the points stands in for the VCO's.
    proc speed {tables process temp vdd} {
        set current 0.0
        set capacitance 0.0
        foreach device {sg13_lv_nmos sg13_lv_pmos} {
            set table [table $tables $device $process $temp]
            set current [expr {$current + [::amblo::gmid::lookup $table id_w 0.13 $vdd $vdd]}]
            set capacitance [expr {$capacitance + [::amblo::gmid::lookup $table cgg_w 0.13 $vdd $vdd]}]
        }
        return [expr {$current / ($vdd * $capacitance)}]
    }

    # Load a table once
    proc table {tables device process temp} {
        variable loaded
        set key [list $tables $device $process $temp]
        if {![info exists loaded($key)]} {
            set loaded($key) [::amblo::gmid::open_table $tables $device $process $temp]
        }
        return $loaded($key)
    }

    # Gather each distinct point with its corner and its speed index
    proc points {limits tables} {
        set result [dict create]
        foreach point [::amblo::corners::points $limits] {
            set key [dict get $point key]
            if {[dict exists $result $key]} {
                continue
            }
            set corner [::amblo::corners::corner $limits [dict get $point corner]]
            set scale 1.0
            if {[dict exists $corner params ibias_scale]} {
                set scale [dict get $corner params ibias_scale]
            }
            set vdd [dict get $point vdd]
            set temp [dict get $point temp]
            dict set result $key [dict create corner [dict get $point corner] vdd $vdd temp $temp \
                process [dict get $corner process] res [dict get $corner res] cap [dict get $corner cap] \
                ibias_scale $scale speed [speed $tables [dict get $corner process] $temp $vdd]]
        }
        return $result
    }

    # Return the geometric mean, least and greatest speed index
    proc speed_range {points} {
        set sum 0.0
        set least ""
        set greatest ""
        dict for {key point} $points {
            set value [dict get $point speed]
            set sum [expr {$sum + log($value)}]
            if {$least eq "" || $value < $least} {
                set least $value
            }
            if {$greatest eq "" || $value > $greatest} {
                set greatest $value
            }
        }
        return [list [expr {exp($sum / [dict size $points])}] $least $greatest]
    }

    # Estimate the Kvco that the band needs
    # Every point's curve is taken as linear from an offset v0 and scaled by
    # its speed index. The slowest point must reach the upper target at the
    # top of the control range, and the fastest must stay under the lower one
    # at its bottom. That fixes v0 and the slowest point's slope, and the
    # target is the geometric mean of the points' slopes.
    proc needed_kvco {points} {
        variable band
        dict with band {}
        lassign [speed_range $points] mean least greatest
        set upper [expr {$high * (1.0 + $margin)}]
        set lower [expr {$low * (1.0 - $margin)}]
        set ratio [expr {$upper / $lower * $greatest / $least}]
        set offset [expr {($ratio * $vlow - $vhigh) / ($ratio - 1.0)}]
        set slowest [expr {$upper / ($vhigh - $offset)}]
        return [dict create kvco [expr {$slowest * $mean / $least}] offset $offset \
            slowest $slowest fastest [expr {$slowest * $greatest / $least}] spread [expr {$greatest / $least}]]
    }

    # Resistance of an rppd at a corner and temperature
    proc resistance {width length res temp} {
        variable kit
        set sheet [dict get $kit rsh $res]
        set rise [expr {$temp - 27.0}]
        set body [expr {$sheet * $length / ($width + [dict get $kit dw]) * (1.0 + [dict get $kit tc1] * $rise + [dict get $kit tc2] * $rise * $rise)}]
        set ends [expr {2.0 * [dict get $kit end] / $width * (1.0 + [dict get $kit tc1_end] * $rise)}]
        return [expr {$body + $ends}]
    }

    # Capacitance of MIM units at a corner
    proc capacitance {side count cap} {
        variable kit
        set unit [expr {[dict get $kit carea] * $side * $side + [dict get $kit cedge] * 4.0 * $side}]
        return [expr {$count * $unit * [dict get $kit cap $cap]}]
    }

    # Turn R, C1 and C2 into rppd and cap_cmim sizes
    proc realise {filter} {
        variable kit
        variable unit_side_max
        variable resistor_width

        # Resistor length for the value at typ and 27 C, on the 5 nm grid
        set width $resistor_width
        set ends [expr {2.0 * [dict get $kit end] / $width}]
        set r [dict get $filter r]
        if {$r <= $ends + 50.0} {
            error "amblo: R of [format %.4g $r] ohm is too small for an rppd of $width um"
        }
        set length [expr {($r - $ends) * ($width + [dict get $kit dw]) / [dict get $kit rsh typ]}]
        set length [expr {round($length / 0.005) * 0.005}]
        set sizes [dict create r1 [dict create w [format %g $width] l [format %.3f $length] b 0]]

        # Square units no larger than the limit, as few as hold the value
        foreach name {c1 c2} {
            set value [dict get $filter $name]
            set largest [capacitance $unit_side_max 1 typ]
            set count [expr {max(1, int(ceil($value / $largest - 1e-9)))}]
            set femto [expr {$value / $count * 1e15}]
            set area [expr {[dict get $kit carea] * 1e15}]
            set edge [expr {[dict get $kit cedge] * 1e15 * 4.0}]
            set side [expr {(-$edge + sqrt($edge * $edge + 4.0 * $area * $femto)) / (2.0 * $area)}]
            set side [expr {round($side / 0.01) * 0.01}]
            if {$side < 2.0} {
                error "amblo: [string toupper $name] of [format %.4g $value] F needs a MIM under the kit's 2 um"
            }
            dict set sizes $name [dict create w [format %.2f $side] l [format %.2f $side] m $count]
        }
        return $sizes
    }

    # Return the built filter's values at a corner and temperature
    proc built {sizes res cap temp} {
        set r [dict get $sizes r1]
        set result [dict create r [resistance [dict get $r w] [dict get $r l] $res $temp]]
        foreach name {c1 c2} {
            set unit [dict get $sizes $name]
            dict set result $name [capacitance [dict get $unit w] [dict get $unit m] $cap]
        }
        return $result
    }

    # Predict one point
    proc predict {request sizes point kvco_mean speed_mean} {
        variable estimates
        set values [built $sizes [dict get $point res] [dict get $point cap] [dict get $point temp]]
        set loop [dict create fref [dict get $request fref] divide [dict get $request divide] \
            kvco [expr {$kvco_mean * [dict get $point speed] / $speed_mean}] \
            icp [expr {[dict get $request icp] * [dict get $point ibias_scale]}] \
            r [dict get $values r] c1 [dict get $values c1] c2 [dict get $values c2]]
        set frequency [crossover $loop]
        set phase [margin $loop $frequency]
        set lock [lock_time $loop [dict get $estimates start_error_v]]
        set noise [jitter $loop [dict get $point temp]]
        return [dict create \
            kvco_hz_v [dict get $loop kvco] icp_a [dict get $loop icp] \
            r_ohm [dict get $loop r] c1_f [dict get $loop c1] c2_f [dict get $loop c2] \
            crossover_hz $frequency pm_deg $phase \
            pm_sampled_deg [expr {$phase - [sampling_lag $loop $frequency]}] \
            lock_time_s [dict get $lock total] slew_s [dict get $lock slew] \
            jitter_resistor_s [dict get $noise resistor] jitter_pump_s [dict get $noise pump] \
            jitter_vco_s [dict get $noise vco] jitter_converter_s [dict get $noise converter] \
            jitter_s [dict get $noise total]]
    }

    # Check a request and return it with numbers in place
    proc check {fref divide bandwidth margin kvco icp} {
        foreach {name value} [list fref $fref N $divide bw $bandwidth pm $margin icp $icp] {
            if {![string is double -strict $value] || [string match -nocase *n* $value]} {
                error "amblo: -$name '$value' is not a number"
            }
        }
        if {$kvco ne "" && (![string is double -strict $kvco] || [string match -nocase *n* $kvco])} {
            error "amblo: -kvco '$kvco' is not a number"
        }
        if {$fref <= 0} {
            error "amblo: -fref $fref is not a positive frequency"
        }
        if {![string is integer -strict $divide] || $divide < 1} {
            error "amblo: -N $divide is not a positive whole number"
        }
        if {$bandwidth <= 0} {
            error "amblo: -bw $bandwidth is not a positive frequency"
        }
        if {$bandwidth > $fref / 10.0} {
            error "amblo: -bw $bandwidth is above fref/10 ([expr {$fref / 10.0}] Hz), where the continuous-time loop model no longer holds"
        }
        if {$margin <= 0 || $margin >= 90} {
            error "amblo: -pm $margin is not between 0 and 90 degrees"
        }
        if {$kvco ne "" && $kvco <= 0} {
            error "amblo: -kvco $kvco is not a positive gain"
        }
        if {$icp <= 0} {
            error "amblo: -icp $icp is not a positive current"
        }
        return [dict create fref [expr {double($fref)}] divide $divide bandwidth [expr {double($bandwidth)}] \
            margin [expr {double($margin)}] kvco $kvco icp [expr {double($icp)}]]
    }

    # Say where the predicted lock time passes a threshold
    # One line names how many points pass it and the worst of them.
    proc lock_warnings {predictions threshold} {
        set count 0
        set worst ""
        dict for {key prediction} $predictions {
            set time [dict get $prediction lock_time_s]
            if {$time > $threshold} {
                incr count
                if {$worst eq "" || $time > [lindex $worst 1]} {
                    set worst [list $key $time]
                }
            }
        }
        if {$count == 0} {
            return {}
        }
        return [list [format "amblo: warning: predicted lock time exceeds %.1f us at %d of %d points, worst %.3f us at %s" \
            [expr {$threshold * 1e6}] $count [dict size $predictions] [expr {[lindex $worst 1] * 1e6}] [lindex $worst 0]]]
    }

    # Run the whole command and return what it prints and writes
    proc run {request limits tables note} {
        variable estimates
        variable warn_lock_s

        set points [points $limits $tables]
        lassign [speed_range $points] speed_mean speed_least speed_greatest

        # Take the target Kvco, or estimate it from the tables
        set estimated ""
        if {[dict get $request kvco] eq ""} {
            set estimated [needed_kvco $points]
            dict set request kvco [dict get $estimated kvco]
        }
        set kvco [dict get $request kvco]

        set filter [design [dict get $request fref] [dict get $request divide] \
            [dict get $request bandwidth] [dict get $request margin] $kvco [dict get $request icp]]
        set sizes [realise $filter]
        set nominal [built $sizes typ typ 27.0]

        set predictions [dict create]
        dict for {key point} $points {
            dict set predictions $key [predict $request $sizes $point $kvco $speed_mean]
        }
        set warnings [lock_warnings $predictions $warn_lock_s]
        return [dict create request $request filter $filter sizes $sizes nominal $nominal \
            predictions $predictions warnings $warnings estimated $estimated \
            speed [list $speed_mean $speed_least $speed_greatest] note $note]
    }
}

namespace eval ::amblo::loop {
    # Write the printed report
    proc report {result} {
        variable estimates
        set request [dict get $result request]
        set filter [dict get $result filter]
        set sizes [dict get $result sizes]
        set nominal [dict get $result nominal]
        set lines {}

        lappend lines [format "amblo loop: fref %g MHz, N %d, crossover %g MHz, phase margin %g deg" \
            [expr {[dict get $request fref] / 1e6}] [dict get $request divide] \
            [expr {[dict get $request bandwidth] / 1e6}] [dict get $request margin]]
        set source given
        if {[dict get $result estimated] ne ""} {
            set estimated [dict get $result estimated]
            set source "estimated from the gm/ID tables"
            lappend lines [format "Kvco estimated from the gm/ID tables and the control range: the ring speed index spreads %.2f times over the points, so the band needs an offset of %.3f V and %.2f to %.2f GHz/V" \
                [dict get $estimated spread] [dict get $estimated offset] \
                [expr {[dict get $estimated slowest] / 1e9}] [expr {[dict get $estimated fastest] / 1e9}]]
        }
        lappend lines [format "Icp %g uA, Kvco %.3f GHz/V (%s)" [expr {[dict get $request icp] * 1e6}] \
            [expr {[dict get $request kvco] / 1e9}] $source]
        lappend lines ""

        # Filter
        lappend lines [format "%-9s %14s %14s   %s" filter designed "built, typ 27C" "drawn as"]
        set r [dict get $sizes r1]
        lappend lines [format "%-9s %10.1f ohm %10.1f ohm   rppd %g um wide, %g um long" R \
            [dict get $filter r] [dict get $nominal r] [dict get $r w] [dict get $r l]]
        set area 0.0
        foreach name {c1 c2} {
            set unit [dict get $sizes $name]
            set area [expr {$area + [dict get $unit m] * [dict get $unit w] * [dict get $unit l]}]
            lappend lines [format "%-9s %11.3f pF %11.3f pF   %d cap_cmim of %s um by %s um" [string toupper $name] \
                [expr {[dict get $filter $name] * 1e12}] [expr {[dict get $nominal $name] * 1e12}] \
                [dict get $unit m] [dict get $unit w] [dict get $unit l]]
        }
        lappend lines [format "%-9s %11.3f pF %11.3f pF   %.0f um2 of MIM" "C1 + C2" [expr {[dict get $filter ctot] * 1e12}] \
            [expr {([dict get $nominal c1] + [dict get $nominal c2]) * 1e12}] $area]
        lappend lines ""

        # Points
        lappend lines [format "%-18s %6s %6s %6s %6s %6s %6s   %s" point "Kvco" "Icp" "fc" "PM" "PM" "lock" "jitter ps"]
        lappend lines [format "%-18s %6s %6s %6s %6s %6s %6s   %5s %5s %5s %5s %6s" "" "GHz/V" "uA" "MHz" "deg" "+PFD" "us" "R" "CP" "VCO" "V-I" "total"]
        set lowest ""
        dict for {key value} [dict get $result predictions] {
            dict with value {}
            lappend lines [format "%-18s %6.2f %6.1f %6.2f %6.1f %6.1f %6.3f   %5.2f %5.2f %5.2f %5.2f %6.2f" $key \
                [expr {$kvco_hz_v / 1e9}] [expr {$icp_a * 1e6}] [expr {$crossover_hz / 1e6}] $pm_deg $pm_sampled_deg \
                [expr {$lock_time_s * 1e6}] [expr {$jitter_resistor_s * 1e12}] [expr {$jitter_pump_s * 1e12}] \
                [expr {$jitter_vco_s * 1e12}] [expr {$jitter_converter_s * 1e12}] [expr {$jitter_s * 1e12}]]
            if {$lowest eq "" || $crossover_hz < [lindex $lowest 1]} {
                set lowest [list $key $crossover_hz $lock_time_s]
            }
        }
        lappend lines ""
        lappend lines [format "lowest crossover %.2f MHz at %s, where lock takes %.3f us" \
            [expr {[lindex $lowest 1] / 1e6}] [lindex $lowest 0] [expr {[lindex $lowest 2] * 1e6}]]
        lappend lines "estimated until the blocks are sized: each point's Kvco and Icp, the start error of [dict get $estimates start_error_v] V, and the noise of the pump, VCO and V-to-I converter"
        return [join $lines \n]
    }

    # Write design/loop.tcl
    proc loop_file {result} {
        set request [dict get $result request]
        set filter [dict get $result filter]
        set lines [list "# [dict get $result note]" \
            "# Loop filter of the PLL, written by amblo loop. Rebuild it with the command above instead of editing it." \
            "" "set loop \[dict create\]"]
        set source given
        if {[dict get $result estimated] ne ""} {
            set source estimated
        }
        foreach {key value} [list fref_hz [dict get $request fref] divide [dict get $request divide] \
            bandwidth_hz [dict get $request bandwidth] pm_deg [dict get $request margin] \
            kvco_hz_v [dict get $request kvco] kvco_source $source icp_a [dict get $request icp] \
            r_ohm [dict get $filter r] c1_f [dict get $filter c1] c2_f [dict get $filter c2] \
            t1_s [dict get $filter t1] t2_s [dict get $filter t2]] {
            if {[string is double -strict $value] && ![string is integer -strict $value]} {
                set value [format %.6g $value]
            }
            lappend lines "dict set loop $key $value"
        }
        lappend lines "" "# Sizes of the filter cell lpf" "set sizes \[dict create\]"
        dict for {name parameters} [dict get $result sizes] {
            lappend lines "dict set sizes lpf $name {$parameters}"
        }
        return "[join $lines \n]\n"
    }

    # Write design/predictions.tcl
    proc predictions_file {result} {
        variable estimates
        variable notes
        set lines [list "# [dict get $result note]" \
            "# Predictions of the loop at each point, keyed by corner, vdd and temp, written by amblo loop." \
            "# The limits file gives 25 points, of which [dict size [dict get $result predictions]] are distinct." \
            "# Times are in s, frequencies in Hz, Kvco in Hz/V, Icp in A, R in ohm and C in F." \
            "#" \
            "# These values are estimates until the VCO, PFD, pump and converter are sized:" \
            "#   kvco_hz_v, the target Kvco times the point's ring speed index from the gm/ID tables over its geometric mean" \
            "#   icp_a, the target Icp times the corner's ibias_scale" \
            "#   lock_time_s, slew_s and every jitter figure, which rest on these estimates:"]
        dict for {key value} $estimates {
            lappend lines "#     $key = $value, [dict get $notes $key]"
        }
        lappend lines "# R and C come from the drawn filter at the point's res and cap corner and temperature." \
            "" "set predictions \[dict create\]"
        dict for {key prediction} [dict get $result predictions] {
            set fields {}
            dict for {name value} $prediction {
                lappend fields $name [format %.6g $value]
            }
            lappend lines "dict set predictions {$key} {$fields}"
        }
        return "[join $lines \n]\n"
    }
}
