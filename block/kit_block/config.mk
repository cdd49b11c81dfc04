# Tag match block in kit cells, flow configuration
#
# The same top and constraints as block/acrl_block, with each ACRL cell
# replaced by its kit equivalent.

export DESIGN_NAME = acrl_block
export DESIGN_NICKNAME = kit_block
include $(PROJECT_ROOT)/block/common.mk

export VERILOG_FILES = $(PROJECT_ROOT)/block/acrl_block/acrl_block.v \
                       $(PROJECT_ROOT)/block/kit_block/kit_cells.v
export SDC_FILE = $(PROJECT_ROOT)/block/acrl_block/constraint.sdc
