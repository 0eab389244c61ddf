"""The paper's bench (every ordered pair of input states): our schematic passes, a broken netlist fails, bad input is refused,
and the bench reproduces the reference figures for the kit's xor2_1 ("Toolchain facts
for SKY130 cell work on these machines", "ngspice")."""
import re
from pathlib import Path

import pytest

from afslice.bench import transitions as tb
from afslice.tools import ToolError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "views/spice/af_xnx2_1.spice"
BROKEN = ROOT / "tests/cases/af_xnx2_1_nofeedback.spice"
XNX = {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}
SWING = 0.1          # swing limit, fraction of VDD


def test_sequence_covers_every_ordered_pair():
    pairs = list(zip(tb.SEQUENCE, tb.SEQUENCE[1:]))
    assert sorted(pairs) == [(a, b) for a in range(4) for b in range(4) if a != b]
    assert tb.SEQUENCE[:6] == (0, 1, 0, 2, 0, 3)     # 00->01->00->10->00->11 as in the paper


@pytest.mark.parametrize("n", [1, 2, 3, 4])
def test_sequence_of_n_inputs_takes_every_ordered_pair_once(n):
    """2^n (2^n - 1) transitions (56 for a 2:1 mux's three inputs), each ordered pair of
    distinct states once, from all-zero back to all-zero."""
    s = tb.sequence(n)
    pairs = list(zip(s, s[1:]))
    assert len(pairs) == 2 ** n * (2 ** n - 1)
    assert sorted(pairs) == [(a, b) for a in range(2 ** n) for b in range(2 ** n) if a != b]
    assert s[0] == s[-1] == 0


def test_sequence_of_three_inputs_starts_as_the_papers():
    # Fleury's rule, smallest state first: out to each state and back, as the paper's
    assert tb.sequence(3)[:8] == (0, 1, 0, 2, 0, 3, 0, 4)
    with pytest.raises(ValueError):
        tb.sequence(0)


def test_schematic_tt(kit, tmp_path):
    ok, r = tb.check_function(SCHEMATIC, "af_xnx2_1", "tt", tmp_path, XNX, swing_limit=SWING)
    assert ok and r.functional
    assert r.swing_margin < SWING * r.vdd
    assert len(r.states) == 13 and len(r.transitions) == 12
    # 8 of the 12 transitions switch both outputs; each is measured from its one switching input
    assert sum(len(t.delays) for t in r.transitions) == 16
    assert all(0 < d < 1e-9 for t in r.transitions for d in t.delays.values())
    assert 0 < r.power < 1e-4
    assert r.pdp == pytest.approx(r.worst_delay * r.power)


def test_broken_feedback_fails_swing_at_00(kit, tmp_path):
    ok, r = tb.check_function(BROKEN, "af_xnx2_1", "tt", tmp_path, XNX, swing_limit=SWING)
    assert not ok
    bad = r.swing_failures(SWING * r.vdd)
    assert bad, "the broken netlist passed the swing check"
    assert {(s.inputs["A"], s.inputs["B"]) for s in bad} == {(0, 0)}
    assert all(s.margin > SWING * r.vdd for s in bad)


def test_kit_xor2_1_reference(kit, tmp_path):
    # "Toolchain facts for SKY130 cell work on these machines", "ngspice": kit xor2_1
    # extracted, tt, this bench with buf_1 drive and load
    # (extracted the same way): 154.5 ps worst delay, 6.05 uW cell supply
    from afslice.bench.kitcells import extract_kit_cell
    from afslice.views.logic import kit_model
    cell = "sky130_fd_sc_hd__xor2_1"
    net = extract_kit_cell(cell, tmp_path / "xor")
    buf = extract_kit_cell("sky130_fd_sc_hd__buf_1", tmp_path / "buf")
    r = tb.run_bench(net, cell, "tt", tmp_path / "run", kit_model(cell, tmp_path / "m").functions(),
                     buf=buf)
    assert r.functional
    assert r.worst_delay == pytest.approx(154.5e-12, rel=0.03)
    assert r.power == pytest.approx(6.05e-6, rel=0.03)


def test_bad_input_is_refused(kit, tmp_path):
    with pytest.raises(ToolError, match="not found"):
        tb.run_bench(tmp_path / "none.spice", "af_xnx2_1", "tt", tmp_path, XNX)
    with pytest.raises(ToolError, match="no .subckt nope"):
        tb.run_bench(SCHEMATIC, "nope", "tt", tmp_path, XNX)
    with pytest.raises(ToolError, match="pins"):
        tb.run_bench(SCHEMATIC, "af_xnx2_1", "tt", tmp_path, {"X": XNX["X"]})
    with pytest.raises(ToolError, match="unknown corner"):
        tb.run_bench(SCHEMATIC, "af_xnx2_1", "xx", tmp_path, XNX)
    with pytest.raises(ToolError, match="distinct inputs"):
        tb.run_bench(SCHEMATIC, "af_xnx2_1", "tt", tmp_path, XNX, inputs=("A", "A"))
    assert not list(tmp_path.iterdir()), "a refused run wrote files"


