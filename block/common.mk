# Flow settings of both blocks
#
# block/acrl_block and block/kit_block include this file, so that both
# route at the same die, density and settings.

export PLATFORM = ihp-sg13g2

# Library supply, for the flow's power grid analysis
export PWR_NETS_VOLTAGES = VDD 0.40

# Floorplan and placement
# The platform's power ring needs a core of about 100 um.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.65

# Fill cells only, as the kit's decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Place by wire length alone
# The kit flip-flops' timing means nothing at 0.40 V. Timing-driven
# placement also runs the resizer's repair, which stopped on signal 11 here
# before the compare cells were held (block/keep_cells.tcl).
export GPL_TIMING_DRIVEN = 0

# Hold the compare cells and their nets before the resizer's first move
export PRE_FLOORPLAN_TCL = $(PROJECT_ROOT)/block/keep_cells.tcl

# The ports go straight to flip-flops
export DONT_BUFFER_PORTS = 1
