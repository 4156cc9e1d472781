Design review findings
======================

These tables follow the findings of the design review of the plan, one row
each, with the test or run that covers each one now. Where nothing covers a
finding yet, the row says "not yet" and names the work item that will. The
second table holds the findings of the review of the revised plan, the third
those of the review of the divider, the pump's charge and the top level's
budget, and the last part lists the cases of the second review of the first
plan.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Lock misses 2 us at the slow corner with a 2 MHz loop
     - At 2 MHz vctrl slews at 3.47 us/V at ss_hot, and a 0.25 V start error locks in about 2.2 us. A precharge from vdd/2 moves the wrong way at both extremes.
     - high
     - Loop at 4 MHz with Icp of 40 uA, precharge from a replica of the V-to-I converter, and a lock-time prediction with a warning above 2 us.
     - amblo loop predicts the lock time at every point and warns above 1.5 us. tests/loop.test holds the prediction against a hand calculation at 5 MHz (loop-lock-hand, 0.979 us) and the warning just past and just inside 1.5 us (loop-warning-past, loop-warning-inside). The design runs at 5 MHz, where the slowest predicted lock is 1.29 us. The lock bench at the top level is not built yet.
   * - 2
     - The dn_width_halved fault is cancelled by the replica
     - With one size entry shared by the main and replica DN sources, halving it halves both, and the replica loop restores UP = DN.
     - high
     - Every device has its own entry in design/sizes.tcl. The patch halves the main DN source only, and its build remakes the cp netlist and layout without sizing again.
     - tests/fault_dn.test (the patched netlist's mn_dn_src is half as wide as mn_dn_src_rep), and the dn_width_halved fault in signoff/pll.toml, which must fail spec:cp_mismatch.
   * - 3
     - Lengths of at most 1 um cannot pass the 40-sample mismatch row
     - All 40 samples under 2 % needs a sigma of at most 0.6 %. A 20 um by 1 um NMOS pair alone gives about 3 %.
     - high
     - Long matched devices sized from a written sigma budget split among the NMOS source pair, the PMOS source pair and the amplifier's offset.
     - The budget in doc/cp.md, compared there with the Monte Carlo sigma, and the cp_mismatch_mc row. The charge pump's sizes are set in design/sizes.tcl for now, and not by amblo size cp. make tables builds the gm/ID tables to 10 um, and amblo size cp, which will read them, is not written yet.
   * - 4
     - The gm/ID grid misses the worst operating points
     - VDS steps of 0.1, 0.3, 0.6 and 1.2 V refuse the UP stack at 1.08 V and interpolate across the knee.
     - high
     - Fine VDS steps from 0.025 V to 0.3 V, then 0.1 V steps, and 1.32 V.
     - tests/gmid.test. gmid-lookup-low-vds and gmid-lookup-high-vds refuse lookups at 0.019 V and 1.321 V, gmid-lookup-top-vds answers at 1.32 V, and gmid-grid holds the 23 VDS points from 0.025 V. Sizing the pump at 1.08 V and 0.9 V waits for amblo size cp.
   * - 5
     - Predictions keyed by corner name only
     - Rows run at 20 points while predictions existed for 5, so points were compared with the wrong prediction.
     - high
     - Predictions keyed by (corner, vdd, temp) over 25 points, and a post script that fails on a missing point.
     - The corner reader in lib/amblo/corners.tcl, tested in tests/corners.test. corners-project-points expands the limits file into 25 points, of which 21 are distinct because four corners' own points are also end points. corners-key-temperature gives two points that differ only in temperature different keys. amblo loop writes design/predictions.tcl keyed by these points. In tests/loop.test, loop-predictions-missing fails on a point without a prediction, and loop-predictions-temperature finds different predictions at two points that differ only in temperature. The post scripts of the benches, which will read the predictions, are not written yet.
   * - 6
     - Kvco of 3 GHz/V cannot hold the band after extraction
     - A 1.8x span over 0.6 V tolerates a fast to slow ratio of 1.60, while supply and temperature alone take about 1.5 and wiring moves every frequency down.
     - high
     - Size for the band with 10 % margin at each edge over 25 points, counting supply, temperature and the extracted wiring.
     - amblo size vco sizes the feed at the weakest point and keeps the current at 0.3 V under its rule at all 25 points, then predicts each point on the bench. On the extracted cell in the signoff run of .ci/run on a clean clone of commit 5f5bad6, vco_band_low is met at 20 points with 1.713 GHz at worst (ff_cold, 1.32 V, 125 C) and vco_band_high with 3.021 GHz at worst (ss_hot, 1.08 V, -40 C), which keeps 7.9 % of margin there, under the 10 % aimed for. tests/size.test holds the rules, and tests/vcobench.test the band measurement just past both edges.
   * - 7
     - The CI budget does not close on two cores
     - 99 CPU minutes fit 60 minutes on two cores only with perfect packing.
     - high
     - 4 MHz loop, shared points, faults that remake only the touched cell, a minutes setting on each bench, and a timed CI run whenever the top level changes.
     - The timed run of .ci/run on two cores for the charge pump, given in the README. The top level is not built yet.
   * - 8
     - The jitter bench leaves out the largest source
     - At 10 uA the 11.3 kOhm filter resistor alone gives 2.2 ps.
     - medium
     - Icp of 40 uA, a thermal noise source for the resistor at the corner's temperature, and the split printed by amblo loop.
     - amblo loop prints the jitter split among the resistor, the pump, the VCO and the V-to-I converter at each point, with the resistor's thermal noise at the point's temperature. tests/loop.test holds the resistor's share against a second integration (loop-resistor-second), against the plan's 1.1 ps at 4 MHz within 25 % (loop-resistor-plan, 1.29 ps), unchanged when the crossover moves (loop-resistor-crossover) and with the root of the temperature (loop-resistor-temperature). The jitter bench is not built yet.
   * - 9
     - The skew budget is spent twice
     - The divider takes I and Q from opposite edges of the VCO's outputs, whose duty error adds to the divider's own skew.
     - medium
     - amblo budget prints the split, with 1 ps for the VCO's output pair, and a stretch row holds the VCO's output skew.
     - amblo budget prints the split, with 1 ps for the VCO pair and the rest for the quadrature divider, tested by budget-skew-split and budget-cli-plain in tests/budget.test. In the signoff run of .ci/run on a clean clone of commit 5f5bad6 the vco_out_skew stretch row is met at 20 points with 0.856 ps at worst, but over mismatch it is not, as case 3 below says.
   * - 10
     - The vco_load_off_band fault may be uncatchable with honest margin
     - Resizing one stage's load moves one delay of several.
     - medium
     - The patch resizes the V-to-I converter's diode load, which sets every stage's current, and the clean margin stands beside the fault.
     - tests/faults/vco_load_off_band.patch shrinks mp_diode from 24 um to 1 um, so the feed mirrors the converter 384 times. In the signoff run of .ci/run on a clean clone of commit 5f5bad6 it was caught by vco_band_low, and the clean worst is 1.713 GHz against 2.2 GHz. tests/fault_vco.test checks that the patch applies and changes only the diode.
   * - 11
     - A late lock prints no figure
     - A bench that stops at 2.5 us cannot confirm a lock after about 2.2 us.
     - medium
     - Stop at lock plus 20 cycles, or at 3.5 us.
     - Not yet. The lock bench.

Findings of the review of the revised plan
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - The ring's start from rest is undecided
     - With en low the symmetric ring starts at a time set by rounding error, while UP drives vctrl toward the rail.
     - high
     - Pull one node of a stage low while en is low, start the vco bench from the DC point, and make the divider follow the VCO at vctrl = vdd.
     - The VCO holds bp low and bn high while en is low, and a preset keeps the mirror's gate near its level. benches/vco.sp starts from the DC point with en rising and no initial condition, and the own row vco_start holds the start under 2 ns. In the signoff run of .ci/run on a clean clone of commit 5f5bad6 it was 1.510 ns at worst (ss_hot, 1.08 V, -40 C). tests/vcobench.test covers a late start and a ring that never starts. For the divider at vctrl = vdd, amblo size div sizes the first counter for the VCO's f_top on the schematic, and benches/div_vco.sp joins the extracted VCO at vctrl = vdd to the extracted divider and counts out_p's edges in each fb period; tests/divbench.test covers a period that drops a cycle, one with an extra cycle and too few periods. With signoff sim at tt, ss_hot 1.08 V 125 C and ff_cold 1.32 V -40 C, in the working tree of commit 6d49a4d, the extracted divider divided by 60, 95 and 40 there, so the runaway row is not met and not written; doc/div.md gives the figures and amblo:cell:div on the pending list says so. Probe runs outside the repository after commit f978ecb found that the first counter in this logic stops at 5 to 6 GHz at tt, 1.2 V, 27 C even on its schematic with an ideal clock, against the VCO's 5.03 GHz, so the runaway needs a current-mode first counter; doc/div.md lists the runs.
   * - 13
     - The lock bench cannot stop at 3.5 us within the CI budget
     - A 3.5 us run at 20 ps costs 13 to 16 CPU minutes, and five runs pass 60 minutes with the rest.
     - high
     - Stop at lock plus 20 cycles or at 2.2 us, warn above 1.5 us predicted, and give each run 10 minutes.
     - amblo loop warns when a point's predicted lock passes 1.5 us, tested just past and just inside the threshold by loop-warning-past and loop-warning-inside, and for the 2 MHz request by loop-command-slow in tests/loop.test. The lock bench is not built yet.
   * - 14
     - A linearised converter does not give 4 to 10 GHz/V
     - Source degeneration keeps an offset of 0.24 to 0.48 V, so Kvco is 7.3 to 10.9 GHz/V and the filter needs 54 to 64 pF.
     - high
     - Budgets carry 8.9 to 10.6 GHz/V and the area plan 66,000 to 73,000 um2.
     - The Makefile passes -kvco 9.5e9. amblo loop then sizes 57.5 pF of filter, and the lpf cell is 45,029 um2 with 38,252 um2 of MIM. The degenerated converter gives 6.05 to 12.60 GHz/V on the extracted cell in the signoff run of .ci/run on a clean clone of commit 5f5bad6, with a geometric mean of 9.31 GHz/V, and kvco_prediction is met with 5.76 % at worst.
   * - 15
     - The slow edge loses its 10 % margin to extraction
     - 3.71 GHz before layout times the stand-in's 18 % loss is 3.04 GHz, under the 3.08 GHz target.
     - medium
     - Widen the top feed source and size against the extracted ring with the divider's clock input.
     - The feed is sized for 1.5 mA at the weakest point, with 24 um fingers, and the ring's drivers are 12 um and 6 um. The vco bench loads each output with an inverter as wide as three of the divider's clocked gates. In the signoff run of .ci/run on a clean clone of commit 5f5bad6 vco_band_high is met with 3.021 GHz at ss_hot, 1.08 V, -40 C, a margin of 7.9 %, which is under the 10 % target and listed in doc/vco.md.
   * - 16
     - amblo loop and amblo size vco read each other's output
     - A clean build and a build on the committed files give different filters.
     - medium
     - loop never reads what size writes, the target Kvco is an explicit option, and per-point predictions are never fed back.
     - amblo loop reads only its options, the limits file and the gm/ID tables. loop-command-independent in tests/loop.test changes design/sizes.tcl and adds a VCO's Kvco to the predictions, and the command's output and files stay the same. The [[rebuilt]] entries of signoff/pll.toml hold design/loop.tcl and design/predictions.tcl equal to a clean build.

Findings of the review of the divider, the pump's charge and the top level's budget
-----------------------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 26 8 20 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The TSPC divider can't follow the VCO's top, so the loop can run away
     - With the VCO at vctrl = vdd the extracted divider divides by 40 to 95, and at ss_hot, 1.08 V, 125 C it fails at 2.75 GHz.
     - high
     - A first stage that outruns the ring, a toggle with phase switching or a 2/3 cell with a current limit on the VCO's top, held by the own row div_runaway.
     - Not yet. ``benches/div_vco.sp`` now stops at fb's ninth rising edge and runs from ``signoff/bench.toml``, outside CI. The route study in ``doc/div.md`` chose the four-phase route. A schematic study cell in ``doc/probes/four_phase/``, run with 5 fF on every internal net in the working trees after commits 1bca386, 9dc8c8d and 86f1b0d, counts 25 at tt, 2.5 GHz with each of three first stages, and with its later selector, a first stage of two toggles and four half-rate toggles, and the request decoded a quarter period ahead, it counts 25 up to ss 3.5, tt 5.5 and ff 7.5 GHz at 2.7 mA at tt, 2.5 GHz, under 1.2 times the VCO's predicted top and over the 1.0 mA share, so amblo:row:div_runaway and amblo:cell:div stay on the pending list.
   * - 18
     - The pump's charge per pulse depends on vctrl
     - With each dump at the opposite rail, the pfdcp bench gave an offset of 1220 ps at tt and 1.0 to 4.3 ns at 0.9 V over three corners, against 34 ps.
     - high
     - The dumps go to a node that a unity-gain buffer holds at vctrl, and the own row pfdcp_offset holds the offset at 34 ps.
     - The pump's dumps go to dump, which a two-stage buffer with a complementary input pair holds at out. In the signoff run inside .ci/run on a clean clone of commit 9564792 the own row pfdcp_offset was met at all 20 points with 24.94 ps at worst (ss_hot, 1.08 V, 125 C), and the fault dumps_to_rails, which sends the dumps back to the rails, was caught by pfdcp_offset with 536 ps to 3,329 ps over the 20 points (worst at fs_hot, 1.08 V, 125 C), against the clean worst of 24.94 ps. tests/fault_dumps.test checks that the patch moves only the two dump switches, and tests/pfdbench.test holds the post script to made-up charges just past 34 ps, with the worst level first and last and of both signs, and to a missing vector and a garbled file.
   * - 19
     - A lock window around zero phase made the PFD's stretch row binding
     - The PFD's static width error reached 48.3 ps at ss_hot, 1.08 V, -40 C, and the window was 50 ps around zero.
     - medium
     - The lock window is 25 ps around the mean of 20 cycles, and the offset has its own row.
     - The PFD's two halves are now drawn as mirror images, tracks and trunks included. In the same run the stretch row pfd_dead_zone was met with 6.16 ps at worst (sf_cold, 1.08 V, -40 C), and pfdcp_offset holds the combined offset of the PFD and the pump. The lock bench with its window around the mean is not built yet.
   * - 20
     - The lock runs were priced from the 172-device stand-in
     - The extracted cells hold 412 MOS devices, and a closed loop of them cost 1,200 CPU s per simulated us at 20 ps.
     - high
     - Fewer, wider fingers in the pump, a precharge near the locked vctrl, a 20 ps step and a warning above 1.0 us.
     - Not yet. The pump grew from 195 to 239 extracted MOS devices with its dump buffer, and the issue on amblo size cp redraws it with fewer fingers.
   * - 21
     - The new faults push CI past 120 minutes
     - divider_bit_flipped can never lock, and dumps_to_rails and the divider's fault each rerun a 20-point bench.
     - high
     - The lock bench stops at the first wrong count, and the pfdcp and div_vco benches are made cheap enough for 20 points twice.
     - In part. dumps_to_rails reruns the pfdcp bench at 20 points. The bench costs about 56 CPU s a point on the extracted cells, more than twice the 24 s that the budget gives it, as doc/pfd.md says. The lock bench and the divider's fault are not built yet.
   * - 22
     - The divider can miscount at the VCO's bottom and hold the loop at vctrl = 0
     - After a reference pause the VCO runs below 0.5 GHz at the cold 1.08 V points, and a current-mode cell reading its drifting outputs could count extra edges.
     - medium
     - The own row div_restart with vctrl at 0 V at the five corners.
     - The own row div_restart in ``signoff/pll.toml``, on ``benches/div_restart.sp`` at the five corners. The present divider counts 25 in every period there, with the VCO at 0.55 to 0.97 GHz (``signoff sim signoff/bench.toml div_restart`` in the working tree after commit f707066, given in ``doc/div.md``).
   * - 23
     - The divider's speed rule compares with the schematic VCO
     - The extracted VCO reaches 7.544 GHz at ff_cold, 1.32 V, -40 C, 5.2 % over the schematic's 7.17 GHz.
     - medium
     - amblo size div asks for 1.2 times the predicted top, and the extracted row div_runaway gates.
     - Not yet. The divider issue.
   * - 24
     - cml_tail_quartered would cut the swing, not the speed
     - A quarter of the tail with rppd loads quarters the swing and keeps the RC.
     - medium
     - The fault becomes divider_first_stage_slowed, which slows the first stage and keeps its logic.
     - Not yet. amblo:fault:divider_first_stage_slowed stays on the pending list.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Result
     - Where it stands
   * - 1
     - With vctrl at 0 V the replica's DN source carries nothing, so the amplifier turns the shared UP bias off and the loop can hang.
     - Held for a pump whose whole UP current is set by the amplifier. With the fixed UP sources tied off in a copy of the schematic netlist, the restart bench read 0.79 uA at tt and 2.17 uA at ss_hot, 1.08 V, 125 C.
     - Fixed. A fixed UP source of about 10 uA (mp_up_fix and its replica twin) stands beside the trimmed one and the amplifier cannot remove it. The rows cp_restart and cp_restart_mc hold the least UP current from 0 V to 0.3 V at 4 uA or more, at every corner and over 40 Monte Carlo samples, which give the amplifier offsets of both signs.
   * - 2
     - A divider that divides by 30 would still pass the lock bench, since lock is judged only by fb against ref.
     - The divider is built, and benches/div.sp and benches/div_vco.sp count the input's edges in each fb period edge by edge over at least eight periods. With signoff sim in the working tree of commit 6d49a4d, the extracted divider divides by 25 up to 4.0 GHz at tt, 2.5 GHz at ss_hot, 1.08 V, 125 C and 6.5 GHz at ff_cold, 1.32 V, -40 C, and by 40 to 95 above. In probe runs outside the repository, in the working tree of commit 237aa40, it divided by 25 at 2.5 GHz at all 20 end points, and at 2.75 GHz at all but ss_hot, 1.08 V, 125 C. The lock bench is not built yet.
     - Open. tests/divbench.test holds the count: a period of 24 or 26 and seven periods each give ratio_ok = 0. The lock bench must count out_p edges between fb edges over the 20 locked cycles and print no lock time unless every count is 25; the reason of the lock_time row on the pending list says so.
   * - 3
     - The VCO skew row sees only layout imbalance, because it is run at corners without mismatch.
     - Held. Without mismatch the skew is 0.856 ps at worst over 20 points, but the 20-run Monte Carlo of the extracted cell at tt in the signoff run of .ci/run on a clean clone of commit 5f5bad6 reached 5.45 ps.
     - Open. The stretch row vco_out_skew_mc runs the Monte Carlo, and doc/vco.md gives the mismatch budget: the ring and each of the three buffer stages add 1.0 to 1.3 ps each. The pending row amblo:stretch:vco_out_skew stays with that figure.
   * - 4
     - The jitter bench leaves out the noise of the V-to-I converter, which is common to all stages.
     - Not simulated, because the VCO and the jitter bench are not built yet.
     - Not built yet. The jitter bench must refer the converter's noise, flicker included, to vctrl and add it as one source common to all stages. The reason of the jitter row on the pending list says so.
