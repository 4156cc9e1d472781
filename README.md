# amblo

amblo is a Tcl tool that turns the LO budget of an IQ RF-DAC into a sized, laid-out charge-pump PLL on the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). Every figure is checked on the extracted layout from 1.08 V to 1.32 V and from -40 °C to 125 °C, over the process corners and device mismatch.

Today amblo has the first four commands of the flow and builds five cells. `amblo budget` turns the converter's image and harmonic targets into the gain, phase and skew that the LO may lose. `amblo gmid` writes the gm/ID tables that sizing reads, and `amblo loop` sizes the loop filter and predicts the loop at every corner point. `amblo size vco` sizes the VCO and predicts its band and Kvco at every point, `amblo size pfd` sizes the phase-frequency detector and predicts its pulses, and `amblo size div` sizes the divider for the VCO's top frequency. The charge pump `cp`, the loop filter `lpf`, the VCO `vco`, the PFD `pfd` and the divider `div` are built from their sizes to laid-out cells that pass DRC, LVS and extraction. The other blocks of the PLL and their commands follow, and `signoff/pending` lists what is still open.

## Design

A cell is described by two files. `lib/amblo/topology.tcl` holds its devices and how they connect, and `design/sizes.tcl` holds the size of each device. From these, `amblo emit` writes the cell's xschem schematic and has xschem netlist it. The Magic generators in `layout/` read the same sizes and draw the layout. `signoff` then runs DRC, LVS, extraction and the benches on what was built.

| step | command | reads | writes |
|---|---|---|---|
| budget | `bin/amblo budget` | its options | a table on stdout |
| tables | `make tables` | `signoff/pll.limits.toml`, the kit's models | `build/tables/gmid/DEV/CORNER.txt` |
| loop | `make design`, which runs `bin/amblo loop` | the tables, `signoff/pll.limits.toml` | `build/design/loop.tcl`, `build/design/predictions.tcl` |
| VCO | `make design`, which also runs `bin/amblo size vco` | the tables, `signoff/pll.limits.toml`, `benches/vco.sp` | `build/design/vco.tcl`, `build/design/vco_predictions.tcl` |
| PFD | `make design`, which also runs `bin/amblo size pfd` | the tables, `design/sizes.tcl`, `benches/pfd.sp` | `build/design/pfd.tcl`, `build/design/pfd_predictions.tcl` |
| divider | `make design`, which also runs `bin/amblo size div` | the tables, `build/design/vco_predictions.tcl` | `build/design/div.tcl` |
| views | `bin/amblo emit` | `design/sizes.tcl` for cp, `design/loop.tcl` for lpf, `design/CELL.tcl` for vco, pfd and div, the topology | `build/xschem/CELL.sch`, `build/netlist/CELL.spice` |
| layout | `make layout` | the same design files | `build/gds/CELL.gds` and `build/mag/CELL/` |
| guard ring | `make check-guard` | `build/mag/vco/vco.mag` | a verdict on stdout |
| sign-off | `signoff run signoff/pll.toml` | `build/` | `build/signoff/pll/report.json` |

The schematics in `xschem/` and the files `design/loop.tcl`, `design/predictions.tcl`, `design/vco.tcl`, `design/vco_predictions.tcl`, `design/pfd.tcl`, `design/pfd_predictions.tcl` and `design/div.tcl` are generated and committed. Each one's first line names the command that wrote it. Sign-off rebuilds them and fails when a committed file differs from the fresh one by a single byte, so you refresh them with `make views` and never edit them. `design/sizes.tcl` holds the charge pump's sizes, which no amblo command writes until `amblo size cp` exists.

## Setting up

You need these tools on your PATH.

| tool | used for | where it comes from |
|---|---|---|
| Tcl 8.6 with tcllib | amblo itself and the unit tests | Debian packages `tcl` and `tcllib` (tcllib 2.0) |
| GNU make, patch | the build, and the fault patches that signoff applies | Debian packages `make` and `patch` |
| xschem 3.4.7 | netlists from the schematics | not taken from Debian, which serves only 3.4.4 |
| ngspice 45 | the benches | not taken from Debian, which serves only 44.2 |
| Magic 8.3 | layout, extraction for LVS and parasitics | not served by Debian 13 |
| Netgen 1.5 | LVS inside signoff | not taken from Debian, whose `netgen-lvs` is 1.5.133 |
| KLayout 0.30.8 | the kit's DRC deck inside signoff, and the GDS fix step | not taken from Debian, which serves only 0.30.0 |
| `signoff` | the sign-off | the project's sign-off command |

The kit is IHP SG13G2 under `PDK_ROOT`, which defaults to `/opt/pdk`. The Makefile sets `PDK=ihp-sg13g2` for every tool it starts, so a shell whose `PDK` names another kit does no harm.

`.ci/run` is how CI sets up and tests a fresh machine. It makes an empty HOME of its own, installs the Debian packages above with apt-get, stops with a message naming any other tool that is missing, and then runs `make test`. You can run it yourself as root or with sudo.

On a machine that has the tools, two commands are all you need.

    make
    make test

`make` runs the main job. For now that builds the gm/ID tables, the loop's and the VCO's design files, and the schematic, netlist and layout of the charge pump, the loop filter and the VCO from source. `make test` runs the unit tests, builds, and runs `signoff run signoff/pll.toml`.

## Make targets

