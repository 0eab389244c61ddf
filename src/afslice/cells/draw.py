"""Small drawing layer over gdsfactory: rectangles on the 5 nm grid, contacts, labels.

gdsfactory snaps to the 1 nm database unit silently; SKY130 wants everything on the
5 nm manufacturing grid (x.1b), so every coordinate is checked here instead.
"""
import gdsfactory as gf
from gdsfactory.gpdk import PDK

from ..tech import layers as L
from ..tech.rules import GRID, d

# gdsfactory picks its PDK from $PDK, which the kit's environment sets to "sky130A" (not a
# gdsfactory PDK): activate the generic one, we only use it as a polygon container.
PDK.activate()


def on_grid(v):
    n = round(v / GRID)
    if abs(n * GRID - v) > 1e-6:
        raise ValueError(f"{v} is off the {GRID} um grid")
    return n * GRID


class Drawing:
    def __init__(self, name):
        # gdsfactory keeps every cell in one global layout and refuses a second cell of the
        # same name: drop an earlier drawing of this cell so a rebuild gets the exact name
        old = gf.kcl.layout_cell(name)
        if old is not None:
            gf.kcl.delete_cell(old.cell_index())
        self.c = gf.Component(name=name)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((on_grid(x0), on_grid(x1)))
        y0, y1 = sorted((on_grid(y0), on_grid(y1)))
        if x1 - x0 < GRID / 2 or y1 - y0 < GRID / 2:
            raise ValueError(f"empty rectangle on {layer}: {x0},{y0} {x1},{y1}")
        self.c.add_polygon([(x0, y0), (x1, y0), (x1, y1), (x0, y1)], layer=layer)

    def box(self, layer, cx, cy, w, h):
        self.rect(layer, cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2)

    def cut(self, layer, cx, cy):
        """A square contact cut (licon, mcon, via) centred at cx, cy."""
        size = {L.LICON1: d("licon_size"), L.MCON: d("mcon_size"), L.VIA: d("via_size")}[layer]
        self.box(layer, cx, cy, size, size)

    def wire(self, xs, points):
        """A Manhattan wire along POINTS on cross-section XS (tech/xsections.py): extruded by
        gdsfactory, square corners, copied flat into the cell so it stays one flat cell."""
        pts = [(on_grid(x), on_grid(y)) for x, y in points]
        on_grid(xs.width / 2)                 # the edges land on the grid too
        if any(a[0] != b[0] and a[1] != b[1] for a, b in zip(pts, pts[1:])):
            raise ValueError(f"wire {pts} is not Manhattan")
        w = gf.path.extrude(gf.Path(pts), xs)
        self.c.kdb_cell.copy_shapes(w.kdb_cell)
        gf.kcl.delete_cell(w.cell_index())

    def label(self, text, layer, x, y):
        self.c.add_label(text, position=(on_grid(x), on_grid(y)), layer=layer)

    def pin(self, text, layer, cx, cy):
        """Pin as the kit draws it: a pin-purpose square plus a label on it; Magic turns
        text on a pin layer into a port on GDS read (TOOLCHAIN.md)."""
        s = d("licon_size")
        self.box(L.PIN_OF[layer], cx, cy, s, s)
        self.label(text, L.LABEL_OF[layer], cx, cy)

    def write(self, path):
        # the $$$CONTEXT_INFO$$$ metadata cell breaks Magic: write without it
        self.c.write_gds(str(path), with_metadata=False)
        return path
