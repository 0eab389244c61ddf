"""Every rule of the table checked on every cell: docs/rules.md (which tool tests each rule,
from the probes of afslice.qa.coverage) and the project's own deck
(src/afslice/tech/afslice.drc, run by the sign-off's DRC step as drc.afslice.tapped and
drc.afslice.array) at its limits, with one item failing alone, on real cells, on the three
faults a layout-mutation campaign found passing every other check (tests/cases/fault_*.json,
each applied to a copy), and on input it cannot check."""
import json
from pathlib import Path

import klayout.db as db
import pytest

from afslice import ROOT
from afslice import signoff as so
from afslice.qa import coverage as cv
from afslice.qa import damage
from afslice.tech import layers as L
from afslice.tech.rules import GRID, RULES
from afslice.tools import ToolError, klayout_drc
from afslice.tools.magic import DrcResult

CASES = Path(__file__).parent / "cases"
DOC = ROOT / "docs" / "rules.md"
# The rules the own deck tests (each by the table's rule name), a fixed list: the coverage
# run must find exactly these (test_the_own_deck_tests_exactly_its_rules).
OWN = ("channel_width", "hvtp_encl_pfet", "npc_to_gate", "impl_encl_diff", "licon_size",
       "npc_to_difflicon", "polylicon_to_psdm", "npc_encl_polylicon", "mcon_size",
       "impl_encl_tap", "impl_to_opposite")
FAULTS = sorted(p.name for p in CASES.glob("fault_*.json") if p.name.startswith(("fault_npc", "fault_licon")))


@pytest.fixture(scope="module")
def coverage(kit, tmp_path_factory):
    return cv.run(tmp_path_factory.mktemp("rules"))[0]


# ---- the coverage table ---------------------------------------------------------------

def test_every_rule_of_the_table_has_a_probe():
    assert sorted(cv.PROBES) == sorted(RULES)


def test_the_committed_table_is_what_the_tools_find(coverage):
    assert cv.markdown(coverage) == DOC.read_text(), "docs/rules.md is stale: `make rules`"


def test_every_side_of_every_rule_past_its_limit_fails_a_tool(coverage):
    untested = [(RULES[k].rule, s) for k in RULES for s in coverage.sides(k)
                if not any(coverage.names(t, k, s) for t, _ in cv.TOOLS)]
    assert untested == []


def test_the_own_deck_tests_exactly_its_rules(coverage):
    """At the drawn value every probe passes the own deck; one step past, the deck names
    the rule itself on the probes of its rules and finds nothing on the others."""
    assert {k: coverage.names("own", k, "at") for k in RULES if coverage.names("own", k, "at")} == {}
    found = {k: coverage.names("own", k, s) for k in RULES for s in coverage.sides(k)
             if coverage.names("own", k, s)}
    assert sorted(found) == sorted(OWN)
    assert all(names == [RULES[k].rule] for k, names in found.items()), found


def test_each_tool_is_judged_against_its_own_limit(coverage):
    """Magic and the kit's deck on the kit's minimum, the own deck on the drawn value: where
    the two differ (npc.4 0.090 and 0.100), the kit deck is silent at 0.095 and so is the
    own deck's probe at the minimum, the deck's own case."""
    r = RULES["npc_to_gate"]
    assert r.drawn > r.min
    assert coverage.names("own", "npc_to_gate", "under") == ["npc.4"]
    assert coverage.names("deck", "npc_to_gate", "under") == []


def test_a_probe_too_large_for_its_place_is_refused(tmp_path):
    with pytest.raises(ValueError, match="too large"):
        cv.layout([("big", [(L.MET1, (0, 0, cv.PITCH, 1.0))])], tmp_path / "x.gds")


def test_an_error_outside_every_probe_is_an_error():
    frames = {"a": (0, 0, 1, 1), "b": (5, 0, 6, 1)}
    assert cv._where(frames, [("r", 0.5, 0.5), ("r", 5.5, 0.5)], "x") == {
        "a": {"r": 1}, "b": {"r": 1}}
    with pytest.raises(ToolError, match="lies in 0 probes"):
        cv._where(frames, [("r", 3.0, 0.5)], "x")


# ---- the own deck at its limits: every own rule, each side and kind, one item alone ------

