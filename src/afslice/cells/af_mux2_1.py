"""af_mux2_1: 2:1 multiplexer, X = S ? A1 : A0, pins as the kit's mux2_1. The paper's
4:2 compressor mux (Fig. 8(b)): an inverting mux stage driven by S and its complement,
then an output inverter. Transmission-gate form, the least PDP of the forms the sizing
sweep benches (reports/af_mux2_1_sizing.md): ten transistors, a select inverter S -> SN
(PS, NS), TG0 A0 -> M (PA0 gate S, NA0 gate SN), TG1 A1 -> M (PA1 gate SN, NA1 gate S),
an inverter M -> MN (PM, NM) and the output inverter MN -> X (PO, NO), the cell's drive.

Four diffusion chains; the select inverter stands between the two transmission gates,
so S and SN reach both gates' split poly from the middle, in poly and li1 alone:

    TG0             select           TG1              inverters
    A0 |PA0 S | M   VDD |PS S| SN    M |PA1 SN| A1    MN |PM M| VDD |PO MN| X
    A0 |NA0 SN| M   VSS |NS S| SN    M |NA1 S | A1    MN |NM M| VSS |NO MN| X

Columns, left to right: A0 | GA | M0 || R0 | GS | SN || M1 | GB | A1 || MN | GM | R1 | GO | X.
GA and GB are split: GA's upper half (PA0, S) and lower half (NA0, SN); GB's upper half
(PA1, SN) and lower half (NA1, S). Each half leaves its column on a poly arm between the
rows: GA's S arm runs high to GS, GB's S arm low to GS; GA's SN arm runs low to a pad in
the break left of the select chain (SNL), GB's SN arm high to a pad right of it (SNR);
li1 joins both SN pads to the select inverter's SN strip, over GS's poly. The select
chain (R0, GS, SN and the pads beside it) is a block of its own: in the compressor slice,
where the XOR-XNOR cell supplies S and SN, it is left out and S and SN arrive on those
arms and pads.

M0 and M1 (the two gates' shared output) and the inverter's gate GM are joined by the one
met1 lane (a kit met1 track, 1.19 um), landing on M0's and M1's li1 stripes and on GM's
pad in the break left of MN. MN reaches GO's pad in li1 over GM's poly.

Source/drain strips carry two licons where the diffusion is 0.63 um or more (licon.1,
licon.2, licon.5a), one otherwise: the n devices of the select and transmission-gate
chains are held at the kit's minimum (0.42 um) by the arms above them, and the output
NMOS is 0.575 um, the widest the cell's edge holds under the kit's nsdm step (nsd.5a).
R1, shared by the inverter M -> MN and the wider output devices, takes the inverter's
licons (the output devices' diffusion starts poly.7 before GO, poly.4 past GM's poly).
The poly contacts are single (one licon tall in the band or between the arms), and so
are the met1 lane's three mcons: a second would reach onto the 0.85 or 1.53 um track.
"""
from ..tech import layers as L
from ..tech.rules import d
from .draw import Drawing
from .parts import (BAND, BAND_Y, DIFF_END, GL, H, LI_ENC, N_LO, ND0, P_HI, PAD_X, PAD_Y,
                    PD1, SD_GATE, STAND, checked, fit_sites, gate, land, lane, n_licons,
                    npc_round, p_licons, pad, r, strip, width_misfit, up, vpad)
from .row import HEIGHT, NSDM_EDGE_TOP, frame

NAME = "af_mux2_1"
# The kit cell of the same function and drive: the Liberty tables use its indices.
KIT_INDEX = "sky130_fd_sc_hd__mux2_1"
# Beside the kit's mux2_1 (same function) and mux2i_1 (its inverting stage alone); the
# first is the reference of the cell's targets.
KIT_COMPARE = (("sky130_fd_sc_hd__mux2_1",), ("sky130_fd_sc_hd__mux2i_1",))
# The specification's targets against the first group on the report's bench (ratio at
# most); one not met is a row of UNMET.md (tests/test_targets.py holds the two together)
TARGETS = {"area": 1.00, "worst delay": 1.10, "PDP": 0.80}

