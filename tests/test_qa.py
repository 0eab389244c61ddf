"""Single-contact finder and kit-copy XOR: each shown to pass and to fail."""
import json
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from afslice import store

from afslice.qa import contacts, kitxor
from afslice.tech import layers as L
from afslice.tech.rules import d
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
    # Counted from the kit layout's shapes: one licon on each of the 4 poly gates' contacts,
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


def test_single_contacts_one_cut_listed_none_not(tmp_path):
    """Two cuts: not listed; one: listed; none: the pair is not joined, so not listed."""
    case = json.loads((CASES / "contacts_case.json").read_text())
    gds = case_gds(tmp_path, case, drop_cut=("mcon", 2))           # Y's only cut
    assert contacts.single_contacts(gds, case["cell"]) == []


def _nudge(layer):
    """EDIT for kit_cell: the first shape on LAYER moved one grid step (5 nm) right."""
    def edit(ly, c):
        shape = next(iter(c.shapes(ly.layer(*layer)).each()))
        shape.transform(db.Trans(db.Vector(5, 0)))
    return edit


@pytest.mark.parametrize("name", ["diff", "poly", "met1"])
def test_kitxor_one_compared_layer_one_step_off_is_no_copy(tmp_path, name):
    """One of the four compared layers (li1: test_kitxor_misses_a_modified_copy) 5 nm off,
    the other three equal: no longer the kit cell."""
    assert name in kitxor.COMPARED
    assert kitxor.equal_kit_cells(kit_cell(tmp_path, _nudge(L.BY_NAME[name])), CELL) == []


def test_kitxor_other_layers_do_not_hide_a_copy(tmp_path):
    """A layer the XOR does not compare (nwell) changed: still the kit cell."""
    assert "nwell" not in kitxor.COMPARED
    assert kitxor.equal_kit_cells(kit_cell(tmp_path, _nudge(L.NWELL)), CELL) == [CELL]


def test_kit_copy_check_fails_on_a_renamed_kit_cell(tmp_path):
    """The sign-off's kit-copy check on the kit's xor2_1 under our cell's name: FAIL naming
    the kit cell; on the same copy one grid step off: PASS."""
    from afslice import signoff as so

    def rename(ly, c):
        c.name = "af_xnx2_1"
    (check,) = so.check_kit_copy("af_xnx2_1", kit_cell(tmp_path, rename))
    assert not check.ok and check.figure == f"equal to {CELL}"

    def rename_nudge(ly, c):
        rename(ly, c)
        _nudge(L.LI1)(ly, c)
    (check,) = so.check_kit_copy("af_xnx2_1", kit_cell(tmp_path, rename_nudge))
    assert check.ok


# ---- the sign-off's contacts check: the committed report against the drawn cell -----------

def _contacts_check(monkeypatch, tmp_path, cell, gds, report=None):
    from afslice import signoff as so
    real = store.paths
    if report is not None:
        path = tmp_path / f"{cell}_contacts.md"
        path.write_text(report)
        monkeypatch.setattr(store, "paths", lambda c: dict(real(c), contacts=path))
    (check,) = so.check_contacts(cell, gds)
    return check


def test_contacts_report_one_location_one_step_off_fails(drawn, monkeypatch, tmp_path):
    """The committed report with one row's x moved 5 nm (one row of 20, the count
    unchanged): the check fails."""
    from afslice import signoff as so
    cell = "af_xnx2_1"
    text = store.paths(cell)["contacts"].read_text()
    row = next(l for l in text.splitlines() if re.search(r"\| \([0-9.]+, ", l))
    x = re.search(r"\| \(([0-9.]+), ", row).group(1)
    moved = row.replace(f"({x}, ", f"({float(x) + 0.005:.3f}, ")
    check = _contacts_check(monkeypatch, tmp_path, cell, drawn(cell), text.replace(row, moved, 1))
    assert not check.ok and "differ from" in check.figure


def test_one_cut_of_a_doubled_contact_removed_fails(drawn, monkeypatch, tmp_path):
    """A's landing on S6 holds two mcons: a copy without the lower one has one single
    contact more (A's), and the check against the committed report fails."""
    from afslice.cells import af_xnx2_1 as xnx
    from afslice.qa import damage
    cell = xnx.NAME
    gds = drawn(cell)
    before = contacts.single_contacts(gds, cell)
    x = xnx._geometry()[0]["S6"]
    lane = xnx.lanes()[0]
    pitch = d("mcon_size") + d("mcon_space")           # ct.1 + ct.2: the stack's mcon pitch
    bad = damage.erase(gds, tmp_path / "one_cut.gds", cell, L.MCON,
                       (x - 0.1, lane - pitch - 0.1, x + 0.1, lane - pitch + 0.1))
    after = contacts.single_contacts(bad, cell)
    assert set(before) < set(after) and len(after) == len(before) + 1
    (new,) = set(after) - set(before)
    assert new[:2] == ("A", "mcon") and new[2] == pytest.approx(x) and new[3] == pytest.approx(lane)
    check = _contacts_check(monkeypatch, tmp_path, cell, bad)
    assert not check.ok and f"{len(after)} single contacts, differ from" in check.figure
