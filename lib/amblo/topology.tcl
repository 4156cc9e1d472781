# Cell topologies

namespace eval ::amblo::topology {
    variable cells [dict create]

    # Each device is {name kind terminals}. MOS terminals are drain, gate, source
    # and bulk; a cap_cmim's are its top plate then its bottom plate; an rppd's are
    # its two ends then its body.
    # Charge pump: cascoded UP and DN sources steered between out and dump,
    # a replica whose amplifier trims the UP source, and a dump buffer. The
    # buffer is a folded cascode with a complementary input pair and a
    # class-A output, and it holds dump at out so that each source's drain
    # rests at out's level while its pulse is off.
    dict set cells cp ports {vdd vss ibias up upb dn dnb out}
    dict set cells cp devices {
        {mn_bias        sg13_lv_nmos {ibias ibias vss vss}}
        {mn_bias_p      sg13_lv_nmos {vbp ibias vss vss}}
        {mn_bias_cp     sg13_lv_nmos {vcp ibias vss vss}}
        {mp_bias        sg13_lv_pmos {vbp vbp vdd vdd}}
        {mp_bias_cn     sg13_lv_pmos {vcn vbp vdd vdd}}
        {mn_bias_cn     sg13_lv_nmos {vcn vcn vss vss}}
        {mp_bias_cp     sg13_lv_pmos {vcp vcp vdd vdd}}

        {mn_dn_src      sg13_lv_nmos {sdm ibias vss vss}}
        {mn_dn_cas      sg13_lv_nmos {cdm vcn sdm vss}}
        {mn_dn_sw       sg13_lv_nmos {out dn cdm vss}}
        {mn_dn_dump     sg13_lv_nmos {dump dnb cdm vss}}
        {mp_up_fix      sg13_lv_pmos {sum vbp vdd vdd}}
        {mp_up_trim     sg13_lv_pmos {sum vtrim vdd vdd}}
        {mp_up_cas      sg13_lv_pmos {cum vcp sum vdd}}
        {mp_up_sw       sg13_lv_pmos {out upb cum vdd}}
        {mp_up_dump     sg13_lv_pmos {dump up cum vdd}}

        {mn_dn_src_rep  sg13_lv_nmos {sdr ibias vss vss}}
        {mn_dn_cas_rep  sg13_lv_nmos {cdr vcn sdr vss}}
        {mn_dn_sw_rep   sg13_lv_nmos {rep vdd cdr vss}}
        {mp_up_fix_rep  sg13_lv_pmos {sur vbp vdd vdd}}
        {mp_up_trim_rep sg13_lv_pmos {sur vtrim vdd vdd}}
        {mp_up_cas_rep  sg13_lv_pmos {cur vcp sur vdd}}
        {mp_up_sw_rep   sg13_lv_pmos {rep vss cur vdd}}

        {mn_amp_tail    sg13_lv_nmos {tn ibias vss vss}}
        {mn_amp_inl     sg13_lv_nmos {fl rep tn vss}}
        {mn_amp_inr     sg13_lv_nmos {fr out tn vss}}
        {mp_amp_tail    sg13_lv_pmos {tp vbp vdd vdd}}
        {mp_amp_inl     sg13_lv_pmos {gl rep tp vdd}}
        {mp_amp_inr     sg13_lv_pmos {gr out tp vdd}}
        {mp_amp_srcl    sg13_lv_pmos {fl vbp vdd vdd}}
        {mp_amp_srcr    sg13_lv_pmos {fr vbp vdd vdd}}
        {mp_amp_casl    sg13_lv_pmos {cl vcp fl vdd}}
        {mp_amp_casr    sg13_lv_pmos {vtrim vcp fr vdd}}
        {mn_amp_casl    sg13_lv_nmos {cl vcn gl vss}}
        {mn_amp_casr    sg13_lv_nmos {vtrim vcn gr vss}}
        {mn_amp_mirl    sg13_lv_nmos {gl cl vss vss}}
        {mn_amp_mirr    sg13_lv_nmos {gr cl vss vss}}

        {r_zero         rppd         {rep rzm vss}}
        {c_zero         cap_cmim     {rzm vtrim}}

        {mn_buf_tail    sg13_lv_nmos {btn ibias vss vss}}
        {mn_buf_inl     sg13_lv_nmos {bfl dump btn vss}}
        {mn_buf_inr     sg13_lv_nmos {bfr out btn vss}}
        {mp_buf_tail    sg13_lv_pmos {btp vbp vdd vdd}}
        {mp_buf_inl     sg13_lv_pmos {bgl dump btp vdd}}
        {mp_buf_inr     sg13_lv_pmos {bgr out btp vdd}}
        {mp_buf_srcl    sg13_lv_pmos {bfl vbp vdd vdd}}
        {mp_buf_srcr    sg13_lv_pmos {bfr vbp vdd vdd}}
        {mp_buf_casl    sg13_lv_pmos {bcl vcp bfl vdd}}
        {mp_buf_casr    sg13_lv_pmos {gbuf vcp bfr vdd}}
        {mn_buf_casl    sg13_lv_nmos {bcl vcn bgl vss}}
        {mn_buf_casr    sg13_lv_nmos {gbuf vcn bgr vss}}
        {mn_buf_mirl    sg13_lv_nmos {bgl bcl vss vss}}
        {mn_buf_mirr    sg13_lv_nmos {bgr bcl vss vss}}
        {mp_buf_out     sg13_lv_pmos {dump gbuf vdd vdd}}
        {mn_buf_sink    sg13_lv_nmos {dump ibias vss vss}}
        {r_buf_comp     rppd         {dump bcz vss}}
        {c_buf_comp     cap_cmim     {gbuf bcz}}
        {c_dump         cap_cmim     {dump vss}}
    }

