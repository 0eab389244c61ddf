"""met1 tracks a router can still use over a cell: our cells keep their wiring on li1 so that
met1 stays open (a dense block showed the first af_xnx2_1's met1 covering most of every
inner track, where kit cells cover none).

A track is the router's met1 wire along the cell at the kit's track height (PITCH, OFFSET and
WIDTH of met1 in the kit's tech LEF, read from the file, never retyped). It is blocked over
the stretch of x where that wire would come nearer than the kit's met1 spacing to any met1
of the cell other than its power rails. The rails' own tracks are not counted: every cell
has them. A cell several rows tall (read from its boundary) has a rail on every row edge,
its inner ones too (a double-height cell's VPWR in its middle): the tracks of each row
between its rails are counted, measured from the cell's bottom edge.
"""
import re
from dataclasses import dataclass

import klayout.db as db

from ..cells.row import RAIL_HALF
from ..layout import cell_box, load_cell, region, rows_of
from ..tech import layers as L
from ..tools import ToolError, pdk_root



def kit_met1():
    """(pitch, offset, width, spacing) of met1 from the kit's nominal tech LEF."""
    tlef = pdk_root() / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if not tlef.is_file():
        raise ToolError(f"{tlef}: kit tech LEF not found")
    try:
        text = tlef.read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise ToolError(f"{tlef}: unreadable kit tech LEF ({type(e).__name__})") from None
    text = re.sub(r"#[^\n]*", "", text)          # LEF comments (the file keeps old rules there)
    m = re.search(r"^\s*LAYER\s+met1\s*$(.*?)^\s*END\s+met1\b", text, re.M | re.S)
    if not m:
        raise ToolError(f"{tlef}: no LAYER met1 ... END met1 section")
    body = m.group(1)
    number = r"(\d+(?:\.\d*)?|\.\d+)"

    def positive(key, value):
        if not float(value) > 0:
            raise ToolError(f"{tlef}: met1 {key} {value} is not positive")
        return float(value)

    def num(key):
        k = re.search(rf"^\s*{key}\s+{number}\s*;", body, re.M)
        if not k:
            raise ToolError(f"{tlef}: met1 has no {key}")
        return k.group(1)
    # The narrow-wire spacing: the first WIDTH row of the SPACINGTABLE ("WIDTH 0 0.14"),
    # its first (parallel run length 0) column.
    sp = re.search(rf"\bSPACINGTABLE\s+PARALLELRUNLENGTH\s+{number}(?:\s+{number})*"
                   rf"\s+WIDTH\s+{number}\s+{number}", body)
    if not sp or float(sp.group(3)) != 0:
        raise ToolError(f"{tlef}: met1 has no SPACINGTABLE starting at WIDTH 0")
    return (positive("PITCH", num("PITCH")), float(num("OFFSET")), positive("WIDTH", num("WIDTH")),
            positive("spacing", sp.group(4)))


@dataclass
class Track:
    y: float              # um, centre of the router's wire
    blocked: float        # um of the cell's width over which it is blocked

    def free(self):
        return self.blocked <= 0


def track_ys(height):
    """y (um above a row's bottom edge) of every met1 track of the kit's tech LEF up to
    HEIGHT: the router's wires, offset + k x pitch."""
    pitch, offset, _, _ = kit_met1()
    n = int((height - offset) / pitch + 1e-9) + 1
    return [round(offset + k * pitch, 3) for k in range(max(n, 0))]


def met1_tracks(gds, cell):
    """Every inner met1 track over CELL (the tracks of its rails, on each row edge, left out),
    with its blocked length.

    Distances are taken square (the cell's met1 grown by the spacing in x and y): a box
    blocks a track it comes nearer to than the spacing over its own width plus the spacing
    on each side, clipped to the cell. At exactly the spacing the track stays free."""
    ly, c = load_cell(gds, cell)
    box = cell_box(ly, c)
    dbu = ly.dbu
    pitch, offset, width, space = kit_met1()

    def du(v):                                   # um -> integer database units
        return int(round(v / dbu))
    grow = du(space)
    met1 = region(ly, c, L.MET1)
    # the rails: full-width met1 on every row edge, the cell's top and bottom and, in a cell
    # of several rows, between its rows
    rails = db.Region()
    half = du(RAIL_HALF)
    n = rows_of(ly, c)
    for k in range(n + 1):
        y = box.bottom + k * box.height() // n
        rails.insert(db.Box(box.left, y - half, box.right, y + half))
    inner = met1 - rails
    # grown by the spacing: a wire that only touches the grown shapes is exactly the spacing
    # away (free); one that overlaps them by 1 dbu is nearer (blocked)
    near_inner = inner.sized(grow)
    near_rails = rails.sized(grow)
    tracks = []
    for y in track_ys(box.height() * dbu):      # um above the cell's bottom edge
        wire = db.Region(db.Box(box.left, box.bottom + du(y - width / 2),
                                box.right, box.bottom + du(y + width / 2)))
        if not (wire & near_rails).is_empty():
            continue                             # a rail's own track
        # blocked stretch: the x-projection of every overlap, merged, so that shapes above
        # and below the wire over the same x are counted once
        cover = db.Region()
        for p in (near_inner & wire).each():
            b = p.bbox()
            cover.insert(db.Box(b.left, wire.bbox().bottom, b.right, wire.bbox().top))
        blocked = sum(p.bbox().width() for p in cover.merged().each()) * dbu
        tracks.append(Track(round(y, 3), round(blocked, 3)))
    return tracks, box.width() * dbu
