"""The committed Liberty views (docs/liberty.md): one file per corner that OpenSTA reads,
every cell in each with its model's functions and arcs on the kit's indices, a full
regeneration that reproduces them, the Verilog view's delays taken from tt, and the
characteriser's own rules (max_capacitance, the internal-energy split, the re-run check)
tested at their limits. The figures themselves are re-simulated by a separate bench in
test_lib_independent.py."""
import copy
import dataclasses
import os
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from afslice import cells, signoff, store
from afslice.tools import ToolError
from afslice.tools.ngspice import CORNERS
from afslice.views import char, liberty, logic, verilog

REPO = Path(__file__).resolve().parents[1]
LIBS = {c: liberty.lib_path(n) for c, n in char.CORNER_NAMES.items()}
# the cells the Liberty covers; a registered cell whose NOT_YET lists it is named apart
# (test_cells_not_in_the_liberty_yet_are_named_not_skipped)
NAMES = sorted(store.covered("liberty"))


@pytest.fixture(scope="module")
def targets(kit):
    """Every cell drawn, extracted and its model read, as `afslice lib` does."""
    return char.library_targets(NAMES)


def test_three_corner_files_named_as_the_kit():
    assert sorted(p.name for p in (REPO / "views/lib").glob("*.lib")) == sorted(
        ["afslice__tt_025C_1v80.lib", "afslice__ss_100C_1v60.lib", "afslice__ff_n40C_1v95.lib"])


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_sta_reads_each_corner(corner, kit, tmp_path):
    assert liberty.read_with_sta(LIBS[corner], tmp_path)
    lib = liberty.parse_liberty(LIBS[corner])
    oc = lib.find("operating_conditions", char.CORNER_NAMES[corner])[0].attrs
    _, temp, vdd = CORNERS[corner]
    assert (float(oc["temperature"]), float(oc["voltage"])) == (temp, vdd)
    assert lib.attrs["default_operating_conditions"] == char.CORNER_NAMES[corner]


