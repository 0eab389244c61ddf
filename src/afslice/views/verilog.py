"""The Verilog view's specify block: its delays come from the tt Liberty file.

`afslice lib` rewrites the block between the BEGIN and END lines of views/verilog/CELL.v;
the rest of the file is the hand-written model. One path per (input, output) the Liberty
has an arc for: `(I => O) = (rise, fall);` the worst cell_rise and cell_fall over the
arc's timing groups at the table's middle point (docs/liberty.md).
"""
import re
from pathlib import Path

from ..tools import ToolError, write_atomic
from . import liberty

BEGIN = "    // specify: written by `afslice lib`"
END = "    // end specify"
POINT = (3, 3)        # index positions: the 4th input transition and the 4th load of 7


def delays(lib_path, cell, point=POINT, tables=None):
    """{(input, output): (rise ns, fall ns)} from LIB_PATH's tables of CELL at POINT
    (TABLES: LIB_PATH already read by liberty.arc_tables)."""
    i, j = point
    out = {}
    for (c, o, rel, _, table), (_, _, rows) in (tables or liberty.arc_tables(lib_path)).items():
        if c != cell or table not in ("cell_rise", "cell_fall"):
            continue
        r, f = out.get((rel, o), (0.0, 0.0))
        v = rows[i][j]
        out[(rel, o)] = (max(r, v), f) if table == "cell_rise" else (r, max(f, v))
    if not out:
        raise ToolError(f"{lib_path}: no timing arcs for {cell}")
    return out


def block(lib_path, cell, point=POINT):
    tables = liberty.arc_tables(lib_path)
    found = delays(lib_path, cell, point, tables)
    idx1, idx2, _ = next(v for k, v in tables.items() if k[0] == cell and k[4] == "cell_rise")
    i, j = point
    lines = [BEGIN + f" from {Path(lib_path).name}, input transition {idx1[i]:g} ns,",
             f"    // load {idx2[j]:g} pF (index {i + 1} and {j + 1} of {len(idx1)}); ns, worst over the arc's senses",
             "    specify"]
    for (rel, o), (r, f) in sorted(found.items()):
        lines.append(f"        ({rel} => {o}) = ({r:.3f}, {f:.3f});")
    return lines + ["    endspecify", END]


def write_specify(verilog_path, lib_path, cell):
    """Put CELL's specify block into VERILOG_PATH (replacing the old one, else just before
    endmodule)."""
    path = Path(verilog_path)
    if not path.is_file():
        raise ToolError(f"{path}: Verilog view not found")
    text = path.read_text()
    new = "\n".join(block(lib_path, cell)) + "\n"
    m = re.search(rf"^{re.escape(BEGIN)}.*?^{re.escape(END)}\n", text, re.M | re.S)
    if m:
        text = text[:m.start()] + new + text[m.end():]
    else:
        k = text.find("endmodule")
        if k < 0:
            raise ToolError(f"{path}: no endmodule")
        text = text[:k] + new + text[k:]
    write_atomic(path, text)
    return path


def read_specify(verilog_path):
    """{(input, output): (rise, fall)} as the view's specify block states them."""
    text = Path(verilog_path).read_text()
    out = {}
    for m in re.finditer(r"^\s*\((\w+)\s*=>\s*(\w+)\)\s*=\s*\(([-0-9.]+),\s*([-0-9.]+)\);", text, re.M):
        out[(m.group(1), m.group(2))] = (float(m.group(3)), float(m.group(4)))
    return out
