"""Kit cells extracted with the project's own Magic recipe, for like-for-like comparison.

The kit's SPICE netlists carry no wiring or diffusion parasitics (TOOLCHAIN.md: 15-31%
faster than the Liberty), so the cells we compare against are extracted from the kit
GDS exactly as ours are. Everything lands in a build folder, never in git.
"""
from pathlib import Path

from ..tools import ToolError, magic, kit_view

# kit cell -> its outputs as Verilog-model functions of (A, B)
KIT_OUTPUTS = {
    "sky130_fd_sc_hd__xor2_1": {"X": lambda a, b: a ^ b},
    "sky130_fd_sc_hd__xnor2_1": {"Y": lambda a, b: 1 - (a ^ b)},
}


def kit_gds():
    return kit_view("gds")


def extract_kit_cell(cell, rundir):
    """Write CELL alone from the kit GDS to RUNDIR/CELL.gds and extract it with
    parasitic C (magic.extract(..., parasitics=True)); return the SPICE path."""
    import klayout.db as kdb

    src = kit_gds()
    if not src.is_file():
        raise ToolError(f"{src}: kit GDS not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    layout = kdb.Layout()
    layout.read(str(src))
    top = layout.cell(cell)
    if top is None:
        raise ToolError(f"{src}: no cell {cell}")
    gds = rundir / f"{cell}.gds"
    # Cell.write keeps the cell and its children only: a small file Magic reads quickly
    top.write(str(gds))
    return magic.extract(gds, cell, rundir, parasitics=True)
