# Four-phase divider study

This folder holds a schematic study of the four-phase route for the divider. It is not a cell of the sign-off library, and no bench or row of `signoff/pll.toml` reads it. `cell.tcl` writes the study cell's devices and sizes, and `probe.tcl` runs one point.

## The cell

The study cell divides by N = 4 P - S and has the ports that the rebuilt divider needs: vdd, vss, in_p, in_n, en, fb, tap2 to tap4 and step1 to step3. in_p and in_n each pass a NAND with en and an inverter, so that both inputs see the same load and both clocks rest low while en is low. A first stage on the VCO's clock gives four phases, phase0 to phase3, each a VCO period after the one before.

The selector passes one phase to quarter through a NAND tree and two inverters. Its four pick flip-flops hold the one-hot select, and pick j is clocked by the rising edge of phase j-1, which is the falling edge of phase j+1. Each pick takes select j = (select j+1 and request) or (select j and not select j-1). A request read at quarter's falling edge therefore sets the pick of the phase a VCO period earlier while both phases are low, and the old pick clears itself a VCO period later, once it sees the new one set. Only one flip-flop reads the request for each step, so the request's timing no longer has to match two sampling instants. The old pick reads "not select j-1" from the new pick's precharged node, one stage ahead of its output, because the whole handover must fit in one VCO period. A step shortens that quarter period by one VCO period.

A twisted-ring counter on quarter counts P quarter periods, 4 with tap2 alone, 5 with tap2 and tap3, 6 with tap3, 7 with tap3 and tap4, and 8 with tap4. It asks for a step in up to three of them, set by step1 to step3. The request is decoded one quarter period ahead, from the inputs of the counter's next state, and the wanter flip-flop clocks it in with the counter, so that it is ready a flip-flop's delay after quarter's rising edge. The asker flip-flop clocks it out at quarter's falling edge, three inverters late, so that the picks read it a whole quarter period later and the old request holds past the edge that reads it. 25 = 4 x 7 - 3 ties tap3, tap4 and the three steps high.

| first stage | what it is |
|---|---|
| twisted | two flip-flops on the clock with an inverter in their loop |
| retime | a toggle on the clock, a dynamic latch open while the clock is low, which retimes the half-rate signal to the clock's falling edges, and a static master-slave pair on that signal |
| ring | four flip-flops on the clock in a ring that circulates two ones and two zeros |
| dual | two toggles on the clock in opposite states, and on each toggle's rising edges two half-rate toggles in opposite states, whose outputs are the phases |

In the dual first stage every phase rises through the same path of the same kind of flip-flop, so the toggles' unequal rise and fall delays shift all four phases alike.

All flip-flops are the project's true single-phase flip-flop, with the reset that each needs. The toggles, the ring, the counter and the half-rate toggles on the first toggle have clocks that en holds low, so an NMOS or PMOS on the output is their reset. The picks, whose clocks are phases, the asker and the half-rate toggles on the second toggle may have clocks that rest high, so their resets also set the latch node or the precharged node.

## Running it

You run one point from the repository's root:

    tclsh doc/probes/four_phase/probe.tcl FOLDER FRONT POINT GHZ [KNOBS] [WIRING_FF] [PERIODS]

The run goes in `.run/study/NAME` beside FOLDER, where NAME is FOLDER's last part. POINT is ss (ss_hot, 1.08 V, 125 °C), tt (1.2 V, 27 °C) or ff (ff_cold, 1.32 V, -40 °C). The source is an ideal differential rail-to-rail sine through tanh, and every internal net carries 5 fF unless WIRING_FF says otherwise. The run lasts three fb periods after the first. It prints the in_p cycles in each fb period, those in each period of phase0 after 2.5 ns, and the mean supply current after 3 ns. KNOBS changes sizes by name, as the `knobs` variable of `cell.tcl` lists them.

## Results

### First selector

The first selector read "not select j-1" from an inverter on the new pick's output and clocked the request out at quarter's rising edge. These runs were made at the default sizes (first-stage flip-flops at 1.5 times the unit widths, the rest at unit widths, clock NAND P 6 µm and N 6 µm, clock inverter P 16 µm and N 8 µm), one ngspice run on one core each, in the working tree after commit 1bca386, with the cell and script that commit 9dc8c8d holds. The script's run folder changed before that commit, and three of the runs, the ring at tt 2.5 GHz, the twisted ring at ss 3.0 GHz and the ring with the wide clock driver at tt 5.0 GHz, were repeated with it and gave the same figures. An empty fb list means that the run ended with fewer than two fb edges.

