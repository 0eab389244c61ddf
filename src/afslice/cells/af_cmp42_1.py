"""af_cmp42_1: the 4:2 compressor slice (Amini Valashani & Mirzakuchaki, 2016, Fig. 8(a)),
X1 + X2 + X3 + X4 + CIN = SUM + 2 (CARRY + COUT), COUT independent of CIN.

Its circuit is sized and benched as one cell (`afslice size af_cmp42_1`,
reports/af_cmp42_1_sizing.md) and drawn as one double-height cell (build(), below); the
comparison with its references is reports/af_cmp42_1.md. The routed block flow/cmp42r
(afslice.block) places eight of it among the kit's cells on double-height rows.

The hand schematic (views/spice/af_cmp42_1.spice) is two XOR-XNOR stages of the paper's
Fig. 3 circuit and four 2:1 mux stages of its Fig. 8(b), with the polarity plan of
docs/af_cmp42_1.md. STAGES names each stage after the drawn cell it is cut from and maps
that cell's nets onto the slice's: the sizing estimates each slice net's wiring from those
cells' extractions (sizing.stage_wiring).
"""
from ..bench.transitions import toggles_and_pairs

NAME = "af_cmp42_1"
# The kit's full adder is the nearest function and drive (a 4:2 compressor is two of them):
# SUM takes fa_1's SUM indices, CARRY and COUT its COUT's (views/char.indices_for)
KIT_INDEX = "sky130_fd_sc_hd__fa_1"
# SUM, CARRY and COUT each come from an inverter of their own, so one output's load barely
# moves another's delay: the characteriser loads all three at the same index position and
# measures them in one copy (docs/liberty.md, "Bench"), half the runs of one copy per
# output. With CARRY and COUT at their largest load instead of their smallest, SUM's delays
# at its largest load moved by 1.4 % at most (tt, input transition 0.12 ns, all 160 events).
LOADS_TOGETHER = True
# The characteriser's step control for this cell (views/char.py): reltol 1e-3 instead of
# 1e-4 halves the cost of its table runs (160 events a run, 100 to 200 time points an
# event); ngspice's bypass (a device not re-evaluated while its terminal voltages stand
# still) cuts device evaluation by 25 to 40 % at the same iterations, and a 1 ns step cap
# instead of 100 ps lets the quiet end of each event go in a few steps (the energy read
# from the deck's integrator nodes, not INTEG, which was 5 fJ off with the 1 ns cap).
# Measured against reltol 1e-5 / trtol 0.002 / 20 ps runs of the same decks (tt and ss,
# input transitions 0.01, 0.12 and 1.5 ns, smallest, middle and largest loads, all 160
# events): delays within 0.19 %, transitions within 1.30 % (the smallest load's; 1.46 %
# with a 100 ps cap and no bypass), energies within 0.24 fJ an event (its events take 10
# to 40 fJ), at 1.1x to 1.5x less ngspice time than the 100 ps cap without bypass.
CHAR_STEP = (".option reltol=1e-3 trtol=0.005 bypass=1", "1n")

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
# the drawn slice, extracted, is to keep DRAWN_TARGETS against the same reference, its
# area no more than the reference's (the area of the netlist the flow builds).
TARGETS = {"worst delay": 0.65, "energy": 0.75}
DRAWN_TARGETS = {"worst delay": 0.75, "energy": 0.85, "area": 1.00}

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


# ---------------------------------------------------------------------------------------
# Layout: one double-height cell (ROWS = 2, 5.44 um): the kit's row template in the lower
# half and the same template flipped in the upper half, so VGND runs on both outer rails
# and VPWR is shared in the middle; kit cells abut above and below.
#
# The six stages are the library's drawn stages, placed edge to edge on the two rows with
# their select and output inverters left out where the polarity plan has no use for them,
# and wired inside the cell (li1 and met1 in each row; met2 only to cross the middle VPWR
# rail, which li1 and met1 cannot):
#
#   upper row (flipped):  CARRY mux (no output inv.) | XOR4 mux (mirrored) | X3 X4 stage
#   lower row:            SUM mux (its select inverter is !CIN) | X1 X2 stage | COUT mux
#
# The SUM mux keeps its select inverter: with S = CIN it is the !CIN inverter of the
# schematic (XIP, XIN), and its SN strip is CINN. The XOR4 mux is mirrored so that its data
# inputs face the X3 X4 stage's outputs and its outputs face the CARRY mux. CIN enters at
# the left edge and COUT leaves at the right edge on one met1 stub height (ABUT), so two
# slices abutted in a row join COUT to the next CIN with no routing.
# ---------------------------------------------------------------------------------------
from . import af_mux2_1 as _mux
from . import af_xnx2_1 as _xnx
from ..tech import layers as L
from .row import HEIGHT as ROW_HEIGHT, SITE as _SITE

