"""afslice.views.logic: a cell's logic from its Verilog model (Icarus), checked against the
kit Liberty's functions and timing senses for the kit's own cells."""
import re
from itertools import product
from pathlib import Path

import pytest

from afslice.tools import ToolError, pdk_root
from afslice.views.liberty import parse_liberty
from afslice.views.logic import Model, eval_function, kit_model, read_model

CASES = Path(__file__).parent / "cases"
XNX = Path(__file__).parents[1] / "views" / "verilog" / "af_xnx2_1.v"
K = "sky130_fd_sc_hd__"
KIT_PORTS = {"xor2_1": (("A", "B"), ("X",)), "xnor2_1": (("A", "B"), ("Y",)),
             "mux2_1": (("A0", "A1", "S"), ("X",)), "fa_1": (("A", "B", "CIN"), ("COUT", "SUM"))}


def kit_lib(cells):
    """{cell: {output: (function, {related_pin: {timing_sense}})}} from the kit's tt Liberty."""
    path = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"
    out = {}
    for c in parse_liberty(path, cells=[K + c for c in cells]).find("cell"):
        pins = {}
        for p in c.find("pin"):
            if p.attrs.get("direction") == "output":
                senses = {}
                for t in p.find("timing"):
                    senses.setdefault(t.attrs["related_pin"], set()).add(t.attrs["timing_sense"])
                pins[p.args[0]] = (p.attrs["function"], senses)
        out[c.args[0][len(K):]] = pins
    return out


def states(n):
    return list(product((0, 1), repeat=n))


def size(function):
    """(products, literals) of a sum of products."""
    return function.count("|") + 1, len(re.findall(r"\w+", function))


def check_walk(m):
    ev = m.walk()
    n = len(m.inputs)
    assert len(ev) == n * 2 ** n
    assert ev[0].before == ev[-1].after == (0,) * n
    seen = set()
    for a, b in zip(ev, ev[1:]):
        assert a.after == b.before
    for e in ev:
        i = m.inputs.index(e.pin)
        diff = [k for k in range(n) if e.before[k] != e.after[k]]
        assert diff == [i]
        assert e.edge == ("rise" if e.after[i] else "fall")
        for o in m.outputs:
            va, vb = m.value(o, e.before), m.value(o, e.after)
            assert e.outputs[o] == (None if va == vb else "rise" if vb else "fall")
        seen.add((e.pin, e.edge, e.before[:i] + e.before[i + 1:]))
    assert len(seen) == len(ev)          # every (pin, edge, side state) once
    assert m.walk() == ev                # deterministic


# ---------------------------------------------------------------- our model

def test_xnx2_model(tmp_path):
    m = read_model(XNX, "af_xnx2_1", tmp_path)
    assert (m.cell, m.inputs, m.outputs, m.source) == ("af_xnx2_1", ("A", "B"), ("X", "XN"), XNX)
    assert m.table == {(0, 0): (0, 1), (0, 1): (1, 0), (1, 0): (1, 0), (1, 1): (0, 1)}
    assert m.function("X") == "(A&!B) | (!A&B)"
    assert m.function("XN") == "(!A&!B) | (A&B)"
    for o in m.outputs:
        for p in m.inputs:
            assert m.senses(o, p) == ("positive_unate", "negative_unate")
    check_walk(m)
    # worked out step by step: lowest input first, Hierholzer splices the B-B loop in at 11
    path = [(0, 0), (1, 0), (0, 0), (0, 1), (1, 1), (1, 0), (1, 1), (0, 1), (0, 0)]
    ev = m.walk()
    assert [e.before for e in ev] + [ev[-1].after] == path
    assert [(e.pin, e.edge) for e in ev[:3]] == [("A", "rise"), ("A", "fall"), ("B", "rise")]
    assert ev[0].outputs == {"X": "rise", "XN": "fall"}
    assert len(set(ev)) == 8             # events hash


def test_xnx2_with_power_pins(tmp_path):
    """With USE_POWER_PINS the supplies are tied in the bench and are not logic pins."""
    m = read_model(XNX, "af_xnx2_1", tmp_path, defines=("USE_POWER_PINS",))
    assert (m.inputs, m.outputs) == (("A", "B"), ("X", "XN"))
    assert m.table[(0, 1)] == (1, 0)


def test_xnx2_against_kit(kit, tmp_path):
    lib = kit_lib(["xor2_1", "xnor2_1"])
    m = read_model(XNX, "af_xnx2_1", tmp_path)
    for out, (cell, pin) in {"X": ("xor2_1", "X"), "XN": ("xnor2_1", "Y")}.items():
        fn, senses = lib[cell][pin]
        for s in states(2):
            assert eval_function(m.function(out), m.inputs, s) == eval_function(fn, m.inputs, s)
        assert {p: set(m.senses(out, p)) for p in m.inputs} == senses


