"""af_xnx2_1: the full-swing dual-output XOR-XNOR cell (Amini Valashani & Mirzakuchaki 2016,
Fig. 3), ten transistors: input inverter B->BN (PI, NI), 5T XOR (P1 P2 N0), 5T XNOR
(N1 N2 P0) and the feedback pair PF (gate X) / NF (gate XN). Drawn at the minimum-PDP
sizing of reports/af_xnx2_1_sizing.md.

Two diffusion chains, every shared gate column one poly from the n row to the p row:

    chain 1 (cycle, broken at the supply):  VDD |PF X| XN |P0 A| BN |PI B| VDD
                                            VSS |NF XN| X |N0 A| BN |NI B| VSS
    chain 2 (path):                          B |P1 A| X  |P2 B| A
                                             B |N1 A| XN |N2 B| A

Columns, left to right: [pads] S0 | G1 | S1 | G2 | S2 | G3 | S3 || S4 | G4 | S5 | G5 | S6.
G1 is split: PF's gate (X) above, NF's gate (XN) below.

X is an n strip in chain 1 (S1) and a p strip in chain 2 (S5); XN the other way round. The
two outputs must cross, and they do it in poly: PF's gate poly runs left under S0 to a pad
in the p row at the cell's left end, NF's gate poly to a pad in the n row below it. From
those two pads X and XN leave on met1 (one lane each, at a met1 track height) to land on
chain 2's S5, which is closed in between the input strips S4 (B) and S6 (A).

li1 does the rest: BN crosses between the rows at S2; XN joins S1's p strip to NF's gate
pad in the pad band; X joins S1's n strip along the lower lane (above the narrow n
strips) to the riser that carries it to PF's pad; the inverter's gate (B) is contacted in
the break, on S4's B strip; in chain 2, B runs along the lower lane from S4 to G5's pad.
A's three pieces (G2 between BN and S1, G4 and S6 in chain 2) are joined by one met1
lane. So three met1 lanes cross the cell (A, X, XN): see lanes() for where they sit.

Every device sits against the rail side of its row (n from the bottom, p from the top):
narrow devices leave the lower lane free. Source/drain strips carry two licons where the
diffusion is 0.63 um or more (licon.1, licon.2, licon.5a), one otherwise.
"""
from ..tech import layers as L
from ..tech import xsections as XS
from ..tech.rules import GRID, d
from .draw import Drawing
from .parts import (BAND, BAND_Y, DIFF_END, GL, H, LAND_X, LAND_Y, LI_ENC, LI_S, LOW, MC,
                    N_LO, ND0, P_HI, PAD_X, PD1, SD_GATE, STAND, TWO, checked, fit_sites, hpad,
                    land, land_stack, lane, n_licons, p_licons, pad, strip, width_misfit, vpad)
from .parts import r as _r, up as _up
from .row import HEIGHT, NSDM_EDGE_TOP, R, RAIL_HALF, frame

NAME = "af_xnx2_1"
# The kit cell of the same function and drive: the Liberty tables use its indices.
KIT_INDEX = "sky130_fd_sc_hd__xor2_1"
# The kit needs both xor2_1 and xnor2_1 for what this cell gives: benched as one pair.
KIT_COMPARE = (("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"),)
# The specification's targets against that pair on the report's bench (ratio at most); one
# not met is a row of UNMET.md (tests/test_targets.py holds the two together)
TARGETS = {"worst delay": 1.10, "PDP": 0.45}

# Device widths (um), the chosen point of reports/af_xnx2_1_sizing.md. The hand schematic
# (views/spice/af_xnx2_1.spice) states the same widths on its own; LVS compares the two.
WIDTHS = {"XPI": 0.825, "XNI": 0.42, "XP1": 0.825, "XP2": 0.775, "XN0": 0.42,
          "XN1": 0.47, "XN2": 0.47, "XP0": 0.63, "XPF": 0.42, "XNF": 0.42}

