"""Every figure the bench reports for af_xnx2_1 and its kit pair, and for af_mux2_1 and the
kit's mux2_1 and mux2i_1, re-simulated by a deck written in this file.

The deck below shares no code with afslice.bench.transitions: its own netlist text, its own
state walks (written out below, not sequence()), its own PWL sources, its own .meas lines
(edge times by WHEN, supply charge by INTEG, not the bench's TRIG/TARG and AVG) and its own
parsing of ngspice's output. From the project it takes only the model library path, the
Magic-extracted kit cells (extract_kit_cell) and the extracted af_xnx2_1 and af_mux2_1
(fixtures cell_pex, mux_pex): the same netlists the report benches.

The definition re-simulated (the paper's bench, tt 25 C 1.80 V): the inputs walk through
every ordered pair of distinct input states once each, starting and ending at all-zero, the
first input the most significant bit (STATES, STATES3), 2 ns each, 50 ps PWL source edges
into extracted kit buf_1 drivers, each output loaded by one extracted kit buf_1;
  * delay: 50 %-50 % from each switching input pin (the driver's output) to each output that
    switches, worst over the walk;
  * own power: the cell's supply averaged from the first edge (2 ns) to the end;
  * input power: the supply of the cell's drivers minus that of a second set of drivers
    driven by the same sources with nothing on them, same window.
"""
import os
import re
import subprocess
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from afslice import store

from afslice.tools import slots

VDD = 1.8
TEMP = 25
STATE = 2e-9
EDGE = 50e-12
T0 = STATE                                   # power window: first edge to the end of the walk
JOBS = len(os.sched_getaffinity(0))          # asked at once; the core budget bounds what runs
BUF = "sky130_fd_sc_hd__buf_1"
XOR, XNOR = "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"
MUX, MUXI = "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__mux2i_1"

# Two inputs, AB (A the high bit): the paper's order.
STATES = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
# Three inputs, A0 A1 S (A0 the high bit), by the same definition: an Euler circuit of the
# 56 ordered pairs, from 000 back to 000, Fleury's rule with the smallest next state first.
# From each state i in turn it visits every j > i and comes back (i j i j' ...), except that
# from 7 it may not go back to a state whose way out is used up, so it leaves for i + 1
# instead; the edges down left over (7->0 at last) close the walk.
STATES3 = """
000 001 000 010 000 011 000 100 000 101 000 110 000 111
001 010 001 011 001 100 001 101 001 110 001 111
010 011 010 100 010 101 010 110 010 111
011 100 011 101 011 110 011 111
100 101 100 110 100 111
101 110 101 111
110 111
000
""".split()

# A walk: its input pins in state-bit order, its states, and how many arcs (transition,
# switching input, output that switches) one output has on it, counted from the truth tables:
#   XOR/XNOR: 8 (the four one-input changes each way; 00<->11 and 01<->10 leave it alone);
#   MUX: X is 1 in 011, 100, 110, 111 and 0 in 000, 001, 010, 101; summed over the 16 pairs
#   one from each set, the inputs that differ are 6 + 6 + 8 + 8 = 28, each pair both ways.
Walk = namedtuple("Walk", "inputs states arcs")
W2 = Walk(("A", "B"), STATES, 8)
W3 = Walk(("A0", "A1", "S"), STATES3, 2 * 28)


def mux(s):
    """X = S ? A1 : A0 of a state 'A0 A1 S'."""
    return int(s[1] if s[2] == "1" else s[0])


# The cells this file re-simulates: tag -> (cell, walk, {output: value as a function of the
# state string}). Written out in full, not taken from the Verilog models the benches use.
CELLS = {
    "af": ("af_xnx2_1", W2, {"X": lambda s: int(s[0] != s[1]), "XN": lambda s: int(s[0] == s[1])}),
    "xr": (XOR, W2, {"X": lambda s: int(s[0] != s[1])}),
    "xn": (XNOR, W2, {"Y": lambda s: int(s[0] == s[1])}),
    "am": ("af_mux2_1", W3, {"X": mux}),
    "mx": (MUX, W3, {"X": mux}),
    "mi": (MUXI, W3, {"Y": lambda s: 1 - mux(s)}),
}

