"""Kit cells extracted with the project's own Magic recipe, for like-for-like comparison.

The kit's SPICE netlists carry no wiring or diffusion parasitics (TOOLCHAIN.md: 15-31%
faster than the Liberty), so the cells we compare against are extracted from the kit
GDS exactly as ours are. Everything lands in a build folder, never in git.
"""
import re
from dataclasses import dataclass
from pathlib import Path

from ..layout import load_cell
from ..tools import ToolError, kit_view, magic, write_atomic
from ..views.logic import kit_model
from .transitions import Energy, run_bench


def extract_kit_cell(cell, rundir):
    """CELL alone from the kit GDS, extracted with parasitic C (magic.extract(...,
    parasitics=True)): the store's (afslice.store, made once per kit and recipe; made in
    RUNDIR while a test has patched the project). Returns the SPICE path."""
    from .. import store

    def make(folder):
        _, top = load_cell(kit_view("gds"), cell)
        gds = folder / f"{cell}.gds"
        # Cell.write keeps the cell and its children only: a small file Magic reads quickly
        top.write(str(gds))
        return magic.extract(gds, cell, folder, parasitics=True).name
    folder, name = store.artefact("kit-pex", cell, make, params={"parasitics": True},
                                  inputs=[kit_view("gds"), *store.magic_kit()], tools=("magic",),
                                  here=rundir)
    return folder / name


def kit_netlist_cell(cell, rundir):
    """Write the kit's own SPICE netlist of CELL (its .subckt alone, from the kit's
    libs.ref spice file: devices only, no diffusion areas, no wiring) to RUNDIR/CELL.spice
    and return the path: the kit cell as its schematic, beside its extraction."""
    src = kit_view("spice")
    text = re.sub(r"\n\+", " ", src.read_text())
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s.*?^\.ends\b[^\n]*$", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{src}: no .subckt {cell}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    out = rundir / f"{cell}.spice"
    write_atomic(out, f"* {cell}: the kit's netlist ({src.name}), unextracted\n{m.group(0)}\n")
    return out


def bench_kit_cells(names, corner, work, buf):
    """Each kit cell of NAMES extracted as above and benched at CORNER on the paper's bench
    with BUF as driver and load, its pins and functions from the kit's own Verilog model:
    [(cell, extracted spice, BenchResult)]."""
    work = Path(work)
    out = []
    for kc in names:
        spice = extract_kit_cell(kc, work / kc)
        model = kit_model(kc, work / kc / "model")
        out.append((kc, spice, run_bench(spice, kc, corner, work / f"bench_{kc}",
                                         model.functions(), inputs=tuple(model.inputs), buf=buf)))
    return out


@dataclass
class Pair(Energy):
    """Kit cells that switch together on the same inputs (xor2_1 and xnor2_1 give what one
    af_xnx2_1 gives), as one: the slower cell's delay, the sum of their powers (one cell:
    its own figures)."""
    cells: tuple
    delay: float
    power: float
    input_power: float

    @classmethod
    def of(cls, benched):
        rs = [r for _, _, r in benched]
        return cls(tuple(c for c, _, _ in benched), max(r.worst_delay for r in rs),
                   sum(r.power for r in rs), sum(r.input_power for r in rs))
