"""The cell DRC gate at its limits: 0 errors in Magic's drc(full), the kit's KLayout deck
and the project's own deck, between kit taps and in the abutment array (signoff.check_drc,
the sign-off's own arrangements and tool wrappers; the own deck's rules at their limits:
tests/test_rules.py).

Damaged copies of af_xnx2_1 carry a li1 gap and a met1 width one grid step under the kit's
minimum (li.3, m1.1: the rule table's minima); the control carries the same shapes at
exactly the minimum. Each tool must name the rule in each arrangement. A third copy has
li1 that only abutment brings too near (the array fails, the cell between taps passes).
Below, the count parsing of each tool and the verdict over the six checks, on planted
copies of the tools' real output."""
import re
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from afslice import signoff as so, store
from afslice.arrange import TAP
from afslice.cells import af_xnx2_1 as xnx
from afslice.cells.parts import H
from afslice.cells.row import KIT_LI_TO_EDGE, R
from afslice.layout import load_cell, region
from afslice.qa import damage
from afslice.tech import layers as L
from afslice.tech.rules import GRID, RULES
from afslice.tools import ToolError, kit_view, klayout_drc, magic
from afslice.tools.magic import DrcResult

CELL = xnx.NAME
LI3, M11 = RULES["li_space"], RULES["m1_width"]
# how each tool names the two rules: the deck uses the kit's names; Magic's tech file calls
# met1's rules met1.N and puts the name in parentheses at the end of its reason
NAMES = {"klayout": {"li.3": "li.3", "m1.1": "m1.1"},
         "magic": {"li.3": "(li.3)", "m1.1": "(met1.1)"}}
# the checks of the two tools that test li.3 and m1.1, and the own deck's, which tests
# neither (docs/rules.md)
CHECKS = ["drc.magic.tapped", "drc.magic.array", "drc.klayout.tapped", "drc.klayout.array"]
OWN = ["drc.afslice.tapped", "drc.afslice.array"]


def r3(v):
    return round(v, 3)


def tap_free_band():
    """(y0, y1) of a band where the kit tap has no li1 nearer than li.3 (the tap's li1 leaves
    a gap between its VGND and VPWR pieces): li1 of ours at the cell's edge there faces no
    tap li1, only a neighbour of ours in the array."""
    ly, tap = load_cell(kit_view("gds"), TAP)
    pieces = sorted((p.bbox() for p in region(ly, tap, L.LI1).each()), key=lambda b: b.bottom)
    low, high = pieces[0].top * ly.dbu, pieces[1].bottom * ly.dbu
    return r3(low + LI3.min + 0.02), r3(high - LI3.min - 0.02)


def damaged(src, out, li_gap, m1_width, left_edge):
    """A copy of the drawn cell SRC with
    - XN's n strip on S5 widened towards A's strip S6 until LI_GAP from it;
    - A's met1 lane narrowed to M1_WIDTH between its G2 and G4 landings;
    - in the tap-free band, A's strip S6 widened to the kit's li1-to-edge distance (0.085)
      at the cell's right edge, and X's riser at the left edge widened to LEFT_EDGE from it:
      across an abutment the two meet at LEFT_EDGE + 0.085."""
    X, W, _ = xnx._geometry()
    lane_a = xnx.lanes()[0]
    y0, y1 = tap_free_band()
    steps = [
        (damage.add, L.LI1, (X["S5"] + H, R.n_li0, r3(X["S6"] - H - li_gap),
                             r3(R.n_licon[0][1] + RULES["li_encl_licon"].drawn))),
        (damage.erase, L.MET1, (X["G2"] + 0.5, r3(lane_a - M11.drawn / 2 + m1_width),
                                X["G4"] - 0.5, lane_a + M11.drawn)),
        (damage.add, L.LI1, (X["S6"] + H, y0, r3(W - KIT_LI_TO_EDGE), y1)),
        (damage.add, L.LI1, (left_edge, y0, X["LP"] - H, y1)),
    ]
    gds = src
    for i, (fn, layer, box) in enumerate(steps):
        gds = fn(gds, out.with_suffix(f".{i}.gds") if i < len(steps) - 1 else out, CELL, layer, box)
    return gds


# the three copies: (li1 gap, met1 width, li1 to the left edge)
AT = (LI3.min, M11.min, r3(LI3.min - KIT_LI_TO_EDGE))
CASES = {
    "at": AT,                                                   # every shape at its limit
    "under": (r3(LI3.min - GRID), r3(M11.min - GRID), AT[2]),   # li.3 and m1.1 one step under
    "edge": (AT[0], AT[1], r3(AT[2] - GRID)),                   # only abutment one step under
}


@pytest.fixture(scope="module")
def work(kit, tmp_path_factory):
    return tmp_path_factory.mktemp("drc_limits")