    # Loop filter: R in series with C1 from vctrl to vss, and C2 across them.
    # Each MIM's top plate comes first, and its bottom plate lies on vss.
    dict set cells lpf ports {vctrl vss}
    dict set cells lpf devices {
        {r1 rppd     {vctrl mid vss}}
        {c1 cap_cmim {mid vss}}
        {c2 cap_cmim {vctrl vss}}
    }

    # VCO: a V-to-I converter feeds a two-stage differential ring with
    # cross-coupled latches from the top, through a PMOS mirror onto vtop. A
    # resistor keeps a small current in the ring at low vctrl. While en is low
    # the converter is off, bp is held low and bn high, so the ring starts at
    # once when en rises, and a long NMOS draws a few uA through the diode so
    # that the mirror's gate waits near its level at low vctrl. An off dummy
    # of the other kind on each of bp and bn gives the pair equal loads. Each
    # output is buffered by an inverter on vdd, a MIM into a self-biased
    # inverter, and a final inverter.
    dict set cells vco ports {vdd vss vctrl en out_p out_n}
    dict set cells vco devices {
        {mp_en         sg13_lv_pmos {enb en vdd vdd}}
        {mn_en         sg13_lv_nmos {enb en vss vss}}

        {mn_conv       sg13_lv_nmos {d1 vctrl s1 vss}}
        {r_deg         rppd         {s1 s2 vss}}
        {mn_conv_sw    sg13_lv_nmos {s2 en vss vss}}
        {mp_diode      sg13_lv_pmos {d1 d1 vdd vdd}}
        {mn_preset     sg13_lv_nmos {d1 enb vss vss}}
        {mp_feed       sg13_lv_pmos {vtop d1 vdd vdd}}
        {r_keep        rppd         {vdd vtop vss}}

        {mn_hold       sg13_lv_nmos {bp enb vss vss}}
        {mp_hold       sg13_lv_pmos {bn en vtop vtop}}
        {mn_hold_dummy sg13_lv_nmos {bn vss vss vss}}
        {mp_hold_dummy sg13_lv_pmos {bp vtop vtop vtop}}

        {mp_drv1p      sg13_lv_pmos {bp cn vtop vtop}}
        {mn_drv1p      sg13_lv_nmos {bp cn vss vss}}
        {mp_drv1n      sg13_lv_pmos {bn cp vtop vtop}}
        {mn_drv1n      sg13_lv_nmos {bn cp vss vss}}
        {mp_drv2p      sg13_lv_pmos {cp bp vtop vtop}}
        {mn_drv2p      sg13_lv_nmos {cp bp vss vss}}
        {mp_drv2n      sg13_lv_pmos {cn bn vtop vtop}}
        {mn_drv2n      sg13_lv_nmos {cn bn vss vss}}
        {mp_lat1p      sg13_lv_pmos {bp bn vtop vtop}}
        {mn_lat1p      sg13_lv_nmos {bp bn vss vss}}
        {mp_lat1n      sg13_lv_pmos {bn bp vtop vtop}}
        {mn_lat1n      sg13_lv_nmos {bn bp vss vss}}
        {mp_lat2p      sg13_lv_pmos {cp cn vtop vtop}}
        {mn_lat2p      sg13_lv_nmos {cp cn vss vss}}
        {mp_lat2n      sg13_lv_pmos {cn cp vtop vtop}}
        {mn_lat2n      sg13_lv_nmos {cn cp vss vss}}

        {mp_bufa_p     sg13_lv_pmos {oa_p cn vdd vdd}}
        {mn_bufa_p     sg13_lv_nmos {oa_p cn vss vss}}
        {c_couple_p    cap_cmim     {ib_p oa_p}}
        {mp_bufb_p     sg13_lv_pmos {ob_p ib_p vdd vdd}}
        {mn_bufb_p     sg13_lv_nmos {ob_p ib_p vss vss}}
        {r_bias_p      rppd         {ob_p ib_p vss}}
        {mp_bufc_p     sg13_lv_pmos {out_p ob_p vdd vdd}}
        {mn_bufc_p     sg13_lv_nmos {out_p ob_p vss vss}}

        {mp_bufa_n     sg13_lv_pmos {oa_n cp vdd vdd}}
        {mn_bufa_n     sg13_lv_nmos {oa_n cp vss vss}}
        {c_couple_n    cap_cmim     {ib_n oa_n}}
        {mp_bufb_n     sg13_lv_pmos {ob_n ib_n vdd vdd}}
        {mn_bufb_n     sg13_lv_nmos {ob_n ib_n vss vss}}
        {r_bias_n      rppd         {ob_n ib_n vss}}
        {mp_bufc_n     sg13_lv_pmos {out_n ob_n vdd vdd}}
        {mn_bufc_n     sg13_lv_nmos {out_n ob_n vss vss}}
    }

