"""Test arrangements for DRC: a lone cell shows tap and latch-up faults in Magic's full DRC
(TOOLCHAIN.md), so cells are checked as a library user places them: between the kit's
tapvpwrvgnd_1 taps, and in an abutment array (the cell beside itself and mirrored, and a
flipped second row sharing the VPWR rail).

The kit tap cell is copied from the kit GDS into the build folder only, as a placed instance.
"""
from pathlib import Path

import klayout.db as db

from .cells.row import HEIGHT
from .layout import cell_box, load_cell
from .tools import kit_view

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"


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

    out = []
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
    for top in (tapped, array):
        top.flatten(-1, True)
        path = outdir / f"{top.name}.gds"
        opt = db.SaveLayoutOptions()
        opt.select_cell(top.cell_index())
        ly.write(str(path), opt)
        out.append(path)
    return tuple(out)