@pytest.fixture(scope="module")
def runs(work):
    """{case: ({check name: Check}, {(tool, arrangement): DrcResult})}: each copy through
    signoff.check_drc, its build folder WORK/case, every tool result recorded as it returns."""
    src = xnx.build().write(work / "intact.gds")
    seen = {}

    def recording(tool, real):
        def run(gds, top, rundir):
            r = real(gds, top, rundir)
            seen[(tool, top.rsplit("_", 1)[1])] = r
            return r
        return run
    out = {}
    real_paths = store.paths
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(magic, "drc", recording("magic", magic.drc))
        mp.setattr(klayout_drc, "drc", recording("klayout", klayout_drc.drc))
        for case, args in CASES.items():
            gds = damaged(src, work / f"{case}.gds", *args)
            mp.setattr(store, "paths", lambda cell, case=case: dict(real_paths(cell), build=work / case))
            seen.clear()
            checks = {c.name: c for c in so.check_drc(CELL, gds)}
            out[case] = (checks, dict(seen))
    return out


def test_the_damage_is_what_it_says(kit, tmp_path):
    """The copies differ from the cell only where planted, by the planted amounts: the li1
    gap and met1 width measured back from the GDS."""
    src = xnx.build().write(tmp_path / "intact.gds")
    for case, (gap, width, edge) in CASES.items():
        gds = damaged(src, tmp_path / f"{case}.gds", gap, width, edge)
        ly, c = load_cell(gds, CELL)
        dbu = ly.dbu
        li = region(ly, c, L.LI1)
        # the narrowest li1 space and met1 width anywhere in the cell: the planted ones
        assert li.space_check(round(LI3.min / dbu)).is_empty() == (gap >= LI3.min), case
        assert not li.space_check(round(gap / dbu)).count(), case
        m1 = region(ly, c, L.MET1)
        assert m1.width_check(round(M11.min / dbu)).is_empty() == (width >= M11.min), case
        assert not m1.width_check(round(width / dbu)).count(), case
        y0, y1 = tap_free_band()
        band = li & db.Region(db.DBox(0, y0, 1.0, y1).to_itype(dbu))
        assert band.bbox().left * dbu == pytest.approx(edge), case


def test_at_the_minimum_every_check_passes(runs):
    checks, seen = runs["at"]
    assert sorted(checks) == sorted(CHECKS + OWN)
    assert all(c.ok and c.figure == "0 errors" for c in checks.values()), checks
    assert len(seen) == 4 and all(r.count == 0 for r in seen.values()), seen


@pytest.mark.parametrize("rule", ["li.3", "m1.1"])
def test_one_step_under_fails_every_check_naming_the_rule(runs, rule):
    """li1 spacing 0.165 (li.3 0.17) and met1 width 0.135 (m1.1 0.14): each tool names
    each rule in each arrangement, and each check fails."""
    checks, seen = runs["under"]
    assert sorted(checks) == sorted(CHECKS + OWN)
    assert not any(checks[c].ok for c in CHECKS)
    assert all(checks[c].ok for c in OWN)
    assert len(seen) == 4
    for (tool, arr), r in seen.items():
        name = NAMES[tool][rule]
        hits = [k for k in r.by_rule if (k == name if tool == "klayout" else k.endswith(name))]
        assert hits and all(r.by_rule[k] > 0 for k in hits), (tool, arr, r.by_rule)
        assert name in checks[f"drc.{tool}.{arr}"].figure, checks[f"drc.{tool}.{arr}"].figure


def test_only_abutment_brings_it_too_near_the_array_fails(runs):
    """li1 0.080 from the left edge, 0.085 from the right (0.165 across the abutment): both
    tools pass the cell between taps and fail the array on li.3, the only rule."""
    checks, seen = runs["edge"]
    for tool in ("magic", "klayout"):
        assert checks[f"drc.{tool}.tapped"].ok and seen[(tool, "tapped")].count == 0
        assert not checks[f"drc.{tool}.array"].ok
        rules = list(seen[(tool, "array")].by_rule)
        assert len(rules) == 1 and rules[0].endswith(NAMES[tool]["li.3"]), (tool, rules)


# ---- count parsing on planted copies of the tools' real output -------------------------

@pytest.fixture(scope="module")
def magic_out(runs, work):
    """What Magic printed for the damaged array (two rules, many boxes)."""
    return (work / "under" / "drc_magic_array" / "magic_drc.log").read_text()


def _parse_magic(monkeypatch, tmp_path, text):
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setattr(magic, "_magic", lambda script, rundir, log: text)
    return magic.drc(gds, "x", tmp_path)


