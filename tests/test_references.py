"""The 4:2 slice's reference netlists (afslice.bench.references): (A) the flow's synthesis,
(B) two kit fa_1, (C) the library's cells composed. Each computes af_cmp42_1's Verilog model
in all 32 states (read back from its SPICE here, the cells' functions from their own Verilog
models, apart from the module's Liberty-based check) and a planted wrong connection does
not; the SPICE holds what the bench needs and a route capacitor on exactly the shared nets;
the three work on a short bench walk; bad input is one error line."""
import re
import shutil
from pathlib import Path

import pytest

from afslice import store

from afslice.tools import ToolError

INPUTS = ("X1", "X2", "X3", "X4", "CIN")
OUTPUTS = ("SUM", "CARRY", "COUT")
PINS = {*INPUTS, *OUTPUTS, "VGND", "VNB", "VPB", "VPWR"}
SUPPLIES = {"VGND", "VNB", "VPB", "VPWR"}
FA, INV = "sky130_fd_sc_hd__fa_1", "sky130_fd_sc_hd__inv_1"


@pytest.fixture(scope="session")
def model(kit):
    from afslice import signoff
    return store.model("af_cmp42_1")


@pytest.fixture(scope="session")
def cell_models(kit, refs):
    """Every cell the references use, as its own Verilog model says (Icarus), not the
    Liberty functions the module checks with."""
    from afslice import signoff
    from afslice.views.logic import kit_model
    work, _ = refs
    return {c: (kit_model(c, work / "models" / c) if c.startswith("sky130") else store.model(c))
            for c in (FA, INV, "af_xnx2_1", "af_mux2_1")}


def read_spice(path):
    """This test's own reading of a reference: {subckt: (pins, [X-line tokens], [C-line
    tokens])} and the name of the first .subckt (the top)."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    subs, cur, first = {}, None, None
    for line in text.splitlines():
        t = line.split()
        if not t or t[0].startswith("*"):
            continue
        if t[0].lower() == ".subckt":
            cur, first = t[1], first or t[1]
            subs[cur] = (t[2:], [], [])
        elif t[0].lower() == ".ends":
            cur = None
        elif cur and t[0][0] in "Xx":
            subs[cur][1].append([x for x in t if "=" not in x])
        elif cur and t[0][0] in "Cc":
            subs[cur][2].append(t)
    return subs, first


def top_insts(path):
    """{instance: (cell subckt, {pin: net})} of the top subckt, signal pins only."""
    subs, top = read_spice(path)
    out = {}
    for t in subs[top][1]:
        pins = subs[t[-1]][0]
        assert len(pins) == len(t) - 2, f"{t[0]}: pin count"
        out[t[0]] = (t[-1], {p: n for p, n in zip(pins, t[1:-1]) if p not in SUPPLIES})
    return out


def evaluate(insts, models, state, cell=lambda c: c):
    """Outputs of INSTS at input STATE, cell by cell once its inputs are known."""
    nets = dict(zip(INPUTS, state))
    todo = dict(insts)
    while todo:
        ready = [i for i, (c, pins) in todo.items()
                 if all(pins.get(p) in nets for p in models[cell(c)].inputs)]
        assert ready, f"undriven input or loop among {sorted(todo)}"
        for i in ready:
            c, pins = todo.pop(i)
            m = models[cell(c)]
            out = m.table[tuple(nets[pins[p]] for p in m.inputs)]
            nets.update({pins[o]: v for o, v in zip(m.outputs, out) if o in pins})
    return tuple(nets[o] for o in OUTPUTS)


def table(insts, models, cell=lambda c: c):
    return {s: evaluate(insts, models, s, cell) for s in
            (tuple(k >> (4 - i) & 1 for i in range(5)) for k in range(32))}


def unprefixed(top):
    return lambda sub: sub[len(top) + 2:]


# ---------------------------------------------------------------- the function

def test_synthesised_netlist_is_the_model(refs, model, cell_models):
    """The flow's own netlist (1_2_yosys.v) read as gates: the model in all 32 states, by
    the kit cells' Verilog models here and by their Liberty functions in the module."""
    from afslice.bench import references as R
    from afslice.e2e import read_netlist
    work, _ = refs
    n = read_netlist(work / "flow/results/sky130hd/cmp42/base/1_2_yosys.v")
    assert model.inputs == INPUTS and model.outputs == OUTPUTS
    assert table(n.insts, cell_models) == model.table
    assert R.truth_table(n) == model.table


