"""Every figure the bench reports for af_xnx2_1 and its kit pair, re-simulated by a deck
written here by hand.

The deck below shares no code with afslice.bench.transitions: its own netlist text, its own
PWL sources, its own .meas lines (edge times by WHEN, supply charge by INTEG, not the
bench's TRIG/TARG and AVG) and its own parsing of ngspice's output. From the project it takes
only the model library path, the Magic-extracted kit cells (extract_kit_cell) and the
extracted af_xnx2_1 (fixture cell_pex): the same netlists the report benches.

The definition re-simulated (the paper's bench, tt 25 C 1.80 V): states AB (A the high bit)
00,01,00,10,00,11,01,10,01,11,10,11,00, 2 ns each, 50 ps PWL source edges into extracted kit
buf_1 drivers, each output loaded by one extracted kit buf_1;
  * delay: 50 %-50 % from the switching input pin (the driver's output) to each output that
    switches, worst over the sequence;
  * own power: the cell's supply averaged from the first edge (2 ns) to the end (26 ns);
  * input power: the supply of the cell's drivers minus that of a second pair of drivers
    driven by the same sources with nothing on them, same window.
"""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

VDD = 1.8
TEMP = 25
STATE = 2e-9
EDGE = 50e-12
STATES = ["00", "01", "00", "10", "00", "11", "01", "10", "01", "11", "10", "11", "00"]
T0, T1 = STATE, STATE * len(STATES)          # power window: first edge to the end
BUF = "sky130_fd_sc_hd__buf_1"
XOR, XNOR = "sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1"

# The cells this file re-simulates: tag -> (cell, {output: value as a function of "AB"}).
# Written out by hand, not taken from the Verilog models the benches use.
CELLS = {
    "af": ("af_xnx2_1", {"X": lambda s: int(s[0] != s[1]), "XN": lambda s: int(s[0] == s[1])}),
    "xr": (XOR, {"X": lambda s: int(s[0] != s[1])}),
    "xn": (XNOR, {"Y": lambda s: int(s[0] == s[1])}),
}

# Tolerances of the comparison gate, relative to the independent figure. Agreement measured
# (bench vs this deck, tt, extracted af_xnx2_1 / kit xor2_1 / kit xnor2_1):
#   delays: worst delay within 0.001 % (215.849 ps, 154.535 ps, 129.513 ps both ways), every
#     one of the 32 arcs within 0.002 %: both decks step 5 ps on the same edge times. The
#     tolerance leaves room for the time-step error itself (5 ps against 1 ps moved the worst
#     delays 0.03 % and the shortest arcs up to 0.1 %), and still tells apart af_xnx2_1's
#     worst X rise and worst X fall (214.97 / 215.85 ps, 0.41 % apart).
#   own power: within 0.09 % / 0.12 % / 0.11 %; input power: 0.08 % / 0.15 % / 0.15 %. The
#     gap is ngspice's INTEG (used here) against AVG (the bench's) at a 5 ps step: INTEG at
#     0.5 ps and AVG at 1 ps agree within 0.01 % on af_xnx2_1's supply.
TOL_DELAY = 0.002
TOL_POWER = 0.005
TOL_INPUT = 0.005


def agree(ours, indep, tol):
    """The comparison gate: OURS (the project's figure) within TOL (relative) of INDEP."""
    if ours is None or indep is None or not indep:
        return False
    return abs(ours - indep) <= tol * abs(indep)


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


def pwl(bit):
    """PWL text for input BIT (0 = A, 1 = B): the level of each state, each state change a
    50 ps ramp starting on the state boundary."""
    lv = [VDD * int(s[bit]) for s in STATES]
    pts = [(0.0, lv[0])]
    for k in range(1, len(STATES)):
        pts += [(k * STATE, lv[k - 1]), (k * STATE + EDGE, lv[k])]
    return "PWL(" + " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in pts) + ")"


