# acrl_xnor2_1

`acrl_xnor2_1` is a two-input XNOR in the ACRL style, for a 0.36 V to 0.44 V supply. Its output `Y` is a ratioed node with no static buffer.

## Ports

| Pin | Direction | Function |
|---|---|---|
| `A`, `B` | input | operands, on Metal1 |
| `Y` | output | `!(A ^ B)`, on Metal1 |
| `VDD`, `VSS` | supply | Metal1 rails on the 3.78 um row, abutting |

## Circuit

Two static inverters make `A_N` and `B_N`. The pull-down has two NMOS branches, `A`·`B_N` and `B`·`A_N`, with `A` and `B` next to `Y`. One PMOS pull-up feeds `Y` with its gate on the control node `x`. The pre-drive is two PMOS branches from `VDD` to `x` that conduct for the same terms, `A_N`·`B` for `A & !B` and `B_N`·`A` for `B & !A`. Two minimum-length NMOS in series with their gates at `VDD` are the load that pulls `x` to `VSS`.

When `A` equals `B`, `x` rests at `VSS` and the pull-up is fully on. When they differ, the pre-drive lifts `x`, the pull-up weakens, and the pull-down wins. At fs and hot the slow PMOS pre-drive hardly lifts `x`, and the cell then works as a plain ratioed gate whose pull-down is strong enough on its own.

| Devices | Size (W/L, um) |
|---|---|
| Input inverters | NMOS 0.60/0.13, PMOS 0.60/0.13 |
| Pull-down, four NMOS | 0.95/0.13 |
| Pull-up PMOS | 0.50/0.13 |
| Pre-drive, four PMOS | 0.60/0.13 |
| Load, two NMOS in series | 0.40/0.13 |

The schematic `cells/acrl_xnor2_1/acrl_xnor2_1.spice` is the only source of these sizes. They are the accepted point of *Mismatch study*. The stacked load lifts `x` close to `VDD` in a mismatch, so a threshold shift of one device no longer tips `x` over, and the narrower pull-up keeps the plain ratio at fs, where `x` hardly rises. The input inverters are wider than the slice's, because this cell's slowest arcs start at an inverter.

## Levels

`doc/levels_table.md` lists the low level, high level and raised `x` at every corner, supply end and temperature end, from the levels runs of `signoff run signoff/acrl.toml` and `signoff run signoff/skew.toml`.

| Row | Worst | Where | Limit |
|---|---|---|---|
| Low level | 2.60% of VDD | fs, 0.36 V, 85 °C | at most 10% |
| High level | 99.93% of VDD | fs, 0.36 V, 85 °C | at least 90% |
| Low level under mismatch | 1.27% of VDD | tt, 0.44 V, 85 °C | at most 10% |
| High level under mismatch | 99.97% of VDD | tt, 0.36 V, 85 °C | at least 90% |

These come from `signoff run` of a configuration that lists this cell alone, on 2026-12-23, with the levels and mismatch decks of this cell.

`x` is a control node, not a logic output. Its resting value, with the pre-drive off, counts in the low-level row. Its raised value is reported and bounded by no row.

With the planted swapped-input fault the low level reads 99.34% of VDD at sf, 0.36 V, -40 °C, so the fault fails the low-level row of the skew configuration.

## Delay

`benches/xnor2_delay.tcl` times all eight arcs of the cell and of `sg13g2_xnor2_1` in one deck. A kit `sg13g2_inv_1` drives each input, and each output carries one kit `sg13g2_inv_1` input plus 5 fF. The ratio is the cell's worst arc over the kit cell's worst arc. On extracted netlists both cells come from `signoff extract`, so both carry their wiring. CI prints all four runs.

| Netlists | Corner | Ratio |
|---|---|---|
| schematic | tt, 0.40 V, 25 °C | 1.12 |
| schematic | ss, 0.36 V, -40 °C | 1.28 |
| extracted | tt, 0.40 V, 25 °C | 1.20 |
| extracted | ss, 0.36 V, -40 °C | 1.38 |

These figures come from the clean-clone CI run of 2026-12-23. Before the mismatch resize the cell was 0.90 (tt) and 0.98 (ss) of the kit cell after extraction. The stacked load, which holds its margin, slows the rising output in the same way as in the comparator (*Mismatch study*, section What limits it).

## Timing and power

`make lib` characterises the cell at tt and ss, and `make kit-lib` characterises `sg13g2_xnor2_1` in the same way at the same table indices (*Characterisation*). *Liberty tables* compares both, at the second slew and middle load of each corner's table. In a mismatch the cell draws a standing ratioed current, where the kit cell only leaks.

## Layout

| Item | Value |
|---|---|
| Size | 12 sites, 5.76 × 3.78 um, 21.77 um² |
| Kit `sg13g2_xnor2_1` | 8 sites, 3.84 × 3.78 um, 14.52 um² |
| Wiring capacitance after extraction | 6.91 fF |
| Layers | devices, Metal1, and two short Metal2 straps on `B_N` and `x` |

The recipe lays three chains of shared diffusion in each row through `row::chain`, one chain for each device width, with the inverters, the pull-down under the pre-drive, and the two load devices under the pull-up, whose `VDD` contact sits over the load's middle node. Each NMOS and PMOS pair in a column shares its poly gate. Sign-off passed DRC, abutment in every pair and flip with kit cells, LVS (15 devices, 5 ports), extraction, LEF, originality, the two level rows and the two mismatch rows. The cell is 1.5 times the kit cell's area.

## Known limits

- The standing current of a mismatch sets its power whenever its inputs differ for long.
- A mismatch draws a standing ratioed current, which a static kit cell does not. *Path study tables* give the comparator's current in each state.
- Sixteen instances route in the tag match block beside kit cells (*Tag match block*).