ROWS = 2
ABUT = ("COUT", "CIN")
# Device widths (um): the chosen point of reports/af_cmp42_1_sizing.md. The hand schematic
# states the same widths on its own; LVS compares the two.
WIDTHS = {
    "XAPI": 0.825, "XANI": 0.42, "XAP1": 0.825, "XAP2": 0.825, "XAN0": 0.42, "XAN1": 0.42,
    "XAN2": 0.42, "XAP0": 0.63, "XAPF": 0.42, "XANF": 0.42,
    "XBPI": 0.825, "XBNI": 0.42, "XBP1": 0.825, "XBP2": 0.825, "XBN0": 0.42, "XBN1": 0.42,
    "XBN2": 0.42, "XBP0": 0.63, "XBPF": 0.42, "XBNF": 0.42,
    "XOPA0": 0.42, "XONA0": 0.42, "XOPA1": 0.42, "XONA1": 0.42, "XOPM": 0.42, "XONM": 0.42,
    "XOPO": 0.825, "XONO": 0.575,
    "XXPA0": 0.42, "XXNA0": 0.42, "XXPA1": 0.42, "XXNA1": 0.42, "XXPM": 0.63, "XXNM": 0.42,
    "XXPO": 0.63, "XXNO": 0.42,
    "XIP": 0.42, "XIN": 0.42,
    "XSPA0": 0.42, "XSNA0": 0.42, "XSPA1": 0.42, "XSNA1": 0.42, "XSPM": 0.825, "XSNM": 0.575,
    "XCPA0": 0.42, "XCNA0": 0.42, "XCPA1": 0.42, "XCNA1": 0.42, "XCPM": 0.825, "XCNM": 0.575,
}

# The placed stages: (drawn module, its build options, the slice's device prefix, row (0
# lower, 1 upper, flipped), first site, mirrored in x). A device XA* of the slice is the
# stage's X*; the SUM mux's select inverter (XPS, XNS) is the slice's !CIN (XIP, XIN).
PLACED = {
    "SUM mux": (_mux, dict(select=True, output=False), "XS", 0, 0, False),
    "X1 X2 stage": (_xnx, dict(a_stack=False), "XA", 0, 10, False),
    "COUT mux": (_mux, dict(select=False), "XO", 0, 21, False),
    "CARRY mux": (_mux, dict(select=False, output=False), "XC", 1, 0, False),
    "XOR4 mux": (_mux, dict(select=False), "XX", 1, 10, True),
    "X3 X4 stage": (_xnx, dict(x_lane=1.80), "XB", 1, 21, False),
}
# The slice's own well taps: a column of two sites at its right end, so that a chain of
# slices abutted by CIN and COUT, with no kit tap between them, keeps every diffusion
# within the latch-up distance of a tap (LU.2, LU.3: 15 um); one site cannot hold a tap
# with licon.7 and difftap.3 to the stages' diffusion either side.
TAP_SITE, TAP_SITES = 32, 2
SITES = TAP_SITE + TAP_SITES
EXTRA = {"SUM mux": {"XIP": "XPS", "XIN": "XNS"}}


def _stage_widths(stage, w):
    """{stage device: width} of STAGE from the slice's widths W."""
    _, _, prefix, *_ = PLACED[stage]
    out = {"X" + k[len(prefix):]: v for k, v in w.items() if k.startswith(prefix)}
    out.update({v: w[k] for k, v in EXTRA.get(stage, {}).items()})
    return out


def _stage_misfit(stage, sw):
    mod, opts, *_ = PLACED[stage]
    if mod is _mux:
        return mod.misfit(sw, output=opts.get("output", True))
    return mod.misfit(sw)


WIDTH_MAX = {}
for _stage, (_m, _o, _p, *_r) in PLACED.items():
    _inv = {v: k for k, v in EXTRA.get(_stage, {}).items()}
    _max = _m.WIDTH_MAX if not (_m is _mux and not _o.get("output", True)) else _m.WIDTH_MAX_BARE
    for _dev, _v in _max.items():
        _k = _inv.get(_dev, _p + _dev[1:])
        if _k in WIDTHS:
            WIDTH_MAX[_k] = _v


