"""The abutment chain (afslice.chain, the sign-off's `abut.chain.lvs` and `abut.chain.sim`):
two copies of a cell with ABUT abutted, their layout against a pair schematic of two
instances of the hand schematic, their extraction simulated over every input state against
the pair's model, and the mission's broken cout-to-cin faults (qa/damage.break_cout_cin).

Two subjects. A stand-in, cheap enough to run every fault and planted verdict on: the drawn
af_xnx2_1 mirrored (A near its left edge, X near its right), with A's met1 carried to the
left edge and X's met1 to the right edge at A's height, so ABUT = ("X", "A"): two copies
abutted chain X of the first into A of the second (3 inputs, 8 states). And af_cmp42_1
itself, ABUT = ("COUT", "CIN"): 9 inputs, 512 states, one intact run a session shared
with the sign-off's abut step (chain.run_sim keeps it), the faults stopping at their first
failing run."""
import copy
import re
import subprocess

import klayout.db as db
import pytest

from afslice import chain, signoff as so, store
from afslice.bench.transitions import chunks
from afslice.cells import af_cmp42_1
from afslice.layout import cell_box, load_cell
from afslice.qa import damage
from afslice.tech import layers as L
from afslice.tools import ToolError, magic, netgen, slots

XNX = "af_xnx2_1"
SLICE = af_cmp42_1.NAME
STAND_ABUT = ("X", "A")
MV = 1e-3


def _stand_in(src, dst):
    """The stand-in (module docstring) from af_xnx2_1's GDS SRC, written to DST."""
    ly, c = load_cell(src, XNX)
    w = cell_box(ly, c).width()
    c.transform(db.Trans(db.Trans.M90, db.Vector(w, 0)))
    a = min(chain.net_met1(ly, c, "A").each(), key=lambda p: p.bbox().left).bbox()
    x = max(chain.net_met1(ly, c, "X").each(), key=lambda p: p.bbox().right).bbox()
    m1 = ly.layer(*L.MET1)
    c.shapes(m1).insert(db.Box(0, a.bottom, a.left + 50, a.top))
    c.shapes(m1).insert(db.Box(x.right - 50, min(a.bottom, x.bottom), w, max(a.top, x.top)))
    c.write(str(dst))
    return dst


@pytest.fixture(scope="module")
def work(kit, tmp_path_factory):
    return tmp_path_factory.mktemp("chain")


@pytest.fixture(scope="module")
def stand_in(drawn, work):
    """(GDS, chain.Target) of the stand-in."""
    gds = _stand_in(drawn(XNX), work / "stand_in.gds")
    p = store.paths(XNX)
    t = chain.Target(XNX, gds, p["schematic"], p["verilog"], store.model(XNX), STAND_ABUT,
                     store.swing_margin_mv(XNX) * MV, 2e-9, work / "stand_in")
    return gds, t


@pytest.fixture(scope="module")
def stand_pair(stand_in, work):
    gds, t = stand_in
    return chain.pair_layout(gds, XNX, work / "stand_pair.gds", t.abut)


@pytest.fixture(scope="module")
def stand_sim(stand_in, stand_pair, work):
    """(SimVerdict, BenchResult) of the intact stand-in pair."""
    return chain.run_sim(stand_in[1], stand_pair, work / "stand_sim")


def test_the_stand_in_is_af_xnx2_1_with_stubs_at_its_edges(stand_in, work):
    """Its own LVS against af_xnx2_1's schematic still matches (the stubs short nothing),
    and its ABUT pins reach their edges at one height."""
    gds, t = stand_in
    ext = magic.extract(gds, XNX, work / "stand_ext")
    assert netgen.lvs(ext, XNX, t.schematic, XNX, work / "stand_lvs").match
    out, _ = chain.edge_stub(gds, XNX, "X", "right")
    inp, _ = chain.edge_stub(gds, XNX, "A", "left")
    assert out.bbox().top >= inp.bbox().top and out.bbox().bottom <= inp.bbox().bottom


