# Characterisation

`make lib` characterises every cell on the netlist with parasitics that `signoff extract` writes, at the two corners of the library's limits file, and writes the views a digital flow reads.

| View | Path | Committed copy |
|---|---|---|
| Liberty at tt, 0.40 V, 25 °C | `build/lib/acrl_tt.lib` | `lib/acrl_tt.lib` |
| Liberty at ss, 0.36 V, -40 °C | `build/lib/acrl_ss.lib` | `lib/acrl_ss.lib` |
| Verilog model of each cell | `build/verilog/CELL.v` | `verilog/CELL.v` |

`make views` copies the built views into `lib/` and `verilog/`, and `signoff run signoff/acrl.toml` checks that the committed copies equal the built ones. *Liberty tables* (`doc/liberty_tables.md`, written by `make docs`) gives each cell's delay, energy, leakage and pin capacitance at one table point.

## How it runs

The characteriser is `tcl/char/char.tcl`. It reads each cell's function file, finds its arcs, and writes one ngspice deck for each step below. Each deck runs in its own folder under `build/char/CORNER` with one ngspice thread, through two workers (`-workers N` changes the number).

| Step | Decks | What it gives |
|---|---|---|
| Timed run | one a corner, every cell | the corner's table tops and its settling window |
| Side-state search | one for each arc with more than one side state | the candidate side states of each output edge |
| Tables | one for each arc, output edge and candidate side state | delay, slew, energy and input charge at every table point |
| Leakage | one a cell | supply power in every input state, from `.op` |

A table deck holds one instance of the cell, tied to its side state, with its own supply and an ammeter on the switching pin. It drives every slew of the table into every load in turn, one transient each, and each edge starts from the operating point of its first state, as `signoff` does. A search deck holds one instance too, whose side inputs are sources that the deck sets to each side state in turn.

## Windows and steps

Every transient simulates one instance, so its steps follow that instance's edge alone. Each run starts from its operating point and holds its input for a 500th of the settling window before the ramp. The first slew of each load runs for the ramp and the corner's settling window, four times the slowest edge of the timed run after its ramp. Each later run takes its ramp and three times the slowest finish seen at that load, where the finish is the output's last 20% or 80% crossing after the ramp. The largest step is a 50th of the window. A run whose output does not end within 10% of its rail stops the characteriser with the cell, arc and corner named.

The supply charge of a ratioed cell keeps growing for microseconds after its edge, as its inner nodes settle, so an energy depends on how long it is integrated. Each run integrates its charges over its ramp and three times its finish (a later run over its whole window), and the first slew does the same inside its longer settling window. Integrated over the whole settling window, the first slew's energies at tt came out between 20% below and 27% above the second slew's. With the shorter window they lie between 6% below and 7% above (`make lib` runs of 2026-12-24 on this machine, every table).

Each deck runs with trapezoidal integration at reltol 1e-4 and trtol 1. On one table of `acrl_eq4_1` at tt this gave the delays of gear integration within 0.06% and the slews within 0.7%, at four fifths of gear's iterations. Trapezoidal steps ring in a source's current at the end of a run, though not in its integral, so each table deck takes the standing currents before and after the edge from an operating point of each state.

### Tolerances

