"""Is our cell a copy of a kit cell? XOR its drawn conductors against every kit cell.

Our cells must be drawn, not copied: equal_kit_cells() must come back empty for them.
"""
import functools

import klayout.db as db

from afslice.tech import layers as L
from afslice.tools import ToolError, kit_view
from afslice.layout import cell_box, load_cell, region

COMPARED = ("diff", "poly", "li1", "met1")


def _signature(ly, c, orient=db.Trans()):
    """{layer name: merged region turned by ORIENT, then moved so the cell box's lower left
    is at 0,0}."""
    turn = orient
    box = cell_box(ly, c, fallback_bbox=True).transformed(turn)
    move = db.Trans(-box.left, -box.bottom) * turn
    return {n: region(ly, c, L.BY_NAME[n]).transformed(move) for n in COMPARED}


@functools.lru_cache(maxsize=2)
def _kit_signatures(path):
    """Read the kit GDS once per process and keep every cell's aligned layers."""
    ly, _ = load_cell(path, "sky130_fd_sc_hd__xor2_1")  # any known cell: proves it is the kit
    return {c.name: _signature(ly, c) for c in ly.each_cell()}


# A mirrored or rotated copy is still a copy: try all eight orientations of our cell.
ORIENTS = {db.Trans(rot, mirror, 0, 0): db.Trans(rot, mirror, 0, 0).to_s().split()[0]
           for mirror in (False, True) for rot in range(4)}


def equal_kit_cells(gds, cell, kit=None):
    """Names of the kit cells whose diff, poly, li1 and met1 all XOR to nothing against CELL,
    each with ' (ORIENT)' appended when it matches only turned or mirrored."""
    ly, c = load_cell(gds, cell)
    kit_cells = _kit_signatures(str(kit or kit_view("gds")))
    equal = []
    for orient, tag in ORIENTS.items():
        ours = _signature(ly, c, orient)
        if all(r.is_empty() for r in ours.values()):
            raise ToolError(f"{gds}: cell {cell!r} has no diff/poly/li1/met1 to compare")
        for name, theirs in kit_cells.items():
            # Equal bounding boxes are needed for an empty XOR: a cheap test that skips most.
            if any(ours[n].bbox() != theirs[n].bbox() for n in COMPARED):
                continue
            if all((ours[n] ^ theirs[n]).is_empty() for n in COMPARED):
                equal.append(name if tag == "r0" else f"{name} ({tag})")
    return sorted(set(equal))
