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


def test_minima_are_the_kits():
    kit = rules.kit_minima(FIX / "periphery.csv")
    bad = [f"{r.key} ({r.rule}): table {r.min}, kit {kit.get(r.rule)}"
           for r in rules.RULES.values() if kit.get(r.rule) != pytest.approx(r.min)]
    assert not bad, bad


def test_drawn_is_minimum_plus_margin():
    bad = [r.key for r in rules.RULES.values()
           if r.margin < 0 or abs(r.min + r.margin - r.drawn) > 1e-9]
    assert not bad, bad


def test_a_wrong_minimum_is_caught(tmp_path):
    """The check above can fail: a table with poly.2 one grid step off disagrees."""
    text = (Path(rules.__file__).with_name("rules.csv")).read_text()
    bad = tmp_path / "rules.csv"
    bad.write_text(text.replace("poly.2,poly to poly spacing,0.210", "poly.2,poly to poly spacing,0.205"))
    kit = rules.kit_minima(FIX / "periphery.csv")
    wrong = [r for r in rules.load(bad).values() if kit.get(r.rule) != pytest.approx(r.min)]
    assert [r.rule for r in wrong] == ["poly.2"]


def test_layer_numbers_are_the_kits():
    kit = {}
    with open(FIX / "gds_layers.csv", newline="") as f:
        for row in csv.reader(f):
            if len(row) >= 3 and re.fullmatch(r"\d+:\d+", row[2].strip()):
                kit.setdefault(row[0].strip(), set()).add(tuple(int(v) for v in row[2].split(":")))
    names = {"nwell": L.NWELL, "diff": L.DIFF, "tap": L.TAP, "poly": L.POLY, "licon1": L.LICON1,
             "npc": L.NPC, "nsdm": L.NSDM, "psdm": L.PSDM, "hvtp": L.HVTP, "li1": L.LI1,
             "mcon": L.MCON, "met1": L.MET1, "via": L.VIA, "met2": L.MET2, "areaid.sc": L.AREAID_SC}
    bad = [f"{n} {v}" for n, v in names.items() if v not in kit.get(n, set())]
    assert not bad, bad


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
