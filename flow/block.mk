# ORFS settings every block of the library shares, included by each block's config.mk
# after it sets AF_BLOCK_DIR.
include $(AF_BLOCK_DIR)/../views.mk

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

# dont-touch every af_* instance after synthesis; lift it around PDN (global connection
# skips dont-touched instances), then set it again. pre_pdn.tcl also hides rows of other
# sites from PDN and post_pdn.tcl puts them back (a block without them: nothing to do).
export PRE_FLOORPLAN_TCL = $(AF_FLOW_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(AF_FLOW_DIR)/pre_pdn.tcl
export POST_PDN_TCL      = $(AF_FLOW_DIR)/post_pdn.tcl
