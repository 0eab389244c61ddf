"""Single-contact finder and kit-copy XOR: each shown to pass and to fail."""
import json
import os
from pathlib import Path

import klayout.db as db
import pytest

from afslice.qa import contacts, kitxor
from afslice.tech import layers as L
from afslice.tools import ToolError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CASES = Path(__file__).parent / "cases"
CELL = "sky130_fd_sc_hd__xor2_1"


def kit_cell(tmp_path, edit=None):
    """Write the kit's xor2_1 alone to tmp_path; EDIT(layout, cell) may change it first."""
    if not KIT.is_dir():
        pytest.skip("nokit")
    ly = db.Layout()
    ly.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    c = ly.cell(CELL)
    if edit:
        edit(ly, c)
    out = tmp_path / "xor2.gds"
    c.write(str(out))
    return out


def case_gds(tmp_path, case, drop_cut=None):
    """Build the GDS of a JSON case (boxes and labels in um); optionally leave out one cut."""
    ly = db.Layout()
    c = ly.create_cell(case["cell"])
    for name, boxes in case["boxes"].items():
        for i, b in enumerate(boxes):
            if (name, i) != drop_cut:
                c.shapes(ly.layer(*L.BY_NAME[name])).insert(db.DBox(*b))
    for name, text, x, y in case["labels"]:
        c.shapes(ly.layer(*L.LABEL_OF[L.BY_NAME[name]])).insert(db.DText(text, x, y))
    out = tmp_path / "case.gds"
    ly.write(str(out))
    return out


def test_single_contacts_synthetic(tmp_path):
    case = json.loads((CASES / "contacts_case.json").read_text())
    gds = case_gds(tmp_path, case)
    assert contacts.single_contacts(gds, case["cell"]) == [tuple(r) for r in case["expect_single"]]
    # Drop one of the doubled cuts: pair A now hangs on one cut too.
    gds = case_gds(tmp_path, case, drop_cut=("mcon", 1))
    found = contacts.single_contacts(gds, case["cell"])
    assert sorted(n for n, *_ in found) == ["A", "Y"]


def test_single_contacts_kit_xor2(tmp_path):
    found = contacts.single_contacts(kit_cell(tmp_path), CELL)
    # Counted by hand from the layout: one licon on each of the 4 poly gates' contacts,
    # 4 diffusion pieces with one licon each (2 to VGND, 1 to VPWR, 1 internal).
    assert len(found) == 8
    assert {layer for _, layer, _, _ in found} == {"licon"}
    assert [n for n, *_ in found].count("VGND") == 2
    assert {"A", "B", "VPWR"} <= {n for n, *_ in found}
    report = contacts.contacts_markdown(CELL, found)
    assert "| A | licon | (1.095, 1.160) |" in report


def test_report_written_atomically(tmp_path):
    case = json.loads((CASES / "contacts_case.json").read_text())
    out, rows = contacts.write_contacts_report(case_gds(tmp_path, case), case["cell"], tmp_path / "c.md")
    assert "| Y | mcon | (1.200, 0.200) |" in out.read_text() and len(rows) == 1
    before = out.read_bytes()
    with pytest.raises(ToolError, match="no cell 'other'"):
        contacts.write_contacts_report(tmp_path / "case.gds", "other", out)
    assert out.read_bytes() == before


def test_kitxor_finds_a_copy(tmp_path):
    assert kitxor.equal_kit_cells(kit_cell(tmp_path), CELL) == [CELL]


def test_kitxor_finds_a_mirrored_copy(tmp_path):
    def mirror(ly, c):
        c.transform(db.Trans(db.Trans.M90))
    assert kitxor.equal_kit_cells(kit_cell(tmp_path, mirror), CELL) == [f"{CELL} (m90)"]


def test_kitxor_misses_a_modified_copy(tmp_path):
    def nudge(ly, c):
        # Widen one li1 shape by 5 nm (one manufacturing grid step).
        shapes = c.shapes(ly.layer(*L.LI1))
        box = next(s for s in shapes.each() if s.is_box())
        box.box = box.box.enlarged(5, 0)
    assert kitxor.equal_kit_cells(kit_cell(tmp_path, nudge), CELL) == []


def test_kitxor_unknown_cell(tmp_path):
    with pytest.raises(ToolError, match="no cell 'af_nothing'"):
        kitxor.equal_kit_cells(kit_cell(tmp_path), "af_nothing")
