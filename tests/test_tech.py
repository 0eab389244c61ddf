"""The technology tables against the kit's own: every minimum in the relaxed-rule table is
the kit's (read by rule name from tests/fixtures/periphery.csv, copied there by
`make fixtures`), every drawn value is minimum + margin with a margin >= 0, and every
layer the layout uses has the kit's number."""
import csv
import re
from pathlib import Path

import pytest

from afslice.tech import layers as L
from afslice.tech import rules

FIX = Path(__file__).parent / "fixtures"


STEP = rules.GRID          # one manufacturing grid step (x.1b)


def wrong_minima(table):
    """Rules of TABLE whose minimum is not the kit's (periphery.csv)."""
    kit = rules.kit_minima(FIX / "periphery.csv")
    return [r.rule for r in table.values() if kit.get(r.rule) != pytest.approx(r.min)]


def wrong_drawn(table):
    """Keys of TABLE drawn under the kit's minimum (a negative margin) or not at min + margin."""
    return [r.key for r in table.values() if r.margin < 0 or abs(r.min + r.margin - r.drawn) > 1e-9]


def test_minima_are_the_kits():
    assert not wrong_minima(rules.RULES)


def test_drawn_is_minimum_plus_margin():
    assert not wrong_drawn(rules.RULES)
    # margins of 0 (drawn at the kit's minimum, the limit itself) are in the table and pass
    assert any(r.margin == 0 for r in rules.RULES.values())


def edited(tmp_path, key, **fields):
    """A copy of the rule table with row KEY's FIELDS (min, margin, drawn) replaced."""
    with open(rules.TABLE, newline="") as f:
        rows = list(csv.DictReader(f))
    row = next(r for r in rows if r["key"] == key)
    row.update({k: f"{v:.3f}" for k, v in fields.items()})
    out = tmp_path / "rules.csv"
    with open(out, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(rows[0]))
        w.writeheader()
        w.writerows(rows)
    return rules.load(out)


@pytest.mark.parametrize("sign", [-1, +1])
def test_a_minimum_one_step_off_the_kits_is_caught(tmp_path, sign):
    """poly.2 one grid step under or over the kit's minimum (drawn still min + margin): the
    minimum check names poly.2 alone, of every rule in the table."""
    r = rules.RULES["poly_space"]
    low = r.min + sign * STEP
    table = edited(tmp_path, "poly_space", min=low, drawn=low + r.margin)
    assert wrong_minima(table) == ["poly.2"]
    assert wrong_drawn(table) == []


def test_drawn_at_the_minimum_passes_one_step_under_fails(tmp_path):
    """li.3 drawn at the kit's minimum (margin 0) passes; drawn one grid step under it
    (margin -0.005, the arithmetic still adding up) is caught, the only row of the table."""
    r = rules.RULES["li_space"]
    assert wrong_drawn(edited(tmp_path, "li_space", margin=0, drawn=r.min)) == []
    assert wrong_drawn(edited(tmp_path, "li_space", margin=-STEP, drawn=r.min - STEP)) == ["li_space"]


@pytest.mark.parametrize("sign", [-1, +1])
def test_drawn_one_step_off_min_plus_margin_is_caught(tmp_path, sign):
    r = rules.RULES["m1_width"]
    table = edited(tmp_path, "m1_width", drawn=r.min + r.margin + sign * STEP)
    assert wrong_drawn(table) == ["m1_width"]
    assert wrong_minima(table) == []


def kit_layers():
    kit = {}
    with open(FIX / "gds_layers.csv", newline="") as f:
        for row in csv.reader(f):
            if len(row) >= 3 and re.fullmatch(r"\d+:\d+", row[2].strip()):
                kit.setdefault(row[0].strip(), set()).add(tuple(int(v) for v in row[2].split(":")))
    return kit


def wrong_layers(names):
    """Layers of NAMES ({kit layer name: (layer, datatype)}) whose numbers are not the kit's."""
    kit = kit_layers()
    return [f"{n} {v}" for n, v in names.items() if v not in kit.get(n, set())]


# the layer map's drawing layers by the kit's names (areaid.standardc is areaid.sc there)
LAYERS = {n: v for n, v in L.BY_NAME.items() if n not in ("areaid.standardc", "prBoundary")}
LAYERS["areaid.sc"] = L.AREAID_SC


def test_layer_numbers_are_the_kits():
    assert len(LAYERS) == 15
    assert not wrong_layers(LAYERS)


@pytest.mark.parametrize("change", [(0, 1), (0, -1), (1, 0), (-1, 0)])
def test_a_layer_one_number_off_is_caught(change):
    """li1 one datatype or one layer number off (67/21, 67/19, 68/20, 66/20): caught, and
    li1 is the only layer named."""
    (dl, dd), (layer, dt) = change, L.LI1
    bad = dict(LAYERS, li1=(layer + dl, dt + dd))
    assert wrong_layers(bad) == [f"li1 {(layer + dl, dt + dd)}"]


def test_cross_sections_follow_the_tables():
    """li1, met1 and met2 wires: drawn width from the rule table, the layer map's drawing
    layer, electrical ports and square corners (no optical bend radius)."""
    from afslice.tech import xsections as XS
    for xs, layer, key in ((XS.LI1, L.LI1, "li_width"), (XS.MET1, L.MET1, "m1_width"),
                           (XS.MET2, L.MET2, "m2_width")):
        assert xs.width == pytest.approx(rules.d(key))
        assert tuple(xs.layer) == layer
        assert xs.radius is None
        assert all(set(s.port_types) == {"electrical"} for s in xs.sections)


def test_wire_is_manhattan_on_grid(tmp_path):
    import klayout.db as db
    from afslice.cells.draw import Drawing
    from afslice.tech import xsections as XS
    dr = Drawing("af_wire_case")
    dr.wire(XS.MET1, [(0.0, 0.5), (1.0, 0.5), (1.0, 1.5)])
    with pytest.raises(ValueError, match="off the"):
        dr.wire(XS.MET1, [(0.0, 0.501), (1.0, 0.501)])
    with pytest.raises(ValueError, match="not Manhattan"):
        dr.wire(XS.MET1, [(0.0, 0.0), (1.0, 1.0)])
    ly = db.Layout()
    ly.read(str(dr.write(tmp_path / "w.gds")))
    assert [c.name for c in ly.each_cell()] == ["af_wire_case"]     # flat: no extruded child
    got = db.Region(ly.top_cell().begin_shapes_rec(ly.layer(*L.MET1))).merged()
    want = db.Region([db.Box(0, 415, 1085, 585), db.Box(915, 415, 1085, 1500)]).merged()
    assert (got ^ want).is_empty()
