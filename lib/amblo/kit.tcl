# Kit device facts

namespace eval ::amblo::kit {
    variable devices [dict create]

    # Each kind gives its symbol in the kit's xschem library, the symbol's pins
    # in the order of the topology's terminals, the size keys with their
    # minimums in um (counts for ng and b), and the keys that must be integers.

    # lv MOS
    # Activ width 0.15 um from the SG13G2 Layout Rules, section 5.5 Activ, rule
    # Act.a, and gate length 0.13 um from section 5.8 GatPoly, rule Gat.a. The
    # Magic generators of the kit use the same wmin and lmin.
    foreach kind {sg13_lv_nmos sg13_lv_pmos} {
        dict set devices $kind [dict create \
            class mos \
            symbol sg13g2_pr/$kind.sym \
            model $kind \
            pins {D G S B} \
            minimum {w 0.15 l 0.13 ng 1} \
            integers {ng}]
    }
    unset kind

    # MIM capacitor
    # The layout rules allow a MIM of 1.14 um width (section 6.11 MIM, rule
    # MIM.a), but the kit's Magic generator clamps anything under 2 um to 2 um,
    # so 2 um is the minimum that lays out as sized.
    # A MIM may give a count m of equal units in parallel, one when it gives none.
    dict set devices cap_cmim [dict create \
        class cap \
        symbol sg13g2_pr/cap_cmim.sym \
        model cap_cmim \
        pins {c0 c1} \
        minimum {w 2.0 l 2.0 m 1} \
        integers {m} \
        defaults {m 1}]

    # Poly resistor
    # Width 0.5 um from section 6.3 Rppd, rule Rppd.a. Length 0.5 um is the
    # kit's Magic generator lmin, which matches rule Rppd.e for the salicide
    # block. The third terminal is the body, which the symbol takes as a
    # property and not as a pin.
    dict set devices rppd [dict create \
        class res \
        symbol sg13g2_pr/rppd.sym \
        model rppd \
        pins {P M body} \
        minimum {w 0.5 l 0.5 b 0} \
        integers {b}]

    # Return the kit folder
    proc root {} {
        global env
        set base /opt/pdk
        if {[info exists env(PDK_ROOT)] && $env(PDK_ROOT) ne ""} {
            set base $env(PDK_ROOT)
        }
        return [file join $base ihp-sg13g2]
    }

    # Return the facts of one device kind
    proc device {kind} {
        variable devices
        if {![dict exists $devices $kind]} {
            error "amblo: unknown device '$kind', the kit has [join [dict keys $devices] {, }]"
        }
        set facts [dict get $devices $kind]
        dict set facts terminals [llength [dict get $facts pins]]
        return $facts
    }

    # List the known kinds
    proc kinds {} {
        variable devices
        return [dict keys $devices]
    }
}
