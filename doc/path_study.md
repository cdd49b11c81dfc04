# Path study

This study sizes the cells of the 32-bit comparator `MATCH = EN & (A == B)` against the same comparator in kit cells. You use it to see which ACRL style and sizes meet the levels at every corner and the delay ratio of *ACRL equality macro for SG13G2* (section Specification rows), and what each costs in standing current. It runs both whole comparators at transistor level, on schematics, and the comparator of the library's cells `acrl_eq4_1` and `acrl_nor8_1` also on their extracted netlists (section The library's cells).

## The two designs

| Design | Netlist | Made by |
|---|---|---|
| Kit comparator `kit_eq32` | 78 kit cells; bit 2, the slowest, runs through `nand2b`, `and4`, `nand4` and `nor4` | `make kit-netlist`, Yosys and ABC on `benches/path/kit_eq32.v` with the kit's typical Liberty, written to `benches/path/kit_eq32.spice`. Yosys adds no port buffers. The kit's own cell netlists simulate it. |
| ACRL comparator `acrl_eq32` | eight 4-bit slices, one 8-input reduction, one pull-up control | `benches/path/acrl_netlist.tcl` from the sizes in `benches/path/candidates.tcl` |

The ACRL cells are those of the plan's cell table.

| Cell | What it holds |
|---|---|
| Slice | local inverters on all eight inputs, ACRL node `Z` with eight two-high NMOS pull-down branches, a PMOS pre-drive of the same eight terms on the inverted inputs, a pull-up on `x`, a load from `x` to `VSS`, and a static inverter that gives `NEQ` |
| Reduction | one NMOS pull-down on each `NEQ`, a PMOS pre-drive on each slice's `Z` or on a local `NEQ_N` inverter, a pull-up and load. Its output is `MATCH`. |
| Pull-up control | one inverter from `EN` to `PC_N`, and one from `PC_N` to `PC` |

A gated design puts a PMOS header on `PC_N` in series with every pull-up and every pre-drive, and an NMOS clamp on `PC_N` at each ACRL node, so `MATCH` reads low and no ratioed current flows while `EN` is low. An ungated design takes `EN` as a ninth input of the reduction.

## Bench

`benches/path/path.tcl` writes and runs each deck, one folder and one ngspice thread a run.

| Item | Setting |
|---|---|
| Drive | a kit `sg13g2_inv_1` from an ideal source on every input, on a supply that is not measured |
| Load on `MATCH` | one `sg13g2_dfrbpq_1` D input, clock still, on the unmeasured supply, plus 10 fF |
| Events, `EN` high | from all-0 and from all-1 operands, each single-bit mismatch in each sense and back, for bits 0 to 3, one bit of every other slice (5, 10, 15, 16, 21, 26, 31), and bits 7 and 25 |
| Events on `EN` | `EN` falls and rises on equal operands, from all-0 and all-1 |
| Delay | 50% of the input pin to 50% of `MATCH`, both edges, worst over all events |
| Ratio | the ACRL design's worst edge, data or `EN`, over the kit design's worst edge at the same corner |
| Delay corners | tt 0.40 V 25 °C, ss 0.36 V -40 °C, tt 0.30 V 25 °C |
| Levels and currents | `.op` of one comparator for each state class, on its own supply with its inputs tied to the rails, at the 20 points of the levels rows and at tt 0.40 V 25 °C |

A run over all 32 bits of the kit design at tt and at ss found bits 1, 2 and 7 slowest at both corners, then 25 and 0, so the event list holds them all. That run used the earlier transient options of the sweep. Every event must see `MATCH` settle within 10% of its rail before the next event, or the run fails. `EN` rising on a mismatch is run too, and its `MATCH` peak is printed.

The state classes put every slice in each of its 16 equal states, and in a single mismatch at each position, in each sense, with the other pairs held at 0 and at 1. The reduction sees no, one and every input high, and `EN` low meets equal and all-different operands.

The transient runs with Gear integration, trtol 1, reltol 1e-4 and abstol 1e-14 A. With the defaults, an ss run moved by up to 6% against a run with a 400th of the event period as its largest step, and stopped on a step too small when reltol was tightened alone. With these options the same events agreed within 1%. `tests/path_check.test` times two edges of the accepted design again in a plain deck and rebuilds its one-mismatch current from separate runs of each cell.

## Candidates

Every PMOS candidate shares these sizes (W/L in um, lengths 0.13 unless given).

| Part | Slice | Reduction |
|---|---|---|
| Local inverters | NMOS 0.30, PMOS 0.30 | NMOS 0.30, PMOS 0.30 |
| Pull-down | 0.95, two in series each branch | 1.50 |
| Pre-drive | PMOS 0.60, two in series each branch | PMOS 0.60 |
| Load | one NMOS 0.30 | one NMOS 0.30 |
| Pull-up | 0.50 | 2.00 |
| Headers, pull-up and pre-drive | 1.00 and 1.20 | 3.00 and 1.20 |
| Clamp | 0.15 | 0.60 |
| Output inverter | NMOS 0.60, PMOS 0.60 | none, `MATCH` is the ACRL node |

