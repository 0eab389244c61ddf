"""Each cell beside every kit cell of one row (signoff's abut step, arrange.kit_neighbours):
the kit's KLayout deck finds nothing there beyond the kit cells' own faults. The kit's
cells carry shapes near their edges that neither the cell's taps nor its own array meet:
an npc of af_xnx2_1's reaching its left edge above the kit's edge band (as the cell was
once drawn, round its PF pad) passes between taps and in the array and fails here."""
import pytest

from afslice import arrange, cells, signoff as so
from afslice.cells.row import KIT_EDGE_NPC_TOP, R
from afslice.layout import cell_box, load_cell
from afslice.qa import damage
from afslice.tech import layers as L
from afslice.tools import kit_view


@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_clean_beside_every_kit_cell(drawn, cell):
    # a cell with ABUT has its abutment pair's checks in the step too (tests/test_chain.py)
    c, *pair = so.check_abut(cell, drawn(cell))
    assert c.name == "abut.kit" and c.ok, c.figure
    assert [p.name for p in pair] == (["abut.chain.lvs", "abut.chain.sim"]
                                      if hasattr(cells.get(cell), "ABUT") else [])


def test_npc_at_the_edge_above_the_kit_band_fails_beside_kit_cells(drawn, tmp_path):
    cell = "af_xnx2_1"
    # the PF pad's npc carried out to the left edge (0 to 0.55 um, up to 1.89 um)
    bad = damage.add(drawn(cell), tmp_path / "edge_npc.gds", cell, L.NPC, (0.0, R.npc[0], 0.55, 1.89))
    for c in so.check_drc(cell, bad):
        assert c.ok, (c.name, c.figure)          # between taps and in its own array: clean
    (c,) = so.check_abut(cell, bad)
    assert not c.ok and "npc.2" in c.figure, c.figure


@pytest.mark.parametrize("beside,alone,new", [
    ({}, {}, {}),
    ({"m1.6": 8}, {"m1.6": 2}, {}),                       # the kit's own, four sides each
    ({"m1.6": 9}, {"m1.6": 2}, {"m1.6": 1}),              # one more: the cell's
    ({"m1.6": 8, "npc.2": 1}, {"m1.6": 2}, {"npc.2": 1}),  # one of a rule the kit has none of
    ({"m1.6": 7}, {"m1.6": 2}, {}),                       # fewer is not the cell's
])
def test_kit_faults_are_the_cells_beyond_the_kits_own(beside, alone, new):
    assert arrange.KIT_SIDES == 4
    assert so.kit_faults(beside, alone) == new


def test_every_kit_cell_of_one_row_is_a_neighbour(drawn, tmp_path):
    import klayout.db as db
    beside, alone = arrange.kit_neighbours(drawn("af_mux2_1"), "af_mux2_1", tmp_path)
    kit_ly, _ = load_cell(kit_view("gds"), arrange.TAP)
    one_row = [k for k in kit_ly.each_cell() if k.name.startswith(arrange.KIT_PREFIX)
               and cell_box(kit_ly, k, fallback_bbox=True).height() == 2720]
    assert len(one_row) > 400
    ly = db.Layout()
    ly.read(str(alone))
    # flat: each kit cell's shapes once, two rows of one row height apart per cell (8 rows)
    assert ly.top_cell().bbox().height() >= 8 * 2720 * (len(one_row) - 1)


def test_the_kit_band_top_is_the_kits(kit):
    """KIT_EDGE_NPC_TOP is the top of the npc most kit cells carry to their edges."""
    import collections
    import klayout.db as db
    ly, _ = load_cell(kit_view("gds"), arrange.TAP)
    npc = ly.layer(*L.NPC)
    tops = collections.Counter()
    for k in ly.each_cell():
        if not k.name.startswith(arrange.KIT_PREFIX):
            continue
        try:
            b = cell_box(ly, k)
        except Exception:
            continue
        for p in db.Region(k.begin_shapes_rec(npc)).merged().each():
            if p.bbox().left == b.left:
                tops[p.bbox().top] += 1
    assert tops.most_common(1)[0][0] / 1000 == KIT_EDGE_NPC_TOP
