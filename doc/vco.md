# VCO

The VCO `vco` is a two-stage differential ring with cross-coupled latches. A V-to-I converter turns vctrl into a current, a PMOS diode mirrors it 16 times into the feed source, and the feed supplies the ring's PMOS sources on the virtual supply vtop. Each output has a buffer chain on vdd. `amblo size vco` sizes the cell into `design/vco.tcl` and predicts it at every point into `design/vco_predictions.tcl`, and `layout/vco.tcl` draws it inside a p+ guard ring.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vctrl | input | control voltage, 0.3 V to 0.9 V in normal operation |
| en | input | high runs the ring, and low holds it and turns the converter off |
| out_p, out_n | output | the buffered outputs, a matched pair |

## Circuit

| group | devices | what they do |
|---|---|---|
| converter | mn_conv, r_deg, mn_conv_sw | an NMOS with source degeneration in rppd, switched off by en |
| mirror | mp_diode, mp_feed | the diode and the feed, 1 to 16, on d1 |
| keep-alive | r_keep | an rppd from vdd to vtop that keeps a small current in the ring at low vctrl |
| ring | mp_drv*, mn_drv*, mp_lat*, mn_lat* | two inverting stages, b and c, each with a cross-coupled latch |
| hold | mn_hold, mp_hold and their dummies | while en is low, bp is held low and bn high |
| preset | mn_preset | while en is low, draws a few µA through the diode so that d1 waits near its level at low vctrl |
| buffers | bufa, c_couple, bufb with r_bias, bufc on each side | an inverter, a MIM into a self-biased inverter, and a final inverter |
| enable | mp_en, mn_en | makes enb |

The sizes below are those of `design/vco.tcl`. Every channel length is 0.13 µm except the preset's.

| devices | PMOS | NMOS |
|---|---|---|
| ring drivers | 12 µm | 6 µm |
| ring latches | 7.5 µm | 3.75 µm |
| hold and dummies | 2 µm | 2 µm |
| bufa, bufb, bufc | 6, 10, 10 µm | 3, 5, 5 µm |
| converter, switch | | 4 µm, 2 × 4 µm |
| diode, feed | 24 µm, 16 × 24 µm | |
| preset | | 1 µm by 8 µm |

| passive | size |
|---|---|
| r_deg | rppd 1 µm by 0.91 µm, 303.6 Ω at typ, 27 °C |
| r_keep | rppd 1 µm by 12.185 µm, 3.2 kΩ |
| r_bias_p, r_bias_n | rppd 0.5 µm by 20 µm, about 10 kΩ |
| c_couple_p, c_couple_n | cap_cmim 9 µm by 9 µm, about 120 fF |

### Start from rest

While en is low, mn_hold pulls bp low and mp_hold pulls bn high, so the ring sits in one state of its oscillation and starts at once when en rises. The converter is off, and mn_preset draws a few µA through the diode so that d1 waits a little below vdd. Without the preset, d1 started at vdd and fell on the converter's leakage alone at low vctrl, and the ring at 0.3 V was still speeding up 20 ns after en at the hot points.

### Latch ratio

The latches are 62.5 % of the drivers. In extracted probe runs outside the repository, latches at 46 % or less gave no oscillation at ss, 1.08 V, -40 °C. At 54 % the ring stuck at ff, 1.32 V, 125 °C with vctrl at vdd, with both nodes of each stage at the same level. That common state is the static state of the four inverters in a loop, and a stronger latch makes it unstable.

### Converter and Kvco

The converter is the NMOS with source degeneration in rppd. It fits the headroom at 1.08 V with the diode above it, and it needs no amplifier. `amblo size vco` gives the diode the feed's gate drive of 0.65 V at the top of the control range at the slowest point, and it puts the rest of vctrl above the converter's gate voltage across r_deg. The converter that forces k (vctrl - Vref) across a resistor with an amplifier is not built.

On the extracted cell, Kvco at 2.5 GHz runs from 6.05 GHz/V at ss_hot, 1.08 V, 125 °C to 12.60 GHz/V at ff_cold, 1.32 V, -40 °C. At ss_hot, 1.08 V, -40 °C it is 7.67 GHz/V. The geometric mean over the 20 points is 9.31 GHz/V, inside the budgets' 8.9 to 10.6 GHz/V and 2 % under the 9.5 GHz/V that the Makefile gives `amblo loop`.

## Sizing

`amblo size vco` reads the gm/ID tables and the limits file. It finds the point where the PMOS carries the least current at the feed's gate drive, and sizes the feed there for the ring's current with a small drop. It sizes the diode as a sixteenth of the feed, and the keep-alive resistor for its current at the lowest supply. Then it tries converters of one to sixteen 4 µm fingers, each with the degeneration that reaches the feed's gate drive at 0.9 V, and keeps the widest whose leakage at 0.3 V, mirrored into the ring, and the keep-alive current stay under the low-current rule at every point.