@pytest.mark.parametrize("key", ["A", "B", "C"])
def test_reference_spice_is_the_model(refs, model, cell_models, key):
    from afslice.bench import references as R
    _, rs = refs
    ref = rs[key]
    assert table(top_insts(ref.spice), cell_models, unprefixed(ref.cell)) == model.table
    assert R.mismatches(R.structure(ref.spice.read_text(), ref.cell), model) == []


def test_fa_chain_is_the_slice_by_the_kit_liberty(kit, model):
    """(B) as connected (no extraction): the kit Liberty's fa_1 functions give the model's
    SUM, CARRY and COUT in all 32 states."""
    from afslice.bench import references as R
    from afslice.e2e import Netlist
    n = Netlist("fa_chain", list(INPUTS), list(OUTPUTS), R.FA_CHAIN)
    assert R.truth_table(n) == model.table


def planted(insts, inst, **pins):
    out = dict(insts)
    c, p = out[inst]
    out[inst] = (c, dict(p, **pins))
    return out


def test_planted_wrong_connections_fail(refs, model, cell_models):
    """X3 and X4 swapped in (B), a wrong data input in (C): the function check fails, here
    and in the module, and the module writes nothing over the good reference."""
    from afslice.bench import references as R
    work, rs = refs
    bad_b = planted(planted(R.FA_CHAIN, "fa1", CIN="X4"), "fa2", B="X3")
    bad_c = planted(R.COMPOSED, "mux_carry", A0="X3")
    ext = R.kit_extracted([FA, INV], work)
    ext.update({c: R.drawn_extracted(c) for c in ("af_xnx2_1", "af_mux2_1")})
    for key, bad in (("B", bad_b), ("C", bad_c)):
        ref = rs[key]
        assert table(bad, cell_models) != model.table
        text = R.netlist_text(ref.cell, bad, ext, "planted")
        assert R.mismatches(R.structure(text, ref.cell), model)
        before = ref.spice.read_bytes()
        with pytest.raises(ToolError, match=rf"^{re.escape(str(ref.spice))}: .* not af_cmp42_1's function") as e:
            R.write_reference(work, ref.name, ref.cell, bad, ext, {c: 1.0 for c in ext})
        assert "\n" not in str(e.value)
        assert ref.spice.read_bytes() == before
    # the good structures, through the same writer, pass
    assert R.mismatches(R.structure(R.netlist_text("ok", R.COMPOSED, ext, "ok"), "ok"), model) == []


# ---------------------------------------------------------------- the SPICE

@pytest.mark.parametrize("key", ["A", "B", "C"])
def test_spice_pins_and_subckts(refs, key):
    """One top subckt with exactly the slice's pins; every instance's subckt is in the file
    (inside the cells: the kit's device models)."""
    _, rs = refs
    ref = rs[key]
    subs, top = read_spice(ref.spice)
    assert top == ref.cell
    assert set(subs[top][0]) == PINS and len(subs[top][0]) == len(PINS)
    used = {t[-1] for _, xs, _ in subs.values() for t in xs}
    assert {t[-1] for t in subs[top][1]} <= set(subs) - {top}
    assert all(u in subs or u.startswith("sky130_fd_pr__") for u in used)
    assert top not in used


def route_caps(path):
    """{net: [values]} of the top's capacitors to VGND, and whether there is any other."""
    from afslice.cells.af_cmp42_1 import ROUTE_C
    subs, top = read_spice(path)
    caps, other = {}, []
    for t in subs[top][2]:
        nodes, v = t[1:3], float(t[3])
        if "VGND" in nodes and v == ROUTE_C:
            caps.setdefault(next(n for n in nodes if n != "VGND"), []).append(v)
        else:
            other.append(t)
    return caps, other


def shared(insts):
    on = {}
    for i, (_, pins) in insts.items():
        for n in pins.values():
            on.setdefault(n, set()).add(i)
    return {n for n, s in on.items() if len(s) > 1}


