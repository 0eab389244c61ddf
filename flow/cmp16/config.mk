# ORFS design config: the block of this folder (views.mk: its name, RTL and the views of
# every registered cell) on sky130hd.
include $(dir $(lastword $(MAKEFILE_LIST)))views.mk

export DESIGN_NAME = $(AF_TOP)
export PLATFORM    = sky130hd

export VERILOG_FILES = $(AF_RTL)
export SDC_FILE      = $(AF_BLOCK_DIR)/constraint.sdc

export ADDITIONAL_LEFS = $(AF_LEF)
export ADDITIONAL_LIBS = $(AF_LIB)
export ADDITIONAL_GDS  = $(AF_GDS)
# The platform's sky130_fd_sc_hd.gds differs from the kit's (its buf_16 gives 2 licon.8a
# in Magic): stream the kit's own GDS. `override` because the platform config sets
# GDS_FILES after this file is read.
override GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(AF_GDS)
export GDS_FILES

# The flow's own extraction (its final report's STA and SPEF) at the specification's
# first corner, tt with nominal RC: the kit's OpenRCX rules, not the platform's.
# `override`: the platform config sets RCX_RULES after this file is read.
AF_PDK := $(or $(PDK),sky130A)
override RCX_RULES = $(PDK_ROOT)/$(AF_PDK)/libs.tech/openlane/rules.openrcx.$(AF_PDK).nom.calibre
export RCX_RULES

# Keep synthesis from mapping other logic onto our cells: the only af_* instances are
# the ones the RTL places.
export DONT_USE_CELLS += af_*

# Fixed die for about 55 % utilisation after the flow's buffering: 35 flops (about
# 880 um^2), 16 + 16 row cells (about 410 um^2), the eq tree, a buffer on each of the
# 37 ports and the clock tree (about 450 um^2): about 1,800 um^2 in a 58 x 58 um core.
export DIE_AREA  = 0 0 78 78
export CORE_AREA = 10 10 68 68

# The only seed of the flow: fixed so runs repeat.
export OR_SEED = 7

# dont-touch every af_* instance after synthesis; lift it around PDN (global connection
# skips dont-touched instances), then set it again.
export PRE_FLOORPLAN_TCL = $(AF_BLOCK_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(AF_BLOCK_DIR)/pre_pdn.tcl
export POST_PDN_TCL      = $(AF_BLOCK_DIR)/dont_touch.tcl
