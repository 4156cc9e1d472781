* Divider at the VCO's top frequency

* Supply and enable
* en rises at 0.5 ns from a circuit at its DC point, with no initial condition.
vdd vdd 0 {vdd}
ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})

* VCO at the top of its range, driving the divider from both outputs
xvco vdd 0 vdd en out_p out_n vco
xdiv vdd 0 out_p out_n en fb div

* fb edge counter
* Ideal flip-flops in a shift register read fb at mid-supply, as the post
* script does. The ninth stage rises 0.2 ns after fb's ninth rising edge,
* which closes the eighth period after the first.
abridge [fb vdd] [fb_level high] mid_supply
.model mid_supply adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=1p fall_delay=1p)
aedge1 high fb_level NULL NULL edge1 NULL stage
aedge2 edge1 fb_level NULL NULL edge2 NULL stage
aedge3 edge2 fb_level NULL NULL edge3 NULL stage
aedge4 edge3 fb_level NULL NULL edge4 NULL stage
aedge5 edge4 fb_level NULL NULL edge5 NULL stage
aedge6 edge5 fb_level NULL NULL edge6 NULL stage
aedge7 edge6 fb_level NULL NULL edge7 NULL stage
aedge8 edge7 fb_level NULL NULL edge8 NULL stage
aedge9 edge8 fb_level NULL NULL edge9 NULL stage
adone [edge9] [done] done_level
.model done_level dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* Keep trtol at its default of 7. ngspice lowers it to 1 for the whole
* circuit once the deck holds an XSPICE device, which would change the
* cells' time steps.
set xtrtol=7

* Stop when the counter's last stage rises
stop when v(done) > 0.5

* Hold the step at 10 ps, so that a 7.5 GHz output has 13 points a period.
* Nine fb edges take about 66 ns at the slowest top frequency, 3.1 GHz. The
* 120 ns bound ends a run whose divider gives fewer, and the post script
* then fails it.
tran 10p 120n 0 10p

* Write the waveforms for the post script, which counts the edges
wrdata div_vco_waves.txt v(out_p) v(fb)
let run_end = time[length(time) - 1]
echo div_vco bench: waveforms written up to $&run_end s
.endc

.end
