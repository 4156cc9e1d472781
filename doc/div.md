# Divider

The divider `div` divides the VCO's output by 25 as two divide-by-five counters. Each counter has three flip-flops in true single-phase clocking, with the next state q1 = NOR(q2, q3), o2 = NOT q1 and q3 = NOT o2, so that (q1, q2, q3) runs 000, 100, 110, 011, 001 and falls back into that cycle from the other three states. The first counter runs at the VCO's rate from in_p, and the second from the first's q3. `amblo size div` sizes the cell into `design/div.tcl`, and `layout/div.tcl` draws each counter's flip-flops in one row, the first counter on top.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| in_p | input | the VCO's out_p, which clocks the first counter |
| in_n | input | the VCO's out_n, which drives an equal load and nothing else |
| en | input | high runs the counters; low resets them to 000 |
| fb | output | the divided clock, from the second counter's q3 |

## Circuit

| group | devices | what they do |
|---|---|---|
| clock | mp_gate_*, mn_gate_*, mp_clock0, mp_clocka, mp_clock1 and the NMOS twins | in_p through a NAND with en and three inverters of growing width; the clock rests low while en is low |
| dummy | the in_n NAND and mp_dummy0, mn_dummy0 | the same input load on in_n, so that out_p and out_n stay matched |
| flip-flops | mp_1f1_* to mn_2f3_* | an input latch for each input, a precharged stage and an output stage; the first flip-flop of each counter has two input latches and a stage that discharges only when both hold high, which makes the NOR |
| inverter | mp_1_inv, mp_2_inv and twins | q2 from o2 |
| second clock | mp_clock2b, mp_clock2 and twins | the first counter's q3, buffered |
| output | mp_fbb, mp_fb and twins | fb, buffered |

The reset forces q1 and q3 low through an NMOS, with a PMOS in series with their pull-up, and forces o2 high through a PMOS, with an NMOS in series with its pull-down. The second counter and fb take their clock from q3, because q1's flip-flop has three NMOS in series in its precharged stage and dips on the clock edge that it should hold high.

## Sizing

`amblo size div` reads the VCO's f_top at every point from `design/vco_predictions.tcl`, which `amblo size vco` writes. It checks two points: ff_cold at 1.32 V and -40 °C, where f_top is highest at 7.17 GHz on the VCO's schematic, and sf_cold at 1.32 V and 125 °C, where f_top is highest against the speed index of the tables, at 5.40 GHz. It tries the first counter's scale from 2 upwards, with its last clock inverter scaled alike, and keeps the least that divides by 25 over nine fb periods at both points on the schematic. The scale is 2.

The check runs on the schematic without wiring. The scales start at 2 because, in probe runs outside the repository, the extracted first counter at unit scale divided by 35 at 2.5 GHz at ss, 1.08 V, 125 °C, and at twice the scale it divided by 25.

## Benches

`benches/div.sp` drives the extracted divider from a differential source that steps from 2.5 GHz through 3.0 to 8.0 GHz in 0.5 GHz steps and then 9.0 GHz, each step held for ten fb periods with its phase continuous. `benches/div_steps.tcl` writes it. `benches/div_post.tcl` counts the input's rising edges in each fb period, edge by edge, leaves out the first period of each step, and prints f_max_ghz, the last step whose eight or more periods all hold 25 before the first step that fails, and idd_ma, the supply current over the 2.5 GHz step.

`benches/div_vco.sp` joins the extracted VCO, with vctrl tied to vdd, to the extracted divider. An ideal edge counter in the bench, a shift register of XSPICE flip-flops clocked by fb at mid-supply, stops the run 0.2 ns after fb's ninth rising edge, and a 120 ns bound stops a run whose divider gives fewer. `benches/div_count_post.tcl div_vco` counts out_p's edges in every fb period after the first fb edge and prints ratio_ok, 1 when each of the periods holds 25, and f_vco_ghz, the VCO's frequency over the last half of the run. Fewer than eight periods fail the post script, so a divider that stops or counts far too many cycles fails the row rather than reading 0.

`benches/div_restart.sp` is the same bench with vctrl at 0 V. Its counter stops the run at fb's third rising edge, and its bound is 250 ns. `benches/div_count_post.tcl div_restart` prints the same figures over at least two periods.

