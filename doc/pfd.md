# PFD

The phase-frequency detector `pfd` compares ref with fb and drives the charge pump's four switch gates. Each half is a dynamic stage in true single-phase clocking: node a is armed while its clock and the reset are low, and node b falls at the clock's rising edge while a is high. The reset is the NOR of the two b nodes, delayed by two inverters of a sized length, so both outputs stay high for a short pulse when ref and fb arrive together. `amblo size pfd` sizes the cell into `design/pfd.tcl` and predicts it at every point into `design/pfd_predictions.tcl`, and `layout/pfd.tcl` draws it with ref's half on the left and fb's half on the right as its mirror image, tracks and trunks included.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ref, fb | input | the reference and the divided clock, CMOS levels |
| en | input | high runs the detector; low holds both halves in reset |
| up, upb | output | UP and its complement, for the pump's dump and switch |
| dn, dnb | output | DN and its complement, for the pump's switch and dump |

## Circuit

| group | devices | what they do |
|---|---|---|
| halves | mp_?_clk, mp_?_rst, mn_?_rst, mp_?_b, mn_?_clk, mn_?_a | the dynamic stage of each input, u for ref and d for fb |
| reset | mp_nor_*, mn_nor_*, mp_delay*, mn_delay*, mp_hold_*, mn_hold_*, mp_rst, mn_rst | NOR of bu and bd, two delay inverters, OR with enb, and the rst driver |
| outputs | mp_?_buf, mp_?_inv1, mp_?_true, mp_?_pass, mp_?_comp and the NMOS twins | b through a small inverter, then two inverters to the true output and a pass gate and one inverter to the complement |
| keepers | mp_?_keep*, mn_?_keep* | two inverters across each output pair, which pull the later edge to the earlier |
| balance | mp_d_loadt, mp_d_loadc | PMOS gates on dn and dnb that make DN's load up to UP's |
| enable | mp_en, mn_en | makes enb |

## Sizing

`amblo size pfd` reads the pump's switch and dump widths from `design/sizes.tcl` and the gm/ID tables.

1. It finds the slowest and the fastest of the 25 points by the speed index of the tables, ss_hot at 1.08 V and 125 °C and ff_cold at 1.32 V and -40 °C.
2. It sizes the output drivers so that the NMOS moves the larger pump gate, 8 µm of PMOS, through vdd in 25 ps at the slowest point, and gives the PMOS twice that width. Both halves get the same drivers, and two 4 µm PMOS gates make DN's load up to UP's.
3. It sizes the pass gate at half the first inverter and the keepers at 60 % of the driver, the choice that the next section explains.
4. It tries the delay inverters' length from 0.13 µm upwards at the fastest point, where the pulse is shortest, and keeps the first that gives a pulse of at least 250 ps on the schematic.
5. It runs `benches/pfd.sp` on the sized schematic at every point and writes the figures to the predictions file.

The chosen length is 0.35 µm and the drivers are 5 µm and 2.5 µm, down from 14 µm and 7 µm before the pump's UP switches shrank from 24 µm to 8 µm.

### Pass gate and keepers

The pump steers each source between out and dump, so the time between each output and its complement decides how much charge a switch pair moves while both of its switches are partly on or partly off. That makes the pump's offset depend on the complement's timing, which the pass gate and the keepers set. In probe runs outside the repository, on the mirrored and extracted PFD with the extracted pump at the 20 end points, the worst of the pfdcp offset and of the complement skew of the pfd bench were these.

| pass gate, share of the first inverter | keepers, share of the driver | worst pfdcp offset | worst complement skew |
|---|---|---|---|
| 110 % | 20 % | 144 ps | 37.3 ps |
| 75 % | 20 % | 92 ps | under 15 ps |
| 60 % | 20 % | 42 ps | 27.5 ps |
| 50 % | 20 % | 27.5 ps | 28.7 ps |
| 50 % | 40 % | 24.6 ps | 25.4 ps |
| 50 % | 60 % | 24.9 ps | 23.3 ps |
| 50 % | 80 % | 32.7 ps | 21.5 ps |
| 50 % | 100 % | 41.5 ps | 19.1 ps |

A narrower pass gate delays the complement and lowers the offset, while stronger keepers pull the complement back toward its output and raise the offset at 125 °C. Only half width with keepers at 60 % meets both the 34 ps offset and the 25 ps skew. A pulse target that no length reaches, a missing table or an unknown device stops the command with a message and nothing written.

## Limits

The pump decides how long a pulse must be and how closely each output must meet its complement. The numbers below come from these sources.

| figure | limit | where it comes from |
|---|---|---|
| pulse_ps | at least 250 ps | In a probe run outside the repository on the schematic pump at ss, 1.08 V, 125 °C, the UP switch's cascode node came within 10 mV of its final level about 100 ps after the switch's gate moved. 250 ps holds the switch on for more than twice that. |
| complement_skew_ps | at most 25 ps | The drivers move each pump gate in about 25 ps at the slowest point. A complement that crosses within one such edge of its output keeps the switch and its dump from being both off or both on for longer than the edge itself. |
| width_error_ps | at most 11 ps, stretch | A width error is a charge of Icp times the error in every cycle, like a static offset. The -45 dBc reference spur allows about 34 ps of such offset (next table), and the detector takes a third of it. |
| offset_ps of pfdcp | at most 34 ps, the own row pfdcp_offset | See the hand calculation below. |

