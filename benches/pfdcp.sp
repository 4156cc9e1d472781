* PFD and charge pump: offset and gain

* Supply, enable and bias
* en rises at 2 ns. Each pump sinks its own 10 uA bias at the corner's scale.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2n 0 2.02n {vdd})

* Reference and feedback
* ref rises every 10 ns from 5 ns. fb follows two cycles in phase, then one
* cycle each at -20 ps, 20 ps and 1000 ps.
vref ref 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
vfb fb 0 pwl(0 0 5n 0 5.03n {vdd} 10n {vdd} 
+ 10.03n 0 15n 0 15.03n {vdd} 20n {vdd} 
+ 20.03n 0 24.98n 0 25.01n {vdd} 29.98n {vdd} 
+ 30.01n 0 35.02n 0 35.05n {vdd} 40.02n {vdd} 
+ 40.05n 0 46n 0 46.03n {vdd} 51n {vdd} 
+ 51.03n 0)

* One PFD and pump for each output level, 0.3 V, 0.6 V and 0.9 V
xp1 vdd 0 ref fb en up1 upb1 dn1 dnb1 pfd
ib1 vdd ibias1 dc {10u*ibias_scale}
xc1 vdd 0 ibias1 up1 upb1 dn1 dnb1 out1 cp
vout1 out1 0 0.3

xp2 vdd 0 ref fb en up2 upb2 dn2 dnb2 pfd
ib2 vdd ibias2 dc {10u*ibias_scale}
xc2 vdd 0 ibias2 up2 upb2 dn2 dnb2 out2 cp
vout2 out2 0 0.6

xp3 vdd 0 ref fb en up3 upb3 dn3 dnb3 pfd
ib3 vdd ibias3 dc {10u*ibias_scale}
xc3 vdd 0 ibias3 up3 upb3 dn3 dnb3 out3 cp
vout3 out3 0 0.9

* Tighten reltol, because the offset is a small difference of large charges.
* At the default of 1e-3 the offset at ss, 1.08 V, -40 C moved from 50 ps to
* 21 ps as the step's ceiling went from 20 ps to 250 ps. At 1e-4 ceilings
* from 5 ps to 250 ps agree within 2 ps there.
.options reltol=1e-4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Let the error control set the step, at most 250 ps
tran 1p 55n 0 250p

* Write the waveforms for the post script, which integrates the currents
wrdata pfdcp_waves.txt v(ref) v(fb) i(vout1) i(vout2) i(vout3)
echo pfdcp bench: waveforms written
.endc

.end
