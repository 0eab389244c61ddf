"""af_cmp42_1's circuit: its Verilog model against the compressor's identity, the hand
schematic's parasitic estimate (the stages' wiring and the route between stages), the
sizing's group moves, the area estimate, and the schematic on the bench."""
import json
from itertools import product
from pathlib import Path

import pytest

from afslice import cells, circuit, signoff as so, sizing, store
from afslice.bench import transitions as tb
from afslice.cells import af_cmp42_1 as mod
from afslice.tools import ToolError
from afslice.views.logic import read_model

ROOT = Path(__file__).resolve().parents[1]
CELL = "af_cmp42_1"
SCH = ROOT / "views/spice/af_cmp42_1.spice"


def identity_faults(model):
    """States where MODEL breaks X1+X2+X3+X4+CIN = SUM + 2(CARRY+COUT), where COUT depends
    on CIN, or where an output differs from the paper's Fig. 8(a)."""
    bad = []
    for s in product((0, 1), repeat=5):
        x1, x2, x3, x4, cin = s
        v = {o: model.value(o, s) for o in ("SUM", "CARRY", "COUT")}
        xor4 = x1 ^ x2 ^ x3 ^ x4
        if sum(s) != v["SUM"] + 2 * (v["CARRY"] + v["COUT"]):
            bad.append((s, "sum"))
        if v["COUT"] != model.value("COUT", s[:4] + (1 - cin,)):
            bad.append((s, "COUT depends on CIN"))
        if (v["COUT"], v["CARRY"], v["SUM"]) != (x3 if x1 ^ x2 else x1, cin if xor4 else x4, xor4 ^ cin):
            bad.append((s, "not Fig. 8(a)"))
    return bad


def test_model_is_the_compressor(tmp_path):
    m = read_model(ROOT / "views/verilog/af_cmp42_1.v", CELL, tmp_path)
    assert m.inputs == ("X1", "X2", "X3", "X4", "CIN") and m.outputs == ("SUM", "CARRY", "COUT")
    assert identity_faults(m) == []


def test_a_wrong_model_is_refused(tmp_path):
    """The model with CARRY's data swapped (a damaged copy made here) fails the identity."""
    good = (ROOT / "views/verilog/af_cmp42_1.v").read_text()
    bad = good.replace("assign CARRY = xor4 ? CIN : X4;", "assign CARRY = xor4 ? X4 : CIN;")
    assert bad != good
    (tmp_path / "wrong.v").write_text(bad)
    m = read_model(tmp_path / "wrong.v", CELL, tmp_path)
    bad = identity_faults(m)
    assert bad and {why for _, why in bad} == {"sum", "not Fig. 8(a)"}


def test_circuit_is_registered_drawn():
    """The slice is drawn (cells.CELLS: sign-off and views take it) and is still a circuit
    by its stages (its report is the comparison beside its references); a drawn cell of one
    stage is not."""
    assert CELL in cells.CELLS and CELL not in cells.CIRCUITS
    assert cells.circuit(CELL) is mod and cells.get(CELL) is mod
    assert circuit.is_circuit(CELL) and not circuit.is_circuit("af_xnx2_1")
    with pytest.raises(ToolError, match="unknown cell"):
        cells.circuit("af_nope")


def _devices():
    return sizing.schematic_devices(SCH, CELL)


def test_schematic_has_the_stages_devices():
    """Two XOR-XNOR stages of ten, the COUT and XOR4 muxes of eight (no select inverter),
    the SUM and CARRY muxes of six (no output inverter) and the !CIN inverter: 50."""
    devs = _devices()
    assert len(devs) == 50
    prefix = {}
    for x in devs:
        prefix[x.name[1]] = prefix.get(x.name[1], 0) + 1
    assert prefix == {"A": 10, "B": 10, "O": 8, "X": 8, "S": 6, "C": 6, "I": 2}
    assert all(x.line.split()[5] in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_hvt")
               for x in devs)


def test_stage_wiring(kit, drawn):
    """Each net carries its stages' drawn wiring, and the route when it joins two or more
    stages: X12 is the XOR-XNOR's X and two muxes' S, plus the route; NX2 (one stage)
    only the XOR-XNOR's BN; every net of the schematic is covered."""
    caps = sizing.stage_wiring(mod, _devices(), SCH)
    per = {}
    for c in ("af_xnx2_1", "af_mux2_1"):
        devs = sizing.schematic_devices(store.paths(c)["schematic"], c)
        per[c] = sizing.wiring_caps(store.extracted(c, drawn(c), parasitics=True), devs)
    x, m = per["af_xnx2_1"], per["af_mux2_1"]
    assert caps["X12"] == pytest.approx(x["X"] + 2 * m["S"] + mod.ROUTE_C)
    assert caps["X12N"] == pytest.approx(x["XN"] + 2 * m["SN"] + mod.ROUTE_C)
    assert caps["NX2"] == pytest.approx(x["BN"])
    assert caps["NX4"] == pytest.approx(x["BN"] + m["A0"] + mod.ROUTE_C)
    assert caps["CIN"] == pytest.approx(m["S"])
    assert set(caps) == {n for d in _devices() for n in d.nets[:3]} - sizing.SUPPLY