def _kinds():
    """(label, key, the case past the limit's shapes): each own rule one step past on each
    side its probe has, and of each other kind the rule has (a shape crossing the other's
    edge; psd.7 from the other implant; difftap.2 on a pfet; licon.1 and ct.1 one step too
    long, and two cuts touching)."""
    out = []
    for k in OWN:
        r = RULES[k]
        d = cv.value_d(k, r.drawn)
        for side in ("under", "over") if cv.PROBES[k].exact else ("under",):
            c = cv.Case(k, side, "drawn", round(d + (GRID if side == "over" else -GRID), 3))
            out.append((f"{k} {side}", k, cv.shapes(c)))
    for k in ("npc_to_gate", "npc_to_difflicon", "polylicon_to_psdm", "npc_encl_polylicon",
              "hvtp_encl_pfet", "impl_encl_diff", "impl_encl_tap"):
        out.append((f"{k} crossing", k, cv.PROBES[k].draw(-GRID, RULES[k].drawn)))
    e = RULES["impl_to_opposite"].drawn - GRID               # psdm to an n tap
    t = cv.box(L.TAP, 0, 0, 0.6, 0.6)
    out.append(("impl_to_opposite psdm", "impl_to_opposite",
                [t, cv.box(L.NSDM, -cv.IMPL, -cv.IMPL, 0.6 + e, 0.6 + cv.IMPL),
                 cv.box(L.PSDM, 0.6 + e, -cv.IMPL, 1.4 + e, 0.6 + cv.IMPL),
                 cv.box(L.NWELL, -0.5, -0.5, 1.9, 1.1)] + cv.diff_contact(0.215, 0.215)))
    w = RULES["channel_width"].drawn - GRID                  # a pfet
    sh, _ = cv.nfet(0, 0, w=w)
    dif = [s for s in sh if s[0] == L.DIFF][0]
    out.append(("channel_width pfet", "channel_width",
                [s for s in sh if s[0] != L.NSDM] + [cv.grown(dif, L.PSDM, cv.IMPL),
                                                     cv.grown(dif, L.NWELL, cv.WELL),
                                                     cv.grown(dif, L.HVTP, 0.3)]))
    for k, layer in (("licon_size", L.LICON1), ("mcon_size", L.MCON)):
        s = RULES[k].drawn
        long = [cv.cut(layer, 0, 0, h=s + GRID)]
        touching = [cv.cut(layer, 0, 0), cv.cut(layer, s, 0)]
        for kind, cuts in (("long", long), ("touching", touching)):
            pads = ([cv.box(L.LI1, -0.1, -0.1, 2 * s + 0.1, s + 0.1)]
                    + (cv.ndiff(-0.1, -0.1, 2 * s + 0.1, s + 0.1) if layer == L.LICON1
                       else [cv.box(L.MET1, -0.1, -0.1, 2 * s + 0.1, s + 0.1)]))
            out.append((f"{k} {kind}", k, cuts + pads))
    return out


KINDS = _kinds()


@pytest.mark.parametrize("label,key,past", KINDS, ids=[k[0] for k in KINDS])
def test_one_item_past_its_limit_fails_alone_among_all_at_theirs(kit, tmp_path, label, key, past):
    """Every own rule's probe at the drawn value, and one case one step past (or crossing),
    in one layout: the own deck names that rule, there and nowhere else."""
    at = [(k, cv.shapes(cv.Case(k, "at", "drawn", cv.value_d(k, RULES[k].drawn)))) for k in OWN]
    frames = cv.layout(at + [(label, past)], tmp_path / "one.gds")
    r = klayout_drc.own(tmp_path / "one.gds", "rule_probes", tmp_path / "own")
    per = cv._where(frames, r.items, label)
    assert {k: dict(v) for k, v in per.items() if v} == {label: {RULES[key].rule: r.count}}
    assert r.count >= 1


# ---- on real cells ----------------------------------------------------------------------

# Each drawn cell passes the own deck between taps and in its array as one of the six DRC
# checks of test_signoff.py::test_drc_zero_between_taps_and_in_array (not run twice here).


def _licons(gds, cell):
    from afslice.layout import load_cell, region
    ly, c = load_cell(gds, cell)
    return [p.bbox().to_dtype(ly.dbu) for p in region(ly, c, L.LICON1).each()]