| bench | vctrl | stops at | bound | periods counted | row |
|---|---|---|---|---|---|
| div_vco | vdd | fb's ninth rising edge | 120 ns | at least 8 | div_runaway, 20 points |
| div_restart | 0 V | fb's third rising edge | 250 ns | at least 2 | div_restart, five corners |

The counter holds XSPICE devices, for which ngspice lowers trtol to 1 for the whole circuit. Both decks set xtrtol to 7, its default, so that the cells take the same time steps as in a deck without them. In probe runs outside the repository, in the working tree after commit 472fbf9, with the extracted VCO and an ideal divide-by-25 in place of the divider, the div_vco run stopped at 28 to 66 ns over the 20 points, and the div_restart run at 49 to 89 ns over the five corners.

div_restart runs in the sign-off from `signoff/pll.toml`, for the own row div_restart. `signoff sim signoff/bench.toml div_restart`, in the working tree after commit f707066 with the same deck, gave these figures on the extracted cells. The five runs took 339 CPU s, 68 s a run.

| corner | ratio_ok | the VCO at vctrl = 0 V | run stopped at |
|---|---|---|---|
| tt | 1 | 0.723 GHz | 84.2 ns |
| ss_hot | 1 | 0.546 GHz | 112.7 ns |
| ff_cold | 1 | 0.967 GHz | 62.1 ns |
| sf_cold | 1 | 0.587 GHz | 104.8 ns |
| fs_hot | 1 | 0.831 GHz | 72.5 ns |

div_vco runs from `signoff/bench.toml`, outside CI, because the present divider fails it. `signoff sim signoff/bench.toml div_vco --corner tt` in the same working tree gave ratio_ok = 0 with the VCO at 5.026 GHz, 60 counts in every period, and stopped at fb's ninth edge at 103.5 ns after 101 CPU s.

The sweep simulates 678 ns of the extracted divider, about 5 CPU minutes a point, and CI's 60 minutes on two cores cannot hold it at 20 points. It runs from `signoff/bench.toml` with `signoff sim`, at the points below.

## Results

These figures come from `signoff sim signoff/bench.toml div` and from the 80 ns div_vco bench that preceded the edge counter, at three points, run in the working tree of commit 6d49a4d, on the extracted cells.

| point | f_max | the VCO at vctrl = vdd | counts at vctrl = vdd | idd at 2.5 GHz |
|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 4.0 GHz | 5.026 GHz | 60 in every period | 1.54 mA |
| ss_hot, 1.08 V, 125 °C | 2.5 GHz | 3.146 GHz | 95 | 1.34 mA |
| ff_cold, 1.32 V, -40 °C | 6.5 GHz | 7.543 GHz | 40 | 1.72 mA |

The runaway check fails at all three points: ratio_ok is 0, and fb runs at a fifth to a half of the rate it should, which drives vctrl further up. On the schematic the same divider follows the VCO's f_top at the two points that the sizing checks, so the loss comes from the layout's wiring. The first counter's nodes carry 10 to 30 fF each, and its clock about 30 fF, against 3 to 8 fF of device gates. At ss_hot, 1.08 V, 125 °C the divider follows 2.5 GHz but not 3.0 GHz, so at that point it barely holds the lock frequency itself.

The same sweep at three more points, `signoff sim signoff/bench.toml div` in the working tree of commit f978ecb, gave these.

| point | f_max | idd at 2.5 GHz |
|---|---|---|
| tt, 1.08 V, -40 °C | 3.5 GHz | 1.38 mA |
| tt, 1.08 V, 125 °C | 3.5 GHz | 1.38 mA |
| tt, 1.32 V, -40 °C | 5.0 GHz | 1.69 mA |

The sweep costs about 20 minutes of wall time a point on a loaded machine, so the other points were checked at the lock frequency only. Probe runs outside the repository, in the working tree of commit 237aa40, fed the extracted divider from `signoff sim` with ideal differential pulses at 2.5 GHz and at 2.75 GHz, 10 % above it, through the check deck of `amblo size div`, at all 20 points. Every point divided by 25 at 2.5 GHz. At 2.75 GHz every point did too, except ss_hot, 1.08 V, 125 °C, which divided by 30.