# Device widths (um), the chosen point of reports/af_mux2_1_sizing.md. The hand schematic
# (views/spice/af_mux2_1.spice) states the same widths on its own; LVS compares the two.
WIDTHS = {"XPS": 0.42, "XNS": 0.42, "XPA0": 0.68, "XNA0": 0.42, "XPA1": 0.53, "XNA1": 0.42,
          "XPM": 0.63, "XNM": 0.42, "XPO": 0.825, "XNO": 0.575}

# What this drawing holds in one finger (um), each drawn and DRC-clean at these values
# (tests/test_drawing.py). n devices of the select and transmission-gate chains: the poly
# arms run 0.1 above their diffusion (poly.4) and the SN pad stands 0.2 above it
# (licon.14); PS: the S pad's psdm notch ends 0.13 under it (psd.5a); PA0: GA's S arm
# runs 0.1 under it (poly.4); PA1: its diffusion's corner keeps psd.5a's 0.13 to the
# corner of the psdm notch over SN's right pad (0.685 comes nearer); PM, NM: R1's strip
# grown to two licons would come nearer GO's pad than li.3; NO: the kit's nsdm step at the
# cell's edge (nsd.5a).
WIDTH_MAX = {"XPS": 0.47, "XNS": 0.42, "XPA0": 0.73, "XNA0": 0.42, "XPA1": 0.68,
             "XNA1": 0.42, "XPM": 0.63, "XNM": 0.575, "XPO": 0.825, "XNO": 0.575}
# Drawn without its output inverter (build(output=False), as the compressor slice's SUM and
# CARRY muxes, whose output is the inner inverter): PM's strip R1 is then the cell's edge
# strip and may take two licons, so PM reaches the p row's full finger (0.825); NM stays
# under the kit's nsdm step at the edge (nsd.5a).
WIDTH_MAX_BARE = {**{k: v for k, v in WIDTH_MAX.items() if k not in ("XPO", "XNO")},
                  "XPM": 0.825}

# The output inverter gives the cell its drive: the widest the plan holds (PO 0.825, one
# finger; NO 0.575 at the cell's edge), next to the kit mux2_1's 1.0 / 0.65. The sweep
# keeps it (FIXED) and sizes the rest. Points this drawing cannot hold (WIDTH_MAX) are
# benched, to show what they would buy, but never chosen.
FIXED = ("XPO", "XNO")
_OUT = {"output inverter (P, N)": (("XPO", "XNO"), ((0.825, 0.575),))}
SIZING = {
    "select inverter (P, N)": (("XPS", "XNS"), ((0.42, 0.42), (0.63, 0.42))),
    "transmission gates (P, N)": (("XPA0", "XNA0", "XPA1", "XNA1"),
                                  ((0.42, 0.42, 0.42, 0.42), (0.63, 0.42, 0.63, 0.42),
                                   (0.73, 0.42, 0.73, 0.42), (0.63, 0.63, 0.63, 0.63))),
    "inverter M -> MN (P, N)": (("XPM", "XNM"), ((0.42, 0.42), (0.63, 0.42), (0.63, 0.575))),
    **_OUT,
}
# The forms the sweep compares: each a hand schematic and a grid. The complementary form is
# the kit mux2_1's topology (two clocked inverters sharing M), benched, not drawn.
SIZING_COMPLEMENTARY = {
    "select inverter (P, N)": (("XPS", "XNS"), ((0.42, 0.42), (0.63, 0.42))),
    "stage PMOS": (("XPS0", "XPD0", "XPS1", "XPD1"), (0.42, 0.63, 0.825)),
    "stage NMOS": (("XNS0", "XND0", "XNS1", "XND1"), (0.42, 0.63)),
    **_OUT,
}
FORMS = {"transmission gate": (None, SIZING),
         "complementary": ("studies/af_mux2_1_complementary.spice", SIZING_COMPLEMENTARY)}

# chain membership: gate column -> (p device, n device); the strips each side
GATES = {"GA": ("XPA0", "XNA0"), "GS": ("XPS", "XNS"), "GB": ("XPA1", "XNA1"),
         "GM": ("XPM", "XNM"), "GO": ("XPO", "XNO")}
SIDES = {"GA": ("A0", "M0"), "GS": ("R0", "SN"), "GB": ("M1", "A1"), "GM": ("MN", "R1"),
         "GO": ("R1", "X")}
