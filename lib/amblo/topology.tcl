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

    # Return one field of a cell, refusing an unknown cell
    proc cell {name field} {
        variable cells
        if {![dict exists $cells $name]} {
            error "amblo: no topology for cell '$name'"
        }
        return [dict get $cells $name $field]
    }
}
