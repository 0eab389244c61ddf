# Views of af_xnx2_1 for the block. THE ONE-LINE SWITCH: AF_VIEWS = standin builds the
# block with a stand-in (kit xor2_1 + xnor2_1 composed into one cell with af_xnx2_1's pins,
# made under build/standin by `afslice.block`); AF_VIEWS = project uses views/.
AF_VIEWS ?= standin

AF_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
ifeq ($(AF_VIEWS),standin)
export AF_LEF   = $(AF_REPO)/build/standin/af_xnx2_1.lef
export AF_LIB   = $(AF_REPO)/build/standin/af_xnx2_1__tt_025C_1v80.lib
export AF_GDS   = $(AF_REPO)/build/standin/af_xnx2_1.gds
export AF_SPICE = $(AF_REPO)/build/standin/af_xnx2_1.spice
else ifeq ($(AF_VIEWS),project)
export AF_LEF   = $(AF_REPO)/views/lef/af_xnx2_1.lef
export AF_LIB   = $(AF_REPO)/views/lib/afslice__tt_025C_1v80.lib
export AF_GDS   = $(AF_REPO)/build/af_xnx2_1/af_xnx2_1.gds
export AF_SPICE = $(AF_REPO)/views/spice/af_xnx2_1.spice
else
$(error AF_VIEWS=$(AF_VIEWS): must be standin or project)
endif
export AF_VERILOG = $(AF_REPO)/views/verilog/af_xnx2_1.v