def test_stage_wiring_refuses_a_bad_map(kit, drawn, monkeypatch):
    for c in ("af_xnx2_1", "af_mux2_1"):
        drawn(c)
    stages = dict(mod.STAGES)
    cell, nets = stages["SUM mux"]
    monkeypatch.setattr(mod, "STAGES", {**stages, "SUM mux": (cell, {k: v for k, v in nets.items()
                                                                      if k != "M"})})
    with pytest.raises(ToolError, match=r"leave out nets \['MS'\]"):
        sizing.stage_wiring(mod, _devices(), SCH)
    monkeypatch.setattr(mod, "STAGES", {**stages, "SUM mux": (cell, {**nets, "Q": "MS"})})
    with pytest.raises(ToolError, match="maps af_mux2_1's net Q"):
        sizing.stage_wiring(mod, _devices(), SCH)


def test_group_moves_keep_fixed_devices():
    """A refinement move changes a group's devices that are not FIXED, together; a group
    wholly FIXED is never moved."""
    sz = object.__new__(sizing.Sizer)
    sz.mod, sz.sizing, sz.fixed = mod, mod.SIZING, set(mod.FIXED)
    units = sz.units()
    assert ("XOPM", "XONM") in units                      # COUT's output pair is fixed
    assert not any(set(u) & set(mod.FIXED) for u in units)
    assert all(set(u) <= set(devs) for u in units for devs, _ in [next(
        (d, w) for d, w in mod.SIZING.values() if set(u) <= set(d))])
    fixed_groups = [d for d, _ in mod.SIZING.values() if set(d) <= set(mod.FIXED)]
    assert fixed_groups and not any(set(d) & set(u) for d in fixed_groups for u in units)


def test_grid_is_drawable_and_holds_the_schematic():
    grid = list(sizing.grid_points(mod.SIZING, _devices()))
    assert len(grid) == 32
    stated = sizing.schematic_widths(_devices())
    assert set(stated) == set(grid[0])


def test_area_estimate():
    """50 transitions at the drawn cells' 22 sites per 20 transistors: 55 sites, two rows of
    28 sites, 0.46 um each, 5.44 um tall."""
    area, how = circuit.area_estimate(CELL, 50)
    assert area == pytest.approx(28 * 0.46 * 5.44)
    assert "two rows of 28 sites" in how


def test_schematic_on_the_bench(kit, tmp_path):
    """The hand schematic with its parasitic estimate on the first chunk of the whole walk
    at tt: right at every state, full swing, settled, every delay measured."""
    from afslice.bench.kitcells import extract_kit_cell
    net, n = circuit.netlist(CELL, tmp_path)
    assert n == 50
    ins, outs = store.bench_outputs(CELL)
    buf = extract_kit_cell("sky130_fd_sc_hd__buf_1", tmp_path / "buf")
    walk = tb.chunks(tb.sequence(5))[0]
    r = tb.run_bench(net, CELL, "tt", tmp_path / "run", outs, tuple(ins), buf, walk=walk,
                     state_time=mod.STATE_TIME["tt"])
    limit = store.swing_margin_mv(CELL) / 1000
    assert r.functional and r.passes(limit), (r.missing, r.swing_margin)
    assert len(r.transitions) == 55


def _fake(delays, power, input_power, state_time, outs=("SUM", "CARRY", "COUT")):
    """A bench result whose output O's one arc is DELAYS[O] (from X1, 00000 -> 11111)."""
    t = tb.Transition({p: 0 for p in ("X1", "X2", "X3", "X4", "CIN")},
                      {p: 1 for p in ("X1", "X2", "X3", "X4", "CIN")},
                      {("X1", o): d for o, d in zip(outs, delays)})
    return tb.BenchResult(CELL, "tt", 1.8, [t] * 992, [], power, input_power, state_time,
                          core_seconds=10.0, chunks=[(496, power * state_time * 496,
                                                      input_power * state_time * 496)] * 2)


