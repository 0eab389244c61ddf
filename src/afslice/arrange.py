"""Test arrangements for DRC: a lone cell shows tap and latch-up faults in Magic's full DRC
("Toolchain facts for SKY130 cell work on these machines", "Magic DRC"), so cells are checked as a library user places them: between the kit's
tapvpwrvgnd_1 taps, in an abutment array (the cell beside itself and mirrored, and a
flipped second row sharing the VPWR rail), and beside every kit cell of one row.

A cell may be several rows tall (its boundary a whole number of 2.72 um rows: the bottom
row the kit's row template as is, the next one flipped, and so on, so kit rows abut it above
and below). Its rows are read from its boundary, never from its name: every single-height
kit cell beside it is stacked the same way, a tap in each of its rows, and its array is
closed above and below by kit rows (see arrangements()).

Kit cells are copied from the kit GDS into the build folder only, as placed instances.
"""
from pathlib import Path

import klayout.db as db

from .cells.row import HEIGHT
from .layout import cell_box, load_cell, rows_of
from .tech import layers as L
from .tools import KIT_LIB, ToolError, kit_view

TAP = "sky130_fd_sc_hd__tapvpwrvgnd_1"
KIT_PREFIX = f"{KIT_LIB}__"
FILL = f"{KIT_PREFIX}fill_1"
# The kit cells of the rows above and below a multi-row cell's array, in this order, between
# taps: shapes of several kinds near the shared rail (conb_1's npc 0.135 um from its rail,
# diffusion 0.235 and poly 0.105 from it on the others), as a kit row brings them.
KIT_ROW = tuple(f"{KIT_PREFIX}{k}" for k in ("inv_1", "conb_1", "nand2_1", "xor2_1",
                                              "a21oi_1", "mux2_1", "dfxtp_1"))
# A tap at least this often along those rows (um): every diffusion stays well within the
# 15 um the latch-up rules (LU.2, LU.3) allow to the nearest tap.
TAP_SPAN = 10.0


class _Placer:
    """Cells of one layout placed by their boundary box, rows counted from y = 0; kit cells
    copied in from the kit GDS on first use."""

    def __init__(self, ly, kit_ly=None):
        self.ly = ly
        self.h = round(HEIGHT / ly.dbu)
        self._kit, self._copied, self._box = kit_ly, {}, {}

    def kit(self, name):
        if name not in self._copied:
            if self._kit is None:
                self._kit, _ = load_cell(kit_view("gds"), TAP)
            src = self._kit.cell(name)
            if src is None:
                raise ToolError(f"{kit_view('gds')}: no cell {name!r}")
            k = self.ly.create_cell(name)
            k.copy_tree(src)
            self._copied[name] = k
        return self._copied[name]

    def box(self, child):
        if child.cell_index() not in self._box:
            self._box[child.cell_index()] = cell_box(self.ly, child)
        return self._box[child.cell_index()]

    def width(self, child):
        return self.box(child).width()

    def rows(self, child):
        return self.box(child).height() // self.h

    def place(self, top, child, x, row, mirror_x=False, flip=False):
        """CHILD with its box's lower left at (X, ROW's bottom edge). mirror_x: its mirror
        image (M90), shifted back onto its box; flip: upside down (M0) onto its box, as a
        flipped row."""
        w, hc = self.width(child), self.box(child).height()
        code = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[(mirror_x, flip)]
        at = db.Vector(x + (w if mirror_x else 0), row * self.h + (hc if flip else 0))
        top.insert(db.CellInstArray(child.cell_index(), db.Trans(code, at)))

    def band(self, top, items, row, rows, x=0):
        """ITEMS [(cell, mirrored)] side by side from X in a band of ROWS rows from ROW: a cell
        as tall as the band once, a single-row one in each row of it, flipped in odd rows (the
        kit's rows alternate so that neighbouring rows share a rail). Returns the end x."""
        for child, mirror in items:
            n = self.rows(child)
            if n == rows:
                self.place(top, child, x, row, mirror_x=mirror, flip=bool(row % 2))
            elif n == 1:
                for r in range(row, row + rows):
                    self.place(top, child, x, r, mirror_x=mirror, flip=bool(r % 2))
            else:
                raise ToolError(f"{child.name}: {n} rows tall does not fit a band of {rows}")
            x += self.width(child)
        return x

    def kit_row(self, top, row, width):
        """One kit row WIDTH wide at ROW (flipped if odd): a tap, then KIT_ROW's cells in turn
        with a tap at least every TAP_SPAN um, fill_1 up to a last tap at its right end."""
        t, fill = self.kit(TAP), self.kit(FILL)
        wt, span = self.width(t), round(TAP_SPAN / self.ly.dbu)
        items, x, last_tap, i = [(t, False)], self.width(t), 0, 0
        while True:
            k = self.kit(KIT_ROW[i % len(KIT_ROW)])
            wk = self.width(k)
            if x + wk + wt > width:
                break
            if x + wk - last_tap > span:
                items.append((t, False))
                last_tap, x = x, x + wt
                continue
            items.append((k, False))
            x, i = x + wk, i + 1
        while x + wt < width:
            items.append((fill, False))
            x += self.width(fill)
        if x + wt != width:
            raise ToolError(f"kit row of {width * self.ly.dbu:.3f} um is not whole sites")
        self.band(top, items + [(t, False)], row, 1)