The control's `PC_N` inverter is 2.00/2.00. An exploratory sweep before the study, whose scripts are not kept, ran bits 1 and 2 at ss and a few level points. It showed the `EN` edges as the worst with a 0.60 control inverter and a 1.00 reduction pull-up, so both were widened.

| Candidate | Change |
|---|---|
| `nmos_predrive` | the first cell's style: NMOS pre-drive 0.95 from `VDD` on the true inputs, load of four 0.15/0.13 NMOS in series, pull-up 0.15/4 in both cells. Its event period is four times the others', or its `MATCH` does not settle at tt. |
| `pmos_load1` | the shared sizes, reduction pre-drive on local `NEQ_N` inverters |
| `pmos_load2`, `pmos_load3` | a load of two or three 0.30/0.13 NMOS in series |
| `pmos_load1_small_pullup` | pull-ups of 0.30 (slice) and 1.00 (reduction, with a 2.00 header) |
| `pmos_load1_z_feed` | the reduction's pre-drive gates on each slice's `Z`, with no `NEQ_N` inverters |

## Results

All figures come from the `make study` run of 2026-12-22, whose tables are *Path study tables* (`doc/path_study_tables.md`). That page gives every candidate's ratios with the events that set them, the worst levels with their point and node, `x` in each state, and the supply current in each state at tt, ss, sf_cold, fs_hot and ff_hot.

The accepted point is `pmos_load1_z_feed`, gated. It meets the levels at all 20 points, and its delay ratio is under 1.0 at tt and ss, and under the 0.6 stretch as well.

| Corner | Kit worst edge | ACRL worst edge | Ratio |
|---|---|---|---|
| tt, 0.40 V | 191.2 ns, `MATCH` rising after A2 returns from all-1 | 87.3 ns, `MATCH` rising after `EN` | 0.457 |
| ss, 0.36 V, -40 °C | 49.87 us, the same event | 24.02 us, `MATCH` rising after B31 returns from all-0 | 0.482 |
| tt, 0.30 V | 2.056 us, the same event | 972 ns, `MATCH` rising after `EN` | 0.473 |

| Figure of the accepted point | Value | Where |
|---|---|---|
| Worst low level | 4.52% of VDD | slice `Z`, one mismatch, ff, 0.44 V, 85 °C |
| Worst high level | 99.56% of VDD | slice `Z`, fs, 0.36 V, 85 °C |
| `x` of a slice with one mismatch, tt | 47% of VDD | |
| Current with one bit different, tt | 213 nA | kit 2.13 nA |
| Current with every bit different, tt | 1.11 uA | kit 1.71 nA |
| Current with `EN` low, ff_hot | 62.1 nA equal, 86.7 nA all different | kit 211 nA and 171 nA |
| `MATCH` peak as `EN` rises on a mismatch | 0.68% of VDD at tt, 0.39% at ss | |
| Devices | 465 | |

Of the other candidates, `pmos_load1` and `pmos_load1_small_pullup` are accepted too, at ratios of 0.668 and 0.851 at tt and 0.719 and 0.951 at ss. Loads of two and three in series raise `x` higher in a mismatch and cut the standing current by 2.3 and 3.6 times, but discharge `x` too slowly, and both miss the ratio at ss (1.343 and 1.947). The first style is 5.5 times slower than the kit at tt and 2.9 times at ss, and its reduction loses its high level at fs, 0.36 V, 85 °C (83.6%).

These runs reproduce the plan's probes. The plan's probe, ungated with `Z` fed to the reduction, read 0.36 (tt) and 0.47 (ss), and `pmos_load1_z_feed` ungated reads 0.430 and 0.502. The review's rerun on the planned cells read 0.70 (`EN` edge, tt), 0.76 (ss) and 0.67 (tt, 0.30 V), and `pmos_load1` gated reads 0.668, 0.719 and 0.641 with a wider control inverter and reduction pull-up. Its worst low level of 4.5% at ff hot and the 214 nA and 1.1 uA of one and all bits different at tt are met again as 4.52%, 213 nA and 1.11 uA.

### What limits the accepted point

- The standing current of a mismatch. One bit different draws about 100 times the kit comparator's current at tt, 60 times at fs_hot and 20 times at ff_hot. A load of two in series would cut it by 2.3 times at tt, at the cost of the delay at ss.
- The low level of the slice node `Z` at ff hot. There the fast NMOS load holds `x` at 23% of VDD against the series PMOS pre-drive, so the 0.50 pull-up stays nearly on against one 0.95 branch. In the sweep before the study, with a 0.60 slice pull-down, a 1.00 slice pull-up read 24.9% there against 8.3% with 0.50, which is why the pull-down is 0.95 and the pull-up 0.50.
- With `Z` fed to the reduction, `Z`'s wire to the reduction loads the ratioed node. The macro's wiring decides whether this holds.
- The wiring on `x`. The extracted cells needed wider loads than the study's 0.30 (section The library's cells), and the gated cells will need the same check.

