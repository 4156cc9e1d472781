* Divider at the VCO's bottom frequency

* Supply and enable
* en rises at 0.5 ns from a circuit at its DC point, with no initial condition.
vdd vdd 0 {vdd}
vctrl vctrl 0 0
ven en 0 pwl(0 0 0.5n 0 0.52n {vdd})

* VCO with a dead control rail, driving the divider from both outputs
xvco vdd 0 vctrl en out_p out_n vco
xdiv vdd 0 out_p out_n en fb div

* fb edge counter
* Ideal flip-flops in a shift register read fb at mid-supply, as the post
* script does. The third stage rises 0.2 ns after fb's third rising edge,
* which closes the second period after the first.
abridge [fb vdd] [fb_level high] mid_supply
.model mid_supply adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=200p set_delay=200p reset_delay=200p rise_delay=1p fall_delay=1p)
aedge1 high fb_level NULL NULL edge1 NULL stage
aedge2 edge1 fb_level NULL NULL edge2 NULL stage
aedge3 edge2 fb_level NULL NULL edge3 NULL stage
adone [edge3] [done] done_level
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

* Hold the step at 10 ps, as the top-frequency bench does. Three fb edges
* take about 90 ns at the slowest corner, where the VCO runs at 0.55 GHz. The
* 250 ns bound ends a run whose divider gives fewer, and the post script
* then fails it.
tran 10p 250n 0 10p

* Write the waveforms for the post script, which counts the edges
wrdata div_restart_waves.txt v(out_p) v(fb)
let run_end = time[length(time) - 1]
echo div_restart bench: waveforms written up to $&run_end s
.endc

.end
