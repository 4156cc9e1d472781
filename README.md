# amblo

amblo is a Tcl tool that turns the LO budget of an IQ RF-DAC into a sized, laid-out charge-pump PLL on the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim). Every figure is checked on the extracted layout from 1.08 V to 1.32 V and from -40 °C to 125 °C, over the process corners and device mismatch.

Today amblo builds one cell, the charge pump `cp`, from its sizes to a signed-off layout. The other blocks of the PLL and their commands follow, and `signoff/pending` lists what is still open.

## Design

A cell is described by two files. `lib/amblo/topology.tcl` holds its devices and how they connect, and `design/sizes.tcl` holds the size of each device. From these, `amblo emit` writes the cell's xschem schematic and has xschem netlist it. The Magic generators in `layout/` read the same sizes and draw the layout. `signoff` then runs DRC, LVS, extraction and the benches on what was built.

| step | command | reads | writes |
|---|---|---|---|
| views | `bin/amblo emit` | `design/sizes.tcl`, the topology | `build/xschem/cp.sch`, `build/netlist/cp.spice` |
| layout | `make layout` | `design/sizes.tcl` | `build/gds/cp.gds` |
| sign-off | `signoff run signoff/pll.toml` | `build/` | `build/signoff/pll/report.json` |

The schematics in `xschem/` are generated and committed. Each one's first line names the command that wrote it. Sign-off rebuilds them and fails when a committed schematic differs from the fresh one by a single byte, so you refresh them with `make views` and never edit them by hand.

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

`make` runs the main job. For now that builds the charge pump's schematic, netlist and layout from source. `make test` runs the unit tests, builds, and runs `signoff run signoff/pll.toml`.

## Make targets

| target | what it does |
|---|---|
| `all` (default) | `build/xschem/cp.sch` and `build/netlist/cp.spice` through `bin/amblo emit`, then the layout |
| `views` | copies `build/xschem/*.sch` into `xschem/` |
| `layout` | runs `layout/Makefile`, which writes `build/gds/cp.gds` |
| `unit` | runs `tclsh tests/all.tcl` |
| `test` | runs `unit`, then `all`, then `signoff run signoff/pll.toml` |
| `clean` | removes `build/` |

Build products all go under `build/`, which git ignores.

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

Inputs written for the tests are in `tests/cases/`, and files taken from elsewhere are in `tests/fixtures/`.

## The charge pump

The charge pump `cp` has cascoded UP and DN current sources with current-steering switches, and a replica branch whose amplifier trims the UP current until the replica's UP and DN currents agree at vctrl. A fixed part of the UP current, which the amplifier can't remove, lets the pump lift vctrl from a dead rail. `doc/cp.md` describes the circuit, its mismatch budget and its layout.

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| ibias | input | 10 µA sunk into the cell |
| up, upb, dn, dnb | input | UP and DN with their complements |
| out | output | vctrl |

The figures below come from the `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 5b2ad1d, on the extracted cell. The last three rows are the project's own, in `signoff/pll.toml`.

| row | limit | worst | where |
|---|---|---|---|
| cp_mismatch, 20 points | at most 2 % | 0.209 % | ff_cold, 1.08 V, 125 °C |
| cp_mismatch_mc, 160 runs | at most 2 % | 1.32 % | tt, 1.08 V, 125 °C, sample 31 |
| cp_restart, 20 points | at least 4 µA | 8.35 µA | ss_hot, 1.08 V, -40 °C |
| cp_restart_mc, 40 runs | at least 4 µA | 9.29 µA | tt, 1.08 V, -40 °C, sample 10 |
| cp_replica_ring, 20 points | at most 30 % | 16.5 % | ff_cold, 1.32 V, -40 °C |

The cell is 7,942 µm². Its fault dn_width_halved, which halves the main DN source, was caught with a mismatch of 65.6 % to 66.1 %.

## CI time

| run | wall time |
|---|---|
| `taskset -c 0,1 bash .ci/run` on a clean clone of commit 5b2ad1d, two cores | 717 s |
| `bash .ci/run` on the same commit, eight cores | 257 s |

Most of it is the sign-off's spec check, which ran for 640 s on two cores. Its runs of the extracted charge pump take about 4 s each, half of it loading the kit's models.

## Sign-off

`signoff run signoff/pll.toml` judges what was built. Its last line is the verdict, and only `SIGNOFF PASS` is a sign-off. A row that is not met yet stands in `signoff/pending` with its reason, and signoff then ends with `SIGNOFF OPEN`.

LVS is checked by signoff with Magic's extraction and Netgen. The kit's KLayout LVS deck is not run, because the project writes no second runner for a check that signoff makes.
