# Four-phase divider study cell

# This is a study, not a cell of the sign-off library. It writes the device
# list of a divide-by-N, N = 4 P - S, from four phases of the VCO's clock, with
# one of three first stages, and the sizes for it. probe.tcl runs it.

namespace eval ::four_phase {
    variable knobs {
        front 1.5
        pick 1.0
        halfrate 1.0
        halfbuf {2 1}
        dummy {}
        logic 1.0
        input {6 3}
        clock {16 8}
        retime {6 3}
        retimed {4 2}
        half {2 1}
        twisted {3 1.5}
        phase {2 1}
        gate {2 1.5}
        small {2 1}
    }

    # The cell divides by N = 4 P - S. A first stage gives four phases of the
    # VCO's clock, phase0 to phase3, each a VCO period after the one before.
    # A selector passes one of them to quarter through a NAND tree and two
    # inverters. Its pick flip-flop j holds select j and is clocked by the
    # rising edge of the phase before its own, which is the falling edge of
    # the phase after it. Each pick takes select j = (select j+1 and request)
    # or (select j and not select j-1), so a request read at quarter's
    # falling edge sets the pick of the phase a VCO period earlier while both
    # phases are low, and the old pick clears itself a VCO period later once
    # it sees the new one set. The old pick reads "not select j-1" from the
    # new pick's precharged node, one stage ahead of its output, because the
    # whole handover must fit in one VCO period. That step shortens the
    # quarter period by one VCO period.
    #
    # A twisted-ring counter on quarter counts P quarter periods (tap2 alone
    # 4, tap2 and tap3 5, tap3 6, tap3 and tap4 7, tap4 8) and asks for a step
    # in up to three of them (step1 to step3). The request is decoded from the
    # counter's state one quarter period ahead, from the next state's inputs,
    # and the wanter flip-flop clocks it in with the counter, so that it is
    # ready a flip-flop's delay after quarter's rising edge. The asker
    # flip-flop clocks it out at quarter's falling edge, three inverters late,
    # so that the picks read it a whole quarter period later and the old
    # request holds past the edge that reads it. 25 = 4 x 7 - 3 ties tap3, tap4 and
    # the three steps high. en low holds both clocks low and resets every
    # stage.
    #
    # Each flip-flop is true single-phase and inverting: it latches the
    # complement of d while the clock is low, discharges the precharged y at
    # the rising edge when that latch is high, and drives its output from y
    # while the clock is high. A flip-flop whose clock en holds low needs only
    # an NMOS or a PMOS that forces its output low or high. A reset to low
    # forces x low, y high and the output low. A reset to high forces x high,
    # so that y discharges while the clock is high, forces the output high and
    # opens an NMOS in series with its pull-down. A reset to high through y
    # forces y low and the output high, for a toggle whose clock rests high.
    # Every internal node is set, because a flip-flop whose clock rests high
    # follows y the moment en rises.
    proc div_flop {name clock input output reset} {
        set x x_$name
        set y y_$name
        set devices [list \
            [list mp_${name}_d   sg13_lv_pmos [list p_$name $input vdd vdd]] \
            [list mp_${name}_ck  sg13_lv_pmos [list $x $clock p_$name vdd]] \
            [list mn_${name}_d   sg13_lv_nmos [list $x $input vss vss]] \
            [list mp_${name}_pre sg13_lv_pmos [list $y $clock vdd vdd]] \
            [list mn_${name}_x   sg13_lv_nmos [list $y $x m_$name vss]] \
            [list mn_${name}_ck  sg13_lv_nmos [list m_$name $clock vss vss]]]
        if {$reset eq "high_y"} {
            lappend devices \
                [list mn_${name}_hold sg13_lv_nmos [list $y enb vss vss]] \
                [list mp_${name}_y   sg13_lv_pmos [list $output $y vdd vdd]] \
                [list mp_${name}_rst sg13_lv_pmos [list $output en vdd vdd]] \
                [list mn_${name}_out sg13_lv_nmos [list $output $clock n_$name vss]] \
                [list mn_${name}_y   sg13_lv_nmos [list n_$name $y vss vss]]
        } elseif {$reset eq "output_high"} {
            lappend devices \
                [list mp_${name}_y   sg13_lv_pmos [list $output $y vdd vdd]] \
                [list mp_${name}_rst sg13_lv_pmos [list $output en vdd vdd]] \
                [list mn_${name}_out sg13_lv_nmos [list $output $clock n_$name vss]] \
                [list mn_${name}_y   sg13_lv_nmos [list n_$name $y vss vss]]
        } elseif {$reset eq "output"} {
            lappend devices \
                [list mp_${name}_y   sg13_lv_pmos [list $output $y vdd vdd]] \
                [list mn_${name}_out sg13_lv_nmos [list $output $clock n_$name vss]] \
                [list mn_${name}_y   sg13_lv_nmos [list n_$name $y vss vss]] \
                [list mn_${name}_rst sg13_lv_nmos [list $output enb vss vss]]
        } elseif {$reset eq "low"} {
            lappend devices \
                [list mn_${name}_hold sg13_lv_nmos [list $x enb vss vss]] \
                [list mp_${name}_hold sg13_lv_pmos [list $y en vdd vdd]] \
                [list mp_${name}_y   sg13_lv_pmos [list $output $y vdd vdd]] \
                [list mn_${name}_out sg13_lv_nmos [list $output $clock n_$name vss]] \
                [list mn_${name}_y   sg13_lv_nmos [list n_$name $y vss vss]] \
                [list mn_${name}_rst sg13_lv_nmos [list $output enb vss vss]]
        } else {
            lappend devices \
                [list mp_${name}_hold sg13_lv_pmos [list $x en vdd vdd]] \
                [list mp_${name}_y   sg13_lv_pmos [list $output $y vdd vdd]] \
                [list mp_${name}_rst sg13_lv_pmos [list $output en vdd vdd]] \
                [list mn_${name}_out sg13_lv_nmos [list $output $clock n_$name vss]] \
                [list mn_${name}_y   sg13_lv_nmos [list n_$name $y o_$name vss]] \
                [list mn_${name}_en  sg13_lv_nmos [list o_$name en vss vss]]
        }
        return $devices
    }

