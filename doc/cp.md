# Charge pump

The charge pump `cp` turns the PFD's UP and DN pulses into current on the loop filter's node vctrl. It has cascoded UP and DN current sources with current-steering switches, and a replica of both branches whose amplifier holds the replica's output at vctrl and trims the UP current until the replica's UP and DN currents agree. The main branch shares every bias with the replica, so its UP and DN currents agree too, also where the cascodes leave saturation at the ends of the control range. When a pulse is off, its source's current goes to the node dump, which a unity-gain buffer holds at out, so the charge that a pulse delivers does not depend on out.

The topology is in `lib/amblo/topology.tcl` and the sizes in `design/sizes.tcl`, which is chosen by hand until `amblo size cp` exists. The layout generator is `layout/cp.tcl`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ibias | input | 10 µA sunk into the cell by the diode mn_bias |
| up, upb | input | UP and its complement at CMOS levels. With up high the UP current goes to out |
| dn, dnb | input | DN and its complement. With dn high the DN current comes from out |
| out | output | vctrl, 0.3 V to 0.9 V in normal operation |

## Circuit

### Bias

The 10 µA from ibias flows through the diode mn_bias. NMOS mirrors of it feed the PMOS diode mp_bias (vbp), the cascode bias diodes mn_bias_cn (vcn) and mp_bias_cp (vcp), the amplifier's NMOS tail. The PMOS mirror on vbp feeds the fixed UP sources, the amplifier's PMOS tail and its folding sources. Every NMOS mirror device uses one unit finger, 3 µm by 9 µm, and every PMOS mirror device on vbp one unit finger, 4 µm by 4 µm.

### Main branch

| part | devices | size |
|---|---|---|
| DN source | mn_dn_src | 8 fingers of 3 µm by 9 µm, 40 µA nominal |
| DN cascode | mn_dn_cas | 8 fingers of 2 µm by 1 µm, gate vcn |
| DN switches | mn_dn_sw to out, mn_dn_dump to dump | 2 fingers of 2 µm by 0.13 µm each |
| UP fixed source | mp_up_fix | 2 fingers of 4 µm by 4 µm on vbp, about 10 µA |
| UP trimmed source | mp_up_trim | 16 fingers of 4 µm by 4 µm on vtrim, about 30 µA |
| UP cascode | mp_up_cas | 12 fingers of 4 µm by 0.5 µm, gate vcp |
| UP switches | mp_up_sw to out, mp_up_dump to dump | 2 fingers of 4 µm by 0.13 µm each |

When a pulse is off, its switch pair steers the source's current to dump instead of stopping it, so the source and cascode stay biased between pulses. The dump buffer holds dump at out, so each source's drain rests at the level where its switch will join it to out, and no charge moves onto out or off it when the switch turns on.

The UP switches were 6 fingers each while their dumps went to the rails. With the dumps at out, probe runs of the schematic pump driven by ideal edges showed that their channel charge made the pump sensitive to the timing of up against upb. At 0.9 V, 8 ps between the two moved 1.9 to 2.9 fC per cycle with 24 µm switches, and under 0.5 fC with 8 µm ones, at tt, ss_hot at 1.08 V and 125 °C and ff_cold at 1.32 V and -40 °C. At 8 µm the UP switch still drops under 25 mV at 1.08 V and out = 0.9 V, and the replica's switch follows it.

### Replica and amplifier

The replica branch repeats the main branch with its own size entries and equal values (mn_dn_src_rep, mp_up_trim_rep and so on). Its switches are held on, and its output node is rep. The amplifier compares rep with out and drives vtrim, the gate of both trimmed UP sources. When rep sits above out, the replica's UP current is too large, and the amplifier raises vtrim.

The amplifier is a single-stage folded cascode with a complementary input pair, so that it works over 0.3 V to 0.9 V at 1.08 V. At 0.9 V and 1.08 V only the NMOS pair (mn_amp_inl, mn_amp_inr) conducts, and at 0.3 V mostly the PMOS pair. The PMOS sources mp_amp_srcl and mp_amp_srcr and the cascodes on vcp and vcn fold both pairs into a low-voltage cascode mirror (mn_amp_mirl, mn_amp_mirr), whose output is vtrim. The cascodes share vcp and vcn with the main branch.

