"""af_xnx2_1: the full-swing dual-output XOR-XNOR cell (Amini Valashani & Mirzakuchaki 2016,
Fig. 3), ten transistors: input inverter B->BN, 5T XOR (MP1 MP2 MN0), 5T XNOR (MN1 MN2 MP0)
and the feedback pair MPF (gate X) / MNF (gate XN).

Placement. The p row holds the cycle VDD-BN-XN (MPI, MP0, MPF) on the left and the path
B-X-A (MP1, MP2) on the right; the n row holds the path B-XN-A (MN1, MN2) on the left and
the cycle VSS-BN-X (MNI, MN0, MNF) on the right. Gates that both rows share (A, B) line up;
MPF (p only) and MNF (n only) sit where the other row has its diffusion break, and their
poly contacts sit in that break next to their own output (X below MPF, XN above MNF). So
all X nodes are on the right and all XN nodes on the left: the outputs never cross.

Columns, left to right (gate g, p s/d P, n s/d N):
    P0 XN | g1 A | P1 BN  | g2 B | P2 VDD | g3 X(p) | P3 XN  [g4 pad] | P4 A | g5 B | P5 X  | g6 A | P6 B
    N0 B  | g1 A | N1 XN  | g2 B | N2 A   [g3 pad]  N3 X | g4 XN(n) | N4 VSS | g5 B | N5 BN | g6 A | N6 X

Wiring, by layer (met1 lanes are fixed heights from row.R.lanes):
  li1   L: XN strips P0 and N1 joined through the poly band; Z: A strips N2 and P4 joined
        through the band; R: X strips P5 and N6 joined through the band. g2's and g5's
        contacts rise (and for g2 also fall) over their own gates as li1 columns.
        The g1 and g6 contacts are moved out to the cell ends so L and R are free.
  met1  LN1: B (N0 - g2), X (N3 - N6). LN2: A (g1 contact - N2). LM: BN (P1 - N5), the only
        net that crosses the band in met1. LP1: BN landing on P1, XN (- P3), A (P4 - g6
        contact). LP2: XN (P0 - down to LP1 between P1 and g2), B (g2 - g5 - P6).
Every source/drain strip carries two licons. Poly contacts are single: the band between
the device rows holds one licon height (the QA report lists them).
"""
from ..tech import layers as L
from ..tech import xsections as XS
from ..tech.rules import GRID, d
from .draw import Drawing
from .row import HEIGHT, KIT_LI_TO_EDGE, R, SITE, frame

NAME = "af_xnx2_1"
PINS = {"A": "input", "B": "input", "X": "output", "XN": "output"}


