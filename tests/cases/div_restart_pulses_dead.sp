* fb held low while out_p runs at 0.8 GHz
* Written by tests/cases/div_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
vout out_p 0 pulse(0 {vdd} 2.615e-09 20p 20p 6.05e-10 1.25e-09)
rout out_p 0 1k
vfb fb 0 pwl(0 0)
rfb fb 0 1k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 5e-08 0 10p
wrdata div_restart_waves.txt v(out_p) v(fb)
.endc
.end