| target | what it does |
|---|---|
| `all` (default) | the gm/ID tables, the loop's design files, each cell's schematic and netlist through `bin/amblo emit`, then the layouts |
| `tables` | runs `bin/amblo gmid -L 0.13:10` for sg13_lv_nmos and sg13_lv_pmos into `build/tables/gmid` |
| `design` | runs `bin/amblo loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -icp 40e-6 -out build/design`, `bin/amblo size vco -wiring_ff 100 -out build/design`, `bin/amblo size pfd -out build/design` and `bin/amblo size div -vco build/design/vco_predictions.tcl -out build/design` |
| `views` | copies `build/design/*.tcl` into `design/`, then emits and copies the schematics into `xschem/` |
| `layout` | runs `layout/Makefile`, which writes `build/gds/CELL.gds` for cp, lpf, vco, pfd and div |
| `check-guard` | checks in Magic that the VCO's guard ring is closed and encloses every device |
| `unit` | runs `tclsh tests/all.tcl` |
| `test` | runs `unit`, then `all`, then `signoff run signoff/pll.toml` |
| `clean` | removes `build/` |

Build products all go under `build/`, which git ignores.

## amblo budget

    bin/amblo budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 [-carrier 1.25e9] [-vco_skew_ps 1] [-gain_pct P -phase_deg D]

The budget starts from the IQ RF-DAC's targets. The image follows "Digital-Intensive Up-Converters for Wireless Communication", section 5.1.3. amblo evaluates gain and phase error together as

    image = 10 log10((1 + 2g cos(phi) + g^2) / (1 - 2g cos(phi) + g^2)),  g = b1/a1

which is eq. 5.17 at phi = 0 and eq. 5.19 at g = 1. The gain mismatch is (a1 - b1) over the mean of a1 and b1. HD3 and HD5 follow section 6.5.2, eq. 6.6 and 6.7, for the class-B pair with A25/A50 = sqrt(2) of eq. 6.5. The command takes the same gain and phase error for all three expressions, so the amplitude error Δ of eq. 6.6 is the gain mismatch and θ is the phase error.

| option | default | meaning |
|---|---|---|
| `-image_dbc`, `-hd3_dbc`, `-hd5_dbc` | required | rejection targets in dBc, 20 or more |
| `-carrier` | `1.25e9` | carrier in Hz, where the phase error becomes edge skew |
| `-vco_skew_ps` | `1` | the skew given to the VCO's output pair, in ps |
| `-gain_pct`, `-phase_deg` | none | a pair of errors to evaluate against the targets |

The command finds each limit by bisection to a relative tolerance of 1e-9. It prints the limits of each expression alone, then three rows. The first is the largest gain mismatch with no phase error and the second the largest phase error with no gain mismatch. In the third, the balanced pair, both errors are the same fraction of their single limits and every expression meets its target. Each row names the expression that binds it. The phase error then becomes skew at the carrier, phi / (2 pi f), split into 1 ps for the VCO's output pair and the rest for the quadrature divider. With `-gain_pct` and `-phase_deg` it also says, for each expression, whether that pair meets the target. Zero error prints as infinite rejection.

A run on a clean clone of commit 29a110b printed this.

    $ bin/amblo budget -image_dbc 40 -hd3_dbc 40 -hd5_dbc 40 -gain_pct 1 -phase_deg 1
    amblo budget: image 40 dBc, HD3 40 dBc, HD5 40 dBc, carrier 1.25 GHz
    solver: bisection to a relative tolerance of 1e-9

    limits of each expression alone
    expression      gain %   phase deg
    image            2.000       1.146
    HD3              6.000       1.146
    HD5             10.000       1.146

    case            gain %   phase deg   binds   image dBc   HD3 dBc   HD5 dBc
    gain only        2.000       0.000   image       40.00     49.54     53.98
    phase only       0.000       1.146   image       40.00     40.00     40.00
    balanced         1.414       0.810   image       40.00     42.50     42.78

    edge skew at 1.25 GHz
    case           skew ps   VCO pair ps   quadrature divider ps
    phase only       2.546         1.000                   1.546
    balanced         1.801         1.000                   0.801

    at gain 1.000 %, phase 1.000 deg
    expression     rejection dBc   target dBc   result
    image                  39.95           40   missed
    HD3                    40.99           40      met
    HD5                    41.09           40      met

The thesis's point of 1° and 1 % gives 41.0 dBc of HD3 and 41.1 dBc of HD5, and misses a 40 dBc image by 0.05 dB. When a target leaves less skew than the VCO pair's share, the divider's column says "none left" and the command warns.

The command stops with a message and a non-zero exit when a target is missing, is not a number, is not positive or is under 20 dBc, when the carrier is not a positive number, when an error to evaluate is negative, and when an option is unknown. Under 20 dBc a limit could leave the range where the solver brackets it, which is 100 % of gain and 30° of phase.

## amblo gmid

    bin/amblo gmid -dev sg13_lv_nmos [-L 0.13:10] [-corners LIST] [-limits signoff/pll.limits.toml] [-out build/tables/gmid] [-jobs N]

The tables hold what a sizing step needs of a device at every corner. `amblo gmid` sweeps one device kind, with W = 1 µm and one finger, over VGS from 0 V to 1.32 V in 10 mV steps and VDS at 25 mV steps from 0.025 V to 0.3 V, 0.1 V steps from 0.4 V to 1.3 V, and 1.32 V. Source and bulk sit at ground. It runs one ngspice deck per corner, one ngspice thread each, in a run folder of its own, with as many at once as the machine has cores, and prints each corner as it finishes.