def test_ports_non_ansi(tmp_path):
    m = read_model(CASES / "logic_ports.v", "logic_ports", tmp_path)
    assert (m.inputs, m.outputs) == (("B", "A"), ("HI", "Y", "YN", "LO"))   # header order
    assert [m.function(o) for o in m.outputs] == ["1", "(B)", "(!A)", "0"]
    assert m.senses("HI", "A") == m.senses("Y", "A") == ()
    assert m.senses("Y", "B") == ("positive_unate",)
    assert m.senses("YN", "A") == ("negative_unate",)
    check_walk(m)


def test_ports_ansi(tmp_path):
    m = read_model(CASES / "logic_ansi.v", "logic_ansi", tmp_path / "a")
    assert (m.inputs, m.outputs, m.function("Y")) == (("A", "B"), ("Y",), "(A&B)")
    p = read_model(CASES / "logic_ansi.v", "logic_ansi", tmp_path / "b", defines=("USE_POWER_PINS",))
    assert (p.inputs, p.table) == (m.inputs, m.table)     # VPWR tied high, VGND low


# ---------------------------------------------------------------- kit models

@pytest.mark.parametrize("cell", sorted(KIT_PORTS))
def test_kit_cell(kit, tmp_path, cell):
    m = kit_model(K + cell, tmp_path)
    assert (m.inputs, m.outputs) == KIT_PORTS[cell]
    assert m.source.name == "sky130_fd_sc_hd.v"
    for out, (fn, senses) in kit_lib([cell])[cell].items():
        ours = m.function(out)
        for s in states(len(m.inputs)):
            assert m.value(out, s) == eval_function(fn, m.inputs, s) == eval_function(ours, m.inputs, s)
        assert size(ours) == size(fn)              # as small as the kit's own
        assert {p: set(m.senses(out, p)) for p in m.inputs} == senses
    check_walk(m)


def test_kit_senses_named(kit, tmp_path):
    mux, fa = kit_model(K + "mux2_1", tmp_path / "m"), kit_model(K + "fa_1", tmp_path / "f")
    both = ("positive_unate", "negative_unate")
    assert [mux.senses("X", p) for p in mux.inputs] == [("positive_unate",)] * 2 + [both]
    assert [fa.senses("COUT", p) for p in fa.inputs] == [("positive_unate",)] * 3
    assert [fa.senses("SUM", p) for p in fa.inputs] == [both] * 3
    assert mux.function("X") == "(A0&!S) | (A1&S)"
    assert fa.function("COUT") == "(A&B) | (A&CIN) | (B&CIN)"


def test_kit_style_constant_and_one_literal(kit, tmp_path):
    lib = kit_lib(["buf_1", "inv_1", "conb_1"])
    for cell, pins in lib.items():
        m = kit_model(K + cell, tmp_path / cell)
        assert {o: m.function(o) for o in m.outputs} == {o: f for o, (f, _) in pins.items()}
    assert lib["buf_1"]["X"][0] == "(A)" and lib["conb_1"]["HI"][0] == "1"


def test_kit_unknown_cell(kit, tmp_path):
    with pytest.raises(ToolError, match=r"sky130_fd_sc_hd\.v: no module sky130_fd_sc_hd__nokit_1$"):
        kit_model(K + "nokit_1", tmp_path)


# ---------------------------------------------------------------- minimal cover

def test_cyclic_cover():
    """Sum of minterms 0,1,2,5,6,7 has no essential prime: 3 products of 2 literals."""
    ones = {(0, 0, 0), (0, 0, 1), (0, 1, 0), (1, 0, 1), (1, 1, 0), (1, 1, 1)}
    m = Model("c", ("A", "B", "C"), ("Y",), {s: (int(s in ones),) for s in states(3)}, Path("c.v"))
    f = m.function("Y")
    assert size(f) == (3, 6)
    assert all(eval_function(f, m.inputs, s) == (s in ones) for s in states(3))
    assert f == m.function("Y")          # deterministic


# ---------------------------------------------------------------- bad input

@pytest.mark.parametrize("case, cell, why", [
    ("logic_syntax.v", "logic_syntax", "iverilog failed: .*syntax error"),
    ("logic_submodule.v", "logic_submodule", "iverilog failed: .*logic_nowhere"),
    ("logic_ports.v", "logic_none", "no module logic_none"),
    ("logic_undriven.v", "logic_undriven", "output Z is z at A=0"),
    ("logic_xout.v", "logic_xout", "output Y is x at A=0 B=1"),
    ("logic_bus.v", "logic_bus", r"port Q is a bus \[1:0\]"),
    ("logic_bus1.v", "logic_bus1", r"port D is a bus \[0:0\]"),
    ("logic_inout.v", "logic_inout", "port P is inout"),
    ("logic_finish.v", "logic_finish", "the bench gave 1 of 4 input states"),
    ("logic_missing.v", "logic_missing", "Verilog model not found"),
])
def test_bad_model(tmp_path, case, cell, why):
    with pytest.raises(ToolError) as e:
        read_model(CASES / case, cell, tmp_path)
    msg = str(e.value)
    assert msg.startswith(f"{CASES / case}: ") and "\n" not in msg
    assert re.search(why, msg), msg


