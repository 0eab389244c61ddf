# A block of this folder (flow/BLOCK) through OpenROAD-flow-scripts (sky130hd) to a routed,
# merged 6_final.gds, with the library's cells its RTL places (views.mk).
#   make -f flow/Makefile flow BLOCK=cmp16 [BLOCK_WORK=build/block/cmp16]
# Sign-off and simulation are in afslice.block (python -m afslice.block run BLOCK).
ifeq ($(strip $(BLOCK)),)
$(error flow/Makefile: BLOCK= the block, a folder of flow/ with a config.mk)
endif
AF_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/$(BLOCK)
ifeq ($(wildcard $(AF_BLOCK_DIR)/config.mk),)
$(error flow/Makefile: $(AF_BLOCK_DIR)/config.mk: no such block)
endif
include $(dir $(lastword $(MAKEFILE_LIST)))views.mk

FLOW_HOME  ?= /opt/orfs/flow
PDK_ROOT   ?= /opt/pdk
BLOCK_WORK ?= $(AF_REPO)/build/block/$(BLOCK)
NUM_CORES  ?= $(shell nproc)
# how far the flow runs: ORFS's make target (gds: the routed, merged GDS; place: detailed
# placement, for the power check alone)
FLOW_TARGET ?= gds
# yosys-abc hangs where TERM is unset and TMPDIR is long (TOOLCHAIN.md)
ORFS = TMPDIR=/tmp TERM=$${TERM:-xterm} PDK_ROOT=$(PDK_ROOT) \
       $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(AF_BLOCK_DIR)/config.mk \
       WORK_HOME=$(abspath $(BLOCK_WORK)) NUM_CORES=$(NUM_CORES) AF_CELLS="$(AF_CELLS)"

.PHONY: flow views print-views flow-var clean
flow: views
	$(ORFS) $(FLOW_TARGET)

# a missing LEF, Liberty or SPICE view stops here, naming the file
views: $(AF_LEF) $(AF_LIB) $(AF_GDS) $(AF_SPICE) $(AF_VERILOG)

# the layout is always redrawn: the GDS must be the one the committed views describe
.PHONY: $(AF_GDS)
$(AF_GDS):
	$(AF_REPO)/.venv/bin/afslice gds $(basename $(notdir $@)) -o $@

# For afslice.block: the block, its view files and the flow's result folder, one
# `name=value` a line (lists space-separated).
print-views:
	@echo top=$(AF_TOP); echo cells=$(AF_CELLS); echo rtl=$(AF_RTL); echo tb=$(AF_TB)
	@echo lef=$(AF_LEF); echo lib=$(AF_LIB); echo gds=$(AF_GDS); echo spice=$(AF_SPICE)
	@echo verilog=$(AF_VERILOG); echo dir=$(AF_BLOCK_DIR)
	@echo results=$(abspath $(BLOCK_WORK))/results/sky130hd/$(AF_TOP)/base
	@echo logs=$(abspath $(BLOCK_WORK))/logs/sky130hd/$(AF_TOP)/base

# variables as the flow sees them (ORFS's print-VAR), for the specification's check
flow-var:
	@$(ORFS) $(addprefix print-,$(VARS))

clean:
	rm -rf $(BLOCK_WORK)