def test_sta_rejects_truncated_lib(kit, tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS["tt"].read_text()[: len(LIBS["tt"].read_text()) // 2])
    assert not liberty.read_with_sta(bad, tmp_path / "sta")


def test_parser_names_file_on_corrupt_input(tmp_path):
    bad = tmp_path / "bad.lib"
    bad.write_text(LIBS["tt"].read_text().replace("timing () {", "timing () ", 1))
    with pytest.raises(ToolError, match=re.escape(str(bad))):
        liberty.arc_tables(bad)


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_every_cell_with_its_models_arcs_on_kit_indices(corner, targets):
    """Functions equivalent to the Verilog model, one timing group per sense the model
    has, internal power per related pin, 7 x 7 tables on the drive reference's indices as
    the kit's Liberty of the same corner holds them."""
    lib = liberty.parse_liberty(LIBS[corner])
    tables = liberty.arc_tables(LIBS[corner])
    for t in targets:
        idx = char.indices_for(t.model, t.kit_index, corner)
        (cell,) = lib.find("cell", t.cell)
        m = t.model
        assert sorted(p.args[0] for p in cell.find("pin")) == sorted(m.inputs + m.outputs)
        for o in m.outputs:
            (pin,) = cell.find("pin", o)
            f = pin.attrs["function"]
            assert all(logic.eval_function(f, m.inputs, s) == m.value(o, s) for s in m.table)
            for rel in m.inputs:
                senses = {g.attrs["timing_sense"] for g in pin.find("timing")
                          if g.attrs["related_pin"] == rel}
                assert senses == set(m.senses(o, rel)), (o, rel)
                power = [g for g in pin.find("internal_power") if g.attrs["related_pin"] == rel]
                assert len(power) == (1 if senses else 0)
        for key, (i1, i2, rows) in tables.items():
            if key[0] == t.cell:
                assert (i1, i2) == (idx[key[1]].slews, idx[key[1]].loads) and len(rows) == 7


def test_cells_not_in_the_liberty_yet_are_named_not_skipped():
    """Every registered cell is either in every corner file or not in the Liberty yet by
    its NOT_YET, held by a row of UNMET.md (its UNMET line), and then in no file: a cell
    characterised but still listed as pending is as wrong as one left out unlisted."""
    pending = [c for c in cells.CELLS if c not in NAMES]
    assert sorted(NAMES + pending) == sorted(cells.CELLS)
    held = {c.figure.split(":")[0]: c for c in signoff.not_covered("liberty")}
    assert sorted(held) == sorted(pending)
    for cell, lib in ((c, p) for c in cells.CELLS for p in LIBS.values()):
        has = f"cell ({cell})" in lib.read_text() or f'cell ("{cell}")' in lib.read_text()
        assert has is (cell in NAMES), (cell, lib.name)
        assert cell in NAMES or (held[cell].ok and held[cell].unmet), held[cell].line()


def test_lib_and_bench_char_name_a_cell_not_in_the_liberty_yet(plant_not_yet, monkeypatch, tmp_path,
                                                              capsys):
    """`afslice lib` and `afslice bench-char` on a library with a cell whose NOT_YET lists
    the Liberty (af_mux2_1 planted so): its UNMET line, the others characterised. Without
    its row in UNMET.md: its FAIL line, exit 1, and `lib` characterises nothing."""
    from afslice import cli
    asked = []
    monkeypatch.setattr(char, "library_targets", lambda names: asked.append(list(names)) or [])
    monkeypatch.setattr(char, "characterise", lambda targets, corners, *a, **k: {c: [] for c in corners})
    monkeypatch.setattr(liberty, "write_library", lambda out, *a: tmp_path / Path(out).name)
    monkeypatch.setattr(verilog, "write_specify", lambda v, lib, cell: tmp_path / f"{cell}.v")
    monkeypatch.setattr(char, "bench", lambda names, *a, **k: asked.append(list(names)))
    line = "af_mux2_1: not in the Liberty yet"
    for held in (True, False):
        plant_not_yet("af_mux2_1", ["liberty"], held)
        asked.clear()
        capsys.readouterr()
        rc_lib = cli.main(["lib"])
        rc_bench = cli.main(["bench-char", "af_mux2_1", "af_xnx2_1"])
        out = capsys.readouterr().out
        want = [c for c in NAMES if c != "af_mux2_1"]
        if held:
            assert rc_lib == rc_bench == 0 and out.count(f"UNMET liberty                {line} "
                                                         "(UNMET.md: af_mux2_1 planted)") == 2, out
            assert asked == [want, ["af_xnx2_1"]]
        else:
            assert rc_lib == rc_bench == 1 and out.count(f"FAIL  liberty                {line}, ") == 2, out
            assert asked == [["af_xnx2_1"]]          # lib stopped before characterising


def test_full_regeneration_matches(targets, tmp_path):
    """Slow: re-characterises every cell at every corner (about 30 s on 8 cores) and
    compares every figure of each file: 1 %, or 0.5 ps, or 0.05 fJ."""
    datas = char.characterise(targets, char.LIB_CORNERS, tmp_path / "run")
    diffs = []
    for c in char.LIB_CORNERS:
        new = liberty.write_library(tmp_path / f"{c}.lib", c, char.CORNER_NAMES[c], datas[c])
        diffs += liberty.compare_libs(new, LIBS[c])
    assert not diffs, "\n".join(diffs[:20])


# ---------------------------------------------------------------- the Verilog view's delays

def _specify_mismatches(v, lib, cell, tol=0.0005):
    """Each specify path against the worst cell_rise / cell_fall of the file's groups for
    that path at index (4, 4), computed here from the tables; TOL is the 3 decimals (ns)
    the view prints."""
    want = {}
    for (c, o, rel, _, table), (_, _, rows) in liberty.arc_tables(lib).items():
        if c == cell and table in ("cell_rise", "cell_fall"):
            r, f = want.get((rel, o), (None, None))
            x = rows[3][3]
            want[(rel, o)] = (max(r or x, x), f) if table == "cell_rise" else (r, max(f or x, x))
    have = verilog.read_specify(v)
    bad = [f"{k}: missing" for k in want.keys() - have.keys()]
    bad += [f"{k}: extra" for k in have.keys() - want.keys()]
    bad += [f"{k}: {have[k]} vs {want[k]}" for k in want.keys() & have.keys()
            if any(abs(a - b) > tol for a, b in zip(have[k], want[k]))]
    return bad


@pytest.mark.parametrize("cell", NAMES)
def test_verilog_delays_come_from_tt(cell):
    assert not _specify_mismatches(store.paths(cell)["verilog"], LIBS["tt"], cell)


def test_verilog_delay_check_limits(tmp_path):
    """A delay 0.4 ps off the file passes and 0.6 ps off fails, above and below, rise and
    fall, on one path while the others are as written; a missing path fails, and so does
    one the file has no arc for."""
    cell = NAMES[0]
    src = store.paths(cell)["verilog"]
    want = verilog.delays(LIBS["tt"], cell)
    (rel, o), (r, f) = sorted(want.items())[0]
    for k, (dr, df) in enumerate([(4e-4, 0), (-4e-4, 0), (0, 4e-4), (0, -4e-4),
                                  (6e-4, 0), (-6e-4, 0), (0, 6e-4), (0, -6e-4)]):
        v = tmp_path / f"{k}.v"
        text = re.sub(rf"\({rel} => {o}\) = \([^)]*\);", f"({rel} => {o}) = ({r + dr:.4f}, {f + df:.4f});",
                      src.read_text())
        v.write_text(text)
        assert bool(_specify_mismatches(v, LIBS["tt"], cell)) == (k >= 4), (dr, df)
    v = tmp_path / "missing.v"
    v.write_text(re.sub(rf"\s*\({rel} => {o}\) = \([^)]*\);", "", src.read_text()))
    assert _specify_mismatches(v, LIBS["tt"], cell)
    v = tmp_path / "extra.v"
    v.write_text(re.sub(rf"(\({rel} => {o}\) = \([^)]*\);)", rf"\1\n        ({rel} => Q) = (0.1, 0.1);",
                        src.read_text()))
    assert _specify_mismatches(v, LIBS["tt"], cell) == [f"{(rel, 'Q')}: extra"]


def test_verilog_view_compiles_with_its_delays(tmp_path):
    for cell in NAMES:
        out = tmp_path / f"{cell}.vvp"
        r = os.system(f"iverilog -gspecify -o {out} {store.paths(cell)['verilog']} > {tmp_path}/log 2>&1")
        assert r == 0, (tmp_path / "log").read_text()


# ---------------------------------------------------------------- the characteriser's rules

def _data(rows):
    """A CellData with one arc whose rise_transition rows are ROWS, on 7 loads 1..7 pF."""
    idx = char.Indices([0.01 * (k + 1) for k in range(7)], [float(k + 1) for k in range(7)], 1.5)
    d = char.CellData("c", "tt", Path("n"), None, {"X": idx}, 1.0)
    low = [[0.1] * 7 for _ in range(7)]
    d.timing[("X", "A", "positive_unate")] = {"rise_transition": rows, "fall_transition": low,
                                              "cell_rise": low, "cell_fall": low}
    return d


def test_max_capacitance_rule():
    """The load where the worst transition, over the input transitions up to the middle
    row, reaches 1.5 ns, linear between table loads; the largest load if it never does."""
    flat = [[1.0] * 7 for _ in range(7)]
    assert _data(flat).max_capacitance("X") == 7.0
    just_under = [r[:] for r in flat]
    just_under[3][6] = 1.5 - 1e-9                  # just inside the limit at the last load
    assert _data(just_under).max_capacitance("X") == 7.0
    just_over = [r[:] for r in flat]
    just_over[3][6] = 1.5 + 1e-6                   # just past it: a hair under the last load
    assert 6.999 < _data(just_over).max_capacitance("X") < 7.0
    slow_input = [r[:] for r in flat]
    slow_input[4] = [2.0] * 7                      # past it at every load, but below the
    assert _data(slow_input).max_capacitance("X") == 7.0   # middle row: not a load limit
    first = [r[:] for r in flat]
    first[0][0] = 1.5 + 1e-6                       # past it at the smallest load already
    assert _data(first).max_capacitance("X") == 1.0
    cross = [r[:] for r in flat]
    cross[2][3], cross[2][4] = 1.0, 2.0            # 1.5 halfway between loads 4 and 5
    cross[4][4], cross[4][5] = 1.2, 1.8            # and halfway between 5 and 6: not the worst
    assert _data(cross).max_capacitance("X") == pytest.approx(4.5)
    at = [r[:] for r in flat]
    at[0][2] = 1.5                                 # reaches it exactly at load 3
    assert _data(at).max_capacitance("X") == pytest.approx(3.0)


def test_max_capacitance_rule_takes_the_worst_edge_and_arc():
    """The rule's one-of-many: every other transition table well inside the limit, one
    entry of one table just past 1.5 ns at the last load (a hair under it) or just inside
    it (the last load): the fall_transition of the first arc, and either table of a second
    arc of the same output; an arc of another output moves nothing."""
    flat = [[1.0] * 7 for _ in range(7)]
    for arc in (("X", "A", "positive_unate"), ("X", "B", "negative_unate")):
        for name in ("rise_transition", "fall_transition"):
            for value, inside in ((1.5 - 1e-9, True), (1.5 + 1e-6, False)):
                d = _data([r[:] for r in flat])
                d.timing.setdefault(("X", "B", "negative_unate"), copy.deepcopy(
                    d.timing[("X", "A", "positive_unate")]))
                d.timing[arc][name][char.MID][6] = value
                got = d.max_capacitance("X")
                assert (got == 7.0) if inside else (6.999 < got < 7.0), (arc, name, value)
    d = _data([r[:] for r in flat])
    d.idx["Y"] = d.idx["X"]
    d.timing[("Y", "A", "positive_unate")] = copy.deepcopy(d.timing[("X", "A", "positive_unate")])
    d.timing[("Y", "A", "positive_unate")]["fall_transition"][0][0] = 2.0
    assert d.max_capacitance("X") == 7.0 and d.max_capacitance("Y") == 1.0


def test_one_max_transition_for_the_library():
    """Every pin carries the kit's one default_max_transition: cells whose indices disagree
    (by 1 ps) are refused, agreeing ones give it."""
    def data(limit):
        return char.CellData("c", "tt", Path("n"), None,
                             {"X": char.Indices([0.01], [0.001], limit)}, 1.0)
    assert liberty._limit([data(1.5), data(1.5)]) == 1.5
    with pytest.raises(ToolError, match="disagree on default_max_transition"):
        liberty._limit([data(1.5), data(1.501)])


def test_internal_energy_split():
    """One output: all of it. n outputs: with only one loaded, the shares of the outputs
    that toggled add up to the event's internal energy exactly."""
    assert char._share(5.0, 1.0, 1) == 5.0
    e_min, e_loaded = 2.0, 7.0                    # both at the smallest load; X loaded
    x = char._share(e_loaded, e_min, 2)           # X's table at its load
    xn = char._share(e_min, e_min, 2)             # XN's table at the smallest load
    assert x + xn == pytest.approx(e_loaded)
    assert char._share(e_min, e_min, 2) * 2 == pytest.approx(e_min)


def test_internal_energy_split_of_outputs_loaded_together():
    """Outputs loaded together: each toggled output books its own load's term (+1/2 C V^2
    rising, -1/2 C V^2 falling) and 1/n of the rest, so the shares add up to the event's
    internal energy and a falling output's term is not booked on one that rose. Not 1/n of
    the whole (which would give each of a rise at 4 and a fall at 3 units the same 0.75),
    nor the split of outputs loaded one at a time."""
    assert char._share_together(5.0, {"SUM": 4.0}, "SUM") == 5.0
    terms = {"CARRY": 4.0, "SUM": -3.0}        # CARRY rose, SUM fell: e_int 1.5
    carry, sum_ = (char._share_together(1.5, terms, q) for q in ("CARRY", "SUM"))
    assert carry == pytest.approx(4.0 + 0.25) and sum_ == pytest.approx(-3.0 + 0.25)
    assert carry + sum_ == pytest.approx(1.5)
    three = {"SUM": 1.0, "CARRY": -2.0, "COUT": 0.5}
    assert sum(char._share_together(6.0, three, q) for q in three) == pytest.approx(6.0)
    # one output's load alone moves only its own share (to first order: the rest fixed)
    more = dict(terms, CARRY=5.0)
    assert char._share_together(2.5, more, "SUM") == pytest.approx(sum_)


def _slice_job(targets, tmp_path, slew=0):
    t = next(t for t in targets if t.together)
    idx = char.indices_for(t.model, t.kit_index, "tt")
    return t, char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0],
                       slew=slew, rundir=tmp_path, together=True)


