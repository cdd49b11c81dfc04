# Tag match block flow configuration
#
# The project's Makefile runs the flow with PROJECT_ROOT set to the project's
# root and the result folders set under build/block.

export DESIGN_NAME = acrl_block
export DESIGN_NICKNAME = acrl_block
include $(PROJECT_ROOT)/block/common.mk

export VERILOG_FILES = $(PROJECT_ROOT)/block/acrl_block/acrl_block.v
export SDC_FILE = $(PROJECT_ROOT)/block/acrl_block/constraint.sdc

# ACRL cells
ACRL_CELLS = acrl_xnor2_1 acrl_eq4_1 acrl_nor8_1
export ADDITIONAL_LEFS = $(foreach cell,$(ACRL_CELLS),$(PROJECT_ROOT)/build/lef/$(cell).lef)
export ADDITIONAL_GDS = $(foreach cell,$(ACRL_CELLS),$(PROJECT_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_LIBS = $(PROJECT_ROOT)/build/lib/acrl_tt.lib
# The platform builds LIB_FILES from its typical list, not from ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
