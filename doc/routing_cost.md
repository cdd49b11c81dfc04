# Routing cost

Written by tcl/block/routing_cost.tcl from the flow's metrics of the run of 2026-12-23.

| Block | Wire length (um) | Vias | DRT violations, first iteration | Before the last iteration | Final | Iterations | Utilisation | Cell area (um2) | Cells |
|---|---|---|---|---|---|---|---|---|---|
| acrl_block | 3821 | 564 | 26 | 2 | 0 | 3 | 34.1% | 3218.8 | 80 |
| kit_block | 3636 | 550 | 35 | 1 | 0 | 4 | 30.6% | 2884.9 | 100 |
| acrl_block over kit_block | 1.05 | 1.03 | | | | | | 1.12 | 0.80 |
