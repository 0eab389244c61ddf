"""The sim verdict's gates at every model corner, on real bench data: the extracted
af_xnx2_1 is benched once per corner, then copies with one settled output moved just past
or just inside the datasheet's swing margin, or onto the wrong side of VDD/2, are judged
by signoff.judge_sim, the function `afslice signoff` uses. The five-input path (af_cmp42_1:
its walk, chunks and verdict over 32 states) on results planted from its model."""
import copy
import re
from pathlib import Path

import pytest

from afslice import signoff as so, store
from afslice.bench import transitions as tb
from afslice.tools import ToolError, ngspice

CELL = "af_xnx2_1"
CORNERS = tuple(ngspice.CORNERS)
MV = 1e-3
LINE = re.compile(r"(functional|WRONG LOGIC), swing margin (-?[0-9.]+) mV \(limit (\d+)\), "
                  r"worst delay ([0-9.]+ ps|none), (\d+)/(\d+) states, (\d+) transitions(?:; (.+))?")


@pytest.fixture(scope="module")
def limit():
    return store.swing_margin_mv(CELL) * MV


@pytest.fixture(scope="module")
def benches(signoff_sim_runs):
    """{corner: BenchResult} of the extracted cell (parasitic C): the sign-off's own sim
    runs, one per corner, shared with test_signoff.py (conftest's signoff_sim_runs)."""
    return signoff_sim_runs(CELL)[1]


def _moved(r, expect, volts, output=None):
    """A copy of R with one output (OUTPUT, or the first) that the model expects at
    EXPECT, in the first settled state where it does, set to VOLTS(vdd); the rest stays
    as simulated."""
    i, o = next((i, o) for i, s in enumerate(r.states) for o, e in s.expect.items()
                if e == expect and output in (None, o))
    r = _state_copy(r, i)
    r.states[i].volts[o] = volts(r.vdd)
    return r


def _state_copy(r, i):
    """A copy of R whose state I may be changed (the others are shared: a five-input
    result holds 161 of them)."""
    r = copy.copy(r)
    r.states = list(r.states)
    r.states[i] = copy.deepcopy(r.states[i])
    return r


def test_five_corners_known_to_ngspice():
    assert CORNERS == ("tt", "ss", "ff", "sf", "fs")
    assert ngspice.CORNERS["sf"] == ("sf", 25.0, 1.80) and ngspice.CORNERS["fs"] == ("fs", 25.0, 1.80)


@pytest.mark.parametrize("corner", CORNERS)
def test_extracted_cell_passes(benches, limit, corner):
    r = benches[corner]
    assert r.corner == corner and r.vdd == ngspice.CORNERS[corner][2]
    c = so.judge_sim(r, limit)
    assert c.name == f"sim.{corner}" and c.ok, c.line()
    m = LINE.fullmatch(c.figure)
    assert m and m.group(1) == "functional" and m.group(3) == "50"
    # today's walk for two inputs: every ordered pair of the 4 states, every state sampled
    assert m.group(5, 6, 7) == ("4", "4", "12") and m.group(8) is None
    # the verdict keeps the bench's own semantics: margin = |ideal rail - V|
    assert float(m.group(2)) == pytest.approx(r.swing_margin * 1000, abs=0.05)


