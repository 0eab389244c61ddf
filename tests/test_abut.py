"""Each cell beside every kit cell of one row (signoff's abut step, arrange.kit_neighbours):
the kit's KLayout deck finds nothing there beyond the kit cells' own faults. The kit's
cells carry shapes near their edges that neither the cell's taps nor its own array meet:
an npc of af_xnx2_1's reaching its left edge above the kit's edge band (as the cell was
once drawn, round its PF pad) passes between taps and in the array and fails here."""
import klayout.db as db
import pytest

from afslice import arrange, cells, signoff as so
from afslice.cells.row import HEIGHT, KIT_EDGE_NPC_TOP, R
from afslice.layout import cell_box, load_cell, region, rows_of
from afslice.qa import damage
from afslice.tech import layers as L
from afslice.tech.rules import GRID, RULES
from afslice.tools import ToolError, kit_view, klayout_drc, magic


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


# ---- cells of two rows -------------------------------------------------------------------
# A stand-in made here: the row template's frame (rails, wells, implants, the npc band; no
# devices) drawn as is in the bottom row and flipped in the top row, one boundary two rows
# tall, as a double-height cell is drawn. With no devices, what a planted shape meets is the
# arrangement's alone.

FRAME_W = 4.6           # 10 sites
H2 = round(2 * HEIGHT, 3)
NPC1, NPC2 = RULES["npc_width"].min, RULES["npc_space"].min


def r3(v):
    return round(v, 3)


def frame_cell(tmp_path, name, plants=(), rows=2, height=None):
    """The frame stand-in NAME: the frame as is in even rows, flipped in odd ones, ROWS rows,
    flat; PLANTS [(layer, (x0, y0, x1, y1) um)] drawn over it; HEIGHT (um) replaces the
    boundary's. Returns its GDS."""
    from afslice.cells.draw import Drawing
    from afslice.cells.row import frame
    dr = Drawing(f"{name}_row")
    frame(dr, FRAME_W)
    row_gds = dr.write(tmp_path / f"{name}_row.gds")
    ly = db.Layout()
    ly.read(str(row_gds))
    one = ly.cell(f"{name}_row")
    top = ly.create_cell(name)
    h = round(HEIGHT / ly.dbu)
    for r in range(rows):
        tr = db.Trans(db.Trans.M0, db.Vector(0, (r + 1) * h)) if r % 2 else db.Trans(db.Vector(0, r * h))
        top.insert(db.CellInstArray(one.cell_index(), tr))
    top.flatten(-1, True)
    for layer, box in plants:
        top.shapes(ly.layer(*layer)).insert(db.DBox(*box).to_itype(ly.dbu))
    if height is not None:
        for layer in (L.PR_BOUNDARY, L.AREAID_SC):
            li = ly.layer(*layer)
            top.shapes(li).clear()
            top.shapes(li).insert(db.DBox(0, 0, FRAME_W, height).to_itype(ly.dbu))
    out = tmp_path / f"{name}.gds"
    opt = db.SaveLayoutOptions()
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return out


@pytest.mark.parametrize("height,rows", [(HEIGHT, 1), (H2, 2), (r3(H2 + GRID), None),
                                         (r3(H2 - GRID), None)])
def test_rows_are_read_from_the_boundary(kit, tmp_path, height, rows):
    """A boundary of one or two rows is that many rows; one grid step off two rows is a
    one-line error naming the cell, not a guess."""
    gds = frame_cell(tmp_path, "af_rows_1", height=height)
    ly, c = load_cell(gds, "af_rows_1")
    if rows:
        assert rows_of(ly, c) == rows
    else:
        with pytest.raises(ToolError, match=f"af_rows_1: boundary {height:.3f} um tall is not a "
                                             "whole number of 2.72 um rows") as err:
            rows_of(ly, c)
        assert "\n" not in str(err.value)


@pytest.mark.parametrize("cell", list(cells.CELLS))
def test_each_cells_rows_are_its_boundarys(drawn, cell):
    """A cell's ROWS (1 when it has none) is the rows its drawing's boundary spans: the views
    and checks read the boundary, the rest of the project the attribute."""
    ly, c = load_cell(drawn(cell), cell)
    assert rows_of(ly, c) == getattr(cells.CELLS[cell], "ROWS", 1)