def _planted(drawn=True):
    """A Comparison of planted results: the slice at half (A)'s worst delay and 0.6 of its
    energy; drawn (DRAWN) at 0.8 of (A)'s delay and 1.1 of its energy on 80.08 um2, its bare
    schematic at 200 ps, (B) from the kit's netlist at 600 ps; one slowdown cell."""
    nets = [circuit.Netlist(k, lab, Path(f"{k}.spice"), f"top_{k}", area, {})
            for k, lab, area in (("slice", "s", 76.6), ("A", circuit.REFS["A"], 70.07),
                                 ("B", circuit.REFS["B"], 40.04), ("C", circuit.REFS["C"], 86.33))]
    res = {}
    for corner, st in (("tt", 2e-9), ("ss", 4e-9)):
        res[(corner, "slice")] = _fake((500e-12, 400e-12, 300e-12), 30e-6, 6e-6, st)
        res[(corner, "A")] = _fake((1000e-12, 900e-12, 800e-12), 50e-6, 10e-6, st)
        res[(corner, "B")] = _fake((900e-12, 900e-12, 700e-12), 40e-6, 10e-6, st)
        res[(corner, "C")] = _fake((950e-12, 900e-12, 700e-12), 60e-6, 10e-6, st)
    slow = []
    if drawn:
        nets.insert(1, circuit.Netlist("drawn", f"**{CELL}** drawn", Path("d.spice"), CELL, 80.08, {}))
        nets += [circuit.Netlist("slice_bare", "bare", Path("b.spice"), CELL, 76.6, {}, of="drawn"),
                 circuit.Netlist("B_bare", "B bare", Path("bb.spice"), "top_bb", 40.04, {}, of="B")]
        cs = circuit.CellSlowdown("sky130_fd_sc_hd__xor2_1", ("A", "B"), ("X",))
        for corner, st in (("tt", 2e-9), ("ss", 4e-9)):
            res[(corner, "drawn")] = _fake((800e-12, 700e-12, 600e-12), 55e-6, 11e-6, st)
            res[(corner, "slice_bare")] = _fake((200e-12, 150e-12, 100e-12), 20e-6, 5e-6, st)
            res[(corner, "B_bare")] = _fake((600e-12, 500e-12, 400e-12), 30e-6, 8e-6, st)
            for kind, d in (("bare", 100e-12), ("extracted", 150e-12)):
                t = tb.Transition({"A": 0, "B": 0}, {"A": 1, "B": 0}, {("A", "X"): d})
                cs.results[(corner, kind)] = tb.BenchResult("x", corner, 1.8, [t] * 12, [], 5e-6, 4e-6,
                                                            2e-9, core_seconds=3.0)
        slow.append(cs)
    return circuit.Comparison(CELL, nets, res, "estimated", slow)


def test_report_and_figures_from_planted_results(tmp_path):
    """write_report and figures on planted results: the slice at half (A)'s worst delay and
    0.6 of its energy gives 'worst delay x0.50' and 'energy x0.60' against (A), the drawn
    slice its own line; the slowdown table gives extracted / schematic per netlist and
    corner; the JSON holds each netlist's area, supply, energies, chunks and worst arcs, and
    each slowdown cell's, as planted."""
    out = circuit.write_report(_planted(), tmp_path / "r.md")
    text = out.read_text()
    assert (f"{CELL} against {circuit.REFS['A']} at tt: area x1.09, worst delay x0.50, "
            "energy own x0.60, energy x0.60, PDP x0.30, PDP both x0.30.") in text
    assert (f"{CELL} drawn against {circuit.REFS['A']} at tt: area x1.14, worst delay x0.80, "
            "energy own x1.10, energy x1.10, PDP x0.88, PDP both x0.88.") in text
    assert "| 00000 -> 11111 from X1: 500.0 ps |" in text
    assert (f"| **{CELL}** drawn | 992 transitions | 200.0 | 800.0 | x4.00 | 200.0 | 800.0 | x4.00 |"
            in text)
    assert f"| {circuit.REFS['B']} | 992 transitions | 600.0 | 900.0 | x1.50 |" in text
    assert "| kit xor2_1 | 12 transitions | 100.0 | 150.0 | x1.50 | 100.0 | 150.0 | x1.50 |" in text
    assert "(the first rows above): tt x1.60, ss x1.60." in text
    # the bare netlists are in the slowdown table only, not in the corner tables
    tt = text.split("## tt")[1].split("## ss")[0]
    assert "bare" not in tt and f"**{CELL}** drawn | 80.08 |" in tt
    fig = json.loads((tmp_path / "r.json").read_text())
    a = fig["tt"]["A"]
    assert (a["area"], a["vdd"], a["spice_cell"]) == (70.07, 1.8, "top_A")
    assert a["energy"] == pytest.approx(100e-15) and a["input_energy"] == pytest.approx(20e-15)
    assert a["worst"]["SUM"] == {"from": "00000", "to": "11111", "input": "X1", "delay": 1000e-12}
    assert fig["ss"]["slice"]["state_time"] == 4e-9 and len(fig["ss"]["slice"]["chunks"]) == 2
    assert fig["tt"]["slice_bare"]["worst"]["SUM"]["delay"] == 200e-12
    x = fig["cells"]["ss"]["sky130_fd_sc_hd__xor2_1"]
    assert x["inputs"] == ["A", "B"] and x["outputs"] == ["X"] and x["bare"]["transitions"] == 12
    assert x["extracted"]["worst"]["X"] == {"from": "00", "to": "10", "input": "A", "delay": 150e-12}


