"""The mission's cells, rows and faults, each with what shows it built. UNMET.md's table
"The mission not built yet" lists exactly the items not built (tests/test_mission.py
holds the two together), so the list cannot keep an item that is done or miss one that
is not.
"""
from dataclasses import dataclass
from typing import Callable

from . import ROOT, VIEWS, cells
from .store import Check, not_yet
from .qa import damage

UNMET = ROOT / "UNMET.md"
SECTION = "## The mission not built yet"


@dataclass(frozen=True)
class Item:
    name: str                        # UNMET.md's first column
    what: str                        # its second column
    built: Callable[[], bool]        # what shows it done
    holds: tuple = ()                # (cell, sign-off step) pairs its row stands for while
                                     # the cell's NOT_YET lists the step (unmet_row)


def drawn(cell):
    """A cell is built when it is registered as drawn: its sign-off runs on it."""
    return lambda: cell in cells.CELLS


def in_block(cell):
    """A routed block (afslice.block.BLOCKS) places the cell: its RTL has an instance of
    it, attributes before it allowed. A mention in a comment is none, and a synthesis-only
    design (flow/cmp42, reference A of the slice's comparison) is no routed block."""
    from .block import blocks_of
    return bool(blocks_of(cell))


def macro_built():
    """The 8-slice macro's flow and its own LEF are there."""
    return (ROOT / "flow" / "cmp42x8" / "config.mk").is_file() and \
        (VIEWS / "lef" / "af_cmp42x8.lef").is_file()


def all_kit_corners():
    """A Liberty file of the library for each of the kit's sky130_fd_sc_hd corners (its
    ccsnoise files are corners it has already)."""
    from .tools import pdk_root
    kit = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    corners = {p.stem.split("__", 1)[1].removesuffix("_ccsnoise")
               for p in kit.glob("sky130_fd_sc_hd__*.lib")}
    return bool(corners) and all((VIEWS / "lib" / f"afslice__{c}.lib").is_file() for c in corners)


ITEMS = (
    Item("af_cmp42_1 drawn", "the double-height 4:2 compressor slice (two XOR-XNOR stages, four "
         "muxes, cin/cout by abutment) drawn and signed off; its circuit is sized and benched "
         "(reports/af_cmp42_1.md)", drawn("af_cmp42_1")),
    Item("af_cmp42_1 block", "its place in a routed block, among the kit's cells on double-height rows",
         lambda: in_block("af_cmp42_1"), holds=(("af_cmp42_1", "block"),)),
    Item("8-slice macro", "af_cmp42_1 tiled eight times with its own LEF, beside a Yosys/OpenROAD "
         "build of the same RTL",
         macro_built),
    Item("af_xnx2_2", "the XOR-XNOR cell at the second drive", drawn("af_xnx2_2")),
    Item("af_xor2_1", "single-output XOR, drive 1", drawn("af_xor2_1")),
    Item("af_xor2_2", "single-output XOR, drive 2", drawn("af_xor2_2")),
    Item("af_xnor2_1", "single-output XNOR, drive 1", drawn("af_xnor2_1")),
    Item("af_xnor2_2", "single-output XNOR, drive 2", drawn("af_xnor2_2")),
    Item("af_mux2_2", "the mux at the second drive", drawn("af_mux2_2")),
    Item("af_mux2i_1", "the inverting mux", drawn("af_mux2i_1")),
    Item("af_ha_1", "half adder", drawn("af_ha_1")),
    Item("af_fa_1", "full adder, drive 1", drawn("af_fa_1")),
    Item("af_fa_2", "full adder, drive 2", drawn("af_fa_2")),
    Item("af_cmp42_2", "the slice at the second drive", drawn("af_cmp42_2")),
    Item("Study cell af_xnxs_tg", "the paper's rival XOR-XNOR of two transmission gates and three "
         "inverters, drawn and benched beside af_xnx2_1", drawn("af_xnxs_tg")),
    Item("Study cell af_xnxs_cc", "the paper's rival ten-transistor XOR-XNOR with cross-coupled "
         "PMOS, drawn and benched beside af_xnx2_1", drawn("af_xnxs_cc")),
    Item("Study cell af_xnxs_8t", "the paper's rival eight-transistor XOR-XNOR with a single "
         "inverter, drawn and benched beside af_xnx2_1", drawn("af_xnxs_8t")),
    Item("Supply sweep", "every cell from 0.6 to 1.2 V (reports/supply_sweep.md)",
         lambda: (ROOT / "reports" / "supply_sweep.md").is_file()),
    Item("Remaining corners", "the library's Liberty at every corner of the kit's sky130_fd_sc_hd "
         "beyond tt, ss and ff", all_kit_corners),
    # the slice pair's fault (qa/damage.break_cout_cin, the sign-off's abut step) is the
    # fault's first half; the mission's fault is the tiled macro's, so it is built only once
    # the macro is there to break
    Item("Broken cout-to-cin abutment fault", "a damaged 8-slice macro whose one slice's COUT no "
         "longer reaches the next slice's CIN, caught by the macro's checks (the slice pair's is "
         "caught by the sign-off: qa/damage.py)",
         lambda: macro_built() and hasattr(damage, "break_cout_cin")),
)


