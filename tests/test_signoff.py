"""Every registered cell through every cell-level sign-off step, as `afslice signoff` runs
them, and the command line's handling of bad input (on af_xnx2_1). (The block is
tests/test_block.py; damaged copies that each check must catch are tests/test_faults.py.)"""
import re
import threading

from pathlib import Path

import pytest

from afslice import arrange, cli, signoff as so, store
from afslice.cells import CELLS
from afslice.tools import ToolError, magic, ngspice

CELL = "af_xnx2_1"
ALL = list(CELLS)


def _all_pass(checks):
    assert checks, "no checks ran"
    bad = [c.line() for c in checks if not c.ok]
    assert not bad, bad


@pytest.mark.parametrize("cell", ALL)
def test_drc_zero_between_taps_and_in_array(drawn, cell):
    checks = so.check_drc(cell, drawn(cell))
    assert {c.name for c in checks} == {"drc.magic.tapped", "drc.magic.array",
                                        "drc.klayout.tapped", "drc.klayout.array",
                                        "drc.afslice.tapped", "drc.afslice.array"}
    _all_pass(checks)


@pytest.mark.parametrize("cell", ALL)
def test_lvs_matches_hand_schematic(drawn, cell):
    _all_pass(so.check_lvs(cell, drawn(cell)))


@pytest.mark.parametrize("cell", ALL)
def test_single_contacts_match_committed_report(drawn, cell):
    _all_pass(so.check_contacts(cell, drawn(cell)))


@pytest.mark.parametrize("cell", ALL)
def test_extracted_cell_works_at_every_datasheet_corner(signoff_sim_runs, cell):
    """The sign-off's sim step (signoff._sim_parts, as check_sim and `afslice signoff` run
    it) on the extracted cell, once a session (conftest's signoff_sim_runs)."""
    checks, results = signoff_sim_runs(cell)
    # the corners' runs finish in any order; the checks come in the datasheet's
    assert sorted(results) == sorted(store.datasheet_corners(cell))
    assert [c.name for c in checks] == ["sim.tt", "sim.ss", "sim.ff", "sim.sf", "sim.fs"]
    _all_pass(checks)


@pytest.mark.parametrize("cell", ALL)
def test_committed_lef_matches_layout(drawn, cell):
    _all_pass(so.check_lef(cell, drawn(cell)))


@pytest.mark.parametrize("cell", ALL)
def test_no_kit_cell_equal(drawn, cell):
    _all_pass(so.check_kit_copy(cell, drawn(cell)))


def test_expectations_come_from_the_verilog_model(kit):
    ins, outs = store.bench_outputs(CELL)
    assert ins == ["A", "B"]
    assert [(outs["X"](a, b), outs["XN"](a, b)) for a in (0, 1) for b in (0, 1)] == \
        [(0, 1), (1, 0), (1, 0), (0, 1)]
    ins, outs = store.bench_outputs("af_mux2_1")
    assert ins == ["A0", "A1", "S"] and list(outs) == ["X"]
    assert [outs["X"](a0, a1, s) for a0 in (0, 1) for a1 in (0, 1) for s in (0, 1)] == \
        [0, 0, 0, 1, 1, 0, 1, 1]


@pytest.mark.parametrize("cell", ALL)
def test_datasheet_states_the_swing_margin(cell):
    assert 0 < store.swing_margin_mv(cell) <= 90   # a margin of 0.05 VDD or tighter


@pytest.mark.parametrize("cell", ALL)
def test_datasheet_lists_the_five_corners(cell):
    assert store.datasheet_corners(cell) == ("tt", "ss", "ff", "sf", "fs")
    assert set(store.datasheet_corners(cell)) == set(ngspice.CORNERS)


def _datasheet(monkeypatch, tmp_path, row, name="Corners signed off"):
    """A copy of the datasheet with its NAME row (default: the corners) replaced by ROW
    (None: no row), the sign-off's results redirected to tmp_path."""
    real = store.paths
    ds = tmp_path / f"{CELL}.md"
    text = real(CELL)["datasheet"].read_text()
    assert re.search(rf"^\| {name} \|", text, re.M)
    text = re.sub(rf"^\| {name} \|.*\n", "" if row is None else f"| {name} | {row} |\n",
                  text, flags=re.M)
    ds.write_text(text)
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), datasheet=ds,
                                                       results=tmp_path / "signoff.json"))
    return ds


