"""Transistor sizing (afslice.sizing, `afslice size`): the schematic and extraction readers,
the variant netlists and their parasitic estimate, the grid, and one small real run in
which a point that works at tt but not at fs is rejected, never ranked or chosen."""
import contextlib
import io
import math
import re
from pathlib import Path

import pytest

from afslice import cells, cli, sizing, store
from afslice.cells import row
from afslice.tech.rules import RULES
from afslice.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
CELL = "af_xnx2_1"
SCHEMATIC = ROOT / "views/spice/af_xnx2_1.spice"
SIGNALS = {"A", "B", "BN", "X", "XN"}
GRID = 0.005    # um, the manufacturing grid: the step just past each width limit


def _devices():
    return sizing.schematic_devices(SCHEMATIC, CELL)


def _parse(path):
    """{device: (nets, model, {param: value})} and [(cap nets, farads)] of a netlist's
    .subckt, read here independently of the code under test."""
    devs, caps = {}, []
    for line in re.sub(r"\n\+", " ", Path(path).read_text()).splitlines():
        tok = line.split()
        if not tok or tok[0].startswith("*") or tok[0].startswith("."):
            continue
        if tok[0][0] in "Xx":
            params = dict(t.split("=") for t in tok[6:])
            devs[tok[0]] = (tuple(tok[1:5]), tok[5], {k: float(v) for k, v in params.items()})
        elif tok[0][0] in "Cc":
            # femtofarads, or a bare 0 (Magic writes a vanished capacitor so)
            m = re.fullmatch(r"([0-9.eE+-]+)(f?)", tok[3])
            caps.append(((tok[1], tok[2]), float(m.group(1)) * (1e-15 if m.group(2) else 1)))
    return devs, caps


def _widths():
    """The hand schematic's own widths."""
    return {n: p["w"] for n, (_, _, p) in _parse(SCHEMATIC)[0].items()}


# --- the readers --------------------------------------------------------------------------

def test_schematic_devices():
    devs = _devices()
    assert [x.name for x in devs] == ["XPI", "XNI", "XP1", "XP2", "XN0", "XN1", "XN2", "XP0",
                                      "XPF", "XNF"]
    kinds = {x.name: x.kind for x in devs}
    assert {n for n, k in kinds.items() if k == "p"} == {"XPI", "XP1", "XP2", "XP0", "XPF"}
    assert {n for n, k in kinds.items() if k == "n"} == {"XNI", "XN0", "XN1", "XN2", "XNF"}
    nets = {x.name: x.nets for x in devs}
    assert nets["XPI"] == ("BN", "B", "VPWR", "VPB")
    assert nets["XNF"] == ("X", "XN", "VGND", "VNB")


def test_schematic_without_the_cell_is_refused():
    with pytest.raises(ToolError, match=r"af_xnx2_1\.spice: no \.subckt nope"):
        sizing.schematic_devices(SCHEMATIC, "nope")


def test_wiring_caps_sum_every_c_line_of_each_net(cell_pex):
    caps = sizing.wiring_caps(cell_pex, _devices())
    assert set(caps) == SIGNALS
    devs, clines = _parse(cell_pex)
    # BN is unnamed in the layout: find it here as the drain of the inverter's nfet (gate B,
    # the other side on VGND)
    inv = [n for n, (nets, model, _) in devs.items()
           if "nfet" in model and nets[1] == "B" and "VGND" in (nets[0], nets[2])]
    assert len(inv) == 1
    d, _, s, _ = devs[inv[0]][0]
    bn = s if d == "VGND" else d
    assert bn.startswith("a_") and bn.endswith("#")
    for net, ext in (("X", "X"), ("A", "A"), ("BN", bn)):
        want = sum(v for pair, v in clines if ext in pair)
        assert want > 0
        # abs=0: approx's default absolute tolerance (1e-12) would swallow femtofarads
        assert caps[net] == pytest.approx(want, rel=1e-9, abs=0), net


@pytest.mark.parametrize("case, n", [("none", 0), ("twice", 2)])
def test_wiring_caps_refuse_an_unmatched_internal_net(case, n):
    pex = CASES / f"af_xnx2_1_pex_bn_{case}.spice"
    with pytest.raises(ToolError) as e:
        sizing.wiring_caps(pex, _devices())
    msg = str(e.value)
    assert "\n" not in msg
    assert msg == f"{pex}: cannot match internal net BN ({n} candidates)"


