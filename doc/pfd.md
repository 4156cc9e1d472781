# PFD

The phase-frequency detector `pfd` compares ref with fb and drives the charge pump's four switch gates. Each half is a dynamic stage in true single-phase clocking: node a is armed while its clock and the reset are low, and node b falls at the clock's rising edge while a is high. The reset is the NOR of the two b nodes, delayed by two inverters of a sized length, so both outputs stay high for a short pulse when ref and fb arrive together. `amblo size pfd` sizes the cell into `design/pfd.tcl` and predicts it at every point into `design/pfd_predictions.tcl`, and `layout/pfd.tcl` draws it with ref's half on the left and fb's half mirrored on the right.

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
2. It sizes the output drivers so that the NMOS moves the larger pump gate, 24 µm of PMOS, through vdd in 25 ps at the slowest point, and gives the PMOS twice that width. Both halves get the same drivers, and two 20 µm PMOS gates make DN's load up to UP's.
3. It tries the delay inverters' length from 0.13 µm upwards at the fastest point, where the pulse is shortest, and keeps the first that gives a pulse of at least 250 ps on the schematic.
4. It runs `benches/pfd.sp` on the sized schematic at every point and writes the figures to the predictions file.

The chosen length is 0.35 µm and the drivers are 14 µm and 7 µm. A pulse target that no length reaches, a missing table or an unknown device stops the command with a message and nothing written.

## Limits

The pump decides how long a pulse must be and how closely each output must meet its complement. The numbers below come from these sources.

| figure | limit | where it comes from |
|---|---|---|
| pulse_ps | at least 250 ps | In a probe run outside the repository on the schematic pump at ss, 1.08 V, 125 °C, the UP switch's cascode node came within 10 mV of its final level about 100 ps after the switch's gate moved. 250 ps holds the switch on for more than twice that. |
| complement_skew_ps | at most 25 ps | The drivers move each pump gate in about 25 ps at the slowest point. A complement that crosses within one such edge of its output keeps the switch and its dump from being both off or both on for longer than the edge itself. |
| width_error_ps | at most 11 ps, stretch | A width error is a charge of Icp times the error in every cycle, like a static offset. The -45 dBc reference spur allows about 34 ps of such offset (next table), and the detector takes a third of it. |
| offset_ps of pfdcp | at most 34 ps, not yet a row | See the hand calculation below. |

The spur allowance comes from narrowband FM. A charge q = Icp t each reference period puts a ripple of fundamental amplitude V1 = 2 q fref |Z| on vctrl, where |Z| is the filter's impedance at 100 MHz: C2 of 4.13 pF gives 385 Ω, in parallel with R of 2.23 kΩ, 328 Ω in all. The sidebands sit at 20 log(β / 2) below the carrier, with β = Kvco V1 / fref. For -45 dBc, β is at most 0.0112, so V1 is at most 0.0112 × 100 MHz / 12.6 GHz/V = 89 µV at the highest Kvco of the extracted VCO. Then t = V1 / (2 Icp fref |Z|) = 89 µV / (2 × 40 µA × 100 MHz × 328 Ω) = 34 ps.

## Bench

`benches/pfd.sp` drives the extracted PFD from ideal sources: ref at 100 MHz, and fb in phase for two cycles and then one cycle at each offset of -200, -50, -10, -5, 0, 5, 10, 50 and 200 ps. Each output carries the gate of the pump device that it drives. `benches/pfd_post.tcl` prints these figures.

| figure | what it is |
|---|---|
| pulse_ps | the shorter of UP and DN at zero offset |
| width_error_ps | the worst, over the offsets, of UP's width less DN's width less the offset read from the edges |
| complement_skew_ps | the worst time between an edge of up or dn and the nearest opposite edge of its complement, at mid-supply |
| idd_ua | the mean supply current over the measured cycles |

`benches/pfdcp.sp` joins the extracted PFD to the extracted pump three times, with out held at 0.3 V, 0.6 V and 0.9 V, and runs cycles at -20, 20 and 1000 ps. `benches/pfdcp_post.tcl` prints offset_ps, where a straight line through the net charges at ±20 ps crosses zero, and gain_error_pct, their slope against the pump current from the 1000 ps cycle. It costs about 30 CPU s a point, so it runs outside CI from `signoff/bench.toml`.

## Results

The rows pfd_pulse, pfd_complement_skew and the stretch row pfd_dead_zone run at every corner at both supply and temperature ends. These figures come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 2ea1c3b, on the extracted cell, and `signoff sim signoff/pll.toml pfd` at the 20 points in the working tree before that commit gave the same.