    # Static latch: a clocked inverter from the input onto a, open while open
    # is high and openb low, and a loop of b = NOT a, or NAND(a, en) for a
    # latch that en resets, with a clocked inverter back onto a while shut
    proc div_latch {name input open openb a b {reset ""}} {
        set devices [list \
            [list mp_${name}_in  sg13_lv_pmos [list pi_$name $input vdd vdd]] \
            [list mp_${name}_on  sg13_lv_pmos [list $a $openb pi_$name vdd]] \
            [list mn_${name}_on  sg13_lv_nmos [list $a $open ni_$name vss]] \
            [list mn_${name}_in  sg13_lv_nmos [list ni_$name $input vss vss]]]
        if {$reset eq "dynamic"} {
            return [concat $devices [div_inverter ${name}_out $a $b]]
        }
        lappend devices \
            [list mp_${name}_back sg13_lv_pmos [list pb_$name $b vdd vdd]] \
            [list mp_${name}_off sg13_lv_pmos [list $a $open pb_$name vdd]] \
            [list mn_${name}_off sg13_lv_nmos [list $a $openb nb_$name vss]] \
            [list mn_${name}_back sg13_lv_nmos [list nb_$name $b vss vss]]
        if {$reset eq ""} {
            return [concat $devices [div_inverter ${name}_out $a $b]]
        }
        return [concat $devices [div_gate ${name}_out [list [list $a en]] $b]]
    }

    proc div_inverter {name input output} {
        return [list \
            [list mp_$name sg13_lv_pmos [list $output $input vdd vdd]] \
            [list mn_$name sg13_lv_nmos [list $output $input vss vss]]]
    }

    # AND-OR-invert gate: each group is a series NMOS chain, and the groups'
    # PMOS, parallel within a group, are in series from vdd to the output
    proc div_gate {name groups output} {
        set devices {}
        set top vdd
        set count [llength $groups]
        foreach group $groups index [lrange {1 2 3 4} 0 [expr {$count - 1}]] {
            set bottom [expr {$index == $count ? $output : "u${index}_$name"}]
            set node $output
            set last [llength $group]
            foreach input $group letter [lrange {a b c d} 0 [expr {$last - 1}]] {
                set tag [expr {$count == 1 ? $letter : "$letter$index"}]
                lappend devices [list mp_${name}_$tag sg13_lv_pmos [list $bottom $input $top vdd]]
                set next [expr {$letter eq [lindex {a b c d} [expr {$last - 1}]] ? "vss" : "d${tag}_$name"}]
                lappend devices [list mn_${name}_$tag sg13_lv_nmos [list $node $input $next vss]]
                set node $next
            }
            set top $bottom
        }
        return $devices
    }

