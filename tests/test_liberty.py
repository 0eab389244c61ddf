"""The committed Liberty view: OpenSTA reads it, one re-simulated point matches it, a
damaged copy is caught, and a full regeneration reproduces it."""
import re
import time
from pathlib import Path

import pytest

from afslice.tools import ToolError, cores
from afslice.views import liberty

REPO = Path(__file__).resolve().parents[1]
LIB = REPO / "views/lib/afslice__tt_025C_1v80.lib"
CELL = "af_xnx2_1"
# The point re-simulated: A rising with B=0 makes X rise; middle transition and load.
POINT = dict(output="X", related="A", sense="positive_unate", table="cell_rise", i=1, j=1)


@pytest.fixture(autouse=True)
def netlist(cell_pex):
    """The extracted netlist the committed Liberty names in its header, rebuilt here."""
    assert Path(liberty.source_netlist(LIB)).resolve() == Path(cell_pex).resolve()
    return cell_pex


def test_sta_reads_committed_lib(tmp_path):
    assert liberty.read_with_sta(LIB, tmp_path)


def test_sta_rejects_truncated_lib(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text()[: len(LIB.read_text()) // 2])
    assert not liberty.read_with_sta(bad, tmp_path / "sta")


def test_parser_names_file_on_corrupt_input(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIB.read_text().replace("timing () {", "timing () ", 1))
    with pytest.raises(ToolError, match=re.escape(str(bad))):
        liberty.arc_tables(bad)


def test_one_point_matches_simulation(tmp_path):
    r = liberty.check_point(LIB, liberty.source_netlist(LIB), CELL, tmp_path, **POINT)
    assert r.ok, f"{r.what}: table {r.table} ns, simulated {r.simulated} ns"


def _halve_point(src, dst):
    """Copy SRC with the checked table entry halved (the first X/A/positive_unate cell_rise)."""
    text = src.read_text()
    pin = text.index('pin ("X")')
    grp = text.index('timing_sense : "positive_unate"', pin)
    start = text.rindex("cell_rise", pin, grp)
    rows = re.compile(r'"([^"]*)"').finditer(text, text.index("values(", start))
    row = [next(rows) for _ in range(POINT["i"] + 1)][-1]
    vals = row.group(1).split(", ")
    vals[POINT["j"]] = f"{float(vals[POINT['j']]) / 2:.10f}"
    dst.write_text(text[: row.start(1)] + ", ".join(vals) + text[row.end(1):])


def test_damaged_lib_fails_point_check(tmp_path):
    bad = tmp_path / "damaged.lib"
    _halve_point(LIB, bad)
    good = liberty.arc_tables(LIB)
    key = (CELL, "X", "A", "positive_unate", "cell_rise")
    assert liberty.arc_tables(bad)[key][2][1][1] == pytest.approx(good[key][2][1][1] / 2)
    r = liberty.check_point(bad, liberty.source_netlist(LIB), CELL, tmp_path / "run", **POINT)
    assert not r.ok


def test_full_regeneration_matches(tmp_path):
    """Slow: re-characterises every point on all cores (about 35 s on 8 cores)."""
    from afslice.cells import af_xnx2_1
    area = af_xnx2_1.area()
    assert float(liberty.parse_liberty(LIB).find("cell", CELL)[0].attrs["area"]) == pytest.approx(area)
    t0 = time.monotonic()
    new = liberty.characterise(liberty.source_netlist(LIB), CELL, area, tmp_path / "run",
                               tmp_path / "regen.lib")
    print(f"regeneration took {time.monotonic() - t0:.1f} s on {cores()} cores")
    diffs = liberty.compare_libs(new, LIB)
    assert not diffs, "\n".join(diffs[:20])