def test_outputs_loaded_together_run(targets, tmp_path):
    """af_cmp42_1 (LOADS_TOGETHER): copy j carries every output at load j of its own
    table (SUM on fa_1's SUM loads, CARRY and COUT on its COUT loads), walks every event,
    and measures the delay and transition of every output an event switches, named by
    output; characterise() gives it one table run per input transition, not one per
    output."""
    t, job = _slice_job(targets, tmp_path)
    assert t.cell == "af_cmp42_1" and t.together
    loads = char.copy_loads(job)
    assert loads == [{q: job.idx[q].loads[j] for q in t.model.outputs} for j in range(7)]
    assert loads[6]["SUM"] != loads[6]["CARRY"] == loads[6]["COUT"]
    assert char.events(job) == t.model.walk() and char.measured(job) == list(t.model.outputs)
    deck = char.timing_deck(job, 8.0, 6)
    for q in t.model.outputs:
        assert f"C6_{q} n6_{q} 0 {loads[6][q]}p" in deck
    walk = t.model.walk()
    want = sorted(f"{m}6_{k}_{q.lower()}" for k, ev in enumerate(walk) for q in t.model.outputs
                  if ev.outputs[q] for m in "ds")
    assert sorted(re.findall(r"^\.meas tran ([ds]6_\d+_\w+) ", deck, re.M)) == want
    assert len(want) == 2 * (160 + 80 + 48)


def test_outputs_loaded_together_absorb(targets, tmp_path):
    """One together run fills every output's tables: each entry the worst over side
    states (one event 1 % slower than its arc's others is taken, whichever comes first in
    the walk), each power entry the mean over the events of the output's own +1/2 C V^2
    and 1/n of the rest of their internal energy."""
    t, job = _slice_job(targets, tmp_path)
    walk, vdd = t.model.walk(), CORNERS["tt"][2]
    loads = char.copy_loads(job)
    for slow_first in (True, False):
        arc = [k for k, ev in enumerate(walk) if ev.pin == "X1" and ev.outputs["CARRY"] == "rise"
               and ev.edge == "rise"]
        pick = arc[0] if slow_first else arc[-1]
        meas = {}
        for j in range(7):
            for k, ev in enumerate(walk):
                # the supply gives 10 fJ an event besides C V^2 for each rising output
                sw = [q for q in t.model.outputs if ev.outputs[q]]
                e = 10e-15 + vdd ** 2 * 1e-12 * sum(loads[j][q] for q in sw if ev.outputs[q] == "rise")
                meas[f"ep{j}_{k}"], meas[f"eb{j}_{k}"] = -e / vdd, 0.0
                for q in sw:
                    d = 0.30e-9 * (1.01 if (k == pick and q == "CARRY") else 1.0)
                    meas[f"d{j}_{k}_{q.lower()}"], meas[f"s{j}_{k}_{q.lower()}"] = d, 0.1e-9
        d = char.CellData(t.cell, "tt", t.netlist, t.model, job.idx, t.area)
        char.absorb(d, job, meas)
        assert {k[0] for k in d.timing} == set(t.model.outputs)
        got = d.timing[("CARRY", "X1", "positive_unate")]["cell_rise"][0]
        assert got == [pytest.approx(0.303)] * 7
        assert d.timing[("SUM", "X1", "positive_unate")]["cell_rise"][0] == [pytest.approx(0.30)] * 7
        # a rising output books its own 1/2 C V^2 and 10 fJ / n (an event switching SUM and
        # CARRY: 5 fJ on each; SUM alone: 10 fJ), a falling one -1/2 C V^2 and the same
        for (o, pin), p in d.power.items():
            for edge, sign in (("rise", 1), ("fall", -1)):
                evs = [ev for ev in walk if ev.pin == pin and ev.outputs[o] == edge]
                rest = sum(10e-3 / sum(bool(x) for x in ev.outputs.values()) for ev in evs) / len(evs)
                want = [rest + sign * 0.5 * vdd ** 2 * loads[j][o] for j in range(7)]
                assert p[f"{edge}_power"][0] == pytest.approx(want), (o, pin, edge)


