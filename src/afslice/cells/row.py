"""The row template: a 2.72 um sky130_fd_sc_hd-compatible row, every height from the rule table.

Fixed by the kit so our cells abut its cells: 2.72 um row, 0.46 um site, 0.48 um met1
rails centred on the row edges, 0.17 um li1 rails under them, nwell from mid-row to
0.19 um past the top edge (it merges with the flipped row above), areaid.standardc and
prBoundary over the cell.

Heights below are derived, bottom to top, from the relaxed rules, so that a
source/drain strip holds two licons (doubled contacts) on both device rows.
"""
from dataclasses import dataclass

from ..tech import layers as L
from ..tech.rules import GRID, d

HEIGHT = 2.72
SITE = 0.46
RAIL_HALF = 0.24          # met1 rails 0.48 um wide, as the kit's
LI_RAIL_HALF = d("li_width") / 2
WELL_OVERHANG = 0.19      # nwell and implants overhang the cell as the kit's do, so they merge
# nsdm top at the cell edges: the kit's tap cell (tapvpwrvgnd_1) starts its upper nsdm at
# 1.395 um; the kit's cells stop theirs at 1.015, 0.38 below (nsd.2). Ours does the same at
# the edges and rises only over our n diffusion (psd.5a needs 1.07 there), away from the edge.
NSDM_EDGE_TOP = 1.015
# The kit's cells bring li1 to 0.085 um of their boundary: ours keep li.3 from it across
# the abutment, so our li1 stays li.3 - 0.085 from our own edge.
KIT_LI_TO_EDGE = 0.085


def _r(v):
    return round(v, 3)


@dataclass(frozen=True)
class Rows:
    """Vertical plan of a cell row (all um)."""
    # n device row: li strip starts li.3 above the li1 rail; two licons stacked
    n_li0: float
    n_licon: tuple          # ((y0, y1), (y0, y1))
    n_diff: tuple           # (y0, y1)
    n_li1: float
    # poly contact band: one row of poly licons between the device rows
    pad_licon: tuple
    npc: tuple
    psdm0: float
    nsdm1: float
    # p device row
    p_diff: tuple
    p_licon: tuple
    p_li0: float
    p_li1: float
    nwell0: float
    # met1 lanes: (landing met1 y0, y1) and (thin lane y0, y1)
    lanes: dict


def rows():
    lic, s_lic = d("licon_size"), d("licon_space")
    enc_li, enc_diff = d("li_encl_licon"), d("diff_encl_licon")
    n_li0 = LI_RAIL_HALF + d("li_space")
    n1 = n_li0 + enc_li
    n2 = n1 + lic + s_lic
    n_diff = (n1 - enc_diff, n2 + lic + enc_diff)
    n_li1 = n2 + lic + enc_li
    pad0 = n_li1 + d("li_space")                        # pad li1 spaced from the n strips
    pad0 = max(pad0, n_diff[1] + d("polylicon_to_diff"))
    pad = (pad0, pad0 + lic)
    psdm0 = pad[1] + d("polylicon_to_psdm")            # licon.9
    p_diff0 = psdm0 + d("impl_encl_diff")               # psd.5a
    p_li1 = HEIGHT - LI_RAIL_HALF - d("li_space")
    p2_top = p_li1 - enc_li
    p_diff = (p_diff0, p2_top + enc_diff)
    p1 = p_diff0 + enc_diff
    p_licon = ((p1, p1 + lic), (p2_top - lic, p2_top))
    p_li0 = p1 - enc_li
    npc = (pad[0] - d("npc_encl_polylicon"), pad[1] + d("npc_encl_polylicon"))
    nwell0 = n_diff[1] + d("ndiff_to_nwell")
    assert nwell0 <= p_diff0 - d("nwell_encl_pdiff")
    assert npc[0] - n_diff[1] >= d("npc_to_gate") and p_diff0 - npc[1] >= d("npc_to_gate")

    # met1 lanes. A landing is met1 around one mcon (m1.4 on the lane's sides, m1.5 along
    # it); a thin lane is m1.1 wide. Neighbouring lanes keep m1.2 from each other's landings.
    mc, e1, sp, w = d("mcon_size"), d("m1_encl_mcon"), d("m1_space"), d("m1_width")
    lanes = {}
    y = RAIL_HALF + sp                                  # LN1: just above the VGND rail
    lanes["LN1"] = ((y, y + mc + 2 * e1), (y, y + w))
    top = n_li1                                         # LN2: mcon top at the n strip top
    lanes["LN2"] = ((top - mc - e1, top + e1), (top + e1 - w, top + e1))
    y = lanes["LN2"][1][1] + sp                         # LM: thin lane in the band
    lanes["LM"] = ((pad[0] - e1, pad[1] + e1), (y, y + w))
    y = p_li0                                           # LP1: mcon at the p strip bottom
    lanes["LP1"] = ((y, y + mc + 2 * e1), (y, y + w))
    y = HEIGHT - RAIL_HALF - sp                         # LP2: just below the VPWR rail
    lanes["LP2"] = ((y - mc - 2 * e1, y), (y - w, y))
    assert lanes["LP1"][0][0] - lanes["LM"][1][1] >= sp
    assert lanes["LN2"][0][0] - lanes["LN1"][1][1] >= sp and lanes["LN2"][1][0] - lanes["LN1"][0][1] >= sp
    assert lanes["LP2"][0][0] - lanes["LP1"][1][1] >= sp and lanes["LP2"][1][0] - lanes["LP1"][0][1] >= sp
    return Rows(_r(n_li0), tuple(tuple(map(_r, p)) for p in ((n1, n1 + lic), (n2, n2 + lic))),
                tuple(map(_r, n_diff)), _r(n_li1), tuple(map(_r, pad)), tuple(map(_r, npc)),
                _r(psdm0), _r(n_diff[1] + d("impl_encl_diff")), tuple(map(_r, p_diff)),
                tuple(tuple(map(_r, p)) for p in p_licon), _r(p_li0), _r(p_li1), _r(nwell0),
                {k: tuple(tuple(map(_r, p)) for p in v) for k, v in lanes.items()})


