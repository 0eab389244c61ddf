"""The committed Liberty views (docs/liberty.md): one file per corner that OpenSTA reads,
every cell in each with its model's functions and arcs on the kit's indices, a full
regeneration that reproduces them, the Verilog view's delays taken from tt, and the
characteriser's own rules (max_capacitance, the internal-energy split, the re-run check)
tested at their limits. The figures themselves are re-simulated by a separate bench in
test_lib_independent.py."""
import os
import re
import shutil
from pathlib import Path

import pytest

from afslice import cells, signoff
from afslice.tools import ToolError
from afslice.tools.ngspice import CORNERS
from afslice.views import char, liberty, logic, verilog

REPO = Path(__file__).resolve().parents[1]
LIBS = {c: liberty.lib_path(n) for c, n in char.CORNER_NAMES.items()}
NAMES = sorted(cells.CELLS)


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
    assert not _specify_mismatches(signoff.paths(cell)["verilog"], LIBS["tt"], cell)


def test_verilog_delay_check_limits(tmp_path):
    """A delay 0.4 ps off the file passes and 0.6 ps off fails, above and below, rise and
    fall; a missing path fails."""
    cell = NAMES[0]
    src = signoff.paths(cell)["verilog"]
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


def test_verilog_view_compiles_with_its_delays(tmp_path):
    for cell in NAMES:
        out = tmp_path / f"{cell}.vvp"
        r = os.system(f"iverilog -gspecify -o {out} {signoff.paths(cell)['verilog']} > {tmp_path}/log 2>&1")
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


def test_internal_energy_split():
    """One output: all of it. n outputs: with only one loaded, the shares of the outputs
    that toggled add up to the event's internal energy exactly."""
    assert char._share(5.0, 1.0, 1) == 5.0
    e_min, e_loaded = 2.0, 7.0                    # both at the smallest load; X loaded
    x = char._share(e_loaded, e_min, 2)           # X's table at its load
    xn = char._share(e_min, e_min, 2)             # XN's table at the smallest load
    assert x + xn == pytest.approx(e_loaded)
    assert char._share(e_min, e_min, 2) * 2 == pytest.approx(e_min)


@pytest.fixture(scope="module")
def rebenched(targets, tmp_path_factory):
    t = targets[0]
    return char.rebench(t, "tt", tmp_path_factory.mktemp("rebench"))


def test_rebench_matches_committed_row(rebenched):
    assert not char.row_mismatches(LIBS["tt"], rebenched)


def test_row_check_limits(rebenched, tmp_path):
    """An entry of the committed row moved 0.9 % passes and 1.1 % fails, up and down; the
    entry is one where 1 % is more than the 0.5 ps floor."""
    text = LIBS["tt"].read_text()
    key = next(k for k, v in rebenched.timing.items())
    pin, o, sense, name = key[1], key[0], key[2], "cell_rise"
    old = rebenched.timing[key][name][char.MID][6]
    assert old * 0.01 > 0.0005
    tables = liberty.arc_tables(LIBS["tt"])
    filed = tables[(rebenched.cell, o, pin, sense, name)][2][char.MID][6]
    for k, f in enumerate((1.009, 0.991, 1.011, 0.989)):
        d = tmp_path / f"{k}.lib"
        d.write_text(text.replace(f"{filed:.10f}", f"{filed * f:.10f}"))
        changed = liberty.arc_tables(d)[(rebenched.cell, o, pin, sense, name)][2][char.MID][6]
        assert changed == pytest.approx(filed * f)
        assert bool(char.row_mismatches(d, rebenched)) == (k >= 2), f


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
    bad.write_text(re.sub(r"^(\.subckt \S+.*) XN\b", r"\1", good, flags=re.M))
    broken = [char.Target(t.cell, bad, t.model, t.area, t.kit_index) for t in targets]
    before = {c: p.read_text() for c, p in LIBS.items()}
    monkeypatch.setattr(char, "library_targets", lambda names: broken)
    with pytest.raises(ToolError, match=re.escape(str(bad))):
        char.write_libraries(tmp_path / "run")
    assert {c: p.read_text() for c, p in LIBS.items()} == before


def test_regeneration_allowance_limits(monkeypatch):
    """compare_libs at its edges, each kind above and below: 1 % of the value, or 0.5 ps
    in a timing table, or 0.05 fJ in an internal-power table; a missing figure fails."""
    ref = liberty.figures(LIBS["tt"])
    pick = {}
    for k, v in ref.items():
        kind = k[0][-1][0][0] if k[1] == "values" and k[0] else k[1]
        if kind == "cell_rise" and v > 0.2 and "big_t" not in pick:
            pick["big_t"] = (k, v)
        if kind == "cell_rise" and v < 0.049 and "small_t" not in pick:
            pick["small_t"] = (k, v)
        if kind == "rise_power" and abs(v) > 0.02 and "big_e" not in pick:
            pick["big_e"] = (k, v)
        if kind == "rise_power" and abs(v) < 0.002 and "small_e" not in pick:
            pick["small_e"] = (k, v)
        if kind == "value" and "leak" not in pick:
            pick["leak"] = (k, v)
    assert set(pick) == {"big_t", "small_t", "big_e", "small_e", "leak"}

    def verdict(key, new):
        figs = dict(ref)
        if new is None:
            del figs[key]
        else:
            figs[key] = new
        monkeypatch.setattr(liberty, "figures", lambda p: figs if p == "new" else ref)
        return not liberty.compare_libs("new", "ref")

    for name, (key, v) in pick.items():
        if name in ("big_t", "big_e", "leak"):        # the relative allowance rules
            steps = (0.0099 * abs(v), 0.0101 * abs(v))
        elif name == "small_t":                        # 0.5 ps rules (1 % of < 49 ps is less)
            steps = (0.00049, 0.00051)
        else:                                          # 0.05 fJ rules
            steps = (0.000049, 0.000051)
        for sign in (1, -1):
            assert verdict(key, v + sign * steps[0]), (name, sign)
            assert not verdict(key, v + sign * steps[1]), (name, sign)
    assert not verdict(pick["leak"][0], None)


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
             for c in range(7) for k, ev in enumerate(t.model.walk())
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
    with pytest.raises(ToolError, match=re.escape(str(tmp_path / "char.log"))):
        char.run_timing(job)
