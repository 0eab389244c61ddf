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
cells' extractions (sizing.stage_wiring).
"""
from ..bench.transitions import toggles_and_pairs

NAME = "af_cmp42_1"

# Each stage: (the drawn cell whose circuit it is, {that cell's net: the slice's net}).
# A mux stage without its output inverter has no X; the SUM mux keeps its select inverter
# (CIN -> CINN), the others have none: their selects come in both polarities.
STAGES = {
    "XOR-XNOR X1 X2": ("af_xnx2_1", {"A": "X1", "B": "X2", "BN": "NX2", "X": "X12", "XN": "X12N"}),
    "XOR-XNOR X3 X4": ("af_xnx2_1", {"A": "X3", "B": "X4", "BN": "NX4", "X": "X34", "XN": "X34N"}),
    "COUT mux": ("af_mux2_1", {"A0": "X1", "A1": "X3", "S": "X12", "SN": "X12N", "M": "MO",
                               "MN": "MON", "X": "COUT"}),
    "XOR4 mux": ("af_mux2_1", {"A0": "X34", "A1": "X34N", "S": "X12", "SN": "X12N", "M": "M4",
                               "MN": "XNOR4", "X": "XOR4"}),
    "SUM mux": ("af_mux2_1", {"A0": "XNOR4", "A1": "XOR4", "S": "CIN", "SN": "CINN", "M": "MS",
                              "MN": "SUM"}),
    "CARRY mux": ("af_mux2_1", {"A0": "NX4", "A1": "CINN", "S": "XOR4", "SN": "XNOR4",
                                "M": "MC", "MN": "CARRY"}),
}

# A net that joins two or more stages (or cells, in the references) also carries a route
# between them: about 12 um of met1 across the double-height slice, at the 0.085 fF/um of a
# minimum-width (0.14 um) met1 wire over field (25.78 aF/um2 of area, 40.57 aF/um of each
# edge in the kit's Magic tech file). The references' nets between kit cells carry the
# same, so the comparison is like for like.
ROUTE_C = 1.0e-15

# The specification's targets, the schematic with estimated parasitics against the flow's
# synthesis of the slice (reference A) at tt: ratio at most. They leave room for layout:
# the drawn slice is to keep <= 0.75x and <= 0.85x.
TARGETS = {"worst delay": 0.65, "energy": 0.75}

# Seconds per input state at each corner: long enough for every benched netlist (two kit
# fa_1 in a chain need about 1.8 ns from an input to SUM at ss: "Toolchain facts for
# SKY130 cell work on these machines", "Five-input benches and synthesis references"); the
# bench reports a state too short for a netlist (BenchResult.unsettled) instead of passing.
STATE_TIME = {"tt": 2e-9, "ss": 4e-9, "ff": 2e-9, "sf": 2e-9, "fs": 2e-9}

# The sizing's ranking subset: every single-input toggle from every state of the other
# inputs (32 states x 5 inputs = 160 transitions) and SUBSET_PAIRS seeded pairs of states
# that differ in two or more inputs, each benched both ways (so the subset stays a walk).
SUBSET_SEED = 20261217
SUBSET_PAIRS = 32


def subset():
    """The ranking walk: 160 toggles and 2 x SUBSET_PAIRS seeded multi-input transitions."""
    return toggles_and_pairs(5, SUBSET_SEED, SUBSET_PAIRS)


# The sizing groups (each a set of devices of the hand schematic and the widths it tries,
# one per device, um; above 0.825 (p) or 0.63 (n) a device is two fingers). Both XOR-XNOR
# stages try the drawn af_xnx2_1's pass devices and a wider set: X12 and X12N drive four
# select gates, X34 and X34N the XOR4 mux's data, and the input drivers charge both through
# the pass devices. The transmission gates and the XOR4 mux's two inverters (XOR4 and
# XNOR4 are the CARRY mux's selects and the SUM mux's data) try two sizes each.
_XNX = ((0.825, 0.775, 0.42, 0.47, 0.47, 0.63), (1.05, 1.05, 0.52, 0.63, 0.63, 0.825))
_TG2 = ((0.63, 0.42), (0.825, 0.63))
SIZING = {
    "X1 X2 stage: input inverter (P, N)": (("XAPI", "XANI"), ((0.825, 0.42),)),
    "X1 X2 stage: pass devices (P1, P2, N0, N1, N2, P0)": (
        ("XAP1", "XAP2", "XAN0", "XAN1", "XAN2", "XAP0"), _XNX),
    "X3 X4 stage: input inverter (P, N)": (("XBPI", "XBNI"), ((0.825, 0.42),)),
    "X3 X4 stage: pass devices (P1, P2, N0, N1, N2, P0)": (
        ("XBP1", "XBP2", "XBN0", "XBN1", "XBN2", "XBP0"), _XNX),
    "feedback pairs (P, N each stage)": (("XAPF", "XANF", "XBPF", "XBNF"), (0.42,)),
    "COUT and XOR4 muxes: transmission gates (P, N)": (
        ("XOPA0", "XONA0", "XOPA1", "XONA1", "XXPA0", "XXNA0", "XXPA1", "XXNA1"),
        tuple(w * 4 for w in _TG2)),
    "SUM and CARRY muxes: transmission gates (P, N)": (
        ("XSPA0", "XSNA0", "XSPA1", "XSNA1", "XCPA0", "XCNA0", "XCPA1", "XCNA1"),
        tuple(w * 4 for w in _TG2)),
    "XOR4 mux: inverters (inner P, N; output P, N)": (
        ("XXPM", "XXNM", "XXPO", "XXNO"), ((0.63, 0.42, 0.63, 0.42), (1.0, 0.63, 1.0, 0.63))),
    "COUT mux: inverters (inner P, N; output P, N)": (
        ("XOPM", "XONM", "XOPO", "XONO"), ((0.42, 0.42, 0.825, 0.575),)),
    "SUM and CARRY: output inverters (P, N each)": (
        ("XSPM", "XSNM", "XCPM", "XCNM"), ((0.825, 0.575, 0.825, 0.575),)),
    "!CIN inverter (P, N)": (("XIP", "XIN"), ((0.42, 0.42),)),
}
# Kept at their grid value: the outputs' drive (the kit's drive-1 output devices, as
# af_mux2_1's), the feedback pairs (kept weak, as af_xnx2_1's) and !CIN at the minimum.
FIXED = ("XAPF", "XANF", "XBPF", "XBNF", "XOPO", "XONO", "XSPM", "XSNM", "XCPM", "XCNM",
         "XIP", "XIN")
# Copies of the slice in one ngspice run: a run of 16 took over 14 minutes for 56
# transitions, about 50 s a copy against 19 s for one alone (every copy's edges set the
# time step of all): a few copies a run, one run a core.
BATCH = 4
# 50 devices: the refinement moves whole groups, two rounds from the best point
REFINE_BY = "group"
REFINE_ROUNDS = 2
REFINE_FROM = 1