def test_pair_ports_schematic_and_model(stand_in, work):
    gds, t = stand_in
    assert t.ports == (["B_1", "A_0", "B_0"], ["XN_0", "X_1", "XN_1"])
    sch = chain.pair_schematic(t.schematic, XNX, t.abut, t.ports, work / "pair.spice")
    lines = [l.split() for l in sch.read_text().splitlines() if l and not l.startswith("*")]
    assert lines[0] == [".subckt", "af_xnx2_1_pair", "B_1", "A_0", "B_0", "XN_0", "X_1", "XN_1",
                        "VGND", "VNB", "VPB", "VPWR"]
    # the hand schematic's pin order: A B VGND VNB VPB VPWR X XN
    assert lines[1] == ["X0", "A_0", "B_0", "VGND", "VNB", "VPB", "VPWR", "X_0", "XN_0", XNX]
    assert lines[2] == ["X1", "X_0", "B_1", "VGND", "VNB", "VPB", "VPWR", "X_1", "XN_1", XNX]
    m = chain.pair_model(t.verilog, XNX, t.model, t.abut, work / "pair_model")
    assert m.inputs == ("B_1", "A_0", "B_0") and m.outputs == ("XN_0", "X_1", "XN_1")
    for (b1, a0, b0), (xn0, x1, xn1) in m.table.items():
        assert (xn0, x1, xn1) == (1 - (a0 ^ b0), a0 ^ b0 ^ b1, 1 - (a0 ^ b0 ^ b1))


def test_slice_pair_model_composes_the_slice_model(kit, tmp_path):
    """af_cmp42_1's pair model (Icarus, two instances of the Verilog model) against the
    slice's truth table composed here, COUT of the first on CIN of the second: all 512."""
    t = chain.target(SLICE, tmp_path / "none.gds")
    m = chain.pair_model(t.verilog, SLICE, t.model, t.abut, tmp_path)
    assert t.abut == ("COUT", "CIN") and len(m.table) == 512
    assert m.inputs == ("X1_1", "X2_1", "X3_1", "X4_1", "X1_0", "X2_0", "X3_0", "X4_0", "CIN_0")
    assert m.outputs == ("SUM_0", "CARRY_0", "SUM_1", "CARRY_1", "COUT_1")
    one = t.model.table
    for bits, got in m.table.items():
        s1, s0 = bits[:4], bits[4:]
        sum0, carry0, cout0 = one[s0]
        sum1, carry1, cout1 = one[s1 + (cout0,)]
        assert got == (sum0, carry0, sum1, carry1, cout1), bits


def test_gray_walk_visits_every_state_once_one_input_a_step():
    for n in (1, 3, 9):
        w = chain.gray_walk(n)
        assert sorted(w) == list(range(2 ** n))
        assert all(bin(a ^ b).count("1") == 1 for a, b in zip(w, w[1:]))
    assert len(chunks(chain.gray_walk(9))) == 10


def test_intact_stand_in_pair_passes_lvs_and_sim(stand_in, stand_pair, stand_sim, work):
    ok, fig = chain.run_lvs(stand_in[1], stand_pair, work / "stand_pair_lvs")
    assert ok, fig
    v, r = stand_sim
    assert v.ok and v.states == v.of == 8 and v.outputs == 3, v.figure()
    assert v.figure().startswith("8 of 8 states x 3 outputs: 0 wrong, 0 past the swing margin, "
                                 "0 unsettled, 0 delays missing; swing margin ")


@pytest.mark.parametrize("how", ["apart", "cut"])
def test_broken_stand_in_join_fails_lvs_and_sim(stand_in, work, how):
    gds, t = stand_in
    bad = damage.break_cout_cin(gds, work / f"stand_{how}.gds", XNX, how, t.abut)
    ok, fig = chain.run_lvs(t, bad, work / f"stand_{how}_lvs")
    assert not ok and "badnets" in fig, fig
    v, _ = chain.run_sim(t, bad, work / f"stand_{how}_sim")
    assert not v.ok and v.wrong, v.figure()
    # the second copy's outputs go wrong, its A being cut off X_0
    assert {o for _, o in v.wrong} & {"X_1", "XN_1"}