# (what, expected level, output volts from (vdd, margin), passes, functional)
CASES = [
    ("high rail, 1 mV beyond the margin", 1, lambda v, m: v - (m + MV), False, True),
    ("high rail, 1 mV inside the margin", 1, lambda v, m: v - (m - MV), True, True),
    ("above the high rail, 1 mV beyond", 1, lambda v, m: v + (m + MV), False, True),
    ("above the high rail, 1 mV inside", 1, lambda v, m: v + (m - MV), True, True),
    ("low rail, 1 mV beyond the margin", 0, lambda v, m: 0 + (m + MV), False, True),
    ("low rail, 1 mV inside the margin", 0, lambda v, m: 0 + (m - MV), True, True),
    ("below ground, 1 mV beyond", 0, lambda v, m: 0 - (m + MV), False, True),
    ("below ground, 1 mV inside", 0, lambda v, m: 0 - (m - MV), True, True),
    # the function gate is VDD/2: 1 mV on the wrong side is wrong logic, 1 mV on the
    # right side is logic right but far from the rail
    ("high expected, 1 mV below VDD/2", 1, lambda v, m: v / 2 - MV, False, False),
    ("high expected, 1 mV above VDD/2", 1, lambda v, m: v / 2 + MV, False, True),
    ("low expected, 1 mV above VDD/2", 0, lambda v, m: v / 2 + MV, False, False),
    ("low expected, 1 mV below VDD/2", 0, lambda v, m: v / 2 - MV, False, True),
    ("high expected, at ground", 1, lambda v, m: 0.0, False, False),
    ("low expected, at VDD", 0, lambda v, m: v, False, False),
]


@pytest.mark.parametrize("output", ["X", "XN"])
@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what,expect,volts,passes,functional", CASES, ids=[c[0] for c in CASES])
def test_swing_and_function_gates(benches, limit, corner, what, expect, volts, passes, functional,
                                  output):
    """One output in one state moved, each output at each of its levels, the other output
    and states as simulated."""
    r = _moved(benches[corner], expect, lambda vdd: volts(vdd, limit), output)
    c = so.judge_sim(r, limit)
    assert c.ok is passes, f"{what}: {c.line()}"
    m = LINE.fullmatch(c.figure)
    assert m and (m.group(1) == "functional") is functional, f"{what}: {c.line()}"
    # the figure is the moved output's distance from its ideal rail
    moved = abs((r.vdd if expect else 0.0) - volts(r.vdd, limit))
    assert float(m.group(2)) == pytest.approx(max(moved, benches[corner].swing_margin) * 1000, abs=0.05)
    # a failing line names the output it failed on first
    assert (m.group(8) is None) is passes and (passes or m.group(8).startswith(f"{output} ")), c.line()


@pytest.mark.parametrize("corner", CORNERS)
def test_a_missing_delay_is_not_functional(benches, limit, corner):
    r = copy.deepcopy(benches[corner])
    t = next(t for t in r.transitions if t.delays)
    t.missing.append(next(iter(t.delays)))
    del t.delays[t.missing[-1]]
    c = so.judge_sim(r, limit)
    assert not c.ok and c.figure.startswith("WRONG LOGIC"), c.line()


@pytest.mark.parametrize("corner", CORNERS)
def test_an_unsampled_output_is_not_functional(benches, limit, corner):
    r = copy.deepcopy(benches[corner])
    del r.states[0].volts[next(iter(r.states[0].expect))]
    c = so.judge_sim(r, limit)
    assert not c.ok and c.figure.startswith("WRONG LOGIC"), c.line()


def test_no_states_is_not_functional(benches, limit):
    r = copy.deepcopy(benches["tt"])
    r.states = []
    c = so.judge_sim(r, limit)
    assert not c.ok and c.figure.startswith("WRONG LOGIC"), c.line()