def test_kit_pair_takes_the_slower_delay_and_both_powers():
    """The kit pair the report and the sizing compare with: the slower cell's worst delay
    (a min given for a max would take the faster), the sums of both powers."""
    from types import SimpleNamespace as R
    from afslice.bench.kitcells import Pair
    a = R(worst_delay=154.5e-12, power=6.05e-6, input_power=4.96e-6)
    b = R(worst_delay=129.5e-12, power=5.84e-6, input_power=5.16e-6)
    p = Pair.of([("xor", None, a), ("xnor", None, b)])
    assert p.cells == ("xor", "xnor")
    assert p.delay == a.worst_delay and p.delay != b.worst_delay
    assert p.power == pytest.approx(11.89e-6) and p.input_power == pytest.approx(10.12e-6)
    assert p.pdp == pytest.approx(154.5e-12 * 11.89e-6)
    assert p.pdp_total == pytest.approx(154.5e-12 * (11.89e-6 + 10.12e-6))


def test_every_source_edge_is_50_ps_in_a_long_deck(kit, tmp_path):
    """The 56-transition deck runs past 100 ns: every PWL ramp must still be EDGE long and
    start on its state boundary (times written with too few digits once made 7 of them
    100 ps long)."""
    mux = ROOT / "views/spice/af_mux2_1.spice"
    fn = {"X": lambda a0, a1, s: a1 if s else a0}
    deck, _ = tb.build_deck([(mux, "af_mux2_1")], "tt", tmp_path, fn, ("A0", "A1", "S"))
    ramps = 0
    for pwl in re.findall(r"PWL\(([^)]*)\)", deck):
        pts = [tuple(map(float, p.split())) for p in re.findall(r"\S+ \S+", pwl)]
        for (t0, v0), (t1, v1) in zip(pts[1::2], pts[2::2]):
            assert t1 - t0 == pytest.approx(tb.EDGE, abs=1e-15), (t0, t1)
            assert t0 / tb.STATE_TIME == pytest.approx(round(t0 / tb.STATE_TIME), abs=1e-9)
            ramps += 1
    # each of the 56 transitions moves one to three inputs: every input's ramps counted
    seq = tb.sequence(3)
    assert ramps == sum(bin(a ^ b).count("1") for a, b in zip(seq, seq[1:])) * 2


def test_kit_pair_takes_the_slower_delay_whichever_cell_comes_first():
    """The slower cell listed second (a pair that took its first cell's delay would pass
    the case above); one cell alone is its own figures."""
    from types import SimpleNamespace as R
    from afslice.bench.kitcells import Pair
    fast = R(worst_delay=129.5e-12, power=5.84e-6, input_power=5.16e-6)
    slow = R(worst_delay=154.5e-12, power=6.05e-6, input_power=4.96e-6)
    p = Pair.of([("xnor", None, fast), ("xor", None, slow)])
    assert p.delay == slow.worst_delay
    one = Pair.of([("xor", None, slow)])
    assert (one.delay, one.power, one.input_power) == (slow.worst_delay, slow.power, slow.input_power)


def _meas(delay=100e-12):
    """Measurements of bench copy 1 as ngspice would print them for af_xnx2_1: every
    output at its rail, every delay DELAY."""
    seq, ins = tb.sequence(2), ("A", "B")
    m = {"i_dut_1": -1e-6, "i_drv_1": -3e-6, "i_drv_0": -2e-6}
    for j, st in enumerate(seq):
        bits = tb._bits(st, ins)
        for o, f in XNX.items():
            m[f"v_{j}_{o.lower()}_1"] = m[f"e_{j}_{o.lower()}_1"] = 1.8 * f(bits["A"], bits["B"])
    for j in range(1, len(seq)):
        a, b = tb._bits(seq[j - 1], ins), tb._bits(seq[j], ins)
        for p in ins:
            for o, f in XNX.items():
                if a[p] != b[p] and f(a["A"], a["B"]) != f(b["A"], b["B"]):
                    m[f"d_{j}_{p.lower()}_{o.lower()}_1"] = delay
    return m


