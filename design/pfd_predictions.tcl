# amblo size pfd
# Predictions of the pfd at each point, keyed by corner, vdd and temp, written by amblo size pfd.
# They come from benches/pfd.sp run on the sized schematic without wiring. Times are in ps.

set predictions [dict create]
dict set predictions {tt 1.2 27} {pulse_ps 398.546 width_error_ps 13.4268 complement_skew_ps 7.42645 idd_ua 92.7469}
dict set predictions {tt 1.08 -40} {pulse_ps 460.661 width_error_ps 18.997 complement_skew_ps 7.54831 idd_ua 79.5425}
dict set predictions {tt 1.08 125} {pulse_ps 532.017 width_error_ps 15.4863 complement_skew_ps 11.1727 idd_ua 86.2806}
dict set predictions {tt 1.32 -40} {pulse_ps 311.538 width_error_ps 12.4594 complement_skew_ps 6.60106 idd_ua 102.458}
dict set predictions {tt 1.32 125} {pulse_ps 390.099 width_error_ps 10.6936 complement_skew_ps 10.6976 idd_ua 113.936}
dict set predictions {ss_hot 1.08 125} {pulse_ps 637.783 width_error_ps 17.7143 complement_skew_ps 11.121 idd_ua 80.2759}
dict set predictions {ss_hot 1.08 -40} {pulse_ps 555.77 width_error_ps 22.3391 complement_skew_ps 6.03869 idd_ua 76.0577}
dict set predictions {ss_hot 1.32 -40} {pulse_ps 360.729 width_error_ps 15.252 complement_skew_ps 7.48982 idd_ua 97.3972}
dict set predictions {ss_hot 1.32 125} {pulse_ps 451.781 width_error_ps 13.153 complement_skew_ps 11.4609 idd_ua 104.671}
dict set predictions {ff_cold 1.32 -40} {pulse_ps 274.134 width_error_ps 9.65276 complement_skew_ps 7.18067 idd_ua 109.152}
dict set predictions {ff_cold 1.08 -40} {pulse_ps 387.529 width_error_ps 12.3523 complement_skew_ps 7.71366 idd_ua 83.9166}
dict set predictions {ff_cold 1.08 125} {pulse_ps 455.22 width_error_ps 10.4609 complement_skew_ps 10.9741 idd_ua 94.7091}
dict set predictions {ff_cold 1.32 125} {pulse_ps 345.675 width_error_ps 9.02101 complement_skew_ps 10.541 idd_ua 125.803}
dict set predictions {sf_cold 1.08 -40} {pulse_ps 473.763 width_error_ps 15.4415 complement_skew_ps 13.3702 idd_ua 80.7381}
dict set predictions {sf_cold 1.08 125} {pulse_ps 548.734 width_error_ps 13.133 complement_skew_ps 12.2571 idd_ua 87.4633}
dict set predictions {sf_cold 1.32 -40} {pulse_ps 323.793 width_error_ps 9.67712 complement_skew_ps 7.99414 idd_ua 103.649}
dict set predictions {sf_cold 1.32 125} {pulse_ps 402.83 width_error_ps 9.47032 complement_skew_ps 9.87355 idd_ua 115.247}
dict set predictions {fs_hot 1.32 125} {pulse_ps 382.056 width_error_ps 12.8889 complement_skew_ps 13.4201 idd_ua 112.892}
dict set predictions {fs_hot 1.08 -40} {pulse_ps 451.53 width_error_ps 22.8522 complement_skew_ps 9.14129 idd_ua 79.0301}
dict set predictions {fs_hot 1.08 125} {pulse_ps 522.369 width_error_ps 17.6989 complement_skew_ps 11.2405 idd_ua 85.5465}
dict set predictions {fs_hot 1.32 -40} {pulse_ps 304.211 width_error_ps 14.4844 complement_skew_ps 7.5454 idd_ua 101.67}