def test_the_cut_is_5_nm_of_the_joining_metal_at_the_boundary(stand_in, stand_pair, work):
    gds, t = stand_in
    bad = damage.break_cout_cin(gds, work / "stand_cut_geom.gds", XNX, "cut", t.abut)
    ly, c = load_cell(stand_pair, XNX + chain.SUFFIX)
    lyb, cb = load_cell(bad, XNX + chain.SUFFIX)
    gone = db.Region(c.begin_shapes_rec(ly.layer(*L.MET1))).merged() - \
        db.Region(cb.begin_shapes_rec(lyb.layer(*L.MET1))).merged()
    w = cell_box(*load_cell(gds, XNX)).width()
    stub, _ = chain.edge_stub(gds, XNX, "A", "left")
    assert gone.bbox().left == w and gone.bbox().width() == 5
    assert gone.bbox().height() == stub.bbox().height() and gone.area() == stub.area()
    with pytest.raises(ValueError, match="neither 'apart' nor 'cut'"):
        damage.break_cout_cin(gds, work / "x.gds", XNX, "nudge", t.abut)


def _cut_rail(pair, cell, x, y, out):
    """PAIR with met1 and li1 removed over 5 nm right of X (um) on the rail at Y."""
    tmp = damage.erase(pair, out, cell, L.MET1, (x, y - 0.3, x + 0.005, y + 0.3))
    return damage.erase(tmp, out, cell, L.LI1, (x, y - 0.3, x + 0.005, y + 0.3))


def test_a_rail_that_does_not_meet_fails_lvs_only_named_once(stand_in, stand_pair, work):
    """Magic joins two unconnected shapes of one label by name: a VGND rail cut at the
    boundary matches in netgen when the second copy keeps its VGND label (put back here).
    The pair names its rails on the first copy only, where netgen sees the cut; and the
    check follows each of the second copy's rails through metal to the first's, which
    fails the cut either way, naming the rail."""
    gds, t = stand_in
    w = cell_box(*load_cell(gds, XNX)).width() / 1000
    pair = XNX + chain.SUFFIX
    cut = _cut_rail(stand_pair, pair, w, 0.0, work / "rail_cut.gds")
    ok, fig = chain.run_lvs(t, cut, work / "rail_cut_lvs")
    assert not ok and "badnets" in fig and fig.endswith(
        "; VGND at y = 0 of the second copy does not meet the first's in metal"), fig
    ly, c = load_cell(cut, pair)
    c.shapes(ly.layer(*L.MET1_LABEL)).insert(db.Text("VGND", db.Trans(db.Vector(round(w * 1000) + 230, 0))))
    c.write(str(work / "rail_cut_named.gds"))
    ext = magic.extract(work / "rail_cut_named.gds", pair, work / "rail_cut_named_ext")
    assert chain.pair_lvs(ext, t.schematic, XNX, t.abut, t.ports, work / "rail_cut_named_lvs") == []
    ok, fig = chain.run_lvs(t, work / "rail_cut_named.gds", work / "rail_cut_named_lvs")
    assert not ok and fig == "VGND at y = 0 of the second copy does not meet the first's in metal"


def test_lvs_against_a_pair_joined_elsewhere_fails(stand_in, stand_pair, work):
    """The same layout against a pair schematic whose first copy's XN (not X) drives the
    second's A: LVS fails."""
    gds, t = stand_in
    wrong = copy.copy(t)
    wrong.abut = ("XN", "A")
    ok, fig = chain.run_lvs(wrong, stand_pair, work / "wrong_join_lvs")
    assert not ok, fig