def test_one_licon_of_a_cell_one_step_long_fails_it_alone(drawn, tmp_path):
    """af_xnx2_1 with one licon of its 27 drawn 5 nm longer: the own deck names licon.1 once
    between taps and once for each copy in the array (three in each of its two rows); Magic
    and the kit's deck pass it."""
    cell = "af_xnx2_1"
    lic = sorted(_licons(drawn(cell), cell), key=lambda b: (b.left, b.bottom))
    assert len(lic) == 27
    b = lic[10]
    bad = damage.add(drawn(cell), tmp_path / "long.gds", cell, L.LICON1,
                     (b.left, b.top, b.right, round(b.top + GRID, 3)))
    checks = {c.name: c for c in so.check_drc(cell, bad, tmp_path / "work")}
    assert checks["drc.afslice.tapped"].figure == "1 errors (licon.1: 1)"
    assert checks["drc.afslice.array"].figure == "6 errors (licon.1: 6)"
    assert all(c.ok for n, c in checks.items() if not n.startswith("drc.afslice")), checks


def _apply(case, src, dst):
    f = json.loads((CASES / case).read_text())
    layer = getattr(L, f["layer"])
    if f["edit"] == "move_shape":
        return damage.move_shape(src, dst, f["cell"], layer, f["box"], *f["by"])
    return damage.delete_shape(src, dst, f["cell"], layer, f["box"])


def test_the_fault_cases_are_the_campaigns_three():
    assert FAULTS == ["fault_licon_moved.json", "fault_npc_deleted_mux.json",
                      "fault_npc_deleted_xnx.json", "fault_npc_moved_west.json"]
    for case in FAULTS:
        f = json.loads((CASES / case).read_text())
        assert f["about"].startswith("Deliberate test fault")


@pytest.mark.parametrize("case", FAULTS)
def test_each_campaign_fault_fails_the_own_deck_alone(drawn, tmp_path, case):
    """The fault applied to a copy of its cell: the own deck names its rule between taps and
    in the array; Magic's drc(full) and the kit's deck pass it (the hole the own deck
    fills)."""
    f = json.loads((CASES / case).read_text())
    cell = f["cell"]
    bad = _apply(case, drawn(cell), tmp_path / f"{cell}.gds")
    checks = {c.name: c for c in so.check_drc(cell, bad, tmp_path / "work")}
    for kind in ("tapped", "array"):
        c = checks[f"drc.afslice.{kind}"]
        assert not c.ok and f"({f['fails']}: " in c.figure and c.figure.count(":") == 1, c.figure
    assert all(c.ok for n, c in checks.items() if not n.startswith("drc.afslice")), \
        {n: c.figure for n, c in checks.items()}


def _npc_enclosure(gds, cell, at):
    """The npc enclosure (um, on the 5 nm grid) of the licon centred at AT, measured on the
    shapes (the licon grown step by step until it leaves the merged npc); None when the
    licon is not inside npc at all. Reads the layout, not any deck."""
    from afslice.layout import load_cell, region
    ly, c = load_cell(gds, cell)
    npc = region(ly, c, L.NPC)
    centre = db.DPoint(*at).to_itype(ly.dbu)
    cut, = [p.bbox() for p in region(ly, c, L.LICON1).each() if p.bbox().center() == centre]
    step = round(GRID / ly.dbu)
    if not (db.Region(cut) - npc).is_empty():
        return None
    e = 0
    while (db.Region(cut.enlarged(e + step, e + step)) - npc).is_empty():
        e += step
    return round(e * ly.dbu, 3)


@pytest.mark.parametrize("case", [f for f in FAULTS if f.startswith("fault_npc")])
def test_each_npc_fault_is_what_it_says_on_the_shapes(drawn, tmp_path, case):
    """Measured on the layout, apart from every deck: the poly licon at the fault keeps
    licon.15's 0.100 as drawn; moved, 0.095; deleted, no npc round it."""
    f = json.loads((CASES / case).read_text())
    x0, y0, x1, y1 = f["box"]
    at = ((x0 + x1) / 2, (y0 + y1) / 2)
    want = RULES["npc_encl_polylicon"].drawn
    assert _npc_enclosure(drawn(f["cell"]), f["cell"], at) >= want
    bad = _npc_enclosure(_apply(case, drawn(f["cell"]), tmp_path / "f.gds"), f["cell"], at)
    assert bad == (round(want - GRID, 3) if f["edit"] == "move_shape" else None), bad