def edges():
    """(k, input, input rises, output, output rises, tag) for every state change k and every
    output that changes at it, measured from the one input that changes."""
    out = []
    for k in range(1, len(STATES)):
        a, b = STATES[k - 1], STATES[k]
        moved = [i for i in (0, 1) if a[i] != b[i]]
        for tag, (_, outs) in CELLS.items():
            for o, f in outs.items():
                if f(a) != f(b):
                    assert len(moved) == 1, "an output of an XOR/XNOR changed with both inputs"
                    i = moved[0]
                    out.append((k, "AB"[i], b[i] == "1", o, f(b) == 1, tag))
    return out


def deck(buf, duts):
    """DUTS: {tag: netlist}. Every DUT gets its own driver pair, its own supply and its own
    load supply; one more pair of drivers (supply vref) drives nothing."""
    half = VDD / 2
    L = ["* independent re-simulation of the 12-transition bench",
         f'.lib "{model_lib()}" tt',
         f'.include "{buf}"']
    L += [f'.include "{n}"' for n in duts.values()]
    L += [f".temp {TEMP}",
          f"va src_a 0 {pwl(0)}",
          f"vb src_b 0 {pwl(1)}",
          f"vref nref 0 {VDD}"]
    rail = lambda n: {"VPWR": n, "VPB": n, "VGND": "0", "VNB": "0"}
    for p in "ab":
        L.append(instance(f"xref_{p}", buf, BUF, dict(rail("nref"), A=f"src_{p}", X=f"refo_{p}")))
    L.append(f".meas tran qref INTEG i(vref) FROM={T0} TO={T1}")
    for tag, net in duts.items():
        cell, outs = CELLS[tag]
        L += [f"vdrv_{tag} ndrv_{tag} 0 {VDD}", f"vcell_{tag} ncell_{tag} 0 {VDD}",
              f"vload_{tag} nload_{tag} 0 {VDD}"]
        conn = rail(f"ncell_{tag}")
        for p in "ab":
            L.append(instance(f"xdrv_{p}_{tag}", buf, BUF,
                              dict(rail(f"ndrv_{tag}"), A=f"src_{p}", X=f"{p}_{tag}")))
            conn[p.upper()] = f"{p}_{tag}"
        for o in outs:
            conn[o] = f"{o.lower()}_{tag}"
            load = dict(rail(f"nload_{tag}"), A=f"{o.lower()}_{tag}", X=f"lo_{o.lower()}_{tag}")
            L.append(instance(f"xload_{o.lower()}_{tag}", buf, BUF, load))
        L.append(instance(f"xcell_{tag}", net, cell, conn))
        L += [f".meas tran qdrv_{tag} INTEG i(vdrv_{tag}) FROM={T0} TO={T1}",
              f".meas tran qcell_{tag} INTEG i(vcell_{tag}) FROM={T0} TO={T1}"]
        # settled levels, 100 ps before each state ends
        for k in range(len(STATES)):
            for o in outs:
                L.append(f".meas tran lvl_{k}_{o.lower()}_{tag} FIND v({o.lower()}_{tag}) "
                         f"AT={(k + 1) * STATE - 100e-12}")
    for k, i, irise, o, orise, tag in edges():
        if tag not in duts:
            continue
        td = k * STATE
        L.append(f".meas tran tin_{k}_{o.lower()}_{tag} WHEN v({i.lower()}_{tag})={half} "
                 f"{'RISE' if irise else 'FALL'}=1 TD={td}")
        L.append(f".meas tran tout_{k}_{o.lower()}_{tag} WHEN v({o.lower()}_{tag})={half} "
                 f"{'RISE' if orise else 'FALL'}=1 TD={td}")
        # the difference inside ngspice: its printout keeps 6 digits, 0.1 ps at 20 ns
        L.append(f".meas tran dly_{k}_{o.lower()}_{tag} PARAM='tout_{k}_{o.lower()}_{tag}"
                 f" - tin_{k}_{o.lower()}_{tag}'")
    L += [".tran 5p 26n", ".end"]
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
    p = subprocess.run(["ngspice", "-b", "indep.sp"], cwd=rundir, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (rundir / "indep.log").write_text(p.stdout)
    assert p.returncode == 0, f"{rundir}/indep.log: ngspice exited {p.returncode}"
    return {m.group(1).lower(): float(m.group(2)) for m in NUM.finditer(p.stdout)}


class Indep:
    """One DUT's figures from the independent deck."""

    def __init__(self, meas, tag):
        self.tag = tag
        cell, outs = CELLS[tag]
        win = T1 - T0
        need = lambda key: meas[key] if key in meas else pytest.fail(f"{tag}: {key} not measured")
        # a source's current flows into its + node: drawn current is negative
        self.power = -need(f"qcell_{tag}") * VDD / win
        self.input_power = -(need(f"qdrv_{tag}") - need("qref")) * VDD / win
        self.levels = {(k, o): need(f"lvl_{k}_{o.lower()}_{tag}")
                       for k in range(len(STATES)) for o in outs}
        # (k, input, output, output rises) -> delay
        self.delays = {}
        for k, i, irise, o, orise, t in edges():
            if t == tag:
                self.delays[(k, i, o, orise)] = need(f"dly_{k}_{o.lower()}_{tag}")

    @property
    def worst_delay(self):
        return max(self.delays.values())

    @property
    def best_delay(self):
        return min(self.delays.values())


# ---------------------------------------------------------------- fixtures


@pytest.fixture(scope="module")
def runs(kit, cell_pex, tmp_path_factory):
    """The code under test (run_bench, once per cell, as the report calls it) and the
    independent deck (one run, all three cells), side by side in parallel."""
    from afslice.bench.kitcells import extract_kit_cell
    from afslice.views.logic import kit_model
    from afslice.bench.transitions import run_bench
    w = tmp_path_factory.mktemp("indep")
    buf = extract_kit_cell(BUF, w / "buf_1")
    nets = {"af": cell_pex, "xr": extract_kit_cell(XOR, w / "xor2_1"),
            "xn": extract_kit_cell(XNOR, w / "xnor2_1")}
    xnx = {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}
    bench_outs = {"af": xnx, "xr": kit_model(XOR, w / "mx").functions(),
                  "xn": kit_model(XNOR, w / "mn").functions()}
    with ThreadPoolExecutor(4) as ex:
        ind = ex.submit(simulate, deck(buf, nets), w / "indep")
        ours = {t: ex.submit(run_bench, nets[t], CELLS[t][0], "tt", w / f"bench_{t}",
                             bench_outs[t], buf=buf) for t in nets}
        meas = ind.result()
        ours = {t: f.result() for t, f in ours.items()}
    return ours, {t: Indep(meas, t) for t in nets}


# ---------------------------------------------------------------- the project's figures

def bench_arcs(r, tag):
    """The bench's delays keyed like ours: (k, input, output, output rises) -> s."""
    outs = CELLS[tag][1]
    arcs = {}
    for k, t in enumerate(r.transitions, start=1):
        end = f"{t.end['A']}{t.end['B']}"
        for (i, o), d in t.delays.items():
            arcs[(k, i, o, outs[o](end) == 1)] = d
    return arcs


def edge_worst(arcs, outs):
    """{(output, rises): worst delay} from an arcs map."""
    return {(o, r): max(d for (_, _, oo, rr), d in arcs.items() if (oo, rr) == (o, r))
            for o in outs for r in (True, False)}


def reverse(k):
    """The transition index of STATES[k] -> STATES[k-1] (the sequence holds every ordered pair)."""
    a, b = STATES[k - 1], STATES[k]
    return next(j for j in range(1, len(STATES)) if (STATES[j - 1], STATES[j]) == (b, a))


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


@pytest.mark.parametrize("tag", TAGS)
def test_both_decks_are_functional(runs, tag):
    """Each output settles on the side of VDD/2 its function gives, in every state, in both
    decks; and both decks measured the same arcs (16 for the two-output cell, 8 each kit)."""
    ours, ind = runs[0][tag], runs[1][tag]
    outs = CELLS[tag][1]
    for (k, o), v in ind.levels.items():
        assert (v > VDD / 2) == bool(outs[o](STATES[k])), \
            f"{tag}: {o} = {v:.3f} V in state {STATES[k]}"
    assert ours.functional and not ours.missing
    assert len(ind.delays) == 8 * len(outs)
    assert set(bench_arcs(ours, tag)) == set(ind.delays)


@pytest.mark.parametrize("tag", TAGS)
def test_worst_delay(runs, tag):
    ours, ind = runs[0][tag], runs[1][tag]
    assert agree(ours.worst_delay, ind.worst_delay, TOL_DELAY), \
        f"{tag}: bench {ours.worst_delay * 1e12:.3f} ps, " \
        f"independent {ind.worst_delay * 1e12:.3f} ps"


@pytest.mark.parametrize("tag", TAGS)
def test_every_arc_and_edge(runs, tag):
    """Every arc (transition, input, output) and the worst rise and worst fall of each output."""
    ours, ind = runs[0][tag], runs[1][tag]
    arcs = bench_arcs(ours, tag)
    bad = [(a, arcs[a], d) for a, d in ind.delays.items() if not agree(arcs.get(a), d, TOL_DELAY)]
    assert not bad, f"{tag}: arcs differ (arc, bench, independent): {bad}"
    outs = CELLS[tag][1]
    ow, iw = edge_worst(arcs, outs), edge_worst(ind.delays, outs)
    assert all(agree(ow[e], iw[e], TOL_DELAY) for e in iw), f"{tag}: {ow} vs {iw}"


@pytest.mark.parametrize("tag", TAGS)
def test_own_power(runs, tag):
    ours, ind = runs[0][tag], runs[1][tag]
    assert agree(ours.power, ind.power, TOL_POWER), \
        f"{tag}: bench {ours.power * 1e6:.4f} uW, independent {ind.power * 1e6:.4f} uW"


@pytest.mark.parametrize("tag", TAGS)
def test_input_power(runs, tag):
    ours, ind = runs[0][tag], runs[1][tag]
    assert agree(ours.input_power, ind.input_power, TOL_INPUT), \
        f"{tag}: bench {ours.input_power * 1e6:.4f} uW, independent {ind.input_power * 1e6:.4f} uW"


# ---------------------------------------------------------------- the gate can fail


@pytest.mark.parametrize("tag", TAGS)
@pytest.mark.parametrize("figure", list(FIGURES))
def test_gate_just_past_the_limit(runs, tag, figure):
    """Around each simulated figure: just inside the tolerance passes, just outside fails,
    above and below."""
    tol, v = FIGURES[figure], getattr(runs[1][tag], figure)
    assert agree(v * (1 + 0.98 * tol), v, tol) and agree(v * (1 - 0.98 * tol), v, tol)
    assert not agree(v * (1 + 1.02 * tol), v, tol)
    assert not agree(v * (1 - 1.02 * tol), v, tol)


@pytest.mark.parametrize("tag", TAGS)
def test_gross_faults_fail(runs, tag):
    ours, ind = runs[0][tag], runs[1][tag]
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
    outs = CELLS[tag][1]
    ow, iw = edge_worst(arcs, outs), edge_worst(ind.delays, outs)
    swapped = {(o, r): ow[(o, not r)] for (o, r) in ow}
    assert not all(agree(swapped[e], iw[e], TOL_DELAY) for e in iw)
    # each arc given the delay of the reverse transition on the same pins (opposite input
    # edge, opposite output edge)
    back = {(k, i, o, r): arcs[(reverse(k), i, o, not r)] for (k, i, o, r) in arcs}
    assert not all(agree(back[a], d, TOL_DELAY) for a, d in ind.delays.items())
    # a swapped sense: each arc given the delay of the same input edge making the opposite
    # output edge (the other input at its other level)
    sense = {}
    for (k, i, o, r) in arcs:
        rise_in = STATES[k]["AB".index(i)] == "1"
        sense[(k, i, o, r)] = next(d for (kk, ii, oo, rr), d in arcs.items()
                                   if (ii, oo, rr) == (i, o, not r)
                                   and (STATES[kk]["AB".index(ii)] == "1") == rise_in)
    assert not all(agree(sense[a], d, TOL_DELAY) for a, d in ind.delays.items())
