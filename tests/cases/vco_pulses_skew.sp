* Skew bench: 2.2 GHz and 2.8 GHz, out_n 1.5 ps early
* Written by tests/cases/vco_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)
vdd1 vdd1 0 {vdd}
rload1 vdd1 0 1k
vop1 op1 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 2.07273e-10 4.54545e-10)
von1 on1 0 pulse(0 {vdd} 1.22577e-09 2e-11 2e-11 2.07273e-10 4.54545e-10)
vdd2 vdd2 0 {vdd}
rload2 vdd2 0 1k
vop2 op2 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.58571e-10 3.57143e-10)
von2 on2 0 pulse(0 {vdd} 1.17707e-09 2e-11 2e-11 1.58571e-10 3.57143e-10)
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 16n 0 10p
wrdata vco_skew_waves.txt v(en) v(op1) v(on1) i(vdd1) v(op2) v(on2) i(vdd2)
.endc
.end