The spur allowance comes from narrowband FM. A charge q = Icp t each reference period puts a ripple of fundamental amplitude V1 = 2 q fref |Z| on vctrl, where |Z| is the filter's impedance at 100 MHz: C2 of 4.13 pF gives 385 Ω, in parallel with R of 2.23 kΩ, 328 Ω in all. The sidebands sit at 20 log(β / 2) below the carrier, with β = Kvco V1 / fref. For -45 dBc, β is at most 0.0112, so V1 is at most 0.0112 × 100 MHz / 12.6 GHz/V = 89 µV at the highest Kvco of the extracted VCO. Then t = V1 / (2 Icp fref |Z|) = 89 µV / (2 × 40 µA × 100 MHz × 328 Ω) = 34 ps.

This budget counts the static offset alone. The charge that the pump's switches move onto vctrl during each reset pulse, and take back at its end, also ripples vctrl at fref, and with it a closed loop of the extracted cells misses -45 dBc while the offset is under 34 ps.

## Bench

`benches/pfd.sp` drives the extracted PFD from ideal sources: ref at 100 MHz, and fb in phase for two cycles and then one cycle at each offset of -200, -50, -10, -5, 0, 5, 10, 50 and 200 ps. Each output carries one gate of the pump device that it drives, with its source and drain grounded, a lighter load than the extracted pump, which only the pfdcp bench carries. `benches/pfd_post.tcl` prints these figures.

| figure | what it is |
|---|---|
| pulse_ps | the shorter of UP and DN at zero offset |
| width_error_ps | the worst, over the offsets, of UP's width less DN's width less the offset read from the edges |
| complement_skew_ps | the worst time between an edge of up or dn and the nearest opposite edge of its complement, at mid-supply |
| idd_ua | the mean supply current over the measured cycles |

`benches/pfdcp.sp` joins the extracted PFD to the extracted pump three times, with out held at 0.3 V, 0.6 V and 0.9 V, and runs two cycles in phase and then cycles at -20, 20 and 1000 ps. `benches/pfdcp_post.tcl` integrates i(vout) over each cycle and prints these figures.

| figure | what it is |
|---|---|
| offset_ps | the largest magnitude over the three levels of fb's offset where a straight line through the net charges at ±20 ps crosses zero |
| offset_signed_ps | the same offset with its sign |
| offset_300mv_ps, offset_600mv_ps, offset_900mv_ps | each level's signed offset |
| gain_error_pct | the largest over the levels of the ±20 ps slope against the pump current from the 1000 ps cycle, less one |

The own row pfdcp_offset holds offset_ps at 34 ps or less at every corner at both supply and temperature ends.

The bench runs at reltol = 1e-4 with the step left to the error control up to 250 ps. At the default reltol, in probe runs at ss, 1.08 V, -40 °C on the extracted cells, the offset moved from 50 ps to 21 ps as the step's ceiling went from 20 ps to 250 ps. At 1e-4, ceilings of 5, 10, 20, 100 and 250 ps gave 54.5 ps to 56.7 ps there. A point takes 40 to 86 CPU s, 56 s on average, over the 20 end points in probe runs of a deck with the same settings on the same cells, seven at a time on an eight-core machine. That is more than twice the 24 s that the plan's budget gives it. The DC operating point alone takes about 14 s, because the three extracted pumps of 239 devices each need gmin stepping, where the schematic pump converges in about 1 s, so the pump's redraw with fewer fingers is the lever.

## Results

The rows pfd_pulse, pfd_complement_skew, pfdcp_offset and the stretch row pfd_dead_zone run at every corner at both supply and temperature ends. These figures come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 9564792, on the extracted cells.

| row | limit | worst | where |
|---|---|---|---|
| pfd_pulse | at least 250 ps | 402 ps | ff_cold, 1.32 V, -40 °C |
| pfd_complement_skew | at most 25 ps | 23.3 ps, met on the lumped gates | ss_hot, 1.08 V, -40 °C |
| pfd_dead_zone, stretch | at most 11 ps | 6.16 ps, met | sf_cold, 1.08 V, -40 °C |
| pfdcp_offset (own) | at most 34 ps | 24.94 ps, -24.94 ps at 0.6 V | ss_hot, 1.08 V, 125 °C |

With the extracted pump as its load, the complement skew misses 25 ps at 1.08 V at ss, sf and fs, and at tt, 1.08 V, -40 °C.