def _jobs(targets, tmp_path):
    """{cell: [Job]} as characterise() makes them at tt, no run simulated."""
    jobs = {}
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(char, "run_timing", lambda job: jobs.setdefault(job.cell, []).append(job) or {})
        mp.setattr(char, "run_leakage", lambda job: jobs.setdefault(job.cell, []).append(job) or {})
        mp.setattr(char, "absorb", lambda data, job, meas: None)
        mp.setattr(char, "_check_complete", lambda data: None)
        char.characterise(targets, ["tt"], tmp_path, jobs=1)
    return jobs


def test_pin_capacitance_run(targets, tmp_path):
    """The pin capacitances (docs/liberty.md): each event's input charge at the middle input
    transition with every output at its own table's middle load, every event walked. A cell
    whose table copies hold the other outputs at the smallest load (af_xnx2_1) measures them
    in a run of their own: one copy (X and XN on indices of their own here, each at its own
    fourth load), each event's input charge and nothing else; its table runs keep their
    seven copies and measure no charge. af_cmp42_1 (outputs loaded together) and af_mux2_1
    (one output) have no such run: one table run of each carries them (the next test). The
    charge run gives each pin and edge the worst side state: one side state's charge 1 %
    above the others' is taken, and one 1 % below is not, rise and fall, on each pin, at
    every place in the walk."""
    jobs = _jobs(targets, tmp_path)
    assert sorted(jobs) == NAMES
    for cell, js in jobs.items():
        own = [j for j in js if j.charge]
        carry = [j for j in js if char.carries_caps(j)]
        if cell == "af_xnx2_1":
            assert len(own) == 1 and not carry, cell
        else:
            t = next(t for t in targets if t.cell == cell)
            assert not own and len(carry) == 1, cell
            assert (carry[0].output, carry[0].slew) == (t.model.outputs[0], char.MID), cell
    t = next(t for t in targets if t.cell == "af_xnx2_1")
    slews = char.indices_for(t.model, t.kit_index, "tt")[t.model.outputs[0]].slews
    idx = {o: char.Indices(slews, [0.001 * (n + 1) * (k + 1) for k in range(7)], 1.5)
           for n, o in enumerate(t.model.outputs)}
    job = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0],
                   slew=char.MID, rundir=tmp_path, charge=True)
    mids = {o: idx[o].loads[char.MID] for o in t.model.outputs}
    assert char.copy_loads(job) == [mids] and len(set(mids.values())) == len(mids)
    deck = char.timing_deck(job, 8.0, 0)
    events = t.model.walk()
    assert char.events(job) == events            # the charge run walks every event
    assert re.findall(r"^X\d+ ", deck, re.M) == ["X0 "]
    assert sorted(re.findall(r"^C0_\S+ \S+ 0 (\S+)p$", deck, re.M)) == \
        sorted(str(v) for v in mids.values())
    assert re.findall(r"^\.meas tran (q0_\d+) INTEG i\(V0_(\w+)\)", deck, re.M) == \
        [(f"q0_{k}", ev.pin) for k, ev in enumerate(events)]
    assert not re.search(r"^\.meas tran [dse]", deck, re.M)
    table = dataclasses.replace(job, charge=False)
    low = {o: idx[o].loads[0] for o in t.model.outputs}
    assert char.copy_loads(table) == [dict(low, **{job.output: x}) for x in idx[job.output].loads]
    assert not char.carries_caps(table)
    for c in range(7):
        assert not re.search(r"^\.meas tran q|^F\d+_i", char.timing_deck(table, 8.0, c), re.M)
    vdd = CORNERS["tt"][2]
    for k0, ev0 in enumerate(events):
        for f in (1.01, 0.99):
            # every event 10 fF, event K0 1 % more (it alone sets its pin's edge) or 1 % less
            pf = {k: 0.010 * f if k == k0 else 0.010 for k in range(len(events))}
            meas = {f"q0_{k}": (-1 if ev.edge == "rise" else 1) * pf[k] * vdd * 1e-12
                    for k, ev in enumerate(events)}
            d = char.CellData(t.cell, "tt", t.netlist, t.model, idx, t.area)
            char.absorb(d, job, meas)
            assert not d.timing and not d.power
            top = 0.010 * max(f, 1)
            want = {p: {e: pytest.approx(top if (p, e) == (ev0.pin, ev0.edge) else 0.010)
                        for e in ("rise", "fall")} for p in t.model.inputs}
            assert d.caps == want, (ev0.pin, ev0.edge, f, d.caps)


def _fake_table_meas(t, job, pick=None, f=1.0):
    """Measurements of every copy of table run JOB of T as run_timing returns them: 10 fJ
    an event besides C V^2 per rising output, 0.3 ns delays, 0.1 ns transitions, and where
    JOB carries the pin capacitances, copy MID's input charge: 10 fF an event, event PICK
    F times that."""
    walk, vdd = char.events(job), CORNERS[job.corner][2]
    loads = char.copy_loads(job)
    meas = {}
    for j in range(len(loads)):
        for k, ev in enumerate(walk):
            sw = [q for q in char.measured(job) if ev.outputs[q]]
            e = 10e-15 + vdd ** 2 * 1e-12 * sum(loads[j][q] for q in sw if ev.outputs[q] == "rise")
            meas[f"ep{j}_{k}"], meas[f"eb{j}_{k}"] = -e / vdd, 0.0
            for q in sw:
                meas[char._mkey("d", j, k, job, q)] = 0.3e-9
                meas[char._mkey("s", j, k, job, q)] = 0.1e-9
            if j == char.MID and char.carries_caps(job):
                pf = 0.010 * (f if k == pick else 1.0)
                meas[f"q{j}_{k}"] = (-1 if ev.edge == "rise" else 1) * pf * vdd * 1e-12
    return meas