| first stage | point, GHz | fb periods | phase0 periods | current, mA |
|---|---|---|---|---|
| twisted | tt, 2.5 | 25 25 25 | 4 | 1.349 |
| twisted | ss, 3.0 | none | 4 | 1.296 |
| twisted | ss, 3.5 | 45 45 | 7 | 1.237 |
| twisted | tt, 5.0 | none | 5, 6 | 2.201 |
| twisted | ff, 8.0 | 52 | 5, 6 | 3.830 |
| retime | tt, 2.5 | 25 25 25 | 4 | 1.471 |
| retime | ss, 3.0 | 70 | 10 | 1.216 |
| retime | tt, 5.0 | none | none | 1.886 |
| retime | ff, 8.0 | none | none | 3.322 |
| ring | tt, 2.5 | 25 25 25 | 4 | 1.639 |
| ring | ss, 3.0 | none | 4, 5 | 1.189 |
| ring | tt, 5.0 | 40 40 | 6 | 2.525 |
| ring | ff, 8.0 | 38 42 | 6 | 4.498 |

The ring with a clock NAND of P 20 µm and N 20 µm and a clock inverter of P 48 µm and N 24 µm (`"input {20 10} clock {48 24}"`) divided by four in its first stage at ss 3.0, tt 5.0 and ff 8.0 GHz, and failed at ss 3.5, tt 6.0 and ff 9.0 GHz. At ss 3.0, tt 5.0 and ff 8.0 its fb still had fewer than two edges, so the selector and counter at unit widths fail there too. It drew 2.73 mA at ss 3.0 GHz and 5.03 mA at tt 5.0 GHz.

Every first stage counts 25 in each period at tt, 2.5 GHz, so the selector's handover and the counter's request work at the locked frequency. None of them reaches 1.2 times the VCO's predicted top (3.71 GHz at ss, 5.83 GHz at tt and 8.60 GHz at ff), and each draws more than the divider's 1.0 mA at tt, 2.5 GHz.

### Second selector

The second selector decoded the request from the counter's present state, with no wanter flip-flop, and was otherwise the one that the section above describes. These are runs of the cell of commit 86f1b0d, one ngspice run on one core each, in the working tree after commit 9dc8c8d, of the dual first stage with its toggles at 3 times the unit widths, the picks at 2 times, the half-rate toggles at 2 times, the counter and gates at 2.5 times, and a clock NAND of P 12 µm and N 12 µm with an inverter of P 32 µm and N 16 µm (`"front 3.0 pick 2.0 logic 2.5 halfrate 2.0 halfbuf {6 3} input {12 6} clock {32 16}"`).

| point, GHz | fb periods | phase0 periods | current, mA |
|---|---|---|---|
| tt, 2.5 | 25 25 25 | 4 | 3.325 |
| ss, 3.0 | 25 25 25 | 4 | 3.380 |
| ss, 3.5 | none | 4 | 3.369 |
| tt, 5.0 | 25 25 25 | 4 | 6.291 |
| tt, 6.0 | none | 3, 4 | 6.253 |
| ff, 8.0 | 25 25 25 25 | 4 | 11.059 |
| ff, 9.0 | 46 | 3 to 7 | 9.957 |

At the default sizes the dual first stage counts 25 in each of three periods at tt, 2.5 GHz and draws 1.804 mA, and the ring counts 25 there with the second selector and draws 1.751 mA.

Two leaner sets of the same cell trade speed for current. Both give in_n's chain a second inverter of P 2 µm and N 1 µm in place of a copy of the clock inverter (`dummy {2 1}`), so that in_n still sees the same NAND. These runs were made in the working tree after commit 07a4af8, with the cell of commit 86f1b0d.

| sizes | tt, 2.5 GHz | ss, 3.0 GHz | tt, 5.0 GHz | ff, 8.0 GHz |
|---|---|---|---|---|
| `"front 3.0 pick 2.0 logic 2.0 halfrate 2.0 halfbuf {6 3} input {10 5} clock {24 12} dummy {2 1}"` | 25 25 25, 2.667 mA | 25 25 25 | 25 25 25 | 25 25 25 25 |
| `"front 2.5 pick 1.5 logic 1.5 halfrate 1.5 halfbuf {4 2} input {8 4} clock {20 10} dummy {2 1}"` | 25 25 25, 2.184 mA | 25 25 25 | 25 25 25 | 24 24 26 25 |