def _x_lane_min():
    """The narrowest MP1/MP2 strip of the X3 X4 stage that holds its X lane's mcon at the
    lowered height (li.5 of the strip's lower licon, ct.4 round the mcon)."""
    from ..tech.rules import d
    from .parts import LI_ENC, PD1
    lane = PLACED["X3 X4 stage"][1]["x_lane"]
    return round(PD1 + d("diff_encl_licon") - (lane - d("mcon_size") / 2 + LI_ENC), 3)


def misfit(w):
    """Why the drawing cannot hold the slice's widths W, or None: each stage's own limits,
    the X3 X4 stage's lowered X lane, and each stage within its sites."""
    low = _x_lane_min()
    if max(w["XBP1"], w["XBP2"]) < low - 1e-9:
        return (f"XBP1 or XBP2 must be {low:g} um or more: the X3 X4 stage's X lane lands "
                f"lower on their shared strip")
    for stage in PLACED:
        why = _stage_misfit(stage, _stage_widths(stage, w))
        if why:
            inv = {"X" + k[len(PLACED[stage][2]):]: k for k in w if k.startswith(PLACED[stage][2])}
            inv.update({v: k for k, v in EXTRA.get(stage, {}).items()})
            dev = why.split()[0]
            return f"{inv.get(dev, dev)} ({stage}): {why}"
    return None


def _geometry(w=None):
    """The widths (checked) and the cell width; a stage drawn wider than its sites (the
    next stage's first site, or the cell's edge) is refused."""
    from .parts import checked
    w = checked(NAME, w, WIDTHS, misfit)
    for stage, (_, _, _, row, site, _) in PLACED.items():
        ends = [s for (_, _, _, r, s, _) in PLACED.values() if r == row and s > site]
        room = round((min(ends) if ends else TAP_SITE) - site, 3)
        sites = round(_Place(stage, _stage_widths(stage, w)).w / _SITE, 3)
        if sites != room:
            raise ValueError(f"{NAME}: {stage} drawn {sites:g} sites wide, placed in {room:g}")
    return w, round(SITES * _SITE, 3)


def width():
    return _geometry()[1]


def area():
    return round(width() * ROW_HEIGHT * ROWS, 4)


class _Place:
    """Where a placed stage's own coordinates land in the slice."""

    def __init__(self, stage, sw):
        mod, opts, _, row, site, mirror = PLACED[stage]
        if mod is _mux:
            self.x, self.w, _, self.y = mod._geometry(sw, opts.get("output", True))
        else:
            self.x, self.w, _ = mod._geometry(sw)
        self.x0, self.row, self.mirror = round(site * _SITE, 3), row, mirror

    def __call__(self, x, y):
        """(x, y) of the stage's drawing -> the slice's (um)."""
        x = self.x0 + (self.w - x if self.mirror else x)
        y = ROW_HEIGHT * 2 - y if self.row else y
        return round(x, 3), round(y, 3)

    def at(self, key, y):
        return self(self.x[key], y)

    def trans(self):
        import klayout.db as db
        dbu = 0.001
        dx = round((self.x0 + (self.w if self.mirror else 0)) / dbu)
        dy = round(ROW_HEIGHT * 2 / dbu) if self.row else 0
        rot = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
               (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(self.mirror, bool(self.row))]
        return db.Trans(rot, db.Vector(dx, dy))


# Layers of a placed stage's own drawing that the slice does not keep: its boundary and
# pins (the slice has its own)
_DROP = (L.PR_BOUNDARY, L.AREAID_SC, L.LI1_PIN, L.MET1_PIN, L.NWELL_PIN, L.PWELL_PIN)


def _copy(dst, src, trans):
    """Every shape of drawing SRC but its boundary, pins and labels into DST, transformed."""
    import gdsfactory as gf
    kcl = gf.kcl
    drop = {kcl.layer(*l) for l in _DROP}
    for li in kcl.layer_indexes():
        if li in drop:
            continue
        for s in src.c.kdb_cell.shapes(li).each():
            if s.is_text():
                continue
            dst.c.kdb_cell.shapes(li).insert(s.polygon.transformed(trans))


