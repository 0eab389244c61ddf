"""UNMET.md's table of the mission not built yet against the mission's items
(afslice.mission): every item not built is a row, no built item and no registered cell is,
and no row names something the mission does not hold."""
import pytest

from afslice import cells, mission, store
from afslice.mission import Item


def test_unmet_lists_exactly_what_is_not_built():
    text = mission.UNMET.read_text()
    assert mission.problems(mission.ITEMS, text) == []
    assert mission.listed(text), "UNMET.md has no table of the mission not built yet"


def test_no_registered_cell_is_listed():
    """A registered cell has no row of its own; its name starts only the rows that hold
    the sign-off steps its NOT_YET lists, and each such step has one."""
    from afslice import signoff
    rows = mission.listed(mission.UNMET.read_text())
    holding = {i.name: i.holds for i in mission.ITEMS}
    for cell in cells.CELLS:
        later = {(cell, s) for s in store.not_yet(cell)}
        assert not [r for r in rows if r.split()[0] == cell and not later & set(holding.get(r, ()))], cell
        assert all(mission.unmet_row(c, s) in rows for c, s in later), cell


HELD = (Item("af_a views", "its Liberty", lambda: False, holds=(("af_a", "liberty"),)),
        Item("af_a block", "its block", lambda: False, holds=(("af_a", "block"), ("af_b", "block"))))


@pytest.mark.parametrize("names,cell,step,want", [
    (("af_a views", "af_a block"), "af_a", "liberty", "af_a views"),
    (("af_a views", "af_a block"), "af_a", "block", "af_a block"),
    (("af_a views", "af_a block"), "af_b", "block", "af_a block"),
    (("af_a block",), "af_a", "liberty", None),        # the row holding it is gone
    (("af_a views",), "af_a", "block", None),
    (("af_a views", "af_a block"), "af_b", "liberty", None),    # no item holds it
    (("af_a views", "af_a block"), "af_a", "sim", None),
    ((), "af_a", "liberty", None),
])
def test_the_row_holding_a_step_not_yet_met(names, cell, step, want):
    """A cell's step left to later is held by the row of an item holding (cell, step)
    while the table lists that row; another item's row, or rows of another section,
    hold nothing."""
    assert mission.unmet_row(cell, step, HELD, _table(*names)) == want
    other = _table().replace("| other | row |", "| af_a views | what |")
    assert mission.unmet_row("af_a", "liberty", HELD, other) is None


ITEMS = (Item("built", "x", lambda: True), Item("open1", "y", lambda: False),
         Item("open2", "z", lambda: False))


def _table(*names):
    return mission.SECTION + "\n\n| Cell, row or fault | What it is |\n|---|---|\n" + "".join(
        f"| {n} | what |\n" for n in names) + "\n## Next section\n\n| other | row |\n"


@pytest.mark.parametrize("names, want", [
    (("open1", "open2"), []),
    (("built", "open1", "open2"), ["built: built, still listed"]),
    (("open1",), ["open2: not built, not listed"]),
    (("open2",), ["open1: not built, not listed"]),
    (("open1", "open2", "extra"), ["extra: listed, no such item of the mission"]),
    ((), ["open1: not built, not listed", "open2: not built, not listed"]),
])
def test_one_item_wrong_each_way(names, want):
    """One item built and listed, or not built and missing, or a row of no item: that one
    alone is reported; rows of another section are not the table's."""
    assert mission.problems(ITEMS, _table(*names)) == want


def test_a_cell_registered_as_drawn_must_leave_the_table(monkeypatch):
    """Registering af_xnx2_2 (drawn) makes its row wrong; the section written for the
    new state has none."""
    text = mission.UNMET.read_text()
    monkeypatch.setitem(cells.CELLS, "af_xnx2_2", object())
    assert mission.problems(mission.ITEMS, text) == ["af_xnx2_2: built, still listed"]
    assert mission.problems(mission.ITEMS, mission.section()) == []
    assert "| af_xnx2_2 |" not in mission.section()


def test_a_missing_row_fails():
    text = mission.UNMET.read_text()
    cut = text.replace("| af_mux2i_1 | the inverting mux |\n", "")
    assert cut != text
    assert mission.problems(mission.ITEMS, cut) == ["af_mux2i_1: not built, not listed"]


def test_a_block_places_a_cell_by_instance_not_by_mention(tmp_path, monkeypatch):
    """The routed blocks place the cells their RTL instantiates: cmp16 af_xnx2_1 and
    af_mux2_1, cmp42r af_cmp42_1, each with an attribute before it. flow/cmp42, the slice's
    synthesis-only reference, instantiates the slice too but is no routed block: without
    cmp42r the slice is in none. A comment naming a cell is no instance."""
    from afslice import block
    assert mission.in_block("af_xnx2_1") and mission.in_block("af_mux2_1")
    assert mission.in_block("af_cmp42_1")
    assert "af_cmp42_1 slice (" in (mission.ROOT / "flow/cmp42/cmp42.v").read_text()
    monkeypatch.setattr(block, "BLOCKS", ("cmp16",))
    assert not mission.in_block("af_cmp42_1")
    (tmp_path / "blk").mkdir()
    (tmp_path / "blk" / "blk.v").write_text("// af_cmp42_1 u9 (.X1(a)); not here\nmodule blk;\n"
                                            "  (* keep *) af_xnx2_1 u0 (.A(a));\nendmodule\n")
    monkeypatch.setattr(block, "FLOW", tmp_path)
    monkeypatch.setattr(block, "BLOCKS", ("blk",))
    assert mission.in_block("af_xnx2_1") and not mission.in_block("af_cmp42_1")
    assert not mission.in_block("af_mux2_1")


def test_the_fault_probe_needs_the_macro_and_the_damage(monkeypatch):
    """The fault is the 8-slice macro's: not built without the macro (today), built with
    the macro and qa/damage.break_cout_cin, not built with the macro but without it."""
    from afslice.qa import damage
    item = next(i for i in mission.ITEMS if i.name == "Broken cout-to-cin abutment fault")
    assert hasattr(damage, "break_cout_cin") and not mission.macro_built()
    assert not item.built()
    monkeypatch.setattr(mission, "macro_built", lambda: True)
    assert item.built()
    monkeypatch.delattr(damage, "break_cout_cin")
    assert not item.built()
