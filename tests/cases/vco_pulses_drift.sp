* A ring still speeding up at 0.3 V, and one that stops at vdd
* Written by tests/cases/vco_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)
vdd1 vdd1 0 {vdd}
rload1 vdd1 0 1k
va1 a1 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 4.8e-10 1e-09)
vb1 b1 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 4.34545e-10 9.09091e-10)
bop1 op1 0 v = time < 9n ? v(a1) : v(b1)
bon1 on1 0 v = time < 9n ? v(a1) : v(b1)
vdd2 vdd2 0 {vdd}
rload2 vdd2 0 1k
vop2 op2 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 3.13333e-10 6.66667e-10)
von2 on2 0 pulse(0 {vdd} 1.33333e-09 2e-11 2e-11 3.13333e-10 6.66667e-10)
vdd3 vdd3 0 {vdd}
rload3 vdd3 0 1k
vop3 op3 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 2.3e-10 5e-10)
von3 on3 0 pulse(0 {vdd} 1.25e-09 2e-11 2e-11 2.3e-10 5e-10)
vdd4 vdd4 0 {vdd}
rload4 vdd4 0 1k
vop4 op4 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.88333e-10 4.16667e-10)
von4 on4 0 pulse(0 {vdd} 1.20833e-09 2e-11 2e-11 1.88333e-10 4.16667e-10)
vdd5 vdd5 0 {vdd}
rload5 vdd5 0 1k
vop5 op5 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.72308e-10 3.84615e-10)
von5 on5 0 pulse(0 {vdd} 1.19231e-09 2e-11 2e-11 1.72308e-10 3.84615e-10)
vdd6 vdd6 0 {vdd}
rload6 vdd6 0 1k
vop6 op6 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.46667e-10 3.33333e-10)
von6 on6 0 pulse(0 {vdd} 1.16667e-09 2e-11 2e-11 1.46667e-10 3.33333e-10)
vdd7 vdd7 0 {vdd}
rload7 vdd7 0 1k
vop7 op7 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.22857e-10 2.85714e-10)
von7 on7 0 pulse(0 {vdd} 1.14286e-09 2e-11 2e-11 1.22857e-10 2.85714e-10)
vdd8 vdd8 0 {vdd}
rload8 vdd8 0 1k
vc8 c8 0 pulse(0 {vdd} 1e-09 2e-11 2e-11 1.05e-10 2.5e-10)
bop8 op8 0 v = time < 10n ? v(c8) : 0
bon8 on8 0 v = 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 10p 1.2e-08 0 10p
wrdata vco_waves.txt v(en) v(op1) v(on1) i(vdd1) v(op2) v(on2) i(vdd2) v(op3) v(on3) i(vdd3) v(op4) v(on4) i(vdd4) v(op5) v(on5) i(vdd5) v(op6) v(on6) i(vdd6) v(op7) v(on7) i(vdd7) v(op8) v(on8) i(vdd8)
.endc
.end