def build(w=None):
    from .draw import Drawing
    w, W = _geometry(w)
    places = {}
    dr = Drawing(NAME)
    for stage, (mod, opts, *_r) in PLACED.items():
        sw = _stage_widths(stage, w)
        places[stage] = p = _Place(stage, sw)
        sub = mod.build(sw, **opts)
        _copy(dr, sub, p.trans())
        import gdsfactory as gf
        gf.kcl.delete_cell(sub.c.cell_index())
    H2 = ROW_HEIGHT * ROWS
    dr.rect(L.PR_BOUNDARY, 0, 0, W, H2)
    dr.rect(L.AREAID_SC, 0, 0, W, H2)
    _taps(dr, round(TAP_SITE * _SITE, 3))
    _wire(dr, places, W)
    return dr


def _taps(dr, x0):
    """The tap column from X0, each row as the kit's row template has it at a cell edge:
    nsdm on the VGND band and psdm on the VPWR band (0.19 um either side of the rail, so
    the implants meet a kit neighbour's edge to edge), a p+ tap in psdm above the VGND band
    and an n+ tap in nsdm below the VPWR band, 0.38 um (nsd.2) above the kit's nsdm step,
    each tied to its rail by li1. The upper row is the same flipped."""
    from ..tech.rules import d
    from .row import LI_RAIL_HALF, NSDM_EDGE_TOP, R, RAIL_HALF, WELL_OVERHANG
    W, H2 = round(TAP_SITES * _SITE, 3), ROW_HEIGHT * ROWS
    c = x0 + W / 2
    for y in (0.0, ROW_HEIGHT, H2):
        dr.rect(L.MET1, x0, y - RAIL_HALF, x0 + W, y + RAIL_HALF)
        dr.rect(L.LI1, x0, y - LI_RAIL_HALF, x0 + W, y + LI_RAIL_HALF)
        for i in range(TAP_SITES):
            dr.cut(L.MCON, x0 + _SITE / 2 + i * _SITE, y)
    dr.rect(L.NWELL, x0, R.nwell0, x0 + W + WELL_OVERHANG, H2 - R.nwell0)
    lic, e, o = d("licon_size"), d("impl_encl_tap"), d("impl_to_opposite")
    hx = lic / 2 + d("diff_encl_licon")
    band = WELL_OVERHANG                                  # the implant bands either side of a rail
    p0 = band + o                                         # p+ tap: psd.7 above the nsdm band
    p1 = p0 + 2 * (lic / 2 + d("tap_encl_licon_2side"))
    n0 = max(NSDM_EDGE_TOP + d("impl_space") + e, R.nwell0 + d("nwell_encl_ntap"))
    n1 = ROW_HEIGHT - band - o                            # n+ tap: psd.7 below the psdm band
    for row in (0, 1):
        def Y(y):
            return round(H2 - y, 3) if row else y
        def box(layer, xa, ya, xb, yb):
            dr.rect(layer, xa, min(Y(ya), Y(yb)), xb, max(Y(ya), Y(yb)))
        box(L.NSDM, x0, -band, x0 + W, band)
        box(L.PSDM, x0, band, x0 + W, p1 + e)
        box(L.TAP, c - hx, p0, c + hx, p1)
        dr.cut(L.LICON1, c, Y((p0 + p1) / 2))
        box(L.LI1, c - lic / 2, 0.0, c + lic / 2, (p0 + p1) / 2 + lic / 2 + d("li_encl_licon"))
        box(L.NSDM, x0, n0 - e, x0 + W, ROW_HEIGHT - band)
        box(L.PSDM, x0, ROW_HEIGHT - band, x0 + W, ROW_HEIGHT)
        box(L.TAP, c - hx, n0, c + hx, n1)
        yl = round(round((n0 + n1) / 2 / 0.005) * 0.005, 3)     # on the grid (x.1b)
        pitch = lic + d("licon_space")                            # two licons (licon.2)
        for yy in (yl - pitch / 2, yl + pitch / 2):
            dr.cut(L.LICON1, c, Y(round(yy, 3)))
        box(L.LI1, c - lic / 2, yl - pitch / 2 - lic / 2 - d("li_encl_licon"), c + lic / 2, ROW_HEIGHT)


def _power(dr, W):
    """Power pins as the kit's double-height cells carry them: VGND on both outer rails (two
    ports of one pin), VPWR on the middle rail. No VPB or VNB: the slice's own taps tie
    the nwell to VPWR and the substrate to VGND."""
    from ..tech.rules import d
    s = d("licon_size")
    H2 = ROW_HEIGHT * ROWS
    for name, y in (("VGND", 0.0), ("VPWR", ROW_HEIGHT), ("VGND", H2)):
        dr.box(L.MET1_PIN, _SITE / 2, y, s, s)
        dr.label(name, L.MET1_LABEL, _SITE / 2, y)