def test_pin_capacitance_from_the_centre_table_run(targets, tmp_path):
    """af_cmp42_1 (outputs loaded together) and af_mux2_1 (one output): the table run at
    the middle input transition measures the pin capacitances in its copy at the middle
    load (every output at its own fourth load, every event walked), each input's charge on
    an integrator of its own, read at the start and end of each of its events; no other
    copy and no run at another input transition does. A run whose middle copy holds
    another output at the smallest load, or that walks fewer than every event, measures
    none. Folding it takes the worst side state: one side state's charge 1 % above the
    others' of its pin and edge is taken and one 1 % below is not, the first and the last
    of each pin's and edge's events in the walk, rise and fall, on every pin; it fills the
    tables as any table run does."""
    for cell in ("af_cmp42_1", "af_mux2_1"):
        t = next(t for t in targets if t.cell == cell)
        idx = char.indices_for(t.model, t.kit_index, "tt")
        job = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0],
                       slew=char.MID, rundir=tmp_path, together=t.together, step=t.step)
        assert char.carries_caps(job), cell
        mids = {o: idx[o].loads[char.MID] for o in t.model.outputs}
        assert char.copy_loads(job)[char.MID] == mids
        events = char.events(job)
        assert sorted((e.pin, e.before) for e in events) == \
            sorted((e.pin, e.before) for e in t.model.walk())
        deck = char.timing_deck(job, 8.0, char.MID)
        m = char.MID
        assert sorted(re.findall(rf"^F{m}_i(\w+) nq{m}_(\w+) 0 V{m}_(\w+) 1$", deck, re.M)) == \
            sorted((p, p, p) for p in t.model.inputs)
        assert sorted(re.findall(rf"^C{m}_i(\w+) nq{m}_\w+ 0 1$", deck, re.M)) == sorted(t.model.inputs)
        for k, ev in enumerate(events):
            per = re.search(rf"^\.meas tran qa{m}_{k} FIND v\(nq{m}_(\w+)\) AT=(\S+)n$", deck, re.M)
            end = re.search(rf"^\.meas tran qb{m}_{k} FIND v\(nq{m}_(\w+)\) AT=(\S+)n$", deck, re.M)
            assert per.group(1) == end.group(1) == ev.pin, (cell, k)
            assert f".meas tran q{m}_{k} param='qa{m}_{k} - qb{m}_{k}'" in deck
            # the event's window: its ramp's start to the next event's
            span = idx[job.output].slews[m] / 0.6 + 8.0
            assert float(per.group(2)) == pytest.approx((k + 1) * span)
            assert float(end.group(2)) == pytest.approx((k + 2) * span)
        assert len(re.findall(r"^\.meas tran q", deck, re.M)) == 3 * len(events)
        for other in [dataclasses.replace(job, slew=s) for s in range(7) if s != m] + [job]:
            for c in range(7):
                if (other.slew, c) != (m, m):
                    assert not re.search(r"^\.meas tran q|^F\d+_i", char.timing_deck(other, 8.0, c),
                                         re.M), (cell, other.slew, c)
        d = char.CellData(t.cell, "tt", t.netlist, t.model, idx, t.area)
        char.absorb(d, dataclasses.replace(job, slew=0), _fake_table_meas(t, dataclasses.replace(job, slew=0)))
        assert d.timing and not d.caps          # a table run off the centre: no capacitance
        groups = {}
        for k, ev in enumerate(events):
            groups.setdefault((ev.pin, ev.edge), []).append(k)
        assert sorted(groups) == sorted((p, e) for p in t.model.inputs for e in ("rise", "fall"))
        for (pin, edge), ks in groups.items():
            assert len(ks) > 1, (cell, pin, edge)
            for k0 in (ks[0], ks[-1]):
                for f in (1.01, 0.99):
                    d = char.CellData(t.cell, "tt", t.netlist, t.model, idx, t.area)
                    char.absorb(d, job, _fake_table_meas(t, job, k0, f))
                    assert {k[0] for k in d.timing} == set(char.measured(job))
                    top = 0.010 * max(f, 1)
                    want = {p: {e: pytest.approx(top if (p, e) == (pin, edge) else 0.010)
                                for e in ("rise", "fall")} for p in t.model.inputs}
                    assert d.caps == want, (cell, pin, edge, k0, f, d.caps)
    # a middle copy with another output at the smallest load, or a walk of fewer events
    t = next(t for t in targets if t.cell == "af_cmp42_1")
    idx = char.indices_for(t.model, t.kit_index, "tt")
    for o in t.model.outputs:
        alone = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=o, slew=char.MID, rundir=tmp_path)
        assert not char.carries_caps(alone), o
        assert not re.search(r"^\.meas tran q", char.timing_deck(alone, 8.0, char.MID), re.M)
    assert len(char.events(dataclasses.replace(alone, output="CARRY"))) == 82


def _cap_mismatches(new, old, rel=0.01):
    """Every pin's rise, fall and mean capacitance in NEW ({pin: {"rise", "fall": pF}}) off
    OLD's by more than REL of OLD's (the regeneration's allowance, liberty.compare_libs),
    and every pin one of them lacks: one message each."""
    bad = [f"{p}: in one only" for p in sorted(new.keys() ^ old.keys())]
    for p in sorted(new.keys() & old.keys()):
        a = dict(new[p], mean=(new[p]["rise"] + new[p]["fall"]) / 2)
        b = dict(old[p], mean=(old[p]["rise"] + old[p]["fall"]) / 2)
        bad += [f"{p} {k}: {a[k]:.6f} pF against {b[k]:.6f} pF" for k in b
                if not b[k] > 0 or abs(a[k] - b[k]) > rel * abs(b[k])]
    return bad


def test_pin_capacitance_agreement_limits():
    """_cap_mismatches at its edges: one pin's rise or fall 0.99 % off, up or down, passes
    and 1.01 % fails, that figure alone named; both 0.99 % off pass and 1.01 % fail with
    the mean; a pin missing on either side, or a figure not above zero, fails."""
    old = {"A": {"rise": 0.0050, "fall": 0.0060}, "B": {"rise": 0.0030, "fall": 0.0020}}
    assert not _cap_mismatches(old, old)
    for edges in (("rise",), ("fall",), ("rise", "fall")):
        for sign in (1, -1):
            for f, fails in ((0.0099, False), (0.0101, True)):
                new = copy.deepcopy(old)
                for e in edges:
                    new["B"][e] *= 1 + sign * f
                bad = _cap_mismatches(new, old)
                want = [f"B {k}:" for k in edges + (("mean",) if len(edges) == 2 else ())] if fails else []
                assert [m[:len(w)] for m, w in zip(bad, want)] == want and len(bad) == len(want), \
                    (edges, sign, f, bad)
    assert _cap_mismatches({"A": old["A"]}, old) == ["B: in one only"]
    assert _cap_mismatches(old, {"A": old["A"]}) == ["B: in one only"]
    zero = dict(old, B={"rise": 0.0, "fall": 0.0})
    assert len(_cap_mismatches(zero, zero)) == 3


# The pin capacitances taken from the centre table run against a run of their own, each as
# characterise() runs it (the centre run's middle copy alone): within the regeneration's
# allowance. Slow: about 35 core-s a corner for af_cmp42_1, 1 for af_mux2_1.
@pytest.mark.parametrize("corner", ["tt", "ss"])
@pytest.mark.parametrize("cell", ["af_cmp42_1", "af_mux2_1"])
def test_pin_capacitance_of_the_centre_run_matches_a_run_of_its_own(targets, tmp_path, cell, corner):
    t = next(t for t in targets if t.cell == cell)
    idx = char.indices_for(t.model, t.kit_index, corner)
    base = dict(cell=t.cell, netlist=t.netlist, model=t.model, corner=corner, idx=idx,
                output=t.model.outputs[0], slew=char.MID, step=t.step)
    centre = char.Job(**base, together=t.together, rundir=tmp_path / "centre")
    own = char.Job(**base, charge=True, rundir=tmp_path / "own")
    assert char.carries_caps(centre)
    a = char.CellData(t.cell, corner, t.netlist, t.model, idx, t.area)
    char._fold_caps(a, centre, char.run_timing(centre, copies=[char.MID]), char.MID, tmp_path)
    b = char.CellData(t.cell, corner, t.netlist, t.model, idx, t.area)
    char.absorb(b, own, char.run_timing(own))
    assert sorted(b.caps) == sorted(t.model.inputs)
    assert not _cap_mismatches(a.caps, b.caps), _cap_mismatches(a.caps, b.caps)