def _column(ly, top, x0, x1, layer):
    """Boxes of LAYER of the flat TOP between x0 and x1 (dbu): (bottom, top) sorted."""
    r = db.Region(top.begin_shapes_rec(ly.layer(*layer))) & db.Region(db.Box(x0, -10**7, x1, 10**7))
    return sorted((p.bbox().bottom, p.bbox().top) for p in r.merged().each())


def test_double_height_arrangements_tap_every_row_and_close_with_kit_rows(kit, tmp_path):
    """Between taps, a kit tap stands in each of the cell's rows, the top one flipped (its
    VGND on the cell's top rail); in the array the cell's band twice, taps in each of the
    four rows at both ends, and kit rows filled across the whole width below (flipped, its
    VGND on the cell's bottom rail) and above."""
    gds = frame_cell(tmp_path, "af_frame_1")
    tapped, array = arrange.arrangements(gds, "af_frame_1", tmp_path / "arr")
    kit_ly, tap = load_cell(kit_view("gds"), arrange.TAP)
    h = round(HEIGHT / kit_ly.dbu)
    taps = [(b, t) for b, t in _column(kit_ly, tap, -10**7, 10**7, L.TAP)]

    def stack(rows):            # the tap's diffusions in each row from 0, flipped in odd rows
        return sorted((r * h + b, r * h + t) if r % 2 == 0 else ((r + 1) * h - t, (r + 1) * h - b)
                      for r in rows for b, t in taps)
    w, wt = round(FRAME_W / kit_ly.dbu), cell_box(kit_ly, tap).width()
    ly, top = load_cell(tapped, "af_frame_1_tapped")
    for x0 in (0, wt + w):
        assert _column(ly, top, x0, x0 + wt, L.TAP) == stack(range(2))
    ly, top = load_cell(array, "af_frame_1_array")
    width = 2 * wt + 3 * w
    sc = region(ly, top, L.AREAID_SC)               # every cell's, the kit's too
    assert sc.bbox() == db.Box(0, -h, width, 5 * h)
    for x0 in (0, width - wt):
        # both bands' taps, and the kit rows' own taps at their ends (rows -1 and 4)
        assert _column(ly, top, x0, x0 + wt, L.TAP) == stack(range(-1, 5))
    for row in (-1, 4):
        band = db.Region(db.Box(0, row * h, width, (row + 1) * h))
        assert (band - sc).is_empty(), row          # the kit row covers the whole width
    kit_cells = region(ly, top, L.POLY) & db.Region(db.Box(0, -h, width, 0))
    assert not kit_cells.is_empty()                  # ... with kit cells in it, not only fill
    # VGND rails met: the kit rows' rail and the cell's on one y (the met1 rail boxes merge)
    m1 = region(ly, top, L.MET1)
    for y in (0, 4 * h):
        rail = db.Region(db.Box(0, y - 240, width, y + 240))
        assert (rail - m1).is_empty(), y


# npc across a shared rail. conb_1, the only kit cell with npc near its rail (0.135 um from
# its VGND edge), stands in the kit rows below and above the array's first cell: npc of the
# cell NPC2 from it passes, one grid step nearer fails. The cell's top and bottom also meet
# each other across the VGND between the array's two bands.
def _conb_npc_x(tmp_path):
    """(x0, x1) um, in the array's first cell's coordinates, of the kit rows' npc within
    npc.2 of the cell's bottom rail, read from the arrangement of the clean frame."""
    gds = frame_cell(tmp_path, "af_npc_0")
    _, array = arrange.arrangements(gds, "af_npc_0", tmp_path / "arr0")
    ly, top = load_cell(array, "af_npc_0_array")
    near = region(ly, top, L.NPC) & db.Region(db.DBox(0, -NPC2, 100, 0).to_itype(ly.dbu))
    (b,) = [p.bbox() for p in near.each()]
    assert r3(-b.top * ly.dbu) == KIT_NPC
    kit_ly, tap = load_cell(kit_view("gds"), arrange.TAP)
    wt = cell_box(kit_ly, tap).width()          # the first cell stands right of a tap
    return r3((b.left - wt) * ly.dbu), r3((b.right - wt) * ly.dbu)