def test_a_delay_must_be_measured_and_positive():
    """A delay ngspice measured at 1 fs is a delay; at 0 or -1 fs (the output crossed before
    its input: a measurement of the wrong edge) or not measured, the arc is missing and
    the result not functional, whichever one arc of the 16 it is, the others intact."""
    meas = _meas()
    r = tb._result(meas, 1, "af_xnx2_1", "tt", 1.8, ("A", "B"), XNX, "log")
    assert r.functional and r.passes(0.05) and not r.missing
    keys = [k for k in meas if k.startswith("d_")]
    assert len(keys) == 16
    for key in keys:
        for value, measured in ((1e-15, True), (0.0, False), (-1e-15, False), (None, False)):
            m = dict(meas)
            if value is None:
                del m[key]
            else:
                m[key] = value
            r = tb._result(m, 1, "af_xnx2_1", "tt", 1.8, ("A", "B"), XNX, "log")
            assert r.functional is measured and r.passes(0.05) is measured, (key, value)
            j, p, o = key.split("_")[1:4]
            want = [] if measured else [(p.upper(), o.upper())]
            assert [arc for _, _, arc in r.missing] == want, key
            assert r.transitions[int(j) - 1].missing == want, key


@pytest.mark.parametrize("key", ["i_dut_1", "i_drv_1", "i_drv_0", "v_0_x_1", "v_12_xn_1", "e_0_x_1",
                                 "e_12_xn_1"])
def test_a_missing_supply_or_sample_is_an_error_naming_the_log(key):
    m = _meas()
    del m[key]
    with pytest.raises(ToolError, match=r"^bench\.log: ngspice did not (measure|sample) "):
        tb._result(m, 1, "af_xnx2_1", "tt", 1.8, ("A", "B"), XNX, "bench.log")


# ---------------------------------------------------------------- walks, chunks, five inputs

def test_euler_walk_takes_each_pair_once_and_refuses_an_unbalanced_set():
    pairs = {(0, 1), (1, 0), (0, 3), (3, 1), (1, 3), (3, 0)}
    w = tb.euler_walk(frozenset(pairs))
    assert w[0] == w[-1] == 0 and sorted(zip(w, w[1:])) == sorted(pairs)
    with pytest.raises(ValueError, match="left as often"):
        tb.euler_walk(frozenset({(0, 1), (1, 2)}))
    with pytest.raises(ValueError, match="change the state"):
        tb.euler_walk(frozenset({(0, 0)}))
    with pytest.raises(ValueError, match="reachable"):
        tb.euler_walk(frozenset({(1, 2), (2, 1)}))


def test_the_ranking_subset_of_five_inputs():
    """Every single-input toggle from every state of the other inputs (160) and 32 seeded
    pairs of states that differ in two or more inputs, each way (64): 224 transitions, each
    once, the same walk for the same seed and another for another."""
    w = tb.toggles_and_pairs(5, 20261217, 32)
    steps = list(zip(w, w[1:]))
    assert len(steps) == len(set(steps)) == 224
    toggles = {(s, s ^ (1 << b)) for s in range(32) for b in range(5)}
    assert toggles <= set(steps)
    multi = [p for p in steps if bin(p[0] ^ p[1]).count("1") >= 2]
    assert len(multi) == 64 and all((b, a) in multi for a, b in multi)
    assert w == tb.toggles_and_pairs(5, 20261217, 32)
    assert w != tb.toggles_and_pairs(5, 20261218, 32)