| option | default | meaning |
|---|---|---|
| `-dev` | required | `sg13_lv_nmos` or `sg13_lv_pmos` |
| `-L` | `0.13:10` | the standard lengths from FROM to TO in µm, out of 0.13, 0.15, 0.18, 0.25, 0.35, 0.5, 0.7, 1.0, 1.5, 2, 3, 5, 8 and 10 |
| `-corners` | all | table names to build, such as `tt_27,ss_m40` |
| `-limits` | `signoff/pll.limits.toml` | where the corners come from |
| `-out` | `build/tables/gmid` | folder of the tables |
| `-jobs` | the number of cores | ngspice runs at once |

A corner is a process at a temperature. The processes come from the `[[corner]]` tables of the limits file, and the temperatures from those corners and the `at` lists of its rows, so today there are 15 corners, tt, ss, ff, sf and fs at -40, 27 and 125 °C. A table is named after its corner, as `tt_27.txt` or `ss_m40.txt`, where m stands for minus.

Each table starts with the command that wrote it and a line of column names. Every row holds L, VGS, VDS, ID/W, gm/ID, gds/ID, fT, Cgg/W, Cgd/W and Vth. A PMOS is swept with negative voltages, and its table holds magnitudes. Cgg and Cgd include the model's overlap capacitances, and fT is gm / (2 pi Cgg). Vth is the model's own threshold at the point.

`::amblo::gmid::lookup` reads a table by L, VGS and VDS. It interpolates linearly between grid points, also between lengths, and refuses any point outside the grid, so a lookup at VDS = 0.019 V or 1.321 V is an error and one at 1.32 V is answered.

A run on a clean clone of commit 29a110b, on two cores, printed this.

    $ taskset -c 0,1 bin/amblo gmid -dev sg13_lv_nmos -L 0.13:1.0 -out /tmp/gm
    amblo gmid: sg13_lv_nmos, 15 corners, 8 lengths, 2 workers
    amblo gmid: tt_27 done, 1 of 15 (1.0 s)
    amblo gmid: tt_m40 done, 2 of 15 (2.4 s)
    amblo gmid: ss_m40 done, 3 of 15 (1.5 s)
    amblo gmid: tt_125 done, 4 of 15 (4.3 s)
    amblo gmid: ss_27 done, 5 of 15 (2.6 s)
    amblo gmid: ff_m40 done, 6 of 15 (1.7 s)
    amblo gmid: ss_125 done, 7 of 15 (4.4 s)
    amblo gmid: ff_125 done, 8 of 15 (1.5 s)
    amblo gmid: ff_27 done, 9 of 15 (4.6 s)
    amblo gmid: sf_27 done, 10 of 15 (1.5 s)
    amblo gmid: sf_m40 done, 11 of 15 (4.6 s)
    amblo gmid: fs_m40 done, 12 of 15 (1.5 s)
    amblo gmid: sf_125 done, 13 of 15 (4.6 s)
    amblo gmid: fs_125 done, 14 of 15 (1.4 s)
    amblo gmid: fs_27 done, 15 of 15 (3.9 s)
    amblo: wrote 15 tables to /tmp/gm/sg13_lv_nmos

`make tables` builds the flow's set, both devices with all 14 lengths. On a clean clone of commit 48127a3 it took 81 s of wall time and 139 s of CPU under `taskset -c 0,1`, and wrote 30 tables of 120 MB in all. The tables are build products and are never committed. A run with fewer lengths or corners into `build/tables/gmid` replaces those tables, and `make -B tables` brings back the full set.

The command stops with a message and a non-zero exit when `-dev` is missing or names no MOS of the kit, when a length leaves the kit's range of 0.13 µm to 10 µm or holds no standard length, when a corner is not in the limits file, when ngspice or the kit's models are missing, and when a run fails or writes sweep data that does not cover the grid. A failed corner keeps its run folder and ngspice log under `build/tables/gmid/.run`. A table that is empty, has a word where a number belongs, lacks a row, is out of grid order or names no amblo command is refused when it is read.

## amblo loop

    bin/amblo loop -fref 100e6 -N 25 -bw 5e6 -pm 60 [-kvco 9.5e9] [-icp 40e-6] [-limits FILE] [-tables DIR] [-out design]

The loop is a type-II, third-order loop with a passive filter, R in series with the large C1 and the small C2 across both. `amblo loop` takes the reference, the divide ratio, the crossover, the phase margin, the target Kvco and Icp, and sizes R, C1 and C2 with T1 = (sec PM - tan PM)/wc and T2 = 1/(wc^2 T1).

    C1 + C2 = Icp Kvco / (N wc^2) * sqrt((1 + (wc T2)^2) / (1 + (wc T1)^2)),  Kvco in Hz/V
    C2 = (C1 + C2) T1/T2,  R = T2/C1

| option | default | meaning |
|---|---|---|
| `-fref`, `-N`, `-bw`, `-pm` | required | reference in Hz, divide ratio, crossover in Hz, phase margin in degrees |
| `-kvco` | estimated | target Kvco in Hz/V, the geometric mean over the points |
| `-icp` | `40e-6` | pump current in A |
| `-limits` | `signoff/pll.limits.toml` | where the points come from |
| `-tables` | `build/tables/gmid` | the gm/ID tables |
| `-out` | `design` | folder for `loop.tcl` and `predictions.tcl` |

The filter is then drawn from kit devices. R is an rppd 1 µm wide, whose length gives R at typ and 27 °C with the kit's sheet resistance, end resistance and width offset. C1 and C2 are square cap_cmim units of at most 70 µm a side, as few as hold each value. The sizes go into `design/loop.tcl` as the cell `lpf`, beside the loop's values.

