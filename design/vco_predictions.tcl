# amblo size vco -wiring_ff 100
# Predictions of the VCO at each point, keyed by corner, vdd and temp, written by amblo size vco.
# They come from benches/vco.sp run on the sized subcircuit, with 100 fF of estimated wiring
# spread over its internal nets. Frequencies are in GHz, Kvco in GHz/V at 2.5 GHz, the current in mA.

set predictions [dict create]
dict set predictions {tt 1.2 27} {f_low_ghz 0.773962 f_high_ghz 4.56683 f_top_ghz 4.85891 kvco_ghz_v 9.36058 vctrl_target_v 0.593908 idd_ma 1.88112 out_skew_ps 0.0322479 start_ns 0.799813}
dict set predictions {tt 1.08 -40} {f_low_ghz 0.599742 f_high_ghz 3.75102 f_top_ghz 3.94149 kvco_ghz_v 9.41208 vctrl_target_v 0.676722 idd_ma 1.80341 out_skew_ps 0.0438704 start_ns 1.00511}
dict set predictions {tt 1.08 125} {f_low_ghz 0.868 f_high_ghz 3.77729 f_top_ghz 3.87045 kvco_ghz_v 7.85579 vctrl_target_v 0.553081 idd_ma 1.82804 out_skew_ps 0.0132154 start_ns 0.91922}
dict set predictions {tt 1.32 -40} {f_low_ghz 0.813608 f_high_ghz 5.22759 f_top_ghz 6.00749 kvco_ghz_v 11.0528 vctrl_target_v 0.615766 idd_ma 1.98922 out_skew_ps 0.0471018 start_ns 0.675832}
dict set predictions {tt 1.32 125} {f_low_ghz 1.11914 f_high_ghz 5.04141 f_top_ghz 5.35432 kvco_ghz_v 8.4066 vctrl_target_v 0.494474 idd_ma 2.15804 out_skew_ps 0.0416452 start_ns 0.695228}
dict set predictions {ss_hot 1.08 125} {f_low_ghz 0.615658 f_high_ghz 3.00767 f_top_ghz 3.09336 kvco_ghz_v 5.87551 vctrl_target_v 0.68124 idd_ma 1.90802 out_skew_ps 0.00431444 start_ns 1.1928}
dict set predictions {ss_hot 1.08 -40} {f_low_ghz 0.472777 f_high_ghz 2.97848 f_top_ghz 3.17012 kvco_ghz_v 7.48147 vctrl_target_v 0.784897 idd_ma 1.88348 out_skew_ps 0.0494892 start_ns 1.36627}
dict set predictions {ss_hot 1.32 -40} {f_low_ghz 0.662749 f_high_ghz 4.24259 f_top_ghz 5.06787 kvco_ghz_v 9.89285 vctrl_target_v 0.704647 idd_ma 1.99929 out_skew_ps 0.037857 start_ns 0.856339}
dict set predictions {ss_hot 1.32 125} {f_low_ghz 0.810583 f_high_ghz 4.11943 f_top_ghz 4.41403 kvco_ghz_v 7.68512 vctrl_target_v 0.601735 idd_ma 2.09078 out_skew_ps 0.0191553 start_ns 0.867794}
dict set predictions {ff_cold 1.32 -40} {f_low_ghz 1.0064 f_high_ghz 6.40989 f_top_ghz 7.16912 kvco_ghz_v 11.9483 vctrl_target_v 0.523269 idd_ma 2.1039 out_skew_ps 0.0528685 start_ns 0.539886}
dict set predictions {ff_cold 1.08 -40} {f_low_ghz 0.757881 f_high_ghz 4.70878 f_top_ghz 4.90033 kvco_ghz_v 10.4793 vctrl_target_v 0.576634 idd_ma 1.73789 out_skew_ps 0.0244774 start_ns 0.758765}
dict set predictions {ff_cold 1.08 125} {f_low_ghz 1.32851 f_high_ghz 4.66062 f_top_ghz 4.76207 kvco_ghz_v 9.02485 vctrl_target_v 0.446815 idd_ma 1.83404 out_skew_ps 0.0214464 start_ns 0.727922}
dict set predictions {ff_cold 1.32 125} {f_low_ghz 1.66995 f_high_ghz 6.0768 f_top_ghz 6.41567 kvco_ghz_v 8.65672 vctrl_target_v 0.395885 idd_ma 2.48368 out_skew_ps 0.0214371 start_ns 0.569485}
dict set predictions {sf_cold 1.08 -40} {f_low_ghz 0.613362 f_high_ghz 3.77201 f_top_ghz 4.00107 kvco_ghz_v 9.74306 vctrl_target_v 0.692123 idd_ma 1.78979 out_skew_ps 0.0388175 start_ns 1.00762}
dict set predictions {sf_cold 1.08 125} {f_low_ghz 0.835595 f_high_ghz 3.80152 f_top_ghz 3.91367 kvco_ghz_v 8.18134 vctrl_target_v 0.573075 idd_ma 1.82427 out_skew_ps 0.0149665 start_ns 0.915851}
dict set predictions {sf_cold 1.32 -40} {f_low_ghz 0.844148 f_high_ghz 5.1927 f_top_ghz 6.07247 kvco_ghz_v 11.3131 vctrl_target_v 0.632991 idd_ma 2.0029 out_skew_ps 0.0527062 start_ns 0.676707}
dict set predictions {sf_cold 1.32 125} {f_low_ghz 1.07689 f_high_ghz 5.04465 f_top_ghz 5.40174 kvco_ghz_v 9.06723 vctrl_target_v 0.516386 idd_ma 2.19378 out_skew_ps 0.0387478 start_ns 0.693388}
dict set predictions {fs_hot 1.32 125} {f_low_ghz 1.16023 f_high_ghz 4.97931 f_top_ghz 5.24732 kvco_ghz_v 8.52526 vctrl_target_v 0.478148 idd_ma 2.16303 out_skew_ps 0.0210784 start_ns 0.684142}
dict set predictions {fs_hot 1.08 -40} {f_low_ghz 0.536036 f_high_ghz 3.69445 f_top_ghz 3.84677 kvco_ghz_v 9.08371 vctrl_target_v 0.664008 idd_ma 1.83119 out_skew_ps 0.0486654 start_ns 0.98073}
dict set predictions {fs_hot 1.08 125} {f_low_ghz 0.894869 f_high_ghz 3.69599 f_top_ghz 3.76997 kvco_ghz_v 7.4007 vctrl_target_v 0.539312 idd_ma 1.84149 out_skew_ps 0.00901347 start_ns 0.900725}
dict set predictions {fs_hot 1.32 -40} {f_low_ghz 0.735267 f_high_ghz 5.24691 f_top_ghz 5.92708 kvco_ghz_v 10.872 vctrl_target_v 0.600032 idd_ma 1.99125 out_skew_ps 0.0319562 start_ns 0.655862}