| rule | value | from |
|---|---|---|
| ring current at the top of the range | 1.5 mA | the extracted ring at ss, 1.08 V, -40 °C, where vtop must stay within 0.1 V of vdd |
| feed gate drive and drop | 0.65 V and 0.1 V | probe runs of the fed ring |
| mirror | 16 | probe runs, where a mirror of 8 left only 152 Ω of degeneration |
| keep-alive current | 150 µA at 1.08 V, with the ring at 0.6 V | keeps the ring running at 0.3 V at every point |
| current at 0.3 V | at most 0.4 mA | keeps f at 0.3 V under 2.0 GHz |
| diode and feed fingers | 24 µm | cuts the extracted devices from 80 to 63, and the bench's time with them |

The rule values come from probe runs outside the repository, on extracted netlists of this cell.

The command then runs `benches/vco.sp` at each of the 21 distinct points on the sized subcircuit, with 100 fF of wiring spread over the internal nets. The schematic's devices already carry the kit's pre-layout allowance, so that estimate, and not the extraction's 761 fF, brings the predicted Kvco within 6 % of the extracted cell's at every point.

## Layout

The ring and the buffers sit in one row of columns, each column an NMOS below a PMOS, with a channel of tracks between them. The ring's columns are in the middle in a well on vtop, and each buffer chain's columns are at one side in a well on vdd, the two chains mirrored. The bias resistors, the converter, the resistors and the mirror sit in tiers above, no wider than the ring and buffers. The chains' trunks run up both sides at mirrored distances, and the other trunks alternate right and left outside them, so that about as many tracks cross each chain's trunks. The coupling MIMs sit above everything, over their own chain.

A p+ ring 0.3 µm wide, 1.5 µm outside everything, closes around the cell and is tied to the vss trunk. The feed's 24 µm fingers get a second tap strip above them, because no PMOS may lie more than 20 µm from an n-tap (LU.a).

`make check-guard` runs `layout/check_guard.tcl` in Magic. It flattens the cell, cuts the plane at every edge of the p+ and device shapes, and floods the outside through every cell that the p+ does not cover, diagonals included. It fails and says "guard ring" when the flood reaches a transistor, resistor or MIM, when the cell has no p+ at all, and when the layout is missing. `GUARD_CELL` and `GUARD_PATH` point it at another cell.

## Benches

`benches/vco.sp` runs eight VCOs with vctrl at 0.3 V to 0.9 V in 0.1 V steps and at vdd, each with its own supply and one inverter as wide as three of the divider's clocked gates on each output. en rises at 0.5 ns from the DC point, with no initial condition. The run is 12 ns long, and `benches/vco_post.tcl` measures from 6 ns. A step whose earlier and later periods in the window differ by more than 3 %, or whose edges end more than two periods before the run, gives no figure and a note.

The 0.3 V step is the exception. At the cold points its ring is still slowing down at 12 ns, so while its later periods are the longer ones, f_low_ghz is its frequency over those later periods, and a note says so. That figure bounds the settled one from above, which is the safe side for the band's low edge. The steps from 0.6 V up settle within the window at every point. Up to commit 79a2d9a the run was 20 ns long and measured from 12 ns. Its waveforms from that commit's CI, cut at 12 ns and measured from 6 ns, gave f_high and f_top within 0.013 % of the 20 ns figures at all 20 points, Kvco within 0.92 %, the current within 0.42 %, and start_ns unchanged. f_low rose by at most 7.1 %, to 0.574 GHz at fs_hot, 1.08 V, -40 °C. The output skew, a fraction of a ps, moved by up to 0.28 ps, and stayed under its 1 ps stretch limit at every point.

| figure | meaning |
|---|---|
| f_low_ghz, f_high_ghz, f_top_ghz | frequency at 0.3 V, 0.9 V and vdd, and 0 for a stopped step while another step runs |
| kvco_ghz_v, vctrl_target_v | slope and control voltage at 2.5 GHz, between the two steps around it |
| idd_ma, out_skew_ps | supply current and output skew at 2.5 GHz, interpolated the same way |
| start_ns | from en's rise to out_p's first swing from below 10 % to above 90 % of vdd, with vctrl at 0.6 V |
| kvco_error_pct | Kvco from `design/vco_predictions.tcl` against the simulated one |

A ring that never runs prints no figure, and a point without a prediction fails the post script. `benches/vco_skew.sp` runs two VCOs at 0.5 V and 0.65 V, which bracket 2.5 GHz at tt, and `benches/vco_skew_post.tcl` prints the skew at 2.5 GHz for the Monte Carlo row.

## Results

