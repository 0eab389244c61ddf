"""Kit cells extracted with the project's own Magic recipe, for like-for-like comparison.

The kit's SPICE netlists carry no wiring or diffusion parasitics (TOOLCHAIN.md: 15-31%
faster than the Liberty), so the cells we compare against are extracted from the kit
GDS exactly as ours are. Everything lands in a build folder, never in git.
"""
from pathlib import Path

from ..layout import load_cell
from ..tools import kit_view, magic

# kit cell -> its outputs as Verilog-model functions of (A, B)
KIT_OUTPUTS = {
    "sky130_fd_sc_hd__xor2_1": {"X": lambda a, b: a ^ b},
    "sky130_fd_sc_hd__xnor2_1": {"Y": lambda a, b: 1 - (a ^ b)},
}


def extract_kit_cell(cell, rundir):
    """Write CELL alone from the kit GDS to RUNDIR/CELL.gds and extract it with
    parasitic C (magic.extract(..., parasitics=True)); return the SPICE path."""
    _, top = load_cell(kit_view("gds"), cell)
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    gds = rundir / f"{cell}.gds"
    # Cell.write keeps the cell and its children only: a small file Magic reads quickly
    top.write(str(gds))
    return magic.extract(gds, cell, rundir, parasitics=True)