# ---------------------------------------------------------------- Liberty expressions

@pytest.mark.parametrize("expr, a, b, c, want", [
    ("A'", 1, 0, 0, 0), ("A'", 0, 0, 0, 1), ("!A", 0, 0, 0, 1), ("A''", 1, 0, 0, 1),
    ("A+B", 0, 1, 0, 1), ("A+B", 0, 0, 0, 0), ("A*B", 1, 1, 0, 1), ("A*B", 1, 0, 0, 0),
    ("A B", 1, 1, 0, 1), ("A B", 0, 1, 0, 0), ("A !B", 1, 0, 0, 1), ("A (B+C)", 1, 0, 1, 1),
    ("A&B^C", 0, 0, 1, 0),          # ^ before &: A&(B^C), not (A&B)^C = 1
    ("A|B&C", 1, 0, 0, 1),          # & before |: A|(B&C), not (A|B)&C = 0
    ("A B+C'", 0, 0, 0, 1), ("A B+C'", 0, 1, 1, 0), ("(A+B)'", 0, 0, 1, 1),
    ("(A&!B) | (!A&B)", 1, 1, 0, 0), ("(A&!B) | (!A&B)", 0, 1, 0, 1),
    ("!(A^B)", 1, 1, 0, 1), ("1", 0, 0, 0, 1), ("0", 1, 1, 1, 0), ("A^B^C", 1, 1, 1, 1),
])
def test_eval_function(expr, a, b, c, want):
    assert eval_function(expr, ("A", "B", "C"), (a, b, c)) == want


@pytest.mark.parametrize("expr, why", [
    ("A&D", "unknown pin D"), ("(A&B", r"missing '\)'"), ("A&", "unexpected end"),
    ("A)B", r"unexpected \)"), ("A#B", "unreadable"), ("", "unexpected end"),
])
def test_eval_function_bad(expr, why):
    with pytest.raises(ToolError, match=why):
        eval_function(expr, ("A", "B", "C"), (0, 0, 0))


# ---------------------------------------------------------------- walks of one output

def check_cover_walk(m, wanted):
    """WANTED's walk: closed from all-zeros, one input a move, every wanted event exactly
    once; returns (walk, the moves that join them)."""
    ev = m.walk(wanted)
    n = len(m.inputs)
    assert ev[0].before == ev[-1].after == (0,) * n
    for a, b in zip(ev, ev[1:]):
        assert a.after == b.before
    for e in ev:
        assert sum(x != y for x, y in zip(e.before, e.after)) == 1
    want = [e for e in m.walk() if wanted(e)]
    got = [e for e in ev if wanted(e)]
    assert sorted(map(repr, got)) == sorted(map(repr, want))      # each once, none missing
    assert m.walk(wanted) == ev                                   # deterministic
    return ev, [e for e in ev if not wanted(e)]


@pytest.mark.parametrize("out, length, joins", [("SUM", 160, 0), ("CARRY", 82, 2), ("COUT", 56, 8)])
def test_one_output_walk_of_the_slice(out, length, joins, tmp_path):
    """af_cmp42_1's characterisation walks: each output's switching events once (SUM all
    160, CARRY 80, COUT 48), joined by 2 and 8 moves that switch it not."""
    v = Path(__file__).parents[1] / "views" / "verilog" / "af_cmp42_1.v"
    m = read_model(v, "af_cmp42_1", tmp_path)
    ev, extra = check_cover_walk(m, lambda e: bool(e.outputs[out]))
    assert (len(ev), len(extra)) == (length, joins)
    assert not any(e.outputs[out] for e in extra)


def test_one_output_walk_keeps_the_events_that_switch_nothing(tmp_path):
    """af_mux2_1's first output's walk (its events and those that switch nothing, as the
    characteriser asks for the input pins' power) is all 24 events; X's 12 events alone
    are a shorter walk whose other moves switch nothing."""
    v = Path(__file__).parents[1] / "views" / "verilog" / "af_mux2_1.v"
    m = read_model(v, "af_mux2_1", tmp_path)
    ev, extra = check_cover_walk(m, lambda e: bool(e.outputs["X"]) or not any(e.outputs.values()))
    assert len(ev) == 24 and not extra
    ev, extra = check_cover_walk(m, lambda e: bool(e.outputs["X"]))
    assert sum(bool(e.outputs["X"]) for e in ev) == 12 and len(ev) < 24
    assert extra and not any(e.outputs["X"] for e in extra)


def test_walk_refuses_a_wanted_event_whose_reverse_is_not(tmp_path):
    """A rise wanted without its fall leaves the moves unbalanced: a one-line error naming
    the model, not a walk that leaves one out."""
    m = read_model(XNX, "af_xnx2_1", tmp_path)
    with pytest.raises(ToolError, match=r"af_xnx2_1\.v: af_xnx2_1: a wanted move's reverse"):
        m.walk(lambda e: e.pin == "A" and e.edge == "rise")
    assert m.walk(lambda e: False) == []