@pytest.mark.parametrize("n, size", [(992, 56), (56, 56), (57, 56), (224, 56), (12, 5)])
def test_chunks_cover_the_walk_in_order(n, size):
    """Pieces of at most SIZE transitions, each starting where the one before ended,
    together the walk's transitions in order; 992 transitions make 18 runs."""
    walk = tuple(range(n + 1))
    parts = tb.chunks(walk, size)
    assert all(1 <= len(p) - 1 <= size for p in parts)
    assert all(a[-1] == b[0] for a, b in zip(parts, parts[1:]))
    assert [s for p in parts for s in zip(p, p[1:])] == list(zip(walk, walk[1:]))
    assert len(parts) == -(-n // size)
    assert len(tb.chunks(tb.sequence(5))) == 18


def _part(n, power, input_power, delay, state_time=2e-9):
    t = tb.Transition({}, {}, {("A", "X"): delay})
    return tb.BenchResult("c", "tt", 1.8, [t] * n, [], power, input_power, state_time,
                          core_seconds=1.0, chunks=[(n, power * state_time * n,
                                                     input_power * state_time * n)])


def test_merge_weights_each_chunk_by_its_transitions():
    """10 transitions at 1 uW and 30 at 3 uW are 2.5 uW (an unweighted mean gives 2.0, the
    last chunk's 3.0, a sum 4.0); the worst delay is the worst of all chunks, wherever it is."""
    for order in ((0, 1), (1, 0)):
        parts = [_part(10, 1e-6, 2e-6, 300e-12), _part(30, 3e-6, 4e-6, 100e-12)]
        m = tb.merge([parts[i] for i in order])
        assert m.power == pytest.approx(2.5e-6) and m.input_power == pytest.approx(3.5e-6)
        assert m.energy == pytest.approx(2.5e-6 * 2e-9)
        assert m.worst_delay == 300e-12 and len(m.transitions) == 40
        assert m.core_seconds == 2.0 and len(m.chunks) == 2
        assert sum(e for _, e, _ in m.chunks) / 40 == pytest.approx(m.energy)


def _state(final, early, expect=1, vdd=1.8):
    return tb.State(1e-9, {"A": expect}, {"X": final, "Y": 0.0, "Z": 1.8},
                    {"X": expect, "Y": 0, "Z": 1}, vdd, {"X": early, "Y": 0.0, "Z": 1.8})


@pytest.mark.parametrize("expect, final", [(1, 1.8), (0, 0.0)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_gate_at_its_limit(expect, final, sign):
    """An output (one of three) that moved 1 mV less than the limit, or exactly it, between
    the early sample and the settled one is settled; 1 mV more is not, toward either rail,
    for a high and a low output. The verdict says the state was too short, with the
    function and swing intact."""
    limit, mv = 0.05, 1e-3
    for moved, ok in ((limit - mv, True), (limit, True), (limit + mv, False)):
        s = _state(final, final + sign * moved, expect)
        assert s.settled(limit) is ok, (moved, sign)
        t = tb.Transition({}, {}, {("A", "X"): 1e-10})
        r = tb.BenchResult("c", "tt", 1.8, [t], [s], 1e-6, 1e-6)
        assert r.functional and not r.swing_failures(limit)
        assert r.passes(limit) is ok and (r.unsettled(limit) == []) is ok


def test_a_state_too_short_is_reported_not_passed(kit, tmp_path):
    """The schematic of af_xnx2_1 at tt with 0.25 ns a state: its outputs are still moving
    a quarter state before the state ends, and the result says so; with the bench's 2 ns
    they are settled."""
    limit = 0.05
    short = tb.run_bench(SCHEMATIC, "af_xnx2_1", "tt", tmp_path / "short", XNX, state_time=0.25e-9)
    assert short.unsettled(limit) and not short.passes(limit)
    assert short.state_time == 0.25e-9
    ok = tb.run_bench(SCHEMATIC, "af_xnx2_1", "tt", tmp_path / "ok", XNX)
    assert not ok.unsettled(limit) and ok.passes(limit)


GLITCH = ROOT / "tests/cases/af_glitch.spice"


def test_delay_runs_to_the_last_crossing(kit, tmp_path):
    """The planted DUT's X follows A but, when A and B move together, crosses within 20 ps,
    returns and crosses again about 360 ps later: the delay is the last crossing's. When A
    moves alone X crosses once, within 20 ps."""
    fn = {"X": lambda a, b: a, "XN": lambda a, b: 1 - a}
    r = tb.run_bench(GLITCH, "af_glitch", "tt", tmp_path, fn)
    assert r.functional, r.missing
    for t in r.transitions:
        if t.start["A"] == t.end["A"]:
            continue
        both = t.start["B"] != t.end["B"]
        for o in fn:
            d = t.delays[("A", o)]
            assert (300e-12 < d < 500e-12) if both else (d < 30e-12), (t.start, t.end, o, d)


def test_chunked_runs_give_the_one_runs_figures(kit, tmp_path, monkeypatch):
    """af_mux2_1's 56 transitions in one run and in three runs of at most 20, each from
    its first state's DC point: every delay within 0.5 %, the powers within 1 %."""
    mux = ROOT / "views/spice/af_mux2_1.spice"
    fn = {"X": lambda a0, a1, s: a1 if s else a0}
    one = tb.run_bench(mux, "af_mux2_1", "tt", tmp_path / "one", fn, ("A0", "A1", "S"))
    monkeypatch.setattr(tb, "CHUNK", 20)
    three = tb.run_bench(mux, "af_mux2_1", "tt", tmp_path / "three", fn, ("A0", "A1", "S"),
                         workers=2)
    assert len(three.chunks) == 3 and len(one.chunks) == 1
    assert [(t.start, t.end) for t in three.transitions] == [(t.start, t.end) for t in one.transitions]
    for a, b in zip(one.transitions, three.transitions):
        assert a.delays.keys() == b.delays.keys()
        for k in a.delays:
            assert b.delays[k] == pytest.approx(a.delays[k], rel=0.005)
    assert three.power == pytest.approx(one.power, rel=0.01)
    assert three.input_power == pytest.approx(one.input_power, rel=0.01)


AND = {"X": lambda a, b: a & b}


def _and_meas(d_a, d_b):
    """Copy 1's measurements for a 2-input AND on the paper's walk: every sample right;
    on 00 -> 11 (X rises as A and B both move) the arcs A->X D_A and B->X D_B (None: not
    measured); every other arc 100 ps."""
    seq, ins = tb.sequence(2), ("A", "B")
    m = {"i_dut_1": -1e-6, "i_drv_1": -3e-6, "i_drv_0": -2e-6}
    for j, st in enumerate(seq):
        bits = tb._bits(st, ins)
        m[f"v_{j}_x_1"] = m[f"e_{j}_x_1"] = 1.8 * (bits["A"] & bits["B"])
    both = None
    for j in range(1, len(seq)):
        a, b = tb._bits(seq[j - 1], ins), tb._bits(seq[j], ins)
        if (a["A"] & a["B"]) == (b["A"] & b["B"]):
            continue
        for p in ins:
            if a[p] != b[p]:
                m[f"d_{j}_{p.lower()}_x_1"] = 100e-12
        if a == {"A": 0, "B": 0} and b == {"A": 1, "B": 1}:
            both = j
    for p, d in (("a", d_a), ("b", d_b)):
        m.pop(f"d_{both}_{p}_x_1")
        if d is not None:
            m[f"d_{both}_{p}_x_1"] = d
    return m, both


@pytest.mark.parametrize("d_a, d_b, kept", [
    (100e-12, 90e-12, {"A": 100e-12, "B": 90e-12}),
    (100e-12, 0.0, {"A": 100e-12}),              # X settled as B crossed: B owes nothing
    (-1e-15, 1e-15, {"B": 1e-15}),
    (0.0, -5e-12, None),                         # X settled before either input: wrong
    (100e-12, None, None),                       # B's arc not measured
    (None, None, None)])
def test_an_input_crossing_after_the_output_settled_owes_it_nothing(d_a, d_b, kept):
    """Two inputs switch and the output moves: an arc of 0 or less (the output's last
    crossing came before that input's) is left out while the other is measured after its
    input; if neither is, or one is not measured, the output's arcs are missing."""
    m, j = _and_meas(d_a, d_b)
    r = tb._result(m, 1, "and", "tt", 1.8, ("A", "B"), AND, "log")
    t = r.transitions[j - 1]
    if kept is None:
        assert not r.functional and sorted(t.missing) == [("A", "X"), ("B", "X")]
        assert not any(o == "X" for _, o in t.delays)
    else:
        assert r.functional and not r.missing
        assert t.delays == {(p, "X"): d for p, d in kept.items()}


def test_an_output_is_timed_only_from_inputs_it_depends_on():
    """COUT of the slice ignores CIN: no arc CIN -> COUT is measured even when CIN switches
    with X inputs; SUM depends on all five. An output of a two-input XOR depends on both."""
    cmp = {"COUT": lambda x1, x2, x3, x4, cin: x3 if x1 ^ x2 else x1,
           "SUM": lambda x1, x2, x3, x4, cin: x1 ^ x2 ^ x3 ^ x4 ^ cin}
    ins = ("X1", "X2", "X3", "X4", "CIN")
    dep = tb.support(cmp, ins)
    assert dep == {"COUT": {"X1", "X2", "X3"}, "SUM": set(ins)}
    assert tb.support(XNX, ("A", "B")) == {"X": {"A", "B"}, "XN": {"A", "B"}}
    walk = (0b00000, 0b01101, 0b00000)
    lines = tb._copy_lines(1, ins + ("SUM", "COUT", "VPWR", "VGND", "VPB", "VNB"), "dut", ins,
                           cmp, 1.8, ["A", "VGND", "VNB", "VPB", "VPWR", "X"], "buf", walk, 2e-9)
    arcs = {m.group(1) for m in re.finditer(r"\.meas tran (d_\w+) TRIG", "\n".join(lines))}
    assert arcs == {f"d_{j}_{p}_{o}_1" for j in (1, 2) for p, o in
                    (("x2", "cout"), ("x3", "cout"), ("x2", "sum"), ("x3", "sum"), ("cin", "sum"))}
