"""Drawing parts every cell of the row template uses: source/drain strips, gate poly, poly
contacts (pads), li1 pads, met1 landings and lanes, and the dimensions they are built from.
Every number comes from the rule table (tech/rules.csv) or the row plan (row.py); a cell
module places these parts and says where.

Devices of a chain share source/drain strips: a strip is a column of licons on the
diffusion, covered by a li1 stripe. n devices stand on the n row's bottom (ND0), p devices
hang from the p row's top (PD1) unless a cell says otherwise.
"""
from ..tech import layers as L
from ..tech import xsections as XS
from ..tech.rules import GRID, d
from .row import HEIGHT, R, SITE

H = d("licon_size") / 2                 # licon half size
GL = d("gate_length")
SD_GATE = GL / 2 + d("licon_to_gate") + H          # strip centre to gate centre (licon.11a)
DIFF_END = H + d("diff_encl_licon_2side")          # licon centre to a chain's diffusion end
ENDCAP = d("poly_endcap")
LI_W, LI_S = d("li_width"), d("li_space")
LI_ENC = d("li_encl_licon")
PAD_X = H + d("poly_encl_licon")        # poly pad half width across its long sides (licon.8)
PAD_Y = H + d("poly_encl_licon_2side")  # ... and along them (licon.8a)
MC = d("mcon_size")
M1_E, M1_E2 = d("m1_encl_mcon"), d("m1_encl_mcon_2side")
LAND_X = MC / 2 + M1_E2                 # met1 landing: long enclosure along its lane (m1.5)
LAND_Y = MC / 2 + M1_E
ND0, PD1 = R.n_diff[0], R.p_diff[1]     # n devices stand on ND0, p devices hang from PD1
N_LO, P_HI = ND0 - ENDCAP, PD1 + ENDCAP  # gate poly ends below / above the device rows
BAND = R.pad_licon                      # the poly-contact band (one licon tall)
BAND_Y = sum(BAND) / 2
TWO = 2 * (d("licon_size") + d("diff_encl_licon")) + d("licon_space")   # 0.63: two licons fit
STAND = H + LI_S + H                    # a standing pad's centre to a li1 stripe's (li.3)
# the lower li1 lane: li.3 above the single-licon n strips
LOW = (round(R.n_licon[0][1] + LI_ENC + LI_S, 3), round(R.n_licon[0][1] + LI_ENC + LI_S + LI_W, 3))


def r(v):
    return round(v, 3)