def test_pair_lvs_compares_sizes_exactly(stand_in, work):
    """One device of the extracted pair 5 nm wider: netgen passes it (1 %), the size check
    names it."""
    gds, t = stand_in
    pair = chain.pair_layout(gds, XNX, work / "size_pair.gds", t.abut)
    ext = magic.extract(pair, XNX + chain.SUFFIX, work / "size_ext")
    text = ext.read_text()
    i = text.index(" w=0.825 ")
    ext.write_text(text[:i] + " w=0.83 " + text[i + len(" w=0.825 "):])
    problems = chain.pair_lvs(ext, t.schematic, XNX, t.abut, t.ports, work / "size_lvs")
    assert problems == ["pair schematic sky130_fd_pr__pfet_01v8_hvt W=0.825 L=0.15 not in the other",
                        "pair layout sky130_fd_pr__pfet_01v8_hvt W=0.83 L=0.15 not in the other"]


# ---------------------------------------------------------------- the verdict's gates

def _plant(r, output, expect, volts):
    """A copy of R with OUTPUT, in the first state where the model expects EXPECT, sampled
    at VOLTS(vdd) (its early sample moved with it); the rest as simulated."""
    r = copy.deepcopy(r)
    s = next(s for s in r.states if s.expect[output] == expect)
    s.volts[output] = s.early[output] = volts(r.vdd)
    return r


def _judge(t, r):
    return chain.judge(r, t.limit, 8)


@pytest.mark.parametrize("output", ["XN_0", "X_1", "XN_1"])
@pytest.mark.parametrize("expect", [0, 1])
def test_one_output_one_state_past_the_margin_fails(stand_in, stand_sim, output, expect):
    """Each output, high and low, 1 mV inside the margin from its rail either way passes;
    1 mV past it either way, or on the wrong side of VDD/2, fails with that one named."""
    t = stand_in[1]
    _, r = stand_sim
    lim = t.limit
    rail = (lambda vdd: vdd) if expect else (lambda vdd: 0.0)
    for d in (lim - MV, -(lim - MV)):
        v = _judge(t, _plant(r, output, expect, lambda vdd: rail(vdd) + d))
        assert v.ok, v.figure()
    for d in (lim + MV, -(lim + MV)):
        v = _judge(t, _plant(r, output, expect, lambda vdd: rail(vdd) + d))
        assert not v.ok and len(v.far) == 1 and v.far[0][1] == output and not v.wrong, v.figure()
    v = _judge(t, _plant(r, output, expect, lambda vdd: vdd / 2 + (-MV if expect else MV)))
    assert not v.ok and len(v.wrong) == 1 and v.wrong[0][1] == output, v.figure()


@pytest.mark.parametrize("sign", [1, -1])
def test_one_output_still_moving_fails(stand_in, stand_sim, sign):
    """An output whose early sample sits the limit away from its settled one passes; 1 mV
    more, up or down, fails as unsettled."""
    t = stand_in[1]
    _, r = stand_sim
    for d, ok in ((t.limit, True), (t.limit + MV, False)):
        p = copy.deepcopy(r)
        s = p.states[3]
        s.early["X_1"] = s.volts["X_1"] + sign * d
        v = _judge(t, p)
        assert v.ok == ok and len(v.moving) == (0 if ok else 1), v.figure()


def test_a_missing_delay_a_missing_state_or_a_stopped_walk_fails(stand_in, stand_sim):
    t = stand_in[1]
    _, r = stand_sim
    p = copy.deepcopy(r)
    tr = next(tr for tr in p.transitions if tr.delays)
    tr.missing.append(next(iter(tr.delays)))
    assert not _judge(t, p).ok and _judge(t, p).missing == 1
    p = copy.deepcopy(r)
    gone = tuple(p.states[-1].inputs.items())
    p.states = [s for s in p.states if tuple(s.inputs.items()) != gone]
    v = _judge(t, p)
    assert not v.ok and v.states == 7 and v.of == 8 and not v.wrong
    v = chain.judge(r, t.limit, 8, runs=(1, 2))
    assert not v.ok and "(stopped after 1 of 2 runs)" in v.figure()
    assert chain.judge(r, t.limit, 8, runs=(2, 2)).ok


