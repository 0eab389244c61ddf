"""Which check tests each rule of the table on a cell, shown by planted cases.

For every rule of src/afslice/tech/rules.csv a probe draws a small structure with the rule's
one dimension set to a value D and everything else well clear of its own limit, as a cell
carries it (areaid.standardc over it, implants and wells as a cell draws them). Each probe is
drawn at the rule's limit and one grid step past it (a size rule: under and over), all of
them in one flat layout far apart; Magic's drc(full), the kit's KLayout deck and the
project's own deck (src/afslice/tech/afslice.drc) each run once on it. A tool tests a rule
when the case past the limit carries an error of the tool that the case at the limit does
not (a lone structure always carries some: latch-up, nwell taps); the names it gives are the
table's entries.

    afslice rules            -> docs/rules.md (the coverage table)
"""
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from afslice.tech import layers as L
from afslice.tech.rules import GRID, RULES
from afslice.tools import ToolError, klayout_drc, magic

# Probes sit this far apart: further than any rule's reach, so no two interact.
PITCH = 8.0
# Space every probe leaves around what it tests (> every spacing rule of the table).
CLEAR = 0.5


def r3(v):
    return round(v, 3)


def box(layer, x0, y0, x1, y1):
    return (layer, (r3(x0), r3(y0), r3(x1), r3(y1)))


def grown(shape, layer, e):
    """A box of LAYER around SHAPE's box, E wider on every side."""
    x0, y0, x1, y1 = shape[1]
    return box(layer, x0 - e, y0 - e, x1 + e, y1 + e)


def dv(key):
    return RULES[key].drawn


# ---- building blocks, each at the table's drawn values (plus a little where a block's
# ---- neighbour is not what the probe tests) -------------------------------------------
IMPL = dv("impl_encl_diff") + 0.07       # implant round a diff or tap
WELL = dv("nwell_encl_pdiff") + 0.1      # nwell round a p diff or n tap
LIC = dv("licon_size")


def ndiff(x0, y0, x1, y1):
    d = box(L.DIFF, x0, y0, x1, y1)
    return [d, grown(d, L.NSDM, IMPL)]


def ptap(x0, y0, x1, y1):
    t = box(L.TAP, x0, y0, x1, y1)
    return [t, grown(t, L.PSDM, IMPL)]


def cut(layer, x, y, w=None, h=None):
    """A contact cut of LAYER with its lower left corner at (x, y), W x H (default: the
    table's size of that cut)."""
    size = {L.LICON1: LIC, L.MCON: dv("mcon_size"), L.VIA: dv("via_size")}[layer]
    return box(layer, x, y, x + (w or size), y + (h or size))


def li_over(c, e=0.1):
    """li1 round a cut C, E on every side (> li.5's 0.085; area well above li.6)."""
    return grown(c, L.LI1, e)


def diff_contact(x, y):
    """A licon at (x, y) with its li1."""
    c = cut(L.LICON1, x, y)
    return [c, li_over(c)]


def poly_contact(x, y, npc=None):
    """A poly licon at (x, y): its poly pad, npc round it (NPC: the npc box, else the
    table's enclosure plus 0.05) and li1."""
    c = cut(L.LICON1, x, y)
    e = dv("poly_encl_licon_2side") + 0.05
    return [c, grown(c, L.POLY, e), npc or grown(c, L.NPC, dv("npc_encl_polylicon") + 0.05),
            li_over(c)]


def nfet(x, y, w=0.65, l=None, left=None, right=None, top=None, bottom=None):
    """An nfet_01v8: diff from (x, y), W tall; the gate L wide after LEFT of diff, RIGHT of
    diff after it; poly TOP above and BOTTOM below the diff. Returns (shapes, gate box)."""
    l = l or dv("gate_length")
    left = dv("diff_ext_poly") if left is None else left
    right = dv("diff_ext_poly") if right is None else right
    top = dv("poly_endcap") if top is None else top
    bottom = dv("poly_endcap") if bottom is None else bottom
    gx = x + left
    shapes = ndiff(x, y, gx + l + right, y + w) + [box(L.POLY, gx, y - bottom, gx + l, y + w + top)]
    return shapes, (gx, y, gx + l, y + w)


def two_side(c, outer, side, ends):
    """OUTER round cut C: SIDE on its left and right, ENDS above and below."""
    x0, y0, x1, y1 = c[1]
    return box(outer, x0 - side, y0 - ends, x1 + side, y1 + ends)


