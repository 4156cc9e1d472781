* PFD widths, dead zone and complement skew

* Supply and enable
* en rises at 2 ns, before the first reference edge.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 2n 0 2.02n {vdd})

* Reference and feedback
* ref rises every 10 ns from 5 ns. fb follows two cycles in phase, then
* one cycle at each offset: -200, -50, -10, -5, 0, 5, 10, 50 and 200 ps.
vref ref 0 pulse(0 {vdd} 5n 30p 30p 4.97n 10n)
vfb fb 0 pwl(0 0 5n 0 5.03n {vdd} 10n {vdd} 
+ 10.03n 0 15n 0 15.03n {vdd} 20n {vdd} 
+ 20.03n 0 24.8n 0 24.83n {vdd} 29.8n {vdd} 
+ 29.83n 0 34.95n 0 34.98n {vdd} 39.95n {vdd} 
+ 39.98n 0 44.99n 0 45.02n {vdd} 49.99n {vdd} 
+ 50.02n 0 54.995n 0 55.025n {vdd} 59.995n {vdd} 
+ 60.025n 0 65n 0 65.03n {vdd} 70n {vdd} 
+ 70.03n 0 75.005n 0 75.035n {vdd} 80.005n {vdd} 
+ 80.035n 0 85.01n 0 85.04n {vdd} 90.01n {vdd} 
+ 90.04n 0 95.05n 0 95.08n {vdd} 100.05n {vdd} 
+ 100.08n 0 105.2n 0 105.23n {vdd} 110.2n {vdd} 
+ 110.23n 0)

x1 vdd 0 ref fb en up upb dn dnb pfd

* Charge pump switch gates
* Each output carries the gate of the pump device that it drives.
xlup  0 up  0 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xlupb 0 upb 0 vdd sg13_lv_pmos w=8u l=0.13u ng=2
xldn  0 dn  0 0 sg13_lv_nmos w=4u l=0.13u ng=2
xldnb 0 dnb 0 0 sg13_lv_nmos w=4u l=0.13u ng=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Hold the step at 20 ps between edges; the error control shortens it on
* every transition.
tran 1p 110n 0 20p

* Write the waveforms for the post script, which measures them
wrdata pfd_waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)
echo pfd bench: waveforms written
.endc

.end