## The library's cells

`acrl_eq4_1` and `acrl_nor8_1` are the plain cells of the comparator, with no `EN`. Eight slices feed the reduction, whose `Y` is `MATCH`, and `EN` stays high. The ratio is then the worst data edge over the kit comparator's worst data edge, and `benches/path/path_post.tcl` says so in its report. The `EN` edges wait for the gated cells.

Both designs run twice. On schematics the cells' comparator meets the kit comparator of the study. After extraction each cell comes from `signoff extract`, and so does each of the ten kit cells of `kit_eq32`, whose extracted netlists stand for the kit's own inside `kit_eq32` only. Neither design carries wiring between cells.

| Corner | Kit worst edge, schematic | Cells, schematic | Ratio | Kit worst edge, extracted | Cells, extracted | Ratio |
|---|---|---|---|---|---|---|
| tt, 0.40 V | 191.2 ns | 91.15 ns, `MATCH` falling after A16 leaves all-1 | 0.477 | 178.5 ns | 107.5 ns, `MATCH` falling after A25 leaves all-1 | 0.602 |
| ss, 0.36 V, -40 °C | 49.87 us | 23.68 us, `MATCH` falling after A31 leaves all-1 | 0.475 | 46.99 us | 33.06 us, `MATCH` rising after B16 returns to all-0 | 0.704 |
| tt, 0.30 V | 2.056 us | 932 ns, `MATCH` falling after A5 leaves all-1 | 0.453 | 1.895 us | 1.270 us, `MATCH` rising after A16 returns to all-0 | 0.670 |

Every kit worst edge is `MATCH` rising after A2 returns to all-1. These figures come from the `make path-cells` run of 2026-12-23, before the wide cells gained their pin landings (*Tag match block*, section Pin access). With the landings, the CI run of 2026-12-23 at commit d342689 reads 0.603 (tt) and 0.703 (ss) after extraction.

The cells' loads are wider than the study's, 0.40 in the slice and 0.50 in the reduction against 0.30. With the study's 0.30 in both cells, earlier runs of the same designs on 2026-12-23 read 0.495, 0.671 and 0.560 on schematics but 0.809, 1.101 and 0.889 after extraction, so the extracted comparator missed the ratio at ss. The wiring on `x`, about 6.5 fF in each cell, is several times the gate load that the schematic carries there, and the weak load discharged it too slowly when a mismatch cleared. An exploratory sweep then changed only the load's width in the extracted netlists, with scripts outside the repository that are not kept. It read 0.767 at ss with 0.40 in both cells, 0.663 with 0.45 and 0.701 with 0.40 in the slice and 0.50 in the reduction. A wider slice load lets the pull-up fight the pull-down harder at ff, 0.44 V, 85 °C. The slice's worst low level over the 20 level points was 3.86% of VDD with 0.30 (at fs, 0.44 V, 85 °C), and 5.42% with 0.40, 8.00% with 0.45 and 10.44% with 0.50, each at ff hot. The reduction's pull-downs are six times its pull-up, and its worst low level stayed under 5% with a load of 0.60. The slice therefore takes 0.40 and the reduction 0.50.

`make test` runs the extracted comparator and the extracted kit comparator at tt and ss (`make path-extracted`) and fails over a ratio of 1.0.

## Running

| Command | What it runs | Time |
|---|---|---|
| `make path` | the accepted point and the kit design at tt and ss, with the ratio limit of 1.0 (part of `make test`) | 4 runs of about 200 s |
| `make path-extracted` | the extracted cells' comparator and the extracted kit comparator at tt and ss, with the ratio limit of 1.0 (part of `make test`) | 4 runs of about 200 s |
| `make path-cells` | the cells' comparator and the kit comparator at the three delay corners, schematic and extracted | 12 runs |
| `make study` | every candidate, gated and ungated, at the three delay corners and 21 operating points, then the tables | 312 runs, 3.4 CPU hours, about half an hour on 7 workers |

`PATH_BITS` replaces the bit list for one run, as in `PATH_BITS="$(seq -s ' ' 0 31)" tclsh benches/path/path.tcl delay kit tt FOLDER`.

## Not simulated

The candidates' figures are schematic. Their cells carry no diffusion areas and no wiring, while the kit design's cells carry their diffusion areas but no wiring either. Only the library's cells and the kit comparator run extracted, and no run carries the wiring between cells. There is no mismatch, and the levels use state classes rather than every state. Energy per compare is not measured here. The delay of `EN` rising is timed only from equal operands, and the `MATCH` peak on a mismatch only at tt, ss and tt 0.30 V.