def test_wiring_caps_tell_apart_nets_on_the_same_kinds_of_devices(mux_pex):
    """af_mux2_1's SN and MN each sit on a p and an n drain and a p and an n gate: only the
    pins beside them (S and the supplies for SN, the supplies and X for MN) tell them apart.
    Each gets the C lines of its own extracted net: SN's is the select inverter's drain
    (gate S), MN's the M inverter's (its gate neither S nor a pin)."""
    devs = sizing.schematic_devices(ROOT / "views/spice/af_mux2_1.spice", "af_mux2_1")
    caps = sizing.wiring_caps(mux_pex, devs)
    ext, clines = _parse(mux_pex)

    def drain_of_nfet(gate_is_pin):
        found = {d if s == "VGND" else s for nets, model, _ in ext.values()
                 for d, g, s, _ in [nets]
                 if "nfet" in model and "VGND" in (d, s) and (g == "S") == gate_is_pin
                 and not {d, s} & {"X"}}
        assert len(found) == 1, found
        return found.pop()
    for net, ext_net in (("SN", drain_of_nfet(True)), ("MN", drain_of_nfet(False))):
        want = sum(v for pair, v in clines if ext_net in pair)
        assert want > 0 and caps[net] == pytest.approx(want, rel=1e-9, abs=0), net
    assert caps["SN"] != caps["MN"]


