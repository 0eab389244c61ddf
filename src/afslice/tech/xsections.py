"""The project's routing cross-sections: li1, met1 and met2 at their drawn width from the
rule table (li.1, m1.1, m2.1 plus margin), on the layer map's drawing layers.

gdsfactory's cross_section() defaults to optical ports and a 10 um bend radius
(TOOLCHAIN.md): metal gets electrical ports and no radius, so a path turns with a square
corner, as Manhattan wiring does.
"""
import gdsfactory as gf

from . import layers as L
from .rules import d


def metal(layer, width):
    return gf.cross_section.cross_section(
        width=width, layer=layer, port_names=("e1", "e2"),
        port_types=("electrical", "electrical"), radius=None, radius_min=None)


LI1 = metal(L.LI1, d("li_width"))
MET1 = metal(L.MET1, d("m1_width"))
MET2 = metal(L.MET2, d("m2_width"))
