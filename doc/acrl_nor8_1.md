# acrl_nor8_1

`acrl_nor8_1` is an eight-input NOR in the ACRL style, for a 0.36 V to 0.44 V supply. Its output `Y` is a ratioed node with no static buffer. In the comparator it takes the `NEQ` outputs of eight `acrl_eq4_1` and gives `MATCH`.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `A0` to `A7` | input | on Metal1 |
| `Y` | output | `!(A0 \| A1 \| ... \| A7)`, on Metal1 |
| `VDD`, `VSS` | supply | Metal1 rails on the 3.78 um row, abutting |

`x` is labelled in the layout for the benches. It is not a pin.

## Circuit

Each input drives one NMOS pull-down from `Y` to `VSS` and a static inverter. The inverter's output gates one PMOS of the pre-drive, from `VDD` to the control node `x`. The pull-up is a PMOS from `VDD` to `Y` with its gate on `x`, and two minimum-length NMOS in series with their gates at `VDD` are the load that pulls `x` to `VSS`.

With every input low, `x` rests at `VSS`, the pull-up is fully on and `Y` is high. Any high input turns on its pull-down and lifts `x`, so the pull-up weakens and `Y` falls. The pre-drive is PMOS on the inverted inputs, the polarity that *Path study* chose. The cell keeps its own inverters, so its pins are those of a plain NOR.

| Devices | Size (W/L, um) |
|---|---|
| Input inverters, eight | NMOS 0.30/0.13, PMOS 0.30/0.13 |
| Pull-down, eight NMOS | 1.50/0.13, drawn as two fingers of 0.75 |
| Pre-drive, eight PMOS | 0.60/0.13 |
| Pull-up PMOS | 2.00/0.13, drawn as four fingers of 0.50 |
| Load, two NMOS in series | 0.60/0.13 |

The schematic `cells/acrl_nor8_1/acrl_nor8_1.spice` is the only source of these sizes. The pull-down, pre-drive and pull-up are the reduction of *Path study*, with local inverters in place of the slices' `Z`. The load is the accepted point of *Mismatch study*. Stacked, it lifts `x` close to `VDD` when an input is high, so a threshold shift of one device no longer tips `x` over.

## Levels

The levels bench takes every input low, every input high, and each input alone high and alone low, and judges `Y` and `x`. The stage "levels of the wide cells in every state" of `make test` runs all 256 states at sf, 0.36 V, -40 °C and at fs, 0.44 V, 85 °C, and finds the same worst level of every node.

| Row | Worst | Where | Limit |
|---|---|---|---|
| Low level | 1.60% of VDD | fs, 0.36 V, 85 °C | at most 10% |
| High level | 99.89% of VDD | fs, 0.36 V, 85 °C | at least 90% |
| Low level under mismatch | 0.05% of VDD | tt, 0.36 V, 85 °C | at most 10% |
| High level under mismatch | 99.97% of VDD | tt, 0.36 V, 85 °C | at least 90% |

These come from `signoff run` of a configuration that lists this cell alone, on 2026-12-23, with the levels and mismatch decks of this cell. The mismatch rows hold in all 30 samples at 0.36 V and 0.44 V.

## Planted fault

`tests/faults/nor8_cut_control_node.patch` cuts the four pull-up gates from `x` in the schematic and the layout and ties them to `VDD`. Its header gives the reason for the tie. With the fault, `Y` with every input low reads 7.60% of VDD at tt, 0.44 V, 85 °C, so the fault fails the high-level row of `signoff/acrl.toml`.

## Timing and power

`make lib` characterises the cell at tt and ss. *Liberty tables* gives its delay, energy, leakage and pin capacitance at the second slew and middle load of each corner's table, beside `sg13g2_nor4_1` and `sg13g2_and2_1` of its kit equivalent. Every input is negative unate with one side state, all other inputs low.

## Layout

| Item | Value |
|---|---|
| Size | 39 sites, 18.72 × 3.78 um, 70.76 um² |
| Kit equivalent, two `sg13g2_nor4_1` and one `sg13g2_and2_1` | 30.84 um² |
| Wiring capacitance after extraction | 23.44 fF in all |
| Layers | devices, Metal1, and three Metal2 hops on `x`, each 1.26 um |

The kit equivalent is what Yosys and ABC map `Y = ~\|A` to with the kit's typical Liberty. The load's two devices stand in one chain at the left end, as they are wider than the inverter NMOS, with one poly bar joining their gates to `VDD`. The pull-down fingers stand in four groups of two inputs, with the inverters in pairs between the groups. Above each group stand its two pre-drives and one pull-up finger. A poly bar under the NMOS row joins each input's inverter gate to its two pull-down fingers, and each inverter output crosses the channel on a poly jumper. `Y` runs on the low track and `x` on the high track, passing under each pull-up's `Y` riser in poly through the pull-up gate. Each input pin widens upward to a landing of 0.29 × 0.21 um, the size of the router's Via1 pad. Over an even input's landing `x` rises 0.035 um, and over an odd input's it hops on Metal2, as the inverter's jumper contact beside it leaves no room to rise. So the router reaches every pin in every orientation (*Tag match block*, section Pin access). Sign-off passed DRC, abutment in every pair and flip, LVS (46 devices, 11 ports), extraction, LEF, originality and the four level rows, plain and under mismatch.

## Known limits

- The cell is 2.2 times the area of its kit equivalent, mostly for the eight local inverters and the wide pull-downs.
- A high input draws a standing ratioed current, which a static kit cell does not.
- `x` passes three poly bridges in series, and the extraction takes no wire resistance.
- Two instances route in the tag match block beside kit cells (*Tag match block*).