    proc div_selector {} {
        set devices {}
        foreach index {0 1 2 3} {
            set next [expr {($index + 1) % 4}]
            set previous [expr {($index + 3) % 4}]
            set devices [concat $devices \
                [div_gate hand$index [list [list select$next request] [list select$index y_pick$previous]] hand$index] \
                [div_flop pick$index phase$previous hand$index select$index [expr {$index == 0 ? "high" : "low"}]] \
                [div_gate pass$index [list [list select$index phase$index]] passb$index]]
        }
        return [concat $devices \
            [div_gate quarter {{passb0 passb1 passb2 passb3}} quartern] \
            [div_inverter qbuf1 quartern quarterb] \
            [div_inverter qbuf2 quarterb quarter] \
            [div_inverter qbuf3 quarter quarterl]]
    }

    proc div_counter {} {
        return [concat \
            [div_gate feedback {{count2 tap2} {count3 tap3} {count4 tap4}} feedbackb] \
            [div_inverter feed feedbackb feed] \
            [div_flop count1 quarter feed count1 output] \
            [div_inverter countb1 count1 countb1] \
            [div_flop count2 quarter countb1 count2 output] \
            [div_inverter countb2 count2 countb2] \
            [div_flop count3 quarter countb2 count3 output] \
            [div_inverter countb3 count3 countb3] \
            [div_flop count4 quarter countb3 count4 output] \
            [div_gate ask {{step1 feedbackb countb1} {step2 feed count1} {step3 count1 countb2}} wantb] \
            [div_flop wanter quarter wantb want output] \
            [div_inverter wanted want wantn] \
            [div_flop asker quarterl wantn asked low] \
            [div_inverter askbuf1 asked askedb] \
            [div_inverter askbuf2 askedb request] \
            [div_inverter output1 count1 fbb] \
            [div_inverter output2 fbb fb]]
    }

    # Clock drivers: in_p and in_n each through a NAND with en and an inverter
    proc clocks {} {
        return [concat \
            [div_inverter enable en enb] \
            [div_gate clock1 {{in_p en}} clockb] \
            [div_inverter clock2 clockb clock] \
            [div_gate clockn1 {{in_n en}} clocknb] \
            [div_inverter clockn2 clocknb clockn]]
    }

    # First stages, each ending in phase0 to phase3 a VCO period apart
    # twisted: two flip-flops on clock with an inverter in their loop.
    # retime: a toggle on clock, a latch open while clock is low and a static
    # master-slave pair on the retimed half-rate signal. ring: four
    # flip-flops on clock in a ring that circulates two ones and two zeros.
    # dual: two toggles on clock in opposite states, and on each toggle's
    # rising edges two half-rate toggles in opposite states. Every phase
    # rises through the same path of the same kind of flip-flop, so the
    # toggles' unequal rise and fall delays shift all four phases alike.
    proc front {kind} {
        switch -- $kind {
            twisted {
                return [concat \
                    [div_flop front1 clock q2 q1 output] \
                    [div_inverter twisted q1 q1b] \
                    [div_flop front2 clock q1b q2 output] \
                    [div_inverter phase2 q1 phase2] \
                    [div_inverter phase0 phase2 phase0] \
                    [div_inverter phase3 q2 phase3] \
                    [div_inverter phase1 phase3 phase1]]
            }
            retime {
                return [concat \
                    [div_flop toggle clock half half output] \
                    [div_latch retime half clockn clock halfb retimed dynamic] \
                    [div_latch master slaveb retimedb retimed masterb master] \
                    [div_latch slave master retimed retimedb slaveb slave reset] \
                    [div_inverter retimer retimed retimedb] \
                    [div_inverter phase0 slave phase0] \
                    [div_inverter phase1 masterb phase1] \
                    [div_inverter phase2 slaveb phase2] \
                    [div_inverter phase3 master phase3]]
            }
            dual {
                return [concat \
                    [div_flop toggle clock half half output] \
                    [div_flop twin clock twin twin output_high] \
                    [div_inverter halfbuf1 half halfb] \
                    [div_inverter halfbuf2 halfb halfd] \
                    [div_inverter twinbuf1 twin twinb] \
                    [div_inverter twinbuf2 twinb twind] \
                    [div_flop quarter0 halfd phase0 phase0 output] \
                    [div_flop quarter2 halfd phase2 phase2 output_high] \
                    [div_flop quarter1 twind phase1 phase1 low] \
                    [div_flop quarter3 twind phase3 phase3 high_y]]
            }
            ring {
                return [concat \
                    [div_flop ring1 clock ring4 ring1 output_high] \
                    [div_flop ring2 clock ring1 ring2 output_high] \
                    [div_flop ring3 clock ring2 ring3 output] \
                    [div_flop ring4 clock ring3 ring4 output] \
                    [div_inverter phase0 ring2 phase0] \
                    [div_inverter phase1 ring1 phase1] \
                    [div_inverter phase2 ring4 phase2] \
                    [div_inverter phase3 ring3 phase3]]
            }
        }
        error "four_phase: no first stage '$kind'"
    }

