"""Drawn cells read back with KLayout: a cell with one-line errors on bad input, its merged
layers, its placement box. Shared by the LEF writer, the DRC arrangements and the QA."""
from pathlib import Path

import klayout.db as db

from afslice.tech import layers as L
from afslice.tools import ToolError


def load_cell(gds, cell):
    """Read GDS and return (layout, cell); one-line ToolError on a missing/corrupt file or cell."""
    path = Path(gds)
    if not path.is_file():
        raise ToolError(f"{path}: GDS not found")
    ly = db.Layout()
    try:
        ly.read(str(path))
    except RuntimeError as e:
        raise ToolError(f"{path}: unreadable GDS ({str(e).splitlines()[0][:120]})") from None
    c = ly.cell(cell)
    if c is None:
        raise ToolError(f"{path}: no cell {cell!r}")
    return ly, c


def region(ly, c, layer):
    """Merged flat region of one (layer, datatype) of the cell and its children."""
    li = ly.find_layer(*layer)
    if li is None:
        return db.Region()
    return db.Region(c.begin_shapes_rec(li)).merged()


def cell_box(ly, c, fallback_bbox=False):
    """The cell's placement box: prBoundary, else areaid.standardc (kit cells carry their
    boundary on a layer our map does not use, but always an areaid.standardc box of the same
    size on single-height cells), else (only if asked) the bounding box of everything."""
    for layer in (L.PR_BOUNDARY, L.AREAID_SC):
        r = region(ly, c, layer)
        if not r.is_empty():
            return r.bbox()
    if fallback_bbox and not c.bbox().empty():
        return c.bbox()
    raise ToolError(f"{c.name}: no prBoundary {L.PR_BOUNDARY} box to size the cell")


def rows_of(ly, c):
    """How many rows tall cell C is: its boundary's height in the kit's 2.72 um rows, a whole
    number (a double-height cell: 2). Read from the drawing, so that every view and check
    takes a cell of any height without knowing which cell it is."""
    from afslice.cells.row import HEIGHT
    h = round(HEIGHT / ly.dbu)
    box = cell_box(ly, c)
    n, rest = divmod(box.height(), h)
    if rest or not n:
        raise ToolError(f"{c.name}: boundary {box.height() * ly.dbu:.3f} um tall is not a "
                        f"whole number of {HEIGHT} um rows")
    return n