def _pins(dr, P):
    """The slice's signal pins (li1), each on the stage terminal it names."""
    from .parts import BAND_Y, LOW
    low_y = sum(LOW) / 2
    pins = {
        "X1": ("X1 X2 stage", "S6", low_y), "X2": ("X1 X2 stage", "S4", BAND_Y),
        "X3": ("X3 X4 stage", "S6", low_y), "X4": ("X3 X4 stage", "S4", BAND_Y),
        "CIN": ("SUM mux", "R0", round(sum(P["SUM mux"].y["s_pad"]) / 2, 3)),
        "SUM": ("SUM mux", "MN", BAND_Y), "CARRY": ("CARRY mux", "MN", BAND_Y),
        "COUT": ("COUT mux", "X", BAND_Y),
    }
    for name, (stage, key, y) in pins.items():
        dr.pin(name, L.LI1, *P[stage].at(key, y))
    # Pin access: the router reaches a li1 pin through an mcon whose met1 pad (0.29 x 0.23,
    # either way: the platform's L1M1_PR vias) must keep m1.2 (0.14) from the cell's own
    # met1. On the CARRY and X2 strips every spot is within 0.110 and 0.127 um of a lane
    # or a landing (DRT-0073, no access point), so each gets a li1 stub into room clear of
    # met1, where a pad keeps 0.145 um or more: CARRY's to the right at the upper row's
    # 0.94 height (between the lanes at 0.52 and 1.69), ending 0.27 um (li.3) before the
    # next strip; X2's to the left at 2.22 (between the lane at 1.87 and the VPWR rail),
    # ending 0.19 um (li.3) after the strip beside it.
    from .parts import LI_W
    H2 = ROW_HEIGHT * ROWS
    xc = P["CARRY mux"].at("MN", 0)[0]
    dr.rect(L.LI1, xc, round(H2 - 0.94 - LI_W / 2, 3), xc + 0.825, round(H2 - 0.94 + LI_W / 2, 3))
    x2 = P["X1 X2 stage"].at("S4", 0)[0]
    dr.rect(L.LI1, x2 - 0.335, 2.22 - LI_W / 2, x2, 2.22 + LI_W / 2)


# Inside wiring. Each net names its stage terminals; heights are the row's own (the upper
# row's are mirrored about the middle rail by Y()). Met1 keeps m1.2 from everything else; a
# cross-row net rises from a met1 landing through a via to a met2 column and lands the same
# way in the other row (met2 runs only across, never along, the cell).
def _m1(dr, x0, y0, x1, y1):
    dr.rect(L.MET1, x0, y0, x1, y1)


def _pad(dr, layer, cx, cy, hx, hy):
    dr.rect(layer, cx - hx, cy - hy, cx + hx, cy + hy)


def _dims():
    from ..tech.rules import d
    mc, v = d("mcon_size") / 2, d("via_size") / 2
    # met1 round an mcon and a via on one spot, the long side along TALL (m1.4/m1.5, via.4a/5a)
    long1 = max(mc + d("m1_encl_mcon_2side"), v + d("m1_encl_via_2side"))
    short1 = max(mc + d("m1_encl_mcon"), v + d("m1_encl_via"))
    long2, short2 = v + d("m2_encl_via_2side"), v + d("m2_encl_via")
    return long1, short1, long2, short2


def _via(dr, cx, cy, tall, mcon):
    """A via (and under it an mcon if MCON) at CX, CY: met1 round both, met2 round the via,
    both pads long across the row if TALL, else along it. Single: used where the shape
    holds one only (reports/af_cmp42_1_contacts.md)."""
    long1, short1, long2, short2 = _dims()
    hx, hy = (short1, long1) if tall else (long1, short1)
    _pad(dr, L.MET1, cx, cy, hx, hy)
    _pad(dr, L.MET2, cx, cy, short2, long2)
    dr.cut(L.VIA, cx, cy)
    if mcon:
        dr.cut(L.MCON, cx, cy)