For each distinct point of the limits file, the command predicts the crossover, the phase margin with and without the PFD's sampling lag of half a reference period, the lock time and the jitter split. It writes them to `design/predictions.tcl`, keyed by corner, vdd and temperature. The limits file's 25 points hold 21 distinct keys, because four corners' own points are also end points. Each point uses the drawn filter at its res and cap corner and temperature.

Several inputs are estimates, and each point's Kvco remains one although the VCO is sized. The predictions file lists each one. Each point's Kvco is the target scaled by a ring speed index from the gm/ID tables. The index is the drive current of both devices at L = 0.13 µm and VGS = VDS = vdd, over vdd times their gate capacitance. Each point's Icp is the target times the corner's ibias_scale. The lock time is the slew of a 0.25 V start error at a mean pump duty of 0.56, then 5.3 time constants 1/(zeta wn). The jitter integrates each source's phase noise from 10 kHz to 100 MHz. The filter resistor's thermal noise is taken at the point's temperature. The other three sources are estimates: the pump's channel noise during a 150 ps reset, a ring with a figure of merit of -158 dB at 0.64 mW, and a converter with 5 kΩ of input noise resistance and a 1 MHz flicker corner.

Without `-kvco`, the command estimates the Kvco that the band needs and says so. It takes each point's curve as linear from an offset and scaled by its speed index. The slowest point must then reach 3.08 GHz at 0.9 V, and the fastest must stay under 1.98 GHz at 0.3 V. The Makefile passes `-kvco 9.5e9`, inside the budgets' 8.9 to 10.6 GHz/V. The sized VCO's Kvco has a geometric mean of 9.31 GHz/V over the 20 extreme points of the extracted cell, 2 % under that, so the filter stays as it is. `amblo loop` never reads `design/sizes.tcl` or what a VCO sizing writes, so the build has no cycle.

A run on a clean clone of commit ee1e76e, after `make tables`, printed this.

    $ bin/amblo loop -fref 100e6 -N 25 -bw 5e6 -pm 60 -kvco 9.5e9 -icp 40e-6 -out /tmp/s3/out5
    amblo loop: fref 100 MHz, N 25, crossover 5 MHz, phase margin 60 deg
    Icp 40 uA, Kvco 9.500 GHz/V (given)

    filter          designed built, typ 27C   drawn as
    R             2226.7 ohm     2226.8 ohm   rppd 1 um wide, 8.395 um long
    C1             53.350 pF      53.344 pF   8 cap_cmim of 66.62 um by 66.62 um
    C2              4.127 pF       4.127 pF   1 cap_cmim of 52.40 um by 52.40 um
    C1 + C2        57.477 pF      57.471 pF   38252 um2 of MIM

    point                Kvco    Icp     fc     PM     PM   lock   jitter ps
                        GHz/V     uA    MHz    deg   +PFD     us       R    CP   VCO   V-I  total
    tt 1.2 27            9.82   40.0   5.15   60.0   50.7  0.968    2.02  0.30  2.26  4.03   5.05
    tt 1.08 -40          8.07   40.0   4.31   59.7   51.9  1.041    1.61  0.25  2.46  3.21   4.36
    tt 1.08 125          7.86   40.0   4.29   59.8   52.0  1.043    2.08  0.32  2.47  4.11   5.23
    tt 1.32 -40         12.00   40.0   6.11   59.5   48.5  0.910    1.97  0.29  2.10  3.97   4.91
    tt 1.32 125         10.58   40.0   5.57   59.8   49.8  0.939    2.41  0.36  2.19  4.80   5.81
    ss_hot 1.08 125      6.32   36.0   3.42   59.6   53.5  1.289    1.96  0.30  2.76  3.79   5.09
    ss_hot 1.08 -40      6.52   36.0   3.45   59.5   53.3  1.286    1.53  0.23  2.75  2.97   4.33
    ss_hot 1.32 -40     10.02   36.0   5.04   59.6   50.5  1.110    1.89  0.28  2.31  3.72   4.78
    ss_hot 1.32 125      8.74   36.0   4.55   59.8   51.6  1.149    2.31  0.34  2.42  4.48   5.60
    ff_cold 1.32 -40    14.43   44.0   7.32   59.6   46.5  0.750    2.05  0.30  1.90  4.28   5.12
    ff_cold 1.08 -40    10.04   44.0   5.32   59.7   50.1  0.848    1.71  0.26  2.21  3.52   4.50
    ff_cold 1.08 125     9.63   44.0   5.22   59.7   50.3  0.854    2.19  0.34  2.23  4.46   5.46
    ff_cold 1.32 125    12.67   44.0   6.65   59.9   47.9  0.775    2.52  0.38  1.99  5.16   6.09
    sf_cold 1.08 -40     7.87   44.0   4.19   59.6   52.0  1.054    1.52  0.23  2.49  3.18   4.32
    sf_cold 1.08 125     7.68   44.0   4.18   59.6   52.1  1.055    1.96  0.30  2.49  4.07   5.17
    sf_cold 1.32 -40    11.66   44.0   5.93   59.7   49.0  0.920    1.85  0.27  2.12  3.91   4.83
    sf_cold 1.32 125    10.34   44.0   5.43   59.9   50.1  0.948    2.27  0.34  2.21  4.75   5.72
    fs_hot 1.32 125     10.88   36.0   5.65   59.8   49.6  0.935    2.58  0.38  2.17  4.90   5.96
    fs_hot 1.08 -40      8.42   36.0   4.43   59.7   51.8  1.030    1.74  0.26  2.42  3.30   4.46
    fs_hot 1.08 125      8.10   36.0   4.36   59.8   51.9  1.036    2.22  0.34  2.45  4.19   5.35
    fs_hot 1.32 -40     12.48   36.0   6.26   59.5   48.2  0.904    2.11  0.31  2.07  4.07   5.04

    lowest crossover 3.42 MHz at ss_hot 1.08 125, where lock takes 1.289 us
    estimated until the blocks are sized: each point's Kvco and Icp, the start error of 0.25 V, and the noise of the pump, VCO and V-to-I converter
    amblo: wrote /tmp/s3/out5/loop.tcl
    amblo: wrote /tmp/s3/out5/predictions.tcl

