* Nine fb periods of 25 cycles at 2.5 GHz but the last, which holds 26
* Written by tests/cases/div_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
vout out_p 0 pulse(0 {vdd} 2.19e-09 20p 20p 1.8e-10 4e-10)
rout out_p 0 1k
vfb fb 0 pwl(0 0 2.29e-09 0 2.31e-09 {vdd} 4.3e-09 {vdd} 4.32e-09 0 1.229e-08 0 1.231e-08 {vdd} 1.43e-08 {vdd} 1.432e-08 0 2.229e-08 0 2.231e-08 {vdd} 2.43e-08 {vdd} 2.432e-08 0 3.229e-08 0 3.231e-08 {vdd} 3.43e-08 {vdd} 3.432e-08 0 4.229e-08 0 4.231e-08 {vdd} 4.43e-08 {vdd} 4.432e-08 0 5.229e-08 0 5.231e-08 {vdd} 5.43e-08 {vdd} 5.432e-08 0 6.229e-08 0 6.231e-08 {vdd} 6.43e-08 {vdd} 6.432e-08 0 7.229e-08 0 7.231e-08 {vdd} 7.43e-08 {vdd} 7.432e-08 0 8.229e-08 0 8.231e-08 {vdd} 8.43e-08 {vdd} 8.432e-08 0 9.269e-08 0 9.271e-08 {vdd} 9.47e-08 {vdd} 9.472e-08 0)
rfb fb 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 9.52e-08 0 10p
wrdata div_vco_waves.txt v(out_p) v(fb)
.endc
.end