def encl_left(c, outer, left, rest):
    """OUTER round cut C: LEFT on its left side, REST on the other three."""
    x0, y0, x1, y1 = c[1]
    return box(outer, x0 - left, y0 - rest, x1 + rest, y1 + rest)


# ---- the probes: rule key -> draw(d, ref) -----------------------------------------------
@dataclass(frozen=True)
class Probe:
    key: str
    draw: object                 # (d, ref) -> [(layer, box)]: the rule's dimension set to D
    scale: float = 1.0           # the rule's value is D * SCALE (an area rule: D is a length)
    exact: bool = False          # a size: one step over fails as well as one step under
    what: str = ""               # what D is, where the rule's own words do not say


PROBES = {}


def probe(key, scale=1.0, exact=False, what=""):
    def add(fn):
        PROBES[key] = Probe(key, fn, scale, exact, what)
        return fn
    return add


@probe("diff_width")
def _(d, ref):
    return ndiff(0, 0, d, 1.0)


@probe("channel_width", what="the gate's width along its poly")
def _(d, ref):
    return nfet(0, 0, w=d)[0]


@probe("diff_space")
def _(d, ref):
    return ndiff(0, 0, 0.6, 1.0) + ndiff(0.6 + d, 0, 1.2 + d, 1.0)


@probe("nwell_encl_pdiff", what="on the diff's left side")
def _(d, ref):
    d0 = box(L.DIFF, 0, 0, 0.6, 0.6)
    return [d0, grown(d0, L.PSDM, IMPL), box(L.NWELL, -d, -0.5, 1.1, 1.1)]


@probe("ndiff_to_nwell")
def _(d, ref):
    return ndiff(0, 0, 0.6, 0.6) + [box(L.NWELL, 0.6 + d, -0.4, 0.6 + d + 1.0, 1.0)]


@probe("nwell_width")
def _(d, ref):
    return [box(L.NWELL, 0, 0, d, 2.0)]


@probe("hvtp_width")
def _(d, ref):
    return [box(L.NWELL, -0.5, -0.5, d + 0.5, 1.5), box(L.HVTP, 0, 0, d, 1.0)]


@probe("hvtp_encl_pfet", what="on the gate's left side")
def _(d, ref):
    shapes, g = nfet(0, 0)
    shapes = [s for s in shapes if s[0] != L.NSDM]
    dif = [s for s in shapes if s[0] == L.DIFF][0]
    return shapes + [grown(dif, L.PSDM, IMPL), grown(dif, L.NWELL, WELL),
                     box(L.HVTP, g[0] - d, g[1] - 0.3, g[2] + 0.3, g[3] + 0.3)]


@probe("gate_length")
def _(d, ref):
    return nfet(0, 0, l=d)[0]


@probe("poly_field_to_diff")
def _(d, ref):
    return ndiff(0, 0, 0.6, 1.0) + [box(L.POLY, 0.6 + d, 0, 0.9 + d, 1.0)]


@probe("diff_ext_poly", what="on the gate's right side")
def _(d, ref):
    return nfet(0, 0, right=d)[0]


@probe("poly_endcap", what="above the diff")
def _(d, ref):
    return nfet(0, 0, top=d)[0]


@probe("npc_to_gate", what="an npc box on the gate's poly above the diff")
def _(d, ref):
    shapes, g = nfet(0, 0, top=1.0)
    return shapes + [box(L.NPC, g[0] - 0.2, g[3] + d, g[2] + 0.2, g[3] + 1.1)]


@probe("impl_encl_diff", what="nsdm on the diff's left side")
def _(d, ref):
    d0 = box(L.DIFF, 0, 0, 0.6, 0.6)
    return [d0, box(L.NSDM, -d, -IMPL, 0.6 + IMPL, 0.6 + IMPL)]


@probe("licon_size", exact=True, what="a diff licon's width")
def _(d, ref):
    return ndiff(0, 0, 0.6, 0.6) + [cut(L.LICON1, 0.2, 0.2, w=d), box(L.LI1, 0.1, 0.1, 0.5, 0.5)]


@probe("licon_space", what="two diff licons")
def _(d, ref):
    a, b = cut(L.LICON1, 0.2, 0.2), cut(L.LICON1, 0.2 + LIC + d, 0.2)
    return ndiff(0, 0, 0.6 + LIC + d, 0.6) + [a, b, box(L.LI1, 0.1, 0.1, 0.5 + LIC + d, 0.5)]


