* Two fb periods of 25 cycles at 0.8 GHz, as the bench stops
* Written by tests/cases/div_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
vout out_p 0 pulse(0 {vdd} 2.615e-09 20p 20p 6.05e-10 1.25e-09)
rout out_p 0 1k
vfb fb 0 pwl(0 0 2.9275e-09 0 2.9475e-09 {vdd} 4.9375e-09 {vdd} 4.9575e-09 0 3.41775e-08 0 3.41975e-08 {vdd} 3.61875e-08 {vdd} 3.62075e-08 0 6.54275e-08 0 6.54475e-08 {vdd} 6.74375e-08 {vdd} 6.74575e-08 0)
rfb fb 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 6.79375e-08 0 10p
wrdata div_restart_waves.txt v(out_p) v(fb)
.endc
.end
