* Divider speed: the input steps up in frequency
* Written by benches/div_steps.tcl; rebuild it with that script instead of editing it.

* Supply and enable
* en rises at 1 ns; the input starts at 1.5 ns.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 1n 0 1.02n {vdd})

* Differential input, rail to rail, at 2.5, 3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0, 7.5, 8.0, 9.0 GHz
bph phase 0 v = (time >= 6.5019783e-07 ? 18847.9851252 + 6.283185307179586 * 9e+09 * (time - 6.5019783e-07) : (time >= 6.1894783e-07 ? 17277.1887984 + 6.283185307179586 * 8e+09 * (time - 6.1894783e-07) : (time >= 5.85614497e-07 ? 15706.3924716 + 6.283185307179586 * 7.5e+09 * (time - 5.85614497e-07) : (time >= 5.49900211e-07 ? 14135.5961448 + 6.283185307179586 * 7e+09 * (time - 5.49900211e-07) : (time >= 5.11438672e-07 ? 12564.799818 + 6.283185307179586 * 6.5e+09 * (time - 5.11438672e-07) : (time >= 4.69772006e-07 ? 10994.0034912 + 6.283185307179586 * 6e+09 * (time - 4.69772006e-07) : (time >= 4.2431746e-07 ? 9423.20716444 + 6.283185307179586 * 5.5e+09 * (time - 4.2431746e-07) : (time >= 3.7431746e-07 ? 7852.41083765 + 6.283185307179586 * 5e+09 * (time - 3.7431746e-07) : (time >= 3.18761905e-07 ? 6281.61451085 + 6.283185307179586 * 4.5e+09 * (time - 3.18761905e-07) : (time >= 2.56261905e-07 ? 4710.81818406 + 6.283185307179586 * 4e+09 * (time - 2.56261905e-07) : (time >= 1.84833333e-07 ? 3140.02185726 + 6.283185307179586 * 3.5e+09 * (time - 1.84833333e-07) : (time >= 1.015e-07 ? 1569.22553047 + 6.283185307179586 * 3e+09 * (time - 1.015e-07) : (time >= 1.5e-09 ? -1.57079632679 + 6.283185307179586 * 2.5e+09 * (time - 1.5e-09) : 0)))))))))))))
bin_p in_p 0 v = time >= 1.5n ? {vdd} / 2 * (1 + tanh(8 * sin(v(phase)))) : 0
bin_n in_n 0 v = {vdd} - v(in_p)

x1 vdd 0 in_p in_n en fb div

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Hold the step at 10 ps, so that the fastest input has 11 points a period
tran 10p 6.77976e-07 0 10p

* Write the waveforms for the post script, which counts the edges
wrdata div_waves.txt v(in_p) v(fb) i(vdd)
echo div bench: waveforms written
.endc

.end
