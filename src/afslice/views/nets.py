"""Connectivity of a drawn cell, by KLayout's LayoutToNetlist: poly, source/drain diffusion,
tap, li1, met1 and met2 joined through licon, mcon and via, nets named by the pin labels.
Used by the single-contact QA and by the LEF's antenna areas.
"""
import klayout.db as db

from afslice.tech import layers as L

# cut layer name -> (cut, lower conductors, upper conductor). Diffusion is split by poly into
# source/drain pieces: one merged diff shape holds several nodes, so it cannot be one side.
CUTS = [
    ("licon", L.LICON1, ("poly", "sd", "tap"), "li1"),
    ("mcon", L.MCON, ("li1",), "met1"),
    ("via", L.VIA, ("met1",), "met2"),
]
LABELS = {"li1": (L.LI1_LABEL, L.LI1_PIN), "met1": (L.MET1_LABEL, L.MET1_PIN),
          "met2": (L.MET2_LABEL, L.MET2_PIN)}


def flat_copy(ly, c):
    """A flat copy of the cell, so every shape and label is probed in one circuit."""
    flat = db.Layout()
    flat.dbu = ly.dbu
    top = flat.create_cell(c.name)
    top.copy_tree(c)
    top.flatten(-1, True)
    return flat, top


def conductors(l2n, flat):
    """Register the conductor and cut layers of FLAT in L2N and how they connect."""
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


def connectivity(ly, c):
    """(LayoutToNetlist with its netlist extracted, the flat layout, conductor layers,
    cut layers) of cell C."""
    flat, top = flat_copy(ly, c)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, top, []))
    cond, cuts = conductors(l2n, flat)
    l2n.extract_netlist()
    return l2n, flat, cond, cuts


def antenna_areas(ly, c):
    """{net name: (gate area, diffusion area)} in um^2 for every labelled net: the poly over
    diffusion whose poly is on the net, and the source/drain diffusion joined to it. On the
    kit's xor2_1 this gives the kit LEF's ANTENNAGATEAREA 0.495 (A, B) and ANTENNADIFFAREA
    0.8005 (X)."""
    l2n, flat, cond, _ = connectivity(ly, c)
    top = flat.top_cell()
    li = flat.find_layer(*L.DIFF)
    diff = db.Region(top.begin_shapes_rec(li)) if li is not None else db.Region()
    a = flat.dbu ** 2
    out = {}
    circuit = next(l2n.netlist().each_circuit_top_down(), None)
    for net in (circuit.each_net() if circuit else ()):
        if not net.name:
            continue
        gate = (l2n.shapes_of_net(net, cond["poly"], True) & diff).area() * a
        sd = l2n.shapes_of_net(net, cond["sd"], True).area() * a
        g, s = out.get(net.name, (0.0, 0.0))
        out[net.name] = (g + gate, s + sd)
    return out
