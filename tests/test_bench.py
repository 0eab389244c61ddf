"""The paper's bench (every ordered pair of input states): our schematic passes, a broken netlist fails, bad input is refused,
and the bench reproduces the reference figures for the kit's xor2_1 (TOOLCHAIN.md)."""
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
    # TOOLCHAIN.md: kit xor2_1 extracted, tt, this bench with buf_1 drive and load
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
