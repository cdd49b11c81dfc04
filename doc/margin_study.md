# Mismatch study

This study sizes the three central cells for the kit's local mismatch. You use it to see how many sigma of mismatch each ratioed level stands from the 10% limit, what that margin costs in delay, area and standing current, and why the cells have the sizes they have. It follows *ACRL equality macro for SG13G2*, section Local mismatch, and *Design review of the ACRL plan*, third round.

## The problem

Each device of the kit's mismatch models draws its own threshold shift, 3.9 mV·um (NMOS) and 2.2 mV·um (PMOS) over the square root of its gate area. Below threshold that moves a device's current by tens of percent. `tests/mismatch_hand.test` checks the spread of one 0.30/0.13 um NMOS over 30 samples against the kit formula, σVt over n·UT.

A ratioed node holds its level when two ratios both go its way. The pre-drive must lift `x` against the load, and the pull-down must then beat the pull-up that `x` has weakened. `x` is itself a ratioed node near its tipping point in today's cells, so its level spreads widely and the output level with it. The levels deck standing in for the `mismatch` bench gave, on the cells of commit c1113cf, the figures of the review exactly.

| Cell | Samples over 10% at 0.36 V | at 0.44 V |
|---|---|---|
| `acrl_xnor2_1` | 4 of 30 | 5 of 30 |
| `acrl_eq4_1` | 24 of 30 | 22 of 30 |
| `acrl_nor8_1` | 0 of 30 | 0 of 30 |

The worst low level was 71.4% of VDD, at tt, 85 °C, 0.36 V, sample 17.

## Method