def test_sign_off_runs_the_corners_the_datasheet_lists(monkeypatch, tmp_path):
    _datasheet(monkeypatch, tmp_path, "fs 25 C 1.80 V, ss 100 C 1.60 V")
    assert store.datasheet_corners(CELL) == ("fs", "ss")


@pytest.mark.parametrize("row,why", [
    ("tt 25 C 1.80 V, xx 25 C 1.80 V", "corner 'xx' unknown to ngspice"),
    ("tt 25 C 1.80 V, tt_mm 25 C 1.80 V", "corner 'tt_mm' unknown to ngspice"),
    ("tt 26 C 1.80 V", "corner tt says 26 C 1.80 V, the bench runs it at 25 C 1.80 V"),
    ("tt 24 C 1.80 V", "corner tt says 24 C 1.80 V"),
    ("ss 100 C 1.61 V", "corner ss says 100 C 1.61 V, the bench runs it at 100 C 1.60 V"),
    ("ss 100 C 1.59 V", "corner ss says 100 C 1.59 V"),
    ("ff 40 C 1.95 V", "corner ff says 40 C 1.95 V"),
    ("tt 25 C 1.80 V, tt 25 C 1.80 V", "corner tt listed twice"),
    ("tt, ss", "corner 'tt' is not 'NAME T C V V'"),
    ("tt 2.5.0 C 1.80 V", "corner 'tt 2.5.0 C 1.80 V' is not 'NAME T C V V'"),
    ("", "corner '' is not 'NAME T C V V'"),
    (None, "no '| Corners signed off |"),
])
def test_bad_datasheet_corners_are_one_line_errors(monkeypatch, tmp_path, row, why):
    ds = _datasheet(monkeypatch, tmp_path, row)
    with pytest.raises(ToolError) as e:
        store.datasheet_corners(CELL)
    msg = str(e.value)
    assert msg.startswith(f"{ds}: ") and why in msg and "\n" not in msg


@pytest.mark.parametrize("row,want", [("90 mV", 90.0), ("45.5 mV", 45.5), ("0.5mV", 0.5)])
def test_swing_margin_row_read(monkeypatch, tmp_path, row, want):
    _datasheet(monkeypatch, tmp_path, row, "Swing margin")
    assert store.swing_margin_mv(CELL) == want


@pytest.mark.parametrize("row", ["1.2.3 mV", "90 V", "-5 mV", "90", "mV", "", None])
def test_bad_swing_margin_row_is_a_one_line_error(monkeypatch, tmp_path, row):
    """A number that is none (1.2.3 was a traceback), another unit, a sign, no unit, no
    number, an empty or missing row: one line naming the datasheet."""
    ds = _datasheet(monkeypatch, tmp_path, row, "Swing margin")
    with pytest.raises(ToolError) as e:
        store.swing_margin_mv(CELL)
    assert str(e.value) == (f"{ds}: no '| Swing margin | N mV |' row" if row is None
                            else f"{ds}: swing margin {row!r} is not 'N mV'")


def test_missing_datasheet_is_a_one_line_error(monkeypatch, tmp_path):
    real = store.paths
    ds = tmp_path / "none.md"
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), datasheet=ds))
    for read in (store.swing_margin_mv, store.datasheet_corners):
        with pytest.raises(ToolError) as e:
            read(CELL)
        assert str(e.value) == f"{ds}: datasheet not found"


def test_unknown_datasheet_corner_stops_signoff(kit, monkeypatch, capsys, tmp_path):
    """The command names the datasheet in its one error line, exits 2 and writes no results."""
    ds = _datasheet(monkeypatch, tmp_path, "tt 25 C 1.80 V, xx 25 C 1.80 V")
    rc = cli.main(["signoff", CELL] + [a for s in store.STEPS if s != "sim" for a in ("--skip", s)])
    out, err = capsys.readouterr()
    assert rc == 2 and "FAIL  sim " in out
    assert err.count("\n") == 1 and f"{ds}: corner 'xx' unknown to ngspice" in err
    assert not (tmp_path / "signoff.json").exists()