### Compensation

The replica loop has two high-impedance nodes, vtrim and rep. A first choice of a series resistor and capacitor from rep to vss left both nodes as integrators, and the loop oscillated at tt in a step test of the schematic netlist. The Miller branch c_zero (a 50 µm by 50 µm cap_cmim) in series with r_zero (an rppd of 0.5 µm by 20 µm) from vtrim to rep makes vtrim the dominant pole and leaves the loop one integrator, with the resistor's zero for phase.

The bench `benches/cp_step.sp` steps out down by 20 mV with UP on and measures how far the replica's error rep minus out rings past its final value, as a share of the step. The own row cp_replica_ring holds it at 30 % or less, which a second-order loop reaches near 40° of phase margin, at every corner at both supply and temperature ends. On the extracted cell the first choice of a 44 µm square c_zero rang by 30.6 % at ff_cold, 1.32 V, -40 °C (`signoff sim signoff/pll.toml cp_step`), and the 50 µm square brought that point to 16.5 %.

An AC loop-gain analysis of the schematic netlist, with the loop broken at the amplifier's rep input, gave a unity-gain frequency from 0.56 MHz to 8.9 MHz and a phase margin of at least 68° over the five corners at both supply and temperature ends and vctrl of 0.3, 0.6 and 0.9 V. That run was an exploration outside the repository, and it saw no wiring, so the step bench on the extracted cell is the figure that counts.

### Dump buffer

The UP dump feeds the UP current into dump and the DN dump draws the DN current out of it, so while both pulses are off the two cancel, and the buffer carries only their mismatch. While one pulse is on alone, the other source's whole current flows through the buffer. It must therefore follow out from 0.3 V to 0.9 V at 1.08 V, and source and sink the pump's full current there.

| part | devices | size |
|---|---|---|
| first stage | mn_buf_inl, mn_buf_inr, mp_buf_inl, mp_buf_inr, tails, mp_buf_srcl, mp_buf_srcr, cascodes | the replica amplifier's sizes, on its biases vbp, vcp and vcn |
| first stage mirror | mn_buf_mirl, mn_buf_mirr | one finger of 1 µm by 2 µm each |
| output | mp_buf_out | 4 fingers of 5 µm by 0.35 µm, gate gbuf |
| sink | mn_buf_sink | 4 fingers of 4 µm by 4 µm on ibias, about 60 µA |
| compensation | c_buf_comp in series with r_buf_comp, from gbuf to dump | a 20 µm by 20 µm cap_cmim (0.60 pF) and an rppd of 0.5 µm by 12 µm |
| dump capacitor | c_dump, from dump to vss | a 20 µm by 20 µm cap_cmim, 0.60 pF |

The probe runs in this section ran outside the repository, on netlists of the cell while it was designed, and each says what it changed. The first stage is a folded cascode with a complementary input pair, like the replica amplifier, so one of its pairs conducts over the whole range. Its inputs are dump and out, and its output gbuf drives the common-source PMOS mp_buf_out against the sink. The output stage is class A. The sink draws about 1.5 times the pump current, so the buffer sinks the whole pump current with mp_buf_out still on, and sources it with mp_buf_out at about 2.5 times the pump current. A sink at 4 µm follows mn_bias, at 9 µm, within 10 % over the 20 end points. In a probe run of the DC bias it drew 51.6 µA to 67.8 µA against a pump current of 36 µA to 44 µA.

**Offset.** Each switch's source node holds some capacitance, 54.8 fF on cum and 24.4 fF on cdm in the extraction of the cell. When a switch turns on, that node moves from dump's level to out's, so an offset between them moves a charge of about 79 fF times the offset onto out in each cycle. One millivolt is 0.08 fC, 2 ps at 40 µA. The first stage's gain keeps the offset small. The bench `benches/cp_dump.sp` measures it on the extracted cell with both pulses off, and again with UP alone and DN alone, where the buffer carries the whole pump current.