`benches/margin/margin.tcl` runs each candidate's cells at the four margin points, each with a seed of the study's own (1001 to 1004, never sign-off's 1 to 30). Every instance in a deck draws its own mismatch, so each state takes 120 instances for a low level and 40 for a high level.

The bench forces the ratioed node to its limit (10% or 90% of VDD) and sweeps `x` from `VSS` to half of VDD in 16 steps. At each step it takes two quantities in every sample.

| Quantity | Meaning | Sign of a pass |
|---|---|---|
| s1 = ln(pre-drive current / load current) at `x` | `x` settles above this step | positive |
| s2 = ln(pull-down current / pull-up current) at the limit, with `x` at this step | the node settles beyond its limit | positive |

Each is the log of a ratio of currents at a fixed bias, which is close to normal below threshold, and the two involve different devices, so they are independent. From the mean and spread of each, the failure probability of a low state is at most the sum over the steps of P(`x` settles between two steps) times P(s2 < 0 at the lower one). A high state mirrors it. The margin is that probability in sigma. Margins over 37σ read as 37.

A second method checks this once. `margin.tcl shift` finds the most probable failure point by the Hasofer-Lind iteration on the nominal model, with a voltage source in series with every gate that shifts its threshold by a multiple of its own sigma. Its distance β in sigma is the margin that a linearised limit gives at that point, with `x` free and no sweep.

| Point | Process | VDD | Temperature | Margin required |
|---|---|---|---|---|
| tt_85c_0v36 | tt | 0.36 V | 85 °C | 3.6σ |
| tt_85c_0v44 | tt | 0.44 V | 85 °C | 3.6σ |
| fs_85c_0v44 | fs | 0.44 V | 85 °C | 3.0σ |
| ff_85c_0v44 | ff | 0.44 V | 85 °C | 3.0σ |

A candidate is accepted only with these margins in every level-setting state, the nominal levels at all 20 level points, and the comparator at most the kit comparator's delay at tt and ss after extraction. The study screens each candidate on schematics. The extracted ratio of the drawn cells comes from `make path-extracted`.

## Candidates

Each candidate changes the sizes of the cells of commit c1113cf (`benches/margin/candidates.tcl`).

| Candidate | `acrl_xnor2_1` | `acrl_eq4_1` | `acrl_nor8_1` |
|---|---|---|---|
| today | load 1 × 0.30, pull-up 0.70 | pull-downs 0.95, load 1 × 0.40 | pull-downs 2 × 0.75, load 1 × 0.50 |
| wide_pulldown | pull-downs in two fingers | pull-downs in two fingers | pull-downs in four fingers |
| stacked | load 2 × 0.30 | load 2 × 0.40 | load 2 × 0.50 |
| stacked_wide | load 2 × 0.40, pull-up 0.50 | pull-downs in two fingers, load 2 × 0.60 | load 2 × 0.60 |
| stacked_wide_strong_load | load 2 × 0.50, pull-up 0.50 | pull-downs in two fingers, load 2 × 0.75 | load 2 × 0.75 |

Widths are in um, every device is 0.13 um long, and "2 × 0.60" is two devices in series. *Mismatch study tables* holds the margins, levels, path ratios, XNOR2 ratios, standing current and gate area of each, from `make margin-study`.

## Result

`stacked_wide` is the only candidate that passes the screen, and the cells are drawn at it. It needs both levers of the plan. Wider pull-downs alone leave `x` tipping over at tt (2.2σ in the slice), and stacked loads alone leave `acrl_xnor2_1` short at fs (2.6σ), where `x` hardly rises and the plain ratio decides. The narrower pull-up of `acrl_xnor2_1` and the slice's second finger close that gap, and the slice's wider stacked load buys back delay.

| Figure | Today | `stacked_wide` |
|---|---|---|
| Worst margin, tt, 85 °C | 0.86σ (`acrl_eq4_1`, 0.44 V) | 3.84σ (`acrl_xnor2_1`, 0.44 V) |
| Worst margin, fs and ff, 85 °C, 0.44 V | 0.56σ (`acrl_eq4_1`, ff) | 3.47σ (`acrl_xnor2_1`, fs) |
| Drawn size, `acrl_xnor2_1`, `acrl_eq4_1`, `acrl_nor8_1` | 11, 40 and 38 sites | 12, 57 and 39 sites |
| Comparator current with one bit different, tt | 319 nA | 193 nA |
| Comparator delay over the kit comparator, schematics, tt and ss | 0.477 and 0.475 | 0.672 and 0.708 |
| The same after extraction, tt and ss | 0.603 and 0.703 | 1.063 and 1.138 |

The margins and schematic ratios come from the `make margin-study` run of 2026-12-23. The extracted ratios come from `make path-extracted`, in the CI runs of 2026-12-23 before and after the resize. The drawn sizes come from the cells' LEF.

The two methods agree at the point where they were compared, the slice with bit 0 different (`A1000_B0000`) at tt, 85 °C, 0.36 V. The bound gives 4.01σ and the threshold shift search gives β = 4.61σ, as a bound should, from below. There the failure point strengthens both load devices (2.6σ and 2.2σ), weakens the conducting pre-drive (1.4σ and 1.3σ) and the pull-down (0.8σ a device), and strengthens the pull-up (2.0σ). Today's cells give a second check. Their slice's single mismatches stand 1.27σ to 1.40σ clear at tt, 85 °C, 0.36 V, about a 10% chance each, so that one of its 16 fails in about 80% of samples, and the review saw 24 of 30.

The mismatch rows of `signoff/skew.toml` pass on the drawn cells in the clean-clone CI run of 2026-12-23, with a worst low level of 3.54% of VDD (tt, 85 °C, 0.44 V, sample 20) and a worst high level of 99.80% (0.36 V, sample 10) over all 60 samples.

## What limits it

The drawn cells are 1.06 (tt) and 1.14 (ss) times the kit comparator after extraction, over the limit of 1.0, so no point is accepted and `signoff/pending` lists the miss as `tests:path_extracted`. On schematics the same cells are 0.67 and 0.71.

The stacked load is what costs the delay. In a mismatch it lets the pre-drive lift `x` to about 80% of VDD, far from its tipping point, which is what holds the margin. When the mismatch clears, `x` must fall through the stack, which carries less than half the current of one device, before the pull-up turns on, and both cells do this in a row on the comparator's rising edge. The probe `benches/probes/rise_timeline.sp`, one slice into one reduction at tt on the extracted netlists, run on 2026-12-23, gives 48 ns from the input to the slice's `x` at 0.1 V, against 15 ns for the cells of commit c1113cf, and 46 ns from the slice's output to the reduction's `x`, against 25 ns. The wider slice adds wiring too, 12.5 fF on `Z` against 7.1 fF.

A stronger load is faster but gives back the margin: `stacked_wide_strong_load` is 0.58 and 0.59 on schematics and misses 3.6σ at tt. The candidates between the two were not drawn. What the static load cannot do is hold `x` high and also drain it fast, and a load that turns off while a mismatch is compared and on when it clears would do both. That is a change of the gate style, not of its sizes, and goes to a design review.
