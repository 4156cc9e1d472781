# Loop filter

The loop filter `lpf` turns the charge pump's current into the VCO's control voltage vctrl. It is the passive second-order filter of a type-II, third-order loop: the resistor r1 in series with the large capacitor c1 from vctrl to vss, and the small capacitor c2 from vctrl to vss. `amblo loop` sizes it and writes the sizes into `design/loop.tcl`, and `layout/lpf.tcl` draws it.

## Ports

| port | direction | description |
|---|---|---|
| vctrl | analog | the pump's output and the VCO's input, 0.3 V to 0.9 V in normal operation |
| vss | supply | the MIMs' bottom plates and the resistor's substrate ring |

## Circuit

| device | kind | connects | value at typ, 27 °C | drawn as |
|---|---|---|---|---|
| r1 | rppd | vctrl to mid, body on vss | 2,226.8 Ω | 1 µm wide, 8.395 µm long, `b` 0 |
| c1 | cap_cmim | mid (top plate) to vss | 53.34 pF | 8 units of 66.62 µm by 66.62 µm |
| c2 | cap_cmim | vctrl (top plate) to vss | 4.127 pF | 1 unit of 52.40 µm by 52.40 µm |

These values are for the Makefile's design point, a 5 MHz crossover with 60° of phase margin, Icp of 40 µA and a target Kvco of 9.5 GHz/V, as `amblo loop` printed them on a clean clone of commit ee1e76e. At the resistor's and the capacitors' corners the values move with the kit's sheet resistance of 234 to 286 Ω per square and its MIM capacitance of 0.9 to 1.1 times typical. The predictions for each corner point are in `design/predictions.tcl`.

Each MIM's bottom plate is on vss, because the bottom plate on Metal5 carries the larger parasitic capacitance to the substrate. The top plates on TopMetal1 carry the filter's nodes.

## Layout

The units sit on a square grid in snake order, c2 first in the bottom left corner, so that each unit's neighbour in the order is also its neighbour on the grid. The pitch is the largest unit plus 1.3 µm. That keeps the top plates' TopMetal1 1.7 µm apart, above the deck's 1.64 µm (TM1.b). Each tile is filled with Metal5, so that all bottom plates merge into one vss plate across the 0.1 µm between their own plates. A tile whose unit would leave a Metal5 rim wider than 20 µm is not filled, because Metal5 outside a MIM needs slits past 30 µm (Slt.c.M5). Such a unit is reached by its Metal5 bridge alone. TopMetal1 wires 3 µm wide join the top plates of neighbouring units of the same capacitor.

The resistor lies below the first c2 unit. Its upper end climbs from Metal2 to TopMetal1 and runs straight up into c2, which makes vctrl. Its lower end climbs the same way and runs right and up into the first c1 unit, which makes mid. The generator's substrate ring around the resistor is tied to the vss plate by a via stack off its left side. The rppd gets EXTBlock and pSD from `layout/fix_gds.py`, as the charge pump's does.

The generator stops with a message when a capacitor's units are not square and when c2 fills the whole bottom row, so that the resistor could not reach c1 from below.

## Results

The `signoff run signoff/pll.toml` inside `.ci/run` on a clean clone of commit 150dda1 gave these figures.

| check | result |
|---|---|
| drc | no violation |
| lvs | 3 devices and 2 ports match, after the eight c1 units merged |
| pex | 119.9 fF of wiring |
| area | 45,039 µm², of which 38,252 µm² is MIM |

## Fault

`tests/faults/filter_resistor_open.patch` drops the via stack at the resistor's lower end. Its `[[fault]]` remakes only the filter's layout, and LVS must fail, because the resistor no longer reaches mid. In the run above it was caught by lvs, where mid split into c1's top plates and the resistor's lower end. The clean run passes lvs, so the fault turns a passing item into a failing one. `tests/fault_lpf.test` checks that the patch applies and removes only that stack.

## Known issues

The extracted netlist has one floating node, the rppd's body poly, with about 1.8 fF to vss. The charge pump's rppd shows the same node.
