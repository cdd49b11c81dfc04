# Tag match block

`acrl_block` shows that the library's cells place, route and pass the kit's DRC and LVS beside kit cells. It is the `[routed]` entry of `signoff/acrl.toml`. You build it with `make` (or `make block`) through the OpenROAD flow on platform ihp-sg13g2, into `build/block/acrl_block`, where the flow's logs and results stay.

## Design

The block does what a tag does with a received handle. It compares a 16-bit word with the tag's handle, checks the even parity of each of its two bytes, and tests a Select length for zero, which matches every tag. Every input and both results sit in kit flip-flops, which synthesis infers. The ACRL cells are instanced by name in `block/acrl_block/acrl_block.v`.

| Port | Direction | Function |
|---|---|---|
| `clk` | input | clock of every flip-flop |
| `rst_n` | input | asynchronous reset, low active |
| `rx[15:0]` | input | received word |
| `rx_parity[1:0]` | input | even parity bit of each byte of `rx` |
| `handle[15:0]` | input | the tag's handle |
| `length[7:0]` | input | Select length |
| `match` | output | high when `rx` equals `handle` and both parity bits hold, one clock later |
| `length_zero` | output | high when `length` is zero, one clock later |

| Instances | Cell | Count | Function |
|---|---|---|---|
| `handle_compare0` to `3` | `acrl_eq4_1` | 4 | mismatch of each nibble of `rx` and `handle` |
| `parity0_*`, `parity1_*` | `acrl_xnor2_1` | 16 | one tree of eight over each byte and its parity bit, high on a parity error |
| `match_reduce` | `acrl_nor8_1` | 1 | no mismatch and no parity error, two inputs tied low |
| `length_reduce` | `acrl_nor8_1` | 1 | `length` is zero |

## Flow

Both blocks take these settings from `block/common.mk`.

| Setting | Value |
|---|---|
| Die and core | 140 × 140 um, core 100 × 100 um, which the platform's power ring needs |
| Placement density | 0.65, the platform's default |
| `PWR_NETS_VOLTAGES` | `VDD 0.40`, the library's supply, for the flow's power grid analysis |
| Liberty | the kit's typical Liberty and `build/lib/acrl_tt.lib` |
| Clock period | 10 us |
| Fill | `sg13g2_fill_1` and `sg13g2_fill_2` alone, as the kit's decap cells break rule M1.b |
| Threads | two |

`block/keep_cells.tcl` runs before the floorplan. It joins every supply pin, then holds the compare cells and the nets they drive, so that the resizer neither swaps, sizes nor buffers them. Without the hold the resizer weighs swapping `acrl_xnor2_1` for `sg13g2_xnor2_1`, and it chains buffers without end after an ACRL output into a kit flip-flop, whose 1.20 V slew limit no buffer can meet. OpenROAD stopped on signal 11 there. Placement is driven by wire length alone, and the ports go straight to the flip-flops with no port buffers.

`signoff run signoff/acrl.toml` judges the routed GDS in its `routed` check. It finds every row cell in the block as now drawn, no violation in the kit's KLayout DRC deck, and every device matched in LVS.

## Timing at 0.40 V

The kit flip-flops have Liberty only at 1.08 V and above, and the flow times them from their 1.20 V typical Liberty. So these figures of the block mean nothing at the library's supply.

| Figure | Why |
|---|---|
| clock-to-Q, setup, hold, recovery and removal of every flip-flop | 1.20 V Liberty |
| clock tree insertion delay, skew and the reset buffers' delays | kit buffers at 1.20 V |
| every slack, WNS and TNS, and the flow's worst slack | they add the figures above |
| the two slew violations at the `D` pins of `match` and `length_zero` | the limit is the kit's 1.20 V limit, and a 0.40 V ACRL output can't meet it |
| the flow's power and its IR drop | the kit cells' power is at 1.20 V |

The delays of the ACRL arcs along a path, with their wire, come from the library's tt Liberty at 0.40 V and hold. Only the part of a path between the flip-flops' pins has meaning.

## Pin access

The router reaches a Metal1 pin through a Via1 whose Metal1 pad is 0.29 × 0.21 um. It accepts a pad that lies inside the pin's own metal, whatever is beside it, and refuses one that comes closer than 0.18 um to other metal. The first block run stopped at global routing, as the 0.16 um pins of `acrl_eq4_1` and `acrl_nor8_1` lie between other wires 0.345 um away and no pad fits. Each of their input pins now has a landing the size of the pad, and a neighbour wire steps aside over it.

`make pin-access` places each cell alone in each of the eight rows after which the Metal1 tracks repeat, in both orientations of the row, and fails when the router's pin access misses a pin. `make test` runs it.

## Routing cost

`make routing-cost` routes `block/kit_block` as well, the same top with each ACRL cell replaced by its kit equivalent in `block/kit_block/kit_cells.v`, at the same die, density and flow settings, and writes the table into `build/block/routing_cost.md`. `make test` runs it, and `make docs` copies it to *Routing cost* (`doc/routing_cost.md`).

| ACRL cell | Kit equivalent |
|---|---|
| `acrl_xnor2_1` | `sg13g2_xnor2_1` |
| `acrl_eq4_1` | four `sg13g2_xnor2_1` into a `sg13g2_nand4_1` |
| `acrl_nor8_1` | two `sg13g2_nor4_1` into a `sg13g2_and2_1` |

`tests/block.test` checks the table's reader and measures the routed wire length of `acrl_block` again from its DEF and its utilisation from its core area.