# What this drawing can hold in one finger (um), each drawn and DRC-clean at these values
# (tests/test_drawing.py): the row plan's device rows (n 0.63, p 0.825), narrower where a
# lane or a pad needs the room: PF's poly passes under S0's p diffusion (poly.4); NF's arm
# runs above its own diffusion (poly.4) and below its band pad, at least a gate length
# tall (poly.1a); the lower lane runs over the n strips of N0, NF, N1, N2 (single-licon
# strips, < 0.63); chain 2's n diffusion stays under the kit's nsdm step at the cell's
# right edge (nsd.5a); G2's pad stands between P0's strips (p li1 from 1.61 up).
WIDTH_MAX = {"XPI": 0.825, "XNI": 0.63, "XP1": 0.825, "XP2": 0.825, "XN0": 0.58,
             "XN1": 0.575, "XN2": 0.575, "XP0": 0.765, "XPF": 0.495, "XNF": 0.515}

# Sizing (afslice size, sizing.py): groups of the hand schematic's devices whose widths move
# together, and the widths (um) each group tries, one per device, from the kit's minimum
# (0.42) up. 1.05 for the XOR pass PMOS pair is two fingers: benched to show what fingers
# would buy, but not drawable in this plan (WIDTH_MAX), so never chosen.
SIZING = {
    "input inverter (P, N)": (("XPI", "XNI"), ((0.63, 0.42), (0.825, 0.42), (0.825, 0.63))),
    "XOR pass PMOS pair": (("XP1", "XP2"), (0.42, 0.63, 0.825, 1.05)),
    "XNOR pass NMOS pair": (("XN1", "XN2"), (0.42, 0.52)),
    "MN0, MP0": (("XN0", "XP0"), ((0.42, 0.42), (0.42, 0.63), (0.52, 0.63), (0.42, 0.765))),
    "feedback pair (P, N)": (("XPF", "XNF"), ((0.42, 0.42), (0.42, 0.52))),
}

# chain membership: gate column -> (p device, n device); strips either side
GATES = {"G1": ("XPF", "XNF"), "G2": ("XP0", "XN0"), "G3": ("XPI", "XNI"),
         "G4": ("XP1", "XN1"), "G5": ("XP2", "XN2")}
STRIPS = {"S0": ("G1",), "S1": ("G1", "G2"), "S2": ("G2", "G3"), "S3": ("G3",),
          "S4": ("G4",), "S5": ("G4", "G5"), "S6": ("G5",)}

def strip_width(k, row, w):
    """Diffusion height at strip K in ROW: the widest device beside it."""
    return max(w[GATES[g][0 if row == "p" else 1]] for g in STRIPS[k])


def n_li_top(k, w):
    return n_licons(strip_width(k, "n", w))[-1][1] + LI_ENC


def p_li_bottom(k, w):
    return p_licons(strip_width(k, "p", w))[0][0] - LI_ENC




def lanes():
    """y of the met1 lanes (A, X, XN). A and X are centred on met1 tracks of the kit's tech
    LEF (the router's wires), so each takes one track: A the track through the pad band
    (1.19), X the one through the p row (1.87). XN sits as low as m1.2 from the VGND rail
    lets its landings (0.53): its landings clip the 0.85 track, its wire the 0.51."""
    from ..qa.tracks import track_ys
    tracks = track_ys(HEIGHT)
    return tracks[3], tracks[5], _up(RAIL_HALF + d("m1_space") + LAND_Y)

def misfit(w):
    """Why this drawing cannot hold the widths W (um per device), or None if it can: each
    from the kit's minimum channel width up to its WIDTH_MAX, and S5's p strip (MP1's and
    MP2's drain) wide enough for two licons, since the X lane lands on it at its track
    (tests/test_drawing.py draws the extremes)."""
    why = width_misfit(w, WIDTH_MAX)
    if why:
        return why
    if max(w["XP1"], w["XP2"]) < TWO - 1e-9:
        return f"XP1 or XP2 must be {TWO:g} um or more: the X lane lands on their shared strip"
    return None


