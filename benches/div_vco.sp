* Divider at the VCO's top frequency

* Supply and enable
* en rises at 0.5 ns from a circuit at its DC point, with no initial condition.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})

* VCO at the top of its range, driving the divider from both outputs
xvco vdd 0 vdd en out_p out_n vco
xdiv vdd 0 out_p out_n en fb div

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Hold the step at 10 ps, so that a 7.5 GHz output has 13 points a period.
* Run 80 ns, nine fb periods and more at the slowest top frequency.
tran 10p 80n 0 10p

* Write the waveforms for the post script, which counts the edges
wrdata div_vco_waves.txt v(out_p) v(fb)
echo div_vco bench: waveforms written
.endc

.end