@pytest.fixture(scope="module")
def rebenched(targets, tmp_path_factory):
    """The middle row of the cell with the shortest walk among those with an arc of one
    sense (test_row_check_names_a_table_the_file_lacks needs one): af_mux2_1's 24 events
    against af_cmp42_1's 160 (7 runs, about 100 core-s)."""
    t = min((t for t in targets if any(len(t.model.senses(o, p)) == 1
                                       for o in t.model.outputs for p in t.model.inputs)),
            key=lambda t: len(t.model.walk()))
    return char.rebench(t, "tt", tmp_path_factory.mktemp("rebench"))


def test_rebench_matches_committed_row(rebenched):
    assert not char.row_mismatches(LIBS["tt"], rebenched)


def _row_moved(d, key, name, j, value):
    """A copy of the re-simulation D with entry [MID][J] of KEY's table NAME at VALUE."""
    timing = copy.deepcopy(d.timing)
    timing[key][name][char.MID][j] = value
    return dataclasses.replace(d, timing=timing)


def test_row_check_limits(rebenched):
    """row_mismatches, the sign-off's liberty check, at its edges: one entry of the
    re-simulated middle row off the file's by 0.99 % passes and 1.01 % fails where 1 % is
    more than 0.5 ps, by 0.49 ps passes and 0.51 ps fails where it is less, above and
    below, for each of the four timing tables; the entry is the only one reported, with
    its arc, table and place."""
    tables = liberty.arc_tables(LIBS["tt"])
    assert not char.row_mismatches(LIBS["tt"], rebenched)
    seen = set()
    for (o, pin, sense), tabs in rebenched.timing.items():
        for name in liberty.TIMING_TABLES:
            for j, old in enumerate(tables[(rebenched.cell, o, pin, sense, name)][2][char.MID]):
                regime = "rel" if 0.01 * abs(old) > 0.0005 else "floor"
                if (name, regime) in seen:
                    continue
                seen.add((name, regime))
                steps = (0.0099 * abs(old), 0.0101 * abs(old)) if regime == "rel" else (0.00049, 0.00051)
                for sign in (1, -1):
                    for step, fails in zip(steps, (False, True)):
                        d = _row_moved(rebenched, (o, pin, sense), name, j, old + sign * step)
                        bad = char.row_mismatches(LIBS["tt"], d)
                        assert len(bad) == fails, (o, pin, sense, name, j, sign, step, bad)
                        assert all(m.startswith(f"{pin}->{o} {sense} {name}[{char.MID}][{j}]:")
                                   for m in bad), bad
    assert {(n, "rel") for n in liberty.TIMING_TABLES} <= seen, seen
    assert any(r == "floor" for _, r in seen), seen


def test_row_check_names_a_table_the_file_lacks(rebenched):
    """An arc the re-simulation finds and the file has not: one message per table (an arc
    of one sense given the other too)."""
    (o, pin, sense), tabs = next((k, v) for k, v in rebenched.timing.items()
                                 if any((*k[:2], x) not in rebenched.timing for x in liberty.SENSES))
    other = next(x for x in liberty.SENSES if (o, pin, x) not in rebenched.timing)
    d = dataclasses.replace(rebenched, timing={**rebenched.timing, (o, pin, other): tabs})
    bad = char.row_mismatches(LIBS["tt"], d)
    assert sorted(bad) == sorted(f"{LIBS['tt']}: no {n} for {pin}->{o} {other}"
                                 for n in liberty.TIMING_TABLES)


def test_characterisation_must_be_complete(rebenched):
    """A cell's data is written only when every sense the model has was found and every
    table entry filled: the re-simulation (row MID alone) is refused for the rows it
    lacks, with every row filled it is complete, without one sense it is refused."""
    with pytest.raises(ToolError, match="an event is missing"):
        char._check_complete(rebenched)
    full = {k: {n: [list(rows[char.MID]) for _ in rows] for n, rows in tabs.items()}
            for k, tabs in rebenched.timing.items()}
    power = {k: {n: [list(rows[char.MID]) for _ in rows] for n, rows in tabs.items()}
             for k, tabs in rebenched.power.items()}
    char._check_complete(dataclasses.replace(rebenched, timing=full, power=power))
    (o, pin, sense) = next(iter(full))
    less = {k: v for k, v in full.items() if k != (o, pin, sense)}
    with pytest.raises(ToolError, match=rf"{pin}->{o}: the model has senses .*{sense}"):
        char._check_complete(dataclasses.replace(rebenched, timing=less, power=power))


@pytest.mark.parametrize("term", ["rows", "sta"])
@pytest.mark.parametrize("bad", char.LIB_CORNERS)
def test_signoff_liberty_one_corner_failing(kit, monkeypatch, tmp_path, bad, term):
    """The sign-off's liberty step, one check per corner file, each of two terms: OpenSTA
    reads the file, and the re-simulated middle row matches it. Planted: every corner's
    re-simulation as its file has it, but in corner BAD one entry 1.01 % off (rows), or
    BAD's file naming a port the cell lacks in a function (OpenSTA warns; the tables read
    as before). That corner's check alone fails, saying which term."""
    cell = "af_xnx2_1"

    def filed(target, corner, rundir):
        timing = {}
        for (c, o, pin, sense, name), (_, _, rows) in liberty.arc_tables(LIBS[corner]).items():
            if c == cell and name in liberty.TIMING_TABLES:
                timing.setdefault((o, pin, sense), {})[name] = [list(r) for r in rows]
        if term == "rows" and corner == bad:
            row = next(iter(timing.values()))["cell_rise"][char.MID]
            assert 0.01 * row[6] > 0.0005
            row[6] *= 1.0101
        return SimpleNamespace(cell=cell, timing=timing)
    monkeypatch.setattr(char, "rebench", filed)
    if term == "sta":
        name = char.CORNER_NAMES[bad]
        damaged = tmp_path / LIBS[bad].name
        text = LIBS[bad].read_text()
        assert text.count('function : "(A&!B) | (!A&B)";') == 1
        damaged.write_text(text.replace('function : "(A&!B) | (!A&B)";', 'function : "(A&!B) | (!A&Q)";'))
        real = liberty.lib_path
        monkeypatch.setattr(liberty, "lib_path", lambda n: damaged if n == name else real(n))
    checks = [c for part in signoff._liberty_parts(cell, tmp_path / "unused.spice") for c in part()]
    assert {c.name: c.ok for c in checks} == {f"liberty.{c}": c != bad for c in char.LIB_CORNERS}
    (failed,) = [c for c in checks if not c.ok]
    if term == "rows":
        assert failed.figure.startswith("OpenSTA reads it; 1 entries differ: ")
    else:
        assert failed.figure == f"OpenSTA rejects {LIBS[bad].name}, middle row re-simulated within 1 % or 0.5 ps"


