# XNOR2 delay study

This study covers the first style of `acrl_xnor2_1`, with an all-NMOS pre-drive, which the library no longer uses. *Path study* replaced it, and `benches/xnor2_delay.tcl` times the cell as it is now. Keep this page for the record of why the style changed.

This study times `acrl_xnor2_1` and five variants of it against the kit cell `sg13g2_xnor2_1` at schematic level. You use it to see how far active discharge of the control node `x`, or a stronger load, moves the cell toward the delay ratio of *ACRL equality macro for SG13G2* (section Specification rows), which asks for at most 1.0 at tt and ss.

The decks are probes, not product benches. Their ACRL core copies the first-style cell schematic of 2026-12-22.

## Variants

Every variant keeps the input inverters, the pull-down, the 0.15/4 um pull-up and the pre-drive of the cell. All added devices are NMOS of 0.13 um length.

| Variant | Change from the cell |
|---|---|
| Cell as built | none |
| Discharge of x, 0.15 um | two series branches from `x` to `VSS`, gates `A`, `B` and `A_N`, `B_N`, 0.15 um wide |
| Discharge of x, 0.30 um | the same branches, 0.30 um wide |
| Discharge of x, q1 and q2 | the 0.15 um branches, plus one 0.15 um NMOS from `q1` to `VSS` with gate `A_N` and one from `q2` to `VSS` with gate `B_N` |
| Load of two 0.15 | load stack of two 0.15/0.13 um instead of four |
| Load of two 0.30 | load stack of two 0.30/0.13 um instead of four |

The discharge branches conduct only when `A` equals `B`, and each `q` discharge device only when the input that feeds its node from `VDD` is low, so none of them fights the pre-drive.

## Bench

| Item | Setting |
|---|---|
| Output load | one kit `sg13g2_inv_1` input plus 5 fF |
| Input edge | straight ramp, 100 ns (tt) or 1 us (ss) from 10% to 90% |
| Delay | input 50% to output 50% |
| Arcs | each input rising and falling with the other input low and high, eight in all |
| Worst delay | the slowest of the eight arcs |
| Ratio | worst delay over the kit cell's worst delay at the same corner |
| Low level | highest `Y` in a mismatch state or `x` at rest, as in the levels bench |
| High level | lowest `Y` in a match state |

Each output is checked against its rail before the next edge, and every output settled in every run.

## Running

Copy the decks of `benches/probes` whose names start with `xnor2_delay` and `xnor2_levels` into a scratch folder with the kit's `.spiceinit`, and run each with `PDK=ihp-sg13g2 ngspice -b DECK`. Each run prints its progress and writes a table named after the deck.

| Deck | Corner | Gives |
|---|---|---|
| `xnor2_delay_tt.sp` | tt, 0.40 V, 25 °C | delay at tt |
| `xnor2_delay_ss.sp` | ss, 0.36 V, -40 °C | delay at ss, and `x`, `q1`, `q2` in the arc A fall, B low |
| `xnor2_levels_sf.sp` | sf, 0.36 V, -40 °C | low level |
| `xnor2_levels_fs.sp` | fs, 0.36 V, 85 °C | high level |

The four decks include `xnor2_delay_study.sp`, which holds the variants and the arcs, and source `xnor2_delay_measure.ngspice` or `xnor2_levels_measure.ngspice`.

## Results

The delays come from `xnor2_delay_tt.sp` and `xnor2_delay_ss.sp`, the levels from `xnor2_levels_sf.sp` and `xnor2_levels_fs.sp`, all run on 2026-12-22.

| Variant | Delay tt (ns) | Delay ss (us) | Ratio tt | Ratio ss | Worst arc, tt and ss | Low level, sf cold (% of VDD) | High level, fs hot (% of VDD) | Devices (added) |
|---|---|---|---|---|---|---|---|---|
| Kit `sg13g2_xnor2_1` | 75.8 | 7.85 | 1.00 | 1.00 | A rise, B high, at both | 0.02 | 99.96 | 10 |
| Cell as built | 258 | 32.1 | 3.40 | 4.10 | A rise, B high, and A fall, B low | 3.04 | 98.53 | 17 |
| Discharge of x, 0.15 um | 256 | 24.2 | 3.38 | 3.09 | B rise, A high, and B fall, A low | 3.04 | 98.54 | 21 (+4) |
| Discharge of x, 0.30 um | 258 | 23.5 | 3.40 | 2.99 | B rise, A high, and B fall, A low | 3.04 | 98.54 | 21 (+4) |
| Discharge of x, q1 and q2 | 257 | 20.6 | 3.39 | 2.63 | B rise, A high, and B fall, A low | 3.04 | 98.54 | 23 (+6) |
| Load of two 0.15 | 253 | 21.9 | 3.34 | 2.80 | A rise, B high, and A fall, B low | 7.11 | 98.54 | 15 (-2) |
| Load of two 0.30 | 254 | 18.7 | 3.35 | 2.38 | A rise, B high, and A fall, B low | 9.37 | 98.53 | 15 (-2) |

Every variant keeps the low level under 10% and the high level over 90% at both level corners. No variant reaches a ratio of 1.0 at tt or at ss.

The arc A rise, B high does not involve `q1` or `q2`. It takes 253 to 258 ns at tt and 18.4 to 20.7 us at ss in every variant, so none of the changes brings it under 2.3 times the kit cell's worst delay at ss.

In the arc A fall, B low, `q1` and `q2` hold charge. The ss deck reads these node voltages, in mV, timed from the start of the falling ramp.

| Variant | Node | 1 us before | 4 us after | 9 us after | 19 us after |
|---|---|---|---|---|---|
| Cell as built | `x` | 72.7 | 53.2 | 41.1 | 15.4 |
| Cell as built | `q1` | 95.8 | 51.4 | 42.1 | 15.5 |
| Cell as built | `q2` | -56.1 | 26.2 | 42.1 | 15.5 |
| Discharge of x, 0.15 um | `x` | 72.7 | 51.6 | 21.6 | 0.6 |
| Discharge of x, q1 and q2 | `x` | 72.7 | 53.7 | 1.0 | 0.1 |

In the cell as built, `x`, `q1` and `q2` join within 9 us of the edge and then discharge together through the load.

## Not simulated

These are schematic figures. The ACRL netlists carry no diffusion areas and no wiring, while the kit cell's netlist carries its diffusion areas. There are no layout parasitics, no mismatch and no Monte Carlo. Delay was run at tt and ss only and levels at sf and fs at 0.36 V only, so a variant's levels at the other corners and supply ends are unknown. Energy, leakage and other input slopes and loads were not run, and neither was the PMOS pre-drive of the thesis (section 5.1.2).