def arrangements(gds, cell, outdir):
    """Write OUTDIR/<cell>_tapped.gds and OUTDIR/<cell>_array.gds (flat); return both paths.

    tapped: the cell between kit taps, a tap in each of its rows.
    array: the cell beside itself, twice as drawn and once mirrored (its right edge meets its
    left edge and its own right edge), between taps in each row.
    A single-row cell's array is that row and the same row flipped above it, sharing the
    VPWR rail. A cell of N rows has its band of N rows twice, the second on the first (the
    cell meets its own bottom edge across its top rail), and a kit row below and above
    (kit taps and KIT_ROW's cells across the width), each sharing a rail of the cell's."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly, c = load_cell(gds, cell)
    p = _Placer(ly)
    n = rows_of(ly, c)
    t = p.kit(TAP)
    tapped = ly.create_cell(f"{cell}_tapped")
    p.band(tapped, [(t, False), (c, False), (t, False)], 0, n)
    array = ly.create_cell(f"{cell}_array")
    chain = [(t, False), (c, False), (c, False), (c, True), (t, False)]
    if n == 1:
        for row in (0, 1):
            p.band(array, chain, row, 1)
    else:
        width = p.band(array, chain, 0, n)
        p.band(array, chain, n, n)
        p.kit_row(array, -1, width)
        p.kit_row(array, 2 * n, width)
    return _write_flat(ly, (tapped, array), outdir)


def kit_only(gds, cell, outdir):
    """arrangements() with CELL replaced by an empty cell of its boundary: the same kit cells
    at the same places and nothing of ours, to tell the kit cells' own faults in a deck run
    on an arrangement from the cell's (OUTDIR/<cell>_tapped.gds and _array.gds)."""
    ly, c = load_cell(gds, cell)
    stand = db.Layout()
    stand.dbu = ly.dbu
    stand.create_cell(cell).shapes(stand.layer(*L.PR_BOUNDARY)).insert(cell_box(ly, c))
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    path = outdir / f"{cell}_stand_in.gds"
    stand.write(str(path))
    return arrangements(path, cell, outdir)


def _write_flat(ly, tops, outdir):
    """Each of TOPS flattened and written alone to OUTDIR/<its name>.gds; their paths."""
    out = []
    for top in tops:
        top.flatten(-1, True)
        path = outdir / f"{top.name}.gds"
        opt = db.SaveLayoutOptions()
        opt.select_cell(top.cell_index())
        # no time stamps: the same arrangement is the same bytes (signoff keys the kit
        # cells' own faults by them)
        opt.gds2_write_timestamps = False
        ly.write(str(path), opt)
        out.append(path)
    return tuple(out)


# Every single-height kit cell beside the cell: the kit's cells were drawn to abut each
# other, and some carry shapes near their edges (an npc stepped in from the edge above
# the kit's band, conb_1's npc 0.255 from its sides) that only a neighbour shows. Beside a
# cell of several rows each kit cell stands in every row, flipped in odd rows: a stack.
KIT_SIDES = 4          # each kit stack meets the cell four times: its right side and its
                       # left side against the cell's left edge and against its right edge
                       # (kit_neighbours counts the placements it made and checks this)


def _kit_layout(gds, cell, only=None):
    """The two cells of kit_neighbours, not yet flattened: (layout, beside, alone, sides)."""
    ly, c = load_cell(gds, cell)
    kit_ly, _ = load_cell(kit_view("gds"), TAP)
    p = _Placer(ly, kit_ly)
    n = rows_of(ly, c)
    h = p.h
    kits = []
    for k in sorted(kit_ly.each_cell(), key=lambda k: k.name):
        if k.name.startswith(KIT_PREFIX) and not k.name == c.name and (only is None or k.name in only):
            try:
                box = cell_box(kit_ly, k)
            except ToolError:
                continue
            if box.height() == h and box.left == 0 and box.bottom == 0:
                kits.append(k.name)
    beside = ly.create_cell(f"{cell}_kit")
    alone = ly.create_cell("kit_alone")
    y, copies = 0, []
    for name in kits:
        k = p.kit(name)
        copies.append(k)
        # the mirrored group 4 N rows up, the next kit cell's 8 N: 3 N empty rows between
        for row, mirror in ((y, False), (y + 4 * n, True)):
            p.band(beside, [(k, False), (c, mirror), (k, False)], row, n)
        p.band(alone, [(k, False)], y, n)
        y += 8 * n
    return ly, beside, alone, _sides(beside, alone, copies)


def _sides(beside, alone, kits):
    """How many times each kit cell's stack stands in BESIDE: its placements there over its
    placements in ALONE, the same whole number for every kit cell (else ToolError). KITS are
    the kit cells as copied (a copy's name may carry a suffix: some kit cells hold others)."""
    def count(top):
        n = {}
        for inst in top.each_inst():
            n[inst.cell_index] = n.get(inst.cell_index, 0) + inst.size()
        return n
    b, a = count(beside), count(alone)
    ratios = {(b.get(k.cell_index(), 0), a.get(k.cell_index(), 0)) for k in kits}
    sides = {nb // na for nb, na in ratios if na and nb % na == 0}
    if len(sides) != 1 or len(ratios) != 1:
        raise ToolError(f"kit cells stand beside the cell unevenly (placements beside, alone: "
                        f"{sorted(ratios)})")
    return sides.pop()


def kit_neighbours(gds, cell, outdir, only=None):
    """Write OUTDIR/<cell>_kit.gds: every single-height kit cell K placed K | cell | K and
    K | mirrored cell | K, two groups apart (flat; K in each of the cell's rows, flipped in
    odd ones), and OUTDIR/kit_alone.gds: every such K once, in the same rows (flat), whose
    faults are the kit's own: the cell's are what the first has beyond KIT_SIDES times the
    second's. ONLY: these kit cells alone (a test's few). Returns the two paths."""
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ly, beside, alone, sides = _kit_layout(gds, cell, only)
    if sides != KIT_SIDES:
        raise ToolError(f"{cell}: each kit stack stands {sides} times beside it, "
                        f"the count of the kit's own faults assumes {KIT_SIDES}")
    return _write_flat(ly, (beside, alone), outdir)