| check | result |
|---|---|
| drc, lvs, pex | clean |
| area | 2,236 µm² |
| supply current at tt, 1.2 V, 27 °C, 2.5 GHz in | 1.54 mA, against the plan's 1.5 mA for the divider |

## Speed of the first counter

Probe runs outside the repository, in the working tree of commit 79a2d9a, looked for the first counter's own limit. Each ran the divider's schematic at tt, 1.2 V, 27 °C, from ideal differential pulses at fixed frequencies, with a capacitor added to every internal net of the first counter and a larger one on its clock, and counted in_p's edges in each fb period as `amblo size div` does. The table gives the highest frequency tried that divided by 25 and the lowest that did not. The steps were 0.5 GHz, and 1 GHz above 5 GHz for the ideal clock and the ring.

| first counter | added wiring, node and clock | divides by 25 at | fails at |
|---|---|---|---|
| scale 2, as built | none | 5.0 GHz | 5.5 GHz |
| scale 2, as built | 5 fF and 20 fF | 4.5 GHz | 5.0 GHz |
| scale 2, as built | 10 fF and 40 fF | none of those tried | 4.0 GHz |
| scale 3 | 5 fF and 20 fF | 4.5 GHz | 5.0 GHz |
| precharge PMOS twice as wide, evaluating NMOS two thirds | 5 fF and 20 fF | 5.0 GHz | 5.5 GHz |
| precharge PMOS twice as wide, alone or with a wider input stage, output stage or last clock buffer | 5 fF and 20 fF | 4.5 GHz | 5.0 GHz |
| the q2 inverter at twice and four times its width | none | 5.0 GHz | 5.5 GHz |
| without the reset devices in series with the output stages | 5 fF and 20 fF | 4.5 GHz | 5.0 GHz |
| the clock buffer replaced by an ideal clock with 15 ps edges | 5 fF and 20 fF | 5.0 GHz | 6.0 GHz |
| five flip-flops in a one-hot ring with no NOR | 5 fF and 20 fF | none | 5.0 GHz |

The extracted VCO reaches 5.03 GHz at vctrl = vdd at this point, and the extracted first counter carries 10 to 30 fF a node. Even with an ideal clock, the flip-flops stop at 5 to 6 GHz, so neither the clock buffer nor the sizing is the limit. Each flip-flop must pass its data through two stacked stages in each half of the clock, while the two-stage ring of the VCO needs one stage delay for each quarter period. A divide-by-five in this logic therefore cannot follow the ring at vctrl = vdd. The one-hot ring lost its token because an output that must fall had only the clock's high half to do it.

A layout with every device wider than 4 µm folded into fingers, tried in the working tree of commit 237aa40, shrank the cell from 2,236 µm² to 1,835 µm² but not its wiring. The tiers grew longer as they grew lower, the first counter's clock carried 46 fF of extracted wiring against 41 fF, and the same probe deck on the extracted cell found the same steps as before: at ss_hot, 1.08 V, 125 °C it failed at 2.75 GHz, at tt, 1.2 V, 27 °C it passed 4.0 GHz and failed at 4.5 GHz, and at ff_cold, 1.32 V, -40 °C it passed 6.5 GHz and failed at 7.0 GHz. The folding was dropped. These runs leave two routes. The first counter can be built in current-mode logic, which costs a bias and part of the power plan. Or the VCO's top frequency can be clamped, but that alone does not close the slow point, where the divider fails at 3.0 GHz and the VCO reaches 3.15 GHz.

## Route study

The runaway needs a first stage that outruns the ring's top, with `amblo size div` asking for 1.2 times the VCO's predicted top (3.71 GHz at ss_hot, 1.08 V, 125 °C, 5.83 GHz at tt and 8.60 GHz at ff_cold, 1.32 V, -40 °C). Two routes were probed on schematic netlists with 5 fF on every internal node, at those three points, ss at 1.08 V and 125 °C, tt at 1.2 V and 27 °C and ff at 1.32 V and -40 °C, with each corner's MOS models and, where a deck held those devices, its resistor and MIM corners. The decks and their results lie outside the repository. None of these runs holds wiring from a layout.

