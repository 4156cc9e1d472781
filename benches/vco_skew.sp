* VCO output skew near 2.5 GHz, for the Monte Carlo row

* Enable
* en rises at 0.5 ns from a circuit at its DC point, with no initial condition.
ven en 0 pulse(0 {vdd} 0.5n 20p 20p 1 2)

* Divider clock input stand-in
* One inverter as wide as three of the divider's clocked gates loads each output.
.subckt vco_load in vdd vss
xp o in vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1
xn o in vss vss sg13_lv_nmos w=3u l=0.13u ng=1
.ends

* Two VCOs whose frequencies bracket 2.5 GHz at tt, 1.2 V, 27 C
vdd1 vdd1 0 {vdd}
vc1 vc1 0 0.5
x1 vdd1 0 vc1 en op1 on1 vco
xlp1 op1 vdd1 0 vco_load
xln1 on1 vdd1 0 vco_load

vdd2 vdd2 0 {vdd}
vc2 vc2 0 0.65
x2 vdd2 0 vc2 en op2 on2 vco
xlp2 op2 vdd2 0 vco_load
xln2 on2 vdd2 0 vco_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Run 16 ns and let the post script measure from 8 ns
tran 10p 16n 0 10p

* Write the waveforms for the post script, which measures them
wrdata vco_skew_waves.txt v(en) v(op1) v(on1) i(vdd1) v(op2) v(on2) i(vdd2)
echo vco skew bench: waveforms written
.endc

.end