# Tolerances of the comparison gate, relative to the independent figure. Agreement measured
# (bench vs this deck, tt; both step 5 ps on the same edge times):
#   two inputs, extracted af_xnx2_1 / kit xor2_1 / kit xnor2_1:
#     delays: worst delay within 0.001 % (216.327 ps, 154.535 ps, 129.513 ps both ways),
#     every one of the 32 arcs within 0.002 %; own power within 0.08 % / 0.12 % / 0.11 %,
#     input power 0.08 % / 0.15 % / 0.15 %.
#   three inputs, extracted af_mux2_1 / kit mux2_1 / kit mux2i_1:
#     delays: worst delay within 0.0011 % (246.743 ps, 317.499 ps, 174.462 ps), every one
#     of the 168 arcs within 0.016 % (the largest on mux2i_1's 21 ps arcs: 3 fs; af_mux2_1's
#     within 0.003 %); own power within 0.07 % / 0.10 % / 0.12 %, input power 0.16 % / 0.21 %
#     / 0.21 % (af_mux2_1 as drawn in 80f1ee1). That is with the bench's PWL edges at 50 ps. The bench of 885858f (the first
#     for three inputs) rounded its edge times to 4 digits, so the edges past 100 ns took
#     100 ps: its arcs of 101 <-> 110 were 0.7-2.5 % off and mux2i_1's worst delay 1.9 %,
#     and failed here.
# The power gaps are this deck's INTEG against the bench's AVG at a 5 ps step: at 1 ps the two
# agree within 0.005 % on both powers of mux2_1 and mux2i_1 (this deck's reference drivers'
# charge moved 0.26 % from 5 ps to 1 ps, the largest share of the input-power gap).
# TOL_DELAY leaves room for the two-input arcs' time-step error (5 ps against 1 ps moved the
# worst delays 0.03 % and the shortest arcs up to 0.1 %) but not for the three-input ones'
# (worst delays 0.1 %, mux2i_1's 21 ps arc 0.48 %): a bench that changed its step would show
# here. It still tells apart each output's worst rise and worst fall (af_xnx2_1's X: 215.85 /
# 216.33 ps, 0.22 % apart; the muxes' 7 % to 44 %). TOL_POWER and TOL_INPUT are over twice
# the largest gap seen. All are far inside the faults they must catch (factor 2, swaps: tested
# below).
TOL_DELAY = 0.002
TOL_POWER = 0.005
TOL_INPUT = 0.005


def agree(ours, indep, tol):
    """The comparison gate: OURS (the project's figure) within TOL (relative) of INDEP."""
    if ours is None or indep is None or not indep:
        return False
    return abs(ours - indep) <= tol * abs(indep)


# ---------------------------------------------------------------- the state walks


def every_pair(n):
    s = [format(i, f"0{n}b") for i in range(2 ** n)]
    return {(a, b) for a in s for b in s if a != b}


@pytest.mark.parametrize("walk", [W2, W3], ids=["2in", "3in"])
def test_walk_takes_every_ordered_pair_once(walk):
    n, st = len(walk.inputs), walk.states
    pairs = list(zip(st, st[1:]))
    assert st[0] == st[-1] == "0" * n
    assert len(pairs) == len(set(pairs)) == 2 ** n * (2 ** n - 1)
    assert set(pairs) == every_pair(n)


@pytest.mark.parametrize("walk", [W2, W3], ids=["2in", "3in"])
def test_walk_is_fleury_smallest_first(walk):
    """At every step each smaller unused next state would have stranded unused pairs (none
    of them reachable from it), so the walk had to pass it over; the one taken does not."""
    st = walk.states
    unused = every_pair(len(walk.inputs))

    def strands(v, rest):
        seen, todo = {v}, [v]
        while todo:
            u = todo.pop()
            for a, b in rest:
                if a == u and b not in seen:
                    seen.add(b)
                    todo.append(b)
        return any(a not in seen for a, _ in rest)
    for u, v in zip(st, st[1:]):
        assert (u, v) in unused
        assert not strands(v, unused - {(u, v)}), (u, v)
        for w in sorted(b for a, b in unused if a == u and b < v):
            assert strands(w, unused - {(u, w)}), f"{u}->{w} was free before {u}->{v}"
        unused.remove((u, v))
    assert not unused