### A 2/3 cell behind a capped VCO

This route puts a TSPC 2/3 cell first and caps the VCO's feed at a multiple of ibias, so that the top stays within the cell's reach. The cell is two TSPC flip-flops with a NAND in each input stage, driven through two inverters from a square source with 20 ps edges. It counts correctly at 0.3 GHz with a rail-to-rail sine at ss and tt. The cap was an ideal clamp at the feed PMOS's source, on copies of the VCO's schematic netlist with the vco bench's inverter load on each output.

| cell, divide by 3 | ss | tt | ff | current with its buffer at tt, 2.5 GHz |
|---|---|---|---|---|
| NMOS 2 µm, PMOS 4 µm | 2.75 GHz | 4.50 GHz | 7.00 GHz | 0.57 mA |
| NMOS 4 µm, PMOS 8 µm | 3.25 GHz | 5.25 GHz | 8.00 GHz | 1.03 mA |

| VCO at | ss | tt | ff |
|---|---|---|---|
| vctrl = 0.9 V, no cap | 3.225 GHz | 4.884 GHz | 6.835 GHz |
| vctrl = vdd, no cap | 3.316 GHz | 5.195 GHz | 7.636 GHz |
| vctrl = 0.9 V, cap of 150 times ibias | 3.152 GHz | 3.723 GHz | 4.279 GHz |
| vctrl = vdd, cap of 150 times ibias | 3.167 GHz | 3.724 GHz | 4.280 GHz |

A cap of 150 times ibias is the least that keeps f(0.9 V) at ss over 3.08 GHz, and with it the top is 3.17 GHz there, while the wider cell follows only 3.25 GHz, 2.71 GHz after the 1.2 margin. The top can't fall below f(0.9 V), so no cap closes the slow point. The cap does bring the fast point's top from 7.64 GHz to 4.28 GHz, within the wider cell's reach. The cap was not run as a real device, such as a series PMOS in the feed with its headroom at 1.08 V, nor at the other 17 points.

### A four-phase ring at the VCO's rate

This route divides at the VCO's rate by four with four phases, one VCO period apart, and steps a selector back one phase once per request, which shortens that quarter period by one VCO period. A counter at the quarter rate counts P quarter periods and asks for S steps, so N = 4 P - S. A TSPC toggle followed by a second divide by two on the toggle's two edges was tried first. At tt and 6 GHz the toggle's output rose 116 ps after the clock's edge and fell 20 ps after the next, so its two edges were not one VCO period apart and the second stage failed. Four TSPC flip-flops in a ring on the VCO's clock, circulating 1100, give the four phases from one clock edge each, and were probed next at 1.5 times the flip-flop's unit widths.

| ring's clock | ss | tt | ff |
|---|---|---|---|
| ideal, 15 ps edges, half duty | 3.75 GHz | 6.0 GHz | 9.0 GHz |
| in_p through a NAND with en and one inverter | 3.0 GHz | 4.5 GHz | 7.5 GHz |

Each figure is the last frequency, in steps of 0.25 to 1 GHz, at which the ring ran at a quarter of its clock, with every lower step passing. At tt and 6 GHz the ideal clock failed with 40 ps edges or with 59 % of the period high, and passed with 41 % high. The flip-flop needs a sharp clock whose low half is at least half the period. The en-gated driver, a NAND and one inverter, gave edges of 40 to 50 ps at the two sizes whose waveforms were read, a NAND of P 8 µm and N 10 µm with an inverter of P 20 µm and N 12 µm, and a NAND of P 12 µm and N 16 µm with an inverter of P 32 µm and N 16 µm. The whole divider at this stage, 232 devices with the selector and a twisted-ring counter whose taps set P from 4 to 8 and whose three step inputs set S, divided by 25 in every period at tt and 2.5 GHz, and drew 1.26 mA and 1.53 mA at the two sizes run there.

### A selector that reads each request once

The selector of the 232-device cell read each request at two instants, so a late request stepped it twice. A study cell in `doc/probes/four_phase/` changes the rule. Pick j, which holds select j, is clocked by the rising edge of phase j-1 and takes select j = (select j+1 and request) or (select j and not select j-1). A request read at quarter's falling edge sets the pick of the phase a VCO period earlier while both phases are low, and the old pick clears itself a VCO period later, once it sees the new one set. A flip-flop clocks the counter's decoded request out at quarter's rising edge, so that it settles early in the high half. The study cell has the rebuilt divider's ports and holds both clocks low while en is low.