    # PFD: two dynamic halves, ref's and fb's. In each, a falls low on
    # reset and rises again once both the reset and the clock are low; b
    # falls at the clock's rising edge while a is high, and rst pulls a low
    # and b high again. rst is the NOR of the two b nodes, delayed by two
    # inverters of the sized length, ORed with enb, so that en low holds both
    # halves in reset. Each b drives one small inverter, whose output reaches
    # the true output through two inverters and the complement through a pass
    # gate and one inverter, so that the pair crosses together, and two small
    # inverters across the pair hold the crossing. Both halves have the same
    # drivers, and a PMOS gate on dn and on dnb makes up the difference
    # between the pump's UP and DN switch gates, so that the two paths match.
    proc pfd_half {side clock} {
        set a a$side
        set b b$side
        set n n$side
        set k k$side
        return [list \
            [list mp_${side}_clk  sg13_lv_pmos [list $n $clock vdd vdd]] \
            [list mp_${side}_rst  sg13_lv_pmos [list $a rst $n vdd]] \
            [list mn_${side}_rst  sg13_lv_nmos [list $a rst vss vss]] \
            [list mp_${side}_b    sg13_lv_pmos [list $b $a vdd vdd]] \
            [list mn_${side}_clk  sg13_lv_nmos [list $b $clock $k vss]] \
            [list mn_${side}_a    sg13_lv_nmos [list $k $a vss vss]]]
    }

    proc pfd_outputs {side true complement} {
        set b b$side
        set b0 ${side}0
        set b1 ${side}1
        set b2 ${side}2
        return [list \
            [list mp_${side}_buf  sg13_lv_pmos [list $b0 $b vdd vdd]] \
            [list mn_${side}_buf  sg13_lv_nmos [list $b0 $b vss vss]] \
            [list mp_${side}_inv1 sg13_lv_pmos [list $b1 $b0 vdd vdd]] \
            [list mn_${side}_inv1 sg13_lv_nmos [list $b1 $b0 vss vss]] \
            [list mp_${side}_true sg13_lv_pmos [list $true $b1 vdd vdd]] \
            [list mn_${side}_true sg13_lv_nmos [list $true $b1 vss vss]] \
            [list mp_${side}_pass sg13_lv_pmos [list $b2 vss $b0 vdd]] \
            [list mn_${side}_pass sg13_lv_nmos [list $b2 vdd $b0 vss]] \
            [list mp_${side}_comp sg13_lv_pmos [list $complement $b2 vdd vdd]] \
            [list mn_${side}_comp sg13_lv_nmos [list $complement $b2 vss vss]] \
            [list mp_${side}_keept sg13_lv_pmos [list $true $complement vdd vdd]] \
            [list mn_${side}_keept sg13_lv_nmos [list $true $complement vss vss]] \
            [list mp_${side}_keepc sg13_lv_pmos [list $complement $true vdd vdd]] \
            [list mn_${side}_keepc sg13_lv_nmos [list $complement $true vss vss]]]
    }