@pytest.fixture
def signoff_sim(benches, cell_gds, cell_pex, monkeypatch, tmp_path, capsys):
    """`afslice signoff af_xnx2_1` with only its sim step, on the stored bench results:
    run(planted) gives the corners' results PLANTED {corner: BenchResult} (the others as
    simulated) and returns (exit code, {check: PASS/FAIL}, the summary line)."""
    import afslice.bench.transitions as tb
    from afslice import cli
    real = store.paths
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), results=tmp_path / "signoff.json"))
    monkeypatch.setattr(store, "build_gds", lambda cell, out=None: cell_gds)
    monkeypatch.setattr(store, "extracted", lambda cell, gds, parasitics=False: cell_pex)

    def run(planted):
        monkeypatch.setattr(tb, "run_bench", lambda net, cell, corner, *a, **k:
                            planted.get(corner, benches[corner]))
        capsys.readouterr()
        rc = cli.main(["signoff", CELL] + [a for s in store.STEPS if s != "sim" for a in ("--skip", s)])
        out = capsys.readouterr().out.splitlines()
        return rc, {l.split()[1]: l.split()[0] for l in out[:-1]}, out[-1]
    return run


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what,expect,volts,passes,functional", CASES, ids=[c[0] for c in CASES])
def test_one_corner_past_the_margin_fails_the_cell(signoff_sim, benches, limit, corner, what,
                                                   expect, volts, passes, functional):
    """The cell's sim verdict over its five corners: one corner with one output moved (1 mV
    past or inside the margin from either rail, or onto the wrong side of VDD/2), the
    other four as simulated. Past: that corner alone fails, the command exits 1; inside:
    all five pass, exit 0."""
    rc, lines, summary = signoff_sim({corner: _moved(benches[corner], expect,
                                                     lambda vdd: volts(vdd, limit))})
    assert lines == {f"sim.{c}": "PASS" if passes or c != corner else "FAIL" for c in CORNERS}, what
    assert rc == (0 if passes else 1), what
    assert summary == f"{CELL}: {5 if passes else 4}/5 checks pass"


@pytest.mark.parametrize("corner", CORNERS)
def test_one_corner_missing_a_delay_fails_the_cell(signoff_sim, benches, corner):
    """The verdict's other term: one delay not measured at one corner."""
    r = copy.deepcopy(benches[corner])
    t = next(t for t in r.transitions if t.delays)
    t.missing.append(t.delays.popitem()[0])
    rc, lines, _ = signoff_sim({corner: r})
    assert rc == 1 and lines == {f"sim.{c}": "PASS" if c != corner else "FAIL" for c in CORNERS}


def test_all_corners_as_simulated_pass(signoff_sim):
    rc, lines, summary = signoff_sim({})
    assert rc == 0 and set(lines.values()) == {"PASS"} and len(lines) == 5


# ---------------------------------------------------------------- a cell of five inputs
#
# af_cmp42_1: the sign-off walks every single-input toggle from every state (160
# transitions, three chunks a corner, the module's STATE_TIME). The verdict is judge_sim's,
# the same function as above; here it is tested on results planted from the cell's Verilog
# model (every output at its rail, every arc timed), not on new simulations.

SLICE = "af_cmp42_1"
SLICE_INPUTS = ("X1", "X2", "X3", "X4", "CIN")
SLICE_OUTPUTS = ("SUM", "CARRY", "COUT")


def _bits(state, ins):
    return {p: (state >> (len(ins) - 1 - i)) & 1 for i, p in enumerate(ins)}


def planted(cell, corner, walk, state_time, outs, ins):
    """A clean bench result over WALK, as the model OUTS says: every output sampled at its
    rail (early and late), every (switching input, output) arc of every switching output
    timed at 100 ps."""
    vdd = ngspice.CORNERS[corner][2]
    deps = tb.support(outs, ins)
    states, trans = [], []
    for j, st in enumerate(walk):
        b = _bits(st, ins)
        exp = {o: f(*b.values()) for o, f in outs.items()}
        volts = {o: vdd * e for o, e in exp.items()}
        states.append(tb.State((j + 1) * state_time, b, volts, exp, vdd, dict(volts)))
    for x, y in zip(walk, walk[1:]):
        a, b = _bits(x, ins), _bits(y, ins)
        delays = {(p, o): 100e-12 for o, f in outs.items() if f(*a.values()) != f(*b.values())
                  for p in ins if a[p] != b[p] and p in deps[o]}
        trans.append(tb.Transition(a, b, delays))
    return tb.BenchResult(cell, corner, vdd, trans, states, 1e-6, 1e-7, state_time)


@pytest.fixture(scope="module")
def slice_limit():
    return store.swing_margin_mv(SLICE) * MV