def listed(text):
    """{first column: second column} of the rows of UNMET.md's SECTION in TEXT."""
    if SECTION not in text:
        return {}
    body = text.split(SECTION, 1)[1].split("\n## ", 1)[0]
    rows = {}
    for line in body.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        if line.strip().startswith("|") and len(cols) == 2 and not set(cols[0]) <= {"-"} \
                and cols[0] != "Cell, row or fault":
            rows[cols[0]] = cols[1]
    return rows


def problems(items, text):
    """Items built but still listed, not built and not listed, and rows naming no item."""
    rows = listed(text)
    names = {i.name for i in items}
    out = [f"{i.name}: built, still listed" for i in items if i.built() and i.name in rows]
    out += [f"{i.name}: not built, not listed" for i in items if not i.built() and i.name not in rows]
    out += [f"{r}: listed, no such item of the mission" for r in rows if r not in names]
    return out


def unmet_row(cell, step, items=None, text=None):
    """The row of UNMET.md's table (TEXT: default the file's) that holds CELL's sign-off
    STEP left to later (its module's NOT_YET): an item of ITEMS (default the mission's)
    holding (CELL, STEP) whose row the table lists; None if there is none."""
    rows = listed(UNMET.read_text() if text is None else text)
    return next((i.name for i in (ITEMS if items is None else items)
                 if (cell, step) in i.holds and i.name in rows), None)


def section(items=ITEMS):
    """The table as UNMET.md holds it: one row per item not built."""
    lines = [SECTION, "", "| Cell, row or fault | What it is |", "|---|---|"]
    lines += [f"| {i.name} | {i.what} |" for i in items if not i.built()]
    return "\n".join(lines) + "\n"


# What a step left to later (a module's NOT_YET) means for the cell, as the line says it.
NOT_YET_WHAT = {"liberty": "not in the Liberty yet", "block": "not in a routed block yet"}


def unmet_check(cell, step):
    """CELL's line for a STEP its NOT_YET lists: UNMET (neither a pass nor a failure of the
    command) while UNMET.md's mission table has a row holding it (unmet_row), a
    FAIL otherwise: a step left out that the list of what is not met does not name."""
    what = NOT_YET_WHAT.get(step, f"{step} not met yet")
    row = unmet_row(cell, step)
    if row:
        return Check(step, True, f"{cell}: {what} (UNMET.md: {row})", unmet=True)
    return Check(step, False, f"{cell}: {what}, and no row of UNMET.md's mission table holds it")


def not_covered(step, names=None):
    """unmet_check(cell, STEP) of each cell of NAMES (default: every registered cell) whose
    NOT_YET lists STEP: what "every cell" for STEP leaves out, named."""
    return [unmet_check(c, step) for c in (cells.CELLS if names is None else names)
            if step in not_yet(c)]