The whole divider counts 25 up to ss 3.0, tt 5.0 and ff 8.0 GHz. That is above the extracted VCO's top at tt and ff (5.03 and 7.54 GHz with vctrl at vdd), under it at ss (3.15 GHz), and under 1.2 times the predicted top at all three. At ss 3.5 GHz the first stage still divides by four and the selector fails. The current is three times the divider's 1.0 mA share at tt, 2.5 GHz.

### Request decoded a quarter period ahead

The present cell decodes the request from the counter's next state and clocks it in with the wanter flip-flop. These are runs of this folder's present cell and script, one ngspice run on one core each, in the working tree after commit 86f1b0d, at the first leaner set of sizes (`"front 3.0 pick 2.0 logic 2.0 halfrate 2.0 halfbuf {6 3} input {10 5} clock {24 12} dummy {2 1}"`).

| point, GHz | fb periods | phase0 periods | current, mA |
|---|---|---|---|
| tt, 2.5 | 25 25 25 | 4 | 2.721 |
| ss, 3.0 | 25 25 25 | 4 | 2.799 |
| ss, 3.5 | 25 25 25 | 4 | 3.172 |
| ss, 3.8 | 76 | 3 to 8 | 2.982 |
| tt, 5.0 | 25 25 25 | 4 | 5.241 |
| tt, 5.5 | 25 25 25 | 4 | 5.681 |
| tt, 6.0 | none | 4 | 5.205 |
| ff, 7.0 | 25 25 25 25 | 4 | 8.472 |
| ff, 7.5 | 25 25 25 25 | 4 | 8.911 |
| ff, 8.0 | 24 25 26 24 | 4 | 9.333 |

At the default sizes it counts 25 in each of three periods at tt, 2.5 GHz and draws 1.837 mA. The divider now follows 3.5, 5.5 and 7.5 GHz at ss, tt and ff, over the extracted VCO's top at ss and tt (3.15 and 5.03 GHz) and just under it at ff (7.54 GHz). At ss 3.8 GHz the first stage fails, and at tt 6.0 and ff 8.0 GHz the first stage still divides by four and the selector fails. Toggles at 4 times the unit widths with a wider clock driver did worse at ss 3.8, tt 6.0 and ff 8.5 GHz, and picks at 3 times did not pass tt 6.0 or ff 8.0 GHz, in runs of copies of this cell outside the repository.

## What the runs show

- In the twisted ring the inverter in the loop and the phase buffers on its nodes cost the first stage more than the probes of a bare toggle suggested. It divides by four at ss 3.0 GHz and fails at tt 5.0 GHz.
- The retiming latch must flip within the clock's low half. In earlier runs of the same cell outside this script, with a clock NAND of P 4 µm and N 4 µm and an inverter of P 12 µm and N 6 µm at tt, 5 GHz, the clock was high for about 60 % of the period and the latch node swung only from 0.07 V to 0.86 V.
- The ring needs a clock driver several times wider than the others, and at that width its current is far over the budget.
- The first selector at unit widths lost its timing near 3 GHz at ss and 5 GHz at tt, as the ring with the wide clock driver shows. The handover from the new pick to the old one must fit in one VCO period, and the request needs a whole quarter period, which is what the second selector changes.
- With the second selector, the dual first stage and wide devices the divider follows 3.0, 5.0 and 8.0 GHz at ss, tt and ff, at 2.7 to 3.3 mA at tt, 2.5 GHz. Narrowing the devices by a sixth to a quarter brought the current to 2.2 mA and lost ff 8.0 GHz. At tt, 2.5 GHz, in runs after commit 07a4af8, halving both clock drivers saved about 0.6 mA and the quarter-rate logic at unit widths about 0.55 mA, the latter at the cost of a miscount. Reaching the slow point and the current share both remain open.
- With the second selector the first leaner set counted 24, 26 and 25 at ss 3.5 GHz. In that run quarter rose about 0.39 ns after its phase, more than a VCO period, because its NAND tree and buffer drive the clocks of the counter and the asker, and the request that the asker clocked out at quarter's falling edge reached the picks too late for one step. The counter's decode, which took about 0.5 ns at ss after the state changed in a run of a copy of this cell, also left the asker a stale request. Decoding the request a quarter period ahead removed the decode from that path, and the divider then passed ss 3.5 GHz.