@pytest.mark.parametrize("key,count", [("A", 9), ("B", 1), ("C", 9)])
def test_route_c_on_each_shared_net_only(refs, key, count):
    _, rs = refs
    ref = rs[key]
    caps, other = route_caps(ref.spice)
    assert not other
    assert set(caps) == shared(top_insts(ref.spice))
    assert all(len(v) == 1 for v in caps.values()) and len(caps) == count


def test_route_c_planted_nets_on_one_cell(refs, tmp_path):
    """A net on two pins of one cell and a net on one cell get no route; the one net
    between the two cells gets one."""
    from afslice.bench import references as R
    work, _ = refs
    insts = planted(R.FA_CHAIN, "fa1", B="X1")        # X1 on fa1's A and B
    f = tmp_path / "p.spice"
    f.write_text(R.netlist_text("p", insts, R.kit_extracted([FA], work), "planted"))
    caps, other = route_caps(f)
    assert set(caps) == {"S1"} and not other


# ---------------------------------------------------------------- cells and area

def test_cells_and_area(refs):
    """(A)'s cells and area as the flow's own synthesis report states them (Liberty areas);
    (B) and (C) from the Liberty areas of their cells."""
    from afslice import ROOT
    from afslice.views.char import kit_lib_path
    work, rs = refs
    stat = (work / "flow/reports/sky130hd/cmp42/base/synth_stat.txt").read_text()
    counts = {c: int(n) for n, c in re.findall(r"^\s+(\d+)\s+[\d.]+\s+(sky130_fd_sc_hd__\w+)", stat, re.M)}
    assert rs["A"].cells == counts
    assert rs["A"].area == pytest.approx(float(re.search(r"Chip area for module '\\cmp42': ([\d.]+)", stat)[1]), abs=0.01)

    def lib_area(lib, cell):
        text = Path(lib).read_text()
        return float(re.search(rf'cell \("?{cell}"?\)\s*{{.*?area\s*:\s*([\d.]+)', text, re.S)[1])
    kit_lib, ours = kit_lib_path("tt"), ROOT / "views/lib/afslice__tt_025C_1v80.lib"
    assert rs["B"].cells == {FA: 2}
    assert rs["B"].area == pytest.approx(2 * lib_area(kit_lib, FA), abs=0.01)
    assert rs["C"].cells == {"af_mux2_1": 4, "af_xnx2_1": 2, INV: 1}
    assert rs["C"].area == pytest.approx(4 * lib_area(ours, "af_mux2_1") + 2 * lib_area(ours, "af_xnx2_1")
                                         + lib_area(kit_lib, INV), abs=0.01)


def test_tie_cells_become_rails(refs, tmp_path):
    """A kit conb_1 in a synthesised netlist: its HI net is VPWR, its LO net VGND, the cell
    counted; a tie on a port is refused."""
    from afslice.bench import references as R
    work, _ = refs
    src = (work / "flow/results/sky130hd/cmp42/base/1_2_yosys.v").read_text()
    tie = ("  sky130_fd_sc_hd__conb_1 _98_ (.HI(hi), .LO(lo));\n"
           "  sky130_fd_sc_hd__inv_1 _99_ (.A(hi), .Y(nc));\nendmodule")
    f = tmp_path / "tie.v"
    f.write_text(src.replace("endmodule", tie))
    insts, ties = R.kit_insts(f)
    assert ties == {"sky130_fd_sc_hd__conb_1": 1} and "_98_" not in insts
    assert insts["_99_"][1]["A"] == "VPWR"
    f.write_text(src.replace("endmodule", "  sky130_fd_sc_hd__conb_1 _98_ (.HI(X1), .LO(lo));\nendmodule"))
    with pytest.raises(ToolError, match=rf"^{re.escape(str(f))}: port X1 is tied"):
        R.kit_insts(f)


# ---------------------------------------------------------------- electrical

def test_references_work_on_a_short_walk(refs, model):
    """All three in one run at tt, 11 transitions of the five-input walk, extracted kit buf_1
    drivers and loads: right in every state, within 5 % of VDD of the rails, settled."""
    from afslice.bench import kitcells
    from afslice.bench import transitions as tb
    from afslice.cells.af_cmp42_1 import STATE_TIME
    work, rs = refs
    buf = kitcells.extract_kit_cell("sky130_fd_sc_hd__buf_1", work / "kit" / "buf")
    walk = tb.chunks(tb.sequence(5))[0][:12]
    res = tb.run_benches([(rs[k].spice, rs[k].cell) for k in "ABC"], "tt", work / "bench",
                         model.functions(), inputs=model.inputs, buf=buf, walk=walk,
                         state_time=STATE_TIME["tt"])
    for k, r in zip("ABC", res):
        assert len(r.transitions) == 11, k
        assert r.functional and r.passes(0.05 * r.vdd), k