@probe("diff_encl_licon", what="on the licon's left side")
def _(d, ref):
    c = cut(L.LICON1, 0, 0)
    return [c, li_over(c)] + ndiff(*encl_left(c, L.DIFF, d, 0.1)[1])


@probe("poly_encl_licon", what="on the licon's left side")
def _(d, ref):
    c = cut(L.LICON1, 0, 0)
    return [c, li_over(c), encl_left(c, L.POLY, d, 0.1), grown(c, L.NPC, 0.2)]


@probe("poly_encl_licon_2side", what="above and below the licon, its sides one step under")
def _(d, ref):
    c = cut(L.LICON1, 0, 0)
    return [c, li_over(c), two_side(c, L.POLY, r3(ref - GRID), d), grown(c, L.NPC, 0.2)]


@probe("licon_to_gate", what="a source licon to its gate")
def _(d, ref):
    e = dv("diff_encl_licon_2side")
    shapes, g = nfet(0, 0, left=r3(e + LIC + d))
    return shapes + diff_contact(e, 0.24)


@probe("npc_to_difflicon", what="an npc box right of a diff licon")
def _(d, ref):
    c = cut(L.LICON1, 0.2, 0.2)
    npc = box(L.NPC, c[1][2] + d, -0.3, c[1][2] + d + 0.5, 0.9)
    return ndiff(0, 0, 0.2 + LIC + 0.07, 0.6) + [c, li_over(c), npc]


@probe("polylicon_to_diff")
def _(d, ref):
    shapes = poly_contact(0, 0)
    return shapes + ndiff(LIC + d, -0.3, LIC + d + 0.6, 0.47)


@probe("polylicon_to_psdm")
def _(d, ref):
    return poly_contact(0, 0) + [box(L.PSDM, LIC + d, -0.4, LIC + d + 0.6, 0.57)]


@probe("npc_encl_polylicon", what="on the licon's left side")
def _(d, ref):
    c = cut(L.LICON1, 0, 0)
    return poly_contact(0, 0, npc=encl_left(c, L.NPC, d, 0.15))


@probe("li_encl_licon", what="above and below a diff licon, its sides one step under")
def _(d, ref):
    c = cut(L.LICON1, 0, 0)
    return [c, two_side(c, L.LI1, r3(ref - GRID), d)] + ndiff(*grown(c, L.DIFF, 0.1)[1])


@probe("li_area", scale=0.17, what="a 0.17 um wide li1 strip's length")
def _(d, ref):
    return [box(L.LI1, 0, 0, 0.17, d)]


@probe("m1_area", scale=0.2, what="a 0.2 um wide met1 strip's length")
def _(d, ref):
    return [box(L.MET1, 0, 0, 0.2, d)]


@probe("nwell_encl_ntap", what="on the tap's left side")
def _(d, ref):
    t = box(L.TAP, 0, 0, 0.6, 0.6)
    well = box(L.NWELL, -d, -0.5, 1.1, 1.1)
    return [t, grown(t, L.NSDM, IMPL), well] + diff_contact(0.215, 0.215)


@probe("ptap_to_nwell")
def _(d, ref):
    return (ptap(0, 0, 0.6, 0.6) + diff_contact(0.215, 0.215)
            + [box(L.NWELL, 0.6 + d, -0.4, 1.6 + d, 1.0)])


@probe("impl_encl_tap", what="psdm on the tap's left side")
def _(d, ref):
    t = box(L.TAP, 0, 0, 0.6, 0.6)
    return [t, box(L.PSDM, -d, -IMPL, 0.6 + IMPL, 0.6 + IMPL)] + diff_contact(0.215, 0.215)


@probe("impl_to_opposite", what="nsdm to a p tap, psdm and nsdm abutting")
def _(d, ref):
    t = box(L.TAP, 0, 0, 0.6, 0.6)
    return [t, box(L.PSDM, -IMPL, -IMPL, 0.6 + d, 0.6 + IMPL),
            box(L.NSDM, 0.6 + d, -IMPL, 1.4 + d, 0.6 + IMPL)] + diff_contact(0.215, 0.215)


# widths, spaces and cut enclosures of one layer alone, each the same structure on its layer
def _width(layer):
    return lambda d, ref: [box(layer, 0, 0, d, 1.0)]


def _space(layer, w):
    return lambda d, ref: [box(layer, 0, 0, w, 1.0), box(layer, w + d, 0, 2 * w + d, 1.0)]


