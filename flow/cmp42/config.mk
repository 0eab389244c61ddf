# ORFS design config: the 4:2 compressor slice's RTL (cmp42.v) on sky130hd, for the flow's
# `synth` step only (afslice.bench.references, reference A). Every synthesis setting is the
# platform's default: the reference is what the flow makes of the function.
AF_CMP42_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = cmp42
export PLATFORM    = sky130hd

# the top and the model whose function it is (flattened by synthesis)
export VERILOG_FILES = $(AF_CMP42_DIR)/cmp42.v $(abspath $(AF_CMP42_DIR)/../../views/verilog/af_cmp42_1.v)
export SDC_FILE      = $(AF_CMP42_DIR)/constraint.sdc