@pytest.fixture(scope="module")
def slice_model():
    ins, outs = store.bench_outputs(SLICE)
    assert tuple(ins) == SLICE_INPUTS and tuple(outs) == SLICE_OUTPUTS
    return tuple(ins), outs


@pytest.fixture(scope="module")
def slice_results(slice_model):
    """{corner: planted result} over the sign-off's walk, at the module's state times."""
    ins, outs = slice_model
    walk = so.sim_walk(SLICE)
    return {c: planted(SLICE, c, walk, so.state_time(SLICE, c), outs, ins) for c in CORNERS}


def _state(ins, bits):
    return f"{' '.join(ins)}={bits}"


def test_a_five_input_walk_visits_every_state_and_single_input_arc(slice_model):
    walk = so.sim_walk(SLICE)
    assert walk == tb.toggles(5) and len(walk) - 1 == 5 * 32 and walk[0] == walk[-1] == 0
    assert tb.coverage_gaps(walk, 5) == ([], [])
    assert set(walk) == set(range(32))
    pieces = tb.chunks(walk)
    assert [len(p) - 1 for p in pieces] == [53, 54, 53] and max(len(p) - 1 for p in pieces) <= tb.CHUNK
    # cells of up to three inputs keep today's walk: every ordered pair of states
    assert so.sim_walk("af_xnx2_1") == tb.sequence(2) and so.sim_walk("af_mux2_1") == tb.sequence(3)
    assert [so.state_time(SLICE, c) for c in CORNERS] == [2e-9, 4e-9, 2e-9, 2e-9, 2e-9]
    assert {so.state_time("af_xnx2_1", c) for c in CORNERS} == {tb.STATE_TIME}


def test_coverage_gaps_name_each_state_and_toggle_left_out():
    assert tb.coverage_gaps(tb.toggles(2), 2) == ([], [])
    assert tb.coverage_gaps((0, 1, 3, 1, 0), 2) == ([2], [(0, 2), (2, 0), (2, 3), (3, 2)])
    walk = tb.toggles(3)
    assert tb.coverage_gaps(walk[:-1], 3) == ([], [(walk[-2], walk[-1])])


def test_a_module_walk_that_leaves_a_state_or_toggle_out_is_an_error(slice_model, monkeypatch):
    """The module's SIGNOFF_WALK is used when it covers every state and toggle (the
    sizing's ranking walk does); one that leaves out one state, or one toggle with every
    state visited, is a one-line error naming the module."""
    from afslice.cells import af_cmp42_1 as mod
    monkeypatch.setattr(mod, "SIGNOFF_WALK", mod.subset, raising=False)
    assert so.sim_walk(SLICE) == mod.subset() and len(so.sim_walk(SLICE)) - 1 == 224
    walk = tb.toggles(5)
    for cut, what in ((walk[:walk.index(31)], "1 states"), (walk[:-1], "1 single-input toggles")):
        monkeypatch.setattr(mod, "SIGNOFF_WALK", lambda cut=cut: cut)
        with pytest.raises(ToolError) as e:
            so.sim_walk(SLICE)
        assert str(e.value).startswith(f"{mod.__file__}: SIGNOFF_WALK leaves out {what} ")
        assert "\n" not in str(e.value)


@pytest.mark.parametrize("corner", CORNERS)
def test_a_clean_five_input_result_passes(slice_results, slice_limit, corner):
    c = so.judge_sim(slice_results[corner], slice_limit)
    assert c.ok and c.name == f"sim.{corner}", c.line()
    m = LINE.fullmatch(c.figure)
    assert m and m.group(1) == "functional" and m.group(5, 6, 7) == ("32", "32", "160")
    assert m.group(4) == "100.0 ps" and m.group(8) is None