| check | result |
|---|---|
| drc, lvs, pex | clean |
| area | 619 µm², 36.3 µm by 17.0 µm |
| wiring | 168 fF |
| extracted MOS devices | 60, of which the two dummies at the left end of the PMOS row are shorted |
| supply current at tt, 1.2 V, 27 °C | 72.3 µA extracted on the lumped gates, which rises when the PFD drives the pump, 54.1 µA predicted on the schematic |
| pulse at tt, 1.2 V, 27 °C | 609 ps extracted, 408 ps predicted |
| width error at tt, 1.2 V, 27 °C | 4.17 ps extracted, 5.29 ps predicted |

The figures at tt, 1.2 V, 27 °C come from `signoff sim signoff/pll.toml pfd --corner tt --at vdd=1.2 --at temp=27` on the cell of commit 9564792, and the predictions from `design/pfd_predictions.tcl`. The pulse grows by about half with extraction, because the reset path carries wiring on each node.

### Mirrored halves

`layout/pfd.tcl` places fb's half as the mirror image of ref's about the cell's centre line. Each mirrored device takes its partner's unit with drain and source swapped, partners get the same track rank with mirrored spans and mirrored trunk columns, and rst's trunk sits on the centre. Two dummy PMOS fingers at the left end of the PMOS row stand where the balancing gates stand at the right, and up's and upb's tracks reach as far as dn's and dnb's. Only the balancing gates' gate heads and short Metal2 straps stay unmatched, which leaves dn and dnb about 0.5 fF over up and upb. The 0.5 µm NMOS pass gates are drawn with their own drain and source vias, because the kit generator puts them too near the gate via.

The extracted capacitance of each net, counting a coupling capacitor on both of its nets, came from `signoff extract signoff/pll.toml pfd`. The first column is the layout of commit 02c1572 with its sizes at that time, the second the unmirrored layout with today's sizes, built from the generator of commit 4efe5d0, and the third today's mirrored cell.

| net pair | 02c1572 | unmirrored, today's sizes | mirrored |
|---|---|---|---|
| up, dn | 22.09, 24.81 fF | 13.26, 14.39 fF | 13.04, 13.55 fF |
| upb, dnb | 16.77, 23.35 fF | 9.51, 12.61 fF | 12.06, 12.56 fF |
| au, ad (pulled low by rst) | 9.65, 7.02 fF | 8.15, 6.14 fF | 6.95, 6.98 fF |
| bu, bd (the reset NOR's inputs) | 10.83, 12.83 fF | 9.95, 11.31 fF | 11.70, 11.68 fF |
| u0, d0 | 11.98, 13.43 fF | 7.14, 8.49 fF | 7.89, 7.89 fF |
| ref, fb | 5.81, 6.31 fF | 4.11, 4.62 fF | 4.24, 4.24 fF |

With today's sizes, in probe runs of the same benches outside the repository on the two extracted cells at the 20 end points, the unmirrored cell gave a width error of 29.6 ps at worst (ss_hot, 1.08 V, -40 °C) and a pfdcp offset of 64.1 ps, and the mirrored cell 6.16 ps and 24.94 ps, as in the sign-off.

### Offset with the pump

The pfdcp bench's offsets, from the same sign-off run, lie between 9.4 ps and 24.9 ps over the 20 points. gain_error_pct, printed and not judged, is 13.8 % to 24.6 %, because the slope between the cycles at -20 ps and 20 ps is steeper than the pump current.

The post script's offset was checked once against a calculation from the same waveforms, at tt, 1.2 V, 27 °C and 0.6 V, from `signoff sim signoff/pll.toml pfdcp --corner tt --at vdd=1.2 --at temp=27` on the cells of commit 9564792. A separate trapezoid sum over i(vout2) gave a net charge of -0.502 fC in the second cycle in phase, and 38.68 µA of pump current from the 1000 ps cycle's charge less that of the 20 ps cycle, over their 980 ps difference. The offset that makes the charge zero is then 0.502 fC / 38.68 µA = +12.99 ps. The post script gave offset_600mv_ps = +11.12 ps. The two agree in sign and within 15 %, and the difference is the gain error of 19 % at that point, since the post script divides by the steeper slope.

Before the dump buffer, the pfdcp bench, run with `signoff sim signoff/bench.toml pfdcp` in the working tree before commit 2ea1c3b, gave 1220 ps at tt, 4265 ps at ss_hot, 1.08 V, 125 °C and 1015 ps at ff_cold, 1.32 V, -40 °C, all at 0.9 V. The UP source's cascode node then rested near the dump's rail and charged up to out each time its switch opened. `doc/cp.md` describes the buffer that now holds the dumps at out, and the fault dumps_to_rails, which puts them back on the rails.

Power, against the plan's 0.5 mA for the PFD, the pump, its buffer, the precharge and the bias: at tt, 1.2 V, 27 °C the PFD draws 72.3 µA on the lumped gates of its bench, more when it drives the pump, and the pump 215 µA to 221 µA, 293 µA at most together.

## Known issues

With the extracted pump as its load, the complement skew misses 25 ps at 1.08 V at ss, sf and fs, and at tt, 1.08 V, -40 °C. The pfdcp bench takes about 56 CPU s a point, more than twice the budget's 24 s, and the fault dumps_to_rails runs it again at all 20 points.