The `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 5f5bad6 gave these figures on the extracted cell. `.ci/run` took 2927 s there on two cores. The start row and the Monte Carlo row are the project's own, in `signoff/pll.toml`. The start limit of 2 ns is five periods of the 2.5 GHz output.

| row | limit | worst | where |
|---|---|---|---|
| vco_band_low, 20 points | at most 2.2 GHz | 1.713 GHz | ff_cold, 1.32 V, 125 °C |
| vco_band_high, 20 points | at least 2.8 GHz | 3.021 GHz | ss_hot, 1.08 V, -40 °C |
| kvco_prediction, 20 points | at most 20 % | 5.76 % | fs_hot, 1.32 V, -40 °C |
| vco_start, 20 points | at most 2 ns | 1.510 ns | ss_hot, 1.08 V, -40 °C |
| vco_out_skew, 20 points, stretch | at most 1 ps | 0.856 ps | sf_cold, 1.32 V, 125 °C |
| vco_out_skew_mc, 20 runs, stretch | at most 1 ps | 5.45 ps, missed | tt, sample 5 |

| check | result |
|---|---|
| drc, lvs, pex | clean, 761 fF of wiring |
| area | 4,774 µm² |
| f_top | 3.146 GHz at ss_hot, 1.08 V, 125 °C to 7.544 GHz at ff_cold, 1.32 V, -40 °C |
| current at 2.5 GHz | 1.81 to 2.58 mA |

At the fast point, 2.5 GHz sits at 0.39 V, and at the slow one at 0.78 V.

The figures above come from the 20 ns bench. With the 12 ns bench, `signoff run signoff/pll.toml --only spec,faults,rebuilt` on six cores, in the working tree after commit 79a2d9a, gave the same worst f_high and start_ns, and these. The CI of commit af25a66 gave the same figures.

| row | worst, 12 ns bench | where |
|---|---|---|
| vco_band_low | 1.721 GHz | ff_cold, 1.32 V, 125 °C |
| kvco_prediction | 5.82 % | fs_hot, 1.32 V, -40 °C |
| vco_out_skew, stretch | 0.889 ps | sf_cold, 1.32 V, 125 °C |

Extraction slows the cell by 3 to 6 %. These figures come from `signoff sim signoff/pll.toml vco` with and without `--schematic`, run in the working tree before commit f0e84c4 at the two points.

| point | f_high, schematic | f_high, extracted | f_top, schematic | f_top, extracted |
|---|---|---|---|---|
| tt, 1.2 V, 27 °C | 4.884 GHz | 4.721 GHz | 5.195 GHz | 5.027 GHz |
| ss_hot, 1.08 V, -40 °C | 3.196 GHz | 3.021 GHz | 3.400 GHz | 3.216 GHz |

## Skew over mismatch

Each output's buffer chain and each half of the ring switch at their own thresholds, so mismatch moves out_n's edge against out_p's. The 20 Monte Carlo runs of the extracted cell at tt gave an RMS skew of 2.8 ps, against 0.72 ps without mismatch.

To split it, probe runs outside the repository turned the mismatch off in all devices but one group, with eight seeds each, on the extracted netlist of the skew bench at tt.

| group | RMS skew about the run without mismatch |
|---|---|
| ring drivers, latches and holds | 1.29 ps |
| bufa | 1.12 ps |
| bufb | 1.13 ps |
| bufc | 0.98 ps |
| converter, mirror, preset and enable | 0.14 ps |
| the bench's load inverters | 0.23 ps |

The groups add to 2.3 ps in quadrature. For every one of 20 runs to stay under 1 ps, the total would have to be near 0.4 ps, or about 0.2 ps for each of the four main groups. Pelgrom scaling would take devices about 30 times larger in area, which the ring's speed at the slow point does not allow. An output latch that holds out_p and out_n complementary, or a duty-cycle corrector, is the likelier route. Until then the stretch row stays open.

## Faults

| fault | patch | caught by | clean margin |
|---|---|---|---|
| vco_load_off_band | shrinks mp_diode from 24 µm to 1 µm, so the feed mirrors the converter 384 times | vco_band_low: 3.66 GHz at ff_cold, 1.32 V, 125 °C and 2.87 GHz at ff_cold, 1.08 V, 125 °C; at the other 18 points the 0.3 V step did not settle and gave no figure. With the 12 ns bench it gave a figure at all 20 points, 5 of them above 2.2 GHz, the highest 3.87 GHz at ff_cold, 1.32 V, 125 °C | 1.713 GHz against 2.2 GHz, and 1.721 GHz with the 12 ns bench |
| guard_ring_removed | drops the call that draws the guard ring | `make check-guard`, which says "guard ring" | the clean cell passes |

Each fault's build remakes only the VCO. `tests/fault_vco.test` checks that both patches apply and change only what they say.

## Known issues

The slow edge keeps 7.9 % of margin at ss_hot, 1.08 V, -40 °C, under the 10 % that sizing aimed for. The VCO and its buffers draw 1.8 to 2.6 mA at 2.5 GHz, above the 1.5 mA that the power plan gives them. f_top reaches 7.5 GHz at ff_cold, 1.32 V, -40 °C, and the divider must divide there. The skew over mismatch misses its stretch row.