def test_checks_run_in_parallel_report_as_they_finish_and_keep_step_order(cell_gds, monkeypatch,
                                                                         tmp_path):
    """The Magic DRC runs wait until LVS has been reported: that finishes only when the runs
    are parallel and each check is reported as it finishes. The results stay in STEPS order."""
    real = store.paths
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), results=tmp_path / "signoff.json"))
    lvs_reported = threading.Event()
    real_drc = magic.drc

    def after_lvs(gds, top, rundir):
        # a guard against hanging if the runs were serial, not a limit of the sign-off
        assert lvs_reported.wait(300), "LVS was not reported while the DRC ran"
        return real_drc(gds, top, rundir)
    monkeypatch.setattr(magic, "drc", after_lvs)
    order = []

    def report(c):
        order.append(c.name)
        if c.name == "lvs":
            lvs_reported.set()
    checks = so.signoff(CELL, ["drc", "lvs"], report=report, jobs=6)
    names = ["drc.magic.tapped", "drc.magic.array", "drc.klayout.tapped", "drc.klayout.array",
             "drc.afslice.tapped", "drc.afslice.array", "lvs"]
    assert order.index("lvs") < order.index("drc.magic.tapped") and sorted(order) == sorted(names)
    assert [c.name for c in checks] == names
    assert [c.name for c in so.load_results(CELL)] == names
    _all_pass(checks)


