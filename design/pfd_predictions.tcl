# amblo size pfd
# Predictions of the pfd at each point, keyed by corner, vdd and temp, written by amblo size pfd.
# They come from benches/pfd.sp run on the sized schematic without wiring. Times are in ps.

set predictions [dict create]
dict set predictions {tt 1.2 27} {pulse_ps 408.093 width_error_ps 4.98657 complement_skew_ps 16.7153 idd_ua 45.8146}
dict set predictions {tt 1.08 -40} {pulse_ps 472.095 width_error_ps 7.42755 complement_skew_ps 25.7202 idd_ua 40.1511}
dict set predictions {tt 1.08 125} {pulse_ps 534.325 width_error_ps 7.29345 complement_skew_ps 21.6001 idd_ua 41.6061}
dict set predictions {tt 1.32 -40} {pulse_ps 321.927 width_error_ps 3.84695 complement_skew_ps 13.4255 idd_ua 50.8354}
dict set predictions {tt 1.32 125} {pulse_ps 392.474 width_error_ps 4.77388 complement_skew_ps 12.9555 idd_ua 52.9451}
dict set predictions {ss_hot 1.08 125} {pulse_ps 639.101 width_error_ps 8.65922 complement_skew_ps 29.3776 idd_ua 39.6475}
dict set predictions {ss_hot 1.08 -40} {pulse_ps 566.574 width_error_ps 7.83515 complement_skew_ps 34.1173 idd_ua 38.6939}
dict set predictions {ss_hot 1.32 -40} {pulse_ps 367.605 width_error_ps 5.44946 complement_skew_ps 16.0978 idd_ua 48.8126}
dict set predictions {ss_hot 1.32 125} {pulse_ps 453.352 width_error_ps 5.16206 complement_skew_ps 16.1054 idd_ua 50.1897}
dict set predictions {ff_cold 1.32 -40} {pulse_ps 279.375 width_error_ps 3.15327 complement_skew_ps 11.3263 idd_ua 52.9993}
dict set predictions {ff_cold 1.08 -40} {pulse_ps 392.819 width_error_ps 5.59851 complement_skew_ps 19.6843 idd_ua 41.8292}
dict set predictions {ff_cold 1.08 125} {pulse_ps 450.699 width_error_ps 5.6948 complement_skew_ps 16.8094 idd_ua 44.1519}
dict set predictions {ff_cold 1.32 125} {pulse_ps 343.179 width_error_ps 5.19393 complement_skew_ps 10.6299 idd_ua 56.3526}
dict set predictions {sf_cold 1.08 -40} {pulse_ps 469.859 width_error_ps 8.20584 complement_skew_ps 27.0518 idd_ua 40.1477}
dict set predictions {sf_cold 1.08 125} {pulse_ps 532.379 width_error_ps 7.96659 complement_skew_ps 20.0107 idd_ua 41.7332}
dict set predictions {sf_cold 1.32 -40} {pulse_ps 321.314 width_error_ps 4.45007 complement_skew_ps 12.9921 idd_ua 50.9001}
dict set predictions {sf_cold 1.32 125} {pulse_ps 391.956 width_error_ps 5.18379 complement_skew_ps 12.1135 idd_ua 53.1071}
dict set predictions {fs_hot 1.32 125} {pulse_ps 394.868 width_error_ps 4.70843 complement_skew_ps 14.6448 idd_ua 52.7843}
dict set predictions {fs_hot 1.08 -40} {pulse_ps 475.392 width_error_ps 6.88689 complement_skew_ps 25.2631 idd_ua 40.2502}
dict set predictions {fs_hot 1.08 125} {pulse_ps 540.127 width_error_ps 7.23383 complement_skew_ps 22.6259 idd_ua 41.5178}
dict set predictions {fs_hot 1.32 -40} {pulse_ps 322.046 width_error_ps 3.32865 complement_skew_ps 13.3426 idd_ua 50.7622}