The table deck of `acrl_eq4_1` for `A0` rising with `B0` high at tt was run at several settings on 2026-12-24 and compared, entry by entry, with a tight run (reltol 1e-5, chgtol 1e-19, a 200th of the window as the largest step). Evaluating the transistor models takes 92% of each run (ngspice's matrix load time), so the time follows the number of iterations.

| Setting | Run time | Worst delay error | Worst slew error | Worst supply charge error |
|---|---|---|---|---|
| The characteriser's | 8.3 s | 0.03% | 0.69% | 0.14% |
| chgtol 1e-16 | 6.2 s | 0.08% | 1.12% | 3.3% |
| trtol 3 | 6.5 s | 0.06% | 1.42% | 1.2% |
| reltol 1e-3 | 5.4 s | 0.19% | 3.04% | 5.2% |
| A 20th of the window as the largest step | 8.6 s | 0.03% | 0.68% | 7.2% |
| Gear integration | 11.5 s | 0.06% | 0.60% | 0.09% |

Every looser setting moves some slew by more than 1% and saves at most 35% of the time.

## Tables

| Item | Value |
|---|---|
| Delay threshold | 50% of VDD |
| Slew thresholds | 20% and 80% of VDD |
| Driver | straight ramp, whose 20% to 80% time is the slew index |
| Table size | 5 slews by 5 loads |
| Slew index | 1/256, 1/64, 1/16, 1/4 and 1 of the top slew |
| Load index | 1/16, 1/8, 1/4, 1/2 and 1 of the top load |
| Units | ns, pF, pJ, pW |

Each corner's top slew and load come from its own timed run. There each cell drives one `sg13g2_dfrbpq_1` D input and 10 fF of wire, the plan's load on `MATCH` and the largest that a cell of the comparator drives. The slowest output slew of any cell becomes the top slew, and the charge into the load over the swing gives the top load, each rounded up to two digits. A tt table therefore spans the edges of tt, and a block timed at tt with ss slews reads past its top slew.

## Arcs and side states

An input that passes an edge in one sense only gets one unate arc. A binate input gets one arc for each sense, with a `when` of the side inputs that hold one value across that sense (`B` and `!B` for `acrl_xnor2_1`, the partner bit for a slice input), and a plain `non_unate` arc whose delays and slews are the greatest of its `when` arcs, entry by entry.

A slice input's `when` allows eight side states, the other three pairs each at 00 or 11. The side-state search runs all of them at the top slew with the middle load, rising and falling. The slowest state by delay and the slowest by slew are the edge's candidates, and each table entry takes the greatest delay and the greatest slew of the candidates, with the energy of the slowest. The search writes the candidates to `build/char/CORNER/side_states.txt`.

The order of the side states can turn over between table points. While the tt tables took the ss indices, with ramps up to 9 us, the falling `NEQ` at tt was slowest with the other pairs at 11 with a fast ramp and a large load, and with them at 00 with a slow ramp and a small load, by up to 23% in slew, and the search then ran at a second point, the middle slew with the top load. At each corner's own indices both points found the pairs at 11 for every edge at both corners (runs of 2026-12-23), so the search runs at one. `tests/char_checks.test` checks the candidates of two arcs at fast ramps at each corner against all eight states, and `signoff`'s `arcs` check simulates every side state of every arc at its own grid point.

## Power and capacitance

| Figure | How |
|---|---|
| Energy of an edge | the instance's supply charge over the window times VDD, less the standing current of the first state up to the input's 50% point and of the last state after it, each from an operating point of that state, less C·VDD² of the load when the output rises |
| Leakage | supply and input source power in every input state, one `when` each, and their mean as the cell's figure |
| Pin capacitance | input charge over the swing, less the standing input current of each state, the mean over every point and arc for each edge |

A mismatch in a ratioed cell draws a standing current about a thousand times its leakage (24.3 nW against 23 pW in `acrl_xnor2_1`, the figures of a mismatch state and of both inputs low in the tt Liberty, `lib/acrl_tt.lib`), so an energy that took off leakage alone would be ruled by the time the run spends in each state. With a slow input ramp the output switches well before the input's 50% point, and the split there leaves a rise or fall energy that may be negative. Their sum, which `signoff` compares, is not, and it does not depend on where the split falls when both edges take it at the same point.

## Verilog models

`tcl/char/verilog.tcl` writes each model from the tt Liberty: the function as a continuous assignment, and one `specify` path for each `when` arc or unate arc. Each path's delay is the table entry at the least slew and the middle load. At the middle slew many tt delays are negative, because the output switches before a slow ramp reaches 50%.

## Checks

| Test | What it shows |
|---|---|
| `tests/char.test` | the characteriser's own code: arcs and whens, reading results, limits of every measure, picking the slowest state in either order, plain arcs, indices, the decks' runs, windows and standing currents, Liberty written and read back, models, the worker pool and its profile |
| `tests/char_checks.test` | two `when` arcs of `acrl_eq4_1`, `A0` with `B0` high and `B3` with `A3` low, at tt and ss against a second simulation in all eight side states; the candidates of both arcs at both corners against all eight states, by delay and by slew; the rise plus fall energy of pin `A` of `acrl_xnor2_1` against a hand integral at tt and ss; its leakage with both inputs low against a hand sum of off-currents at tt |
| `tests/char_models.test` | each Verilog model against its function file in every input state |
| `signoff run signoff/acrl.toml` | `logic`, `liberty` and `arcs` of every cell, with fresh ngspice runs |

`signoff` runs `logic` and `arcs` on `acrl_eq4_1` since its output became `NEQ`. Under its old name `NE` its decks probed `v(ne)`, which ngspice reads as an operator, and a second simulation of every `when` arc of the cell stood in. That test now checks the two arcs above, as `arcs` simulates every arc again.

## Kit reference

`make kit-lib` characterises the kit cells of the datasheets' kit equivalents, `sg13g2_xnor2_1`, `sg13g2_nand4_1`, `sg13g2_nor4_1` and `sg13g2_and2_1`, on their `signoff extract` netlists at the same corners. Their function files are in `benches/kit`, and their tables take the indices of the library's Liberty of the same corner, so both libraries are read at the same points. It writes `build/lib/kit_tt.lib` and `kit_ss.lib`, which stay in `build/`, and `make docs` puts them in *Liberty tables* beside the library's cells.

## Time

`make lib` prints each corner's time and where it went, and writes the same profile to `build/char/profile.txt`. A run of 2026-12-24 on two cores of this machine (`taskset -c 2,3`) took 386 s for the three cells on two workers (tt 188 s, ss 184 s). Each row is one worker's seconds over the corner's decks.

| Step | Decks a corner | tt | ss |
|---|---|---|---|
| Timed run | 1 | 11 s | 13 s |
| Side-state search | 16 | 86 s | 71 s |
| Tables | 56 | 279 s | 282 s |
| Leakage | 3 | 5 s | 10 s |
| Start-up and model loading, 0.1 s to 0.2 s a deck | 77 | 11 s | 8 s |

Nearly all of it is transient simulation, and most of that is `acrl_eq4_1`: sixteen arcs of 69 devices, each with a search in eight side states. A table point of that cell takes about 800 Newton iterations, set by the tolerances that hold the slews within 1% (section Tolerances). Before this characteriser, the same cells took 1239 s on two workers in the clean-clone CI run of 2026-12-23, when each table deck held an instance for each load and candidate and every instance was solved at every step of the others. The clean-clone CI run of 2026-12-23 with the search at one point took 440 s. The shorter lead before each ramp has since taken about 15% off each table deck. Start-up is 3% of each corner, so several decks in one ngspice would gain little.

The plan gives the leaf Liberty of every leaf cell, ten cells and the flip-flop at two corners, 10 minutes of CI. At this rate eleven cells would take about 24 minutes, so `signoff/pending` keeps `plan:char_stage_time`.

## Known limits

- The hand sum of off-currents gives the leakage with both inputs low at tt within 3%, but only half of it at ss, where gate tunnelling of the on devices, which no off-current holds, is the rest. `tests/char_checks.test` prints the case, and `signoff/pending` lists it as `review:leakage_hand_ss`.
- The Verilog models carry the tt delays only.
- The netlists carry wiring capacitance and no wire resistance.
