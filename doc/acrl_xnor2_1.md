# acrl_xnor2_1

`acrl_xnor2_1` is a two-input XNOR in the ACRL style, for a 0.36 V to 0.44 V supply. Its output `Y` is a ratioed node with no static buffer.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `A`, `B` | input | operands, on Metal1 bars in the cell and on Metal3 tracks across it |
| `Y` | output | `!(A ^ B)`, on a Metal1 strap |
| `VDD`, `VSS` | supply | Metal1 rails on the 3.78 um row, abutting |

## Circuit

Two static inverters make `A_N` and `B_N`. The pull-down has two branches, `A`·`B_N` and `B`·`A_N`, with `A` and `B` next to `Y`. One PMOS pull-up feeds `Y` with its gate on the control node `x`. The pre-drive is two all-NMOS branches from `VDD` to `x` for the same terms, and a stack of four minimum-length NMOS with gates at `VDD` pulls `x` back to `VSS`. When `A` equals `B`, `x` rests at `VSS` and the pull-up is fully on. When they differ, the pre-drive lifts `x` to 12% to 25% of `VDD` and the pull-up weakens by about an order of magnitude while the pull-down wins.

| Devices | Size (W/L, um) |
|---|---|
| Input inverters | NMOS 0.30/0.13, PMOS 0.30/0.13 |
| Pull-down, four NMOS | 0.95/0.13 |
| Pull-up PMOS | 0.15/4 |
| Pre-drive, four NMOS | 0.95/0.13 |
| Load, four NMOS in series | 0.15/0.13 |

The schematic `cells/acrl_xnor2_1/acrl_xnor2_1.spice` is the only source of these sizes. The 0.95 um width is the widest NMOS that keeps 0.31 um from the NWell and 0.3 um from the substrate tap's pSD. *Sizing tables of the ACRL load and pull-up* (`doc/sizing_tables.md`) give the currents behind the choice. A 0.15/0.13 um PMOS is weaker at ss, cold than any longer one, so the 4 um pull-up loses nothing at the slow corner and carries about a third of the minimum-length current at sf, cold.

## Levels

`doc/levels_table.md` lists the low level, high level and raised `x` at every corner, supply end and temperature end, from the levels runs of `signoff run signoff/acrl.toml` and `signoff run signoff/skew.toml` on 2026-12-22.

| Row | Worst | Where | Limit |
|---|---|---|---|
| Low level | 3.04% of VDD | sf, 0.36 V, -40 °C | at most 10% |
| High level | 98.53% of VDD | fs, 0.36 V, 85 °C | at least 90% |

`x` is a control node, not a logic output. Its resting value, with the pre-drive off, counts in the low-level row. Its raised value is reported and bounded by no row, since it sits well below `VDD` by design.

With the planted swapped-input fault the low level reads 96.06% at sf, 0.36 V, -40 °C in the same skew run, so the fault fails the low-level row.

## Layout

| Item | Value |
|---|---|
| Size | 21 sites, 10.08 × 3.78 um, 38.10 um² |
| Kit `sg13g2_xnor2_1` | 8 sites, 3.84 × 3.78 um, 14.52 um² |
| Wiring capacitance after extraction | 14.3 fF |
| Layers | devices and Metal1, Metal2 risers, Metal3 tracks |

Sign-off on 2026-12-22 (`signoff run signoff/acrl.toml`) passed DRC, abutment in every pair and flip with kit cells, LVS (17 devices, 5 ports), extraction, LEF and originality. The cell is 2.6 times the kit cell's area.

## Known limits

- No Liberty or Verilog yet, so no delay, energy or leakage figure is published. The schematic delay study (`doc/xnor2_delay_study.md`) finds the cell's worst delay into a kit inverter and 5 fF at 3.40 times that of `sg13g2_xnor2_1` at tt and 4.10 times at ss, cold. The slowest arcs are those where `Y` rises and the weak pull-up must carry it. The delay-ratio row of the specification is therefore at risk, and it stays pending.
- The cell uses Metal2 and Metal3 inside. The inputs are offered to a router on their Metal3 tracks as well as on Metal1, but no block has been routed with the cell yet.