    dict set cells pfd ports {vdd vss ref fb en up upb dn dnb}
    dict set cells pfd devices [concat \
        [list \
            {mp_en   sg13_lv_pmos {enb en vdd vdd}} \
            {mn_en   sg13_lv_nmos {enb en vss vss}}] \
        [pfd_half u ref] [pfd_half d fb] \
        [list \
            {mp_nor_u  sg13_lv_pmos {rm bu vdd vdd}} \
            {mp_nor_d  sg13_lv_pmos {r0 bd rm vdd}} \
            {mn_nor_u  sg13_lv_nmos {r0 bu vss vss}} \
            {mn_nor_d  sg13_lv_nmos {r0 bd vss vss}} \
            {mp_delay1 sg13_lv_pmos {r1 r0 vdd vdd}} \
            {mn_delay1 sg13_lv_nmos {r1 r0 vss vss}} \
            {mp_delay2 sg13_lv_pmos {r2 r1 vdd vdd}} \
            {mn_delay2 sg13_lv_nmos {r2 r1 vss vss}} \
            {mp_hold_r sg13_lv_pmos {hm r2 vdd vdd}} \
            {mp_hold_e sg13_lv_pmos {r3 enb hm vdd}} \
            {mn_hold_r sg13_lv_nmos {r3 r2 vss vss}} \
            {mn_hold_e sg13_lv_nmos {r3 enb vss vss}} \
            {mp_rst    sg13_lv_pmos {rst r3 vdd vdd}} \
            {mn_rst    sg13_lv_nmos {rst r3 vss vss}}] \
        [pfd_outputs u up upb] [pfd_outputs d dn dnb] \
        [list \
            {mp_d_loadt sg13_lv_pmos {vdd dn vdd vdd}} \
            {mp_d_loadc sg13_lv_pmos {vdd dnb vdd vdd}}]]

    # Divider: a divide-by-five of three flip-flops in true single-phase
    # clocking, twice. In each, q1 = NOR(q2, q3), o2 = NOT q1 and q3 = NOT o2
    # are sampled at the clock's rising edge, with q2 = NOT o2 from a static
    # inverter, which runs 000, 100, 110, 011, 001 in (q1, q2, q3) and falls
    # back into that cycle from the other three states. Each flip-flop holds
    # its input's complement on x while the clock is low, discharges the
    # precharged y at the rising edge when x is high, and drives its output
    # from y while the clock is high. en low forces q1 and q3 low and o2
    # high. The first stage's clock is in_p through a NAND with en and three
    # inverters of growing width, so that it rests low while en is low, and
    # in_n drives an equal NAND and first inverter that load nothing else.
    proc div_flop {stage name inputs output reset} {
        set clock ck$stage
        set x x${stage}$name
        set y y${stage}$name
        set m m${stage}$name
        set n n${stage}$name
        set p p${stage}$name
        set devices {}
        set prefix ${stage}$name

        # Input stage, one latch for each input
        # With two inputs the precharged stage discharges only when both
        # latches hold high, which makes the output the NOR of the inputs
        # without a stack of three PMOS.
        if {[llength $inputs] == 1} {
            lassign $inputs d
            lappend devices [list mp_${prefix}_d sg13_lv_pmos [list $p $d vdd vdd]]
            lappend devices [list mp_${prefix}_ck sg13_lv_pmos [list $x $clock $p vdd]]
            lappend devices [list mn_${prefix}_d sg13_lv_nmos [list $x $d vss vss]]
            lappend devices [list mp_${prefix}_pre sg13_lv_pmos [list $y $clock vdd vdd]]
            lappend devices [list mn_${prefix}_x sg13_lv_nmos [list $y $x $m vss]]
            lappend devices [list mn_${prefix}_ck sg13_lv_nmos [list $m $clock vss vss]]
        } else {
            lassign $inputs a b
            foreach input [list $a $b] tag {a b} {
                lappend devices [list mp_${prefix}_$tag sg13_lv_pmos [list $p$tag $input vdd vdd]]
                lappend devices [list mp_${prefix}_ck$tag sg13_lv_pmos [list $x$tag $clock $p$tag vdd]]
                lappend devices [list mn_${prefix}_$tag sg13_lv_nmos [list $x$tag $input vss vss]]
            }
            lappend devices [list mp_${prefix}_pre sg13_lv_pmos [list $y $clock vdd vdd]]
            lappend devices [list mn_${prefix}_xa sg13_lv_nmos [list $y ${x}a $m vss]]
            lappend devices [list mn_${prefix}_xb sg13_lv_nmos [list $m ${x}b ${m}b vss]]
            lappend devices [list mn_${prefix}_ck sg13_lv_nmos [list ${m}b $clock vss vss]]
        }

        # Output stage with its reset
        if {$reset eq "low"} {
            lappend devices [list mp_${prefix}_en sg13_lv_pmos [list ${p}o enb vdd vdd]]
            lappend devices [list mp_${prefix}_y sg13_lv_pmos [list $output $y ${p}o vdd]]
            lappend devices [list mn_${prefix}_out sg13_lv_nmos [list $output $clock $n vss]]
            lappend devices [list mn_${prefix}_y sg13_lv_nmos [list $n $y vss vss]]
            lappend devices [list mn_${prefix}_rst sg13_lv_nmos [list $output enb vss vss]]
        } else {
            lappend devices [list mp_${prefix}_y sg13_lv_pmos [list $output $y vdd vdd]]
            lappend devices [list mp_${prefix}_rst sg13_lv_pmos [list $output en vdd vdd]]
            lappend devices [list mn_${prefix}_out sg13_lv_nmos [list $output $clock $n vss]]
            lappend devices [list mn_${prefix}_y sg13_lv_nmos [list $n $y ${n}s vss]]
            lappend devices [list mn_${prefix}_en sg13_lv_nmos [list ${n}s en vss vss]]
        }
        return $devices
    }