def test_unknown_cell_is_one_line_error(capsys):
    assert cli.main(["signoff", "no_such_cell"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "no_such_cell: unknown cell" in err


def test_corrupt_or_missing_gds_names_the_file(kit, tmp_path):
    bad = tmp_path / "corrupt.gds"
    bad.write_bytes(b"not a gds file at all")
    with pytest.raises(ToolError, match=re.escape(f"{bad}: unreadable GDS")):
        arrange.arrangements(bad, CELL, tmp_path / "arr")
    missing = tmp_path / "missing.gds"
    with pytest.raises(ToolError, match=re.escape(f"{missing}: GDS not found")):
        magic.extract(missing, CELL, tmp_path / "ext")


def test_signoff_exits_nonzero_on_a_failing_check(cell_gds, monkeypatch, capsys, tmp_path):
    """A schematic missing the feedback (a case file) must fail LVS, the command exit 1,
    and the failure be recorded (here in tmp_path, not over the real results)."""
    real = store.paths

    def bent(cell):
        p = dict(real(cell))
        p["schematic"] = Path(__file__).parent / "cases" / "af_xnx2_1_nofeedback.spice"
        p["results"] = tmp_path / "signoff.json"
        return p
    monkeypatch.setattr(store, "paths", bent)
    rc = cli.main(["signoff", CELL] + [a for s in store.STEPS if s != "lvs" for a in ("--skip", s)])
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL  lvs" in out
    assert [(c.name, c.ok) for c in so.load_results(CELL)] == [("lvs", False)]


def _results_before(cell):
    res = store.paths(cell)["results"]
    return res, (res.read_bytes() if res.is_file() else None)


def test_missing_kit_is_one_line_and_touches_nothing(monkeypatch, capsys, tmp_path):
    res, before = _results_before(CELL)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_kit_here"))
    assert cli.main(["signoff", CELL]) == 2
    out, err = capsys.readouterr()
    assert out == "" and err.count("\n") == 1
    assert f"{tmp_path / 'no_kit_here'}/sky130A: process kit not found" in err
    assert (res.read_bytes() if res.is_file() else None) == before


def test_tool_failure_keeps_earlier_results(cell_gds, monkeypatch, capsys):
    """A tool that fails mid-run: its check says error, the command ends with one line
    naming the file and cause, exit 2, and the last complete results stay as they were."""
    res, before = _results_before(CELL)

    def broken(gds, top, rundir):
        raise ToolError(f"{rundir}/magic_drc.log: magic exited 1: segmentation fault")
    monkeypatch.setattr(magic, "drc", broken)
    rc = cli.main(["signoff", CELL] + [a for s in store.STEPS if s not in ("drc", "lef")
                                       for a in ("--skip", s)])
    out, err = capsys.readouterr()
    assert rc == 2
    assert "FAIL  drc " in out and "PASS  lef" in out
    assert err.count("\n") == 1 and "magic_drc.log: magic exited 1: segmentation fault" in err
    assert (res.read_bytes() if res.is_file() else None) == before


def size_row_problems(cell, text):
    """What the datasheet TEXT's Size and Transistors rows say that is not drawn: the cell's
    width in sites, its width, height and area; the count of devices, their L and each
    device's width as the hand schematic (which LVS holds to the layout) gives it."""
    from afslice.cells.row import HEIGHT, SITE
    from afslice.sizing import schematic_devices
    mod = CELLS[cell]
    m = re.search(r"^\| Size \| (\d+) sites x (\d+) rows?: ([0-9.]+) x ([0-9.]+) um = ([0-9.]+) um² \|$",
                  text, re.M)
    t = re.search(r"^\| Transistors \| (\d+), L = ([0-9.]+): (.*) \|$", text, re.M)
    if not m or not t:
        return ["no Size row" if not m else "no Transistors row"]
    sch = schematic_devices(store.paths(cell)["schematic"], cell)

    def prop(x, p):
        return float(re.search(rf"\b{p}=([0-9.]+)", x.line).group(1))
    widths = {x.name: prop(x, "w") for x in sch}
    stated = {f"X{k}": float(v) for k, v in re.findall(r"\b([A-Z][A-Z0-9]*) ([0-9.]+)\b", t.group(3))}
    rows = getattr(mod, "ROWS", 1)
    checks = {
        "sites": int(m.group(1)) == round(mod.width() / SITE),
        "rows": int(m.group(2)) == rows,
        "width": abs(float(m.group(3)) - mod.width()) < 1e-9,
        "height": abs(float(m.group(4)) - rows * HEIGHT) < 1e-9,
        "area": abs(float(m.group(5)) - mod.area()) < 1e-9,
        "count": int(t.group(1)) == len(sch),
        "L": all(abs(prop(x, "l") - float(t.group(2))) < 1e-9 for x in sch),
        "W": stated == widths,
        "W drawn": widths == mod.WIDTHS,
    }
    return [k for k, ok in checks.items() if not ok]


@pytest.mark.parametrize("cell", ALL)
def test_datasheet_states_the_drawn_size_and_widths(cell):
    assert size_row_problems(cell, store.paths(cell)["datasheet"].read_text()) == []


def _one_step(m, sign=1):
    """The number matched by M one grid step (or, for a count, one) off."""
    v = m.group(1)
    if "." not in v:
        return str(int(v) + sign)
    return f"{float(v) + sign * 0.005:.{max(3, len(v.split('.')[1]))}f}"


SIZE_EDITS = {        # (a regex whose group 1 is the number changed, the problem named)
    "sites": (r"\| Size \| (\d+) sites", "sites"),
    "rows": (r"sites x (\d+) row", "rows"),
    "width": (r"rows?: ([0-9.]+) x", "width"),
    "height": (r" x ([0-9.]+) um =", "height"),
    "area": (r"= ([0-9.]+) um²", "area"),
    "count": (r"\| Transistors \| (\d+),", "count"),
    "L": (r", L = ([0-9.]+):", "L"),
    "one W": (r"nfet_01v8 \w+ ([0-9.]+)", "W"),
}


@pytest.mark.parametrize("sign", [+1, -1])
@pytest.mark.parametrize("edit", sorted(SIZE_EDITS))
def test_datasheet_size_row_one_step_off_is_caught(edit, sign):
    """One number of the Size or Transistors row one grid step (a count: one) up or down,
    the rest as drawn: that one alone is named."""
    cell = CELL
    text = store.paths(cell)["datasheet"].read_text()
    pattern, name = SIZE_EDITS[edit]
    m = re.search(pattern, text)
    bad = text[:m.start(1)] + _one_step(m, sign) + text[m.end(1):]
    assert bad != text
    assert size_row_problems(cell, bad) == [name]


def test_block_checks_at_their_limits(monkeypatch):
    """Each cell's block checks from the result of the block that places it: all pass on
    a clean one; one instance lost, added or absent, one supply pin off its rails or a power
    check that saw none, one DRC error in either tool, LVS not matched, one mismatch or one
    cycle short in either netlist, no simulation, a corner's slack -1 ps or a difference from
    the flow specification, each fails its own check; a block that stopped is an error."""
    from afslice import block, sta
    monkeypatch.setattr(block, "BLOCKS", ("blk",))
    monkeypatch.setattr(block, "rtl_cells", lambda name: ["af_a", "af_b"])
    n = block.SIM_CYCLES
    met = {c: sta.CornerTiming(0.0, 0.0) for c in ("tt", "ss", "ff")}

    def result(**k):
        base = dict(name="blk", cells=["af_a", "af_b"], af_cells={"af_a": (16, 16), "af_b": (16, 16)},
                    power_pins=100, magic_drc=0, klayout_drc=0, lvs_match=True,
                    sim={"synth": (n, 0), "routed": (n, 0)}, timing=met)
        return block.BlockResult(**{**base, **k})

    def failing(r, cell="af_a"):
        return [c.name for c in so.block_checks(cell, {"blk": r}) if not c.ok]
    assert failing(result()) == [] and failing(result(), "af_b") == []
    assert all(c.figure.startswith("blk: ") for c in so.block_checks("af_a", {"blk": result()}))
    for counts in ((16, 15), (16, 17), (0, 0)):
        r = result(af_cells={"af_a": counts, "af_b": (16, 16)})
        assert failing(r) == ["block.flow"] and failing(r, "af_b") == []
    assert failing(result(af_cells={"af_b": (16, 16)})) == ["block.flow"]
    assert failing(result(power_problems=["u1 (af_a) VPWR ..."])) == ["block.power"]
    assert failing(result(power_pins=0)) == ["block.power"]
    assert failing(result(magic_drc=1)) == ["block.drc.magic"]
    assert failing(result(klayout_drc=1)) == ["block.drc.klayout"]
    assert failing(result(lvs_match=False)) == ["block.lvs"]
    for name in ("synth", "routed"):
        for bad in ((n, 1), (n - 1, 0)):
            r = result(sim={"synth": (n, 0), "routed": (n, 0), name: bad})
            assert failing(r) == ["block.sim"], (name, bad)
    assert failing(result(sim={})) == ["block.sim"]
    for c in met:
        for kind in ("setup", "hold"):
            late = {**met, c: sta.CornerTiming(**{"setup": 0.0, "hold": 0.0, kind: -0.001})}
            assert failing(result(timing=late)) == ["block.sta"], (c, kind)
    assert failing(result(timing={})) == ["block.sta"]
    assert failing(result(spec=["SDC: clock period 8.001 ns"])) == ["block.sta"]
    (err,) = so.block_checks("af_a", {"blk": ToolError("flow stopped")})
    assert err.error and not err.ok and "blk: flow stopped" in err.figure


# ---------------------------------------------------------------- steps not met yet (NOT_YET)

SLICE = "af_cmp42_1"


def test_every_not_yet_step_is_a_sign_off_step_held_in_unmet():
    """Each registered cell's NOT_YET names sign-off steps, each held by a row of UNMET.md's
    mission table: its line says UNMET, is no pass and fails nothing."""
    for cell in ALL:
        for step in store.not_yet(cell):
            c = so.unmet_check(cell, step)
            assert step in store.STEPS and c.ok and c.unmet and c.line().startswith(f"UNMET {step} ")
    # the slice is in the Liberty and in a routed block (cmp42r): every step covers it, and
    # with no row of UNMET.md holding its block any more, listing the step again fails
    assert store.not_yet(SLICE) == ()
    assert {s for s in store.STEPS if SLICE in store.covered(s)} == set(store.STEPS)
    c = so.unmet_check(SLICE, "block")
    assert not c.ok and c.line().startswith("FAIL  block ")


@pytest.fixture
def not_yet(cell_gds, plant_not_yet, monkeypatch, tmp_path, capsys):
    """run(steps, held, only): `afslice signoff af_xnx2_1` with its module's NOT_YET set to
    STEPS and UNMET.md with (HELD) or without a row of the mission holding them (conftest's
    plant_not_yet), only the steps ONLY asked for; the cell drawn once, the results in
    tmp_path. The steps left out must not run: their tools fail the test if called.
    Returns (exit code, the printed lines, stderr)."""
    real = store.paths
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), results=tmp_path / "signoff.json"))
    monkeypatch.setattr(store, "build_gds", lambda cell, out=None: cell_gds)
    for name in ("_liberty_parts", "run_blocks", "_sim_parts"):
        monkeypatch.setattr(so, name, lambda *a, name=name: pytest.fail(f"{name} ran"))

    def run(steps, held, only):
        plant_not_yet(CELL, steps, held)
        capsys.readouterr()
        rc = cli.main(["signoff", CELL] + [a for s in store.STEPS if s not in only for a in ("--skip", s)])
        out, err = capsys.readouterr()
        return rc, out.splitlines(), err
    return run