def up(v):
    """V rounded up to the grid."""
    return -(-round(v / GRID, 6) // 1) * GRID


def width_misfit(w, width_max):
    """Why widths W (um per device) fall outside what a drawing holds, or None: each at
    most its WIDTH_MAX and at least the kit's minimum channel width (difftap.2; the
    smallest each cell is drawn and signed off at, tests/test_drawing.py)."""
    low = d("channel_width")
    for k, v in w.items():
        if v > width_max[k] + 1e-9:
            return f"{k} {v:g} um is wider than this drawing holds ({width_max[k]:g})"
        if v < low - 1e-9:
            return f"{k} {v:g} um is narrower than the kit's minimum channel width ({low:g}, difftap.2)"
    return None


def checked(name, w, widths, misfit):
    """The widths to draw cell NAME at: W, or its WIDTHS if None; a ValueError naming the
    device if its MISFIT() says the drawing cannot hold them."""
    w = dict(widths if w is None else w)
    why = misfit(w)
    if why:
        raise ValueError(f"{name}: {why}")
    return w


def fit_sites(left, right):
    """(cell width, shift): the whole sites that hold a drawing reaching from LEFT to RIGHT
    (um, each edge's own margin included), and the grid-step shift that centres it."""
    sites = -(-round((right - left) / SITE, 6) // 1)
    width = round(sites * SITE, 3)
    return width, round(((width - (right - left)) / 2 - left) / GRID) * GRID


def n_licons(w):
    """Licon rows (y0, y1) of an n strip whose diffusion is W tall, counted from ND0."""
    return list(R.n_licon) if w >= TWO - 1e-9 else [R.n_licon[0]]


def p_licons(w):
    top = R.p_licon[1]
    if w < TWO - 1e-9:
        return [top]
    y0 = PD1 - w + d("diff_encl_licon")
    return [(r(y0), r(y0 + d("licon_size"))), top]


def gate(dr, x, y0=N_LO, y1=P_HI):
    """Gate poly of the column at X, from Y0 to Y1 (default: endcap to endcap)."""
    dr.rect(L.POLY, x - GL / 2, y0, x + GL / 2, y1)


def strip(dr, x, row, licons, rail=False, reach=None):
    """A source/drain strip at X in ROW ("n" or "p"): its LICONS (from n_licons/p_licons)
    and a li1 stripe over them, to the rail if RAIL, else to the licons (li.5) or, if
    REACH is given, on to that y (a crossing between the rows)."""
    for y0, y1 in licons:
        dr.cut(L.LICON1, x, (y0 + y1) / 2)
    if row == "n":
        lo = 0.0 if rail else R.n_li0
        hi = licons[-1][1] + LI_ENC
        dr.rect(L.LI1, x - H, lo, x + H, max(hi, reach) if reach is not None else hi)
    else:
        hi = HEIGHT if rail else R.p_li1
        lo = licons[0][0] - LI_ENC
        dr.rect(L.LI1, x - H, min(lo, reach) if reach is not None else lo, x + H, hi)


def pad(dr, cx, y0, y1):
    """A poly contact: poly round the licon (licon.8 across, licon.8a along) and the licon,
    the licon spanning Y0..Y1."""
    dr.rect(L.POLY, cx - PAD_X, y0 - d("poly_encl_licon_2side"), cx + PAD_X,
            y1 + d("poly_encl_licon_2side"))
    dr.cut(L.LICON1, cx, (y0 + y1) / 2)


def hpad(dr, cx, y0, y1):
    """Pad li1 lying along the band (li.5 on its ends)."""
    dr.rect(L.LI1, cx - H - LI_ENC, y0, cx + H + LI_ENC, y1)


def vpad(dr, cx, y0, y1):
    """Pad li1 standing up (li.5 above and below)."""
    dr.rect(L.LI1, cx - H, y0 - LI_ENC, cx + H, y1 + LI_ENC)


def npc_round(dr, cx, y0, y1):
    """npc round a poly contact outside the row's band (licon.15)."""
    e = d("npc_encl_polylicon")
    dr.rect(L.NPC, cx - H - e, y0 - e, cx + H + e, y1 + e)


def land(dr, cx, cy):
    """A met1 landing round one mcon: m1.5 along its lane, m1.4 across."""
    dr.rect(L.MET1, cx - LAND_X, cy - LAND_Y, cx + LAND_X, cy + LAND_Y)
    dr.cut(L.MCON, cx, cy)


def land_stack(dr, cx, cy, down=True):
    """Two mcons one above the other (a doubled contact): the lane's at CY and one mcon
    pitch (ct.2) below it (above it if not DOWN). m1.5 on the sides, m1.4 above and below,
    so the stack reaches no nearer the track beyond it than the lane's own landing."""
    pitch = MC + d("mcon_space")
    y0, y1 = (cy - pitch, cy) if down else (cy, cy + pitch)
    dr.rect(L.MET1, cx - LAND_X, y0 - LAND_Y, cx + LAND_X, y1 + LAND_Y)
    dr.cut(L.MCON, cx, y0)
    dr.cut(L.MCON, cx, y1)


def lane(dr, y, xa, xb):
    """A met1 lane (m1.1 wide) along Y from XA to XB."""
    dr.wire(XS.MET1, [(xa, y), (xb, y)])
