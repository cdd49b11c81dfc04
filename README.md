# ACRL cells for IHP SG13G2

A small cell library in the active control ratioed logic (ACRL) style for the IHP SG13G2 kit, run below threshold (0.36 V to 0.44 V), and, later, a 32-bit equality macro tiled from its cells for the tag side of a passive UHF RFID baseband.

Every view is generated. A hand-written SPICE schematic holds each cell's sizes, a Magic Tcl recipe places the kit's `sg13_lv_nmos` and `sg13_lv_pmos` through `magic::gencell` and wires them, and the build writes GDS and LEF.

## Set-up

You need the machine's EDA tools (Magic, ngspice, KLayout with its Python module in `$PYTHON_EXE`, OpenROAD and the OpenROAD flow in `$FLOW_HOME`), the kit under `$PDK_ROOT/ihp-sg13g2`, Tcl with tcllib, and `signoff`, the project's sign-off command. The project needs `signoff` and writes none of its checks. Only a run whose last line is `SIGNOFF PASS` is signed off.

| Command | What it does |
|---|---|
| `make` | builds every view into `build/`: layout, LEF, the netlists with parasitics, the Liberty and Verilog that the characteriser writes, and the routed tag match block |
| `make test` | runs the project's tests, then `signoff run` on each configuration, and prints `signoff/pending` |

`make` builds the Liberty with `make lib`, which runs the characteriser on two workers and prints each corner's time and where it went. *Characterisation* (`doc/characterisation.md`) tells you how it works. It then routes the tag match block with `make block` and prints the flow's time as a stage. *Tag match block* (`doc/block.md`) describes the block.

`make test` also runs these benches, and fails on any of them but a listed miss, a stage whose key stands in `signoff/pending`. A listed miss prints its failure and does not fail the run, and a listed stage that passes fails it until its row is removed. The extracted path study is a listed miss only while both corners reach their delay ratio and fail on it alone, so a failed run or a missing corner still fails.

| Stage | What it checks |
|---|---|
| Pin access | the router's pin access reaches every pin of every cell, in each of eight rows and every orientation |
| Routing cost | the tag match block in kit cells, routed too, and the table of both blocks |
| Path study at tt and ss | the study's accepted point against the kit comparator, on schematics, ratio at most 1.0 |
| Extraction | `signoff extract` of every cell, of `sg13g2_xnor2_1` and of the kit comparator's kit cells |
| Levels of the wide cells in every state | the levels bench's reduced states of `acrl_eq4_1` and `acrl_nor8_1` find the same worst levels as all 256 states, at sf cold and fs hot |
| Path study on the extracted cells | the comparator of `acrl_eq4_1` and `acrl_nor8_1` against the kit comparator, both extracted, at tt and ss, ratio at most 1.0 (a listed miss, `tests:path_extracted`) |
| XNOR2 delay | `acrl_xnor2_1` against `sg13g2_xnor2_1`, schematic and extracted, printed |

`.ci/run` installs what is missing and runs both commands with an empty `HOME`. It prints each stage's time beside the budget of its row in the plan's CI section, and at the end a table of every row. A row over its budget is printed so and does not fail the run.

These targets are for the team, outside CI.

| Command | What it does |
|---|---|
| `make kit-lib` | characterises the kit cells of the datasheets' kit equivalents at the library's indices, into `build/lib/kit_tt.lib` and `kit_ss.lib` |
| `make views` | copies the built LEF, Liberty, Verilog, levels and mismatch decks into `lef/`, `lib/`, `verilog/`, `benches/levels.sp` and `benches/mismatch.sp`, which are committed |
| `make docs` | writes the generated sizing, levels, Liberty and routing cost tables in `doc/`, after a `make test` |
| `make study` | runs every candidate of the path study, gated and ungated, and writes `doc/path_study_tables.md` (3.4 CPU hours in the run of 2026-12-22, one ngspice thread a run; use `make -jN study`) |
| `make margin-study` | runs every candidate of the mismatch study and writes `doc/margin_study_tables.md` (use `make -jN margin-study`) |
| `make kit-netlist` | maps the kit comparator again with Yosys and ABC into `benches/path/kit_eq32.spice` |
| `make path-cells` | runs the comparator of the library's cells against the kit comparator at tt, ss and tt 0.30 V, schematic and extracted |

## Cells

| Cell | Function | Size |
|---|---|---|
| `acrl_xnor2_1` | `Y = !(A ^ B)` | 12 sites, 5.76 × 3.78 um |
| `acrl_eq4_1` | `NEQ = (A0^B0) \| (A1^B1) \| (A2^B2) \| (A3^B3)`, 4-bit equality slice with a static output inverter | 57 sites, 27.36 × 3.78 um |
| `acrl_nor8_1` | `Y = !(A0 \| ... \| A7)`, wide reduction | 39 sites, 18.72 × 3.78 um |

The three cells are sized for the kit's local mismatch (*Mismatch study*). Each has a stacked load, and the slice's pull-downs are two fingers each. All three pass DRC, abutment, LVS, extraction, LEF, originality, both level rows and both mismatch rows, and their pins and wiring leave Metal3 free. All three route in the tag match block beside kit flip-flops, whose GDS passes the kit's DRC and LVS in `signoff`'s `routed` check. All three have Liberty at tt and ss and a Verilog model, from `make lib`, and `signoff` passes `logic`, `liberty` and `arcs` on each.

The sizes that hold the mismatch margins cost delay. Eight `acrl_eq4_1` and one `acrl_nor8_1` are 1.07 (tt) and 1.14 (ss) times the kit comparator's worst delay after extraction in the clean-clone CI run of 2026-12-23 on two cores, over the limit of 1.0. `signoff/pending` lists that miss, and *Mismatch study* says what limits it. No cell is signed off while that list holds rows.

Everything else of the specification is listed in `signoff/pending`. Each cell has its datasheet in `doc/`.

## Layout

| Path | Contents |
|---|---|
| `cells/NAME/` | schematic (`.spice`), layout recipe (`.tcl`), function and pins (`.func`) |
| `tcl/layout/` | row template and its reader of the kit's cells, schematic reader, build script, LEF clean-up, boundary writer, pin access check |
| `tcl/char/` | characteriser: arcs, decks, worker pool, measures, Liberty and Verilog writers, summary tables |
| `block/` | the tag match block (`acrl_block`), its kit twin (`kit_block`) and the flow configurations |
| `tcl/block/` | the routing cost table |
| `lib/`, `verilog/` | committed Liberty at tt and ss, and Verilog models |
| `benches/` | the `levels` and `mismatch` benches with their writer, post-processors and full-state comparison, the mismatch study (`benches/margin`), the path study (`benches/path`), the XNOR2 delay bench, the sizing tables, probes |
| `signoff/` | configurations `acrl.toml` (tt, ss) and `skew.toml` (tt, sf, fs, ff), locked limits, the pending list |
| `tests/` | tcltest tests (`tests/all.tcl`), inputs in `tests/cases`, planted faults in `tests/faults` |
| `doc/` | datasheets, path study, sizing tables, levels table, the first style's delay study, design review table |
