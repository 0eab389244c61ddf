# Views of af_xnx2_1 for the block: the library's committed views, and a GDS drawn by
# `afslice gds` into build/ (GDS is never committed).
AF_REPO := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)
export AF_LEF     = $(AF_REPO)/views/lef/af_xnx2_1.lef
export AF_LIB     = $(AF_REPO)/views/lib/afslice__tt_025C_1v80.lib
export AF_GDS     = $(AF_REPO)/build/af_xnx2_1/af_xnx2_1.gds
export AF_SPICE   = $(AF_REPO)/views/spice/af_xnx2_1.spice
export AF_VERILOG = $(AF_REPO)/views/verilog/af_xnx2_1.v
