"""af_cmp42_1: the 4:2 compressor slice (Amini Valashani & Mirzakuchaki, 2016, Fig. 8(a)),
X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT independent of CIN.

Its circuit is sized and benched as one cell (`afslice size af_cmp42_1`,
reports/af_cmp42_1_sizing.md, reports/af_cmp42_1.md); it is not drawn yet, so it is
registered as a circuit (cells.CIRCUITS), not as a drawn cell: sign-off, views and blocks
take drawn cells only.

The hand schematic (views/spice/af_cmp42_1.spice) is two XOR-XNOR stages of the paper's
Fig. 3 circuit and four 2:1 mux stages of its Fig. 8(b), with the polarity plan of
docs/af_cmp42_1.md. STAGES names each stage after the drawn cell it is cut from and maps
that cell's nets onto the slice's: the sizing estimates each slice net's wiring from those
cells' extractions (wiring()).
"""
NAME = "af_cmp42_1"

# Each stage: (the drawn cell whose circuit it is, {that cell's net: the slice's net}).
# A mux stage without its output inverter has no X; the SUM mux keeps its select inverter
# (CIN -> CINN), the others have none: their selects come in both polarities.
STAGES = {
    "XOR-XNOR X1 X2": ("af_xnx2_1", {"A": "X1", "B": "X2", "BN": "BN12", "X": "X12", "XN": "X12N"}),
    "XOR-XNOR X3 X4": ("af_xnx2_1", {"A": "X3", "B": "X4", "BN": "BN34", "X": "X34", "XN": "X34N"}),
    "COUT mux": ("af_mux2_1", {"A0": "X1", "A1": "X3", "S": "X12", "SN": "X12N", "M": "MO",
                               "MN": "MON", "X": "COUT"}),
    "XOR4 mux": ("af_mux2_1", {"A0": "X34", "A1": "X34N", "S": "X12", "SN": "X12N", "M": "M4",
                               "MN": "XNOR4", "X": "XOR4"}),
    "SUM mux": ("af_mux2_1", {"A0": "XNOR4", "A1": "XOR4", "S": "CIN", "SN": "CINN", "M": "MS",
                              "MN": "SUM"}),
    "CARRY mux": ("af_mux2_1", {"A0": "BN34", "A1": "CINN", "S": "XOR4", "SN": "XNOR4",
                                "M": "MC", "MN": "CARRY"}),
}

# A net that joins two or more stages (or cells, in the references) also carries a route
# between them: about 12 um of met1 across the double-height slice, at the 0.08 fF/um of a
# minimum-width met1 wire over field (area and fringe, Magic's sky130A extraction). The
# references' nets between kit cells carry the same, so the comparison is like for like.
ROUTE_C = 1.0e-15

# The specification's targets, the schematic with estimated parasitics against the flow's
# synthesis of the slice (reference A) at tt: ratio at most. They leave room for layout:
# the drawn slice is to keep <= 0.75x and <= 0.85x.
TARGETS = {"worst delay": 0.65, "energy": 0.75}
TARGETS_DRAWN = {"worst delay": 0.75, "energy": 0.85}

# Seconds per input state at each corner: long enough for every benched netlist (two kit
# fa_1 in a chain need about 1.8 ns from an input to SUM at ss, TOOLCHAIN.md); the bench
# reports a state too short for a netlist (BenchResult.unsettled) instead of passing it.
STATE_TIME = {"tt": 2e-9, "ss": 4e-9, "ff": 2e-9, "sf": 2e-9, "fs": 2e-9}

# The sizing's ranking subset: every single-input toggle from every state of the other
# inputs (32 states x 5 inputs = 160 transitions) and SUBSET_PAIRS seeded pairs of states
# that differ in two or more inputs, each benched both ways (so the subset stays a walk).
SUBSET_SEED = 20261217
SUBSET_PAIRS = 32
