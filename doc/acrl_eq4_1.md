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
| Low level | 1.78% of VDD | fs, 0.44 V, 85 °C | at most 10% |
| High level | 99.41% of VDD | fs, 0.36 V, 85 °C | at least 90% |
| Low level under mismatch | 4.88% of VDD | tt, 0.36 V, 85 °C | at most 10% |
| High level under mismatch | 99.80% of VDD | tt, 0.36 V, 85 °C | at least 90% |

These come from `signoff run` of a configuration that lists this cell alone, on 2026-12-23, with the levels and mismatch decks of this cell. The mismatch rows hold in all 30 samples at 0.36 V and 0.44 V.

## Timing and power

`make lib` characterises the cell at tt and ss. *Liberty tables* gives its delay, energy, leakage and pin capacitance at the second slew and middle load of each corner's table, beside the kit cells of its kit equivalent. Each slice input has two `when` arcs, on its partner bit, and each takes the slowest of the eight states of the other pairs that the side-state search found. At each corner's own table indices the slowest state has the other pairs at 11 for every edge.

`signoff` runs its `logic` and `arcs` checks on this cell. The output was named `NE` until 2026-12-23, which ngspice's control language reads as an operator, so those decks failed. A second simulation of two of its `when` arcs at tt and ss checks the characteriser's measures (*Characterisation*, section Checks).

## Layout

| Item | Value |
|---|---|
| Size | 57 sites, 27.36 × 3.78 um, 103.42 um² |
| Kit equivalent, four `sg13g2_xnor2_1` and one `sg13g2_nand4_1` | 68.95 um² |
| Wiring capacitance after extraction | 37.67 fF in all, 12.48 fF on `Z`, 8.16 fF on `x` |
| Layers | devices, Metal1, and short Metal2 straps on `x`, the longest about 2.3 um |

The kit equivalent is what Yosys and ABC map `NEQ = \|(A ^ B)` to with the kit's typical Liberty. Each branch is one chain of its two fingers, with the operand gates at the ends beside `Z` and the inverted gates in the middle around a shared `VSS` contact. The B branch of one bit and the A branch of the next share a `Z` contact, and each bit's two inverters stand between its A and B branches. The four pre-drive PMOS of a pair of branches stand over their shared `Z` contact, on the gate columns of the fingers beside it. The other finger's operand gate reaches its input on Metal1, and its inverted gate joins its twin in a poly bar under the `VSS` contact. The output inverter and the two load devices share one chain at the left end. `Z` runs on the low track, the inputs on the middle track and `x` on the high track, crossing each pair of inverters on one Metal2 strap. Every input has a landing of the router's Via1 pad, so the router reaches every pin in every orientation (*Tag match block*, section Pin access). The sign-off checks of the cell alone on 2026-12-23 passed DRC, abutment in every pair and flip, LVS (69 devices, 11 ports), extraction, LEF, originality, the two level rows and the two mismatch rows.

## Known limits

- It is 1.42 times the area of the cell before the mismatch resize, as each pull-down has two fingers.
- With `acrl_nor8_1` it is slower than the kit comparator after extraction (*Mismatch study*, section What limits it).
- A mismatch draws a standing ratioed current, which a static kit cell does not.
- `x` runs beside `Z`, `A` and `B` between bits, and about 4 fF of its capacitance is coupling to them.
- Four instances route in the tag match block beside kit cells (*Tag match block*).