Runs of `doc/probes/four_phase/probe.tcl` with the cell of commit 9dc8c8d, on the schematic with 5 fF on every internal net, in the working tree after commit 1bca386, gave these figures. Its README lists every run.

| first stage | tt, 2.5 GHz | current at tt, 2.5 GHz | first stage divides by four up to |
|---|---|---|---|
| two flip-flops with an inverter in their loop | 25 in each of 3 periods | 1.35 mA | ss 3.0 GHz, failing at tt 5.0 and ff 8.0 GHz |
| a toggle, a retiming latch and a master-slave pair | 25 in each of 3 periods | 1.47 mA | failing at ss 3.0, tt 5.0 and ff 8.0 GHz |
| four flip-flops in a ring | 25 in each of 3 periods | 1.64 mA | failing at ss 3.0, tt 5.0 and ff 8.0 GHz |
| the ring with a clock driver about three times wider | not run | not run | ss 3.0, tt 5.0 and ff 8.0 GHz, failing one step above |

The selector counts 25 with each first stage at the locked frequency. No first stage reaches 1.2 times the VCO's predicted top (3.71, 5.83 and 8.60 GHz), the selector and counter at unit widths also fail near 3 GHz at ss and 5 GHz at tt, and every variant draws more than 1.0 mA at tt, 2.5 GHz.

A second selector reads "not select j-1" from the new pick's precharged node, one stage ahead of its output, so that the handover fits in one VCO period, and clocks the request out at quarter's falling edge, so that the picks read it a whole quarter period later. A fourth first stage puts two toggles on the clock in opposite states and two half-rate toggles in opposite states on each toggle's rising edges, so that every phase rises through the same path. With the toggles at 3 times the unit widths, the rest at 2 to 2.5 times and a wider clock driver, this divider counted 25 in every period at ss 3.0, tt 5.0 and ff 8.0 GHz and failed at ss 3.5, tt 6.0 and ff 9.0 GHz, and it drew 3.3 mA at tt, 2.5 GHz (the study's README gives each run). That follows the extracted VCO's top at tt and ff, 5.03 and 7.54 GHz, but not at ss, 3.15 GHz, and it is under 1.2 times the predicted top at all three, at three times the current share. Decoding the request a quarter period ahead, from the inputs of the counter's next state, and clocking it in with the counter took the counter's decode out of the request's path. At the leaner sizes of the study's README this divider counted 25 in every period up to ss 3.5, tt 5.5 and ff 7.5 GHz, failed at ss 3.8, tt 6.0 and ff 8.0 GHz, and drew 2.7 mA at tt, 2.5 GHz. That is over the extracted VCO's top at ss and tt (3.15 and 5.03 GHz) and just under it at ff (7.54 GHz). The study cell as it now stands has 264 to 305 devices, depending on its first stage, against about 260 for the whole top cell in the plan's budget.

### Choice

The four-phase route stays the choice. With an ideal clock a ring of four flip-flops reached 1.2 times the VCO's top at all three points, while the capped 2/3 cell can't pass the slow point for any cap. In both selectors only one flip-flop reads the request at each step, though neither has run on a layout, and a request that stays high past a second falling edge of quarter still steps twice. The open work is a divider that reaches 3.71, 5.83 and 8.60 GHz on the wired schematic within the current share, where the study's divider reaches 3.5, 5.5 and 7.5 GHz at 2.7 mA, so the TSPC divide-by-five above remains the built cell.

## Known issues

The divider does not follow the VCO at vctrl = vdd at any of the three points, and the pending row amblo:cell:div says so. The route study above chose the four-phase route, whose first stage, clock driver and quarter-rate logic do not yet reach 1.2 times the VCO's top on the schematic, so the row div_runaway is not written and stands on the pending list. The row div_restart holds the present divider. The divider draws 1.54 mA at tt, over its share of 1.0 mA in the power plan. The div and div_vco benches run outside CI, at the points that this datasheet names.
