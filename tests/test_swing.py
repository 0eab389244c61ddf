"""The sim verdict's gates at every model corner, on real bench data: the extracted
af_xnx2_1 is benched once per corner, then copies with one settled output moved just past
or just inside the datasheet's swing margin, or onto the wrong side of VDD/2, are judged
by signoff.judge_sim, the function `afslice signoff` uses."""
import copy
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from afslice import signoff as so
from afslice.bench.transitions import run_bench
from afslice.tools import cores, ngspice

CELL = "af_xnx2_1"
CORNERS = tuple(ngspice.CORNERS)
MV = 1e-3
LINE = re.compile(r"(functional|WRONG LOGIC), swing margin (-?[0-9.]+) mV \(limit (\d+)\), "
                  r"worst delay ([0-9.]+ ps|none)")


@pytest.fixture(scope="module")
def limit():
    return so.swing_margin_mv(CELL) * MV


@pytest.fixture(scope="module")
def benches(cell_pex, tmp_path_factory):
    """{corner: BenchResult} of the extracted cell (parasitic C), one run per corner."""
    ins, outs = so.bench_outputs(CELL)
    d = tmp_path_factory.mktemp("swing")
    with ThreadPoolExecutor(max_workers=cores()) as pool:
        runs = pool.map(lambda c: run_bench(cell_pex, CELL, c, d / c, outs, inputs=tuple(ins)), CORNERS)
        return dict(zip(CORNERS, runs))


def _moved(r, expect, volts, output=None):
    """A copy of R with one output (OUTPUT, or the first) that the model expects at
    EXPECT, in the first settled state where it does, set to VOLTS(vdd); the rest stays
    as simulated."""
    r = copy.deepcopy(r)
    s, o = next((s, o) for s in r.states for o, e in s.expect.items()
                if e == expect and output in (None, o))
    s.volts[o] = volts(r.vdd)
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
    real = so.paths
    monkeypatch.setattr(so, "paths", lambda cell: dict(real(cell), results=tmp_path / "signoff.json"))
    monkeypatch.setattr(so, "build_gds", lambda cell, out=None: cell_gds)
    monkeypatch.setattr(so, "extracted", lambda cell, gds, parasitics=False: cell_pex)

    def run(planted):
        monkeypatch.setattr(tb, "run_bench", lambda net, cell, corner, *a, **k:
                            planted.get(corner, benches[corner]))
        capsys.readouterr()
        rc = cli.main(["signoff", CELL] + [a for s in so.STEPS if s != "sim" for a in ("--skip", s)])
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