R = rows()


# The top of the npc band most of the kit's cells carry to their left and right edges
# (their poly-contact band, npc 0.975-1.345; tests/test_abut.py reads it from the kit).
KIT_EDGE_NPC_TOP = 1.345


def frame(dr, width, n_islands=(), psdm_notches=()):
    """Boundary, rails, wells and implants of a one-row cell WIDTH um wide.

    n_islands: (x0, x1) of each n diffusion island; nsdm rises over them to enclose them.
    psdm_notches: (x0, x1, y_top) openings cut up from the bottom edge of psdm, for poly
    contacts drawn inside the p row (licon.9 keeps poly licons 0.11 um from psdm); one that
    starts at the cell edge (x0 = 0) leaves psdm.2 to the neighbour's psdm across it.
    """
    if abs(width / SITE - round(width / SITE)) > 1e-6:
        raise ValueError(f"cell width {width} is not a multiple of the {SITE} um site")
    W, H = width, HEIGHT
    dr.rect(L.PR_BOUNDARY, 0, 0, W, H)
    dr.rect(L.AREAID_SC, 0, 0, W, H)
    for y in (0.0, H):
        dr.rect(L.MET1, 0, y - RAIL_HALF, W, y + RAIL_HALF)
        dr.rect(L.LI1, 0, y - LI_RAIL_HALF, W, y + LI_RAIL_HALF)
        n = round(W / SITE)
        for i in range(n):                      # one mcon per site, as the kit's rails
            dr.cut(L.MCON, SITE / 2 + i * SITE, y)
    dr.rect(L.NWELL, -WELL_OVERHANG, R.nwell0, W + WELL_OVERHANG, H + WELL_OVERHANG)
    dr.rect(L.HVTP, 0, R.nwell0, W, H)
    dr.rect(L.NSDM, 0, -WELL_OVERHANG, W, NSDM_EDGE_TOP)
    if n_islands:
        # one raised span over all islands: gaps between islands would be nsdm notches
        enc = d("impl_encl_diff")
        x0, x1 = min(a for a, _ in n_islands) - enc, max(b for _, b in n_islands) + enc
        if x0 < d("impl_space") or x1 > W - d("impl_space"):
            raise ValueError("n diffusion too close to the cell edge for the kit's nsdm step")
        dr.rect(L.NSDM, x0, NSDM_EDGE_TOP - GRID, x1, R.nsdm1)   # overlaps by a grid step
    x = 0.0
    for x0, x1, ytop in sorted(psdm_notches):
        if x0 > x:                      # a notch may start at the cell edge
            dr.rect(L.PSDM, x, R.psdm0, x0, H + WELL_OVERHANG)
        dr.rect(L.PSDM, x0, ytop, x1, H + WELL_OVERHANG)
        x = x1
    dr.rect(L.PSDM, x, R.psdm0, W, H + WELL_OVERHANG)
    # The band's npc reaches the cell edges only up to the top of the kit's edge band: some
    # kit cells step their npc in from the edge just above it (and2_0 0.16, conb_1 0.255),
    # where an npc of ours at the edge would come within npc.2 of theirs, and others carry
    # theirs on along the edge, which the band's full height, npc.2 in from each edge,
    # leaves npc.2 away. The sign-off places the cell beside every kit cell (arrange.py).
    s = d("npc_space")
    dr.rect(L.NPC, 0, R.npc[0], W, min(R.npc[1], KIT_EDGE_NPC_TOP))
    dr.rect(L.NPC, s, R.npc[0], W - s, R.npc[1])
    # power pins and body labels as the kit's cells carry them: without the VNB label the
    # nfet bulk extracts as VSUBS and LVS fails on pins (TOOLCHAIN.md)
    s = d("licon_size")
    for name, y in (("VGND", 0.0), ("VPWR", H)):
        dr.box(L.MET1_PIN, SITE / 2, y, s, s)
        dr.label(name, L.MET1_LABEL, SITE / 2, y)
    dr.box(L.PWELL_PIN, SITE / 2, 0.0, s, s)
    dr.label("VNB", L.PWELL_LABEL, SITE / 2, 0.0)
    dr.box(L.NWELL_PIN, SITE / 2, H, s, s)
    dr.label("VPB", L.NWELL_LABEL, SITE / 2, H)


# The kit's minimum channel width (difftap.2, the rule table's; the kit's combinational
# cells draw none narrower, e.g. mux2_1): the sizing grid starts here.
MIN_WIDTH = {"n": d("channel_width"), "p": d("channel_width")}


def finger_max(kind):
    """Widest single finger (um): the diffusion height the row plan gives a device row
    (n from above the VGND rail's li1 to below the poly-contact band, p from above the band
    to below the VPWR rail's li1). A narrower device sits against the rail side of its row,
    which leaves li1 room beside the band."""
    y0, y1 = R.n_diff if kind == "n" else R.p_diff
    return round(y1 - y0, 3)