RAILS = ("R0", "R1")                    # source strips to VGND / VPWR

BREAK = 2 * DIFF_END + d("diff_space")  # strip to strip across a chain break (difftap.3)
POLY_PAD = PAD_X + d("poly_space") + GL / 2     # a pad's centre to another net's gate (poly.2)
ARM_UP = d("poly_field_to_diff")        # a poly arm above/below a diffusion (poly.4)
LIC = d("licon_size")


def misfit(w, output=True):
    """Why this drawing cannot hold the widths W (um per device), or None if it can: each
    from the kit's minimum channel width up to its WIDTH_MAX (WIDTH_MAX_BARE without the
    output inverter)."""
    return width_misfit(w, WIDTH_MAX if output else WIDTH_MAX_BARE)


def _rows(w):
    """Heights (um) of the arms and pads between the rows, for widths W: bottom up, each
    rule the one that sets it."""
    n_top = ND0 + max(w["XNA0"], w.get("XNS", 0), w["XNA1"])   # the select and TG n rows' top
    p_bot = PD1 - max(w["XPA0"], w["XPA1"])                 # the TG p rows' bottom
    y = {}
    # SN's left pad (GA's lower half): licon.14 above the n diffusion; its arm runs through it
    y["snl"] = (r(up(n_top + d("polylicon_to_diff"))), r(up(n_top + d("polylicon_to_diff")) + LIC))
    y["sn_arm_l"] = (r(y["snl"][0] - PAD_Y + H), r(y["snl"][0] - PAD_Y + H + GL))
    # GB's S arm runs low: poly.4 above the n diffusion
    y["s_arm_lo"] = (r(up(n_top + ARM_UP)), r(up(n_top + ARM_UP) + GL))
    # GA's S arm runs high: poly.2 above SN's left pad
    s_hi = r(y["snl"][1] + PAD_Y - H + d("poly_space"))
    y["s_arm_hi"] = (s_hi, r(s_hi + GL))
    # the S pin's pad sits on that arm at R0
    y["s_pad"] = (r(s_hi + PAD_Y - H), r(s_hi + PAD_Y - H + LIC))
    # SN's right pad (GB's upper half): poly.2 above the low S arm
    snr = r(y["s_arm_lo"][1] + d("poly_space") + PAD_Y - H)
    y["snr"] = (snr, r(snr + LIC))
    y["sn_arm_r"] = (r(snr - PAD_Y + H), r(snr - PAD_Y + H + GL))
    assert y["s_arm_hi"][1] + ARM_UP <= p_bot + 1e-9, "TG p devices too wide for GA's S arm"
    assert y["s_pad"][1] + d("polylicon_to_diff") <= PD1 - w.get("XPS", 0) + 1e-9
    return y


def _geometry(w=None, output=True):
    """x of every strip, gate and pad (um), the cell width, the widths and the arm heights;
    without the output inverter (OUTPUT False) the cell ends at R1, the inverter's source."""
    if output:
        w = checked(NAME, w, WIDTHS, misfit)
    else:
        bare = {k: v for k, v in WIDTHS.items() if k not in ("XPO", "XNO")}
        w = checked(NAME, w, bare, lambda w: misfit(w, output=False))
    x = {"A0": 0.0}
    x["GA"] = x["A0"] + SD_GATE
    x["M0"] = x["GA"] + SD_GATE
    # SN's left pad: li.3 from M0's stripe; GS poly.2 beyond it
    x["SNL"] = x["M0"] + STAND
    x["R0"] = x["M0"] + BREAK
    x["GS"] = max(x["R0"] + SD_GATE, x["SNL"] + POLY_PAD)
    x["R0"] = x["GS"] - SD_GATE
    x["SN"] = x["GS"] + SD_GATE
    # SN's right pad: poly.2 from GS, li.3 from M1's stripe
    x["SNR"] = x["GS"] + POLY_PAD
    x["M1"] = max(x["SN"] + BREAK, x["SNR"] + STAND)
    x["GB"] = x["M1"] + SD_GATE
    x["A1"] = x["GB"] + SD_GATE
    # GM's pad in the break: li.3 from A1's and MN's stripes
    x["GMP"] = x["A1"] + STAND
    x["MN"] = max(x["A1"] + BREAK, x["GMP"] + STAND)
    x["GM"] = x["MN"] + SD_GATE
    # R1 is shared with the output devices, wider than PM/NM: their diffusion reaches
    # poly.7 back from GO and must stay poly.4 from GM's poly
    if output:
        x["GO"] = max(x["GM"] + 2 * SD_GATE, x["GM"] + GL + ARM_UP + d("diff_ext_poly"))
        x["R1"] = (x["GM"] + x["GO"]) / 2
        # GO's pad stands in its column: li.3 from X's stripe (and poly.2 from GM, 0.46 off)
        x["X"] = x["GO"] + max(SD_GATE, STAND)
        assert x["GO"] - x["GM"] >= POLY_PAD - 1e-9
    else:
        x["R1"] = x["GM"] + SD_GATE
    # cell edges: diffusion half of difftap.3 from the boundary
    left, right = x["A0"] - BREAK / 2, x["X" if output else "R1"] + BREAK / 2
    width, shift = fit_sites(left, right)
    return {k: r(v + shift) for k, v in x.items()}, width, w, _rows(w)