def _cut_size(cut_layer, below, above):
    """A cut of CUT_LAYER D wide, BELOW and ABOVE 0.15 round it."""
    def draw(d, ref):
        c = cut(cut_layer, 0, 0, w=d)
        return [c, grown(c, below, 0.15), grown(c, above, 0.15)]
    return draw


def _cut_space(cut_layer, below, above):
    """Two cuts of CUT_LAYER D apart, BELOW and ABOVE 0.12 round both."""
    def draw(d, ref):
        a = cut(cut_layer, 0, 0)
        b = cut(cut_layer, a[1][2] + d, 0)
        return [a, b, box(below, -0.12, -0.12, b[1][2] + 0.12, b[1][3] + 0.12),
                box(above, -0.12, -0.12, b[1][2] + 0.12, b[1][3] + 0.12)]
    return draw


def _licon_2side(island):
    """A licon in an ISLAND (ndiff or ptap) D above and below it, its sides one step under
    the rule."""
    def draw(d, ref):
        c = cut(L.LICON1, 0, 0)
        return [c, li_over(c)] + island(*two_side(c, L.DIFF, r3(ref - GRID), d)[1])
    return draw


def _encl(cut_layer, outer, other, two=False):
    """OUTER round a cut of CUT_LAYER: D on its left side (TWO: above and below it, its sides
    one step under the rule), OTHER 0.12 round it on every side."""
    def draw(d, ref):
        c = cut(cut_layer, 0, 0)
        o = two_side(c, outer, r3(ref - GRID), d) if two else encl_left(c, outer, d, 0.12)
        return [c, o, grown(c, other, 0.12)]
    return draw


probe("diff_encl_licon_2side", what="above and below the licon, its sides one step under")(
    _licon_2side(ndiff))
probe("tap_encl_licon_2side", what="above and below a p tap's licon, its sides one step under")(
    _licon_2side(ptap))
for _key, _layer in (("npc_width", L.NPC), ("li_width", L.LI1), ("m1_width", L.MET1),
                     ("m2_width", L.MET2)):
    probe(_key)(_width(_layer))
for _key, _layer, _w, _what in (("poly_space", L.POLY, 0.3, ""), ("npc_space", L.NPC, 0.5, ""),
                                ("impl_space", L.NSDM, 0.5, "two nsdm boxes"),
                                ("li_space", L.LI1, 0.4, ""), ("m1_space", L.MET1, 0.4, ""),
                                ("m2_space", L.MET2, 0.4, "")):
    probe(_key, what=_what)(_space(_layer, _w))
for _cut, _name, _below, _above in ((L.MCON, "an mcon", L.LI1, L.MET1),
                                    (L.VIA, "a via", L.MET1, L.MET2)):
    _key = "mcon" if _cut == L.MCON else "via"
    probe(f"{_key}_size", exact=True, what=f"{_name}'s width")(_cut_size(_cut, _below, _above))
    probe(f"{_key}_space")(_cut_space(_cut, _below, _above))
for _key, _cut, _outer, _other, _two in (
        ("li_encl_mcon", L.MCON, L.LI1, L.MET1, False),
        ("m1_encl_mcon", L.MCON, L.MET1, L.LI1, False),
        ("m1_encl_mcon_2side", L.MCON, L.MET1, L.LI1, True),
        ("m1_encl_via", L.VIA, L.MET1, L.MET2, False),
        ("m1_encl_via_2side", L.VIA, L.MET1, L.MET2, True),
        ("m2_encl_via", L.VIA, L.MET2, L.MET1, False),
        ("m2_encl_via_2side", L.VIA, L.MET2, L.MET1, True)):
    _name = "mcon" if _cut == L.MCON else "via"
    probe(_key, what=f"above and below the {_name}, its sides one step under" if _two
          else f"on the {_name}'s left side")(_encl(_cut, _outer, _other, _two))


# ---- the cases --------------------------------------------------------------------------
@dataclass(frozen=True)
class Case:
    key: str
    side: str            # "at", "under" or "over"
    basis: str           # "min" (the kit's minimum) or "drawn" (minimum plus margin)
    d: float             # the probe's dimension

    @property
    def name(self):
        return f"p_{self.key}_{self.basis}_{self.side}"


def value_d(key, value):
    """The probe dimension that gives rule KEY the value VALUE, on the grid."""
    p = PROBES[key]
    return r3(round(value / p.scale / GRID) * GRID)