| row | limit | worst | where |
|---|---|---|---|
| pfd_pulse | at least 250 ps | 418 ps | ff_cold, 1.32 V, -40 °C |
| pfd_complement_skew | at most 25 ps | 19.8 ps | ss_hot, 1.08 V, 125 °C |
| pfd_dead_zone, stretch | at most 11 ps | 48.3 ps, missed | ss_hot, 1.08 V, -40 °C |

| check | result |
|---|---|
| drc, lvs, pex | clean |
| area | 1,273 µm² |
| supply current at tt, 1.2 V, 27 °C | 111 µA extracted, 92.7 µA on the schematic |
| pulse at tt, 1.2 V, 27 °C | 634 ps extracted; 398.5 ps predicted and 398.55 ps from `signoff sim --schematic` |

The supply current and the pulse at tt come from `signoff sim signoff/pll.toml pfd --corner tt --at vdd=1.2 --at temp=27`, with and without `--schematic`, in the working tree of commit 6d49a4d. The prediction is that of `design/pfd_predictions.tcl`.

The pulse grows by about 60 % with extraction, because the reset path carries 10 to 16 fF of wiring on each node. The width error at each point is nearly the same at every offset, so it is a static offset between the halves and not a dead zone. On the schematic it is 9 to 23 ps, and the layout adds the rest: dn carries 24.8 fF of wiring against up's 22.1 fF, and dnb 23.3 fF against upb's 16.8 fF, because the router places tracks by the left edge of each net and so does not mirror them.

The pfdcp bench, run with `signoff sim signoff/bench.toml pfdcp` in the working tree before commit 2ea1c3b, gave these figures.

| point | offset_ps, worst level | gain_error_pct |
|---|---|---|
| tt, 1.2 V, 27 °C | 1220 ps at 0.9 V | 13.1 % |
| ss_hot, 1.08 V, 125 °C | 4265 ps at 0.9 V | 14.0 % |
| ff_cold, 1.32 V, -40 °C | 1015 ps at 0.9 V | 11.0 % |

At tt the net charge of a cycle in phase is 23 fC at 0.3 V, -11 fC at 0.6 V and -50 fC at 0.9 V, against 40 fC for one nanosecond of the pump's current. The charge moves during the pulses, not between them, so it comes from the pump's switching: the UP source's cascode node rests near the dump's level and must charge up to out each time the switch opens. The pump keeps its DC match (cp_mismatch), but its charge per pulse depends on out. That is 30 to 120 times the 34 ps that the spur allows, and the offset row is not written until the pump steers its current between out and a node held at out.

Power, against the plan's 0.5 mA for the PFD, the pump, the precharge and the bias: the PFD draws 111 µA of it at tt.

## Known issues

The dead-zone row misses by a factor of four on the extracted cell, from the unmirrored routing. Three layouts of the output stage were tried. With DN's drivers sized for its own smaller load, the schematic alone gave 45 ps at tt. With equal drivers and the balancing gates it gave 13 ps on the schematic and 28 ps extracted at tt. Giving each net of ref's half the track height of its partner, with two dummies where the balancing gates stand, gave 28.5 ps at tt and 55.6 ps at ss_hot, 1.08 V, -40 °C, extracted, in the working tree after commit 2ea1c3b, so that change was dropped. In copies of the tree of commit 272adba, `signoff sim` with balancing gates of 6, 10 and 14 µm in place of 20 µm moved the extracted width error by under 1 ps at tt, ss_hot, 1.08 V, -40 °C and ff_cold, 1.32 V, -40 °C, so the offset comes from the dynamic halves and the reset, whose nodes carry unequal wiring (bd 12.8 fF against bu's 10.8 fF), and not from the outputs' loads. The bench's load devices have their channels at 0 V, where the pump's switches have theirs near out. A probe run outside the repository, on the schematic at ss_hot, 1.08 V, -40 °C, in the working tree after commit f978ecb, tied the UP loads' sources to 0.8 V, with drains at 0 V and 0.6 V, and the DN loads' sources to 0.3 V, with drains at 0.6 V and vdd, as the pump's switches sit. The width error moved from 22.3 ps to 23.2 ps, so the loads' bias is not the cause either. The pfdcp offset misses by far more, from the pump. The complement skew of up to 19.8 ps meets its 25 ps limit but not the few ps that the sizing aimed for; the pass gate and the inverter part with supply and temperature.
