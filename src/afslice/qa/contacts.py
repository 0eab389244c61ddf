"""Single contacts: places where two conductor shapes are joined by one cut only.

A single cut is a yield and resistance risk the paper's layouts avoid where there is room;
this lists them so each one is a decision, not an accident.
"""
from pathlib import Path

import klayout.db as db

from afslice.tech import layers as L
from afslice.views.lef import load_cell, write_atomic

# cut layer name -> (cut, lower conductors, upper conductor). Diffusion is split by poly into
# source/drain pieces: one merged diff shape holds several nodes, so it cannot be one side.
CUTS = [
    ("licon", L.LICON1, ("poly", "sd", "tap"), "li1"),
    ("mcon", L.MCON, ("li1",), "met1"),
    ("via", L.VIA, ("met1",), "met2"),
]
LABELS = {"li1": (L.LI1_LABEL, L.LI1_PIN), "met1": (L.MET1_LABEL, L.MET1_PIN),
          "met2": (L.MET2_LABEL, L.MET2_PIN)}


def _flat_copy(ly, c):
    """A flat copy of the cell, so every shape and label is probed in one circuit."""
    flat = db.Layout()
    flat.dbu = ly.dbu
    top = flat.create_cell(c.name)
    top.copy_tree(c)
    top.flatten(-1, True)
    return flat, top


def _conductors(l2n, flat):
    def layer(spec, name):
        li = flat.find_layer(*spec)
        return l2n.make_layer(li, name) if li is not None else l2n.make_layer(name)
    poly, diff = layer(L.POLY, "poly"), layer(L.DIFF, "diff")
    sd = diff - poly
    l2n.register(sd, "sd")
    cond = {"poly": poly, "sd": sd, "tap": layer(L.TAP, "tap"), "li1": layer(L.LI1, "li1"),
            "met1": layer(L.MET1, "met1"), "met2": layer(L.MET2, "met2")}
    cuts = {name: layer(spec, name) for name, spec, _, _ in CUTS}
    for r in cond.values():
        l2n.connect(r)
    for name, _, lowers, upper in CUTS:
        l2n.connect(cuts[name])
        for lo in lowers:
            l2n.connect(cond[lo], cuts[name])
        l2n.connect(cuts[name], cond[upper])
    for metal, specs in LABELS.items():
        for spec in specs:
            li = flat.find_layer(*spec)
            if li is not None:
                l2n.connect(cond[metal], l2n.make_text_layer(li, f"{metal}_{spec[1]}"))
    return cond, cuts


def single_contacts(gds, cell):
    """[(node, layer, x_um, y_um)] for each pair of conductor shapes joined by exactly one cut.
    node is the net's label name where the net carries one, else 'layer@(x,y)' of the upper
    shape's lower-left corner. Sorted by layer, then position."""
    ly, c = load_cell(gds, cell)
    flat, top = _flat_copy(ly, c)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    cond, cuts = _conductors(l2n, flat)
    l2n.extract_netlist()
    dbu = flat.dbu
    shapes = {k: list(r.merged().each()) for k, r in cond.items()}
    found = []
    for name, _, lowers, upper in CUTS:
        groups = {}
        for cut in cuts[name].merged().each():
            cr = db.Region(cut)
            lo = tuple((k, i) for k in lowers for i, p in enumerate(shapes[k])
                       if not (cr & db.Region(p)).is_empty())
            up = tuple(i for i, p in enumerate(shapes[upper]) if not (cr & db.Region(p)).is_empty())
            if lo and up:  # a cut touching nothing on one side joins nothing
                groups.setdefault((lo, up), []).append(cut)
        for (_, up), members in groups.items():
            if len(members) != 1:
                continue
            centre = members[0].bbox().center()
            net = l2n.probe_net(cuts[name], centre)
            label = net.name if net is not None and net.name else None
            if not label:
                corner = shapes[upper][up[0]].bbox().p1
                label = f"{upper}@({corner.x * dbu:.3f},{corner.y * dbu:.3f})"
            found.append((label, name, round(centre.x * dbu, 3), round(centre.y * dbu, 3)))
    order = {n: i for i, (n, *_rest) in enumerate(CUTS)}
    return sorted(found, key=lambda r: (order[r[1]], r[3], r[2], r[0]))


def contacts_markdown(cell, rows):
    """A short markdown report: one table row per single contact."""
    out = [f"# Single contacts in {cell}", "", f"{len(rows)} single contact(s).", ""]
    if rows:
        out += ["| node | layer | location (um) |", "|---|---|---|"]
        out += [f"| {n} | {layer} | ({x:.3f}, {y:.3f}) |" for n, layer, x, y in rows]
    return "\n".join(out) + "\n"


def write_contacts_report(gds, cell, out):
    """Find the single contacts of CELL and write the markdown report to OUT (atomically)."""
    rows = single_contacts(gds, cell)
    write_atomic(out, contacts_markdown(cell, rows))
    return Path(out), rows
