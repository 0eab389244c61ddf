"""The library's cells: name -> module with build() (a Drawing), PINS and width()."""
from . import af_xnx2_1

CELLS = {m.NAME: m for m in (af_xnx2_1,)}


def get(name):
    from ..tools import ToolError
    if name not in CELLS:
        raise ToolError(f"{name}: unknown cell (known: {', '.join(sorted(CELLS))})")
    return CELLS[name]