@pytest.mark.parametrize("walk", [W2, W3], ids=["2in", "3in"])
def test_walk_is_the_projects(walk):
    """The definition is shared with the bench, the code is not: the same states result."""
    from afslice.bench.transitions import sequence
    n = len(walk.inputs)
    assert [format(s, f"0{n}b") for s in sequence(n)] == list(walk.states)


# ---------------------------------------------------------------- the independent deck

def ports(netlist, cell):
    """Port names of .subckt CELL in NETLIST, in order."""
    text = Path(netlist).read_text()
    text = re.sub(r"\n\s*\+", " ", text)
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1].lower() == cell.lower():
            return [p for p in w[2:] if "=" not in p]
    raise AssertionError(f"{netlist}: no .subckt {cell}")


def instance(name, netlist, cell, conn):
    pins = ports(netlist, cell)
    assert {p.upper() for p in pins} == set(conn), f"{cell}: pins {pins} vs {sorted(conn)}"
    return f"{name} {' '.join(conn[p.upper()] for p in pins)} {cell}"


def pwl(walk, bit):
    """PWL text for input BIT of WALK (0 = the first input): the level of each state, each
    state change a 50 ps ramp starting on the state boundary."""
    st = walk.states
    lv = [VDD * int(s[bit]) for s in st]
    pts = [(0.0, lv[0])]
    for k in range(1, len(st)):
        pts += [(k * STATE, lv[k - 1]), (k * STATE + EDGE, lv[k])]
    return "PWL(" + " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in pts) + ")"


def edges(tags):
    """(k, input, input rises, output, output rises, tag) for every state change k, every
    output of TAGS' cells that changes at it and every input that changes at it."""
    out = []
    for tag in tags:
        _, walk, outs = CELLS[tag]
        st = walk.states
        for k in range(1, len(st)):
            a, b = st[k - 1], st[k]
            for o, f in outs.items():
                if f(a) != f(b):
                    out += [(k, p, b[i] == "1", o, f(b) == 1, tag)
                            for i, p in enumerate(walk.inputs) if a[i] != b[i]]
    return out


def deck(buf, duts):
    """DUTS: {tag: netlist}, all on one walk. Every DUT gets its own drivers, its own supply
    and its own load supply; one more set of drivers (supply vref) drives nothing."""
    walk = CELLS[next(iter(duts))][1]
    assert all(CELLS[t][1] is walk for t in duts), "one deck, one walk"
    t1 = STATE * len(walk.states)
    half = VDD / 2
    ins = [p.lower() for p in walk.inputs]
    L = [f"* independent re-simulation of the {len(walk.states) - 1}-transition bench",
         f'.lib "{model_lib()}" tt',
         f'.include "{buf}"']
    L += [f'.include "{n}"' for n in duts.values()]
    L += [f".temp {TEMP}"]
    L += [f"vsrc_{p} src_{p} 0 {pwl(walk, i)}" for i, p in enumerate(ins)]
    L += [f"vref nref 0 {VDD}"]
    rail = lambda n: {"VPWR": n, "VPB": n, "VGND": "0", "VNB": "0"}
    for p in ins:
        L.append(instance(f"xref_{p}", buf, BUF, dict(rail("nref"), A=f"src_{p}", X=f"refo_{p}")))
    L.append(f".meas tran qref INTEG i(vref) FROM={T0} TO={t1}")
    for tag, net in duts.items():
        cell, _, outs = CELLS[tag]
        L += [f"vdrv_{tag} ndrv_{tag} 0 {VDD}", f"vcell_{tag} ncell_{tag} 0 {VDD}",
              f"vload_{tag} nload_{tag} 0 {VDD}"]
        conn = rail(f"ncell_{tag}")
        for p in ins:
            L.append(instance(f"xdrv_{p}_{tag}", buf, BUF,
                              dict(rail(f"ndrv_{tag}"), A=f"src_{p}", X=f"{p}_{tag}")))
            conn[p.upper()] = f"{p}_{tag}"
        for o in outs:
            conn[o] = f"{o.lower()}_{tag}"
            load = dict(rail(f"nload_{tag}"), A=f"{o.lower()}_{tag}", X=f"lo_{o.lower()}_{tag}")
            L.append(instance(f"xload_{o.lower()}_{tag}", buf, BUF, load))
        L.append(instance(f"xcell_{tag}", net, cell, conn))
        L += [f".meas tran qdrv_{tag} INTEG i(vdrv_{tag}) FROM={T0} TO={t1}",
              f".meas tran qcell_{tag} INTEG i(vcell_{tag}) FROM={T0} TO={t1}"]
        # settled levels, 100 ps before each state ends
        for k in range(len(walk.states)):
            for o in outs:
                L.append(f".meas tran lvl_{k}_{o.lower()}_{tag} FIND v({o.lower()}_{tag}) "
                         f"AT={(k + 1) * STATE - 100e-12}")
    done = set()
    for k, i, irise, o, orise, tag in edges(duts):
        td, i, o = k * STATE, i.lower(), o.lower()
        for name, node, rise in ((f"tin_{k}_{i}_{tag}", f"{i}_{tag}", irise),
                                 (f"tout_{k}_{o}_{tag}", f"{o}_{tag}", orise)):
            if name not in done:
                done.add(name)
                L.append(f".meas tran {name} WHEN v({node})={half} "
                         f"{'RISE' if rise else 'FALL'}=1 TD={td}")
        # the difference inside ngspice: its printout keeps 6 digits, 0.1 ps at 20 ns
        L.append(f".meas tran dly_{k}_{i}_{o}_{tag} PARAM='tout_{k}_{o}_{tag} - tin_{k}_{i}_{tag}'")
    L += [f".tran 5p {t1 * 1e9:g}n", ".end"]
    return "\n".join(L) + "\n"