def _geometry(w=None):
    """x of every strip, gate and pad (um), and the cell width."""
    w = checked(NAME, w, WIDTHS, misfit)
    def sd(gk, sk):
        """Strip SK's centre to gate GK's: licon.11a, or, where the other device on the
        strip is wider in either row, room for that device's diffusion to stop poly.4 short
        of GK's poly beyond GK's own diffusion while still holding the strip's licons."""
        p, n = GATES[gk]
        other = [o for o in STRIPS[sk] if o != gk]
        if other and (w[GATES[other[0]][0]] > w[p] + 1e-9 or w[GATES[other[0]][1]] > w[n] + 1e-9):
            return max(SD_GATE, GL / 2 + d("poly_field_to_diff") + DIFF_END)
        return SD_GATE
    stand = STAND                       # a standing pad beside a strip's li1 crossing (li.3)
    x = {"S0": 0.0}
    x["G1"] = sd("G1", "S0")
    x["S1"] = x["G1"] + sd("G1", "S1")
    # G2's pad stands up between S1's XN stub and S2's BN crossing: li.3 either side
    x["G2"] = x["S1"] + max(stand, sd("G2", "S1"))
    x["S2"] = x["G2"] + max(stand, sd("G2", "S2"))
    x["G3"] = x["S2"] + sd("G3", "S2")
    x["S3"] = x["G3"] + sd("G3", "S3")
    x["S4"] = x["S3"] + 2 * DIFF_END + d("diff_space")
    # G4's and G5's pads lie along the band (li 0.34 wide): li.3 from S4's and S6's
    # crossings, and 0.24 (poly.2) / 0.19 (li.3) between the two pads
    pad_h = H + LI_ENC
    x["G4"] = x["S4"] + max(H + LI_S + pad_h, sd("G4", "S4"))
    x["G5"] = x["G4"] + max(2 * pad_h + LI_S, 2 * PAD_X + d("poly_space"),
                            sd("G4", "S5") + sd("G5", "S5"))
    x["S5"] = x["G4"] + sd("G4", "S5")
    x["S6"] = x["G5"] + max(pad_h + LI_S + H, sd("G5", "S6"))
    # the inverter's gate pad, in the break on S4's B crossing; poly.2 from G4's pad
    x["BP"] = x["G4"] - 2 * PAD_X - d("poly_space")
    # PF's and NF's pads at the left end: licon.14 from S0's diffusion, and the psdm notch
    # round PF's pad (licon.9) must leave psd.5a round S0's p diffusion
    x["LP"] = min(-DIFF_END - d("polylicon_to_diff") - H,
                  -DIFF_END - d("impl_encl_diff") - d("polylicon_to_psdm") - H)
    assert x["S5"] - x["G4"] >= SD_GATE - 1e-9
    # cell edges: poly half of poly.2, li1 li.3 less the kit's 0.085, met1 half of m1.2,
    # diffusion half of difftap.3 from the boundary
    # and the npc round the left-end pads npc.2 from the edge: a kit neighbour's edge npc
    # (frame()) may reach the cell edge beside them
    left = min(x["LP"] - PAD_X - d("poly_space") / 2,
               x["LP"] - LAND_X - d("m1_space") / 2,
               x["LP"] - H - d("npc_encl_polylicon") - d("npc_space"))
    right = max(x["S6"] + DIFF_END + d("diff_space") / 2,
                x["S6"] + LAND_X + d("m1_space") / 2)
    width, shift = fit_sites(left, right)
    return {k: _r(v + shift) for k, v in x.items()}, width, w


