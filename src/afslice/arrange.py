"""Test arrangements for DRC: a lone cell shows tap and latch-up faults in Magic's full DRC
(TOOLCHAIN.md), so cells are checked as a library user places them: between the kit's
tapvpwrvgnd_1 taps, and in an abutment array (the cell beside itself and mirrored, and a
flipped second row sharing the VPWR rail).

The kit tap cell is copied from the kit GDS into the build folder only, as a placed instance.
"""
from pathlib import Path

import klayout.db as db

from .tools import ToolError, kit_view

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
ROW = 2.72


def kit_gds():
    return kit_view("gds")


def _load(gds, cell):
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise ToolError(f"{gds}: unreadable GDS ({str(e).splitlines()[0]})") from None
    if not ly.has_cell(cell):
        raise ToolError(f"{gds}: no cell {cell}")
    return ly


def _box_width(ly, cell):
    c = ly.cell(cell)
    # prBoundary (235/4) is the abutment box; the kit's cells carry it on 236/0 or, as the
    # tap cell, only as areaid.standardc (81/4), which equals it on every kit cell
    for lay, dt in ((235, 4), (236, 0), (81, 4)):
        li = ly.find_layer(lay, dt)
        if li is not None and not c.bbox_per_layer(li).empty():
            return c.bbox_per_layer(li).width()
    raise ToolError(f"{cell}: no prBoundary")


def arrangements(gds, cell, outdir):
    """Write OUTDIR/<cell>_tapped.gds and OUTDIR/<cell>_array.gds (flat); return both paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly = _load(gds, cell)
    kit = _load(kit_gds(), TAP)
    tap = ly.create_cell(TAP)
    tap.copy_tree(kit.cell(TAP))
    dbu = ly.dbu
    w = _box_width(ly, cell)
    wt = _box_width(ly, TAP)
    h = round(ROW / dbu)
    c, t = ly.cell(cell), ly.cell(TAP)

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
