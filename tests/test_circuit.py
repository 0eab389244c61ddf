"""af_cmp42_1's circuit: its Verilog model against the compressor's identity, the hand
schematic's parasitic estimate (the stages' wiring and the route between stages), the
sizing's group moves, the area estimate, and the schematic on the bench."""
from itertools import product
from pathlib import Path

import pytest

from afslice import cells, circuit, signoff as so, sizing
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
    m = read_model(ROOT / "tests/cases/af_cmp42_1_wrong.v", CELL, tmp_path)
    bad = identity_faults(m)
    assert bad and {why for _, why in bad} == {"sum", "not Fig. 8(a)"}


def test_circuit_is_registered_not_drawn():
    assert CELL in cells.CIRCUITS and CELL not in cells.CELLS
    assert cells.circuit(CELL) is mod
    with pytest.raises(ToolError, match="not drawn yet"):
        cells.get(CELL)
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
        devs = sizing.schematic_devices(so.paths(c)["schematic"], c)
        per[c] = sizing.wiring_caps(so.extracted(c, drawn(c), parasitics=True), devs)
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
    ins, outs = so.bench_outputs(CELL)
    buf = extract_kit_cell("sky130_fd_sc_hd__buf_1", tmp_path / "buf")
    walk = tb.chunks(tb.sequence(5))[0]
    r = tb.run_bench(net, CELL, "tt", tmp_path / "run", outs, tuple(ins), buf, walk=walk,
                     state_time=mod.STATE_TIME["tt"])
    limit = so.swing_margin_mv(CELL) / 1000
    assert r.functional and r.passes(limit), (r.missing, r.swing_margin)
    assert len(r.transitions) == 55
