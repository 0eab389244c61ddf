# ORFS design config: the block of this folder (views.mk: its name, RTL and the views of
# the cells it places) on sky130hd; what every block shares is in block.mk.
AF_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
include $(AF_BLOCK_DIR)/../block.mk

# Fixed die for about 55 % utilisation after the flow's buffering: 35 flops (about
# 880 um^2), 16 + 16 row cells (about 410 um^2), the eq tree, a buffer on each of the
# 37 ports and the clock tree (about 450 um^2): about 1,800 um^2 in a 58 x 58 um core.
export DIE_AREA  = 0 0 78 78
export CORE_AREA = 10 10 68 68

# The only seed of the flow: fixed so runs repeat.
export OR_SEED = 7