@pytest.mark.parametrize("state", range(32))
@pytest.mark.parametrize("output", SLICE_OUTPUTS)
def test_one_output_wrong_in_one_of_32_states_fails(slice_results, slice_model, slice_limit, output,
                                                   state):
    """One output 1 mV on the wrong side of VDD/2 in one visit of one state, every other
    output and state as the model says: WRONG LOGIC, naming that output and state. The same
    output 1 mV on the right side of VDD/2 is logic right but far off its rail: a swing
    failure, naming it too."""
    ins, outs = slice_model
    bits = f"{state:05b}"
    for side, functional in ((-1, False), (+1, True)):
        i = next(i for i, s in enumerate(slice_results["tt"].states)
                 if "".join(map(str, s.inputs.values())) == bits)
        r = _state_copy(slice_results["tt"], i)
        s = r.states[i]
        e = s.expect[output]
        s.volts[output] = s.vdd / 2 + (side if e else -side) * MV
        c = so.judge_sim(r, slice_limit)
        m = LINE.fullmatch(c.figure)
        assert not c.ok and m and (m.group(1) == "functional") is functional, c.line()
        assert m.group(8).startswith(f"{output} ") and _state(ins, bits) in m.group(8), c.line()


@pytest.mark.parametrize("output", SLICE_OUTPUTS)
@pytest.mark.parametrize("what,expect,volts,passes,functional", CASES, ids=[c[0] for c in CASES])
def test_five_input_swing_and_function_gates(slice_results, slice_limit, what, expect, volts,
                                             passes, functional, output):
    """Each output at each of its levels moved in one state (the first at that level), as
    for the two-input cell above."""
    r = _moved(slice_results["ss"], expect, lambda vdd: volts(vdd, slice_limit), output)
    c = so.judge_sim(r, slice_limit)
    m = LINE.fullmatch(c.figure)
    assert c.ok is passes and m and (m.group(1) == "functional") is functional, f"{what}: {c.line()}"
    assert (m.group(8) is None) is passes and (passes or m.group(8).startswith(f"{output} "))


def test_a_state_never_sampled_fails(slice_results, slice_limit):
    """Every visit of one state gone from the result (the rest clean): 31/32 states, FAIL."""
    r = copy.deepcopy(slice_results["tt"])
    r.states = [s for s in r.states if tuple(s.inputs.values()) != (1, 0, 1, 1, 0)]
    c = so.judge_sim(r, slice_limit)
    m = LINE.fullmatch(c.figure)
    assert not c.ok and m.group(1) == "functional" and m.group(5, 6) == ("31", "32"), c.line()
    assert m.group(8) == "1 input states never sampled"


@pytest.mark.parametrize("output", SLICE_OUTPUTS)
def test_a_five_input_output_still_moving_fails(slice_results, slice_limit, output):
    """One output's early sample in one state 1 mV more than the margin off its settled one:
    the state was too short (BenchResult.unsettled); exactly the margin passes."""
    for off, ok in ((slice_limit + MV, False), (slice_limit, True)):
        r = _state_copy(slice_results["ss"], 17)
        s = r.states[17]
        s.early[output] = s.volts[output] + (-off if s.expect[output] else off)
        c = so.judge_sim(r, slice_limit)
        assert c.ok is ok, c.line()
        assert ok or f"{output} still moving in " in c.figure, c.line()


_PLANTED = {}


