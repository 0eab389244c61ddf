"""The library's cells, registered by name. Each is a module holding its layout and what the
rest of the project asks of it:

    NAME          the cell's name (its GDS top cell, LEF macro, Liberty cell)
    build()       the drawing (cells/draw.Drawing); width(), area() in um, um^2
    KIT_INDEX     the kit cell of the same function and drive whose Liberty indices the
                  characteriser uses (views/char.py)
    KIT_COMPARE   the kit cells the report benches beside it: a tuple of groups, each group
                  the kit cells that together give what this cell gives (xor2_1 + xnor2_1
                  for a dual-output XOR-XNOR); the first group is the reference of the
                  cell's targets
    TARGETS       {figure: largest ratio} against that first group on the report's bench
                  (area, worst delay, PDP ...); UNMET.md lists each one not met

Pins, directions and functions come from the cell's Verilog model (views/verilog/NAME.v,
read by views/logic.py); its hand schematic is views/spice/NAME.spice and its datasheet
docs/NAME.md. Adding a cell is writing those and its module, and listing it here.
"""
from . import af_mux2_1, af_xnx2_1

CELLS = {m.NAME: m for m in (af_xnx2_1, af_mux2_1)}


def get(name):
    from ..tools import ToolError
    if name not in CELLS:
        raise ToolError(f"{name}: unknown cell (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]
