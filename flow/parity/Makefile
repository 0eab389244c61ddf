# The parity block through OpenROAD-flow-scripts (sky130hd) to a routed, merged 6_final.gds.
#   make -f flow/parity/Makefile flow [BLOCK_WORK=build/block]
# Sign-off and simulation are in afslice.block (python -m afslice.block).
include $(dir $(lastword $(MAKEFILE_LIST)))views.mk

FLOW_HOME  ?= /opt/orfs/flow
PDK_ROOT   ?= /opt/pdk
BLOCK_WORK ?= $(AF_REPO)/build/block
NUM_CORES  ?= $(shell nproc)
PYTHON     ?= $(AF_REPO)/.venv/bin/python
# yosys-abc hangs where TERM is unset and TMPDIR is long (TOOLCHAIN.md)
ORFS = TMPDIR=/tmp TERM=$${TERM:-xterm} PDK_ROOT=$(PDK_ROOT) \
       $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(AF_REPO)/flow/parity/config.mk \
       WORK_HOME=$(abspath $(BLOCK_WORK)) NUM_CORES=$(NUM_CORES)

.PHONY: flow views print-views clean
flow: views
	$(ORFS) gds

views: $(AF_LEF) $(AF_LIB) $(AF_GDS) $(AF_SPICE)

# the layout is always redrawn: the GDS must be the one the committed views describe
.PHONY: $(AF_GDS)
$(AF_GDS):
	$(AF_REPO)/.venv/bin/afslice gds af_xnx2_1 -o $@

# For afslice.block: the view files and the flow's result folder, one `name=path` a line.
print-views:
	@echo lef=$(AF_LEF); echo lib=$(AF_LIB); echo gds=$(AF_GDS); echo spice=$(AF_SPICE)
	@echo verilog=$(AF_VERILOG); echo rtl=$(AF_REPO)/flow/parity/parity.v
	@echo results=$(abspath $(BLOCK_WORK))/results/sky130hd/parity/base

clean:
	rm -rf $(BLOCK_WORK)