def build(w=None, x_lane=None, a_stack=True):
    """The cell at widths W (default WIDTHS). The compressor slice places it with two
    changes: X_LANE, the X lane lower than its track (1.80 um) so that a met1 landing at
    2.19 um fits over the BN strip above it, and A_STACK False, the A lane's landing on S6
    single, so that a lane at 0.53 um can pass under it."""
    x, W, w = _geometry(w)
    lane_a, lane_x, lane_xn = lanes()
    lane_x = lane_x if x_lane is None else x_lane
    dr = Drawing(NAME)
    g = dr.rect

    def ngate(k):
        return w[GATES[k][1]]

    def pgate(k):
        return w[GATES[k][0]]

    # --- diffusion: one rectangle per device, strip to strip, licon.5c beyond the strips'
    # licons; where two devices of different widths share a strip the wider one's rectangle
    # covers the strip, and sd() has kept it poly.4 from the narrower one's gate
    def span(gk):
        a, b = sorted((s for s, gs in STRIPS.items() if gk in gs), key=lambda s: x[s])
        return x[a] - DIFF_END, x[b] + DIFF_END
    n_islands = []
    for gk in GATES:
        x0, x1 = span(gk)
        g(L.DIFF, x0, ND0, x1, ND0 + ngate(gk))
        g(L.DIFF, x0, PD1 - pgate(gk), x1, PD1)
        # nsdm must rise over this n diffusion where the kit's edge step is too low (psd.5a)
        if ND0 + ngate(gk) + d("impl_encl_diff") > NSDM_EDGE_TOP + 1e-9:
            n_islands.append((x0, x1))
    notch_x = x["LP"] + H + d("polylicon_to_psdm")
    # PF's pad: licon.14 below the lowest p diffusion it is near (S0's, PF's own width)
    hp1 = _r(PD1 - w["XPF"] - d("polylicon_to_diff"))
    hp = (_r(hp1 - d("licon_size")), hp1)
    frame(dr, W, n_islands=n_islands,
          psdm_notches=[(0.0, notch_x, hp[1] + d("polylicon_to_psdm"))])

    # --- gate poly
    n_lo, p_hi = N_LO, P_HI
    for k in ("G2", "G3", "G4", "G5"):
        g(L.POLY, x[k] - GL / 2, n_lo, x[k] + GL / 2, p_hi)
    band0, band1 = BAND
    # NF (G1, n): up to its pad in the band; an arm over S0's n diffusion (poly.4) to the
    # left end and down to its pad in the n row
    g(L.POLY, x["G1"] - GL / 2, n_lo, x["G1"] + GL / 2, band1 + d("poly_encl_licon_2side"))
    arm0 = _up(ND0 + w["XNF"] + d("poly_field_to_diff"))
    # (up to the band pad's poly: a gap under it would be a poly.2 notch)
    g(L.POLY, x["LP"] - GL / 2, arm0, x["G1"] + GL / 2, band0 - d("poly_encl_licon_2side"))
    lp_n = R.n_licon[0]
    g(L.POLY, x["LP"] - GL / 2, lp_n[1], x["LP"] + GL / 2, arm0 + GL)
    arm1 = band0 - d("poly_encl_licon_2side")
    # PF (G1, p): down under its own diffusion, then left under S0's to its pad; poly.2
    # from NF's band pad below
    jog0 = _up(band1 + d("poly_encl_licon_2side") + d("poly_space"))
    assert jog0 + GL <= PD1 - w["XPF"] - d("poly_field_to_diff") + 1e-9, "PF too wide for its jog"
    g(L.POLY, x["G1"] - GL / 2, jog0, x["G1"] + GL / 2, p_hi)
    g(L.POLY, x["LP"] - GL / 2, jog0, x["G1"] + GL / 2, jog0 + GL)
    assert hp[0] - d("poly_encl_licon_2side") >= arm1 + d("poly_space") - 1e-9
    g(L.POLY, x["LP"] - GL / 2, hp[0], x["LP"] + GL / 2, jog0 + GL)
    # G3 (inverter, B): along the band to its pad in the break
    g(L.POLY, x["G3"] - GL / 2, band0 - d("poly_encl_licon_2side"), x["BP"] + PAD_X,
      band1 + d("poly_encl_licon_2side"))

    # --- poly contacts: pads with npc (the band's npc is in the frame)
    for k in ("G1", "G2", "G4", "G5", "BP"):
        pad(dr, x[k], *BAND)
    pad(dr, x["LP"], *lp_n)
    pad(dr, x["LP"], *hp)
    # npc round the two left-end pads, npc.2 clear of the cell edge (_geometry); PF's
    # joins the band's npc above it
    e = d("npc_encl_polylicon")
    g(L.NPC, x["LP"] - H - e, lp_n[0] - e, x["LP"] + H + e, lp_n[1] + e)
    g(L.NPC, x["LP"] - H - e, R.npc[1] - GRID, x["LP"] + H + e, hp[1] + e)

    # --- source/drain strips: VSS/VDD strips (S0, S3) to their rails
    for k in STRIPS:
        strip(dr, x[k], "n", n_licons(strip_width(k, "n", w)), rail=k in ("S0", "S3"))
        strip(dr, x[k], "p", p_licons(strip_width(k, "p", w)), rail=k in ("S0", "S3"))

    # --- li1: pads, crossings, lanes
    for k in ("G1", "G4", "G5"):
        hpad(dr, x[k], *BAND)
    vpad(dr, x["G2"], *BAND)
    vpad(dr, x["BP"], *BAND)              # stands inside S4's crossing
    vpad(dr, x["LP"], *lp_n)
    # BN, B (S4) and A (S6) cross between the rows on their strips
    for k in ("S2", "S4", "S6"):
        g(L.LI1, x[k] - H, n_li_top(k, w) - GRID, x[k] + H, p_li_bottom(k, w) + GRID)
    # XN: S1's p strip down to the band and along it to NF's pad
    g(L.LI1, x["S1"] - H, band0, x["S1"] + H, p_li_bottom("S1", w) + GRID)
    dr.wire(XS.LI1, [(x["G1"], BAND_Y), (x["S1"], BAND_Y)])
    # X: S1's n strip up to the lower lane, along it to the left end, up to PF's pad
    low_y = sum(LOW) / 2
    g(L.LI1, x["S1"] - H, n_li_top("S1", w) - GRID, x["S1"] + H, LOW[1])
    dr.wire(XS.LI1, [(x["S1"], low_y), (x["LP"], low_y), (x["LP"], hp[1] + LI_ENC)])
    land_top = lane_x + MC / 2                 # the X landing's mcon on the riser
    g(L.LI1, x["LP"] - H, hp[0] - LI_ENC, x["LP"] + H, max(land_top, hp[1] + LI_ENC))
    # B in chain 2: S4 down to the lower lane, along it to G5, up to its pad
    dr.wire(XS.LI1, [(x["S4"], low_y), (x["G5"], low_y), (x["G5"], BAND_Y)])

    # --- met1: three lanes, each landing on its mcons
    # A: G2's pad, G4's pad (its mcon on the pad's licon, the lane steps up to it), S6
    land(dr, x["G2"], lane_a)
    land(dr, x["G4"], BAND_Y)
    # doubled down S6's crossing: the landing reaches toward the 0.85 track, which the XN
    # lane's landings already clip, so no free track is lost
    if a_stack:
        land_stack(dr, x["S6"], lane_a)
    else:
        land(dr, x["S6"], lane_a)
    lane(dr, lane_a, x["G2"], x["S6"])
    # X: PF's pad riser to S5's p strip
    # doubled down the riser: the landing reaches toward the 1.53 and 1.19 tracks at the cell
    # end only, tracks G4's landing and the A lane already take
    land_stack(dr, x["LP"], lane_x)
    land(dr, x["S5"], lane_x)
    lane(dr, lane_x, x["LP"], x["S5"])
    # XN: NF's n-row pad to S5's n strip
    land(dr, x["LP"], lane_xn)
    land(dr, x["S5"], lane_xn)
    lane(dr, lane_xn, x["LP"], x["S5"])

    # --- pins: li1 pin squares with labels, on shapes the router can reach
    dr.pin("A", L.LI1, x["S6"], low_y)
    dr.pin("B", L.LI1, x["S4"], BAND_Y)
    dr.pin("X", L.LI1, x["LP"], BAND_Y)
    dr.pin("XN", L.LI1, x["S1"], _r(_up((BAND_Y + p_li_bottom("S1", w)) / 2)))
    return dr


def width():
    return _geometry()[1]


def area():
    """Cell area in um^2 (width x row height), as the Liberty and LEF state it."""
    return round(width() * HEIGHT, 4)
