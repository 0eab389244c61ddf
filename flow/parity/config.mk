# ORFS design config: the parity tree of af_xnx2_1 on sky130hd.
include $(dir $(lastword $(MAKEFILE_LIST)))views.mk
AF_DIR := $(AF_REPO)/flow/parity

export DESIGN_NAME = parity
export PLATFORM    = sky130hd

export VERILOG_FILES = $(AF_DIR)/parity.v
export SDC_FILE      = $(AF_DIR)/constraint.sdc

export ADDITIONAL_LEFS = $(AF_LEF)
export ADDITIONAL_LIBS = $(AF_LIB)
export ADDITIONAL_GDS  = $(AF_GDS)
# The platform's sky130_fd_sc_hd.gds differs from the kit's (its buf_16 gives 2 licon.8a
# in Magic): stream the kit's own GDS. `override` because the platform config sets
# GDS_FILES after this file is read.
override GDS_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds $(AF_GDS)
export GDS_FILES

# Keep synthesis from mapping other logic onto our cells: the only af_* instances are
# the ones the RTL places.
export DONT_USE_CELLS += af_*

# Small fixed die: 18 flops and 15 tree cells use about a quarter of the core.
export DIE_AREA  = 0 0 70 70
export CORE_AREA = 10 10 60 60

# The only seed of the flow: fixed so runs repeat.
export OR_SEED = 7

# dont-touch af_xnx2_1 after synthesis; lift it around PDN (global connection skips
# dont-touched instances), then set it again.
export PRE_FLOORPLAN_TCL = $(AF_DIR)/dont_touch.tcl
export PRE_PDN_TCL       = $(AF_DIR)/pre_pdn.tcl
export POST_PDN_TCL      = $(AF_DIR)/dont_touch.tcl
