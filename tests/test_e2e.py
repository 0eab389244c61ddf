"""The library's timing and power end to end (afslice.e2e): the parts on small planted
netlists and results (the logic, the path search's conditions, the node map's open/short
checks, the gates at their limits), then the comparison itself on the block's flow run."""
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from afslice import e2e, sta
from afslice.tools import ToolError, slots
from afslice.views.logic import compile_function, function_of

K = "sky130_fd_sc_hd__"


# ---------------------------------------------------------------- Liberty functions

@pytest.mark.parametrize("expr,table", [
    ("A&B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A B", {(0, 0): 0, (0, 1): 0, (1, 0): 0, (1, 1): 1}),
    ("A|B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A+B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
    ("A^B", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("!A&B", {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    ("A'&B", {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}),
    ("!(A&B)", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("A|B&!A", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 1}),      # & before |
    ("A^B&B", {(0, 0): 0, (0, 1): 1, (1, 0): 0, (1, 1): 0}),      # ^ before &: (A^B)&B
    ("(A&!B) | (!A&B)", {(0, 0): 0, (0, 1): 1, (1, 0): 1, (1, 1): 0}),
    ("1", {(0, 0): 1, (0, 1): 1, (1, 0): 1, (1, 1): 1}),
])
def test_functions_on_every_lane(expr, table):
    fn, names = function_of(expr)
    assert names <= {"A", "B"}
    # four lanes at once: lane k holds input pattern k
    pats = sorted(table)
    v = {"A": sum(a << k for k, (a, _) in enumerate(pats)),
         "B": sum(b << k for k, (_, b) in enumerate(pats))}
    got = fn(v, 0b1111)
    assert [(got >> k) & 1 for k in range(4)] == [table[p] for p in pats]


@pytest.mark.parametrize("expr", ["A&", "(A", "A)", "A#B", ""])
def test_unreadable_functions_are_errors(expr):
    with pytest.raises(ToolError, match="function"):
        compile_function(expr)


# ---------------------------------------------------------------- netlist reading

def test_netlist_reader(tmp_path):
    f = tmp_path / "n.v"
    f.write_text("module top (clk, a, y);\n input clk;\n input [1:0] a;\n output y;\n"
                 " wire \\q[0] ;\n"
                 f" {K}dfrtp_1 \\q[0]$_DFF_ (.CLK(clk), .D(a[1]), .RESET_B(a[0]), .Q(\\q[0] ));\n"
                 f" {K}inv_1 u1 (.A(\\q[0] ), .Y(y));\n"
                 f" {K}conb_1 t (.HI(), .LO(lo));\nendmodule\n")
    n = e2e.read_netlist(f)
    assert n.top == "top" and n.inputs == ["clk", "a[1]", "a[0]"] and n.outputs == ["y"]
    assert n.insts["q[0]$_DFF_"] == (f"{K}dfrtp_1", {"CLK": "clk", "D": "a[1]", "RESET_B": "a[0]",
                                                      "Q": "q[0]"})
    assert n.insts["u1"][1] == {"A": "q[0]", "Y": "y"} and n.insts["t"][1] == {"LO": "lo"}
    f.write_text("module top (a);\n input a;\n assign b = a;\nendmodule\n")
    with pytest.raises(ToolError, match=f"{f}: assign"):
        e2e.read_netlist(f)
    f.write_text("nothing\n")
    with pytest.raises(ToolError, match=f"{f}: no module"):
        e2e.read_netlist(f)


# ---------------------------------------------------------------- the path search

def tiny(kit_cells, a1="qa"):
    """Flops fa, fb, fz (D from ports da, db, dz), fg and fh; xor u1 (qa, qb) -> x; mux u2
    (A0 qz, A1 qa, S x) -> g; inverter u3 qz -> nqz; mux u4 (A0 qz, A1 A1, S nqz) -> h."""
    n = e2e.Netlist("tiny", ["clk", "rst_n", "da", "db", "dz"], [], {
        "fa": (f"{K}dfrtp_1", {"CLK": "clk", "D": "da", "RESET_B": "rst_n", "Q": "qa"}),
        "fb": (f"{K}dfrtp_1", {"CLK": "clk", "D": "db", "RESET_B": "rst_n", "Q": "qb"}),
        "fz": (f"{K}dfrtp_1", {"CLK": "clk", "D": "dz", "RESET_B": "rst_n", "Q": "qz"}),
        "u1": (f"{K}xor2_1", {"A": "qa", "B": "qb", "X": "x"}),
        "u2": (f"{K}mux2_1", {"A0": "qz", "A1": "qa", "S": "x", "X": "g"}),
        "u3": (f"{K}inv_1", {"A": "qz", "Y": "nqz"}),
        "u4": (f"{K}mux2_1", {"A0": "qz", "A1": a1, "S": "nqz", "X": "h"}),
        "fg": (f"{K}dfrtp_1", {"CLK": "clk", "D": "g", "RESET_B": "rst_n", "Q": "qg"}),
        "fh": (f"{K}dfrtp_1", {"CLK": "clk", "D": "h", "RESET_B": "rst_n", "Q": "qh"}),
    })
    return e2e.Logic(n, kit_cells, "clk")


@pytest.fixture(scope="module")
def kit_cells(kit):
    c = sta.corners(sta.spec("cmp16"))[0]
    return e2e.cell_logic(sta.liberty_files(c)[:1], [f"{K}{x}" for x in
                                                      ("dfrtp_1", "xor2_1", "mux2_1", "inv_1")])


def path(start, end, pins):
    """TimingPath: the clock port, START's clock pin, then PINS [(pin, edge, time)]."""
    return e2e.TimingPath(start, end, [e2e.PathPin("clk", "r", 0.0), e2e.PathPin(f"{start}/CLK", "r", 0.1)]
                          + [e2e.PathPin(p, e, t) for p, e, t in pins], 1.0)


XOR_PATH = [("fa/Q", "r", 0.4), ("u1/A", "r", 0.4), ("u1/X", "r", 0.5), ("u2/S", "r", 0.5),
            ("u2/X", "r", 0.7), ("fg/D", "r", 0.7)]


def test_logic_reset_and_edges(kit_cells):
    lg = tiny(kit_cells)
    assert lg.resets() == {"rst_n": 1}
    s = {f: 0 for f in lg.flops}
    v = lg.nets(s, {"da": 1, "db": 0, "dz": 0, "rst_n": 1})
    assert v["x"] == 0 and v["nqz"] == 1
    s = lg.edge(s, v)
    assert s["fa"] == 1 and s["fb"] == 0
    v = lg.nets(s, {"da": 1, "db": 0, "dz": 0, "rst_n": 1})
    assert v["x"] == 1 and v["g"] == 1          # S=1 selects A1 = qa = 1
    held = lg.nets(s, {"da": 1, "db": 0, "dz": 0, "rst_n": 0})
    assert lg.edge(s, held)["fa"] == 0           # clear wins over D


def test_a_path_exercised_with_its_side_input_settled_early(kit_cells):
    # qa rises: x rises (qb 0), S rises, and u2's A1 (qa itself) arrives before S
    lg = tiny(kit_cells)
    arrivals = {"u2/A1": (0.41, 0.41), "u2/A0": (0.3, 0.3), "u1/B": (0.4, 0.4)}
    st = e2e.exercise(lg, path("fa", "fg", XOR_PATH), arrivals)
    assert st is not None
    assert (st.p1["da"], st.p2["da"], st.p2["db"]) == (0, 1, 0) and st.p1["db"] == 0
    assert st.p2["dz"] == 0          # A0 low: g low before, as the path needs


def test_spans_switch_the_path_at_the_launch_and_hold_the_reset_first(kit_cells):
    # the levels a cone's held nets take (e2e.spans): the path's nets switch between the
    # span before the launch and the one after it, with STA's edges; the reset span clears
    lg = tiny(kit_cells)
    arrivals = {"u2/A1": (0.41, 0.41), "u2/A0": (0.3, 0.3), "u1/B": (0.4, 0.4)}
    p = path("fa", "fg", XOR_PATH)
    st = e2e.exercise(lg, p, arrivals)
    sp = e2e.spans(lg, st)
    assert len(sp) == 5 and sp[0]["rst_n"] == 0 and sp[1]["rst_n"] == sp[4]["rst_n"] == 1
    assert sp[0]["qa"] == sp[0]["qb"] == 0 and sp[1]["qa"] == 0
    for stage in e2e.stages(lg.n, p):
        assert sp[3][stage.net_out] != sp[4][stage.net_out]
        assert sp[4][stage.net_out] == (stage.edge_out == "r")
    assert e2e.clock_nets(lg, st) == {"clk": 1}


def test_a_side_input_that_may_arrive_after_the_path_is_refused(kit_cells):
    # the same path, but A1 may arrive after S: g could switch at A1, not at S
    lg = tiny(kit_cells)
    arrivals = {"u2/A1": (0.5, 0.5), "u2/A0": (0.3, 0.3), "u1/B": (0.4, 0.4)}
    assert e2e.exercise(lg, path("fa", "fg", XOR_PATH), arrivals, restarts=4) is None


def test_a_path_whose_edges_no_vector_makes_is_refused(kit_cells):
    # qa falls and x rises (qb 1): S rises while A1 = qa falls, so g cannot rise
    lg = tiny(kit_cells)
    pins = [("fa/Q", "f", 0.4), ("u1/A", "f", 0.4), ("u1/X", "r", 0.5), ("u2/S", "r", 0.5),
            ("u2/X", "r", 0.7), ("fg/D", "r", 0.7)]
    arrivals = {"u2/A1": (0.41, 0.41), "u2/A0": (0.3, 0.3), "u1/B": (0.4, 0.4)}
    assert e2e.exercise(lg, path("fa", "fg", pins), arrivals, restarts=4) is None


A0_PATH = [("fz/Q", "r", 0.4), ("u4/A0", "r", 0.5), ("u4/X", "r", 0.7), ("fh/D", "r", 0.7)]
A0_ARRIVALS = {"u4/A1": (0.1, 0.1), "u4/S": (0.3, 0.3)}     # both settle before A0 (0.5)


def test_a_side_input_that_cannot_switch_the_output_early_passes(kit_cells):
    # u4: A0 = qz rises, S = !qz falls first; A1 from another flop can hold still
    st = e2e.exercise(tiny(kit_cells, a1="qa"), path("fz", "fh", A0_PATH), A0_ARRIVALS)
    assert st is not None and st.p1["da"] == st.p2["da"] == 0
    # S may fall after A0 rises: h would rise at S, not at A0
    late_s = dict(A0_ARRIVALS, **{"u4/S": (0.5, 0.5)})
    assert e2e.exercise(tiny(kit_cells, a1="qa"), path("fz", "fh", A0_PATH), late_s, restarts=4) is None


def test_a_side_input_that_switches_the_output_early_is_refused(kit_cells):
    # u4's A1 is qz too: it rises while S still selects it, so h rises early, at A1
    assert e2e.exercise(tiny(kit_cells, a1="qz"), path("fz", "fh", A0_PATH), A0_ARRIVALS,
                        restarts=4) is None


# ---------------------------------------------------------------- reading a path run

CHAIN = [e2e.Stage("fa", "", "Q", "", "qa", "", "r", 0.4),
         e2e.Stage("u1", "A", "X", "qa", "x", "r", "r", 0.4)]
PATH = path("fa", "fg", [("fa/Q", "r", 0.4), ("u1/A", "r", 0.4), ("u1/X", "r", 0.5),
                         ("fg/D", "r", 0.52)])


def meas(**over):
    m = {"tclk": 16e-9, "t0": 16.4e-9, "b0": 0.0, "a0": 1.8, "t1": 16.52e-9, "b1": 0.01, "a1": 1.79}
    m.update(over)
    return m


def test_read_path():
    r = e2e.read_path(meas(), CHAIN, PATH, "tt", 1.8, "log")
    assert r.sta == 0.52 and r.spice == pytest.approx(0.52) and r.ratio == pytest.approx(1.0)
    assert [(n, a) for n, a, _ in r.stages] == [("qa", 0.4), ("x", 0.5)]


@pytest.mark.parametrize("over,net", [({"b1": 1.0}, "x"), ({"a1": 0.8}, "x"), ({"b0": 0.91}, "qa"),
                                      ({"t1": None}, "x")])
def test_a_net_that_did_not_switch_is_an_error(over, net):
    m = {k: v for k, v in meas(**over).items() if v is not None}
    with pytest.raises(ToolError, match=rf"^log: .* \({net}\) did not rise"):
        e2e.read_path(m, CHAIN, PATH, "tt", 1.8, "log")
    with pytest.raises(ToolError, match="no launch clock edge"):
        e2e.read_path({k: v for k, v in meas().items() if k != "tclk"}, CHAIN, PATH, "tt", 1.8, "log")


# ---------------------------------------------------------------- the gates

def result(ratios=(1.0,) * 6, power=1.0, n=None):
    rows = []
    for k, r in enumerate(ratios[:n] if n is not None else ratios):
        p = path("fa", "fg", [("fa/Q", "r", 0.4), ("fg/D", "r", 1.0)])
        rows.append(e2e.PathTiming(p, e2e.TIMING_CORNERS[k % 2], 1.0, 1.0 / r, []))
    return e2e.Result(rows, 0, e2e.PowerResult(power * 1e-4, 1e-5, 1e-4, 1e-5, 16))


@pytest.mark.parametrize("k", range(6))
@pytest.mark.parametrize("ratio,ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_timing_gate_one_path_at_one_corner(k, ratio, ok):
    assert result().ok
    r = result(tuple(ratio if j == k else 1.0 for j in range(6)))
    assert r.ok == ok
    assert [t.ratio for t in r.timing_bad()] == ([] if ok else [pytest.approx(ratio)])


@pytest.mark.parametrize("ratio,ok", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_power_gate(ratio, ok):
    assert result(power=ratio).ok == ok and result(power=ratio).power_ok() == ok


def test_every_path_at_every_corner_is_needed():
    assert not result(n=5).ok
    assert not result(n=0).ok


def test_chunks_put_end_to_end_are_the_window():
    vec = e2e.Vectors({"r": 1}, [{"a": k % 2} for k in range(2 + 16 + 1)], 2)
    parts = e2e.chunks(vec, 2)
    period = 8e-9
    assert sum(p.window(period)[1] - p.window(period)[0] for p in parts) == \
        pytest.approx(vec.window(period)[1] - vec.window(period)[0])
    assert parts[0].sets == vec.sets[:11] and parts[1].sets == vec.sets[8:]
    with pytest.raises(ToolError, match="do not split"):
        e2e.chunks(vec, 3)


# ---------------------------------------------------------------- the node map

def hier(tmp_path, x2="n2"):
    f = tmp_path / "h.spice"
    f.write_text(f".subckt {K}inv_1 VNB VPB VGND VPWR A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                 f".ends\n.subckt tiny VDD VSS a\nXi1 VSS VDD VSS VDD a n1 {K}inv_1\n"
                 f"Xi2 VSS VDD VSS VDD n1 {x2} {K}inv_1\n.ends\n")
    return f


NET = e2e.Netlist("tiny", ["a"], [], {"u1": (f"{K}inv_1", {"A": "a", "Y": "m"}),
                                       "u2": (f"{K}inv_1", {"A": "m", "Y": "y"})})
PLACES = {"u1": (f"{K}inv_1", (1, 0, 0, 1), 0, 0), "u2": (f"{K}inv_1", (1, 0, 0, -1), 460, 5440)}
USES = {"i1": (f"{K}inv_1", (1, 0, 0, 1), 0, 0), "i2": (f"{K}inv_1", (1, 0, 0, -1), 460, 5440)}


def test_node_map(tmp_path):
    m = e2e.node_map(NET, PLACES, USES, hier(tmp_path))
    assert m == {("u1", "A"): "a", ("u1", "Y"): "n1", ("u2", "A"): "n1", ("u2", "Y"): "n2"}
    # an instance not where the extraction has one (one grid step off)
    moved = dict(PLACES, u2=(f"{K}inv_1", (1, 0, 0, -1), 465, 5440))
    with pytest.raises(ToolError, match="no extracted .*inv_1 at u2's place"):
        e2e.node_map(NET, moved, USES, hier(tmp_path))
    # or flipped the other way
    flipped = dict(PLACES, u2=(f"{K}inv_1", (1, 0, 0, 1), 460, 5440))
    with pytest.raises(ToolError, match="at u2's place"):
        e2e.node_map(NET, flipped, USES, hier(tmp_path))


def test_node_map_open_and_short(tmp_path):
    opened = e2e.Netlist("tiny", ["a"], [], {"u1": (f"{K}inv_1", {"A": "a", "Y": "m"}),
                                             "u2": (f"{K}inv_1", {"A": "m", "Y": "y"})})
    with pytest.raises(ToolError, match="net m is open in the extraction"):
        e2e.node_map(opened, PLACES, USES, _hier_open(tmp_path))
    with pytest.raises(ToolError, match="nets m and y are one node|nets y and m are one node"):
        e2e.node_map(NET, PLACES, USES, hier(tmp_path, x2="n1"))


def _hier_open(tmp_path):
    f = tmp_path / "open.spice"
    f.write_text(f".subckt {K}inv_1 VNB VPB VGND VPWR A Y\n.ends\n.subckt tiny VDD VSS a\n"
                 f"Xi1 VSS VDD VSS VDD a n1 {K}inv_1\nXi2 VSS VDD VSS VDD n9 n2 {K}inv_1\n.ends\n")
    return f


def test_device_owners(tmp_path):
    h = hier(tmp_path)
    flat = tmp_path / "f.spice"
    flat.write_text("X0 n1 a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 i2/a_1_2# n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\nC0 n1 VSS 1f\n")
    assert e2e.device_owners(flat, h, "tiny") == ["i1", "i2"]
    flat.write_text("X0 i2/a_1_2# a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                    "X1 n2 n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(ToolError, match="device X0 touches \\['i2'\\], its place says i1"):
        e2e.device_owners(flat, h, "tiny")
    flat.write_text("X0 n1 a VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n")
    with pytest.raises(ToolError, match="1 devices, the hierarchy holds 2"):
        e2e.device_owners(flat, h, "tiny")


# ---------------------------------------------------------------- OpenSTA's report

def test_parse_paths():
    text = (Path(__file__).parent / "cases" / "sta_path.txt").read_text()
    (p,) = e2e.parse_paths(text)
    assert p.start == "a_q[0]$_DFF_PN0_" and p.end == "gt$_DFF_PN0_" and p.slack == 3.9251
    assert p.pins[0] == e2e.PathPin("clk", "r", 0.0)
    assert p.launch_index() == 3 and p.data_pins()[0] == e2e.PathPin("a_q[0]$_DFF_PN0_/Q", "f", 0.7626)
    assert p.arrival == 1.1422 and p.pins[-1].pin == "gt$_DFF_PN0_/D"


# ---------------------------------------------------------------- the block itself

@pytest.fixture(scope="module")
def compared(block_run):
    """The comparison on the session's block run (its STA at the corners, its SPEFs), made
    once however many xdist workers ask (afslice.store): a module fixture is made on each
    worker that runs one of its tests, and under `--dist load` two workers each ran the
    whole comparison (about 760 core-seconds on the whole block)."""
    from afslice import BUILD, block, store
    res, p = block_run(e2e.BLOCK)
    assert res.timing_met, (res.timing, res.spec)
    spec = block.spec(e2e.BLOCK)
    corners = {c.name: c for c in sta.corners(spec)}
    inputs = [p["results"] / f for f in ("6_final.gds", "6_final.odb", "6_final.v", "6_1_fill.sdc")]
    inputs += [Path(t.spef) for _, t in sorted(res.timing.items())] + list(p["verilog"]) + [sta.SPEC]
    inputs += [f for c in sorted({*e2e.TIMING_CORNERS, e2e.POWER_CORNER}) for f in sta.liberty_files(corners[c])]
    # the block's own folder is the store's: the comparison has a folder of its own
    _, r = store.artefact("e2e", e2e.BLOCK,
                          lambda d: e2e.run(p["results"], spec, res.timing, p["verilog"], d),
                          inputs=inputs, tools=("magic", "ngspice", "openroad", "iverilog", "vvp"),
                          here=BUILD / "test_e2e")
    return r, res


def test_sta_predicts_the_extracted_block(compared):
    r, _ = compared
    assert len(r.timing) == e2e.PATHS * len(e2e.TIMING_CORNERS)
    assert not r.timing_bad(), [(t.path.start, t.corner, t.ratio) for t in r.timing_bad()]
    assert r.power_ok(), r.power
    assert r.ok
    # three different paths, each through the library's cells, timed at each corner
    assert len({t.path.key() for t in r.timing if t.corner == "tt"}) == e2e.PATHS
    for t in r.timing:
        assert any("/" in p.pin and re.match(r"sl\[\d+\]\.u[xm]/", p.pin) for p in t.path.pins)
    assert 0 < r.power.spice_part < r.power.spice and 0 < r.power.sta_part < r.power.sta


def _report_rows(text):
    rows = re.findall(r"^\| (\d) \| (\S+) \| (\S+) \| (\w+) \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|$",
                      text, re.M)
    power = re.search(r"^\| block \| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \|$", text, re.M)
    return rows, power


def test_the_committed_report_is_this_run(compared):
    # the routed block repeats (fixed seed; the same DEF on 2 and 8 cores): the committed
    # report's paths are this run's, its figures within the simulations' last digits
    r, res = compared
    rows, power = _report_rows(e2e.report_path(e2e.BLOCK).read_text())
    assert len(rows) == len(r.timing)
    for row, t in zip(rows, r.timing):
        assert (row[1], row[2], row[3]) == (t.path.start, t.path.end, t.corner)
        assert float(row[4]) == pytest.approx(t.sta, abs=0.0005)
        assert float(row[5]) == pytest.approx(t.spice, rel=0.005)
    assert float(power.group(1)) == pytest.approx(r.power.sta * 1e6, rel=0.005)
    assert float(power.group(2)) == pytest.approx(r.power.spice * 1e6, rel=0.01)


# ---------------------------------------------------------------- each path's cone

ROWS = e2e.PATHS * len(e2e.TIMING_CORNERS)


def _whole_block(r, k, here):
    """Timing row K of comparison R simulated on the whole flat block (the deck e2e wrote
    before the cones: path_deck without one), once per key in the store: PathTiming."""
    from afslice import store
    from afslice.tools.ngspice import CORNERS, simulate
    row = r.timing[k]
    chain = e2e.stages(r.block.netlist, row.path)
    deck = e2e.path_deck(r.block, r.stimulus(row), chain, row.corner, r.period, r.ramp, r.clock)

    def make(d):
        meas = simulate(deck, d, "deck", init=e2e.BLOCK_INIT)
        return e2e.read_path(meas, chain, row.path, row.corner, CORNERS[row.corner][2], d / "deck.log")
    _, flat = store.artefact("e2e-whole", f"{e2e.BLOCK}-row{k}", make, params={"deck": deck},
                             inputs=[r.block.deck], tools=("ngspice",), here=here)
    return flat


@pytest.mark.parametrize("ratio,ok", [(1.0099, True), (0.9901, True), (1.0101, False), (0.9899, False)])
def test_cone_gate(ratio, ok):
    assert e2e.cone_agrees(4.5 * ratio, 4.5) == ok
    assert e2e.cone_agrees(4.5, 4.5 / ratio) == ok


@pytest.fixture(scope="module")
def whole_block(compared, tmp_path_factory):
    """Every timing row of the comparison on the whole flat block, once (the store's, the
    runs side by side on the cores the budget gives): [PathTiming]."""
    from concurrent.futures import ThreadPoolExecutor
    from afslice.tools import cores
    r, _ = compared
    here = tmp_path_factory.mktemp("whole")
    with ThreadPoolExecutor(cores()) as pool:
        return list(pool.map(lambda k: _whole_block(r, k, here / f"row{k}"), range(len(r.timing))))


@pytest.mark.parametrize("k", range(ROWS))
def test_the_cone_gives_the_whole_blocks_path_delay(compared, whole_block, k):
    """Each committed path at each corner (the report's rows), simulated on its cone by the
    comparison and on the whole flat block (whole_block): the arrival at the capture pin
    within CONE_LIMIT (1 %)."""
    r, _ = compared
    rows, _ = _report_rows(e2e.report_path(e2e.BLOCK).read_text())
    row, cn = r.timing[k], r.cones[k]
    assert len(rows) == ROWS and len(whole_block) == ROWS
    assert rows[k][1:4] == (row.path.start, row.path.end, row.corner)
    assert cn.path.key() == row.path.key() and cn.corner == row.corner
    flat = whole_block[k]
    assert flat.path.key() == row.path.key() and flat.corner == row.corner
    assert e2e.cone_agrees(row.spice, flat.spice), (row.spice, flat.spice)


def _cut(cone_deck, drop, why, root):
    """A copy of CONE_DECK under ROOT with the lines DROP (a predicate) taken out by a
    patch applied to it (git apply), the patch's first lines saying why."""
    import difflib
    import subprocess
    root.mkdir(parents=True, exist_ok=True)
    copy = root / "cone.spice"
    text = cone_deck.read_text()
    copy.write_text(text)
    lines = text.splitlines(keepends=True)
    patch = (f"DELIBERATE TEST BUG (tests/test_e2e.py): {why}. Applied to a copy of a cone;\n"
             "never to the comparison's.\n"
             + "".join(difflib.unified_diff(lines, [l for l in lines if not drop(l)],
                                            "a/cone.spice", "b/cone.spice")))
    assert patch.startswith("DELIBERATE TEST BUG") and "\n-" in patch
    (root / "cut.patch").write_text(patch)
    # git apply: git is on every machine that has the clone; it skips the lines before "---"
    subprocess.run(["git", "apply", "-p1", "cut.patch"], cwd=root, check=True)
    assert copy.read_text() != text
    return copy


def _devices_of(block, inst):
    """The element names of INST's devices in BLOCK."""
    names, k = set(), 0
    for line in block.lines:
        if line[0] in "Xx":
            if block.owner[k] == inst:
                names.add(line.split()[0])
            k += 1
    return names


def test_a_cone_missing_a_side_load_is_refused(compared, tmp_path):
    """Path 1's cone at tt as the comparison wrote it passes check_cone; a copy with one
    side load cut out (each in turn), one driver cut out, one capacitor of the path's
    wiring cut out, or one held net's source cut out (an input left floating) is refused,
    naming what is missing."""
    import dataclasses
    r, _ = compared
    cn = r.cones[0]
    e2e.check_cone(r.block, cn)
    assert cn.side and cn.drivers
    def first(line, names):
        return bool(line.split()) and line.split()[0] in names
    for i, (inst, (pin, net)) in enumerate(cn.side.items()):
        names = _devices_of(r.block, inst)
        copy = _cut(cn.deck, lambda l: first(l, names), f"side load {inst} ({pin} on {net}) cut",
                    tmp_path / f"side{i}")
        with pytest.raises(ToolError, match=rf"side load {re.escape(inst)} \({pin} on {re.escape(net)}\) "
                                            rf"has 0 of its {len(names)} devices"):
            e2e.check_cone(r.block, dataclasses.replace(cn, deck=copy))
    drv = cn.drivers[0]
    names = _devices_of(r.block, drv)
    copy = _cut(cn.deck, lambda l: first(l, names), f"driver {drv} cut", tmp_path / "driver")
    with pytest.raises(ToolError, match=rf"driver {re.escape(drv)} has 0 of"):
        e2e.check_cone(r.block, dataclasses.replace(cn, deck=copy))
    d_node = r.block.node[e2e.stages(r.block.netlist, cn.path)[-1].net_out]
    cap = next(l.split()[0] for l in cn.deck.read_text().splitlines()
               if l.startswith("C") and d_node in l.split()[1:3])
    copy = _cut(cn.deck, lambda l: first(l, {cap}), f"capacitor {cap} of the D net cut", tmp_path / "cap")
    with pytest.raises(ToolError, match=rf"{cap} \(.*\) of the block is not in the cone"):
        e2e.check_cone(r.block, dataclasses.replace(cn, deck=copy))
    net, node = sorted(cn.held.items())[0]
    copy = _cut(cn.deck, lambda l: l.startswith("Vhold") and l.split()[1] == node,
                f"the source holding {net} cut", tmp_path / "held")
    with pytest.raises(ToolError, match=rf"net {re.escape(net)} \({node}\) is driven by no instance"):
        e2e.check_cone(r.block, dataclasses.replace(cn, deck=copy))


# ---------------------------------------------------------------- a deck written apart

def _own_deck(netlist, corner, stop, sources, probes, rundir):
    """ngspice on NETLIST (the block's extraction, or a path's cone cut from it, which holds
    its own held nets' sources) with this test's own deck: the kit's whole model section
    for CORNER, SOURCES as given, PROBES written out by wrdata (no .meas)."""
    import subprocess
    from afslice.tools import pdk_root
    temp, vdd = {"tt": (25.0, 1.8)}[corner]
    rundir.mkdir(parents=True, exist_ok=True)
    # the kit's own spinit (HSPICE mode: the block loads in seconds, not a minute)
    spinit = (pdk_root() / "libs.tech" / "ngspice" / "spinit").read_text()
    (rundir / ".spiceinit").write_text(spinit + "set num_threads=1\n")
    lib = pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = ["* written apart from afslice.e2e", f".lib {lib} {corner}", f".temp {temp}",
            f".include {netlist}", *sources, ".option klu",
            ".control", "set wr_singlescale", f"tran 1p {stop:.6g} 0 20p",
            f"wrdata probes.txt {' '.join(probes)}", ".endc", ".end"]
    (rundir / "own.sp").write_text("\n".join(deck) + "\n")
    with slots():            # one of the core budget's slots, as the project's runs hold
        subprocess.run(["ngspice", "-b", "own.sp"], cwd=rundir, check=True,
                       stdout=(rundir / "own.log").open("w"), stderr=subprocess.STDOUT)
    rows = [[float(x) for x in l.split()] for l in (rundir / "probes.txt").read_text().splitlines()
            if l.strip() and not l.lstrip().startswith(("t", "T"))]
    assert rows and rows[-1][0] >= stop * 0.999, "the run stopped early"
    return rows, vdd


def _ramp(t_v, ramp):
    """PWL text from [(time, volts)] steps, each a linear ramp of RAMP centred on its time."""
    pts, v = ["0", f"{t_v[0][1]:.6g}"], t_v[0][1]
    for t, x in t_v[1:]:
        if x != v:
            pts += [f"{t - ramp / 2:.6g}", f"{v:.6g}", f"{t + ramp / 2:.6g}", f"{x:.6g}"]
            v = x
    return "PWL(" + " ".join(pts) + ")"


def _sources(block, resets, sets, period, ramp, vdd, edges):
    """Supplies, a clock rising at k PERIOD, the resets released at PERIOD / 4 and port set
    k applied at (k + 0.5) PERIOD (set 0 from the start)."""
    n = block.node
    out = [f"VDDX {n[block.power]} 0 {vdd}", f"VSSX {n[block.ground]} 0 0"]
    clock = [(0, 0.0)]
    for k in range(1, edges + 1):
        clock += [(k * period, vdd), ((k + 0.5) * period, 0.0)]
    out.append(f"VCLKX {n['clk']} 0 {_ramp(clock, ramp)}")
    for port, off in resets.items():
        out.append(f"VR_{len(out)} {n[port]} 0 {_ramp([(0, vdd * (1 - off)), (period / 4, vdd * off)], ramp)}")
    for port in sets[0]:
        steps = [(0, vdd * sets[0][port])] + [((k + 0.5) * period, vdd * s[port]) for k, s in enumerate(sets) if k]
        out.append(f"VP_{len(out)} {n[port]} 0 {_ramp(steps, ramp)}")
    return out


def _crossings(rows, col, level):
    """(time, rising) of every crossing of LEVEL in column COL, linearly interpolated."""
    out = []
    for a, b in zip(rows, rows[1:]):
        if (a[col] - level) * (b[col] - level) < 0:
            t = a[0] + (level - a[col]) * (b[0] - a[0]) / (b[col] - a[col])
            out.append((t, b[col] > a[col]))
    return out


def test_a_deck_written_apart_gives_the_same_path_delay_and_energy(compared, tmp_path):
    """Path 1 at tt and the first power run, in a deck this test writes itself (the kit's
    whole model section, its own sources, waveforms written out and read here): the
    arrival at the capture pin within 1 % of the comparison's ngspice figure, on the cone
    netlist the comparison ran (its held nets' sources are the cone's: the cone's agreement
    with the whole block is test_the_cone_gives_the_whole_blocks_path_delay's), and the
    supply's energy over the window within 1 %, on the whole block."""
    from afslice import block as blk
    r, _ = compared
    s = blk.spec(e2e.BLOCK)
    period = float(s["clock_period"]) * 1e-9
    ramp = float(s["input_transition"]) * 1e-9 / 0.6
    path, stim = r.stimuli[0]
    k = next(k for k, t in enumerate(r.timing) if t.corner == "tt" and t.path.key() == path.key())
    mine, cn = r.timing[k], r.cones[k]
    assert cn.path.key() == path.key() and cn.corner == "tt"
    d_net = e2e.stages(r.block.netlist, path)[-1].net_out
    vec, energy = r.runs[0]
    t0 = (vec.warm + 1) * period - period / 4
    t1 = t0 + (len(vec.sets) - vec.warm - 1) * period
    decks = [(cn.deck, 3 * period - ramp / 2,
              _sources(r.block, stim.resets, [stim.p1, stim.p2], period, ramp, 1.8, 3),
              [f"v({r.block.node['clk']})", f"v({r.block.node[d_net]})"], tmp_path / "path"),
             (r.block.deck, t1, _sources(r.block, vec.resets, vec.sets, period, ramp, 1.8, len(vec.sets) - 1),
              ["i(VDDX)"], tmp_path / "power")]
    with ThreadPoolExecutor(2) as pool:           # one ngspice thread each
        (rows, vdd), (prow, _) = pool.map(lambda d: _own_deck(d[0], "tt", *d[1:]), decks)
    launch = [t for t, up in _crossings(rows, 1, vdd / 2) if up][1]       # the second rising edge
    d_cross = _crossings(rows, 2, vdd / 2)          # wr_singlescale: time, then each probe
    assert d_cross
    delay = (d_cross[-1][0] - launch) * 1e9
    assert delay == pytest.approx(mine.spice, rel=0.01), (delay, mine.spice)
    e = 0.0
    for a, b in zip(prow, prow[1:]):
        lo, hi = max(a[0], t0), min(b[0], t1)
        if hi > lo:       # trapezoid over the part of the step inside the window
            fa = a[1] + (b[1] - a[1]) * (lo - a[0]) / (b[0] - a[0])
            fb = a[1] + (b[1] - a[1]) * (hi - a[0]) / (b[0] - a[0])
            e += -vdd * (fa + fb) / 2 * (hi - lo)
    assert e == pytest.approx(energy, rel=0.01), (e, energy)


# ---------------------------------------------------------------- cells the block does not hold

@pytest.mark.parametrize("held", [True, False])
def test_a_cell_not_in_the_block_yet_is_named(plant_not_yet, monkeypatch, capsys, tmp_path, held):
    """`python -m afslice.e2e run` names each registered cell the block does not hold yet
    (af_mux2_1 planted so) by its UNMET line, FAIL without its row in UNMET.md; here the
    run then stops on a folder without a routed block (exit 1 either way)."""
    from afslice import block
    plant_not_yet("af_mux2_1", ["block"], held)
    monkeypatch.setattr(block, "paths", lambda name, work: {"results": tmp_path / "none"})
    rc = e2e.main(["run", "--work", str(tmp_path)])
    out, err = capsys.readouterr()
    word = "UNMET" if held else "FAIL "
    assert f"e2e {word} block                  af_mux2_1: not in a routed block yet" in out, out
    assert rc == 1 and "no routed block" in err
