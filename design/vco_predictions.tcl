# amblo size vco -wiring_ff 100
# Predictions of the VCO at each point, keyed by corner, vdd and temp, written by amblo size vco.
# They come from benches/vco.sp run on the sized subcircuit, with 100 fF of estimated wiring
# spread over its internal nets. Frequencies are in GHz, Kvco in GHz/V at 2.5 GHz, the current in mA.

set predictions [dict create]
dict set predictions {tt 1.2 27} {f_high_ghz 4.56649 f_top_ghz 4.85859 f_low_ghz 0.818078 kvco_ghz_v 9.3583 vctrl_target_v 0.593913 idd_ma 1.88299 out_skew_ps 0.0401618 start_ns 0.799813}
dict set predictions {tt 1.08 -40} {f_high_ghz 3.75086 f_top_ghz 3.94185 f_low_ghz 0.644705 kvco_ghz_v 9.41214 vctrl_target_v 0.676723 idd_ma 1.80289 out_skew_ps 0.00584736 start_ns 1.00511}
dict set predictions {tt 1.08 125} {f_high_ghz 3.77753 f_top_ghz 3.87036 f_low_ghz 0.903248 kvco_ghz_v 7.85688 vctrl_target_v 0.553093 idd_ma 1.82528 out_skew_ps 0.00628799 start_ns 0.91922}
dict set predictions {tt 1.32 -40} {f_high_ghz 5.22773 f_top_ghz 6.00802 f_low_ghz 0.862028 kvco_ghz_v 11.0507 vctrl_target_v 0.61577 idd_ma 1.99023 out_skew_ps 0.0255358 start_ns 0.675832}
dict set predictions {tt 1.32 125} {f_high_ghz 5.04169 f_top_ghz 5.35408 f_low_ghz 1.15929 kvco_ghz_v 8.39248 vctrl_target_v 0.494478 idd_ma 2.1692 out_skew_ps 0.0449071 start_ns 0.695228}
dict set predictions {ss_hot 1.08 125} {f_high_ghz 3.0077 f_top_ghz 3.09338 f_low_ghz 0.660734 kvco_ghz_v 5.8745 vctrl_target_v 0.681246 idd_ma 1.909 out_skew_ps 0.325749 start_ns 1.1928}
dict set predictions {ss_hot 1.08 -40} {f_high_ghz 2.97865 f_top_ghz 3.17015 f_low_ghz 0.506223 kvco_ghz_v 7.48204 vctrl_target_v 0.784887 idd_ma 1.88617 out_skew_ps 0.130602 start_ns 1.36627}
dict set predictions {ss_hot 1.32 -40} {f_high_ghz 4.24202 f_top_ghz 5.06811 f_low_ghz 0.709788 kvco_ghz_v 9.89185 vctrl_target_v 0.704644 idd_ma 1.99404 out_skew_ps 0.143931 start_ns 0.856339}
dict set predictions {ss_hot 1.32 125} {f_high_ghz 4.11941 f_top_ghz 4.41427 f_low_ghz 0.856875 kvco_ghz_v 7.68606 vctrl_target_v 0.601714 idd_ma 2.09446 out_skew_ps 0.123644 start_ns 0.867794}
dict set predictions {ff_cold 1.32 -40} {f_high_ghz 6.41084 f_top_ghz 7.17036 f_low_ghz 1.06861 kvco_ghz_v 11.9538 vctrl_target_v 0.523253 idd_ma 2.10757 out_skew_ps 0.00654039 start_ns 0.539886}
dict set predictions {ff_cold 1.08 -40} {f_high_ghz 4.70881 f_top_ghz 4.90067 f_low_ghz 0.812335 kvco_ghz_v 10.4783 vctrl_target_v 0.576639 idd_ma 1.73745 out_skew_ps 0.00744741 start_ns 0.758765}
dict set predictions {ff_cold 1.08 125} {f_low_ghz 1.33939 f_high_ghz 4.66044 f_top_ghz 4.76207 kvco_ghz_v 9.02964 vctrl_target_v 0.446844 idd_ma 1.83385 out_skew_ps 0.104171 start_ns 0.727922}
dict set predictions {ff_cold 1.32 125} {f_low_ghz 1.68041 f_high_ghz 6.0772 f_top_ghz 6.41529 kvco_ghz_v 8.55119 vctrl_target_v 0.395846 idd_ma 2.47907 out_skew_ps 0.0153081 start_ns 0.569485}
dict set predictions {sf_cold 1.08 -40} {f_high_ghz 3.77184 f_top_ghz 4.00113 f_low_ghz 0.659801 kvco_ghz_v 9.74279 vctrl_target_v 0.692126 idd_ma 1.79051 out_skew_ps 0.0117412 start_ns 1.00762}
dict set predictions {sf_cold 1.08 125} {f_high_ghz 3.80145 f_top_ghz 3.91354 f_low_ghz 0.876551 kvco_ghz_v 8.18472 vctrl_target_v 0.573094 idd_ma 1.82264 out_skew_ps 0.0438851 start_ns 0.915851}
dict set predictions {sf_cold 1.32 -40} {f_high_ghz 5.19283 f_top_ghz 6.07273 f_low_ghz 0.900093 kvco_ghz_v 11.3116 vctrl_target_v 0.632992 idd_ma 2.00681 out_skew_ps 0.021583 start_ns 0.676707}
dict set predictions {sf_cold 1.32 125} {f_high_ghz 5.04498 f_top_ghz 5.40179 f_low_ghz 1.13047 kvco_ghz_v 9.06778 vctrl_target_v 0.516384 idd_ma 2.20047 out_skew_ps 0.112655 start_ns 0.693388}
dict set predictions {fs_hot 1.32 125} {f_low_ghz 1.18518 f_high_ghz 4.97965 f_top_ghz 5.24732 kvco_ghz_v 8.52161 vctrl_target_v 0.478155 idd_ma 2.16499 out_skew_ps 0.0070009 start_ns 0.684142}
dict set predictions {fs_hot 1.08 -40} {f_high_ghz 3.69432 f_top_ghz 3.84673 f_low_ghz 0.579326 kvco_ghz_v 9.08351 vctrl_target_v 0.66401 idd_ma 1.83128 out_skew_ps 0.0188354 start_ns 0.98073}
dict set predictions {fs_hot 1.08 125} {f_low_ghz 0.917581 f_high_ghz 3.69571 f_top_ghz 3.7702 kvco_ghz_v 7.40223 vctrl_target_v 0.539306 idd_ma 1.83532 out_skew_ps 0.0568463 start_ns 0.900725}
dict set predictions {fs_hot 1.32 -40} {f_high_ghz 5.24718 f_top_ghz 5.92674 f_low_ghz 0.77986 kvco_ghz_v 10.875 vctrl_target_v 0.600032 idd_ma 1.99195 out_skew_ps 0.00727081 start_ns 0.655862}