def test_abut_pins_must_be_an_output_and_an_input():
    with pytest.raises(ToolError, match=r"^c.ABUT: ABUT's A is not an output"):
        chain.abut_pins(("A", "X"), ("A", "B"), ("X",), "c.ABUT")
    with pytest.raises(ToolError, match=r"^c.ABUT: ABUT's X is not an input"):
        chain.abut_pins(("X", "X"), ("A", "B"), ("X",), "c.ABUT")
    with pytest.raises(ToolError, match=r"ABUT must be \(output pin, input pin\)"):
        chain.abut_pins("X", ("A", "B"), ("X",), "c.ABUT")


def test_a_pin_that_does_not_reach_its_edge_is_an_error(drawn):
    gds = drawn(XNX)                    # as drawn, X's met1 stops short of the right edge
    with pytest.raises(ToolError, match=r"af_xnx2_1's X has no met1 reaching its right edge$"):
        chain.edge_stub(gds, XNX, "X", "right")
    with pytest.raises(ToolError, match=r"has no li1 or met1 label Q$"):
        chain.edge_stub(gds, XNX, "Q", "right")


def test_a_cell_without_abut_gets_no_chain_checks(drawn):
    assert not hasattr(so.cells.get(XNX), "ABUT")
    assert chain.signoff_parts(XNX, drawn(XNX), so.Check) == []


# ---------------------------------------------------------------- af_cmp42_1

@pytest.fixture(scope="module")
def slice_target(drawn):
    return chain.target(SLICE, drawn(SLICE))


@pytest.fixture(scope="module")
def slice_sim(slice_target, work):
    """The intact slice pair's (SimVerdict, BenchResult): the sign-off's abut step's run
    when it ran first in this session (chain.run_sim keeps it)."""
    t = slice_target
    pair = chain.pair_layout(t.gds, SLICE, t.build / f"{SLICE}{chain.SUFFIX}.gds", t.abut)
    pm = chain.pair_model(t.verilog, SLICE, t.model, t.abut, t.build / "model")
    from afslice.tools import cores
    return chain.run_sim(t, pair, t.build / "sim", pm, workers=cores())


def test_slice_chain_checks_pass(drawn, slice_sim):
    """The abut step's chain parts on af_cmp42_1, as `afslice signoff` runs them (the step's
    kit-neighbour part is tests/test_abut.py's): both lines pass."""
    parts = chain.signoff_parts(SLICE, drawn(SLICE), so.Check)
    checks = [c for part in parts for c in part()]
    assert [c.name for c in checks] == ["abut.chain.lvs", "abut.chain.sim"]
    bad = [c.line() for c in checks if not c.ok]
    assert not bad, bad
    assert checks[0].figure == "match: two copies, COUT_0 on CIN_1; 3 rails joined in metal"
    assert checks[1].figure.startswith("512 of 512 states x 5 outputs: 0 wrong, 0 past the "
                                       "swing margin, 0 unsettled, 0 delays missing; swing margin ")


def test_slice_pair_one_output_wrong_in_one_state_of_512_fails(slice_target, slice_sim):
    """Each output of af_cmp42_1's pair, high and low, 1 mV across VDD/2 in one state of the
    512, every other sample as simulated: that one alone is named and the check fails."""
    v, r = slice_sim
    assert v.ok, v.figure()
    for o in r.states[0].expect:
        for e in (0, 1):
            p = _plant(r, o, e, lambda vdd: vdd / 2 + (MV if e == 0 else -MV))
            w = chain.judge(p, slice_target.limit, 512)
            assert not w.ok and len(w.wrong) == 1 and w.wrong[0][1] == o and not w.far, w.figure()
            assert w.figure().startswith("512 of 512 states x 5 outputs: 1 wrong, ")