# ---------------------------------------------------------------- bad input

def test_missing_kit_is_one_line(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(ToolError, match="nokit"):
        char.kit_indices("sky130_fd_sc_hd__xor2_1", "tt")


def test_unknown_kit_cell_names_the_file(kit):
    with pytest.raises(ToolError, match=r"sky130_fd_sc_hd__tt_025C_1v80\.lib: no cell"):
        char.kit_indices("sky130_fd_sc_hd__nokit_1", "tt")


def test_failed_run_leaves_the_libraries(targets, tmp_path, monkeypatch):
    """A netlist that lacks a pin stops `afslice lib` with a one-line error naming it;
    the committed files are as they were."""
    bad = tmp_path / "bad.spice"
    good = Path(targets[0].netlist).read_text()
    pin = targets[0].model.outputs[-1]          # the first cell's last output, left off
    bad.write_text(re.sub(rf"^(\.subckt \S+.*) {pin}\b", r"\1", good, count=1, flags=re.M))
    assert bad.read_text() != good
    broken = [char.Target(t.cell, bad, t.model, t.area, t.kit_index) for t in targets]
    before = {c: p.read_text() for c, p in LIBS.items()}
    monkeypatch.setattr(char, "library_targets", lambda names: broken)
    with pytest.raises(ToolError, match=re.escape(str(bad))):
        char.write_libraries(tmp_path / "run")
    assert {c: p.read_text() for c, p in LIBS.items()} == before


# The regeneration's allowance (liberty.compare_libs: 1 % of the figure, or 0.5 ps in a
# timing table, 0.05 fJ in an internal-power table) on damaged copies of committed files.
REGEN_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REGEN_POWER = ("rise_power", "fall_power", "input rise_power", "input fall_power")
REGEN_ATTRS = ("capacitance", "rise_capacitance", "fall_capacitance", "value",
               "cell_leakage_power", "max_capacitance", "max_transition",
               "default_max_transition")
ABS_T, ABS_E = 0.0005, 0.00005          # ns, pJ


def _table_entry(key):
    """The table type of a figure of a table's values ('input rise_power': an input
    pin's, on one index); None for any other figure."""
    if key[1] != "values" or not key[0]:
        return None
    kind, args = key[0][-1][0][:2]
    return f"input {kind}" if args == ("power_inputs_1",) else kind


def _regen_cases(path):
    """[(entry type, regime, text to replace, its replacement for a value, value, the
    allowance)] of the Liberty file PATH: per table type and regime ('rel' where 1 % of
    the figure is more than its table's floor, else 'floor') the first figure whose text
    is unique in the file; per other entry type its first line (1 %, no floor)."""
    text = path.read_text()
    cases, done = [], set()
    for key, v in liberty.figures(path).items():
        entry = _table_entry(key)
        if entry is None:
            continue
        floor = ABS_E if entry in REGEN_POWER else ABS_T
        regime = "rel" if 0.01 * abs(v) > floor else "floor"
        old = f"{v:.10f}"
        if (entry, regime) in done or text.count(old) != 1:
            continue
        done.add((entry, regime))
        cases.append((entry, regime, old, lambda x: f"{x:.10f}", v, max(0.01 * abs(v), floor)))
    for attr in REGEN_ATTRS:
        m = re.search(rf"^\s*{attr} : (-?[0-9.]+);", text, re.M)
        assert m, f"{path}: no {attr}"
        line, num = m.group(0), m.group(1)
        cases.append((attr, "rel", line, lambda x, line=line, num=num:
                      line.replace(num, f"{x:.10f}"), float(num), 0.01 * abs(float(num))))
    return cases


def _damaged(tmp_path, path, old, new):
    out = tmp_path / path.name
    text = path.read_text()
    assert old in text
    out.write_text(text.replace(old, new, 1))
    return out


def test_regeneration_allowance_limits(tmp_path):
    """compare_libs, the full regeneration's check (test_full_regeneration_matches), on
    damaged copies of the committed tt file, one figure changed: every table type (the
    four timing tables, the outputs' and the input pins' rise_power and fall_power) in
    each regime of its allowance that the file has, and capacitance, rise/fall_capacitance,
    a leakage state's value, cell_leakage_power, max_capacitance, max_transition and
    default_max_transition: 0.99 x the allowance passes, 1.01 x fails, up and down, and
    that figure alone is reported."""
    ref = LIBS["tt"]
    cases = _regen_cases(ref)
    assert {c[0] for c in cases} == set(REGEN_TABLES + REGEN_POWER + REGEN_ATTRS)
    regimes = {(e, r) for e, r, *_ in cases}
    assert {(t, "rel") for t in REGEN_TABLES + REGEN_POWER[:2]} <= regimes
    assert {r for e, r in regimes if e in REGEN_TABLES} == {"rel", "floor"}
    assert {r for e, r in regimes if e in REGEN_POWER} == {"rel", "floor"}
    for entry, regime, old, fmt, v, allowed in cases:
        for sign in (1, -1):
            for frac, fails in ((0.99, False), (1.01, True)):
                msgs = liberty.compare_libs(
                    _damaged(tmp_path, ref, old, fmt(v + sign * frac * allowed)), ref)
                assert len(msgs) == fails, (entry, regime, sign, frac, msgs)
                name = entry.split()[-1]
                assert all(f"'{name}'" in m for m in msgs), (entry, msgs)


def test_regeneration_floors_belong_to_their_tables(tmp_path):
    """0.5 ps is a timing table's floor alone: a power-table figure, a capacitance or a
    leakage figure moved by 0.49 ps' worth (0.00049 of its unit), where that is more than
    its own allowance, fails; so does a figure outside the power tables moved by 0.049 fJ'
    worth where that is more than its 1 %."""
    ref = LIBS["tt"]
    tried = set()
    for entry, regime, old, fmt, v, allowed in _regen_cases(ref):
        for step, floor_of in ((0.00049, REGEN_TABLES), (0.000049, REGEN_POWER)):
            if entry in floor_of or step <= allowed:
                continue
            msgs = liberty.compare_libs(_damaged(tmp_path, ref, old, fmt(v + step)), ref)
            assert len(msgs) == 1, (entry, step, msgs)
            tried.add((entry, step))
    assert {e for e, s in tried if s == 0.00049} >= {"rise_power", "capacitance", "value"}, tried
    # the 0.05 fJ floor: no figure of the tt file outside the power tables is small
    # enough (1 % under 0.049 fJ' worth), the smallest leakage states of the corners are
    for path in LIBS.values():
        for m in re.finditer(r"^\s*value : ([0-9.]+);", path.read_text(), re.M):
            v = float(m.group(1))
            if 0.01 * v < 0.000049:
                msgs = liberty.compare_libs(_damaged(tmp_path, path, m.group(0), m.group(0).replace(
                    m.group(1), f"{v + 0.000049:.10f}")), path)
                assert len(msgs) == 1 and "'value'" in msgs[0], (path, v, msgs)
                tried.add(("value", 0.000049))
    assert ("value", 0.000049) in tried


def test_regeneration_missing_or_extra_figure_fails(tmp_path):
    ref = LIBS["tt"]
    line = re.search(r"^\s*max_capacitance : [0-9.]+;\n", ref.read_text(), re.M).group(0)
    msgs = liberty.compare_libs(_damaged(tmp_path, ref, line, ""), ref)
    assert len(msgs) == 1 and msgs[0].startswith("missing in") and "'max_capacitance'" in msgs[0]
    out = 'direction : "output";'
    msgs = liberty.compare_libs(_damaged(tmp_path, ref, out, out + " max_fanout : 4.0;"), ref)
    assert len(msgs) == 1 and msgs[0].startswith("extra in") and "'max_fanout'" in msgs[0]


@pytest.mark.parametrize("corner", sorted(LIBS))
def test_regeneration_one_corner_damaged(corner, tmp_path):
    """Each corner file with one cell_rise figure 1.01 x its allowance off: that file
    reports it alone, the other corners' files (as committed) report nothing."""
    entry, _, old, fmt, v, allowed = next(c for c in _regen_cases(LIBS[corner])
                                          if c[:2] == ("cell_rise", "rel"))
    bad = _damaged(tmp_path, LIBS[corner], old, fmt(v + 1.01 * allowed))
    msgs = {c: liberty.compare_libs(bad if c == corner else p, p) for c, p in LIBS.items()}
    assert {c: len(m) for c, m in msgs.items()} == {c: int(c == corner) for c in LIBS}


def test_settling_limit(targets, monkeypatch, tmp_path):
    """An output that ends an event 0.99 % of the supply from its rail has settled and
    1.01 % has not, above and below either rail; a run that never settles is a one-line
    error naming its log."""
    t = targets[0]
    idx = char.indices_for(t.model, t.kit_index, "tt")
    job = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0], slew=0,
                   rundir=tmp_path)
    vdd = CORNERS["tt"][2]
    ideal = {f"v{c}_{k}_{q.lower()}": vdd * t.model.table[ev.after][n]
             for c in range(7) for k, ev in enumerate(char.events(job))
             for n, q in enumerate(t.model.outputs)}
    high = next(k for k, v in ideal.items() if v > 0)
    low = next(k for k, v in ideal.items() if v == 0)
    assert not char.late(job, ideal, "log")
    for key, sign in ((high, -1), (high, 1), (low, 1), (low, -1)):
        for f, is_late in ((0.0099, False), (0.0101, True)):
            meas = dict(ideal, **{key: ideal[key] + sign * f * vdd})
            assert bool(char.late(job, meas, "log")) == is_late, (key, sign, f)
    stuck = dict(ideal, **{high: 0.5 * vdd})
    monkeypatch.setattr(char, "simulate", lambda deck, rundir, name: stuck)
    with pytest.raises(ToolError, match=re.escape(str(tmp_path / "c0" / "char.log"))):
        char.run_timing(job)