**Bandwidth against the shortest pulse.** The shortest pulse is 402 ps, at ff_cold, 1.32 V, -40 °C. The buffer settles in tens of nanoseconds, so it does not act within a pulse, and it needn't. While UP and DN overlap, both dumps turn off together and dump carries only the difference between the edges, which c_dump holds. A 20 ps difference at 40 µA is 0.8 fC, 1.3 mV on 0.60 pF. What reaches out is dump's level just before the next pulse, and the buffer restores it within the 10 ns cycle. In a probe run of the pfdcp deck at ss_hot, 1.08 V, 125 °C, the pfdcp bench's worst point, dump lay within 0.6 mV of out before every edge, while it moved by up to 26 mV during the pulses.

**Stability.** The buffer is a two-stage amplifier with two high-impedance nodes, gbuf and dump. The Miller branch c_buf_comp with r_buf_comp makes gbuf the dominant pole, and c_dump sets the output pole. In probe runs on the schematic netlist, a first stage with the replica's long mirror (2 µm by 8 µm) put that mirror's pole near the crossover, and a 20 mV step rang by 22 % to 92 % past its final value over the 21 points. A mirror 0.5 µm long rang little, but it lost its headroom at 125 °C and left 14 mV of offset. The mirror of 1 µm by 2 µm keeps both. `benches/cp_dump.sp` steps out by 20 mV up and down at 0.3 V, 0.6 V and 0.9 V with both pulses off and measures how far dump rings past its final value.

**Current.** In probe runs of the schematic netlist at tt, 1.2 V, 27 °C with both pulses off, the pump draws 221 µA against 179 µA before the buffer. The buffer's first stage and sink add about 95 µA, but with the dumps at dump the UP and DN currents now flow through each other instead of to the opposite rails, which saves one pump current. Over the 20 end points the pump draws 188 µA to 249 µA. The extracted pump draws 215 µA to 221 µA at tt, 1.2 V, 27 °C, and with the extracted PFD's 72.3 µA there, measured on the lumped gates of its bench and higher when it drives the pump, PFD and pump take 293 µA of the 0.5 mA that the plan gives the PFD, pump, buffer, precharge and bias.

**The replica.** The replica has no dumps: its switches are held on, and the amplifier holds rep at out. Its sources therefore sit where the main branch's sources sit while their pulses are on. With the dump buffer, the main branch's sources also sit there while their pulses are off, so the replica models them at every instant, and a replica dump would have nothing to follow.

The bench ran on the extracted cell with `signoff sim signoff/bench.toml cp_dump --at vdd=1.08,1.32 --at temp=-40,125` on the cell as built at commit 9564792, at the 20 end points.

| figure | worst | where |
|---|---|---|
| offset with both pulses off | 1.81 mV | ff_cold, 1.08 V, 125 °C |
| offset with UP or DN alone | 7.71 mV | ff_cold, 1.08 V, 125 °C |
| overshoot after a 20 mV step | 21.9 % | ff_cold, 1.32 V, -40 °C |
| settling to within 0.5 mV | 79.4 ns | ss_hot, 1.08 V, 125 °C |

Each point took about 110 CPU s, so the bench runs outside CI.

### Restart from a dead rail

When ref pauses, vctrl can fall to 0 V. The replica's DN source then carries nothing, rep settles a few tens of millivolts above out, and the amplifier turns the trimmed UP source fully off. The fixed source mp_up_fix is on vbp, which the amplifier can't move, so UP still delivers about 10 µA and lifts vctrl when ref returns. Its current stays below the DN current everywhere in the control range, so the amplifier never needs to remove it. The own rows cp_restart and cp_restart_mc hold the least UP current from 0 V to 0.3 V at 4 µA or more.

## Mismatch budget

Every one of the 40 Monte Carlo samples must stay under 2 %, so the total sigma of the mismatch must be at most 0.6 %. The kit's mismatch library gives each device a threshold shift of sigma A/sqrt(W L) with A = 3.9 mV µm for NMOS and 2.2 mV µm for PMOS, and a current factor shift of sigma 0.5 % µm (NMOS) and 0.33 % µm (PMOS) over sqrt(W L). A pair's difference has sqrt(2) times the sigma of one device. The budget is worked at the point where the amplifier's offset matters most, 1.08 V and vctrl = 0.9 V, with gm/ID taken from an operating point of the schematic netlist at tt, 27 °C.

