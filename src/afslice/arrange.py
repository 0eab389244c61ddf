"""Test arrangements for DRC: a lone cell shows tap and latch-up faults in Magic's full DRC
(TOOLCHAIN.md), so cells are checked as a library user places them: between the kit's
tapvpwrvgnd_1 taps, in an abutment array (the cell beside itself and mirrored, and a
flipped second row sharing the VPWR rail), and beside every kit cell of one row.

Kit cells are copied from the kit GDS into the build folder only, as placed instances.
"""
from pathlib import Path

import klayout.db as db

from .cells.row import HEIGHT
from .layout import cell_box, load_cell
from .tools import KIT_LIB, ToolError, kit_view

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_PREFIX = f"{KIT_LIB}__"


def arrangements(gds, cell, outdir):
    """Write OUTDIR/<cell>_tapped.gds and OUTDIR/<cell>_array.gds (flat); return both paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly, c = load_cell(gds, cell)
    _, kit_tap = load_cell(kit_view("gds"), TAP)
    t = ly.create_cell(TAP)
    t.copy_tree(kit_tap)
    # the abutment box (prBoundary; the kit tap carries it as areaid.standardc)
    w, wt = cell_box(ly, c).width(), cell_box(ly, t).width()
    h = round(HEIGHT / ly.dbu)

    def place(top, child, x, mirror_x=False, flip_row=False, row=0):
        # mirror_x: the cell's mirror image (M90), shifted back onto its box
        # flip_row: the row above, flipped about its bottom edge (the shared VPWR rail)
        y = row * h
        if flip_row:
            tr = db.Trans(db.Trans.R180, db.Vector(x + _w(child), y + h)) if mirror_x else \
                db.Trans(db.Trans.M0, db.Vector(x, y + h))
        else:
            tr = db.Trans(db.Trans.M90, db.Vector(x + _w(child), y)) if mirror_x else \
                db.Trans(db.Vector(x, y))
        top.insert(db.CellInstArray(child.cell_index(), tr))

    def _w(child):
        return w if child.cell_index() == c.cell_index() else wt

    tapped = ly.create_cell(f"{cell}_tapped")
    place(tapped, t, 0)
    place(tapped, c, wt)
    place(tapped, t, wt + w)
    array = ly.create_cell(f"{cell}_array")
    for row, flip in ((0, False), (1, True)):
        xs = 0
        for child, mir in ((t, False), (c, False), (c, False), (c, True), (t, False)):
            place(array, child, xs, mirror_x=mir, flip_row=flip, row=row)
            xs += _w(child)
    return _write_flat(ly, (tapped, array), outdir)


def _write_flat(ly, tops, outdir):
    """Each of TOPS flattened and written alone to OUTDIR/<its name>.gds; their paths."""
    out = []
    for top in tops:
        top.flatten(-1, True)
        path = outdir / f"{top.name}.gds"
        opt = db.SaveLayoutOptions()
        opt.select_cell(top.cell_index())
        ly.write(str(path), opt)
        out.append(path)
    return tuple(out)


# Every kit cell of one row beside the cell: the kit's cells were drawn to abut each
# other, and some carry shapes near their edges (an npc stepped in from the edge above
# the kit's band, conb_1's npc 0.255 from its sides) that only a neighbour shows.
KIT_SIDES = 4          # each kit cell meets the cell four times: its right side and its
                       # left side against the cell's left edge and against its right edge


def kit_neighbours(gds, cell, outdir):
    """Write OUTDIR/<cell>_kit.gds: every single-height kit cell K placed K | cell | K and
    K | mirrored cell | K, two rows apart (flat), and OUTDIR/kit_alone.gds: every such K
    once (flat), whose faults are the kit's own: the cell's are what the first has beyond
    KIT_SIDES times the second's. Returns the two paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly, c = load_cell(gds, cell)
    kit_ly, _ = load_cell(kit_view("gds"), TAP)
    h = round(HEIGHT / ly.dbu)
    w = cell_box(ly, c).width()
    kits = []
    for k in sorted(kit_ly.each_cell(), key=lambda k: k.name):
        if k.name.startswith(KIT_PREFIX) and not k.name == c.name:
            try:
                box = cell_box(kit_ly, k)
            except ToolError:
                continue
            if box.height() == h and box.left == 0 and box.bottom == 0:
                kits.append((k, box.width()))
    both = ly.create_cell(f"{cell}_kit")
    alone = ly.create_cell("kit_alone")
    y = 0
    for k, wk in kits:
        kc = ly.create_cell(k.name)
        kc.copy_tree(k)
        for row, mirror in ((0, False), (2, True)):
            yy = y + row * 2 * h
            both.insert(db.CellInstArray(kc.cell_index(), db.Trans(db.Vector(0, yy))))
            tr = db.Trans(db.Trans.M90, db.Vector(wk + w, yy)) if mirror else db.Trans(db.Vector(wk, yy))
            both.insert(db.CellInstArray(c.cell_index(), tr))
            both.insert(db.CellInstArray(kc.cell_index(), db.Trans(db.Vector(wk + w, yy))))
        alone.insert(db.CellInstArray(kc.cell_index(), db.Trans(db.Vector(0, y))))
        y += 8 * h
    return _write_flat(ly, (both, alone), outdir)
