# ORFS design config: the block of this folder (views.mk: its name, RTL and the views of
# the cells it places) on sky130hd; what every block shares is in block.mk.
AF_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(AF_BLOCK_DIR)/../block.mk

# The slice's own site (the library LEF's SITE afslice_dbl, two unithd rows high): the
# floorplan makes rows of it with -additional_sites over the unithd rows, and the placer
# puts each slice where it likes on them.
export ADDITIONAL_SITES = afslice_dbl
# No taps at the tapcell step: the platform's checkerboard leaves no gap a slice fits in
# both of its rows (DPL-0036); post_pdn.tcl places the kit's taps in columns under the
# power straps, where the slice's rows are cut anyway.
export TAPCELL_TCL =

# Fixed die: 50 flops (about 1,250 um^2), 8 slices (680 um^2), a buffer on each of the 52
# ports and the clock tree (about 350 um^2): about 2,300 um^2 in an 81.42 x 65.28 um core
# (43 %), 177 sites (three met4 strap pitches of 59 sites) by 12 double-height rows, on
# the site grid (x) and the double row's 5.44 um (y).
export DIE_AREA  = 0 0 101.66 87.04
export CORE_AREA = 10.12 10.88 91.54 76.16

# The only seed of the flow: fixed so runs repeat.
export OR_SEED = 7
