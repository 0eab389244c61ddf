# The block and the library's views for it. Included first by Makefile and config.mk:
# here $(lastword $(MAKEFILE_LIST)) is this file, so the block is this folder and its top
# module the folder's name. No cell is named here: the cells are whatever
# `afslice cells --step block` lists (the library's rule: adding a cell needs no block
# code); a registered cell whose NOT_YET lists the block is left out, its UNMET line on
# stderr, and one without its row in UNMET.md stops the make.
AF_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
AF_TOP       := $(notdir $(AF_BLOCK_DIR))
AF_REPO      := $(abspath $(AF_BLOCK_DIR)/../..)

# `afslice cells` takes seconds: the top make asks once and hands the list to ORFS on its
# command line, where every sub-make inherits it.
ifneq ($(origin AF_CELLS),command line)
AF_CELLS := $(shell $(AF_REPO)/.venv/bin/afslice cells --step block)
ifneq ($(.SHELLSTATUS),0)
$(error $(AF_REPO)/.venv/bin/afslice cells --step block: a cell left out of the block without its row in UNMET.md)
endif
endif
ifeq ($(strip $(AF_CELLS)),)
$(error $(AF_REPO)/.venv/bin/afslice cells --step block: no registered cell)
endif
export AF_CELLS

export AF_RTL     = $(AF_BLOCK_DIR)/$(AF_TOP).v
export AF_TB      = $(AF_BLOCK_DIR)/tb_$(AF_TOP).v
# One library LEF and one Liberty file hold every cell; SPICE and Verilog are per cell;
# the GDS is drawn into build/ by `afslice gds` (GDS is never committed).
export AF_LEF     = $(AF_REPO)/views/lef/afslice.lef
export AF_LIB     = $(AF_REPO)/views/lib/afslice__tt_025C_1v80.lib
export AF_GDS     = $(foreach c,$(AF_CELLS),$(AF_REPO)/build/$c/$c.gds)
export AF_SPICE   = $(foreach c,$(AF_CELLS),$(AF_REPO)/views/spice/$c.spice)
export AF_VERILOG = $(foreach c,$(AF_CELLS),$(AF_REPO)/views/verilog/$c.v)