    proc devices {kind} {
        return [concat [clocks] [front $kind] [div_selector] [div_counter]]
    }

    # Return each flip-flop device's role from its name
    proc role {name} {
        set suffix [lindex [split $name _] end]
        set type [string range $name 0 1]
        switch -- "$type $suffix" {
            "mp d" - "mp ck" { return input_p }
            "mn d" { return input_n }
            "mp pre" { return pre_p }
            "mn x" - "mn ck" { return eval_n }
            "mp y" { return out_p }
            "mn out" - "mn y" - "mn en" { return out_n }
            "mn rst" - "mp rst" - "mn hold" - "mp hold" { return reset }
        }
        error "four_phase: no role for $name"
    }

    # Return {name width} pairs in um, all at L = 0.13 um
    # The flip-flops take the divider's widths by role from the amblo package.
    proc sizes {kind {changes {}}} {
        variable knobs
        set roles $::amblo::logic::flop_roles
        set use [dict merge $knobs $changes]
        set front [dict get $use front]
        set logic [dict get $use logic]
        set widths {}
        foreach entry [devices $kind] {
            set name [lindex $entry 0]
            set side [expr {[string index $name 1] eq "p" ? 0 : 1}]
            set group [lindex [split $name _] 1]
            if {[llength [split $name _]] == 3 && [regexp {^(front|toggle|twin|quarter[0-3]|ring|pick|count|asker|wanter)} $group -> part]} {
                set role [role $name]
                set factor [expr {$part in {front toggle twin ring} ? $front : ($part eq "pick" ? [dict get $use pick] : ([string match quarter? $part] ? [dict get $use halfrate] : $logic))}]
                set w [expr {$role eq "reset" ? 1.0 : [dict get $roles $role] * $factor}]
            } else {
                switch -glob -- $group {
                    clock1 - clockn1 { set w [expr {[lindex [dict get $use input] $side] * ($side ? 2.0 : 1.0)}] }
                    clock2 { set w [lindex [dict get $use clock] $side] }
                    clockn2 { set w [lindex [dict get $use [expr {[dict get $use dummy] eq "" ? "clock" : "dummy"}]] $side] }
                    retime { set w [lindex [dict get $use retime] $side] }
                    retime_out { set w [lindex [dict get $use retimed] $side] }
                    halfbuf1 - halfbuf2 - twinbuf1 - twinbuf2 { set w [lindex [dict get $use halfbuf] $side] }
                    master - slave - master_out - slave_out - retimer { set w [lindex [dict get $use half] $side] }
                    twisted { set w [expr {[lindex [dict get $use twisted] $side] * $front / 1.5}] }
                    phase* { set w [lindex [dict get $use phase] $side] }
                    quarter { set w [expr {[lindex [dict get $use gate] $side] * ($side ? 2.0 : 1.0) * $logic}] }
                    hand* - pass* - feedback - ask { set w [expr {[lindex [dict get $use gate] $side] * $logic}] }
                    enable - output* { set w [lindex [dict get $use small] $side] }
                    qbuf1 { set w [expr {[lindex [dict get $use small] $side] * 2}] }
                    qbuf2 { set w [expr {[lindex [dict get $use small] $side] * 6}] }
                    qbuf3 - askbuf1 { set w [expr {[lindex [dict get $use small] $side] * 2}] }
                    askbuf2 { set w [expr {[lindex [dict get $use small] $side] * 4}] }
                    default { set w [expr {[lindex [dict get $use small] $side] * $logic}] }
                }
            }
            lappend widths $name [expr {max(1.0, round($w * 4) / 4.0)}]
        }
        return $widths
    }
}