def test_the_licon_fault_makes_one_cut_5_nm_long(drawn, tmp_path):
    bad = _apply("fault_licon_moved.json", drawn("af_mux2_1"), tmp_path / "m.gds")
    sizes = sorted({(round(b.width(), 3), round(b.height(), 3)) for b in _licons(bad, "af_mux2_1")})
    assert sizes == [(0.17, 0.17), (0.17, 0.175)]


def test_a_fault_that_no_longer_lands_is_an_error(drawn, tmp_path):
    with pytest.raises(ValueError, match="no .* shape"):
        damage.move_shape(drawn("af_xnx2_1"), tmp_path / "x.gds", "af_xnx2_1", L.NPC,
                          (9.95, 4.81, 10.32, 5.18), -0.005, 0)


# ---- what the own deck cannot check ---------------------------------------------------

@pytest.mark.parametrize("name", klayout_drc.OWN_LAYERS)
def test_a_cell_without_a_layer_the_rules_read_is_an_error(drawn, tmp_path, name):
    layer = getattr(L, name.upper())
    cell = "af_xnx2_1"
    bad = damage.erase(drawn(cell), tmp_path / "no.gds", cell, layer, (-5, -5, 20, 10))
    with pytest.raises(ToolError, match=f"has no {name}: nothing to check"):
        klayout_drc.own(bad, cell, tmp_path / "own")


def test_a_missing_or_garbled_gds_is_an_error(drawn, tmp_path):
    with pytest.raises(ToolError, match="GDS not found"):
        klayout_drc.own(tmp_path / "none.gds", "af_xnx2_1", tmp_path / "own")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(Path(drawn("af_xnx2_1")).read_bytes()[:300])
    with pytest.raises(ToolError, match="klayout exited"):
        klayout_drc.own(garbled, "af_xnx2_1", tmp_path / "own2")


def test_a_rule_value_missing_is_an_error(drawn, tmp_path):
    opts = [f"{r.key}={r.drawn}" for r in RULES.values() if r.key != "npc_encl_polylicon"]
    with pytest.raises(ToolError, match="no value for rule npc_encl_polylicon"):
        klayout_drc._run(klayout_drc.OWN_DECK, drawn("af_xnx2_1"), "af_xnx2_1",
                         tmp_path / "own", opts, 1, "afslice_drc")


# ---- the kit cells' own faults ----------------------------------------------------------

def _r(*items):
    return DrcResult("klayout", len(items), {}, list(items))


@pytest.mark.parametrize("placed,kit,want", [
    ((), (), {}),
    ((("psd.7", 0.23, 0.255),), (("psd.7", 0.23, 0.255),), {}),                  # the kit's own
    ((("psd.7", 0.23, 0.255),) * 2, (("psd.7", 0.23, 0.255),), {"psd.7": 1}),     # one more
    ((("psd.7", 0.23, 0.3),), (("psd.7", 0.23, 0.255),), {"psd.7": 1}),           # elsewhere
    ((("licon.1", 0.23, 0.255),), (("psd.7", 0.23, 0.255),), {"licon.1": 1}),     # another rule
    ((), (("psd.7", 0.23, 0.255),), {}),                                          # kit's alone
])
def test_own_faults_are_the_arrangements_beyond_the_kit_cells(placed, kit, want):
    """A fault the kit cells alone carry at the same place is theirs; one more, one
    elsewhere or of another rule is the cell's."""
    got = so.own_faults(_r(*placed), _r(*kit))
    assert (got.count, got.by_rule) == (sum(want.values()), want)


def test_own_faults_in_both_orders():
    """Two faults placed, one of them the kit's: one is the cell's; the arguments swapped
    (the kit carrying more than the arrangement) give none."""
    x = ("psd.7", 0.23, 0.255)
    assert so.own_faults(_r(x, x), _r(x)).count == 1
    assert so.own_faults(_r(x), _r(x, x)).count == 0
