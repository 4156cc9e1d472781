* VCO band, gain, start and output skew

* Enable
* en rises at 0.5 ns from a circuit at its DC point, with no initial condition.
ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)

* Divider clock input stand-in
* One inverter as wide as three of the divider's clocked gates loads each output.
.subckt vco_load in vdd vss
xp o in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn o in vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends

* One VCO for each control step
* Each has its own supply so that its current can be read alone.
vdd1 vdd1 0 {vdd}
vc1 vc1 0 0.3
x1 vdd1 0 vc1 en op1 on1 vco
xlp1 op1 vdd1 0 vco_load
xln1 on1 vdd1 0 vco_load

vdd2 vdd2 0 {vdd}
vc2 vc2 0 0.4
x2 vdd2 0 vc2 en op2 on2 vco
xlp2 op2 vdd2 0 vco_load
xln2 on2 vdd2 0 vco_load

vdd3 vdd3 0 {vdd}
vc3 vc3 0 0.5
x3 vdd3 0 vc3 en op3 on3 vco
xlp3 op3 vdd3 0 vco_load
xln3 on3 vdd3 0 vco_load

vdd4 vdd4 0 {vdd}
vc4 vc4 0 0.6
x4 vdd4 0 vc4 en op4 on4 vco
xlp4 op4 vdd4 0 vco_load
xln4 on4 vdd4 0 vco_load

vdd5 vdd5 0 {vdd}
vc5 vc5 0 0.7
x5 vdd5 0 vc5 en op5 on5 vco
xlp5 op5 vdd5 0 vco_load
xln5 on5 vdd5 0 vco_load

vdd6 vdd6 0 {vdd}
vc6 vc6 0 0.8
x6 vdd6 0 vc6 en op6 on6 vco
xlp6 op6 vdd6 0 vco_load
xln6 on6 vdd6 0 vco_load

vdd7 vdd7 0 {vdd}
vc7 vc7 0 0.9
x7 vdd7 0 vc7 en op7 on7 vco
xlp7 op7 vdd7 0 vco_load
xln7 on7 vdd7 0 vco_load

vdd8 vdd8 0 {vdd}
vc8 vc8 0 {vdd}
x8 vdd8 0 vc8 en op8 on8 vco
xlp8 op8 vdd8 0 vco_load
xln8 on8 vdd8 0 vco_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Hold the step at 10 ps, so that a 9 GHz output has 11 points a period.
* Run 12 ns, and let the post script measure from 6 ns. The steps from
* 0.6 V up have settled by then at every point, while the lower ones may
* still be slowing down at cold points. The post script then takes the
* 0.3 V step's later frequency as an upper bound.
tran 10p 12n 0 10p

* Write the waveforms for the post script, which measures them
wrdata vco_waves.txt v(en) v(op1) v(on1) i(vdd1) v(op2) v(on2) i(vdd2) v(op3) v(on3) i(vdd3) v(op4) v(on4) i(vdd4) v(op5) v(on5) i(vdd5) v(op6) v(on6) i(vdd6) v(op7) v(on7) i(vdd7) v(op8) v(on8) i(vdd8)
echo vco bench: waveforms written
.endc

.end
