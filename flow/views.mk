# A block and the library's views for it. Included by flow/Makefile and by each block's
# config.mk, both setting AF_BLOCK_DIR (the block's folder, flow/NAME) first: the top
# module is the folder's name. No cell is named here: the block's cells are the af_*
# masters its RTL instantiates, as `afslice cells --block NAME` lists them (a master that
# is no registered cell, or an RTL with none, stops the make).
ifeq ($(strip $(AF_BLOCK_DIR)),)
$(error views.mk: AF_BLOCK_DIR (the block's folder) is not set)
endif
AF_TOP       := $(notdir $(AF_BLOCK_DIR))
AF_REPO      := $(abspath $(AF_BLOCK_DIR)/../..)
AF_FLOW_DIR  := $(AF_REPO)/flow

export AF_RTL     = $(AF_BLOCK_DIR)/$(AF_TOP).v
export AF_TB      = $(AF_BLOCK_DIR)/tb_$(AF_TOP).v

# `afslice cells` takes seconds: the top make asks once and hands the list to ORFS on its
# command line, where every sub-make inherits it.
ifneq ($(origin AF_CELLS),command line)
AF_CELLS := $(shell $(AF_REPO)/.venv/bin/afslice cells --block $(AF_TOP))
ifneq ($(.SHELLSTATUS),0)
$(error $(AF_REPO)/.venv/bin/afslice cells --block $(AF_TOP): no registered cell in $(AF_RTL))
endif
endif
ifeq ($(strip $(AF_CELLS)),)
$(error $(AF_REPO)/.venv/bin/afslice cells --block $(AF_TOP): no registered cell in $(AF_RTL))
endif
export AF_CELLS

# One library LEF and one Liberty file hold every cell; SPICE and Verilog are per cell;
# the GDS is drawn into build/ by `afslice gds` (GDS is never committed); AFSLICE_BUILD,
# if set, moves build/ as it moves afslice's own (a test worker's folder).
AF_BUILD := $(if $(AFSLICE_BUILD),$(AFSLICE_BUILD),$(AF_REPO)/build)
export AF_LEF     = $(AF_REPO)/views/lef/afslice.lef
export AF_LIB     = $(AF_REPO)/views/lib/afslice__tt_025C_1v80.lib
export AF_GDS     = $(foreach c,$(AF_CELLS),$(AF_BUILD)/$c/$c.gds)
export AF_SPICE   = $(foreach c,$(AF_CELLS),$(AF_REPO)/views/spice/$c.spice)
export AF_VERILOG = $(foreach c,$(AF_CELLS),$(AF_REPO)/views/verilog/$c.v)