| source | devices | W L per device | sigma of the pair | gm/ID | sigma of the mismatch |
|---|---|---|---|---|---|
| NMOS source pair | mn_dn_src, mn_dn_src_rep | 24 µm by 9 µm, 216 µm² | 0.375 mV, 0.048 % | 6.6 /V | 0.25 % |
| PMOS fixed pair | mp_up_fix, mp_up_fix_rep | 8 µm by 4 µm, 32 µm² | 0.55 mV | gm 27 µS at 7 µA | 0.04 % |
| PMOS trimmed pair | mp_up_trim, mp_up_trim_rep | 64 µm by 4 µm, 256 µm² | 0.19 mV | gm 209 µS at 32 µA | 0.11 % |
| amplifier offset | inputs, mirror, PMOS sources | 32 µm² each | 1.28 mV at the input | 0.22 % per mV | 0.27 % |
| total | | | | | 0.39 % |

The PMOS rows count each pair's current against the whole UP current of 38.7 µA, with the current factor terms added (0.12 % for both PMOS pairs together). The amplifier's offset is the input pair's 0.98 mV, the mirror's 0.98 mV scaled by its gm over the input's (0.74), and the PMOS sources' 0.55 mV scaled by 0.73, added in quadrature. Its effect on the mismatch was found by putting 1 mV in series with the amplifier's rep input in a copy of the schematic netlist, which moved the mismatch at 0.9 V by 0.22 % at 27 °C, 0.15 % at -40 °C and 0.28 % at 125 °C. At 125 °C the budget's total is 0.45 %. The cascodes and switches were left out of the budget. A Monte Carlo run of the schematic netlist with mismatch on each group alone put them below 0.05 % each.

The sizes follow from this budget. An earlier set with 2 µm by 6 µm units for the DN sources, 1 µm long amplifier inputs and a 4 µm long amplifier mirror had five of 160 samples over 2 % in a `signoff sim` run of the schematic netlist. Longer DN sources, longer amplifier inputs and a longer amplifier mirror brought the budget under 0.6 %.

### Budget against Monte Carlo

The Monte Carlo run is the second simulation of this figure. The bench prints the worst mismatch over the sweep, so the root mean square of the 40 samples at a point stands for the sigma there, and it reads a little high because it takes the worst of 13 sweep points. The figures come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 9564792, read from its `spec/values.csv`, on the extracted cell with the dump buffer. The budget was worked before the buffer and the smaller UP switches, which it leaves out.

| point (tt) | budget sigma | Monte Carlo RMS of 40 samples | worst sample |
|---|---|---|---|
| 1.08 V, -40 °C | 0.33 % | 0.46 % | 1.27 % |
| 1.08 V, 125 °C | 0.45 % | 0.48 % | 1.28 % (sample 7) |
| 1.32 V, -40 °C | | 0.36 % | 0.91 % |
| 1.32 V, 125 °C | | 0.28 % | 0.61 % |

The budget was worked only at 1.08 V. At 125 °C it lies within 15 % of the Monte Carlo figure. At -40 °C it reads 30 % low. Its gm/ID values were taken at 27 °C, and it looks only at 0.9 V, while in the schematic Monte Carlo run at -40 °C the worst points lay near 0.35 V. Every point stays under the 0.6 % that the row needs.

## Results

The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 9564792, on the extracted cell, except icp_ua at tt, 1.2 V, 27 °C, which came from `signoff sim signoff/pll.toml cp --corner tt --at vdd=1.2 --at temp=27` on the same cell. The pfdcp_offset row, which the pump shares with the PFD, is in `doc/pfd.md`.