@pytest.mark.parametrize("name, y", [("VGND", 0.0), ("VPWR", 2.72), ("VGND", 5.44)])
def test_slice_rail_that_does_not_meet_fails_lvs(slice_target, work, name, y):
    """af_cmp42_1's own taps tie its wells and substrate to its rails, so Magic joins a
    rail cut at the boundary through them (netgen matches); the metal check names it. Each
    of the three rails alone; the intact pair counts three."""
    t = slice_target
    pair = chain.pair_layout(t.gds, SLICE, work / "slice_rails.gds", t.abut)
    ok, fig = chain.run_lvs(t, pair, work / "slice_rails_lvs")
    assert ok and fig.endswith("; 3 rails joined in metal"), fig
    w = cell_box(*load_cell(t.gds, SLICE)).width() / 1000
    cut = _cut_rail(pair, SLICE + chain.SUFFIX, w, y, work / f"slice_rail_{y}.gds")
    ok, fig = chain.run_lvs(t, cut, work / f"slice_rail_{y}_lvs")
    assert not ok and fig == f"{name} at y = {y:g} of the second copy does not meet the first's in metal", fig


@pytest.mark.parametrize("how", ["apart", "cut"])
def test_broken_slice_join_fails_lvs_and_sim(slice_target, work, how):
    t = slice_target
    bad = damage.break_cout_cin(t.gds, work / f"slice_{how}.gds", SLICE, how)
    ok, fig = chain.run_lvs(t, bad, work / f"slice_{how}_lvs")
    assert not ok, fig
    from afslice.tools import cores
    v, _ = chain.run_sim(t, bad, work / f"slice_{how}_sim", workers=cores())
    assert not v.ok and v.wrong and {o for _, o in v.wrong} & {"SUM_1", "CARRY_1"}, v.figure()


def test_the_pair_bench_runs_without_reference_drivers(stand_in, stand_sim, work):
    """A check of function needs no input energy: the pair's runs carry no copy 0 (a third
    of a run's drivers) and step at 20 ps; the same walk on the cell bench's own terms (with
    them, at 5 ps) samples the same volts within 0.1 mV."""
    t = stand_in[1]
    v, r = stand_sim
    deck = (work / "stand_sim" / "bench" / "run_000" / "bench.sp").read_text()
    assert "vdrv_1 " in deck and "vdrv_0 " not in deck and r.input_power != r.input_power
    assert "\n.tran 20p " in deck
    from afslice.bench.transitions import run_bench
    pex = work / "stand_sim" / "pex" / f"{XNX}{chain.SUFFIX}.rshunt.spice"
    m = chain.pair_model(t.verilog, XNX, t.model, t.abut, work / "ref_model")
    ref = run_bench(pex, XNX + chain.SUFFIX, "tt", work / "stand_ref", m.functions(),
                    inputs=m.inputs, walk=chain.gray_walk(3), state_time=t.state_time)
    assert ref.input_power == ref.input_power
    assert "\n.tran 5p " in (work / "stand_ref" / "bench.sp").read_text()
    assert [s.inputs for s in ref.states] == [s.inputs for s in r.states]
    assert max(abs(a.volts[o] - b.volts[o]) for a, b in zip(ref.states, r.states)
               for o in a.volts) < 1e-4