def test_magic_count_one_box_fails_none_passes(magic_out, monkeypatch, tmp_path):
    rules = [l for l in magic_out.splitlines() if l.startswith("AFDRC ")]
    boxes = [l for l in magic_out.splitlines() if l.startswith("AFBOX ")]
    assert len(rules) == 2 and "AFDRC_END" in magic_out
    full = _parse_magic(monkeypatch, tmp_path, magic_out)
    assert full.count == sum(int(l.split()[1]) for l in rules) == len(boxes) == len(full.items)
    assert len(full.by_rule) == len(rules)
    # the same log with every rule and box gone: clean; one rule left with one box: 1
    # error, named, at its box's centre
    none = "\n".join(l for l in magic_out.splitlines() if l not in rules + boxes)
    assert _parse_magic(monkeypatch, tmp_path, none).clean
    one = re.sub(r"^AFDRC \d+\t", "AFDRC 1\t", rules[0])
    why = one.split("\t", 1)[1]
    box = f"AFBOX 1.5 2.25\t{why}"
    r = _parse_magic(monkeypatch, tmp_path, none.replace("AFDRC_END", f"{one}\n{box}\nAFDRC_END"))
    assert (r.count, r.clean, list(r.by_rule.values()), r.items) == (1, False, [1], [(why, 1.5, 2.25)])
    # boxes of one reason listed twice are added
    r = _parse_magic(monkeypatch, tmp_path, none.replace("AFDRC_END", f"{one}\n{box}\n{one}\n{box}\nAFDRC_END"))
    assert r.count == 2 and len(r.by_rule) == 1
    # a box counted but not located, or located but not counted: an error
    for text in (f"{one}\nAFDRC_END", f"{one}\n{box}\n{box}\nAFDRC_END"):
        with pytest.raises(ToolError, match="error boxes located"):
            _parse_magic(monkeypatch, tmp_path, none.replace("AFDRC_END", text))


def test_magic_stopped_early_or_no_cell_is_an_error(magic_out, monkeypatch, tmp_path):
    with pytest.raises(ToolError, match="Magic stopped before the DRC finished"):
        _parse_magic(monkeypatch, tmp_path, magic_out.replace("AFDRC_END", ""))
    with pytest.raises(ToolError, match="no cell x in it"):
        _parse_magic(monkeypatch, tmp_path, "AFERR no cell x\n")


def _lyrdb_items(report, keep):
    """A copy of the KLayout report REPORT with only the items KEEP(i) holds."""
    doc = ET.parse(report)
    items = doc.getroot().find("items")
    for i, it in enumerate(list(items)):
        if not keep(i):
            items.remove(it)
    return doc


@pytest.fixture(scope="module")
def lyrdb(runs, work):
    """The deck's real report on the damaged array."""
    return work / "under" / "drc_klayout_array" / f"{CELL}_array.lyrdb"


def test_klayout_count_one_item_fails_none_passes(lyrdb, tmp_path):
    full = klayout_drc.count_lyrdb(lyrdb)
    assert full.count >= 3 and {"li.3", "m1.1"} <= set(full.by_rule)
    for name, keep, want in (("none", lambda i: False, {}), ("one", lambda i: i == 0, None)):
        out = tmp_path / f"{name}.lyrdb"
        _lyrdb_items(lyrdb, keep).write(out)
        r = klayout_drc.count_lyrdb(out)
        if want is not None:
            assert r.clean and r.by_rule == want
        else:
            assert (r.count, r.clean) == (1, False) and list(r.by_rule.values()) == [1]
            assert set(r.by_rule) <= set(full.by_rule)


def test_klayout_unreadable_report_is_an_error(tmp_path):
    bad = tmp_path / "bad.lyrdb"
    bad.write_text("<report-database><items><item>")
    with pytest.raises(ToolError, match=re.escape(f"{bad}: unreadable report")):
        klayout_drc.count_lyrdb(bad)


def test_klayout_items_are_located_at_their_values_centre(lyrdb, tmp_path):
    """Each item at the mean of its first value's points; an item whose value gives no point
    is an error, not an item nowhere."""
    full = klayout_drc.count_lyrdb(lyrdb)
    assert len(full.items) == full.count
    doc = _lyrdb_items(lyrdb, lambda i: i == 0)
    item = doc.getroot().find("items/item")
    item.find("values/value").text = "edge-pair: (1,2;3,2)|(1,2.5;3,2.5)"
    doc.write(tmp_path / "one.lyrdb")
    (rule, x, y), = klayout_drc.count_lyrdb(tmp_path / "one.lyrdb").items
    assert (x, y) == (2.0, 2.25)
    item.find("values/value").text = "text: 'x'"
    doc.write(tmp_path / "none.lyrdb")
    with pytest.raises(ToolError, match="an item with no location"):
        klayout_drc.count_lyrdb(tmp_path / "none.lyrdb")