def _vias(dr, x0, x1, cy):
    """Two vias side by side along a met1 lane, at X0 and X1 one via pitch apart (via.2):
    met1 and met2 round both."""
    from ..tech.rules import d
    long1, short1, long2, short2 = _dims()
    assert abs(abs(x1 - x0) - (d("via_size") + d("via_space"))) < 1e-9
    a, b = sorted((x0, x1))
    dr.rect(L.MET1, a - long1, cy - short1, b + long1, cy + short1)
    dr.rect(L.MET2, a - long2, cy - short2, b + long2, cy + short2)
    for x in (x0, x1):
        dr.cut(L.VIA, x, cy)


def _stack2(dr, cx, y0, y1, mcon=True):
    """Two vias one above the other at CX (Y0, Y1 one via pitch apart) and, if MCON, two
    mcons one mcon pitch apart centred on them: met1 round all (m1.5 across, since the vias'
    and the mcons' pitches differ), met2 round the vias."""
    from ..tech.rules import d
    long1, short1, long2, short2 = _dims()
    a, b = sorted((y0, y1))
    assert abs(b - a - (d("via_size") + d("via_space"))) < 1e-9
    cut = []
    if mcon:
        mid, half = (a + b) / 2, (d("mcon_size") + d("mcon_space")) / 2
        cut = [round(mid - half, 3), round(mid + half, 3)]
    lo = min([a - short1] + [c - d("mcon_size") / 2 - d("m1_encl_mcon") for c in cut])
    hi = max([b + short1] + [c + d("mcon_size") / 2 + d("m1_encl_mcon") for c in cut])
    dr.rect(L.MET1, cx - long1, lo, cx + long1, hi)
    dr.rect(L.MET2, cx - short2, a - long2, cx + short2, b + long2)
    for y in (a, b):
        dr.cut(L.VIA, cx, y)
    for y in cut:
        dr.cut(L.MCON, cx, y)


def _column(dr, x, y0, y1):
    """A met2 column (m2.1 wide) from Y0 to Y1 at X."""
    from ..tech.rules import d
    w = d("m2_width") / 2
    dr.rect(L.MET2, x - w, min(y0, y1), x + w, max(y0, y1))


def _vland(dr, cx, cy):
    """A met1 landing round one mcon, its long enclosure across the row (m1.5 up and down)."""
    from .parts import LAND_X, LAND_Y
    _pad(dr, L.MET1, cx, cy, LAND_Y, LAND_X)
    dr.cut(L.MCON, cx, cy)


