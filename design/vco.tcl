# amblo size vco -wiring_ff 100
# Sizes of the VCO, written by amblo size vco. Rebuild them with the command above instead of editing them.

set vco [dict create]
dict set vco slowest {ss_hot 1.08 -40}
dict set vco leakiest {ff_cold 1.32 125}
dict set vco feed_width {369.8}
dict set vco diode_current {0.0001857}
dict set vco converter_gate {0.838}
dict set vco degeneration {303.6}
dict set vco keep {3200.0}
dict set vco converter_fingers {1}
dict set vco low_current {0.0003604}

set sizes [dict create]
dict set sizes vco c_couple_n {w 9 l 9 m 1}
dict set sizes vco c_couple_p {w 9 l 9 m 1}
dict set sizes vco mn_bufa_n {w 3 l 0.13 ng 1}
dict set sizes vco mn_bufa_p {w 3 l 0.13 ng 1}
dict set sizes vco mn_bufb_n {w 5 l 0.13 ng 1}
dict set sizes vco mn_bufb_p {w 5 l 0.13 ng 1}
dict set sizes vco mn_bufc_n {w 5 l 0.13 ng 1}
dict set sizes vco mn_bufc_p {w 5 l 0.13 ng 1}
dict set sizes vco mn_conv {w 4 l 0.13 ng 1}
dict set sizes vco mn_conv_sw {w 4 l 0.13 ng 2}
dict set sizes vco mn_drv1n {w 6 l 0.13 ng 1}
dict set sizes vco mn_drv1p {w 6 l 0.13 ng 1}
dict set sizes vco mn_drv2n {w 6 l 0.13 ng 1}
dict set sizes vco mn_drv2p {w 6 l 0.13 ng 1}
dict set sizes vco mn_en {w 1 l 0.13 ng 1}
dict set sizes vco mn_hold {w 2 l 0.13 ng 1}
dict set sizes vco mn_hold_dummy {w 2 l 0.13 ng 1}
dict set sizes vco mn_lat1n {w 3.75 l 0.13 ng 1}
dict set sizes vco mn_lat1p {w 3.75 l 0.13 ng 1}
dict set sizes vco mn_lat2n {w 3.75 l 0.13 ng 1}
dict set sizes vco mn_lat2p {w 3.75 l 0.13 ng 1}
dict set sizes vco mn_preset {w 1 l 8 ng 1}
dict set sizes vco mp_bufa_n {w 6 l 0.13 ng 1}
dict set sizes vco mp_bufa_p {w 6 l 0.13 ng 1}
dict set sizes vco mp_bufb_n {w 10 l 0.13 ng 1}
dict set sizes vco mp_bufb_p {w 10 l 0.13 ng 1}
dict set sizes vco mp_bufc_n {w 10 l 0.13 ng 1}
dict set sizes vco mp_bufc_p {w 10 l 0.13 ng 1}
dict set sizes vco mp_diode {w 24 l 0.13 ng 1}
dict set sizes vco mp_drv1n {w 12 l 0.13 ng 1}
dict set sizes vco mp_drv1p {w 12 l 0.13 ng 1}
dict set sizes vco mp_drv2n {w 12 l 0.13 ng 1}
dict set sizes vco mp_drv2p {w 12 l 0.13 ng 1}
dict set sizes vco mp_en {w 2 l 0.13 ng 1}
dict set sizes vco mp_feed {w 24 l 0.13 ng 16}
dict set sizes vco mp_hold {w 2 l 0.13 ng 1}
dict set sizes vco mp_hold_dummy {w 2 l 0.13 ng 1}
dict set sizes vco mp_lat1n {w 7.5 l 0.13 ng 1}
dict set sizes vco mp_lat1p {w 7.5 l 0.13 ng 1}
dict set sizes vco mp_lat2n {w 7.5 l 0.13 ng 1}
dict set sizes vco mp_lat2p {w 7.5 l 0.13 ng 1}
dict set sizes vco r_bias_n {w 0.5 l 20 b 0}
dict set sizes vco r_bias_p {w 0.5 l 20 b 0}
dict set sizes vco r_deg {w 1 l 0.910 b 0}
dict set sizes vco r_keep {w 1 l 12.185 b 0}
