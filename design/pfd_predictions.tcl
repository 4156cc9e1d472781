# amblo size pfd
# Predictions of the pfd at each point, keyed by corner, vdd and temp, written by amblo size pfd.
# They come from benches/pfd.sp run on the sized schematic without wiring. Times are in ps.

set predictions [dict create]
dict set predictions {tt 1.2 27} {pulse_ps 408.209 width_error_ps 5.28841 complement_skew_ps 16.2392 idd_ua 54.0912}
dict set predictions {tt 1.08 -40} {pulse_ps 474.12 width_error_ps 6.5437 complement_skew_ps 23.5029 idd_ua 47.2296}
dict set predictions {tt 1.08 125} {pulse_ps 536.595 width_error_ps 6.79582 complement_skew_ps 19.8154 idd_ua 49.1928}
dict set predictions {tt 1.32 -40} {pulse_ps 322.591 width_error_ps 3.96429 complement_skew_ps 13.6203 idd_ua 59.9509}
dict set predictions {tt 1.32 125} {pulse_ps 394.275 width_error_ps 3.90044 complement_skew_ps 12.8107 idd_ua 62.5715}
dict set predictions {ss_hot 1.08 125} {pulse_ps 641.189 width_error_ps 8.28351 complement_skew_ps 24.9219 idd_ua 46.8247}
dict set predictions {ss_hot 1.08 -40} {pulse_ps 568.583 width_error_ps 7.26945 complement_skew_ps 29.8843 idd_ua 45.3573}
dict set predictions {ss_hot 1.32 -40} {pulse_ps 367.577 width_error_ps 5.39137 complement_skew_ps 15.7923 idd_ua 57.5704}
dict set predictions {ss_hot 1.32 125} {pulse_ps 454.165 width_error_ps 5.57968 complement_skew_ps 15.0218 idd_ua 59.5193}
dict set predictions {ff_cold 1.32 -40} {pulse_ps 279.854 width_error_ps 4.48643 complement_skew_ps 11.1614 idd_ua 62.4649}
dict set predictions {ff_cold 1.08 -40} {pulse_ps 395.204 width_error_ps 5.16109 complement_skew_ps 17.6358 idd_ua 49.3425}
dict set predictions {ff_cold 1.08 125} {pulse_ps 454.186 width_error_ps 5.25238 complement_skew_ps 15.7333 idd_ua 52.1206}
dict set predictions {ff_cold 1.32 125} {pulse_ps 344.25 width_error_ps 4.21972 complement_skew_ps 10.9368 idd_ua 66.3209}
dict set predictions {sf_cold 1.08 -40} {pulse_ps 477.401 width_error_ps 7.84709 complement_skew_ps 22.9039 idd_ua 47.4963}
dict set predictions {sf_cold 1.08 125} {pulse_ps 539.454 width_error_ps 8.01907 complement_skew_ps 21.967 idd_ua 49.5131}
dict set predictions {sf_cold 1.32 -40} {pulse_ps 324.73 width_error_ps 4.36208 complement_skew_ps 14.5398 idd_ua 60.1947}
dict set predictions {sf_cold 1.32 125} {pulse_ps 396.213 width_error_ps 4.85203 complement_skew_ps 15.0919 idd_ua 62.898}
dict set predictions {fs_hot 1.32 125} {pulse_ps 394.007 width_error_ps 3.39419 complement_skew_ps 13.764 idd_ua 62.3205}
dict set predictions {fs_hot 1.08 -40} {pulse_ps 471.894 width_error_ps 5.21186 complement_skew_ps 22.3212 idd_ua 47.1687}
dict set predictions {fs_hot 1.08 125} {pulse_ps 537.438 width_error_ps 6.31068 complement_skew_ps 21.2351 idd_ua 48.9866}
dict set predictions {fs_hot 1.32 -40} {pulse_ps 320.352 width_error_ps 3.6886 complement_skew_ps 12.803 idd_ua 59.7897}