The same run at the example session's 2 MHz printed this, with its 21 point rows left out here. It needs 359 pF of filter, and its slow lock warns at every point.

    $ bin/amblo loop -fref 100e6 -N 25 -bw 2e6 -pm 60 -kvco 9.5e9 -out /tmp/s3/out2
    amblo loop: fref 100 MHz, N 25, crossover 2 MHz, phase margin 60 deg
    Icp 40 uA, Kvco 9.500 GHz/V (given)

    filter          designed built, typ 27C   drawn as
    R              890.7 ohm      890.8 ohm   rppd 1 um wide, 3.195 um long
    C1            333.438 pF     333.415 pF   46 cap_cmim of 69.46 um by 69.46 um
    C2             25.791 pF      25.791 pF   4 cap_cmim of 65.51 um by 65.51 um
    C1 + C2       359.229 pF     359.206 pF   239102 um2 of MIM
    ...
    estimated until the blocks are sized: each point's Kvco and Icp, the start error of 0.25 V, and the noise of the pump, VCO and V-to-I converter
    amblo: warning: predicted lock time exceeds 1.5 us at 21 of 21 points, worst 6.175 us at ss_hot 1.08 125
    amblo: wrote /tmp/s3/out2/loop.tcl
    amblo: wrote /tmp/s3/out2/predictions.tcl

The command stops with a message and a non-zero exit, and writes nothing, when an option is missing or unknown, when a number is not a number, when N is not a positive whole number, when the crossover is above fref/10, when the phase margin is not between 0° and 90°, when Kvco or Icp is not positive, when a gm/ID table it needs is missing, and when R is too small for an rppd. It warns when a point's predicted lock time passes 1.5 µs, which keeps a 25 % margin on the lock row.

## amblo size vco

    bin/amblo size vco [-wiring_ff 100] [-limits FILE] [-tables DIR] [-bench benches/vco.sp] [-out design] [-jobs N]

`amblo size vco` sizes the VCO from the gm/ID tables and writes `vco.tcl`, the cell's sizes, and `vco_predictions.tcl`, its figures at every point. `doc/vco.md` gives the rules. It sizes the feed for 1.5 mA at the point where the PMOS is weakest, the diode as a sixteenth of it, and the keep-alive resistor, and then takes the widest converter whose current at 0.3 V stays under 0.4 mA at every point. It then runs the VCO bench on the sized subcircuit at each of the 21 distinct points, in run folders of its own with one ngspice thread each, and records f_low, f_high, f_top, Kvco at 2.5 GHz and the rest of the bench's figures.

| option | default | meaning |
|---|---|---|
| `-wiring_ff` | `100` | wiring in fF, spread evenly over the cell's internal nets for the predictions |
| `-limits` | `signoff/pll.limits.toml` | where the points come from |
| `-tables` | `build/tables/gmid` | the gm/ID tables |
| `-bench` | `benches/vco.sp` | the bench that the predictions run |
| `-out` | `design` | folder for `vco.tcl` and `vco_predictions.tcl` |
| `-jobs` | the number of cores | ngspice runs at a time |

The command prints each point as it finishes, with its band and Kvco, and a note for each step whose frequency has not settled. It stops with a message and a non-zero exit, and writes nothing, when the cell is not vco, an option is unknown or has a bad value, the bench or a table is missing, ngspice is missing, or a point fails or gives no Kvco at 2.5 GHz. The first line of each file names the command with its options, except `-out` and `-jobs`.

## amblo size pfd

    bin/amblo size pfd [-pulse_ps 250] [-pump design/sizes.tcl] [-nmos sg13_lv_nmos] [-pmos sg13_lv_pmos] [-limits FILE] [-tables DIR] [-bench benches/pfd.sp] [-out design] [-jobs N]

`amblo size pfd` sizes the PFD and writes `pfd.tcl` and `pfd_predictions.tcl`. It sizes both halves' output drivers for the pump's larger switch gate at the slowest point, makes DN's load up to UP's, sizes the pass gate at half the first inverter and the keepers at 60 % of the driver, and takes the shortest delay length whose pulse at the fastest point reaches `-pulse_ps` on the schematic. It then runs `benches/pfd.sp` at the 21 distinct points. `doc/pfd.md` gives the rules and the limits.

| option | default | meaning |
|---|---|---|
| `-pulse_ps` | `250` | the shortest pulse the pump needs |
| `-pump` | `design/sizes.tcl` | where the pump's switch and dump widths come from |
| `-nmos`, `-pmos` | the kit's lv devices | the tables' devices |
| `-bench` | `benches/pfd.sp` | the bench that the sizing and the predictions run |