# ---------------------------------------------------------------- bad input

def test_flow_home_missing(refs, tmp_path, monkeypatch):
    from afslice.bench import references as R
    _, rs = refs
    work = tmp_path / "w"
    work.mkdir()
    kept = shutil.copy(rs["A"].spice, work)
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "empty"))
    (tmp_path / "empty").mkdir()
    with pytest.raises(ToolError, match=rf"^{re.escape(str(tmp_path / 'empty' / 'Makefile'))}: .*not found") as e:
        R.synthesised(work)
    assert "\n" not in str(e.value)
    assert Path(kept).read_bytes() == rs["A"].spice.read_bytes()


def test_synthesis_failure_names_the_log(kit, tmp_path, monkeypatch):
    """RTL the flow's synthesis refuses: one line naming the flow's log."""
    from afslice import ROOT
    from afslice.bench import references as R
    design = tmp_path / "cmp42"
    shutil.copytree(ROOT / "flow" / "cmp42", design)
    rtl = design / "cmp42.v"
    rtl.write_text(rtl.read_text().replace("assign SUM   = xor4 ^ CIN;", "assign SUM = xor4 ^^ ;"))
    monkeypatch.setattr(R, "FLOW_DIR", design)
    with pytest.raises(ToolError, match=rf"^{re.escape(str(tmp_path / 'w' / 'flow' / 'synth.log'))}: make exited") as e:
        R.synthesised(tmp_path / "w")
    assert "\n" not in str(e.value)


def test_unknown_cell_names_the_netlist(refs, tmp_path):
    from afslice.bench import references as R
    work, _ = refs
    src = (work / "flow/results/sky130hd/cmp42/base/1_2_yosys.v").read_text()
    bad = tmp_path / "1_2_yosys.v"
    bad.write_text(src.replace("sky130_fd_sc_hd__inv_1 _09_", "nokit _09_", 1))
    assert bad.read_text() != src
    with pytest.raises(ToolError, match=rf"^{re.escape(str(bad))}: unknown cell nokit") as e:
        R.from_netlist(bad, tmp_path / "w")
    assert "\n" not in str(e.value)
    assert not (tmp_path / "w" / "cmp42_synthesised.spice").exists()


# ---------------------------------------------------------------- (B) without parasitics

def test_fa_chain_from_the_kit_netlist(refs, model, tmp_path):
    """(B)'s counterpart for the slowdown from schematic to extraction: the slice's function
    and pins, both fa_1 instances of the kit's own netlist of fa_1 (its devices as the kit's
    spice file gives them, no capacitor anywhere), no route capacitance; its area (B)'s."""
    from afslice.bench import references as R
    from afslice.tools import kit_view
    _, rs = refs
    ref = R.UNEXTRACTED["B"](tmp_path)
    assert R.mismatches(R.structure(ref.spice.read_text(), ref.cell), model) == []
    subs, top = read_spice(ref.spice)
    assert set(subs[top][0]) == PINS and not route_caps(ref.spice)[0]
    assert all(not caps for _, _, caps in subs.values())
    block = lambda name, text: re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
    body = lambda text: sorted(" ".join(l.split()) for l in text.splitlines()[1:-1])
    assert {t[-1] for t in subs[top][1]} == {f"{top}__{FA}"}
    assert body(block(FA, kit_view("spice").read_text())) == body(block(f"{top}__{FA}", ref.spice.read_text()))
    assert ref.area == rs["B"].area and ref.cells == rs["B"].cells


def test_kit_netlist_of_an_unknown_cell_names_the_file(kit, tmp_path):
    from afslice.bench.kitcells import kit_netlist_cell
    from afslice.tools import kit_view
    with pytest.raises(ToolError, match=rf"^{re.escape(str(kit_view('spice')))}: no .subckt "
                                        r"sky130_fd_sc_hd__nope_1$"):
        kit_netlist_cell("sky130_fd_sc_hd__nope_1", tmp_path)
    assert not list(tmp_path.iterdir())