def test_report_of_a_circuit_not_drawn(tmp_path):
    """A circuit not drawn: no drawn row or line, no slowdown section, no cells in the JSON."""
    out = circuit.write_report(_planted(drawn=False), tmp_path / "r.md")
    text = out.read_text()
    assert f"{CELL} drawn" not in text and "From schematic to extraction" not in text
    assert "cells" not in json.loads((tmp_path / "r.json").read_text())


@pytest.mark.parametrize("fault, why", [(None, None), ("unsettled", "state too short"),
                                        ("wrong", "wrong logic"), ("swing", "swing")])
@pytest.mark.parametrize("bad_key", ["slice", "B", "drawn", "slice_bare", "B_bare", "af_xnx2_1"])
def test_every_netlist_must_hold_the_bench(monkeypatch, tmp_path, fault, why, bad_key):
    """The comparison stops, naming the netlist, the corner and the cause, when one netlist
    (the slice's schematic, a reference, the drawn slice, a netlist without parasitics, a
    slowdown cell's) fails one term of the bench's verdict (a state too short, wrong logic,
    swing), the others passing; with none failing it returns every result."""
    from types import SimpleNamespace as NS
    limit = store.swing_margin_mv(CELL) / 1000
    monkeypatch.setattr(circuit, "netlist", lambda cell, work: (tmp_path / "s.spice", 50))
    monkeypatch.setattr(circuit.references, "references", lambda work: {
        k: NS(spice=tmp_path / f"{k}.spice", cell=f"top_{k}", area=1.0, cells={}) for k in "ABC"})
    monkeypatch.setattr(circuit.references, "UNEXTRACTED", {
        "B": lambda work: NS(spice=tmp_path / "B_bare.spice", cell="top_bb", area=1.0, cells={})})
    monkeypatch.setattr(circuit.kitcells, "extract_kit_cell", lambda *a: tmp_path / "buf.spice")
    monkeypatch.setattr(circuit, "drawn", lambda cell, work: circuit.Netlist(
        "drawn", "drawn", tmp_path / "drawn.spice", cell, 1.0, {}))
    monkeypatch.setattr(circuit, "slowdown_cells", lambda cell, refs: ["af_xnx2_1"])
    monkeypatch.setattr(circuit, "cell_netlists", lambda name, work: (
        tmp_path / "af_xnx2_1.spice", tmp_path / "af_xnx2_1.pex.spice", ("A", "B"), {"X": None}))

    def bench(duts, corner, rundir, *a, **k):
        out = []
        for n, (spice, _) in enumerate(duts):
            r = _fake((500e-12, 400e-12, 300e-12), 30e-6, 6e-6, 2e-9)
            r.states = [tb.State(1e-9, {}, {"SUM": 0.0}, {"SUM": 0}, 1.8, {"SUM": 0.0})]
            name = Path(rundir).name if len(duts) == 1 else Path(rundir).name if n == 0 else "pex"
            if name == bad_key and corner == "ss":
                s = r.states[0]
                if fault == "unsettled":
                    s.early["SUM"] = limit + 1e-3
                elif fault == "wrong":
                    s.volts["SUM"] = s.early["SUM"] = 1.8
                elif fault == "swing":
                    s.volts["SUM"] = s.early["SUM"] = limit + 1e-3
            out.append(r)
        return out
    monkeypatch.setattr(circuit.tb, "run_benches", bench)
    if fault is None:
        c = circuit.run(CELL, tmp_path, progress=lambda s: None)
        assert len(c.results) == 14 and len(c.slowdowns) == 1 and len(c.slowdowns[0].results) == 4
        return
    with pytest.raises(ToolError, match=rf"fails the bench at ss \({why}\)") as e:
        circuit.run(CELL, tmp_path, progress=lambda s: None)
    named = {"slice": tmp_path / "s.spice", "af_xnx2_1": tmp_path / "af_xnx2_1.spice",
             "slice_bare": store.paths(CELL)["schematic"]}.get(bad_key, tmp_path / f"{bad_key}.spice")
    assert str(e.value).startswith(f"{named}:"), e.value
