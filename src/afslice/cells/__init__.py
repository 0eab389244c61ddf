"""The library's cells, registered by name. Each is a module holding its layout and what the
rest of the project asks of it:

    NAME          the cell's name (its GDS top cell, LEF macro, Liberty cell)
    build()       the drawing (cells/draw.Drawing); width(), area() in um, um^2
    KIT_INDEX     the kit cell of the same function and drive whose Liberty indices the
                  characteriser uses (views/char.py)
    LOADS_TOGETHER  optional, True for a cell whose outputs have drivers of their own: the
                  characteriser loads every output at the same index position in one copy
                  instead of one copy per output (views/char.py, docs/liberty.md)
    CHAR_STEP     optional: the characteriser's ngspice step control for the cell's table
                  runs, (.option line, step cap), where measured to hold (views/char.py)
    KIT_COMPARE   the kit cells the report benches beside it: a tuple of groups, each group
                  the kit cells that together give what this cell gives (xor2_1 + xnor2_1
                  for a dual-output XOR-XNOR); the first group is the reference of the
                  cell's targets
    TARGETS       {figure: largest ratio} against that first group on the report's bench
                  (area, worst delay, PDP ...); UNMET.md lists each one not met

Pins, directions and functions come from the cell's Verilog model (views/verilog/NAME.v,
read by views/logic.py); its hand schematic is views/spice/NAME.spice and its datasheet
docs/NAME.md. Adding a cell is writing those and its module, and listing it here.

Circuits (CIRCUITS) are cells whose circuit is sized and benched but not drawn yet: they
have a hand schematic, a Verilog model and a datasheet, and `afslice size` takes them;
sign-off, views and blocks take the drawn cells (CELLS) only.
"""
from . import af_cmp42_1, af_mux2_1, af_xnx2_1

CELLS = {m.NAME: m for m in (af_xnx2_1, af_mux2_1, af_cmp42_1)}
CIRCUITS = {}


def get(name):
    from ..tools import ToolError
    if name not in CELLS:
        what = f"{name}: not drawn yet (a circuit)" if name in CIRCUITS else f"{name}: unknown cell"
        raise ToolError(f"{what} (drawn cells: {', '.join(sorted(CELLS))})")
    return CELLS[name]


def circuit(name):
    """A drawn cell or a circuit: what `afslice size` and the benches take."""
    from ..tools import ToolError
    mod = CELLS.get(name) or CIRCUITS.get(name)
    if mod is None:
        raise ToolError(f"{name}: unknown cell (known: {', '.join(sorted({**CELLS, **CIRCUITS}))})")
    return mod
