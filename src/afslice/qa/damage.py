"""Damaged copies of a cell's GDS, for tests that show each sign-off check can fail.

Each function reads SRC, changes cell CELL in one small way and writes DST; the source is
never touched. Boxes and points are in um. A damage that finds nothing to change raises
ValueError: a "damaged" copy identical to the original would make a fault test meaningless.
"""
import klayout.db as db

from afslice.layout import load_cell


def _edit(src, dst, cell, change):
    ly, c = load_cell(src, cell)
    change(ly, c)
    c.write(str(dst))
    return dst


def _box(ly, box):
    return db.Box(db.DBox(*box).to_itype(ly.dbu))


def erase(src, dst, cell, layer, box):
    """Remove everything of LAYER inside BOX (x0, y0, x1, y1): cuts a wire or a gate, or
    deletes a contact cut."""
    def change(ly, c):
        li = ly.layer(*layer)
        before = db.Region(c.begin_shapes_rec(li))
        cut = db.Region(_box(ly, box))
        if (before & cut).is_empty():
            raise ValueError(f"no {layer} inside {box}")
        c.flatten(-1, True)  # our cells are flat already; a hierarchy would keep the shape
        # compute before clearing: a Region built from the cell reads its shapes lazily
        after = (before - cut).merged()
        kept = list(after.each())
        c.shapes(li).clear()
        for p in kept:
            c.shapes(li).insert(p)
    return _edit(src, dst, cell, change)


def add(src, dst, cell, layer, box):
    """Draw one more rectangle of LAYER (e.g. widen a strip towards its neighbour)."""
    def change(ly, c):
        li = ly.layer(*layer)
        r = db.Region(_box(ly, box))
        if (r - db.Region(c.begin_shapes_rec(li))).is_empty():
            raise ValueError(f"{box} adds nothing to {layer}")
        c.shapes(li).insert(r)
    return _edit(src, dst, cell, change)


def move_pin(src, dst, cell, text, pin_layer, label_layer, x, y):
    """Move pin TEXT (its label and the pin-purpose shape under it) so both sit at (x, y):
    the pin name then lands on whatever net is drawn there."""
    def change(ly, c):
        lab, pin = ly.layer(*label_layer), ly.layer(*pin_layer)
        texts = [s for s in c.shapes(lab).each() if s.is_text() and s.text_string == text]
        if len(texts) != 1:
            raise ValueError(f"{len(texts)} labels {text!r} on {label_layer}")
        t = texts[0]
        at = t.dtext.position()
        d = db.DVector(x - at.x, y - at.y)
        under = [s for s in c.shapes(pin).each() if s.dbbox().contains(at)]
        if not under:
            raise ValueError(f"no {pin_layer} shape under label {text!r}")
        for s in under + [t]:
            s.transform(db.DTrans(d))
    return _edit(src, dst, cell, change)


def swap_labels(src, dst, cell, a, b, label_layer):
    """Exchange the names of pin labels A and B (each exactly once on LABEL_LAYER): the two
    nets keep their shapes and swap their pin names, as a pin wired to the wrong net."""
    def change(ly, c):
        lab = ly.layer(*label_layer)
        found = {t: [s for s in c.shapes(lab).each() if s.is_text() and s.text_string == t]
                 for t in (a, b)}
        for t, shapes in found.items():
            if len(shapes) != 1:
                raise ValueError(f"{len(shapes)} labels {t!r} on {label_layer}")
        for t, other in ((a, b), (b, a)):
            s = found[t][0]
            s.text = db.Text(other, s.text.trans)
    return _edit(src, dst, cell, change)


def break_cout_cin(src, dst, cell, how, abut=None, gap=0.005):
    """Write DST: the abutment pair of CELL from SRC (afslice.chain: two copies abutted, the
    first's OUT meeting the second's IN, ABUT = (OUT, IN), by default the cell module's)
    with that join broken, HOW:

    "apart": the second copy one site (0.46 um) further right, as a placement off by a site:
             neither the stub nor the rails meet;
    "cut":   the joining metal cut by GAP um at the boundary: the second copy's IN met1 within
             GAP of its left edge removed, the rest of the pair as abutted.
    """
    from afslice import cells, chain
    from afslice.cells.row import SITE
    from afslice.layout import cell_box
    from afslice.tech import layers as L
    abut = abut or cells.circuit(cell).ABUT
    if how == "apart":
        return chain.pair_layout(src, cell, dst, abut, gap=SITE)
    if how != "cut":
        raise ValueError(f"break_cout_cin: {how!r} is neither 'apart' nor 'cut'")
    stub, dbu = chain.edge_stub(src, cell, abut[1], "left", gap)
    chain.pair_layout(src, cell, dst, abut)
    ly, c = load_cell(src, cell)
    cut = stub.moved(cell_box(ly, c).width(), 0)

    def change(ly, top):
        for layer in (L.MET1, L.MET1_PIN):
            li = ly.find_layer(*layer)
            if li is None:
                continue
            after = (db.Region(top.shapes(li)) - cut).merged()
            kept = list(after.each())
            top.shapes(li).clear()
            for p in kept:
                top.shapes(li).insert(p)
    return _edit(dst, dst, cell + chain.SUFFIX, change)


def _shape_at(ly, c, layer, box):
    """The first shape of LAYER in C whose box is exactly BOX (um); ValueError if none (a
    drawing that has moved on: the planted fault no longer lands where it was meant to)."""
    li = ly.find_layer(*layer)
    want = db.Box(db.DBox(*box).to_itype(ly.dbu))
    hits = [] if li is None else [s for s in c.shapes(li).each() if s.box == want]
    if not hits:
        raise ValueError(f"no {layer} shape {box} in {c.name}")
    return hits[0]


def move_shape(src, dst, cell, layer, box, dx, dy):
    """Move one shape of LAYER, the one drawn as BOX, by (DX, DY) um: a shape off by a
    step, as a layout mutation makes it (of two identical shapes, one moves)."""
    def change(ly, c):
        _shape_at(ly, c, layer, box).transform(db.DTrans(db.DVector(dx, dy)))
    return _edit(src, dst, cell, change)


def delete_shape(src, dst, cell, layer, box):
    """Delete the shape of LAYER drawn as BOX."""
    def change(ly, c):
        c.shapes(ly.find_layer(*layer)).erase(_shape_at(ly, c, layer, box))
    return _edit(src, dst, cell, change)