def model_lib():
    from afslice.tools.ngspice import model_lib as m
    return m()


NUM = re.compile(r"^\s*([a-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)", re.M | re.I)


def simulate(text, rundir):
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    (rundir / "indep.sp").write_text(text)
    with slots():            # one of the core budget's slots, as the project's runs hold
        p = subprocess.run(["ngspice", "-b", "indep.sp"], cwd=rundir, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (rundir / "indep.log").write_text(p.stdout)
    assert p.returncode == 0, f"{rundir}/indep.log: ngspice exited {p.returncode}"
    return {m.group(1).lower(): float(m.group(2)) for m in NUM.finditer(p.stdout)}


class Indep:
    """One DUT's figures from the independent deck."""

    def __init__(self, meas, tag):
        self.tag = tag
        cell, walk, outs = CELLS[tag]
        win = STATE * len(walk.states) - T0
        need = lambda key: meas[key] if key in meas else pytest.fail(f"{tag}: {key} not measured")
        # a source's current flows into its + node: drawn current is negative
        self.power = -need(f"qcell_{tag}") * VDD / win
        self.input_power = -(need(f"qdrv_{tag}") - need("qref")) * VDD / win
        self.levels = {(k, o): need(f"lvl_{k}_{o.lower()}_{tag}")
                       for k in range(len(walk.states)) for o in outs}
        # (k, input, output, output rises) -> delay
        self.delays = {}
        for k, i, irise, o, orise, t in edges([tag]):
            self.delays[(k, i, o, orise)] = need(f"dly_{k}_{i.lower()}_{o.lower()}_{tag}")

    @property
    def worst_delay(self):
        return max(self.delays.values())

    @property
    def best_delay(self):
        return min(self.delays.values())


# ---------------------------------------------------------------- fixtures


def side_by_side(w, buf, nets, bench_outs):
    """The code under test (run_bench, once per cell, as the report calls it) and the
    independent deck (one run, all of NETS), side by side in parallel.
    BENCH_OUTS: {tag: (inputs, {output: function})} as the project hands them to run_bench."""
    from afslice.bench.transitions import run_bench
    with ThreadPoolExecutor(JOBS) as ex:
        ind = ex.submit(simulate, deck(buf, nets), w / "indep")
        ours = {t: ex.submit(run_bench, nets[t], CELLS[t][0], "tt", w / f"bench_{t}",
                             bench_outs[t][1], inputs=bench_outs[t][0], buf=buf) for t in nets}
        meas = ind.result()
        ours = {t: f.result() for t, f in ours.items()}
    return ours, {t: Indep(meas, t) for t in nets}


@pytest.fixture(scope="module")
def runs(kit, cell_pex, tmp_path_factory):
    """The two-input cells: af_xnx2_1, kit xor2_1 and xnor2_1."""
    from afslice.bench.kitcells import extract_kit_cell
    from afslice.views.logic import kit_model
    w = tmp_path_factory.mktemp("indep")
    buf = extract_kit_cell(BUF, w / "buf_1")
    nets = {"af": cell_pex, "xr": extract_kit_cell(XOR, w / "xor2_1"),
            "xn": extract_kit_cell(XNOR, w / "xnor2_1")}
    xnx = {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}
    mx, mn = kit_model(XOR, w / "mx"), kit_model(XNOR, w / "mn")
    bench_outs = {"af": (("A", "B"), xnx), "xr": (mx.inputs, mx.functions()),
                  "xn": (mn.inputs, mn.functions())}
    return side_by_side(w, buf, nets, bench_outs)


@pytest.fixture(scope="module")
def mux_runs(kit, mux_pex, tmp_path_factory):
    """The three-input cells: af_mux2_1 (its pins and functions from its Verilog model, as
    the sign-off benches it), kit mux2_1 and mux2i_1."""
    from afslice import signoff
    from afslice.bench.kitcells import extract_kit_cell
    from afslice.views.logic import kit_model
    w = tmp_path_factory.mktemp("indep_mux")
    buf = extract_kit_cell(BUF, w / "buf_1")
    nets = {"am": mux_pex, "mx": extract_kit_cell(MUX, w / "mux2_1"),
            "mi": extract_kit_cell(MUXI, w / "mux2i_1")}
    mm, mi = kit_model(MUX, w / "mm"), kit_model(MUXI, w / "mi")
    ins, outs = store.bench_outputs("af_mux2_1")
    bench_outs = {"am": (tuple(ins), outs), "mx": (mm.inputs, mm.functions()),
                  "mi": (mi.inputs, mi.functions())}
    return side_by_side(w, buf, nets, bench_outs)


@pytest.fixture
def pair(request, tag):
    """(the bench's BenchResult, the independent Indep) of TAG's cell."""
    ours, ind = request.getfixturevalue("runs" if CELLS[tag][1] is W2 else "mux_runs")
    return ours[tag], ind[tag]


# ---------------------------------------------------------------- the project's figures

def bench_arcs(r, tag):
    """The bench's delays keyed like ours: (k, input, output, output rises) -> s."""
    _, walk, outs = CELLS[tag]
    arcs = {}
    for k, t in enumerate(r.transitions, start=1):
        end = "".join(str(t.end[p]) for p in walk.inputs)
        for (i, o), d in t.delays.items():
            arcs[(k, i, o, outs[o](end) == 1)] = d
    return arcs


def edge_worst(arcs, outs):
    """{(output, rises): worst delay} from an arcs map."""
    return {(o, r): max(d for (_, _, oo, rr), d in arcs.items() if (oo, rr) == (o, r))
            for o in outs for r in (True, False)}


def reverse(walk, k):
    """The transition index of states[k] -> states[k-1] (the walk holds every ordered pair)."""
    st = walk.states
    a, b = st[k - 1], st[k]
    return next(j for j in range(1, len(st)) if (st[j - 1], st[j]) == (b, a))


TAGS = list(CELLS)
FIGURES = {"worst_delay": TOL_DELAY, "power": TOL_POWER, "input_power": TOL_INPUT}


# ---------------------------------------------------------------- the gate itself


@pytest.mark.parametrize("tol", sorted(set(FIGURES.values())))
def test_gate_limits(tol):
    x = 154.5e-12
    assert agree(x, x, tol)
    assert agree(x * (1 + 0.99 * tol), x, tol) and agree(x * (1 - 0.99 * tol), x, tol)
    assert not agree(x * (1 + 1.01 * tol), x, tol)
    assert not agree(x * (1 - 1.01 * tol), x, tol)
    assert not agree(None, x, tol) and not agree(x, None, tol) and not agree(x, 0.0, tol)
    assert not agree(-x, x, tol)


# ---------------------------------------------------------------- the comparisons


def wrong_levels(levels, tag):
    """[(state index, output, volts)] of LEVELS on the other side of VDD/2 from the one
    TAG's function gives."""
    _, walk, outs = CELLS[tag]
    return [(k, o, v) for (k, o), v in levels.items()
            if (v > VDD / 2) != bool(outs[o](walk.states[k]))]


@pytest.mark.parametrize("tag", TAGS)
def test_one_level_on_the_wrong_side_alone(pair, tag):
    """The independent deck's own function check over every output in every state: one
    level moved to 1 mV on the wrong side of VDD/2 is reported alone, 1 mV on the right
    side is not; a high and a low level of each output."""
    _, ind = pair
    _, walk, outs = CELLS[tag]
    for o, f in outs.items():
        for high in (1, 0):
            k = next(k for k, s in enumerate(walk.states) if f(s) == high)
            for mv, wrong in ((1e-3, False), (-1e-3, True)):
                v = VDD / 2 + (mv if high else -mv)
                got = wrong_levels({**ind.levels, (k, o): v}, tag)
                assert got == ([(k, o, v)] if wrong else []), (o, high, mv)


@pytest.mark.parametrize("tag", TAGS)
def test_both_decks_are_functional(pair, tag):
    """Each output settles on the side of VDD/2 its function gives, in every state, in both
    decks; and both decks measured the same arcs (walk.arcs for each output: 8 on the two-input
    walk, 56 on the three-input one)."""
    ours, ind = pair
    _, walk, outs = CELLS[tag]
    assert not wrong_levels(ind.levels, tag)
    assert ours.functional and not ours.missing
    assert len(ind.delays) == walk.arcs * len(outs)
    if walk is W3:   # 000 -> 111 (k = 13) switches the output: an arc from each input
        assert walk.states[12:14] == ["000", "111"]
        assert {i for (k, i, _, _) in ind.delays if k == 13} == set(walk.inputs)
    assert set(bench_arcs(ours, tag)) == set(ind.delays)


@pytest.mark.parametrize("tag", TAGS)
def test_worst_delay(pair, tag):
    ours, ind = pair
    assert agree(ours.worst_delay, ind.worst_delay, TOL_DELAY), \
        f"{tag}: bench {ours.worst_delay * 1e12:.3f} ps, " \
        f"independent {ind.worst_delay * 1e12:.3f} ps"


def arc_mismatches(arcs, ind):
    """[(arc, bench, independent)] of every arc of the independent deck IND that the
    bench's ARCS lack or give more than TOL_DELAY off."""
    return [(a, arcs.get(a), d) for a, d in ind.delays.items() if not agree(arcs.get(a), d, TOL_DELAY)]


@pytest.mark.parametrize("tag", TAGS)
def test_every_arc_and_edge(pair, tag):
    """Every arc (transition, input, output) and the worst rise and worst fall of each output."""
    ours, ind = pair
    arcs = bench_arcs(ours, tag)
    bad = arc_mismatches(arcs, ind)
    assert not bad, f"{tag}: arcs differ (arc, bench, independent): {bad}"
    outs = CELLS[tag][2]
    ow, iw = edge_worst(arcs, outs), edge_worst(ind.delays, outs)
    assert all(agree(ow[e], iw[e], TOL_DELAY) for e in iw), f"{tag}: {ow} vs {iw}"


@pytest.mark.parametrize("tag", TAGS)
def test_own_power(pair, tag):
    ours, ind = pair
    assert agree(ours.power, ind.power, TOL_POWER), \
        f"{tag}: bench {ours.power * 1e6:.4f} uW, independent {ind.power * 1e6:.4f} uW"


@pytest.mark.parametrize("tag", TAGS)
def test_input_power(pair, tag):
    ours, ind = pair
    assert agree(ours.input_power, ind.input_power, TOL_INPUT), \
        f"{tag}: bench {ours.input_power * 1e6:.4f} uW, independent {ind.input_power * 1e6:.4f} uW"


# ---------------------------------------------------------------- the gate can fail


@pytest.mark.parametrize("tag", TAGS)
@pytest.mark.parametrize("figure", list(FIGURES))
def test_gate_just_past_the_limit(pair, tag, figure):
    """Around each simulated figure: just inside the tolerance passes, just outside fails,
    above and below."""
    tol, v = FIGURES[figure], getattr(pair[1], figure)
    assert agree(v * (1 + 0.98 * tol), v, tol) and agree(v * (1 - 0.98 * tol), v, tol)
    assert not agree(v * (1 + 1.02 * tol), v, tol)
    assert not agree(v * (1 - 1.02 * tol), v, tol)


@pytest.mark.parametrize("tag", TAGS)
def test_one_arc_just_past_the_limit_fails_alone(pair, tag):
    """The arcs' check over 8 to 56 arcs an output: one arc of the bench's, the first whose
    output rises and then the first whose output falls, of each output, moved from the
    independent figure by 0.98 x TOL_DELAY passes and 1.02 x fails, above and below, and
    that arc alone is reported; the other arcs stay as the bench measured them."""
    ours, ind = pair
    arcs = bench_arcs(ours, tag)
    assert not arc_mismatches(arcs, ind)
    for o in CELLS[tag][2]:
        for rises in (True, False):
            a = next(a for a in ind.delays if a[2:] == (o, rises))
            for sign in (1, -1):
                for frac, fails in ((0.98, False), (1.02, True)):
                    moved = {**arcs, a: ind.delays[a] * (1 + sign * frac * TOL_DELAY)}
                    got = [m[0] for m in arc_mismatches(moved, ind)]
                    assert got == ([a] if fails else []), (a, sign, frac)
            assert [m[0] for m in arc_mismatches({k: v for k, v in arcs.items() if k != a}, ind)] == [a]


@pytest.mark.parametrize("tag", TAGS)
def test_gross_faults_fail(pair, tag):
    ours, ind = pair
    _, walk, outs = CELLS[tag]
    # a factor of 2 either way, on each figure
    for f in FIGURES:
        for k in (2.0, 0.5):
            assert not agree(getattr(ours, f) * k, getattr(ind, f), FIGURES[f]), (f, k)
    # input power and own power swapped
    assert not agree(ours.input_power, ind.power, TOL_POWER)
    assert not agree(ours.power, ind.input_power, TOL_INPUT)
    # a min given for a max: the best-case delay reported as the worst
    arcs = bench_arcs(ours, tag)
    assert not agree(min(arcs.values()), ind.worst_delay, TOL_DELAY)
    assert not agree(ours.worst_delay, ind.best_delay, TOL_DELAY)
    # a swapped edge: each output's worst rise reported for its worst fall and back
    ow, iw = edge_worst(arcs, outs), edge_worst(ind.delays, outs)
    swapped = {(o, r): ow[(o, not r)] for (o, r) in ow}
    assert not all(agree(swapped[e], iw[e], TOL_DELAY) for e in iw)
    # each arc given the delay of the reverse transition on the same pins (opposite input
    # edge, opposite output edge)
    back = {(k, i, o, r): arcs[(reverse(walk, k), i, o, not r)] for (k, i, o, r) in arcs}
    assert not all(agree(back[a], d, TOL_DELAY) for a, d in ind.delays.items())
    # a swapped sense: each arc given the delay of the same input edge making the opposite
    # output edge (the other inputs at other levels). Every arc has one, a mux's A0 and A1
    # arcs too: with S = 1, A0 rising while A1 falls makes X fall (011 -> 101)
    rises = lambda k, i: walk.states[k][walk.inputs.index(i)] == "1"
    sense = {}
    for (k, i, o, r) in arcs:
        sense[(k, i, o, r)] = next(d for (kk, ii, oo, rr), d in arcs.items()
                                   if (ii, oo, rr) == (i, o, not r)
                                   and rises(kk, ii) == rises(k, i))
    assert not all(agree(sense[a], d, TOL_DELAY) for a, d in ind.delays.items())
    # where several inputs switch at once (three-input walk only), every arc given the delay
    # from the first of them: a bench that measured from one input only
    first = {}
    for (k, i, o, r) in arcs:
        j = min((ii for (kk, ii, oo, rr) in arcs if (kk, oo, rr) == (k, o, r)),
                key=walk.inputs.index)
        if j != i:
            first[(k, i, o, r)] = arcs[(k, j, o, r)]
    assert bool(first) == (walk is W3)
    assert not first or not all(agree(d, ind.delays[a], TOL_DELAY) for a, d in first.items())