def test_wiring_caps_refuse_nets_their_pins_cannot_tell_apart(tmp_path):
    """Two internal nets on the same kinds of devices whose other terminals are pins alike
    (here both inverters' gates on S) cannot be matched: a one-line error, not a guess."""
    text = "\n".join([
        ".subckt twin S VGND VNB VPB VPWR Y",
        "X1 a_1# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "X2 a_1# S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X3 a_2# S VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15",
        "X4 a_2# S VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X5 Y a_1# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "X6 Y a_2# VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "C1 a_1# VGND 1f", ".ends", ""])
    pex = tmp_path / "twin.spice"
    pex.write_text(text)
    sch = tmp_path / "twin_sch.spice"
    sch.write_text(text.replace("a_1#", "N1").replace("a_2#", "N2"))
    with pytest.raises(ToolError, match=r"cannot match internal net N1 \(2 candidates\)"):
        sizing.wiring_caps(pex, sizing.schematic_devices(sch, "twin"))


# --- the variant netlists -----------------------------------------------------------------

# rules.csv, drawn values: licon.11a (licon to gate) 0.070, licon.1 0.170, licon.5c 0.070
SHARED_LEN = (0.070 + 0.170 + 0.070) / 2    # half a contacted strip between two gates
END_LEN = 0.070 + 0.170 + 0.070             # an end strip: to gate, licon, diff enclosure


def test_rule_values_behind_the_hand_numbers():
    assert (RULES["licon_to_gate"].drawn, RULES["licon_size"].drawn,
            RULES["diff_encl_licon_2side"].drawn) == (0.070, 0.170, 0.070)


def test_variant_at_the_schematic_widths(tmp_path):
    devices = _devices()
    caps = {"A": 1e-15, "B": 2e-15, "BN": 0.5e-15, "X": 1.5e-15, "XN": 2.5e-15}
    out = sizing.variant(CELL, devices, _widths(), caps, tmp_path / "v.spice")
    got, clines = _parse(out)
    want, _ = _parse(SCHEMATIC)
    assert set(got) == set(want)
    for name, (nets, model, p) in want.items():
        gnets, gmodel, gp = got[name]
        assert (gnets, gmodel) == (nets, model)
        assert (gp["w"], gp["l"]) == (p["w"], p["l"])
        assert {"ad", "as", "pd", "ps"} <= set(gp), name
    # one C per signal net, to ground, of the value given
    assert sorted(a for (a, _), _ in clines) == sorted(SIGNALS)
    assert all(b == "VGND" for (_, b), _ in clines)
    assert {a: v for (a, _), v in clines} == pytest.approx(caps, rel=1e-3, abs=0)
    assert re.search(r"^\.subckt af_xnx2_1 A B VGND VNB VPB VPWR X XN$", out.read_text(), re.M)

    # XP1 (X A B, a pfet): its drain X is shared with XP2's drain, its source B with no
    # pfet -> half a shared strip and a whole end strip; perimeters with the gate edge.
    # The numbers in the comments are for w = 0.825.
    w = want["XP1"][2]["w"]
    p = got["XP1"][2]
    assert p["ad"] == pytest.approx(w * SHARED_LEN, abs=1e-4)       # 0.1279
    assert p["pd"] == pytest.approx(2 * SHARED_LEN + w, abs=1e-3)   # 1.135
    assert p["as"] == pytest.approx(w * END_LEN, abs=1e-4)          # 0.2558
    assert p["ps"] == pytest.approx(2 * END_LEN + 2 * w, abs=1e-3)  # 2.270
    # (Magic's extraction of the drawn cell gave this B strip the same ad=0.25575 pd=2.27)


def test_wide_device_becomes_two_half_fingers(tmp_path):
    devices = _devices()
    w = dict(_widths(), XNF=2 * row.finger_max("n"))
    out = sizing.variant(CELL, devices, w, {}, tmp_path / "v.spice")
    got, _ = _parse(out)
    assert "XNF" not in got
    half = row.finger_max("n")
    for f in ("XNF_f0", "XNF_f1"):
        nets, model, p = got[f]
        assert nets == ("X", "XN", "VGND", "VNB") and model == "sky130_fd_pr__nfet_01v8"
        assert p["w"] == pytest.approx(half, abs=1e-3)
        # both strips shared: the drain between the two fingers, VGND with the inverter's nfet
        for a, per in (("ad", "pd"), ("as", "ps")):
            assert p[a] == pytest.approx(half * SHARED_LEN, abs=1e-4)
            assert p[per] == pytest.approx(2 * SHARED_LEN + half, abs=1e-3)
    # a width at the single-finger limit stays one finger
    w = dict(_widths(), XNF=row.finger_max("n"))
    got, _ = _parse(sizing.variant(CELL, devices, w, {}, tmp_path / "v1.spice"))
    assert got["XNF"][2]["w"] == pytest.approx(row.finger_max("n"), abs=1e-3)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_drawable_width_limits(kind):
    lo, hi = row.MIN_WIDTH[kind], row.finger_max(kind)
    assert 2 * lo > hi + GRID, "the gap between one and two fingers is gone: rethink the cases"
    for w, n in ((lo, 1), (hi, 1), (2 * lo, 2), (2 * hi, 2)):
        assert sizing.n_fingers(kind, round(w, 3)) == n, w
    for w in (lo - GRID, hi + GRID, 2 * lo - GRID, 2 * hi + GRID):
        assert sizing.n_fingers(kind, round(w, 3)) is None, w


def test_undrawable_width_is_refused(tmp_path):
    w = dict(_widths(), XNF=round(row.finger_max("n") + GRID, 3))
    with pytest.raises(ToolError, match=r"v\.spice: XNF width [0-9.]+ um cannot be drawn"):
        sizing.variant(CELL, _devices(), w, {}, tmp_path / "v.spice")
    assert not (tmp_path / "v.spice").exists()


# --- the grid -----------------------------------------------------------------------------

def test_grid_is_every_combination_of_the_groups():
    grid = cells.get(CELL).SIZING
    pts = list(sizing.grid_points(grid, _devices()))
    assert len(pts) == math.prod(len(vals) for _, vals in grid.values())
    assert len({tuple(sorted(p.items())) for p in pts}) == len(pts)
    names = {x.name for x in _devices()}
    assert all(set(p) == names for p in pts)


def _one_point_grid():
    return {"inv": (("XPI", "XNI"), ((0.825, 0.63),)),
            "pass": (("XP1", "XP2", "XN0", "XN1", "XN2", "XP0"), (0.42,)),
            "fb": (("XPF", "XNF"), ((0.42, 0.42),))}


def test_grid_groups_must_name_every_device_once_known():
    devices = _devices()
    assert len(list(sizing.grid_points(_one_point_grid(), devices))) == 1
    bad = dict(_one_point_grid(), fb=(("XPF", "XNF", "XQQ"), ((0.42, 0.42, 0.42),)))
    with pytest.raises(ToolError, match=r"not in the schematic"):
        list(sizing.grid_points(bad, devices))
    bad = dict(_one_point_grid(), fb=(("XPF",), (0.42,)))
    with pytest.raises(ToolError, match=r"leave out devices \['XNF'\]"):
        list(sizing.grid_points(bad, devices))
    bad = dict(_one_point_grid(), fb=(("XPF", "XNF"), ((0.42, row.finger_max("n") + GRID),)))
    with pytest.raises(ToolError, match=r"sizing grid: XNF width .* cannot be drawn"):
        list(sizing.grid_points(bad, devices))


# --- the verdict on each benched point --------------------------------------------------------

def _result(corner, expect, volts, measured=True):
    """A bench result at CORNER whose one settled state has X (the model expects EXPECT)
    at VOLTS(vdd) and whose one delay is measured, or (not MEASURED) missing."""
    from afslice.bench.transitions import BenchResult, State, Transition
    from afslice.tools.ngspice import CORNERS
    vdd = CORNERS[corner][2]
    t = Transition({}, {}, {("A", "X"): 100e-12} if measured else {}, [] if measured else [("A", "X")])
    return BenchResult(CELL, corner, vdd, [t], [State(0.0, {}, {"X": volts(vdd)}, {"X": expect}, vdd)],
                       1e-6, 2e-6)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff", "sf", "fs"])
def test_swing_limit_decides_each_point(monkeypatch, tmp_path, corner):
    """The verdict of Sizer._bench on each point at the datasheet's margin (exactly: no
    rounding from a subtraction at the low rail): 1 mV inside it or at it holds, 1 mV past
    it fails, from either rail and beyond either rail; on the wrong side of VDD/2 or with
    a delay missing it fails. The points share runs: each gets its own verdict."""
    from afslice import signoff as so
    limit = store.swing_margin_mv(CELL) / 1000
    mv = 1e-3
    cases = [(0, lambda v: limit - mv, True), (0, lambda v: limit, True),
             (0, lambda v: limit + mv, False), (0, lambda v: -(limit - mv), True),
             (0, lambda v: -(limit + mv), False), (1, lambda v: v - (limit - mv), True),
             (1, lambda v: v - (limit + mv), False), (1, lambda v: v + limit - mv, True),
             (1, lambda v: v + limit + mv, False), (0, lambda v: v, False),
             (1, lambda v: 0.0, False)]
    results = [_result(corner, e, f) for e, f, _ in cases] + [_result(corner, 0, lambda v: 0.0, False)]
    want = [ok for _, _, ok in cases] + [False]
    sz = object.__new__(sizing.Sizer)        # the verdict alone: no kit, no extraction
    sz.cell, sz.devices, sz.caps, sz.work, sz.say = CELL, _devices(), {}, tmp_path, print
    sz.schematic = store.paths(CELL)["schematic"]
    sz.ins, sz.outs, sz.buf, sz.limit, sz.n_runs = ["A", "B"], {}, None, limit, 0
    sz.walk, sz.state_time, sz.mod = None, {}, cells.get(CELL)

    def bench(duts, *a, **k):
        # runs go in parallel: find each copy's case by its XNF width (0.42 + 5 nm * case)
        return [results[round((_parse(net)[0]["XNF"][2]["w"] - 0.42) / 0.005)] for net, _ in duts]
    monkeypatch.setattr(sizing, "run_benches", bench)
    pts = [sizing.Point(dict(_widths(), XNF=0.42 + 0.005 * i)) for i in range(len(results))]
    sz._bench(pts, [corner], "t")
    for pt, ok, r in zip(pts, want, results):
        got = pt.ok_tt if corner == "tt" else pt.corners[corner][0]
        assert got == ok, pt.widths["XNF"]
        # each point keeps its worst delay at each corner (the report's ranking-walk figure)
        assert pt.delays[corner] == r.worst_delay


def test_a_point_failing_one_corner_is_not_ranked():
    """A point is valid only if it held at tt and at every other corner it was checked at:
    each of the four corners failing alone (the others holding) takes it out of the
    ranking, however good its PDP; one not yet checked is not ranked either."""
    corners = ("ss", "ff", "sf", "fs")
    sz = object.__new__(sizing.Sizer)
    sz.corners, sz.n_checks = list(corners), 0

    def pt(xnf, pdp, failing=None, checked=True):
        return sizing.Point(dict(_widths(), XNF=xnf), delay=1e-10, power=pdp * 1e-5,
                            input_power=0.0, ok_tt=True, checked=checked,
                            corners={c: (c != failing, 0.0) for c in corners})
    good = pt(0.42, 2.0)
    for bad in corners:
        worse = pt(0.47, 1.0, failing=bad)
        sz.seen = {p.key: p for p in (good, worse)}
        assert not worse.valid and good.valid
        assert sz.ranked(lambda p: p.pdp, 2) == [good], bad
    unchecked = pt(0.47, 1.0, checked=False)
    assert not unchecked.valid


# --- the command line ---------------------------------------------------------------------

def test_size_unknown_cell_is_a_one_line_error(capsys):
    assert cli.main(["size", "nosuchcell"]) == 2
    err = capsys.readouterr().err
    assert err.count("\n") == 1 and "nosuchcell: unknown cell" in err


# --- one small real run ---------------------------------------------------------------------

# Two points, the same but for the feedback pair (inverter 0.825/0.63, pass devices 0.42).
# GOOD (XPF 0.42, XNF 0.42) holds at every corner (tt about 267 ps, 5.8 uW). BROKEN (XPF
# 0.825, XNF 0.9 = two 0.45 fingers) is functional with full swing at tt (about 446 ps),
# ff and sf; at ss (about 1.1 ns) it ends its 2 ns states 14 mV off the rail but still
# moving more than the margin over their last quarter (the state is too short for it); at
# fs (fast nfet, slow pfet) the strong
# NF holds X low against the weak pass pfets and the cell latches: outputs settle on the
# wrong rail (swing margin about 1.7 V). Found by benching a few feedback widths at every
# corner; neighbours such as XPF 0.7 / XNF 1.26 and XPF 1.0 / XNF 0.52 fail at fs alone too.
GOOD = (0.42, 0.42)
BROKEN = (0.825, 0.9)
TWO_POINTS = dict(_one_point_grid(), fb=(("XPF", "XNF"), (GOOD, BROKEN)))


@pytest.fixture(scope="module")
def run(kit, tmp_path_factory):
    """`afslice size af_xnx2_1` on TWO_POINTS with one refinement round from the best point,
    in a scratch folder, writing its report there (the committed report stays as it is)."""
    tmp = tmp_path_factory.mktemp("size")
    committed = sizing.report_path(CELL)
    before = committed.read_bytes() if committed.exists() else None
    made = []

    class Recorded(sizing.Sizer):
        def __init__(self, *a, **k):
            super().__init__(*a, **k)
            made.append(self)
    out = io.StringIO()
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(cells.get(CELL), "SIZING", TWO_POINTS)
        mp.setattr(sizing, "REFINE_ROUNDS", 1)
        mp.setattr(sizing, "REFINE_FROM", 1)
        # list more points than the run benches: every point's corners get checked, so
        # BROKEN's rejection does not depend on how many cores rank at a time
        mp.setattr(sizing, "LIST", 32)
        mp.setattr(sizing, "BUILD", tmp / "build")
        mp.setattr(sizing, "report_path", lambda cell: tmp / f"{cell}_sizing.md")
        mp.setattr(sizing, "Sizer", Recorded)
        with contextlib.redirect_stdout(out):
            rc = cli.main(["size", CELL])
    after = committed.read_bytes() if committed.exists() else None
    assert after == before, "the test run touched the committed report"
    assert len(made) == 1
    path, work, sz = tmp / f"{CELL}_sizing.md", tmp / "build" / CELL / "size", made[0]
    # as the run left them: a test may rank further and bench more corners afterwards
    return {"rc": rc, "out": out.getvalue(), "sz": sz, "path": path, "report": path.read_text(),
            "n_runs": sz.n_runs, "n_seen": len(sz.seen),
            "rejected": {p.key for p in sz.seen.values()
                         if not p.ok_tt or (p.corners and not p.valid)},
            "tt_variants": len(list(work.glob("*_tt_*/v*.spice"))),
            "run_dirs": len([d for d in work.iterdir() if re.fullmatch(
                r"(grid|refine\d+|corners\d+|drawn)_(tt|ss|ff|sf|fs)_\d{4}", d.name)])}


def _point(sz, fb):
    return next(p for p in sz.seen.values() if (p.widths["XPF"], p.widths["XNF"]) == fb
                and p.source == "grid")


def test_point_failing_one_corner_is_never_ranked(run):
    sz = run["sz"]
    good, broken = _point(sz, GOOD), _point(sz, BROKEN)
    assert "fs" in sz.corners
    # ranked by "strongest feedback first", BROKEN leads at tt ...
    strongest = lambda p: -p.widths["XNF"]      # noqa: E731
    assert broken.ok_tt and good.ok_tt
    assert sorted((p for p in sz.seen.values() if p.ok_tt), key=strongest)[0] is broken
    ranked = sz.ranked(strongest, len(sz.seen))
    # ... yet it is never returned, by that key or by PDP: it latches at fs and does not
    # settle within its state at ss
    assert broken.corners and not broken.valid
    assert {c for c, (ok, _) in broken.corners.items() if not ok} == {"ss", "fs"}
    assert broken.corners["ss"][1] <= sz.limit          # at ss not the swing: the settling
    assert broken.corners["fs"][1] > sz.limit
    assert broken not in ranked and good in ranked
    assert broken not in sz.ranked(lambda p: p.pdp, len(sz.seen))
    assert good.valid and all(ok for ok, _ in good.corners.values())
    # nor listed in the report, and counted there as rejected
    for title in ("Best points by PDP (own supply)", "Best points by delay", "Chosen"):
        rows = _table(run["report"], title)
        assert rows and all((float(r["PF"]), float(r["NF"])) != BROKEN for r in rows), title
    assert broken.key in run["rejected"]
    assert f"({len(run['rejected'])} rejected;" in run["report"]


def _table(report, title):
    """Rows of the table under '## TITLE' as [{column: text}]."""
    block = report.split(f"## {title}\n", 1)[1].strip().split("\n\n")[0]
    head, _, *rows = block.strip().splitlines()
    cols = [c.strip() for c in head.strip("|").split("|")]
    return [dict(zip(cols, (c.strip() for c in r.strip("|").split("|")))) for r in rows]


def test_size_report_and_command_line(run):
    sz, report = run["sz"], run["report"]
    assert run["rc"] == 0
    chosen_rows = _table(report, "Chosen")
    assert len(chosen_rows) == 1
    row_ = chosen_rows[0]
    names = [x.name for x in sz.devices]
    match = [p for p in sz.seen.values()
             if all(float(row_[n[1:]]) == pytest.approx(p.widths[n], abs=1e-9) for n in names)]
    assert len(match) == 1
    chosen = match[0]
    # the chosen point holds at every corner and is the first one listed by PDP, or the
    # point the cell is drawn at if that is within TIE of it (settle)
    assert chosen.valid
    first = _table(report, "Best points by PDP (own supply)")[0]
    if first != row_:
        assert chosen.widths == cells.get(CELL).WIDTHS
        assert chosen.pdp <= float(first["PDP (fJ)"]) * 1e-15 * (1 + sizing.TIE) + 5e-19
    assert float(row_["delay (ps)"]) == pytest.approx(chosen.delay * 1e12, abs=0.05)
    assert float(row_["own power (uW)"]) == pytest.approx(chosen.power * 1e6, abs=0.005)
    assert float(row_["PDP (fJ)"]) == pytest.approx(chosen.pdp * 1e15, abs=0.0005)
    # the count line: points benched (one tt variant file each) and ngspice runs (one folder
    # each) as found on disk
    m = re.search(r"(\d+) points benched in all, in (\d+) ngspice runs", report)
    assert m and int(m.group(1)) == run["n_seen"] == run["tt_variants"]
    assert int(m.group(2)) == run["n_runs"] == run["run_dirs"]
    assert re.search(r"^2 grid points \(2 functional with full swing at tt\)", report, re.M)
    # the command line: one progress line per ngspice run, the chosen widths, the report
    lines = run["out"].splitlines()
    progress = [x for x in lines if re.fullmatch(r"  \S+ \w+: run \d+/\d+, \d+ points", x)]
    assert len(progress) == run["n_runs"]
    printed = re.fullmatch(r"af_xnx2_1: chosen widths \(um\) (.*)", lines[-2]).group(1)
    assert {k: float(v) for k, v in (kv.split() for kv in printed.split(", "))} == chosen.widths
    assert lines[-1] == f"af_xnx2_1: {run['path']}"


def test_choice_prefers_drawable_then_the_delay_cap_then_pdp():
    """The chosen point's rank at the delay cap: a point at the cap or 1 fs under it is
    within (the least PDP of those wins), 1 fs over it ranks after them however low its
    PDP; a point the drawing cannot hold ranks last however good."""
    cap = 154.5e-12
    pts = {"over": sizing.Point({}, cap + 1e-15, 1e-6, 0.0),       # least PDP, just over
           "at": sizing.Point({}, cap, 5e-6, 0.0),
           "under": sizing.Point({}, cap - 1e-15, 6e-6, 0.0),
           "undrawable": sizing.Point({"undrawable": 1}, 100e-12, 1e-7, 0.0)}
    key = sizing.choice_key(cap, lambda p: "undrawable" not in p.widths)
    order = sorted(pts, key=lambda n: key(pts[n]))
    assert order == ["at", "under", "over", "undrawable"]


def test_settle_keeps_the_drawn_point_within_the_tie_only():
    """The point already drawn stays chosen when its PDP is within TIE of the least (just
    inside), not just past it, not when it fails a corner, and not when it ranks worse on
    the drawing's or the delay cap's terms."""
    def pt(pdp_scale, delay=200e-12, ok=True):
        p = sizing.Point({"XA": 0.42}, delay=delay, power=5e-6 * pdp_scale, input_power=1e-6,
                         ok_tt=True, corners={"ss": (ok, 0.0)}, checked=True)
        return p
    cap = 250e-12
    objective = sizing.choice_key(cap, lambda p: True)
    best = pt(1.0)
    inside, past = pt(1 + 0.99 * sizing.TIE), pt(1 + 1.01 * sizing.TIE)
    assert sizing.settle(best, inside, objective) is inside
    assert sizing.settle(best, past, objective) is best
    assert sizing.settle(best, pt(1.0, ok=False), objective) is best
    assert sizing.settle(best, pt(1.0, delay=cap + 1e-15), objective) is best
    # a drawn point the drawing would not hold any more (its WIDTH_MAX changed) ranks below
    holds = sizing.choice_key(cap, lambda p: p is not inside)
    assert sizing.settle(best, inside, holds) is best
    assert sizing.settle(best, None, objective) is best
    assert sizing.settle(best, best, objective) is best


def test_forms_section_names_the_least_and_the_drawn_form():
    """The comparison of forms: the least PDP by each count is named, and the drawn form is
    said to be it only when it is on both counts."""
    from types import SimpleNamespace as NS
    drawn = ROOT / "views/spice/af_mux2_1.spice"

    def pt(pdp, total):
        return sizing.Point({"XA": 0.42}, delay=1e-10, power=pdp * 1e-5, input_power=(total - pdp) * 1e-5)

    def form(name, schematic, pdp, total):
        p = pt(pdp, total)
        return sizing.Form(name, schematic, 10, 4, p, p)
    kit = NS(pdp=1e-15, pdp_total=2e-15)
    for mine, other, verdict in (((1.0, 2.0), (1.1, 2.1), "The drawn form is tg."),
                                 ((1.0, 2.2), (1.1, 2.1), "NOT the least on both counts"),
                                 ((1.2, 2.2), (1.1, 2.1), "NOT the least on both counts")):
        forms = {"tg": form("tg", drawn, *mine), "cmos": form("cmos", ROOT / "x.spice", *other)}
        text = "\n".join(sizing.forms_section("af_mux2_1", forms, kit))
        assert verdict in text, (mine, other)
    assert sizing.forms_section("af_mux2_1", {}, kit) == []


def test_committed_mux_sizing_draws_the_least_pdp_form():
    """What the datasheet says: the transmission-gate form, drawn, is the least PDP by both
    counts in the committed sweep."""
    text = (ROOT / "reports/af_mux2_1_sizing.md").read_text()
    assert re.search(r"^Least PDP: transmission gate \([0-9.]+ fJ\); least PDP counting the "
                     r"drivers: transmission gate \([0-9.]+ fJ\)\. The drawn form is "
                     r"transmission gate\.$", text, re.M)
    assert "The drawing (WIDTHS in the cell's module" in text
