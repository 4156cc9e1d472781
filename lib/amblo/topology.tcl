# Cell topologies

namespace eval ::amblo::topology {
    variable cells [dict create]

    # Each device is {name kind terminals}. MOS terminals are drain, gate, source
    # and bulk; a cap_cmim's are its top plate then its bottom plate; an rppd's are
    # its two ends then its body.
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
        {mn_dn_dump     sg13_lv_nmos {vdd dnb cdm vss}}
        {mp_up_fix      sg13_lv_pmos {sum vbp vdd vdd}}
        {mp_up_trim     sg13_lv_pmos {sum vtrim vdd vdd}}
        {mp_up_cas      sg13_lv_pmos {cum vcp sum vdd}}
        {mp_up_sw       sg13_lv_pmos {out upb cum vdd}}
        {mp_up_dump     sg13_lv_pmos {vss up cum vdd}}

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

    # Return one field of a cell, refusing an unknown cell
    proc cell {name field} {
        variable cells
        if {![dict exists $cells $name]} {
            error "amblo: no topology for cell '$name'"
        }
        return [dict get $cells $name $field]
    }
}