def _npc_plants(x, below, above, own):
    """npc boxes NPC1 tall in the frame cell: over conb_1's npc (x0, x1 = X) BELOW um above
    the bottom edge (left part of X) and ABOVE um under the top edge (right part of X); and
    a pair away from conb_1, OWN = (gap under the top, gap over the bottom) um from the edges,
    which meet across the VGND between the bands."""
    x0, x1 = x
    third = r3((x1 - x0) / 3)
    top_gap, bottom_gap = own
    return [(L.NPC, (x0, below, r3(x0 + third), r3(below + NPC1))),
            (L.NPC, (r3(x1 - third), r3(H2 - above - NPC1), x1, r3(H2 - above))),
            (L.NPC, (3.4, r3(H2 - top_gap - NPC1), 3.8, r3(H2 - top_gap))),
            (L.NPC, (3.4, bottom_gap, 3.8, r3(bottom_gap + NPC1)))]


KIT_NPC = 0.135         # conb_1's npc from its rail (checked in _conb_npc_x's reading below)
AT_LIMIT = r3(NPC2 - KIT_NPC)
NPC_CASES = {           # (below, above, (top gap, bottom gap)): one item a grid step nearer
    "kit row below": (r3(AT_LIMIT - GRID), AT_LIMIT, (AT_LIMIT, KIT_NPC)),
    "kit row above": (AT_LIMIT, r3(AT_LIMIT - GRID), (AT_LIMIT, KIT_NPC)),
    "the cell's own band": (AT_LIMIT, AT_LIMIT, (AT_LIMIT, r3(KIT_NPC - GRID))),
}


@pytest.fixture(scope="module")
def conb_x(kit, tmp_path_factory):
    x = _conb_npc_x(tmp_path_factory.mktemp("conb"))
    assert 0 < x[0] < x[1] < 3.0       # under the first cell, clear of the own pair at 3.4
    return x


def test_npc_at_the_limit_across_every_shared_rail_passes(conb_x, tmp_path):
    """Every planted npc exactly npc.2 from what it meets across a rail (conb_1 in the kit
    rows, the cell itself across the bands' VGND): all four checks pass."""
    gds = frame_cell(tmp_path, "af_npc_1", _npc_plants(conb_x, AT_LIMIT, AT_LIMIT, (AT_LIMIT, KIT_NPC)))
    for arr in arrange.arrangements(gds, "af_npc_1", tmp_path / "arr"):
        for tool, run in (("magic", magic.drc), ("klayout", klayout_drc.drc)):
            r = run(arr, arr.stem, tmp_path / f"{tool}_{arr.stem}")
            assert r.count == 0, (tool, arr.stem, r.by_rule)


@pytest.mark.parametrize("case", sorted(NPC_CASES))
def test_npc_one_step_nearer_across_one_rail_fails_the_array(conb_x, tmp_path, case):
    """One planted npc a grid step nearer than npc.2 to what it meets across one shared rail,
    the others at the limit: the array fails in the kit's deck on npc.2 (Magic reads no npc
    from GDS: it makes its own around poly contacts), the cell between taps passes."""
    gds = frame_cell(tmp_path, "af_npc_2", _npc_plants(conb_x, *NPC_CASES[case]))
    tapped, array = arrange.arrangements(gds, "af_npc_2", tmp_path / "arr")
    r = klayout_drc.drc(array, array.stem, tmp_path / "array")
    assert set(r.by_rule) == {"npc.2"}, r.by_rule
    if case == "kit row below":     # the same cell between taps: nothing across its rails
        assert klayout_drc.drc(tapped, tapped.stem, tmp_path / "tapped").count == 0


# Beside the kit's cells in both rows: the npc of the single-row test above, planted at the
# left edge of the top row (flipped) or of the bottom row. A few kit cells stand in for all:
# and2_0 and conb_1 (npc stepped in above the kit's band: npc.2 with the plant) and
# tapvgnd_1 (m1.6 faults of its own, which the kit cells alone must take away).
FEW_KITS = tuple(f"{arrange.KIT_PREFIX}{k}" for k in ("and2_0", "conb_1", "tapvgnd_1"))
EDGE_NPC = {
    "top row": (L.NPC, (0.0, r3(H2 - 1.89), 0.55, r3(H2 - R.npc[0]))),
    "bottom row": (L.NPC, (0.0, R.npc[0], 0.55, 1.89)),
}


