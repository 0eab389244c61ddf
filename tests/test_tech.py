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