def build(w=None, select=True, output=True):
    """The cell at widths W (default WIDTHS). SELECT=False draws it without its select
    inverter, as the compressor slice uses it (S and SN both inputs): the select chain's
    devices and strips are left out, GS's poly only joins the two S arms, a li1 stripe
    joins the two SN pads, and SN gets a pin. Named af_mux2_1_core, it exists to show the
    select inverter comes away whole (tests/test_drawing.py)."""
    x, W, w, y = _geometry(w, output)
    sides = {k: v for k, v in SIDES.items() if (select or k != "GS") and (output or k != "GO")}
    dr = Drawing(NAME + ("" if select else "_core") + ("" if output else "_bare"))
    g = dr.rect

    # --- diffusion: one rectangle per device, strip to strip, licon.5c beyond the strips'
    # licons. The output devices are wider than the inverter M -> MN beside them on R1:
    # their rectangles start poly.4 past GM's poly, R1's licon stays in the narrow one's.
    n_islands = []
    for gk, (a, b) in sides.items():
        pw, nw = w[GATES[gk][0]], w[GATES[gk][1]]
        x0, x1 = x[a] - DIFF_END, x[b] + DIFF_END
        if gk == "GO":
            x0 = x["GO"] - GL / 2 - d("diff_ext_poly")
        g(L.DIFF, x0, ND0, x1, ND0 + nw)
        g(L.DIFF, x0, PD1 - pw, x1, PD1)
        if ND0 + nw + d("impl_encl_diff") > NSDM_EDGE_TOP + 1e-9:
            n_islands.append((x0, x1))
    # psdm stays licon.9 from the poly contacts above the band (the S pin's and SN's right
    # pad): one notch over both (two apart would leave a psdm sliver between them, psd.1),
    # stepped: over each pad only as high as that pad needs, so that the TG p diffusion
    # right of SN's lower pad keeps psd.5a's enclosure to the notch's corner too (a notch
    # as high as the S pin's pad came 0.073 um from it, corner to corner)
    e9 = d("polylicon_to_psdm")
    step = x["R0"] + H + e9
    notches = [(x["R0"] - H - e9, step, y["s_pad"][1] + e9),
               (step, x["SNR"] + H + e9, y["snr"][1] + e9)]
    frame(dr, W, n_islands=n_islands, psdm_notches=notches)

    # --- gate poly: whole columns, and the split columns' halves with their arms
    if select:
        gate(dr, x["GS"])
    else:                                                       # the two S arms joined
        gate(dr, x["GS"], y["s_arm_lo"][0], y["s_arm_hi"][1])
    for k in ("GM", "GO") if output else ("GM",):
        gate(dr, x[k])
    gate(dr, x["GA"], N_LO, y["sn_arm_l"][1])                  # NA0, SN
    gate(dr, x["GA"], y["s_arm_hi"][0], P_HI)                  # PA0, S
    gate(dr, x["GB"], N_LO, y["s_arm_lo"][1])                  # NA1, S
    gate(dr, x["GB"], y["sn_arm_r"][0], P_HI)                  # PA1, SN
    g(L.POLY, x["GA"] - GL / 2, y["sn_arm_l"][0], x["SNL"], y["sn_arm_l"][1])
    g(L.POLY, x["GA"] - GL / 2, y["s_arm_hi"][0], x["GS"] + GL / 2, y["s_arm_hi"][1])
    g(L.POLY, x["GS"] - GL / 2, y["s_arm_lo"][0], x["GB"] + GL / 2, y["s_arm_lo"][1])
    g(L.POLY, x["SNR"], y["sn_arm_r"][0], x["GB"] + GL / 2, y["sn_arm_r"][1])
    # GM's poly runs left along the band, under MN's stripe, to its pad in the break
    g(L.POLY, x["GMP"], BAND[0] - PAD_Y + H, x["GM"] + GL / 2, BAND[1] + PAD_Y - H)

    # --- poly contacts (the band's npc is the frame's; the others get their own)
    pad(dr, x["SNL"], *y["snl"])
    pad(dr, x["R0"], *y["s_pad"])
    g(L.POLY, x["R0"], y["s_pad"][0] - PAD_Y + H, x["GS"], y["s_pad"][1] + PAD_Y - H)  # pad to GS
    pad(dr, x["SNR"], *y["snr"])
    pad(dr, x["GMP"], *BAND)
    if output:
        pad(dr, x["GO"], *BAND)
    for k, yy in (("SNL", y["snl"]), ("R0", y["s_pad"]), ("SNR", y["snr"])):
        npc_round(dr, x[k], *yy)

    # --- source/drain strips: stripes between the rows where both halves are one net
    for gk, (a, b) in sides.items():
        for k in (a, b):
            nw = max(w[GATES[o][1]] for o, s in sides.items() if k in s)
            pw = max(w[GATES[o][0]] for o, s in sides.items() if k in s)
            if k == "R1" and output:    # the narrow device's licon (see the diffusion above)
                nw, pw = w["XNM"], w["XPM"]
            nl, pl = n_licons(nw), p_licons(pw)
            strip(dr, x[k], "n", nl, rail=k in RAILS, reach=None if k in RAILS else pl[0][0] - LI_ENC)
            strip(dr, x[k], "p", pl, rail=k in RAILS)

    # --- li1: pads, SN's two pads joined to its stripe, MN to GO's pad
    vpad(dr, x["SNL"], *y["snl"])
    g(L.LI1, x["SNL"], y["snl"][0], x["SN"], y["snl"][1])
    vpad(dr, x["SNR"], *y["snr"])
    g(L.LI1, x["SN"], y["snr"][0] - LI_ENC, x["SNR"], y["snr"][1] + LI_ENC)
    if not select:                  # SN's stripe between its two pads, without its strips
        g(L.LI1, x["SN"] - H, y["snl"][0], x["SN"] + H, y["snr"][1] + LI_ENC)
    vpad(dr, x["R0"], *y["s_pad"])
    vpad(dr, x["GMP"], *BAND)
    if output:
        vpad(dr, x["GO"], *BAND)
        g(L.LI1, x["MN"], BAND[0], x["GO"], BAND[1])

    # --- met1: M0, M1 and GM's pad on one lane at a kit met1 track
    from ..qa.tracks import track_ys
    lane_m = next(t for t in track_ys(HEIGHT) if BAND[0] - LI_ENC - 1e-9 <= t - d("mcon_size") / 2
                  and t + d("mcon_size") / 2 <= BAND[1] + LI_ENC + 1e-9)
    for k in ("M0", "M1", "GMP"):
        land(dr, x[k], lane_m)
    lane(dr, lane_m, x["M0"], x["GMP"])

    # --- pins: li1 pin squares with labels
    dr.pin("A0", L.LI1, x["A0"], BAND_Y)
    dr.pin("A1", L.LI1, x["A1"], BAND_Y)
    dr.pin("S", L.LI1, x["R0"], r(sum(y["s_pad"]) / 2))
    # without the output inverter the inner inverter's output MN is the cell's output
    dr.pin("X", L.LI1, x["X" if output else "MN"], BAND_Y)
    if not select:
        dr.pin("SN", L.LI1, x["SN"], r(sum(y["snr"]) / 2))
    return dr


def width():
    return _geometry()[1]


def area():
    """Cell area in um^2 (width x row height), as the Liberty and LEF state it."""
    return round(width() * HEIGHT, 4)
