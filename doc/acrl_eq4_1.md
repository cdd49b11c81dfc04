# acrl_eq4_1

`acrl_eq4_1` is a 4-bit equality slice in the ACRL style, for a 0.36 V to 0.44 V supply. Its output `NEQ` is high when any bit pair differs. A static inverter buffers the ratioed node `Z`, so `NEQ` is a full-swing output and `Z` sees only a short local load. You feed eight of them to `acrl_nor8_1` to make a 32-bit comparator.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `A0` to `A3`, `B0` to `B3` | input | operand bits, on Metal1 |
| `NEQ` | output | `(A0 ^ B0) \| (A1 ^ B1) \| (A2 ^ B2) \| (A3 ^ B3)`, on Metal1 |
| `VDD`, `VSS` | supply | Metal1 rails on the 3.78 um row, abutting |

`Z` and `x` are labelled in the layout for the benches. They are not pins.

## Circuit

Each bit has two static inverters for `A_N` and `B_N`, and two NMOS branches from `Z` to `VSS`, `A`·`B_N` and `B`·`A_N`, with `A` and `B` next to `Z`, each in two fingers. A PMOS pre-drive of the same eight terms on the inverted inputs lifts the control node `x`. One PMOS pull-up feeds `Z` with its gate on `x`, and two minimum-length NMOS in series with their gates at `VDD` are the load that pulls `x` to `VSS`. This is the circuit of `acrl_xnor2_1` with four bits on one node.

When every pair matches, `x` rests at `VSS`, the pull-up is fully on, `Z` is high and `NEQ` low. A mismatch turns on one branch and the pre-drive lifts `x`, so the pull-up weakens and `Z` falls.

| Devices | Size (W/L, um) |
|---|---|
| Input inverters, eight | NMOS 0.30/0.13, PMOS 0.30/0.13 |
| Pull-down, sixteen NMOS in two fingers each | 0.95/0.13 a finger |
| Pre-drive, sixteen PMOS | 0.60/0.13 |
| Pull-up PMOS | 0.50/0.13 |
| Load, two NMOS in series | 0.60/0.13 |
| Output inverter | NMOS 0.60/0.13, PMOS 0.60/0.13 |

The schematic `cells/acrl_eq4_1/acrl_eq4_1.spice` is the only source of these sizes, and writes each finger as a device of its own. They are the accepted point of *Mismatch study*. The stacked load lifts `x` close to `VDD` in a mismatch, so a threshold shift of one device no longer tips `x` over, and the second finger lets the pull-down win at a lower `x` and at fs, where `x` hardly rises.

## Levels

The levels bench takes every equal state and each single mismatch in each bit and sense, with the other pairs all at 00 or all at 11, and judges `Z`, `x` and `NEQ`. The stage "levels of the wide cells in every state" of `make test` runs all 256 states at sf, 0.36 V, -40 °C and at fs, 0.44 V, 85 °C, and finds the same worst level of every node.

| Row | Worst | Where | Limit |
|---|---|---|---|
| Low level | 5.42% of VDD | `Z`, one mismatch, ff, 0.44 V, 85 °C | at most 10% |
| High level | 99.71% of VDD | `Z`, all equal, fs, 0.36 V, 85 °C | at least 90% |

These come from `signoff run signoff/acrl.toml` and `signoff run signoff/skew.toml` of 2026-12-23, whose runs `doc/levels_table.md` lists.

## Timing and power

`make lib` characterises the cell at tt and ss, and *Liberty tables* gives its delay, energy, leakage and pin capacitance at an input slew of 87.5 ns and a load of 3 fF, from the run of 2026-12-23, beside the kit cells of its kit equivalent. Each slice input has two `when` arcs, on its partner bit, and each takes the slowest of the eight states of the other pairs that the side-state search found. At tt the slowest state by delay has the other pairs at 11, and the slowest falling slew at a slow ramp has them at 00.

`signoff` cannot run its `logic` and `arcs` checks on this cell, as its decks probe the output as `v(ne)`, which ngspice reads as an operator. `signoff/pending` lists both, and a second simulation of every `when` arc at tt and ss stands in (*Characterisation*, section Checks).

## Layout

| Item | Value |
|---|---|
| Size | 40 sites, 19.20 × 3.78 um, 72.58 um² |
| Kit equivalent, four `sg13g2_xnor2_1` and one `sg13g2_nand4_1` | 68.95 um² |
| Wiring capacitance after extraction | 27.26 fF in all, 7.13 fF on `Z`, 6.93 fF on `x` |
| Layers | devices, Metal1, and five short Metal2 pieces on `x`, the longest 1.69 um |

The kit equivalent is what Yosys and ABC map `NE = \|(A ^ B)` to with the kit's typical Liberty. Each bit is the pull-down of `acrl_xnor2_1` under its pre-drive, with the B inverter on its left and the A inverter on its right, and the output inverter closes the row on the left. `Z` runs the whole row on the low track of the channel. `x` runs on Metal1 between the bits and crosses each bit on one short Metal2 piece, so the router keeps most vertical Metal2 tracks over the cell. Each `A` pin widens over its column to a landing of 0.29 × 0.21 um, the size of the router's Via1 pad, and the `B` wire above it rises 0.035 um and runs on as `B`'s own landing, so the router reaches every pin in every orientation (*Tag match block*, section Pin access). Sign-off passed DRC, abutment in every pair and flip, LVS (52 devices, 11 ports), extraction, LEF, originality and both level rows.

## Known limits

- `signoff` signs off neither its Liberty nor its model, for the reason above.
- A mismatch draws a standing ratioed current, which a static kit cell does not.
- `x` runs beside `Z`, `A` and `B` between bits, and about 4 fF of its capacitance is coupling to them.
- The low level at ff hot is the cell's tightest row. A wider load or pull-up would raise it quickly.
- Four instances route in the tag match block beside kit cells (*Tag match block*).