    proc div_stage {stage} {
        set q1 q1$stage
        set q2 q2$stage
        set q3 q3$stage
        set o2 o2$stage
        return [concat \
            [div_flop $stage f1 [list $q2 $q3] $q1 low] \
            [div_flop $stage f2 [list $q1] $o2 high] \
            [div_flop $stage f3 [list $o2] $q3 low] \
            [list [list mp_${stage}_inv sg13_lv_pmos [list $q2 $o2 vdd vdd]] \
                  [list mn_${stage}_inv sg13_lv_nmos [list $q2 $o2 vss vss]]]]
    }

    dict set cells div ports {vdd vss in_p in_n en fb}
    dict set cells div devices [concat \
        [list \
            {mp_en      sg13_lv_pmos {enb en vdd vdd}} \
            {mn_en      sg13_lv_nmos {enb en vss vss}} \
            {mp_gate_p  sg13_lv_pmos {ckb1 in_p vdd vdd}} \
            {mp_gate_pe sg13_lv_pmos {ckb1 en vdd vdd}} \
            {mn_gate_p  sg13_lv_nmos {ckb1 in_p gp vss}} \
            {mn_gate_pe sg13_lv_nmos {gp en vss vss}} \
            {mp_clock0  sg13_lv_pmos {ck0 ckb1 vdd vdd}} \
            {mn_clock0  sg13_lv_nmos {ck0 ckb1 vss vss}} \
            {mp_clocka  sg13_lv_pmos {cka ck0 vdd vdd}} \
            {mn_clocka  sg13_lv_nmos {cka ck0 vss vss}} \
            {mp_clock1  sg13_lv_pmos {ck1 cka vdd vdd}} \
            {mn_clock1  sg13_lv_nmos {ck1 cka vss vss}} \
            {mp_gate_n  sg13_lv_pmos {dckb in_n vdd vdd}} \
            {mp_gate_ne sg13_lv_pmos {dckb en vdd vdd}} \
            {mn_gate_n  sg13_lv_nmos {dckb in_n gn vss}} \
            {mn_gate_ne sg13_lv_nmos {gn en vss vss}} \
            {mp_dummy0  sg13_lv_pmos {dck dckb vdd vdd}} \
            {mn_dummy0  sg13_lv_nmos {dck dckb vss vss}}] \
        [div_stage 1] \
        [list \
            {mp_clock2b sg13_lv_pmos {ckb2 q31 vdd vdd}} \
            {mn_clock2b sg13_lv_nmos {ckb2 q31 vss vss}} \
            {mp_clock2  sg13_lv_pmos {ck2 ckb2 vdd vdd}} \
            {mn_clock2  sg13_lv_nmos {ck2 ckb2 vss vss}}] \
        [div_stage 2] \
        [list \
            {mp_fbb     sg13_lv_pmos {fbb q32 vdd vdd}} \
            {mn_fbb     sg13_lv_nmos {fbb q32 vss vss}} \
            {mp_fb      sg13_lv_pmos {fb fbb vdd vdd}} \
            {mn_fb      sg13_lv_nmos {fb fbb vss vss}}]]

    # Return one field of a cell, refusing an unknown cell
    proc cell {name field} {
        variable cells
        if {![dict exists $cells $name]} {
            error "amblo: no topology for cell '$name'"
        }
        return [dict get $cells $name $field]
    }
}