# ---- the verdict over the six checks: one item of six one error past --------------------

def planted_checks(monkeypatch, tmp_path, errors):
    """signoff.check_drc with each tool's result planted: ERRORS(check name) gives the
    errors per rule of that check (tool and arrangement); no tool runs. The own deck's run
    on the kit cells alone finds nothing."""
    monkeypatch.setattr(store, "paths", lambda cell: {"build": tmp_path})
    monkeypatch.setattr(so, "arrangements", lambda gds, cell, out: (
        tmp_path / f"{cell}_tapped.gds", tmp_path / f"{cell}_array.gds"))
    kit = [tmp_path / "kit" / f"{CELL}_{kind}.gds" for kind in ("tapped", "array")]
    kit[0].parent.mkdir()
    for k in kit:
        k.write_text(k.stem)        # read only for its bytes, the key of the kit cells' run
    monkeypatch.setattr(so, "kit_only", lambda gds, cell, out: tuple(kit))
    monkeypatch.setattr(so, "_KIT_ALONE", {})     # planted results stay in this test

    def fake(tool):
        def run(gds, top, rundir, require=None):
            if Path(rundir).name.endswith("_kit_only"):
                return DrcResult(tool, 0, {}, [])
            by_rule = errors(f"drc.{tool}.{top.rsplit('_', 1)[1]}")
            items = [(rule, float(i), 0.0) for rule, n in by_rule.items() for i in range(n)]
            return DrcResult(tool, sum(by_rule.values()), by_rule, items)
        return run
    monkeypatch.setattr(magic, "drc", fake("magic"))
    monkeypatch.setattr(klayout_drc, "drc", fake("klayout"))
    monkeypatch.setattr(klayout_drc, "own", fake("afslice"))
    return so.check_drc(CELL, tmp_path / "cell.gds")


@pytest.mark.parametrize("bad", [None] + CHECKS + OWN)
def test_one_error_in_one_check_fails_that_check_alone(monkeypatch, tmp_path, bad):
    """Tool results planted per (tool, arrangement): all 0 passes every check; 1 error in
    one of the six fails that check alone, with its count and rule in its line."""
    checks = planted_checks(monkeypatch, tmp_path, lambda check: {"li.3": 1} if check == bad else {})
    assert sorted(c.name for c in checks) == sorted(CHECKS + OWN)
    assert [c.name for c in checks if not c.ok] == ([bad] if bad else [])
    for c in checks:
        assert c.figure == ("1 errors (li.3: 1)" if c.name == bad else "0 errors")


# (errors per rule in one check, the line's rules): the three with the most errors, ties by
# name. The line listed the first three by name before: the first three cases differ from that
WORST = {
    "most first": ({"a.1": 1, "z.9": 7, "m.5": 3, "b.2": 2}, "z.9: 7, m.5: 3, b.2: 2"),
    "a fourth one error fewer": ({"x.1": 3, "y.2": 3, "z.3": 3, "a.0": 2}, "x.1: 3, y.2: 3, z.3: 3"),
    "ties by name": ({"d.4": 4, "b.2": 4, "c.3": 2, "a.1": 2}, "b.2: 4, d.4: 4, a.1: 2"),
    "a fourth as many, first by name": ({"x.1": 3, "y.2": 3, "z.3": 3, "a.0": 3}, "a.0: 3, x.1: 3, y.2: 3"),
    "one rule": ({"li.3": 1}, "li.3: 1"),
}


@pytest.mark.parametrize("case", sorted(WORST))
def test_the_line_lists_the_rules_with_the_most_errors(monkeypatch, tmp_path, case):
    """The errors of one check of six planted per rule, the others clean: its line gives the
    total and the three rules with the most errors, ties by name; the others say 0 errors."""
    by_rule, listed = WORST[case]
    checks = planted_checks(monkeypatch, tmp_path,
                            lambda check: dict(by_rule) if check == "drc.klayout.array" else {})
    figures = {c.name: c.figure for c in checks}
    assert figures == {**{c: "0 errors" for c in CHECKS + OWN},
                       "drc.klayout.array": f"{sum(by_rule.values())} errors ({listed})"}


def test_a_cell_without_its_placement_box_is_an_error(kit, tmp_path):
    """The arrangements abut cells by their prBoundary: a cell without one is one error."""
    from afslice.arrange import arrangements
    ly = db.Layout()
    c = ly.create_cell("af_nobox")
    c.shapes(ly.layer(*L.LI1)).insert(db.Box(0, 0, 460, 170))
    gds = tmp_path / "nobox.gds"
    ly.write(str(gds))
    with pytest.raises(ToolError, match=re.escape("af_nobox: no prBoundary (235, 4) box to size the cell")):
        arrangements(gds, "af_nobox", tmp_path / "arr")
