"""Single contacts: places where two conductor shapes are joined by one cut only.

A single cut is a yield and resistance risk the paper's layouts avoid where there is room;
this lists them so each one is a decision, not an accident.
"""
from pathlib import Path

import klayout.db as db

from afslice.layout import load_cell
from afslice.tools import write_atomic
from afslice.views.nets import CUTS, connectivity

def single_contacts(gds, cell):
    """[(node, layer, x_um, y_um)] for each pair of conductor shapes joined by exactly one cut.
    node is the net's label name where the net carries one, else 'layer@(x,y)' of the upper
    shape's lower-left corner. Sorted by layer, then position."""
    ly, c = load_cell(gds, cell)
    l2n, flat, cond, cuts = connectivity(ly, c)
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