| row | limit | worst | where | points |
|---|---|---|---|---|
| cp_mismatch | at most 2 % | 0.193 % | ff_cold, 1.08 V, 125 °C | 20 |
| cp_mismatch_mc | at most 2 % | 1.28 % | tt, 1.08 V, 125 °C, sample 7 | 160 |
| cp_restart (own) | at least 4 µA | 8.35 µA | ss_hot, 1.08 V, -40 °C | 20 |
| cp_restart_mc (own) | at least 4 µA | 9.28 µA | tt, 1.08 V, -40 °C, sample 6 | 40 |
| cp_replica_ring (own) | at most 30 % | 17.0 % | ff_cold, 1.32 V, -40 °C | 20 |

| figure | value |
|---|---|
| icp_ua at tt, 1.2 V, 27 °C | 38.8 µA |
| icp_ua over the ss_hot and ff_cold points | 34.0 µA to 43.5 µA |
| supply current at tt, 1.2 V, 27 °C, both pulses off | 215 µA to 221 µA over out of 0.3 V to 0.9 V |
| cp.area_um2 | 12,979 µm² |
| cp.wiring_fF | 2,258 fF |
| extracted MOS devices | 239 |

The supply current came from a probe run of a DC deck outside the repository on the extracted cell of commit 9564792. Before the dump buffer the same cell had 195 extracted MOS devices, 7,942 µm² and 1,639 fF of wiring, in the CI run of commit 5b2ad1d.

The nominal Icp is 3 % under the 40 µA design point, because the DN source runs at about 0.27 V of drain voltage while the diode mn_bias runs at its gate voltage. DRC, LVS and extraction of the cell passed in the same run.

## Fault

The fault dn_width_halved halves mn_dn_src's finger count in `design/sizes.tcl` and leaves mn_dn_src_rep's. Its build remakes only the cp netlist and layout. The main DN current falls to about half, while the replica loop still sets UP to the full value.

In the same run the fault was caught by cp_mismatch at all 20 points, with the faulted mismatch from 65.6 % to 66.1 % (worst at ff_cold, 1.08 V, 125 °C). The clean run's worst is 0.193 % at the same point, so the row has a margin of 1.81 points before the fault and is missed by 64 points with it.

The fault dumps_to_rails sends mn_dn_dump's drain to vdd and mp_up_dump's to vss in `lib/amblo/topology.tcl`, as in the pump before the dump buffer, and its build remakes the cp netlist and layout. In the same run it was caught by pfdcp_offset at all 20 points, with offsets from 536 ps to 3,329 ps (worst at fs_hot, 1.08 V, 125 °C). The clean run's worst is 24.94 ps, a margin of 9.06 ps under the row's 34 ps.

## Layout

The cell is 188.3 µm by 68.9 µm (12,979 µm², from `make layout`). It is built of one-finger units from the kit's Magic generators in seven bands, NMOS at the bottom and PMOS at the top, with Metal3 tracks beside each band, Metal2 straps to the terminals, and Metal4 trunks at the left for nets between bands and for the ports. The dump buffer's NMOS devices, its sink and r_buf_comp form a band of their own above the replica amplifier's, and its PMOS devices share the rows of the amplifier's PMOS band by unit. c_dump and c_buf_comp are stacked right of the bands, each with a Metal5 island below it for its top plate, and short Metal4 stubs join both plates to the tracks of the buffer's band.

| rows | pattern |
|---|---|
| NMOS mirror on ibias | two rows, the second the first turned by 180°, with mn_dn_src and mn_dn_src_rep interleaved at the centre and the bias outputs at the ends |
| PMOS mirror on vbp | two rows turned the same way, with mp_up_trim against mp_up_trim_rep interleaved at the centre, the fixed pair next, and the bias outputs outside |
| pairs | ABAB BABA rows for the amplifiers' inputs, mirrors and cascodes, the buffer's pairs in the replica amplifier's rows where their units agree, and interleaved rows for the DN and UP cascodes against their replicas |
| switches | at the left end of their bands, beside the port out |

Every matched row has a dummy finger at each end with all terminals on its rail. The two-row mirrors have a common centroid over both rows by point symmetry, not within each row. The amplifier's tails have one finger each and sit off the centre of their rows. The units all face the same way, so a drain to source asymmetry is not cancelled. c_zero lies over the rows, which adds wiring capacitance to vtrim (327 fF) and ibias (230 fF) among others, in the extraction of the run above.