def cases(basis="min", keys=None):
    """Each rule's cases on BASIS: at its value, one grid step under, and for a size one
    step over."""
    out = []
    for key in keys or [k for k in RULES if k in PROBES]:
        r = RULES[key]
        d = value_d(key, getattr(r, basis))
        out.append(Case(key, "at", basis, d))
        out.append(Case(key, "under", basis, r3(d - GRID)))
        if PROBES[key].exact:
            out.append(Case(key, "over", basis, r3(d + GRID)))
    return out


def shapes(case):
    r = RULES[case.key]
    return PROBES[case.key].draw(case.d, getattr(r, case.basis))


def layout(items, path, top="rule_probes"):
    """Write ITEMS [(label, shapes)] into PATH as one flat cell TOP, each at its own place
    inside an areaid.standardc box (the marker every cell carries). Returns {label: its
    frame (x0, y0, x1, y1) in um}."""
    ly = db.Layout()
    ly.dbu = 0.001
    c = ly.create_cell(top)
    frames = {}
    per_row = 12
    for i, (label, sh) in enumerate(items):
        ox, oy = (i % per_row) * PITCH, (i // per_row) * PITCH
        for layer, (x0, y0, x1, y1) in sh:
            c.shapes(ly.layer(*layer)).insert(db.DBox(x0 + ox, y0 + oy, x1 + ox, y1 + oy))
        bb = db.DBox()
        for _, b in sh:
            bb += db.DBox(*b)
        if bb.width() > PITCH - 3.0 or bb.height() > PITCH - 3.0:
            raise ValueError(f"probe {label} is {bb.width():.2f} x {bb.height():.2f} um: "
                             f"too large for the {PITCH} um pitch")
        frame = (r3(bb.left + ox - 1.0), r3(bb.bottom + oy - 1.0), r3(bb.right + ox + 1.0),
                 r3(bb.top + oy + 1.0))
        c.shapes(ly.layer(*L.AREAID_SC)).insert(db.DBox(*frame))
        frames[label] = frame
    ly.write(str(path))
    return frames


# ---- the runs and the table ------------------------------------------------------------
TOP = "rule_probes"
# (tool, the cases it is judged on): Magic and the kit's deck against the kit's minima, the
# own deck against the table's drawn values
TOOLS = (("magic", "min"), ("deck", "min"), ("own", "drawn"))
TOOL_TITLES = {"magic": "Magic drc(full)", "deck": "kit deck (sky130A_mr.drc)",
               "own": "own deck (afslice.drc)"}


@dataclass
class Coverage:
    """What each tool found on each rule's cases."""
    found: dict          # (tool, key, side) -> sorted names the tool gives the case past the
                         # limit that the case at it does not carry (side "at": its names)
    words: dict          # the kit deck's rule name -> its own words (the condition included)

    def names(self, tool, key, side):
        return self.found[(tool, key, side)]

    def sides(self, key):
        return ("under", "over") if PROBES[key].exact else ("under",)

    def tests(self, tool, key):
        """'all' when TOOL fails every side past KEY's limit, 'some' when only some, ''."""
        hit = [bool(self.names(tool, key, s)) for s in self.sides(key)]
        return "all" if all(hit) else "some" if any(hit) else ""


def _where(frames, items, what):
    """{case: Counter of rule names} of ITEMS [(rule, x, y)], each in the frame it lies in;
    an item in no frame is an error (the probes are far apart: it cannot be placed)."""
    out = {c: Counter() for c in frames}
    for rule, x, y in items:
        hit = [c for c, (x0, y0, x1, y1) in frames.items() if x0 <= x <= x1 and y0 <= y <= y1]
        if len(hit) != 1:
            raise ToolError(f"{what}: an error of {rule} at ({x}, {y}) lies in {len(hit)} probes")
        out[hit[0]][rule] += 1
    return out


def run(folder, keys=None):
    """Every probe (KEYS, default all) at the kit's minimum and at the drawn value, at the
    limit and one step past, in FOLDER/rule_probes.gds; each tool once on it. Returns the
    Coverage and the frames."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    every = cases("min", keys) + cases("drawn", keys)
    gds = folder / f"{TOP}.gds"
    frames = layout([(c, shapes(c)) for c in every], gds)
    results = {"magic": magic.drc(gds, TOP, folder / "magic"),
               "deck": klayout_drc.drc(gds, TOP, folder / "deck"),
               "own": klayout_drc.own(gds, TOP, folder / "own")}
    found = {}
    for tool, basis in TOOLS:
        per = _where(frames, results[tool].items, f"{gds} ({tool})")
        at = {c.key: per[c] for c in every if c.basis == basis and c.side == "at"}
        for c in every:
            if c.basis != basis:
                continue
            if c.side == "at":
                found[(tool, c.key, "at")] = sorted(per[c])
            else:
                found[(tool, c.key, c.side)] = sorted(n for n, k in per[c].items()
                                                      if k > at[c.key][n])
    words = klayout_drc.descriptions(folder / "deck" / f"{TOP}.lyrdb")
    return Coverage(found, words), frames


def _cell(names, tool):
    if not names:
        return "-"
    if tool == "magic":      # Magic's reason, its rule in parentheses at the end
        return "; ".join(names)
    return ", ".join(f"`{n}`" for n in names)


def markdown(cov):
    """docs/rules.md: every rule of the table, which tool fails its case one step past the
    limit, and the counts."""
    keys = [k for k in RULES if k in PROBES]
    count = {t: sum(1 for k in keys if cov.tests(t, k) == "all") for t, _ in TOOLS}
    part = {t: sum(1 for k in keys if cov.tests(t, k) == "some") for t, _ in TOOLS}
    kit = [k for k in keys if any(cov.tests(t, k) == "all" for t in ("magic", "deck"))
           or all(any(cov.names(t, k, s) for t in ("magic", "deck")) for s in cov.sides(k))]
    alone = [k for k in keys if k not in kit]
    none = [k for k in keys if not all(any(cov.names(t, k, s) for t, _ in TOOLS)
                                       for s in cov.sides(k))]
    deck_seen = sorted({n for k in keys for s in cov.sides(k) for n in cov.names("deck", k, s)})
    lines = [
        "# Which check tests each rule of the table",
        "",
        "Written by `afslice rules` (`make rules`) from src/afslice/tech/rules.csv and the",
        "decks' own runs; tests/test_rules.py writes it again and compares.",
        "",
        "Each rule has a probe (src/afslice/qa/coverage.py): a small structure, drawn as a cell",
        "carries it (areaid.standardc over it, implants and wells as the cells draw them), with",
        "the rule's one dimension at the limit and one 5 nm grid step past it (a size: under",
        "and over). All probes lie far apart in one layout, and each tool runs once on it:",
        "Magic's drc(full) and the kit's KLayout deck (feol, beol and offgrid on) on the cases",
        "at the kit's minimum, the project's own deck (src/afslice/tech/afslice.drc) on the cases",
        "at the table's drawn value. A cell names what the tool reports on the case past the",
        "limit that it does not report on the case at it; '-': nothing, the tool passes it.",
        "",
        f"**{len(keys)} rules.** "
        + ("Past its limit, every side of every rule fails at least one tool." if not none
           else f"{len(none)} are tested by no tool on some side: "
           + ", ".join(RULES[k].rule for k in none) + "."),
        "",
        "| | tests every side | tests some sides |",
        "|---|---|---|",
    ]
    lines += [f"| {TOOL_TITLES[t]} | {count[t]} | {part[t]} |" for t, _ in TOOLS]
    lines += [
        "",
        f"Magic and the kit's deck together test {len(kit)} of them on every side; the own deck"
        f" is all that tests the other {len(alone)}: "
        + ", ".join(f"{RULES[k].rule}" for k in alone) + ".",
        "",
        "| rule | what | min | drawn | past the limit | "
        + " | ".join(TOOL_TITLES[t] for t, _ in TOOLS) + " |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for k in keys:
        r, p = RULES[k], PROBES[k]
        what = r.what + (f" ({p.what})" if p.what else "")
        for s in cov.sides(k):
            lines.append(f"| {r.rule} | {what} | {r.min:g} | {r.drawn:g} | {s} | "
                         + " | ".join(_cell(cov.names(t, k, s), t) for t, _ in TOOLS) + " |")
    lines += [
        "",
        "## The kit deck's rules that fired, as its report describes them",
        "",
        "Each line quotes the description the deck's report gives the rule's category, as",
        "written in sky130A_mr.drc (its advice included). The condition under which the deck",
        "checks a rule is in it: 'in periphery' is outside areaid.core (81/2), which no cell",
        "carries, so on a cell it always applies.",
        "",
    ]
    missing = [n for n in deck_seen if n not in cov.words]
    if missing:
        raise ToolError(f"the kit deck's report describes no category {', '.join(missing)}")
    lines += [f'- `{n}`: "{cov.words[n]}"' for n in deck_seen]
    return "\n".join(lines) + "\n"