def test_each_copy_starts_at_the_settling_time_the_one_before_needed(targets, monkeypatch, tmp_path):
    """run_timing: copy 2 late at the first settling time is rerun at twice it, and every
    later (larger-load) copy starts there, not back at SETTLE_NS; a copy before it never
    takes the longer time."""
    t = targets[0]
    idx = char.indices_for(t.model, t.kit_index, "tt")
    job = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0], slew=0,
                   rundir=tmp_path, together=t.together)
    runs = []
    monkeypatch.setattr(char, "timing_deck", lambda job, settle, c: (settle, c))
    monkeypatch.setattr(char, "simulate", lambda deck, rundir, name: (runs.append(deck), {})[1])
    monkeypatch.setattr(char, "late", lambda job, got, log, copies:
                        ["late"] if runs[-1] == (char.SETTLE_NS, 2) else [])
    char.run_timing(job)
    s = char.SETTLE_NS
    n = len(char.copy_loads(job))
    assert runs == [(s, 0), (s, 1), (s, 2), (2 * s, 2)] + [(2 * s, c) for c in range(3, n)]


@pytest.mark.parametrize("need, first", [(7.99, 1), (8.01, 2), (15.99, 2), (16.01, 4)])
def test_a_copy_starts_at_the_settling_time_the_loads_before_it_foretell(targets, monkeypatch, tmp_path,
                                                                          need, first):
    """run_timing: from copy 2 on, a copy starts at the settling time (SETTLE_NS doubled)
    that covers one event's delay plus TAIL transitions of one output, each extrapolated
    along the load from the two copies before; every other event and output is quick. Just
    under a step it stays, just over it takes the next; copies 0 and 1 start at SETTLE_NS."""
    t = next(t for t in targets if t.together)
    idx = char.indices_for(t.model, t.kit_index, "tt")
    job = char.Job(t.cell, t.netlist, t.model, "tt", idx, output=t.model.outputs[0], slew=0,
                   rundir=tmp_path, together=True)
    loads = char.copy_loads(job)
    k0, q0 = 17, "CARRY"
    assert char.events(job)[k0].outputs[q0]

    def meas(c):
        # delay 0.3 ns and transition s(C) = a + b C on event k0's CARRY, s(load 2) = the
        # transition that needs NEED; 10 ps everywhere else
        x = [loads[j][q0] for j in range(3)]
        b = 1.0 / (x[2] - x[0])
        a = (need - 0.3) / char.TAIL - b * x[2]
        out = {}
        for k, ev in enumerate(char.events(job)):
            for q in t.model.outputs:
                big = (k, q) == (k0, q0)
                out[f"d{c}_{k}_{q.lower()}"] = (0.3 if big else 0.01) * 1e-9
                out[f"s{c}_{k}_{q.lower()}"] = ((a + b * loads[c][q]) if big else 0.01) * 1e-9
        return out
    runs = []
    monkeypatch.setattr(char, "timing_deck", lambda job, settle, c: (settle, c))
    monkeypatch.setattr(char, "simulate", lambda deck, rundir, name: (runs.append(deck), meas(deck[1]))[1])
    monkeypatch.setattr(char, "late", lambda job, got, log, copies: [])
    char.run_timing(job)
    s = char.SETTLE_NS
    assert runs[:3] == [(s, 0), (s, 1), (first * s, 2)], runs