def _wire(dr, P, W):
    from ..tech.rules import d
    from .parts import H, LAND_X, land, land_stack, lane
    VP = round(d("via_size") + d("via_space"), 3)     # via pitch (via.1a, via.2)
    _power(dr, W)
    S, A, O = P["SUM mux"], P["X1 X2 stage"], P["COUT mux"]
    C, X, B = P["CARRY mux"], P["XOR4 mux"], P["X3 X4 stage"]
    H2 = ROW_HEIGHT * ROWS

    def Y(y):                       # an upper-row height (the row's own) in the slice
        return round(H2 - y, 3)

    def sx(p, k):                   # a stage terminal's x in the slice
        return p.at(k, 0)[0]

    s_pad = round(sum(S.y["s_pad"]) / 2, 3)          # the S pad's centre (1.605)
    stub = 0.85                                     # CIN and COUT meet at this height
    low, mid, hi, top = 0.53, 1.19, 1.87, 2.19     # lane heights used below (um)

    # CIN: the left edge to the SUM mux's S pad (its select inverter's input): the stub
    # leaves the edge at the 0.85 track, the one height where no kit cell carries met1
    # within m1.2 of its edge (the sign-off places every kit cell beside the slice), and
    # rises to the pad's height before the mux's M0 landing
    jog = round(sx(S, "A0") - LAND_X, 3)
    lane(dr, stub, 0.0, jog)
    _m1(dr, jog - H, stub - H, jog + H, s_pad + H)
    lane(dr, s_pad, jog, sx(S, "R0"))
    land(dr, sx(S, "R0"), s_pad)
    # COUT: the COUT mux's output strip (two mcons up it) to the right edge, over the tap
    # column, where the next slice's CIN starts
    land_stack(dr, sx(O, "X"), stub, down=False)
    lane(dr, stub, sx(O, "X"), W)

    # X1: the X1 X2 stage's A lane on to the COUT mux's A0 strip
    lane(dr, mid, sx(A, "S6"), sx(O, "A0"))
    _vland(dr, sx(O, "A0"), mid)
    # X12: the stage's X lane on to the COUT mux's S pad (down to it), and up a met2 column
    # to the XOR4 mux's S pad
    lane(dr, hi, sx(A, "S5"), sx(O, "R0"))
    _m1(dr, sx(O, "R0") - LAND_X, s_pad, sx(O, "R0") + LAND_X, hi + H)
    land(dr, sx(O, "R0"), s_pad)
    x12 = sx(X, "R0")
    _vias(dr, x12, x12 + VP, hi)
    _column(dr, x12, hi, Y(1.61))
    _via(dr, x12, Y(1.61), tall=True, mcon=True)
    # X12N: the stage's XN lane on to the COUT mux's SN stripe (grown down to it), and up a
    # met2 column to the XOR4 mux's SN stripe (grown up to it)
    lane(dr, low, sx(A, "S5"), sx(O, "SN"))
    land(dr, sx(O, "SN"), low)
    dr.rect(L.LI1, sx(O, "SN") - H, low - H, sx(O, "SN") + H, O.y["snl"][0])
    x12n = sx(X, "SN")
    _vias(dr, x12n - VP, x12n, 0.545)
    _column(dr, x12n, 0.545, Y(1.61))
    _via(dr, x12n, Y(1.61), tall=True, mcon=True)
    dr.rect(L.LI1, x12n - H, Y(1.61 + H), x12n + H, Y(X.y["snr"][1]))
    # X3: the X3 X4 stage's A lane down a met2 column to the COUT mux's A1 strip
    x3 = sx(O, "A1")
    _vias(dr, x3 - VP, x3, Y(mid))
    _column(dr, x3, Y(mid), hi)
    _stack2(dr, x3, 1.80, 1.80 + VP)

    # X34, X34N: the X3 X4 stage's X and XN lanes on to the XOR4 mux's A0 and A1 strips
    xl = 1.80                                       # the stage's X lane (PLACED)
    lane(dr, Y(xl), sx(B, "LP"), sx(X, "A0"))
    land(dr, sx(X, "A0"), Y(xl))
    lane(dr, Y(low), sx(B, "LP"), sx(X, "A1"))
    land(dr, sx(X, "A1"), Y(low))
    # NX4: the X3 X4 stage's BN strip over the XOR4 mux to the CARRY mux's A1 strip
    land(dr, sx(B, "S2"), Y(top))
    lane(dr, Y(top), sx(B, "S2"), sx(C, "A1"))
    land(dr, sx(C, "A1"), Y(top))
    # XOR4: the XOR4 mux's output strip to the CARRY mux's SN stripe (grown down to it), and
    # down a met2 column to the SUM mux's A1 strip
    land(dr, sx(X, "X"), Y(low))
    lane(dr, Y(low), sx(X, "X"), sx(C, "SN"))
    land(dr, sx(C, "SN"), Y(low))
    dr.rect(L.LI1, sx(C, "SN") - H, Y(C.y["snl"][0]), sx(C, "SN") + H, Y(low - H))
    xo = sx(S, "A1")
    _vias(dr, xo, xo + VP, Y(0.545))
    _column(dr, xo, Y(0.545), 1.80)
    _stack2(dr, xo, 1.80, 1.80 + VP)
    # XNOR4: the XOR4 mux's MN strip to the CARRY mux's S pad, on to a met2 column down to
    # the SUM mux's A0 strip
    land(dr, sx(X, "MN"), Y(s_pad))
    lane(dr, Y(s_pad), sx(X, "MN"), sx(C, "A0"))
    land(dr, sx(C, "R0"), Y(s_pad))
    xn = sx(S, "A0")
    _stack2(dr, xn, Y(s_pad), Y(s_pad + VP), mcon=False)
    _column(dr, xn, Y(s_pad), 2.175)
    _via(dr, xn, 2.175, tall=False, mcon=True)
    # CINN: the SUM mux's SN strip (its select inverter's output) up a met2 column to the
    # CARRY mux's A0 strip
    xc = 1.2
    land(dr, sx(S, "SN"), low)
    lane(dr, low, sx(S, "SN"), xc)
    _vias(dr, xc - VP, xc, 0.545)
    _column(dr, xc, 0.545, Y(0.545))
    _vias(dr, xc - VP, xc, Y(0.545))
    lane(dr, Y(low), xc, sx(C, "A0"))
    land(dr, sx(C, "A0"), Y(low))
    _pins(dr, P)