The other options are those of `amblo size vco`. The command stops with a message, and writes nothing, when a table is missing, a device is unknown, or no delay length reaches the pulse.

## amblo size div

    bin/amblo size div [-margin 1.0] [-vco design/vco_predictions.tcl] [-nmos sg13_lv_nmos] [-pmos sg13_lv_pmos] [-limits FILE] [-tables DIR] [-out design] [-jobs N]

`amblo size div` sizes the divider and writes `div.tcl`. It reads the VCO's frequency at vctrl = vdd at every point from `-vco`, finds the point where it is highest and the point where it is highest against the devices' speed, and tries the first stage's scales of 2, 2.5 and 3 on the schematic at `-margin` times that frequency. The least scale that divides by 25 over nine fb periods at both points wins. The check runs on the schematic without wiring; `doc/div.md` says how the extracted cell does. The command stops with a message, and writes nothing, when a table is missing, a device is unknown, or no scale divides.

## amblo emit

    bin/amblo emit [-cell cp] [-sizes design/sizes.tcl] [-xschem DIR] [-netlist DIR]

| option | default | meaning |
|---|---|---|
| `-cell` | `cp` | the cell to emit |
| `-sizes` | `design/sizes.tcl` | the sizes file |
| `-xschem` | `xschem` | folder for the schematic |
| `-netlist` | `build/netlist` | folder for the netlist |

The Makefile passes `-xschem build/xschem -netlist build/netlist`. A run with a scratch folder, `bin/amblo emit -xschem /tmp/rd -netlist /tmp/rd/net`, printed this.

    amblo: wrote /tmp/rd/cp.sch
    amblo: wrote /tmp/rd/net/cp.spice

Each device becomes an instance of the kit's own xschem symbol, with every terminal tied to a net label and the ports drawn as pins in the cell's port order. A MOS carries its total width, which is the finger width times the finger count. xschem runs in batch with the kit's xschemrc, and the netlist holds one subcircuit.

    .subckt cp vdd vss ibias up upb dn dnb out

The sizes file is read in a safe Tcl interpreter, so it can set values but can't run programs or open files. Every size is checked against the kit's minimum before anything is written. Each file is written to a temporary name and renamed when complete, so an error leaves no half-written output, and an earlier good file stays as it was.

### Errors

amblo stops with a non-zero exit and a message when

- the sizes file is missing or doesn't load, naming the file,
- a device has no entry, as in "design/sizes.tcl has no entry for cp mn_dn_src",
- a size is not a number, lacks a key, or is below the kit's minimum, naming the device, the key, the value and the minimum,
- the topology names a device kind the kit doesn't have, such as `nokit`,
- xschem is not on your PATH ("amblo: xschem not found on PATH"), or writes no netlist, or writes one whose subcircuit line or devices differ from the topology,
- a command or option is unknown.

The kit minimums are 0.15 µm width and 0.13 µm length for both MOS kinds, 2 µm width and length for cap_cmim, and 0.5 µm width and length for rppd.

## Tests

`make unit` runs every `tests/*.test` file in its own tclsh, so that a crash in one can't stop the rest. Each file reports its progress as it runs. The runner ends with the line `N passed, N failed` and exits non-zero when a test fails, a file crashes or prints no totals, or no test ran.

A test that is known to fail and not yet fixed is listed in `tests/misses`, one a line, with the test name, two spaces and the reason. The runner prints each listed miss with its result, and a listed miss that fails doesn't fail the run. When a listed miss passes, the runner says so, and you should drop it from the list.

Inputs written for the tests are in `tests/cases/`, and files taken from elsewhere are in `tests/fixtures/`. The gm/ID table cases are written by `tests/cases/gmid_cases.tcl`, and the ideal-pulse decks of the VCO, PFD and divider benches by `tests/cases/vco_pulses.tcl`, `tests/cases/pfd_pulses.tcl` and `tests/cases/div_pulses.tcl`. The guard-ring cases in `tests/cases/guard/` are small Magic layouts written for the tests.

`tests/vcobench.test` runs those decks through ngspice in place of the VCO, at known frequencies, just past both band edges, with a late start, with no start, with a stopped step and with steps that have not settled, and holds the measurements to the decks' values. It also runs both post scripts on a missing point, a garbled file and predictions above and below the simulated Kvco. `tests/guard.test` runs the guard-ring check on closed and open rings, a corner touch, a device outside and a missing or garbled layout, in Tcl and through Magic. `tests/size.test` holds the sizing rules against the kit's formulas and the tables, and runs `amblo size vco` with an ideal-pulse deck in place of the bench. It also holds the PFD's driver against a hand calculation from the tables, and runs `amblo size pfd` and `amblo size div` on missing tables, the device `nokit` and targets that they can't reach, each of which must stop and write nothing.

`tests/pfdbench.test` runs the PFD decks: a known pulse of 300 ps with upb 3 ps late and 100 µA of supply current, a pulse of 249 ps, the worst width error in the first and in the last cycle, the later of two skews, a missing DN pulse, a missing vector and a garbled or short file. It holds the pump bench's offset and gain error to made-up charges, with the worst level first and last and of both signs, a zero just past the 34 ps limit, and the pump post script on a missing vector, a garbled file and a missing folder, each of which must fail. `tests/fault_dumps.test` checks that the dumps_to_rails patch moves only the two dump switches. `tests/divbench.test` runs the post scripts of the div_vco and div_restart benches on decks of ideal pulses, where every fb period holds 25, one holds 24 or 26, or too few periods are counted, and on a missing, garbled or cut file, which must fail like too few periods. It checks that each bench joins the divider to the VCO's outputs on the cell's ports and stops one fb edge past the periods that its post script counts, and holds the sweep's f_max to made-up edges with a drop at one step, at the first and at the last. `tests/logic_layout.test` holds the logic layout's track sharing and row checks.