@pytest.fixture(scope="module")
def kit_runs(kit, tmp_path_factory):
    """{case: (beside's faults by rule, the cell's own faults)} of the frame stand-in, as
    drawn and with each edge npc, beside FEW_KITS in the kit's deck; the kit cells alone
    once."""
    from concurrent.futures import ThreadPoolExecutor
    from afslice.tools import cores
    work = tmp_path_factory.mktemp("kit2")
    drc = lambda gds, name: klayout_drc.drc(gds, gds.stem, work / name).by_rule
    # the four KLayout runs on the cores the process may use (one after another the
    # fixture took 19 s on 2 cores, side by side 11 s)
    with ThreadPoolExecutor(cores()) as ex:
        runs, alone = {}, None
        for n, (case, plant) in enumerate((("clean", None), *EDGE_NPC.items())):
            name = f"af_edge_{n}"
            gds = frame_cell(work, name, [plant] if plant else [])
            beside, alone_gds = arrange.kit_neighbours(gds, name, work / name, only=FEW_KITS)
            if alone is None:
                alone = ex.submit(drc, alone_gds, "alone")
            runs[case] = ex.submit(drc, beside, f"{name}_beside")
        alone = alone.result()
        out = {}
        for case, f in runs.items():
            b = f.result()
            out[case] = (b, so.kit_faults(b, alone), alone)
    return out


def test_double_height_beside_the_kit_subtracts_exactly_the_kits_own(kit_runs):
    beside, new, alone = kit_runs["clean"]
    assert alone.get("m1.6", 0) > 0                       # tapvgnd_1's own, in both rows
    assert beside == {k: arrange.KIT_SIDES * n for k, n in alone.items()}
    assert new == {}


@pytest.mark.parametrize("case", sorted(EDGE_NPC))
def test_double_height_edge_npc_in_either_row_fails_beside_kit_cells(kit_runs, case):
    _, new, _ = kit_runs[case]
    assert set(new) == {"npc.2"}, new


def test_kit_stacks_stand_in_every_row_and_are_counted(kit, tmp_path):
    """Beside a double-height cell each kit cell stands in both rows, flipped in the top
    one, on both sides of the cell as drawn and mirrored: eight copies, two in its stack
    alone, so four stacks (KIT_SIDES)."""
    gds = frame_cell(tmp_path, "af_stack_1")
    ly, beside, alone, sides = arrange._kit_layout(gds, "af_stack_1", FEW_KITS)
    assert sides == arrange.KIT_SIDES == 4
    h = round(HEIGHT / ly.dbu)
    for k in FEW_KITS:
        mine = [i for i in beside.each_inst() if ly.cell(i.cell_index).name == k]
        assert len(mine) == 8
        # rows: even rows as drawn, odd rows flipped (M0) onto the row
        for i in mine:
            t = i.trans
            row = (t.disp.y - (h if t.is_mirror() else 0)) // h
            assert t.is_mirror() == bool(row % 2) and t.angle == 0, (k, t)
        assert sum(1 for i in alone.each_inst() if ly.cell(i.cell_index).name == k) == 2
    cell_insts = [i for i in beside.each_inst() if ly.cell(i.cell_index).name == "af_stack_1"]
    assert sorted(i.trans.is_mirror() for i in cell_insts) == [False] * 3 + [True] * 3


def test_an_uneven_kit_placement_is_an_error(kit, tmp_path):
    """One kit cell placed once more beside the cell than the others: its faults would not
    be four times its own, so kit_neighbours refuses, naming the counts."""
    gds = frame_cell(tmp_path, "af_uneven_1")
    ly, beside, alone, _ = arrange._kit_layout(gds, "af_uneven_1", FEW_KITS)
    k = ly.cell(FEW_KITS[0])
    beside.insert(db.CellInstArray(k.cell_index(), db.Trans(db.Vector(0, -10 * 2720))))
    kits = [ly.cell(n) for n in FEW_KITS]
    with pytest.raises(ToolError, match=r"kit cells stand beside the cell unevenly .*\(8, 2\), \(9, 2\)"):
        arrange._sides(beside, alone, kits)