def _dc_states(pex, cell, inputs, outputs, rundir):
    """{input bits: {output: V}} of netlist PEX (.subckt CELL) held by ideal DC sources in
    every input state, one `op` each: a deck of its own (no bench code), read here."""
    from afslice.bench.transitions import subckt_pins
    from afslice.tools.ngspice import fet_models
    vdd = 1.8
    node = {p: f"n_{p.lower()}" for p in (*inputs, *outputs)}
    node.update(VPWR="vdd", VPB="vdd", VGND="0", VNB="0")
    L = [f"* {cell}: every input state by .op"] + fet_models("tt") + [
        f'.include "{pex}"', ".temp 25", f"vdd vdd 0 {vdd}"]
    L += [f"v_{p.lower()} {node[p]} 0 0" for p in inputs]
    L.append(f"xp {' '.join(node[p.upper()] for p in subckt_pins(pex, cell))} {cell}")
    L += [".control"]
    n = len(inputs)
    for k in range(2 ** n):
        bits = [(k >> (n - 1 - i)) & 1 for i in range(n)]
        L += [f"alter v_{p.lower()} dc = {vdd * b}" for p, b in zip(inputs, bits)]
        # each op's plot destroyed once printed: 512 plots kept slow ngspice down 12x
        L += ["op", f"echo STATE {k}", "print " + " ".join(f"v({node[o]})" for o in outputs),
              "destroy all"]
    L += [".endc", ".end"]
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    (rundir / "dc.sp").write_text("\n".join(L) + "\n")
    with slots():            # one of the core budget's slots, as the project's runs hold
        out = subprocess.run(["ngspice", "-b", "dc.sp"], cwd=rundir, text=True,
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT).stdout
    (rundir / "dc.log").write_text(out)
    got, k = {}, None
    for line in out.splitlines():
        m = re.match(r"STATE (\d+)$", line.strip())
        if m:
            k = int(m.group(1))
            got[tuple((k >> (n - 1 - i)) & 1 for i in range(n))] = {}
            continue
        m = re.match(r"v\((\S+)\) = ([-+0-9.eE]+)$", line.strip())
        if m and k is not None:
            o = next(o for o in outputs if node[o] == m.group(1))
            got[tuple((k >> (n - 1 - i)) & 1 for i in range(n))][o] = float(m.group(2))
    return got


def test_slice_pair_states_against_an_independent_dc_deck(slice_target, slice_sim, work):
    """Every output of every one of the 512 states, by an .op deck written here (ideal
    sources, no drivers or loads): on the side of VDD/2 that the slice's truth table,
    composed here (COUT of the first on CIN of the second), gives, within the swing margin
    of its rail, and within 1 mV of the state's settled sample on the sign-off's run; the
    swing margin the line reports within 1 mV of the deck's worst."""
    t = slice_target
    v, r = slice_sim
    pex = r.netlist                   # the pair's extraction the sign-off's run benched
    ins, outs = chain.pair_ports(t.model.inputs, t.model.outputs, t.abut)
    dc = _dc_states(pex, SLICE + chain.SUFFIX, ins, outs, work / "dc")
    assert len(dc) == 512 and all(len(x) == 5 for x in dc.values())
    one = t.model.table
    worst = 0.0
    for bits, volts in dc.items():
        s1, s0 = bits[:4], bits[4:]
        sum0, carry0, cout0 = one[s0]
        sum1, carry1, cout1 = one[s1 + (cout0,)]
        want = dict(zip(outs, (sum0, carry0, sum1, carry1, cout1)))
        for o, e in want.items():
            assert (volts[o] > 0.9) == bool(e), (bits, o, volts[o])
            worst = max(worst, abs(1.8 * e - volts[o]))
    assert worst <= t.limit
    for s in r.states:
        bits = tuple(s.inputs[p] for p in ins)
        for o in outs:
            assert abs(s.volts[o] - dc[bits][o]) < 1e-3, (bits, o, s.volts[o], dc[bits][o])
    assert abs(v.margin - worst) < 1e-3


def test_a_wrong_abut_names_the_cells_module(kit, monkeypatch):
    monkeypatch.setattr(af_cmp42_1, "ABUT", ("CIN", "COUT"))
    with pytest.raises(ToolError) as e:
        chain.target(SLICE, "unused.gds")
    assert str(e.value) == f"{af_cmp42_1.__file__}: ABUT's CIN is not an output of the model " \
                           "(SUM, CARRY, COUT)"