`tests/gmid.test` runs ngspice. It builds one table at tt, 27 °C and L = 0.13 µm, and holds every column at VGS = VDS = 0.6 V against a second deck of its own. That deck takes gm and gds by finite differences of operating points, and Cgg and Cgd from AC gate currents at 1 MHz. The threshold is compared with a linear extrapolation at the peak gm of a sweep at VDS = 50 mV. Because those two thresholds are defined differently, they are held within 25 % and not 1 %.

## The charge pump

The charge pump `cp` has cascoded UP and DN current sources with current-steering switches, and a replica branch whose amplifier trims the UP current until the replica's UP and DN currents agree at vctrl. A fixed part of the UP current, which the amplifier can't remove, lets the pump lift vctrl from a dead rail. While a pulse is off, its source's current goes to the node dump, which a two-stage buffer with a complementary input pair holds at out, so a pulse's charge does not depend on out. `doc/cp.md` describes the circuit, the dump buffer, its mismatch budget and its layout.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ibias | input | 10 µA sunk into the cell |
| up, upb, dn, dnb | input | UP and DN with their complements |
| out | output | vctrl |

The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 9564792, on the extracted cell. The last three rows are the project's own, in `signoff/pll.toml`.

| row | limit | worst | where |
|---|---|---|---|
| cp_mismatch, 20 points | at most 2 % | 0.193 % | ff_cold, 1.08 V, 125 °C |
| cp_mismatch_mc, 160 runs | at most 2 % | 1.28 % | tt, 1.08 V, 125 °C, sample 7 |
| cp_restart, 20 points | at least 4 µA | 8.35 µA | ss_hot, 1.08 V, -40 °C |
| cp_restart_mc, 40 runs | at least 4 µA | 9.28 µA | tt, 1.08 V, -40 °C, sample 6 |
| cp_replica_ring, 20 points | at most 30 % | 17.0 % | ff_cold, 1.32 V, -40 °C |

The cell is 12,979 µm² with 239 extracted MOS devices, and it draws 215 µA to 221 µA at tt, 1.2 V, 27 °C with both pulses off. Its fault dn_width_halved, which halves the main DN source, was caught with a mismatch of 65.6 % to 66.1 %, and dumps_to_rails, which sends the dumps back to the rails, was caught by pfdcp_offset with 536 ps to 3,329 ps. The dump buffer's own bench, `benches/cp_dump.sp`, runs outside CI from `signoff/bench.toml`, and `doc/cp.md` gives its figures.

## The loop filter

The loop filter `lpf` holds R in rppd, and C1 and C2 as arrays of cap_cmim units, sized by `amblo loop` into `design/loop.tcl`. `doc/lpf.md` describes its layout.

| port | direction | description |
|---|---|---|
| vctrl | analog | the control voltage, the pump's output and the VCO's input |
| vss | supply | the MIMs' bottom plates and the resistor's substrate ring |

The results below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 150dda1. The filter has no spec row of its own, and the loop rows wait for the loop bench.

| check | result |
|---|---|
| drc | no violation |
| lvs | 3 devices and 2 ports match |
| pex | 119.9 fF of wiring |
| area | 45,039 µm², of which 38,252 µm² is MIM |
| fault filter_resistor_open | caught by lvs, where mid split into c1's top plates and the resistor's lower end |

The plan gave 36,000 to 43,000 µm² of MIM for Kvco of 8.9 to 10.6 GHz/V. At 9.5 GHz/V the cell holds 38,252 µm² of MIM in 45,039 µm².

## The VCO

The VCO `vco` is a two-stage differential ring with cross-coupled latches, fed from the top by a PMOS source that mirrors a degenerated NMOS V-to-I converter. A hold starts it from a known state when en rises, and each output has its own buffer chain. It sits inside a p+ guard ring, which `make check-guard` checks. `doc/vco.md` describes the circuit, the sizing, the layout, the benches and the mismatch budget of the output skew.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vctrl | input | 0.3 V to 0.9 V in normal operation |
| en | input | high runs the ring, and low holds it and turns the converter off |
| out_p, out_n | output | the buffered outputs |

The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 5f5bad6, on the extracted cell. The start row and the Monte Carlo row are the project's own.

| row | limit | worst | where |
|---|---|---|---|
| vco_band_low, 20 points | at most 2.2 GHz | 1.713 GHz | ff_cold, 1.32 V, 125 °C |
| vco_band_high, 20 points | at least 2.8 GHz | 3.021 GHz | ss_hot, 1.08 V, -40 °C |
| kvco_prediction, 20 points | at most 20 % | 5.76 % | fs_hot, 1.32 V, -40 °C |
| vco_start, 20 points | at most 2 ns | 1.510 ns | ss_hot, 1.08 V, -40 °C |
| vco_out_skew, 20 points, stretch | at most 1 ps | 0.856 ps | sf_cold, 1.32 V, 125 °C |
| vco_out_skew_mc, 20 runs, stretch | at most 1 ps | 5.45 ps, missed | tt, sample 5 |

The cell is 4,774 µm². Its fault vco_load_off_band was caught by vco_band_low, and guard_ring_removed by `make check-guard`.

## The PFD