def _up(v):
    """Round up to the manufacturing grid."""
    return -(-round(v / GRID, 6) // 1) * GRID


def _geometry():
    h = d("licon_size") / 2
    gl = d("gate_length")
    li_sp, li_w = d("li_space"), d("li_width")
    sd_gate = gl / 2 + d("licon_to_gate") + h             # s/d strip centre to gate centre
    gate_li = h + li_sp + li_w / 2                         # ... when the gate carries a li1 column
    diff_end = h + d("diff_encl_licon_2side")              # licon centre to diffusion end
    pad_li = h + d("li_encl_licon")                        # half length of a poly-contact li1 pad
    pad_poly = h + d("poly_encl_licon")                    # half width of the poly pad
    mc_half = d("mcon_size") / 2
    land_long = mc_half + d("m1_encl_mcon_2side")          # landing half length along its lane
    land_short = mc_half + d("m1_encl_mcon")
    m1w, m1s = d("m1_width"), d("m1_space")
    to_diff = d("polylicon_to_diff")                       # licon.14
    p2f = d("poly_field_to_diff")                          # poly.4

    x = {"g1": 0.0}
    x["P0"] = x["N0"] = -sd_gate
    x["P1"] = x["N1"] = sd_gate
    x["g1pad"] = x["P0"] - (li_w / 2 + li_sp + pad_li)    # L passes where g1's contact would be
    # XN drops from LP2 to LP1 between BN's LP1 landing on P1 and B's LP2 landing on g2
    x["xd"] = x["P1"] + land_long + m1s + m1w / 2
    x["g2"] = x["xd"] + m1w / 2 + m1s + land_long
    # N2's LN2 landing (A) sits diagonally above g2's LN1 landing (B): keep m1.2 between
    dy = (R.lanes["LN2"][0][0]) - (R.lanes["LN1"][0][1])
    dx = max(0.0, (m1s ** 2 - dy ** 2) ** 0.5) if dy < m1s else 0.0
    x["N2"] = x["P2"] = x["g2"] + max(gate_li, 2 * land_long + _up(dx))
    # g3 (MPF, p only) runs down into the n break to its contact
    x["g3"] = max(x["P2"] + sd_gate, x["N2"] + diff_end + p2f + gl / 2)
    x["g3pad"] = max(x["N2"] + diff_end + to_diff + h, x["g3"])
    x["N3"] = x["g3pad"] + h + to_diff + diff_end
    x["g4"] = x["N3"] + sd_gate
    x["P3"] = x["g3"] + sd_gate
    # g4 (MNF, n only) runs up into the p break; psdm is notched around its contact
    # (licon.9) and must still enclose both p islands (psd.5a)
    notch = h + d("polylicon_to_psdm")
    enc = d("impl_encl_diff")
    x["g4pad"] = max(x["P3"] + diff_end + to_diff + h, x["P3"] + diff_end + enc + notch,
                     x["g4"])
    assert x["g4pad"] - x["g4"] <= gl / 2 + pad_poly, "g4 contact must touch its gate"
    x["P4"] = max(x["g4pad"] + notch + enc + diff_end, x["g4"] + gl / 2 + p2f + diff_end,
                  x["g4pad"] + h + to_diff + diff_end)
    x["g5"] = x["P4"] + gate_li
    x["N4"] = (x["g4"] + x["g5"]) / 2
    x["P5"] = x["N5"] = x["g5"] + gate_li
    x["g6"] = x["P5"] + sd_gate
    x["P6"] = x["N6"] = x["g6"] + sd_gate
    x["g6pad"] = x["N6"] + li_w / 2 + li_sp + pad_li
    assert x["g4"] - x["N4"] <= -sd_gate + 1e-9 and x["g5"] - x["N4"] >= sd_gate - 1e-9

    # cell edges: keep diffusion, li1 and met1 half a spacing from the boundary, as the kit
    # cells do (their li1 comes to KIT_LI_TO_EDGE of the edge, diffusion to 0.175 um)
    left = min(x["P0"] - diff_end - d("diff_space") / 2,
               x["g1pad"] - pad_li - (li_sp - KIT_LI_TO_EDGE),
               x["g1pad"] - land_short - m1s / 2)
    right = max(x["P6"] + diff_end + d("diff_space") / 2,
                x["g6pad"] + pad_li + (li_sp - KIT_LI_TO_EDGE),
                x["g6pad"] + land_short + m1s / 2)
    sites = -(-(right - left) // SITE)
    width = round(sites * SITE, 3)
    shift = round(((width - (right - left)) / 2 - left) / GRID) * GRID
    return {k: round(v + shift, 3) for k, v in x.items()}, width


def build():
    x, W = _geometry()
    dr = Drawing(NAME)
    g = dr.rect
    h = d("licon_size") / 2
    gl = d("gate_length")
    diff_end = h + d("diff_encl_licon_2side")
    endcap = d("poly_endcap")
    pad_li = h + d("li_encl_licon")
    enc_li = d("li_encl_licon")
    px = h + d("poly_encl_licon")               # half width of a poly pad
    py = d("poly_encl_licon_2side")             # poly past the licon along the gate
    lanes = R.lanes
    notch_half = h + d("polylicon_to_psdm")
    # g3's and g4's contacts sit in the diffusion breaks, a device row tall: two licons
    # stacked as on the source/drain strips
    g3pad_ys = R.n_licon
    g4pad_ys = R.p_licon
    g3pad_y = (g3pad_ys[0][0], g3pad_ys[1][1])
    g4pad_y = (g4pad_ys[0][0], g4pad_ys[1][1])
    n_islands = [(x["N0"] - diff_end, x["N2"] + diff_end), (x["N3"] - diff_end, x["N6"] + diff_end)]
    frame(dr, W, n_islands=n_islands, psdm_notches=[(x["g4pad"] - notch_half, x["g4pad"] + notch_half,
                                g4pad_y[1] + d("polylicon_to_psdm"))])

    # --- diffusion: two islands per row
    for a, b, (y0, y1) in (("P0", "P3", R.p_diff), ("P4", "P6", R.p_diff),
                           ("N0", "N2", R.n_diff), ("N3", "N6", R.n_diff)):
        g(L.DIFF, x[a] - diff_end, y0, x[b] + diff_end, y1)

    # --- gates
    n_lo, p_hi = R.n_diff[0] - endcap, R.p_diff[1] + endcap
    for k in ("g1", "g2", "g5", "g6"):
        g(L.POLY, x[k] - gl / 2, n_lo, x[k] + gl / 2, p_hi)
    # g3: MPF, p only; down through the band into the n break to its contact
    g(L.POLY, x["g3"] - gl / 2, g3pad_y[0] - py, x["g3"] + gl / 2, p_hi)
    # g4: MNF, n only; up through the band into the p break to its contact
    g(L.POLY, x["g4"] - gl / 2, n_lo, x["g4"] + gl / 2, g4pad_y[1] + py)

    # --- poly contacts: single in the band (it holds one licon height), doubled in the breaks
    band = R.pad_licon
    pads = {"g1": (x["g1pad"], band), "g2": (x["g2"], band), "g5": (x["g5"], band),
            "g6": (x["g6pad"], band), "g3": (x["g3pad"], g3pad_y), "g4": (x["g4pad"], g4pad_y)}
    cuts = {k: [band] for k in ("g1", "g2", "g5", "g6")}
    cuts["g3"], cuts["g4"] = g3pad_ys, g4pad_ys
    for k, (cx, (y0, y1)) in pads.items():
        g(L.POLY, cx - px, y0 - py, cx + px, y1 + py)
        for c0, c1 in cuts[k]:
            dr.cut(L.LICON1, cx, (c0 + c1) / 2)
    # g1 and g6 contacts sit at the cell ends: poly straps across the band to them
    g(L.POLY, x["g1pad"], band[0] - py, x["g1"], band[1] + py)
    g(L.POLY, x["g6"], band[0] - py, x["g6pad"], band[1] + py)
    # npc over the off-band contacts (the band's npc is in the frame); g4's merges with it
    npc = d("npc_encl_polylicon")
    cx, (y0, y1) = pads["g3"]
    g(L.NPC, cx - h - npc, y0 - npc, cx + h + npc, R.npc[0] + GRID)
    cx, (y0, y1) = pads["g4"]
    g(L.NPC, cx - h - npc, R.npc[1] - GRID, cx + h + npc, y1 + npc)

    # --- source/drain strips, two licons each
    for k in ("P0", "P1", "P2", "P3", "P4", "P5", "P6"):
        g(L.LI1, x[k] - h, R.p_li0, x[k] + h, R.p_li1)
        for y0, y1 in R.p_licon:
            dr.cut(L.LICON1, x[k], (y0 + y1) / 2)
    for k in ("N0", "N1", "N2", "N3", "N4", "N5", "N6"):
        g(L.LI1, x[k] - h, R.n_li0, x[k] + h, R.n_li1)
        for y0, y1 in R.n_licon:
            dr.cut(L.LICON1, x[k], (y0 + y1) / 2)
    g(L.LI1, x["P2"] - h, R.p_li1 - GRID, x["P2"] + h, HEIGHT)      # VDD to the li1 rail
    g(L.LI1, x["N4"] - h, 0.0, x["N4"] + h, R.n_li0 + GRID)         # VSS to the li1 rail

    # --- li1 routing: li1 wires (tech/xsections.py) along the band, which is one licon
    # tall, so a minimum-width wire fills it; each dips one grid step into the strips it joins
    b0, b1 = band
    bm = (b0 + b1) / 2
    assert abs((b1 - b0) - XS.LI1.width) < 1e-9
    p_in, n_in = R.p_li0 + GRID, R.n_li1 - GRID
    # L (XN): P0 down into the band, across, up into N1
    dr.wire(XS.LI1, [(x["P0"], p_in), (x["P0"], bm), (x["N1"], bm), (x["N1"], n_in)])
    # Z (A): N2 up into the band, across under g3/g4, down into P4
    dr.wire(XS.LI1, [(x["N2"], n_in), (x["N2"], bm), (x["P4"], bm), (x["P4"], p_in)])
    # R (X): P5 down into the band, across, up into N6
    dr.wire(XS.LI1, [(x["P5"], p_in), (x["P5"], bm), (x["N6"], bm), (x["N6"], n_in)])
    # g1 and g6 contact pads (li.5 enclosure along the band)
    for k in ("g1pad", "g6pad"):
        g(L.LI1, x[k] - pad_li, b0, x[k] + pad_li, b1)
    # g2's column: from its LN1 landing to its LP2 landing, over its own gate
    m = d("mcon_size")
    ln1, lp2 = lanes["LN1"][0], lanes["LP2"][0]
    g(L.LI1, x["g2"] - h, ln1[0] + d("m1_encl_mcon"), x["g2"] + h, lp2[1] - d("m1_encl_mcon"))
    # g5's column: from below its contact up to its LP2 landing
    g(L.LI1, x["g5"] - h, b0 - enc_li, x["g5"] + h, lp2[1] - d("m1_encl_mcon"))
    # g3's contact joins N3 (X); g4's contact joins P3 (XN)
    cx, (y0, y1) = pads["g3"]
    g(L.LI1, cx - h, y0 - enc_li, x["N3"] + h, y1 + enc_li)
    cx, (y0, y1) = pads["g4"]
    g(L.LI1, x["P3"] - h, y0 - enc_li, cx + h, y1 + enc_li)

    # --- met1
    e1 = d("m1_encl_mcon")

    def land(cx, lane, along=True):
        """An mcon with its met1 landing on LANE at x=cx. m1.5 wants the longer enclosure
        on two opposite sides: along the lane (along=True), or across it where a vertical
        strap leaves the landing (along=False)."""
        (y0, y1), _ = lanes[lane]
        cy = (y0 + y1) / 2
        e2 = d("m1_encl_mcon_2side")
        if along:
            g(L.MET1, cx - m / 2 - e2, cy - m / 2 - e1, cx + m / 2 + e2, cy + m / 2 + e1)
        else:
            g(L.MET1, cx - m / 2 - e1, cy - m / 2 - e2, cx + m / 2 + e1, cy + m / 2 + e2)
        dr.cut(L.MCON, cx, cy)

    def land_pair(cx0, cx1, lane):
        """Two mcons side by side on LANE (doubled contact), centres cx0 < cx1."""
        (y0, y1), _ = lanes[lane]
        cy = (y0 + y1) / 2
        e2 = d("m1_encl_mcon_2side")
        assert cx1 - cx0 >= m + d("mcon_space") - 1e-9
        g(L.MET1, cx0 - m / 2 - e2, cy - m / 2 - e1, cx1 + m / 2 + e2, cy + m / 2 + e1)
        dr.cut(L.MCON, cx0, cy)
        dr.cut(L.MCON, cx1, cy)
        return cy

    def land_stack(cx, cy0, cy1):
        """Two mcons stacked on a vertical li1 strip (doubled contact)."""
        e2 = d("m1_encl_mcon_2side")
        assert cy1 - cy0 >= m + d("mcon_space") - 1e-9
        g(L.MET1, cx - m / 2 - e1, cy0 - m / 2 - e2, cx + m / 2 + e1, cy1 + m / 2 + e2)
        dr.cut(L.MCON, cx, cy0)
        dr.cut(L.MCON, cx, cy1)

    def lane(lane_name, xa, xb):
        # a thin lane is a minimum met1 wire
        _, (y0, y1) = lanes[lane_name]
        assert abs((y1 - y0) - XS.MET1.width) < 1e-9
        dr.wire(XS.MET1, [(xa, (y0 + y1) / 2), (xb, (y0 + y1) / 2)])

    def vertical(cx, y0, y1, wide=None):
        # a strap between lanes: a met1 wire, or as wide as the landings it joins so it
        # leaves no notch
        if wide is None:
            dr.wire(XS.MET1, [(cx, y0), (cx, y1)])
        else:
            g(L.MET1, cx - wide / 2, y0, cx + wide / 2, y1)

    mp = m + d("mcon_space")                     # mcon pitch in a doubled contact
    ln1_y = (lanes["LN1"][0][0] + lanes["LN1"][0][1]) / 2
    # B: LN1 from N0 to g2's column; LP2 from g2's column over g5's to P6. Doubled where a
    # li1 tab fits beside the strip: left of N0, left of g2's column, right of P6.
    land_pair(x["N0"] - mp, x["N0"], "LN1")
    g(L.LI1, x["N0"] - mp - h, ln1_y - h, x["N0"], ln1_y + h)
    land_pair(x["g2"] - mp, x["g2"], "LN1")
    g(L.LI1, x["g2"] - mp - h, ln1_y - h, x["g2"], ln1_y + h)
    lane("LN1", x["N0"], x["g2"])
    lp2_y = (lanes["LP2"][0][0] + lanes["LP2"][0][1]) / 2
    land(x["g2"], "LP2"); land(x["g5"], "LP2")
    land_pair(x["P6"], x["P6"] + mp, "LP2")
    g(L.LI1, x["P6"], lp2_y - h, x["P6"] + mp + h, lp2_y + h)
    lane("LP2", x["g2"], x["P6"])
    # X: LN1 from N3 (doubled on g3's contact block) to N6 (doubled up the strip into R)
    land_pair(x["g3pad"], x["g3pad"] + mp, "LN1")
    e2 = d("m1_encl_mcon_2side")
    y0 = lanes["LN1"][0][0] + e2 + m / 2
    land_stack(x["N6"], y0, y0 + mp)
    lane("LN1", x["g3pad"], x["N6"])
    # A: g1's contact down to LN2, along to N2 (Z); P4 (Z) along LP1 to g6's contact
    land(x["g1pad"], "LM"); land(x["N2"], "LN2")
    vertical(x["g1pad"], lanes["LN2"][1][0], lanes["LM"][0][1], wide=m + 2 * d("m1_encl_mcon_2side"))
    lane("LN2", x["g1pad"], x["N2"])
    land(x["g6pad"], "LM"); land(x["P4"], "LP1")
    vertical(x["g6pad"], lanes["LM"][0][0], lanes["LP1"][1][1], wide=m + 2 * d("m1_encl_mcon_2side"))
    lane("LP1", x["P4"], x["g6pad"])
    # BN: P1 down to LM, along the band, down to N5
    land(x["P1"], "LP1", along=False); land(x["N5"], "LN2", along=False)
    vertical(x["P1"], lanes["LM"][1][0], lanes["LP1"][0][1], wide=m + 2 * e1)
    vertical(x["N5"], lanes["LN2"][0][0], lanes["LM"][1][1], wide=m + 2 * e1)
    lane("LM", x["P1"], x["N5"])
    # XN: P0 along LP2, down between P1 and g2, along LP1 to P3 (with g4's contact)
    y1 = lanes["LP2"][0][1] - e2 - m / 2
    land_stack(x["P0"], y1 - mp, y1)
    lane("LP2", x["P0"], x["xd"])
    vertical(x["xd"], lanes["LP1"][1][0], lanes["LP2"][1][1])
    land_pair(x["P3"], x["P3"] + mp, "LP1")
    lane("LP1", x["xd"], x["P3"])

    # --- pins: li1 pin squares with labels, on shapes the router can reach
    dr.pin("A", L.LI1, x["N2"], (R.n_licon[0][0] + R.n_licon[0][1]) / 2)
    dr.pin("B", L.LI1, x["N0"], (R.n_licon[1][0] + R.n_licon[1][1]) / 2)
    dr.pin("X", L.LI1, x["N6"], (R.n_licon[1][0] + R.n_licon[1][1]) / 2)
    dr.pin("XN", L.LI1, x["P0"], (R.p_licon[0][0] + R.p_licon[0][1]) / 2)
    return dr


def width():
    return _geometry()[1]


def area():
    """Cell area in um^2 (width x row height), as the Liberty and LEF state it."""
    return round(width() * HEIGHT, 4)