@pytest.fixture
def slice_signoff(kit, slice_model, monkeypatch, tmp_path, capsys):
    """`afslice signoff af_cmp42_1` with only its sim step, on planted results: no drawing,
    no extraction, every bench chunk planted from the model. run(plant) gives each chunk
    PLANT(corner, chunk folder, result) (default: as planted) and returns (exit code,
    {check: PASS/FAIL}, the summary line); CALLS holds each bench call (corner, folder,
    walk, state time)."""
    from afslice import cli
    real = store.paths
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), results=tmp_path / "signoff.json"))
    monkeypatch.setattr(store, "build_gds", lambda cell, out=None: tmp_path / "none.gds")
    monkeypatch.setattr(store, "extracted", lambda cell, gds, parasitics=False: tmp_path / "none.spice")
    calls = []

    def run(plant=lambda corner, folder, r: r):
        def fake(net, cell, corner, rundir, outs, inputs, walk, state_time):
            calls.append((corner, Path(rundir), walk, state_time))
            key = (corner, walk, state_time)
            if key not in _PLANTED:          # plant() changes copies only
                _PLANTED[key] = planted(cell, corner, walk, state_time, outs, inputs)
            return plant(corner, Path(rundir), _PLANTED[key])
        monkeypatch.setattr(tb, "run_bench", fake)
        capsys.readouterr()
        rc = cli.main(["signoff", SLICE] + [a for s in store.STEPS if s != "sim" for a in ("--skip", s)])
        out = capsys.readouterr().out.splitlines()
        return rc, {l.split()[1]: l.split()[0] for l in out[:-1]}, out[-1]
    return run, calls


def test_five_input_sign_off_runs_the_walk_in_chunks_at_every_corner(slice_signoff):
    run, calls = slice_signoff
    rc, lines, summary = run()
    assert rc == 0 and lines == {f"sim.{c}": "PASS" for c in CORNERS}
    assert summary == f"{SLICE}: 5/5 checks pass"
    build = store.paths(SLICE)["build"]
    walk = tb.toggles(5)
    for c in CORNERS:
        mine = sorted((d, w, t) for k, d, w, t in calls if k == c)
        assert [d for d, _, _ in mine] == [build / f"sim_{c}" / f"chunk_{i:03d}" for i in range(3)]
        # each chunk from the state where the one before ended: the walk, once
        assert tuple(s for i, (_, w, _) in enumerate(mine) for s in (w if i == 0 else w[1:])) == walk
        assert {t for _, _, t in mine} == {so.state_time(SLICE, c)}
    assert len(calls) == 15


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("what,expect,volts,passes,functional", CASES, ids=[c[0] for c in CASES])
def test_five_input_one_corner_past_the_margin_fails_the_cell(slice_signoff, slice_limit, corner,
                                                              what, expect, volts, passes,
                                                              functional):
    """One corner's middle chunk with one output moved in one state (1 mV past or inside
    the margin from either rail, or onto the wrong side of VDD/2), every other chunk and
    corner clean: past, that corner alone fails and the command exits 1; inside, all five
    pass, exit 0."""
    run, _ = slice_signoff

    def plant(c, folder, r):
        if c == corner and folder.name == "chunk_001":
            return _moved(r, expect, lambda vdd: volts(vdd, slice_limit))
        return r
    rc, lines, summary = run(plant)
    assert lines == {f"sim.{c}": "PASS" if passes or c != corner else "FAIL" for c in CORNERS}, what
    assert rc == (0 if passes else 1), what
    assert summary == f"{SLICE}: {5 if passes else 4}/5 checks pass"


def test_chunks_finishing_out_of_order_keep_the_corners_order(slice_model, monkeypatch, tmp_path):
    """The parts run in reverse: each corner's check comes from its first chunk (the last to
    finish), placed by its part's index, so the checks still read tt, ss, ff, sf, fs, each
    over the whole walk."""
    ins, outs = slice_model
    monkeypatch.setattr(tb, "run_bench", lambda net, cell, corner, rundir, o, inputs, walk, state_time:
                        planted(cell, corner, walk, state_time, outs, ins))
    parts = so._sim_parts(SLICE, lambda: tmp_path / "none.spice", CORNERS)
    assert len(parts) == 15
    done = {i: parts[i]() for i in reversed(range(len(parts)))}
    assert [i for i in sorted(done) if done[i]] == [0, 3, 6, 9, 12]
    checks = [c for i in sorted(done) for c in done[i]]
    assert [c.name for c in checks] == [f"sim.{c}" for c in CORNERS] and all(c.ok for c in checks)
    assert all(", 32/32 states, 160 transitions" in c.figure for c in checks)