The PFD `pfd` has two dynamic halves in true single-phase clocking and a delayed reset, and drives the pump's switch gates with matched true and complement outputs. `doc/pfd.md` describes the circuit, the sizing, the limits and the benches.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ref, fb | input | the reference and the divided clock |
| en | input | high runs the detector; low holds it in reset |
| up, upb, dn, dnb | output | the pump's switch drives |

fb's half is drawn as the mirror image of ref's, tracks and trunks included. In the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 9564792, on the extracted cells at the 20 points, these rows are met.

| row | limit | worst | where |
|---|---|---|---|
| pfd_pulse | at least 250 ps | 402 ps | ff_cold, 1.32 V, -40 °C |
| pfd_complement_skew | at most 25 ps | 23.3 ps, met on the lumped gates | ss_hot, 1.08 V, -40 °C |
| pfd_dead_zone, stretch | at most 11 ps | 6.16 ps | sf_cold, 1.08 V, -40 °C |
| pfdcp_offset, own, PFD with the pump | at most 34 ps | 24.94 ps | ss_hot, 1.08 V, 125 °C |

With the extracted pump as its load, the complement skew misses 25 ps at 1.08 V at ss, sf and fs, and at tt, 1.08 V, -40 °C.

The cell is 619 µm² and draws 72.3 µA at tt, 1.2 V, 27 °C on the lumped gates of its bench, a current that rises when the PFD drives the pump. `doc/pfd.md` names the runs.

## The divider

The divider `div` divides by 25 as two divide-by-five counters of three flip-flops each in true single-phase clocking, the first clocked from in_p, with in_n loaded alike. `doc/div.md` describes it.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| in_p, in_n | input | the VCO's outputs |
| en | input | high runs the counters; low resets them |
| fb | output | the divided clock |

The extracted divider does not yet follow the VCO at vctrl = vdd, so the runaway row is not written and `signoff/pending` says so. It counts 25 with the VCO at vctrl = 0 V at the five corners, which the own row div_restart holds. `doc/div.md` gives its highest input frequency at three points against the VCO's, and the study of the two routes to a divider that follows the VCO's top. The schematic study of the four-phase route, with its cell and run script, is in `doc/probes/four_phase/`, outside the sign-off.

## CI time

| run | wall time |
|---|---|
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 9564792, two cores, with another CI run and probe runs on the other cores | 3906 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit af25a66, two cores | 2623 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit f978ecb, two cores, with probe runs on the other cores | 2893 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 79a2d9a, two cores | 3295 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit b217990, two cores | 2813 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 272adba, two cores | 2612 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 2ea1c3b, two cores | 2907 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 5f5bad6, two cores | 2927 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 150dda1, two cores | 850 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit a078896, two cores | 780 s |
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 5b2ad1d, two cores | 717 s |
| `bash .ci/run` on commit 5b2ad1d, eight cores | 257 s |

Most of it is the sign-off. At commit 79a2d9a the spec check ran for 1429 s and the faults for 1139 s, and the vco bench was half of the spec check's CPU time. The same work took from 2612 s to 3295 s over these runs, which left as little as 5 minutes to the 60-minute limit. From commit f978ecb the vco bench runs 12 ns in place of 20 ns, as `doc/vco.md` explains. In that commit's CI the vco bench took 802 CPU s over its 20 points against 1362 CPU s before, and the faults 762 s against 1139 s. Its spec check still took 1345 s, because probe runs on the machine's other cores slowed the other benches, whose runs took up to twice their usual time. On an otherwise idle machine the CI of commit af25a66 took 2623 s, with the spec check at 1148 s and the faults at 725 s. At commit 272adba the build took about 12 minutes, with `amblo size pfd` and `amblo size div`, and the spec check then ran for 1143 s. At commit 9564792 the spec check ran for 1945 s and the faults for 1270 s on two cores, against 1288 s and 819 s at commit 02c1572, because the pfdcp bench and its fault joined the sign-off and the pump grew from 195 to 239 extracted devices. The PFD bench adds about 10 CPU s a point. From commit 9564792 the pfdcp bench runs in the sign-off at 40 to 86 CPU s a point on the extracted cells, 56 s on average in probe runs of a deck with the same settings, and the fault dumps_to_rails runs it again at all 20 points. The div and div_vco benches run outside CI, from `signoff/bench.toml`. The div bench costs about 5 CPU minutes a point. The div_restart bench runs in the sign-off at the five corners, about 68 CPU s a run, and it and div_vco stop on a count of fb edges, as `doc/div.md` gives. At commit 5f5bad6 its spec check ran for 1282 s and its faults for 1001 s on two cores. Up to commit 79a2d9a the vco bench ran eight extracted VCOs for 20 ns at each of 20 points, about 68 CPU s a point, and the vco_load_off_band fault reruns it at all 20 points one after another. At commit 150dda1 the spec check ran for 637 s. Its runs of the extracted charge pump take about 4 s each, half of it loading the kit's models. The gm/ID tables added about 80 s at commit a078896. At commit 150dda1 the loop command, the filter's layout and its fault added about 70 s more, and the faults took 81 s in all.

## Sign-off

`signoff run signoff/pll.toml` judges what was built. Its last line is the verdict, and only `SIGNOFF PASS` is a sign-off. A row that is not met yet stands in `signoff/pending` with its reason, and signoff then ends with `SIGNOFF OPEN`.

LVS is checked by signoff with Magic's extraction and Netgen. The kit's KLayout LVS deck is not run, because the project writes no second runner for a check that signoff makes.