@pytest.mark.parametrize("step,what", [("liberty", "not in the Liberty yet"),
                                       ("block", "not in a routed block yet"),
                                       ("sim", "sim not met yet")])
def test_a_step_not_yet_met_is_unmet_with_its_row_and_fails_without(not_yet, monkeypatch, step, what):
    """A step in the cell's NOT_YET is not run. With its row in UNMET.md: one UNMET line,
    the other steps as ever, exit 0, the summary counting it apart. Without the row: FAIL,
    exit 1. (The block's flow is not even looked for: FLOW_HOME points nowhere.)"""
    monkeypatch.setenv("FLOW_HOME", "/nonexistent")
    rc, out, _ = not_yet([step], True, [step, "lef"])
    assert rc == 0 and out[:-1] and sorted(out[:-1]) == sorted([
        f"UNMET {step:<22} {CELL}: {what} (UNMET.md: {CELL} planted)",
        next(l for l in out if l.startswith("PASS  lef "))]), out
    assert out[-1] == f"{CELL}: 1/2 checks pass, 1 unmet (UNMET.md)"
    # the results file keeps STEPS order, the unmet check in its step's place
    want = sorted([("lef", True, False), (step, True, True)], key=lambda c: store.STEPS.index(c[0]))
    assert [(c.name, c.ok, c.unmet) for c in so.load_results(CELL)] == want
    rc, out, _ = not_yet([step], False, [step, "lef"])
    assert rc == 1 and f"FAIL  {step:<22} {CELL}: {what}, and no row of UNMET.md's mission table " \
        "holds it" in out, out
    assert out[-1] == f"{CELL}: 1/2 checks pass"


def test_not_yet_naming_no_step_is_a_one_line_error(not_yet):
    from afslice.cells import af_xnx2_1 as mod
    rc, out, err = not_yet(["libertee"], True, ["lef"])
    assert rc == 2 and err.count("\n") == 1
    assert f"{mod.__file__}: NOT_YET names 'libertee', not a sign-off step" in err


def test_cells_for_a_step_name_the_ones_left_out(not_yet, capsys):
    """`afslice cells --step STEP`: the cells STEP covers on stdout (the slice among them,
    now placed by cmp42r), each left out on stderr as its UNMET line; without its row in
    UNMET.md the FAIL line, nothing on stdout and exit 1."""
    for held in (True, False):
        not_yet(["block"], held, [])
        rc = cli.main(["cells", "--step", "block"])
        out, err = capsys.readouterr()
        if held:
            assert rc == 0 and out.split() == [c for c in ALL if c != CELL] and SLICE in out.split()
            assert f"UNMET block                  {CELL}: not in a routed block yet" in err
        else:
            assert rc == 1 and out == "" and f"FAIL  block                  {CELL}: " in err
        assert SLICE not in err
