* upb 3 ps late, dnb 7 ps late when it rises
* Written by tests/cases/pfd_pulses.tcl; rebuild it with that script instead of editing it.
.param vdd=1.2
vref ref 0 pwl(0 0 4.99e-09 0 5.01e-09 {vdd} 9.99e-09 {vdd} 1.001e-08 0 1.499e-08 0 1.501e-08 {vdd} 1.999e-08 {vdd} 2.001e-08 0 2.499e-08 0 2.501e-08 {vdd} 2.999e-08 {vdd} 3.001e-08 0 3.499e-08 0 3.501e-08 {vdd} 3.999e-08 {vdd} 4.001e-08 0 4.499e-08 0 4.501e-08 {vdd} 4.999e-08 {vdd} 5.001e-08 0 5.499e-08 0 5.501e-08 {vdd} 5.999e-08 {vdd} 6.001e-08 0 6.499e-08 0 6.501e-08 {vdd} 6.999e-08 {vdd} 7.001e-08 0 7.499e-08 0 7.501e-08 {vdd} 7.999e-08 {vdd} 8.001e-08 0 8.499e-08 0 8.501e-08 {vdd} 8.999e-08 {vdd} 9.001e-08 0 9.499e-08 0 9.501e-08 {vdd} 9.999e-08 {vdd} 1.0001e-07 0 1.0499e-07 0 1.0501e-07 {vdd} 1.0999e-07 {vdd} 1.1001e-07 0)
rref ref 0 1k
vfb fb 0 pwl(0 0 4.99e-09 0 5.01e-09 {vdd} 9.99e-09 {vdd} 1.001e-08 0 1.499e-08 0 1.501e-08 {vdd} 1.999e-08 {vdd} 2.001e-08 0 2.479e-08 0 2.481e-08 {vdd} 2.979e-08 {vdd} 2.981e-08 0 3.494e-08 0 3.496e-08 {vdd} 3.994e-08 {vdd} 3.996e-08 0 4.498e-08 0 4.5e-08 {vdd} 4.998e-08 {vdd} 5e-08 0 5.4985e-08 0 5.5005e-08 {vdd} 5.9985e-08 {vdd} 6.0005e-08 0 6.499e-08 0 6.501e-08 {vdd} 6.999e-08 {vdd} 7.001e-08 0 7.4995e-08 0 7.5015e-08 {vdd} 7.9995e-08 {vdd} 8.0015e-08 0 8.5e-08 0 8.502e-08 {vdd} 9e-08 {vdd} 9.002e-08 0 9.504e-08 0 9.506e-08 {vdd} 1.0004e-07 {vdd} 1.0006e-07 0 1.0519e-07 0 1.0521e-07 {vdd} 1.1019e-07 {vdd} 1.1021e-07 0)
rfb fb 0 1k
vup up 0 pwl(0 0 5.09e-09 0 5.11e-09 {vdd} 5.39e-09 {vdd} 5.41e-09 0 1.509e-08 0 1.511e-08 {vdd} 1.539e-08 {vdd} 1.541e-08 0 2.509e-08 0 2.511e-08 {vdd} 2.539e-08 {vdd} 2.541e-08 0 3.509e-08 0 3.511e-08 {vdd} 3.539e-08 {vdd} 3.541e-08 0 4.509e-08 0 4.511e-08 {vdd} 4.539e-08 {vdd} 4.541e-08 0 5.509e-08 0 5.511e-08 {vdd} 5.539e-08 {vdd} 5.541e-08 0 6.509e-08 0 6.511e-08 {vdd} 6.539e-08 {vdd} 6.541e-08 0 7.509e-08 0 7.511e-08 {vdd} 7.5395e-08 {vdd} 7.5415e-08 0 8.509e-08 0 8.511e-08 {vdd} 8.54e-08 {vdd} 8.542e-08 0 9.509e-08 0 9.511e-08 {vdd} 9.544e-08 {vdd} 9.546e-08 0 1.0509e-07 0 1.0511e-07 {vdd} 1.0559e-07 {vdd} 1.0561e-07 0)
rup up 0 1k
vupb upb 0 pwl(0 {vdd} 5.093e-09 {vdd} 5.113e-09 0 5.393e-09 0 5.413e-09 {vdd} 1.5093e-08 {vdd} 1.5113e-08 0 1.5393e-08 0 1.5413e-08 {vdd} 2.5093e-08 {vdd} 2.5113e-08 0 2.5393e-08 0 2.5413e-08 {vdd} 3.5093e-08 {vdd} 3.5113e-08 0 3.5393e-08 0 3.5413e-08 {vdd} 4.5093e-08 {vdd} 4.5113e-08 0 4.5393e-08 0 4.5413e-08 {vdd} 5.5093e-08 {vdd} 5.5113e-08 0 5.5393e-08 0 5.5413e-08 {vdd} 6.5093e-08 {vdd} 6.5113e-08 0 6.5393e-08 0 6.5413e-08 {vdd} 7.5093e-08 {vdd} 7.5113e-08 0 7.5398e-08 0 7.5418e-08 {vdd} 8.5093e-08 {vdd} 8.5113e-08 0 8.5403e-08 0 8.5423e-08 {vdd} 9.5093e-08 {vdd} 9.5113e-08 0 9.5443e-08 0 9.5463e-08 {vdd} 1.05093e-07 {vdd} 1.05113e-07 0 1.05593e-07 0 1.05613e-07 {vdd})
rupb upb 0 1k
vdn dn 0 pwl(0 0 5.09e-09 0 5.11e-09 {vdd} 5.39e-09 {vdd} 5.41e-09 0 1.509e-08 0 1.511e-08 {vdd} 1.539e-08 {vdd} 1.541e-08 0 2.489e-08 0 2.491e-08 {vdd} 2.539e-08 {vdd} 2.541e-08 0 3.504e-08 0 3.506e-08 {vdd} 3.539e-08 {vdd} 3.541e-08 0 4.508e-08 0 4.51e-08 {vdd} 4.539e-08 {vdd} 4.541e-08 0 5.5085e-08 0 5.5105e-08 {vdd} 5.539e-08 {vdd} 5.541e-08 0 6.509e-08 0 6.511e-08 {vdd} 6.539e-08 {vdd} 6.541e-08 0 7.5095e-08 0 7.5115e-08 {vdd} 7.5395e-08 {vdd} 7.5415e-08 0 8.51e-08 0 8.512e-08 {vdd} 8.54e-08 {vdd} 8.542e-08 0 9.514e-08 0 9.516e-08 {vdd} 9.544e-08 {vdd} 9.546e-08 0 1.0529e-07 0 1.0531e-07 {vdd} 1.0559e-07 {vdd} 1.0561e-07 0)
rdn dn 0 1k
vdnb dnb 0 pwl(0 {vdd} 5.09e-09 {vdd} 5.11e-09 0 5.397e-09 0 5.417e-09 {vdd} 1.509e-08 {vdd} 1.511e-08 0 1.5397e-08 0 1.5417e-08 {vdd} 2.489e-08 {vdd} 2.491e-08 0 2.5397e-08 0 2.5417e-08 {vdd} 3.504e-08 {vdd} 3.506e-08 0 3.5397e-08 0 3.5417e-08 {vdd} 4.508e-08 {vdd} 4.51e-08 0 4.5397e-08 0 4.5417e-08 {vdd} 5.5085e-08 {vdd} 5.5105e-08 0 5.5397e-08 0 5.5417e-08 {vdd} 6.509e-08 {vdd} 6.511e-08 0 6.5397e-08 0 6.5417e-08 {vdd} 7.5095e-08 {vdd} 7.5115e-08 0 7.5402e-08 0 7.5422e-08 {vdd} 8.51e-08 {vdd} 8.512e-08 0 8.5407e-08 0 8.5427e-08 {vdd} 9.514e-08 {vdd} 9.516e-08 0 9.5447e-08 0 9.5467e-08 {vdd} 1.0529e-07 {vdd} 1.0531e-07 0 1.05597e-07 0 1.05617e-07 {vdd})
rdnb dnb 0 1k
vdd vdd 0 {vdd}
rdd vdd 0 12k
.control
set wr_singlescale
set wr_vecnames
option numdgt=8
tran 1p 110n 0 20p
wrdata pfd_waves.txt v(ref) v(fb) v(up) v(upb) v(dn) v(dnb) i(vdd)
.endc
.end
