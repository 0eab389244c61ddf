"""af_cmp42_1's report (reports/af_cmp42_1.json and .md) against a simulation written here.

The report benches the slice's schematic with estimated parasitics and the three
references over every ordered pair of the 32 input states at tt and ss; once the slice is
drawn, its extraction too, and for the slowdown from schematic to extraction its bare hand
schematic and (B) from the kit's own netlist (written here), and the cells its stages are
cut from, their kit cells and (B)'s kit cell alone on the paper's bench. This file
re-simulates what it can afford of that and checks the rest against the report's own sums:

  * delays: each output's worst arc of each netlist at each corner (the JSON's `from`
    state, `to` state and `input`), re-simulated in a deck of its own: from the DC point
    of the state the walk passes just before `from` (of `from` itself where it opens one of
    the bench's runs), each state held one state time, then the edge to `to`; 50 % of the
    input pin to the output's last 50 % crossing before that state ends. Each arc's reverse
    (`to` back to `from`, same input) is simulated too, so that a swapped edge and a faster
    arc given for the worst are seen by value;
  * energy: the first chunk of the walk at tt (55 transitions from the DC point of state
    0), each netlist's own supply and its drivers' supply less that of drivers driving
    nothing, first edge to the end; the energy per transition at both corners as the sum of
    the chunks' energies over the sum of their transitions;
  * the slowdown cells' worst arc per output, from schematic and from extraction, and its
    reverse, at tt and ss (a deck of its own each, as the slice's arcs);
  * the md's figures are the JSON's, as printed (the slowdown table's too);
  * the sizing report's chosen point (the schematic the report benches) on the sizing's
    ranking walk, rebuilt from the seed and count the sizing report states: its worst
    delay at tt and ss and its energies at tt.

Nothing is shared with afslice.bench.transitions or afslice.circuit: the walk (Fleury's
rule, smallest next state first) and its cut into chunks, the outputs' functions, the deck
text (PWL sources, drivers, loads, supplies), the waveforms (ngspice's binary raw file, read
here), the crossings and the supply integrals are this file's (the .subckt pin reader is
the independent benches' own, tests/indep_lib.py). From the project it takes
only the model lines (fet_models), the extracted kit buf_1 (extract_kit_cell) and the
netlists under test (circuit.netlist, references.references, the drawn slice's and cells'
extraction as the sign-off makes it, the kit cells' extraction); the kit's own netlists it
reads from the kit's spice file itself.

The bench's definition re-simulated (the report's header): X1 the most significant input
bit; each input driven by an extracted kit buf_1 from a PWL source with 50 ps edges at the
state boundaries, each output loaded by one extracted kit buf_1; the netlist, its drivers,
its loads and the reference drivers each on their own supply source.
"""
import json
import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from afslice.cells import CELLS
from afslice.tools import slots
from indep_lib import subckt_ports   # the independent benches' own .subckt reader

ROOT = Path(__file__).resolve().parents[1]
CELL = "af_cmp42_1"
JSON = ROOT / "reports" / f"{CELL}.json"
MD = ROOT / "reports" / f"{CELL}.md"
BUF = "sky130_fd_sc_hd__buf_1"
INPUTS = ("X1", "X2", "X3", "X4", "CIN")
OUTPUTS = ("SUM", "CARRY", "COUT")
# The netlists of the report: the slice's schematic with estimated parasitics, the three
# references and, once the slice is drawn, its extraction (drawn), its bare hand schematic
# (slice_bare) and (B) from the kit's own netlist (B_bare); COMPARED those of the corner
# tables, the bare ones only in the slowdown table.
DRAWN = CELL in CELLS
COMPARED = ("slice", "A", "B", "C") + (("drawn",) if DRAWN else ())
KEYS = COMPARED + (("slice_bare", "B_bare") if DRAWN else ())
BARE = {"drawn": "slice_bare", "B": "B_bare"} if DRAWN else {}
# corner: (temperature C, supply V, seconds a state): the kit's Liberty corners tt_025C_1v80
# and ss_100C_1v60; 2 ns a state at tt (the paper's bench), 4 ns at ss, where two chained
# kit fa_1 need about 2 ns from an input to SUM
CORNERS = {"tt": (25.0, 1.80, 2e-9), "ss": (100.0, 1.60, 4e-9)}
FIRST = next(iter(CORNERS))
EDGE = 50e-12
STEP = 5e-12          # .tran step (and so ngspice's largest time step)
MOST = 56             # most transitions in one bench run
LEAD = 1              # states of the walk simulated before an arc's `from` state
# ngspice runs asked for at once (one thread each): one per core the process may use; the
# core budget every worker shares (afslice.tools.slots) bounds what runs
JOBS = len(os.sched_getaffinity(0))

# Tolerances, relative to this file's figure. Seen against a report of the walk's first
# two runs (the same code as the whole report's): all 24 worst arcs within 0.009 %, own
# energies within 0.0004 % and the drivers' within 0.004 % (the bench averages a supply
# current, this file integrates it over the time points). From the DC point of `from`
# alone (LEAD = 0) the arcs of the references built of kit fa_1 came out up to 2.1 %
# slower: their inner nodes keep what the walk's previous state left there; one state
# before (LEAD = 1) brings them to 0.009 %, two to 0.009 % too.
# TOL_DELAY sits far above that and below the closest an arc and its reverse came (two kit
# fa_1's COUT: 1.5 % apart at tt, 1.0 % at ss), so a swapped edge fails there too; a factor
# of 2 is 200 times it. TOL_ENERGY: a chunk halved is 50 times it. TOL_SUM is float
# rounding: the JSON keeps every digit.
TOL_DELAY = 0.005
TOL_ENERGY = 0.01
TOL_SUM = 1e-9


def agree(ours, indep, tol):
    """The gate: OURS (the report's figure) within TOL (relative) of INDEP."""
    if ours is None or indep is None or not indep:
        return False
    return abs(ours - indep) <= tol * abs(indep)


def function(bits):
    """{output: 0/1} of a state 'x1x2x3x4cin', written from the compressor's definition:
    COUT the majority of X1 X2 X3, SUM the parity of all five, CARRY what is left."""
    x = [int(c) for c in bits]
    cout = int(x[0] + x[1] + x[2] >= 2)
    total = sum(x)
    s = total % 2
    return {"SUM": s, "CARRY": (total - s) // 2 - cout, "COUT": cout}


class Logic:
    """A netlist's pins and function: INPUTS (the first the most significant bit of a
    state), OUTPUTS, FN(bits) -> {output: 0/1}."""

    def __init__(self, inputs, outputs, fn):
        self.inputs, self.outputs, self.fn = tuple(inputs), tuple(outputs), fn


SLICE = Logic(INPUTS, OUTPUTS, function)


def depends(output, lg=SLICE):
    """The inputs OUTPUT depends on: those whose flip, from some state of the others, flips
    it (COUT, the majority of X1 X2 X3, never on X4 or CIN). An output is timed only from
    these: an input it ignores that switches with them would only add its driver's skew."""
    n = len(lg.inputs)
    return {p for i, p in enumerate(lg.inputs) for s in range(2 ** n)
            if lg.fn(fmt(s, n))[output] != lg.fn(fmt(s ^ (1 << (n - 1 - i)), n))[output]}


def fmt(state, n=len(INPUTS)):
    return format(state, f"0{n}b")


# ---------------------------------------------------------------- the walk


def fleury(n, edges=None):
    """A walk from 0 back to 0 over EDGES (default every ordered pair of the 2^n states),
    each once: at each state the smallest next state whose edge does not leave an unused
    edge out of reach."""
    succ = {s: sorted(b for a, b in edges if a == s) if edges is not None
            else sorted(set(range(2 ** n)) - {s}) for s in range(2 ** n)}

    def all_reachable(frm):
        seen, stack = {frm}, [frm]
        while stack:
            for t in succ[stack.pop()]:
                if t not in seen:
                    seen.add(t)
                    stack.append(t)
        return all(s in seen for s, out in succ.items() if out)
    walk = [0]
    while succ[walk[-1]]:
        here = walk[-1]
        for nxt in list(succ[here]):
            succ[here].remove(nxt)
            if all_reachable(nxt):
                break
            succ[here].insert(0, nxt)
            succ[here].sort()
        else:
            raise AssertionError(f"no way on from state {here}")
        walk.append(nxt)
    assert not any(succ.values()), "the walk stopped with edges unused"
    return walk


def cut(walk, most=MOST):
    """The walk in the fewest runs of at most MOST transitions, as even as the count
    allows: run i ends at transition round(i n / k), halves rounded up."""
    n = len(walk) - 1
    k = (n + most - 1) // most
    ends = [(2 * i * n + k) // (2 * k) for i in range(k + 1)]
    return [walk[a:b + 1] for a, b in zip(ends, ends[1:])]


WALK = fleury(len(INPUTS))
RUNS = cut(WALK)


def test_walk_and_its_runs():
    """992 transitions, every ordered pair of distinct states once, from 0 back to 0; 18
    runs of 55 or 56 transitions, each starting where the one before ended."""
    pairs = list(zip(WALK, WALK[1:]))
    assert len(pairs) == 992 and len(set(pairs)) == 992 and all(a != b for a, b in pairs)
    assert WALK[0] == WALK[-1] == 0
    runs = cut(WALK)
    assert len(runs) == 18 and {len(r) - 1 for r in runs} == {55, 56}
    assert sum(len(r) - 1 for r in runs) == 992
    assert all(a[-1] == b[0] for a, b in zip(runs, runs[1:]))
    assert runs[0][0] == 0 and runs[-1][-1] == 0


# ---------------------------------------------------------------- decks and waveforms


def place(name, netlist, cell, conn):
    """An instance of CELL of NETLIST connected by pin name (an extracted cell has its own
    pin order)."""
    pins = subckt_ports(netlist, cell)
    # the slice has its own well taps: no VPB / VNB pins, its bodies on the rails
    assert {p.upper() for p in pins} in (set(conn), set(conn) - {"VPB", "VNB"}), \
        f"{netlist}: {cell} pins {pins}, want {sorted(conn)}"
    return f"{name} {' '.join(conn[p.upper()] for p in pins)} {cell}"


def rails(node):
    return {"VPWR": node, "VPB": node, "VGND": "0", "VNB": "0"}


def source(name, node, states, bit, vdd, T, n=len(INPUTS)):
    """A PWL source at input BIT's level (of N) in each of STATES, T a state, 50 ps ramps
    starting on the state boundaries."""
    lv = [vdd * ((s >> (n - 1 - bit)) & 1) for s in states]
    pts = [f"0 {lv[0]:g}"]
    for j in range(1, len(states)):
        if lv[j] != lv[j - 1]:
            pts += [f"{j * T * 1e12:.3f}p {lv[j - 1]:g}", f"{(j * T + EDGE) * 1e12:.3f}p {lv[j]:g}"]
    return f"{name} {node} 0 PWL({' '.join(pts)})"


def dut_copy(tag, net, srcs, supplies, buf, lg=SLICE):
    """Lines of one netlist NET = (spice, cell) with its own drivers (fed from SRCS, one
    node per input) and loads: DUT pins in_TAG_*/out_TAG_*, supplies {'own','drv','load'}."""
    spice, cell = net
    conn = rails(supplies["own"])
    L = []
    for p in lg.inputs:
        conn[p] = f"in_{tag}_{p.lower()}"
        L.append(place(f"xd_{tag}_{p.lower()}", buf, BUF,
                       dict(rails(supplies["drv"]), A=srcs[p], X=conn[p])))
    for o in lg.outputs:
        conn[o] = f"out_{tag}_{o.lower()}"
        L.append(place(f"xl_{tag}_{o.lower()}", buf, BUF,
                       dict(rails(supplies["load"]), A=conn[o], X=f"lo_{tag}_{o.lower()}")))
    L.append(place(f"xu_{tag}", spice, cell, conn))
    return L


def head(corner, title, buf, spices):
    from afslice.tools.ngspice import fet_models
    temp = CORNERS[corner][0]
    for f in [buf, *spices]:
        assert not re.search(r"^\s*\.end\s*$", Path(f).read_text(), re.M | re.I), \
            f"{f}: a .end would end the deck"
    return ([f"* {title}"] + fet_models(corner) + [f'.include "{buf}"']
            + [f'.include "{s}"' for s in sorted(set(map(str, spices)))] + [f".temp {temp}"])


def delay_deck(corner, copies, buf, T=None):
    """COPIES [(tag, (spice, subckt), Logic, states)], each a netlist on the few STATES of
    one arc (the last transition), from the DC point of the first; each with its own
    sources, drivers and loads, all on one supply (nothing is integrated). The copies'
    states change on the same boundaries, T apart (default the corner's state time); the
    deck runs as long as the longest."""
    _, vdd, state = CORNERS[corner]
    T = T or state
    L = head(corner, f"{CELL}: {len(copies)} arcs at {corner}", buf, [net[0] for _, net, _, _ in copies])
    L.append(f"vdd vdd 0 {vdd}")
    save = []
    for tag, net, lg, states in copies:
        n = len(lg.inputs)
        srcs = {p: f"s_{tag}_{p.lower()}" for p in lg.inputs}
        L += [source(f"v{srcs[p]}", srcs[p], states, i, vdd, T, n) for i, p in enumerate(lg.inputs)]
        L += dut_copy(tag, net, srcs, {"own": "vdd", "drv": "vdd", "load": "vdd"}, buf, lg)
        save += [f"v(in_{tag}_{p.lower()})" for p in lg.inputs] + [f"v(out_{tag}_{o.lower()})" for o in lg.outputs]
    stop = T * max(len(c[3]) for c in copies)
    L += [".save " + " ".join(save), f".tran {STEP * 1e12:g}p {stop * 1e9:g}n", ".end"]
    return "\n".join(L) + "\n", stop


def energy_deck(corner, states, nets, buf, inputs=False):
    """Every netlist of NETS on the walk STATES, each with its own drivers (supply
    vdrv_KEY), netlist supply (vown_KEY) and loads (vload_KEY); one more set of drivers
    (vref) on the same sources drives nothing."""
    _, vdd, T = CORNERS[corner]
    L = head(corner, f"{CELL}: {len(states) - 1} transitions at {corner}", buf, [n[0] for n in nets.values()])
    srcs = {p: f"src_{p.lower()}" for p in INPUTS}
    L += [source(f"v{srcs[p]}", srcs[p], states, i, vdd, T) for i, p in enumerate(INPUTS)]
    L.append(f"vref nref 0 {vdd}")
    L += [place(f"xr_{p.lower()}", buf, BUF, dict(rails("nref"), A=srcs[p], X=f"ref_{p.lower()}"))
          for p in INPUTS]
    save = ["i(vref)"]
    for key in nets:
        k = key.lower()
        L += [f"vown_{k} nown_{k} 0 {vdd}", f"vdrv_{k} ndrv_{k} 0 {vdd}", f"vload_{k} nload_{k} 0 {vdd}"]
        L += dut_copy(k, nets[key], srcs, {"own": f"nown_{k}", "drv": f"ndrv_{k}", "load": f"nload_{k}"}, buf)
        save += [f"i(vown_{k})", f"i(vdrv_{k})"] + [f"v(out_{k}_{o.lower()})" for o in OUTPUTS]
        save += [f"v(in_{k}_{p.lower()})" for p in INPUTS] if inputs else []
    stop = T * len(states)
    L += [".save " + " ".join(save), f".tran {STEP * 1e12:g}p {stop * 1e9:g}n", ".end"]
    return "\n".join(L) + "\n", stop


def read_raw(path):
    """{vector name: array} of an ngspice binary raw file of one real analysis."""
    data = Path(path).read_bytes()
    text, sep, body = data.partition(b"Binary:\n")
    assert sep, f"{path}: not a binary raw file"
    lines = text.decode().splitlines()
    assert any(l.strip() == "Flags: real" for l in lines), f"{path}: not a real analysis"
    nvar = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
    at = next(i for i, l in enumerate(lines) if l.startswith("Variables:"))
    names = [lines[at + 1 + i].split()[1].lower() for i in range(nvar)]
    vals = np.frombuffer(body, dtype="<f8")
    assert vals.size % nvar == 0, f"{path}: {vals.size} numbers for {nvar} vectors"
    return dict(zip(names, vals.reshape(-1, nvar).T))


def run_deck(text, stop, rundir, name):
    """Run TEXT in RUNDIR (one thread) and return its waveforms; the run must reach STOP
    (ngspice writes its raw file even when it stops early)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    (rundir / f"{name}.sp").write_text(text)
    raw = rundir / f"{name}.raw"
    raw.unlink(missing_ok=True)
    with slots():            # one of the core budget's slots, as the project's runs hold
        p = subprocess.run(["ngspice", "-b", "-r", raw.name, f"{name}.sp"], cwd=rundir, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    log = rundir / f"{name}.log"
    log.write_text(p.stdout)
    assert p.returncode == 0 and raw.is_file(), f"{log}: ngspice exited {p.returncode}"
    assert "timestep too small" not in p.stdout.lower(), f"{log}: timestep too small"
    w = read_raw(raw)
    assert w["time"][-1] >= stop * (1 - 1e-9), f"{log}: stopped at {w['time'][-1]:.4g} s of {stop:.4g} s"
    return w


def crossings(t, v, level):
    """[(time, rises)] of V crossing LEVEL, linear between the time points."""
    above = v > level
    i = np.nonzero(above[1:] != above[:-1])[0]
    tc = t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])
    return list(zip(tc.tolist(), above[i + 1].tolist()))


def charge(t, i, t0, t1):
    """The integral of I over [T0, T1] (trapezoids over the time points, the ends
    interpolated)."""
    ts = np.concatenate(([t0], t[(t > t0) & (t < t1)], [t1]))
    return float(np.trapezoid(np.interp(ts, t, i), ts))


# ---------------------------------------------------------------- the report


def read_report(json_path, md_path):
    missing = [p for p in (json_path, md_path) if not p.is_file()]
    if missing:
        pytest.fail(f"{missing[0]}: no report to check (`afslice report {CELL}` writes it)",
                    pytrace=False)
    try:
        figures = json.loads(json_path.read_text())
    except json.JSONDecodeError as e:
        pytest.fail(f"{json_path}: not JSON ({e})", pytrace=False)
    for corner in CORNERS:
        for key in KEYS:
            if key not in figures.get(corner, {}):
                pytest.fail(f"{json_path}: no figures for {key} at {corner}", pytrace=False)
    return figures, md_path.read_text()


@pytest.fixture(scope="session")
def report():
    """(the JSON's figures, the md's text); session-scoped so that a missing report fails
    before any netlist is built (pytest sets up wider scopes first)."""
    return read_report(JSON, MD)


def renamed(src, cell, dest, new):
    """DEST: a copy of netlist SRC with its .subckt CELL named NEW (a deck holds several
    netlists of one cell), any trailing .end left out; returns (DEST, NEW)."""
    text = re.sub(r"^\s*\.end\s*$", "", Path(src).read_text(), flags=re.M | re.I)
    text, n = re.subn(rf"^(\.subckt\s+){re.escape(cell)}(?=\s)", rf"\g<1>{new}", text, flags=re.M | re.I)
    assert n == 1, f"{src}: {n} .subckt {cell}"
    text = re.sub(rf"^(\.ends\s+){re.escape(cell)}\b", rf"\g<1>{new}", text, flags=re.M | re.I)
    Path(dest).write_text(text)
    return Path(dest), new


def kit_netlist(cell, dest, new):
    """DEST: the kit's own netlist of CELL (its .subckt in the kit's spice file), named NEW."""
    from afslice.tools import KIT_LIB, pdk_root
    text = (pdk_root() / "libs.ref" / KIT_LIB / "spice" / f"{KIT_LIB}.spice").read_text()
    m = re.search(rf"^\.subckt {re.escape(cell)} .*?^\.ends", text, re.M | re.S)
    assert m, f"no .subckt {cell} in the kit's netlist"
    Path(dest).write_text(m.group(0) + "\n")
    return renamed(dest, cell, dest, new)


# (B) from the kit's own netlists, as written here: FA1(X1, X2, X3) -> S1, COUT and
# FA2(S1, X4, CIN) -> SUM, CARRY, no route capacitance
FA_CHAIN = (("xf1", {"A": "X1", "B": "X2", "CIN": "X3", "SUM": "s1", "COUT": "COUT"}),
            ("xf2", {"A": "s1", "B": "X4", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"}))


def fa_chain(dest):
    fa, sub = kit_netlist("sky130_fd_sc_hd__fa_1", Path(dest).with_name("indep_fa.spice"), "indep_fa")
    L = [".subckt indep_fa_chain " + " ".join(INPUTS + OUTPUTS) + " VGND VNB VPB VPWR"]
    for name, pins in FA_CHAIN:
        L.append(place(name, fa, sub, {"VGND": "VGND", "VNB": "VNB", "VPB": "VPB", "VPWR": "VPWR", **pins}))
    Path(dest).write_text(fa.read_text() + "\n".join(L) + "\n.ends\n")
    return Path(dest), "indep_fa_chain"


@pytest.fixture(scope="session")
def cmp42_nets(kit, refs, pex, tmp_path_factory):
    """({key: (spice, top subckt)} of the netlists the report benches, each top named apart
    for decks that hold several; {key: the top subckt as the project names it}; the
    extracted kit buf_1). (B) without parasitics is written here from the kit's netlist.
    The drawn slice is the session's one extraction (the pex fixture: the store's, as the
    sign-off extracts it), the one the sign-off's simulation below runs on too."""
    from afslice import circuit
    from afslice.bench.kitcells import extract_kit_cell
    work = tmp_path_factory.mktemp("cmp42_nets")
    src = {"slice": (circuit.netlist(CELL, work)[0], CELL)}
    src.update({k: (r.spice, r.cell) for k, r in refs[1].items()})
    if DRAWN:
        src["drawn"] = (pex(CELL), CELL)
        src["slice_bare"] = (ROOT / "views" / "spice" / f"{CELL}.spice", CELL)
    nets = {k: renamed(p, c, work / f"net_{k}.spice", f"indep_{k.lower()}") for k, (p, c) in src.items()}
    if DRAWN:
        nets["B_bare"] = fa_chain(work / "net_b_bare.spice")
    return nets, {k: c for k, (_, c) in src.items()}, extract_kit_cell(BUF, work / "buf_1")


def arcs_of(figures, corner):
    """The transitions to simulate at CORNER: each netlist's worst arcs and their
    reverses, [(key, from, to)], one copy each (an arc that is no arc of its output is
    not simulated: delay_faults names it)."""
    out = []
    for key in KEYS:
        for o, arc in figures[corner][key]["worst"].items():
            if o not in OUTPUTS or arc_error(arc, o):
                continue
            for a, b in ((arc["from"], arc["to"]), (arc["to"], arc["from"])):
                if (key, a, b) not in out:
                    out.append((key, a, b))
    return out


def lead_in(a, b, lead, walk=WALK, runs=RUNS):
    """The states a copy simulates for the transition A -> B: up to LEAD states the walk
    passes before A (none before the first state of A's run: the bench starts each run
    from its DC point), A and B."""
    n = len(a)
    j = next((j for j in range(1, len(walk)) if (fmt(walk[j - 1], n), fmt(walk[j], n)) == (a, b)), None)
    assert j is not None, f"{a} -> {b} is no transition of the walk"
    start = 0
    for r in runs:
        if start + len(r) - 1 >= j:
            break
        start += len(r) - 1
    return tuple(walk[max(start, j - 1 - lead):j + 1])


def arc_delays(w, key, states, corner, tag="c", lg=SLICE, T=None):
    """{(key, output, from, to, input): s} of the last transition of STATES of copy TAG,
    from every input to every output that switch, and [why] where an output is on the wrong
    side of VDD/2 at the end of a state or does not cross to its new side in the last state
    (T a state, default the corner's)."""
    _, vdd, state = CORNERS[corner]
    T = T or state
    t = w["time"]
    n = len(lg.inputs)
    a, b = fmt(states[-2], n), fmt(states[-1], n)
    t0, t1 = T * (len(states) - 1), T * len(states)
    delays, wrong = {}, []
    for o in lg.outputs:
        v = w[f"v(out_{tag}_{o.lower()})"]
        ends = [float(np.interp((j + 1) * T - 20e-12, t, v)) > vdd / 2 for j in range(len(states))]
        if ends != [bool(lg.fn(fmt(s, n))[o]) for s in states]:
            wrong.append((key, a, b, o, "wrong level"))
            continue
        if lg.fn(a)[o] == lg.fn(b)[o]:
            continue
        last = [(tc, r) for tc, r in crossings(t, v, vdd / 2) if t0 <= tc <= t1]
        if not last or last[-1][1] != bool(lg.fn(b)[o]):
            wrong.append((key, a, b, o, "no crossing to its new level"))
            continue
        for i, p in enumerate(lg.inputs):
            if a[i] == b[i] or p not in depends(o, lg):
                continue
            tin = [tc for tc, r in crossings(t, w[f"v(in_{tag}_{p.lower()})"], vdd / 2)
                   if tc >= t0 and r == (b[i] == "1")]
            if not tin:
                wrong.append((key, a, b, o, f"{p} does not cross"))
                continue
            delays[(key, o, a, b, p)] = last[-1][0] - tin[0]
    return delays, wrong


def energies(w, states, nets, corner):
    """{key: (own J, drivers J)} over the first edge to the end, and [(key, state, output)]
    of outputs on the wrong side of VDD/2 at the end of a state."""
    _, vdd, T = CORNERS[corner]
    t, stop = w["time"], T * len(states)
    q = lambda name: charge(t, w[f"i({name})"], T, stop)
    ref = q("vref")
    # a source's current flows into its + node: drawn current is negative
    out = {key: (-q(f"vown_{key.lower()}") * vdd, -(q(f"vdrv_{key.lower()}") - ref) * vdd) for key in nets}
    wrong = []
    for j, s in enumerate(states):
        at = (j + 1) * T - 20e-12
        for key in nets:
            for o, want in function(fmt(s)).items():
                v = float(np.interp(at, t, w[f"v(out_{key.lower()}_{o.lower()})"]))
                if (v > vdd / 2) != bool(want):
                    wrong.append((key, j, o))
    return out, wrong


@pytest.fixture(scope="module")
def sims(report, cmp42_nets, pex, tmp_path_factory):
    """The re-simulations, all in one pool JOBS at a time: the first run of the walk at tt
    (one deck a netlist), every arc of arcs_of and, once drawn, every slowdown cell's arc
    (one deck an arc). Measured on 2 cores (ngspice core-seconds, af_cmp42_1 as drawn):
    the seven first-run decks 121 s, all seven netlists in one deck 164 s; tt's 38 arcs one
    deck each 39 s, two a deck 43 s, one deck a netlist 64 s; a corner's 24 cell arcs in
    one deck 19-20 s, eight a deck 9.1 s, one deck each 8.3-9.8 s. A deck's models load in
    0.1 s, all that putting copies in one deck could save; the copies cost more together.
    {"delays": {corner: ({arc: s}, [why])}, "energy": ({key: (own, drivers)}, [why]),
     "cells": {corner: ({(cell, kind, output, from, to, input): s}, [why])}}."""
    figures, _ = report
    nets, _, buf = cmp42_nets
    w = tmp_path_factory.mktemp("cmp42_indep")
    cnets = cmp42_cells(figures, w, pex) if DRAWN else {}
    with ThreadPoolExecutor(JOBS) as ex:
        en = {key: ex.submit(run_deck, *energy_deck("tt", RUNS[0], {key: net}, buf), w / f"energy_{key}", "energy")
              for key, net in nets.items()}
        runs = {}
        for c in CORNERS:
            for n, (key, a, b) in enumerate(arcs_of(figures, c)):
                copy = ("c", nets[key], SLICE, lead_in(a, b, LEAD))
                runs[(c, key, n)] = (copy, ex.submit(run_deck, *delay_deck(c, [copy], buf),
                                                     w / f"arc_{c}_{n:02d}", "arc"))
        cruns = {c: cell_sims(ex, figures, c, cnets, buf, w / f"cells_{c}") for c in (CORNERS if DRAWN else ())}
        delays = {c: ({}, []) for c in CORNERS}
        for (c, key, _), ((tag, _, lg, states), f) in runs.items():
            d, wrong = arc_delays(f.result(), key, states, c, tag, lg)
            delays[c][0].update(d)
            delays[c][1].extend(wrong)
        energy = ({}, [])
        for key, f in en.items():
            e, wrong = energies(f.result(), RUNS[0], {key: nets[key]}, "tt")
            energy[0].update(e)
            energy[1].extend(wrong)
        cells = {c: collect() for c, collect in cruns.items()}
    return {"delays": delays, "energy": energy, "cells": cells}


# ---------------------------------------------------------------- the cells alone
#
# Once the slice is drawn, the report gives each netlist's slowdown from its schematic to
# its extraction: the slice and (B) on the bench above, and each cell its stages are cut
# from, their kit cells and (B)'s kit cell alone on the paper's bench (every ordered pair
# of the cell's input states, one run, 2 ns a state). Each cell's worst arc per output,
# from its netlist without parasitics ("bare": the hand schematic, or the kit's own
# netlist) and its extraction ("extracted"), is re-simulated here with its reverse.

# Each cell's function, written from its datasheet (the kit's or ours), by pin name
CELL_FUNCTIONS = {
    "af_xnx2_1": lambda v: {"X": v["A"] ^ v["B"], "XN": 1 - (v["A"] ^ v["B"])},
    "af_mux2_1": lambda v: {"X": v["A1"] if v["S"] else v["A0"]},
    "sky130_fd_sc_hd__xor2_1": lambda v: {"X": v["A"] ^ v["B"]},
    "sky130_fd_sc_hd__xnor2_1": lambda v: {"Y": 1 - (v["A"] ^ v["B"])},
    "sky130_fd_sc_hd__mux2_1": lambda v: {"X": v["A1"] if v["S"] else v["A0"]},
    "sky130_fd_sc_hd__fa_1": lambda v: {"COUT": int(v["A"] + v["B"] + v["CIN"] >= 2),
                                        "SUM": (v["A"] + v["B"] + v["CIN"]) % 2},
}
CELL_STATE = 2e-9     # the paper's bench: 2 ns a state at every corner


def cell_logic(name, inputs):
    """The Logic of cell NAME with INPUTS in the report's order (its first the most
    significant bit of a state)."""
    assert name in CELL_FUNCTIONS, f"{name}: no function written here"
    f = CELL_FUNCTIONS[name]
    outs = tuple(f({p: 0 for p in inputs}))
    return Logic(inputs, outs, lambda bits: f(dict(zip(inputs, map(int, bits)))))


def cmp42_cells(figures, work, pex):
    """{cell: ({"bare": (spice, subckt), "extracted": (spice, subckt)}, Logic)} of the
    report's slowdown cells: ours the hand schematic and the drawn layout as the sign-off
    extracts it (PEX: the session's extraction, the store's), the kit's its own netlist and
    its extraction from the kit GDS (the store's); each subckt named apart (a deck may hold
    both)."""
    from afslice.bench.kitcells import extract_kit_cell
    names = list(figures["cells"][FIRST])
    out = {}
    for name in names:
        d = Path(work) / "cells" / name
        d.mkdir(parents=True, exist_ok=True)
        tag = re.sub(r"\W", "_", name.lower())
        if name.startswith("sky130_fd_sc_hd__"):
            bare = kit_netlist(name, d / "bare.spice", f"indep_{tag}_bare")
            ext = renamed(extract_kit_cell(name, d / "ext"), name, d / "ext.spice", f"indep_{tag}_ext")
        else:
            bare = renamed(ROOT / "views" / "spice" / f"{name}.spice", name, d / "bare.spice", f"indep_{tag}_bare")
            ext = renamed(pex(name), name, d / "ext.spice", f"indep_{tag}_ext")
        out[name] = ({"bare": bare, "extracted": ext},
                     cell_logic(name, tuple(figures["cells"][FIRST][name]["inputs"])))
    return out


def cell_arcs(fig, lg):
    """[(from, to)] of FIG's ({"worst": ...}) worst arcs and their reverses."""
    out = []
    for o in lg.outputs:
        arc = fig["worst"].get(o)
        if arc is None or arc_error(arc, o, lg):
            continue
        for ab in ((arc["from"], arc["to"]), (arc["to"], arc["from"])):
            if ab not in out:
                out.append(ab)
    return out


def cell_sims(ex, figures, corner, nets, buf, rundir):
    """Every slowdown cell's worst arcs and their reverses at CORNER, both netlists, one
    deck an arc, submitted to the pool EX; returns a function that waits for them and gives
    ({(cell, kind, output, from, to, input): s}, [why])."""
    runs = []
    for name, (kinds, lg) in nets.items():
        walk = fleury(len(lg.inputs))
        for kind, net in kinds.items():
            for a, b in cell_arcs(figures["cells"][corner][name][kind], lg):
                copy = ("c", net, lg, lead_in(a, b, LEAD, walk, [walk]))
                runs.append((name, kind, copy, ex.submit(run_deck, *delay_deck(corner, [copy], buf, CELL_STATE),
                                                         Path(rundir) / f"arc_{len(runs):02d}", "cells")))

    def collect():
        measured, wrong = {}, []
        for name, kind, (tag, _, lg, states), f in runs:
            d, bad = arc_delays(f.result(), name, states, corner, tag, lg, CELL_STATE)
            measured.update({(name, kind, *k[1:]): v for k, v in d.items()})
            wrong += [(kind, *x) for x in bad]
        return measured, wrong
    return collect


# ---------------------------------------------------------------- the comparisons


def arc_error(arc, output, lg=SLICE):
    """Why ARC ({from, to, input, delay}) cannot be OUTPUT's arc, or None."""
    a, b, p = arc.get("from", ""), arc.get("to", ""), arc.get("input")
    n = len(lg.inputs)
    if not (re.fullmatch(f"[01]{{{n}}}", a) and re.fullmatch(f"[01]{{{n}}}", b)):
        return f"states {a!r} -> {b!r}"
    if p not in lg.inputs:
        return f"input {p!r}"
    if a[lg.inputs.index(p)] == b[lg.inputs.index(p)]:
        return f"{p} does not switch"
    if p not in depends(output, lg):
        return f"{output} does not depend on {p}"
    if lg.fn(a)[output] == lg.fn(b)[output]:
        return f"{output} does not switch"
    return None


def delay_faults(fig, measured, tol=TOL_DELAY):
    """[(key, output, why)] of one corner's figures FIG ({key: {"worst": ...}}) against
    MEASURED ({(key, output, from, to, input): s}): each worst arc must be an arc of its
    output, simulated, within TOL of the simulation, and no simulated arc of the same
    netlist and output may be slower than it by more than TOL."""
    faults = []
    for key in KEYS:
        for o in OUTPUTS:
            arc = fig[key]["worst"].get(o)
            why = "no arc" if arc is None else arc_error(arc, o)
            if why:
                faults.append((key, o, why))
                continue
            d = arc["delay"]
            got = measured.get((key, o, arc["from"], arc["to"], arc["input"]))
            if got is None:
                faults.append((key, o, "not simulated"))
            elif not agree(d, got, tol):
                faults.append((key, o, f"{d * 1e12:.2f} ps, simulated {got * 1e12:.2f} ps"))
            else:
                # a min given for a max: a simulated arc of this output slower than the worst
                slower = max((m for (k, oo, *_), m in measured.items() if (k, oo) == (key, o)), default=0)
                if slower > d * (1 + tol):
                    faults.append((key, o, f"{d * 1e12:.2f} ps, an arc simulated at {slower * 1e12:.2f} ps"))
    return faults


def energy_faults(fig, sim, tol=TOL_ENERGY):
    """[(key, which, report, simulated)] of the first run's energies: FIG's chunks[0]
    against SIM ({key: (own J, drivers J)}), and its transitions against the cut's."""
    faults = []
    for key in KEYS:
        n, own, drv = fig[key]["chunks"][0]
        if n != len(RUNS[0]) - 1:
            faults.append((key, "transitions", n, len(RUNS[0]) - 1))
        for which, ours, ind in (("own", own, sim[key][0]), ("drivers", drv, sim[key][1])):
            if not agree(ours, ind, tol):
                faults.append((key, which, ours, ind))
    return faults


def sum_faults(fig, corner, tol=TOL_SUM):
    """[(key, why)]: the chunks must be the cut's (18 runs, their transitions in walk
    order), the energy per transition the chunks' energy over their transitions, the
    state time this file's."""
    faults = []
    for key in KEYS:
        f = fig[key]
        ch = f["chunks"]
        if [c[0] for c in ch] != [len(r) - 1 for r in RUNS]:
            faults.append((key, "chunks not the walk's runs"))
            continue
        n = sum(c[0] for c in ch)
        for name, col in (("energy", 1), ("input_energy", 2)):
            if not agree(f[name], sum(c[col] for c in ch) / n, tol):
                faults.append((key, f"{name} is not the chunks' sum over {n}"))
        if not agree(f["state_time"], CORNERS[corner][2], tol):
            faults.append((key, f"state time {f['state_time']}"))
    return faults


def printed(text, value, decimals):
    """TEXT is VALUE printed with DECIMALS decimals (half a unit of the last digit)."""
    try:
        return abs(float(text) - value) <= 0.5 * 10 ** -decimals * (1 + 1e-6) + 1e-12
    except ValueError:
        return False


def sections(md):
    """{heading: body} of the md's '## ' sections."""
    return {m.group(1): m.group(2) for m in re.finditer(r"^## ([^\n]+)\n(.*?)(?=^## |\Z)", md, re.M | re.S)}


def table(body):
    """(header, rows, delimiter's cell count) of the first table in BODY."""
    cells = lambda l: [c.strip() for c in l.strip().strip("|").split("|")]
    lines = [l for l in body.splitlines() if l.startswith("|")]
    if len(lines) < 2:
        return [], [], 0
    return cells(lines[0]), [cells(l) for l in lines[2:]], len(cells(lines[1]))


def md_row_key(label):
    if label.startswith(f"**{CELL}** drawn"):
        return "drawn"
    if label.startswith(f"**{CELL}**"):
        return "slice"
    m = re.match(r"\(([ABC])\) ", label)
    return m.group(1) if m else None


def worst(f):
    return max(f["worst"][o]["delay"] for o in OUTPUTS)


def corner_faults(corner, body, figures):
    """[why] of CORNER's section BODY (its netlist table and ratio lines) against FIGURES."""
    faults = []
    cols, rows, ndelim = table(body)
    if ndelim != len(cols) or not cols:
        faults.append(f"{corner}: table of {len(cols)} columns, delimiter row of {ndelim}")
    seen = []
    for r in rows:
        key = md_row_key(r[0])
        if key is None or len(r) != len(cols):
            faults.append(f"{corner}: row {r[0]!r}")
            continue
        seen.append(key)
        f = figures[corner][key]
        want = {f"{o} worst (ps)": (f["worst"][o]["delay"] * 1e12, 1) for o in OUTPUTS}
        want.update({
            "Area (um²)": (f["area"], 2),
            "Worst delay (ps)": (worst(f) * 1e12, 1),
            "Energy own (fJ)": (f["energy"] * 1e15, 2),
            "From drivers (fJ)": (f["input_energy"] * 1e15, 2),
            "PDP (fJ)": (worst(f) * f["energy"] / f["state_time"] * 1e15, 3),
            "PDP both (fJ)": (worst(f) * (f["energy"] + f["input_energy"]) / f["state_time"] * 1e15, 3)})
        for col, (v, dec) in want.items():
            got = r[cols.index(col)] if col in cols else "missing"
            if not printed(got, v, dec):
                faults.append(f"{corner} {key} {col}: {got}, JSON {v:.{dec + 2}f}")
    if sorted(seen) != sorted(COMPARED):
        faults.append(f"{corner}: rows {seen}")
    for key, who in (("slice", CELL), ("drawn", f"{CELL} drawn")):
        if key not in COMPARED:
            continue
        for ref in ("A", "B"):
            m = re.search(rf"^{who} against \({ref}\) .* at {corner}: (.*)\.$", body, re.M)
            got = {k.strip(): v for k, v in re.findall(r"([a-zA-Z ]+) x([-0-9.]+)", m.group(1))} if m else {}
            s, b = figures[corner][key], figures[corner][ref]
            both = lambda f: f["energy"] + f["input_energy"]
            ratios = {"area": s["area"] / b["area"],
                      "worst delay": worst(s) / worst(b), "energy own": s["energy"] / b["energy"],
                      "energy": both(s) / both(b),
                      "PDP": worst(s) * s["energy"] / (worst(b) * b["energy"]),
                      "PDP both": worst(s) * both(s) / (worst(b) * both(b))}
            for k, v in ratios.items():
                if not printed(got.get(k, "missing"), v, 2):
                    faults.append(f"{corner}: {key} {k} against ({ref}) x{got.get(k, ' missing')}, "
                                  f"JSON x{v:.4f}")
    return faults


def md_faults(md, figures):
    """[why] of every figure of the md that is not the JSON's as printed: per corner its
    heading (supply, state time), each netlist's worst delay per output and over all
    outputs, its energies and PDPs, the slice's ratios to (A) and (B) (all but area: the
    JSON holds no area), and the worst-arcs table; and each table's delimiter row."""
    faults = []
    secs = sections(md)
    for corner, (_, vdd, T) in CORNERS.items():
        heading = f"{corner} ({vdd:.2f} V, {T * 1e9:g} ns a state)"
        if heading not in secs:
            faults.append(f"no section '## {heading}'")
        else:
            faults += corner_faults(corner, secs[heading], figures)
    cols, rows, ndelim = table(secs.get("Worst arcs", ""))
    if ndelim != len(cols) or cols[:2] != ["Corner", "Netlist"]:
        faults.append(f"worst arcs: table {cols}, delimiter row of {ndelim}")
    seen = []
    for r in rows:
        if len(r) != len(cols) or r[0] not in CORNERS or r[1] not in KEYS:
            faults.append(f"worst arcs: row {r[:2]}")
            continue
        seen.append((r[0], r[1]))
        for o in OUTPUTS:
            a = figures[r[0]][r[1]]["worst"][o]
            got = r[cols.index(o)] if o in cols else "missing"
            m = re.fullmatch(r"([01]{5}) -> ([01]{5}) from (\w+): ([-0-9.]+) ps", got)
            if not m or m.groups()[:3] != (a["from"], a["to"], a["input"]) \
                    or not printed(m.group(4), a["delay"] * 1e12, 1):
                faults.append(f"worst arcs {r[0]} {r[1]} {o}: {got}")
    if sorted(seen) != sorted((c, k) for c in CORNERS for k in KEYS):
        faults.append(f"worst arcs: rows {seen}")
    if DRAWN:
        faults += slowdown_faults(secs.get(SLOWDOWN, ""), figures)
    elif SLOWDOWN in secs:
        faults.append(f"a section '## {SLOWDOWN}' of a slice not drawn")
    return faults


SLOWDOWN = "From schematic to extraction"


def slowdown_rows(figures):
    """{row label: (per corner (schematic s, extracted s), transitions)} the slowdown table
    must hold: the drawn slice and (B) on the slice's bench, each cell alone on its own."""
    want = {f"**{CELL}** drawn": ("drawn", "slice_bare"), "(B) two kit fa_1": ("B", "B_bare")}
    out = {}
    for label, (key, bare) in want.items():
        out[label] = ({c: (worst(figures[c][bare]), worst(figures[c][key])) for c in CORNERS},
                      sum(ch[0] for ch in figures[FIRST][key]["chunks"]))
    cw = lambda f: max(a["delay"] for a in f["worst"].values())
    for name, f in figures.get("cells", {}).get(FIRST, {}).items():
        label = name.replace("sky130_fd_sc_hd__", "kit ")
        out[label] = ({c: (cw(figures["cells"][c][name]["bare"]), cw(figures["cells"][c][name]["extracted"]))
                       for c in CORNERS}, f["bare"]["transitions"])
    return out


def slowdown_faults(body, figures):
    """[why] of the slowdown section BODY against FIGURES: each row's worst delays from
    schematic and extraction at each corner and their ratio, its bench's transitions; the
    line of the drawn slice against its schematic with estimated parasitics."""
    faults = []
    cols, rows, ndelim = table(body)
    if ndelim != len(cols) or not cols:
        faults.append(f"slowdown: table of {len(cols)} columns, delimiter row of {ndelim}")
    want = slowdown_rows(figures)
    seen = []
    for r in rows:
        if r[0] not in want or len(r) != len(cols):
            faults.append(f"slowdown: row {r[0]!r}")
            continue
        seen.append(r[0])
        per, n = want[r[0]]
        if r[cols.index("Bench")] != f"{n} transitions":
            faults.append(f"slowdown {r[0]}: bench {r[cols.index('Bench')]!r}, JSON {n} transitions")
        for c, (sch, ext) in per.items():
            for col, v, dec in ((f"Schematic {c} (ps)", sch * 1e12, 1), (f"Extracted {c} (ps)", ext * 1e12, 1),
                                (c, ext / sch, 2)):
                got = r[cols.index(col)] if col in cols else "missing"
                if not printed(got.removeprefix("x") if col == c else got, v, dec):
                    faults.append(f"slowdown {r[0]} {col}: {got}, JSON {v:.4f}")
    if sorted(seen) != sorted(want):
        faults.append(f"slowdown: rows {seen}")
    m = re.search(r"^The drawn slice's worst delay against its schematic with the sizing's estimate "
                  r"of the parasitics \(the first rows above\): (.*)\.$", body, re.M)
    got = dict(re.findall(r"(\w+) x([-0-9.]+)", m.group(1))) if m else {}
    for c in CORNERS:
        v = worst(figures[c]["drawn"]) / worst(figures[c]["slice"])
        if not printed(got.get(c, "missing"), v, 2):
            faults.append(f"slowdown: drawn against the estimate at {c} x{got.get(c, ' missing')}, JSON x{v:.4f}")
    return faults


def cell_faults(cfig, measured, tol=TOL_DELAY):
    """[(cell, kind, output, why)] of one corner's slowdown cells CFIG ({cell: {"inputs",
    "bare", "extracted"}}) against MEASURED ({(cell, kind, output, from, to, input): s}):
    as delay_faults, each worst arc an arc of its output, simulated, within TOL, and no
    simulated arc of the same cell, netlist and output slower by more than TOL."""
    faults = []
    for name, f in cfig.items():
        lg = cell_logic(name, tuple(f["inputs"]))
        for kind in ("bare", "extracted"):
            for o in lg.outputs:
                arc = f[kind]["worst"].get(o)
                why = "no arc" if arc is None else arc_error(arc, o, lg)
                if why:
                    faults.append((name, kind, o, why))
                    continue
                d, got = arc["delay"], measured.get((name, kind, o, arc["from"], arc["to"], arc["input"]))
                if got is None:
                    faults.append((name, kind, o, "not simulated"))
                elif not agree(d, got, tol):
                    faults.append((name, kind, o, f"{d * 1e12:.2f} ps, simulated {got * 1e12:.2f} ps"))
                else:
                    slower = max((m for (c, k, oo, *_), m in measured.items() if (c, k, oo) == (name, kind, o)),
                                 default=0)
                    if slower > d * (1 + tol):
                        faults.append((name, kind, o, f"{d * 1e12:.2f} ps, an arc simulated at "
                                                      f"{slower * 1e12:.2f} ps"))
    return faults


# ---------------------------------------------------------------- the report against them


def test_netlists_are_the_reports(report, cmp42_nets):
    """The JSON names the top subckt of each netlist simulated here."""
    figures, _ = report
    _, names, _ = cmp42_nets
    for corner in CORNERS:
        assert {k: figures[corner][k]["spice_cell"] for k in names} == names
    # (B) without parasitics is written here: its name is the project's own
    assert set(names) == set(KEYS) - {"B_bare"}


@pytest.mark.parametrize("corner", list(CORNERS))
def test_worst_arcs(sims, report, corner):
    """Each output's worst arc of each netlist within TOL_DELAY of this file's simulation,
    and no reverse arc slower than it; every simulated output on its function's side."""
    figures, _ = report
    measured, wrong = sims["delays"][corner]
    assert not wrong, f"{corner}: outputs not on their function's side (copy, output, why): {wrong}"
    assert not delay_faults(figures[corner], measured), delay_faults(figures[corner], measured)


def test_first_run_energy(sims, report):
    """tt, the first run of the walk: each netlist's own energy and its drivers' within
    TOL_ENERGY; every output right at the end of every state."""
    figures, _ = report
    sim, wrong = sims["energy"]
    assert not wrong, f"outputs on the wrong side (netlist, state, output): {wrong}"
    assert not energy_faults(figures["tt"], sim), energy_faults(figures["tt"], sim)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_energy_is_the_chunks_sum(report, corner):
    figures, _ = report
    assert not sum_faults(figures[corner], corner)


def test_md_is_the_json(report):
    figures, md = report
    assert not md_faults(md, figures), md_faults(md, figures)


# ---------------------------------------------------------------- the comparisons can fail


def test_gates_at_their_limits():
    """Each gate just inside its limit passes and just past it fails, above and below; no
    figure, or a zero one, never agrees; a printed figure is within half its last digit."""
    x = 731.34e-12
    for tol in (TOL_DELAY, TOL_ENERGY, TOL_SUM):
        assert agree(x, x, tol)
        assert agree(x * (1 + 0.98 * tol), x, tol) and agree(x * (1 - 0.98 * tol), x, tol)
        assert not agree(x * (1 + 1.02 * tol), x, tol) and not agree(x * (1 - 1.02 * tol), x, tol)
        assert not agree(None, x, tol) and not agree(x, None, tol) and not agree(x, 0.0, tol)
        assert not agree(-x, x, tol)
    assert printed("731.3", 731.3, 1) and printed("731.3", 731.3499, 1) and printed("731.3", 731.2501, 1)
    assert not printed("731.3", 731.3502, 1) and not printed("731.3", 731.2498, 1)
    assert not printed("731.3", 1462.6, 1) and not printed("x", 731.3, 1)


def planted(figures, corner, key, change):
    """A copy of FIGURES with CHANGE(fig of CORNER, KEY) applied to it."""
    out = json.loads(json.dumps(figures))
    change(out[corner][key])
    return out


@pytest.mark.parametrize("corner", list(CORNERS))
def test_delay_gate_alone(sims, report, corner):
    """One arc at a time moved from its simulated delay: 0.98 x TOL_DELAY above or below
    passes, 1.02 x fails, and only that arc is named; x2 and x0.5 fail."""
    figures, _ = report
    measured, _ = sims["delays"][corner]
    for key in KEYS:
        for o in OUTPUTS:
            a = figures[corner][key]["worst"][o]
            sim = measured[(key, o, a["from"], a["to"], a["input"])]
            for k, fails in ((1 + 0.98 * TOL_DELAY, False), (1 - 0.98 * TOL_DELAY, False),
                             (1 + 1.02 * TOL_DELAY, True), (1 - 1.02 * TOL_DELAY, True),
                             (2.0, True), (0.5, True)):
                fig = planted(figures, corner, key, lambda f: f["worst"][o].update(delay=sim * k))
                got = [(kk, oo) for kk, oo, _ in delay_faults(fig[corner], measured)]
                assert got == ([(key, o)] if fails else []), (key, o, k, got)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_swapped_edge_and_wrong_input_fail(sims, report, corner):
    """One arc at a time: its from and to swapped (the reverse edge, its delay kept), and
    the reverse arc given with its own simulated delay for the worst (a faster arc for the
    slowest) fail alone wherever the two directions' simulated delays differ by more than
    TOL_DELAY (where they do not, the figure is right either way); its input named as one
    that does not switch fails alone always."""
    figures, _ = report
    measured, _ = sims["delays"][corner]
    differ = 0
    for key in KEYS:
        for o in OUTPUTS:
            a = figures[corner][key]["worst"][o]
            fwd = measured[(key, o, a["from"], a["to"], a["input"])]
            back = measured[(key, o, a["to"], a["from"], a["input"])]
            fails = not agree(back, fwd, TOL_DELAY)
            differ += fails
            changes = [({"from": a["to"], "to": a["from"]}, fails),
                       ({"from": a["to"], "to": a["from"], "delay": back}, fails)]
            # an input that does not switch (there is none when all five do)
            changes += [({"input": p}, True) for i, p in enumerate(INPUTS) if a["from"][i] == a["to"][i]][:1]
            for change, caught in changes:
                fig = planted(figures, corner, key, lambda f: f["worst"][o].update(change))
                got = [(kk, oo) for kk, oo, _ in delay_faults(fig[corner], measured)]
                assert got == ([(key, o)] if caught else []), (key, o, change, got)
    assert differ, f"{corner}: no arc whose reverse differs by more than TOL_DELAY"


def test_energy_gate_alone(sims, report):
    """One figure of one netlist's first run at a time, own or drivers: 0.98 x TOL_ENERGY
    off passes, 1.02 x fails, above and below; halved fails."""
    figures, _ = report
    sim, _ = sims["energy"]
    for key in KEYS:
        for col, which in ((1, "own"), (2, "drivers")):
            for k, fails in ((1 + 0.98 * TOL_ENERGY, False), (1 - 0.98 * TOL_ENERGY, False),
                             (1 + 1.02 * TOL_ENERGY, True), (1 - 1.02 * TOL_ENERGY, True),
                             (0.5, True)):
                fig = planted(figures, "tt", key,
                              lambda f: f["chunks"][0].__setitem__(col, sim[key][col - 1] * k))
                got = [(kk, w) for kk, w, *_ in energy_faults(fig["tt"], sim)]
                assert got == ([(key, which)] if fails else []), (key, which, k, got)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_energy_sum_fails(report, corner):
    """One netlist at a time: the last chunk's energy halved (the total left as it was),
    the energy per transition taken from the smallest chunk rather than the sum, a chunk
    dropped: each fails, and only for that netlist."""
    figures, _ = report

    def smallest(f):
        f["energy"] = min(c[1] / c[0] for c in f["chunks"])

    def halve_last(f):
        f["chunks"][-1][1] /= 2

    def drop(f):
        f["chunks"].pop()
    for key in KEYS:
        for change in (smallest, halve_last, drop):
            fig = planted(figures, corner, key, change)
            assert [k for k, _ in sum_faults(fig[corner], corner)] == [key], (key, change.__name__)


def md_edit(md, heading, row, col, change):
    """MD with one cell changed: in the table of section HEADING, the cell in column COL of
    the first row for which ROW(cells) holds, given CHANGE(text)."""
    lines = md.split("\n")
    at = lines.index(f"## {heading}")
    cols = None
    for i in range(at + 1, len(lines)):
        if not lines[i].startswith("|"):
            continue
        cells = [c.strip() for c in lines[i].strip().strip("|").split("|")]
        if cols is None:
            cols = cells
        elif not lines[i].startswith("|---") and row(cells):
            cells[cols.index(col)] = change(cells[cols.index(col)])
            lines[i] = "| " + " | ".join(cells) + " |"
            return "\n".join(lines)
    raise AssertionError(f"no such row under {heading}")


def test_md_faults_alone(report):
    """One printed figure at a time: each output's worst delay doubled, the worst delay
    given as the smallest of the three, an energy halved, a worst arc's edge swapped, a
    ratio doubled (the slice's and, drawn, the drawn slice's), a slowdown figure or ratio
    doubled: each is named, and only it."""
    figures, md = report
    assert not md_faults(md, figures)
    x2 = lambda s: f"{2 * float(s):.1f}"
    for corner, (_, vdd, T) in CORNERS.items():
        heading = f"{corner} ({vdd:.2f} V, {T * 1e9:g} ns a state)"
        for key in KEYS:
            f = figures[corner][key]
            mine = lambda cells: md_row_key(cells[0]) == key
            edits = []
            if key in COMPARED:
                edits += [(heading, mine, f"{o} worst (ps)", x2) for o in OUTPUTS]
                edits.append((heading, mine, "Worst delay (ps)",
                              lambda s: f"{min(f['worst'][o]['delay'] for o in OUTPUTS) * 1e12:.1f}"))
                edits.append((heading, mine, "Energy own (fJ)", lambda s: f"{float(s) / 2:.2f}"))
                edits.append((heading, mine, "Area (um²)", lambda s: f"{float(s) * 2:.2f}"))
            arc_row = lambda cells: cells[:2] == [corner, key]
            edits += [("Worst arcs", arc_row, o, lambda s: re.sub(r"(\d+) -> (\d+)", r"\2 -> \1", s))
                      for o in OUTPUTS]
            for e in edits:
                got = md_faults(md_edit(md, *e), figures)
                assert len(got) == 1, (corner, key, e[2], got)
        for who in [CELL] + ([f"{CELL} drawn"] if DRAWN else []):
            line = next(l for l in md.splitlines()
                        if l.startswith(f"{who} against (A)") and f" at {corner}: " in l)
            ratio = lambda m: f"worst delay x{2 * float(m.group(1)):.2f}"
            assert len(md_faults(md.replace(line, re.sub(r"worst delay x([0-9.]+)", ratio, line)), figures)) == 1
        if DRAWN:
            for label in slowdown_rows(figures):
                row = lambda cells: cells[0] == label
                for col, change in ((f"Schematic {corner} (ps)", x2), (f"Extracted {corner} (ps)", x2),
                                    (corner, lambda s: f"x{2 * float(s[1:]):.2f}")):
                    got = md_faults(md_edit(md, SLOWDOWN, row, col, change), figures)
                    assert len(got) == 1, (label, col, got)
            line = next(l for l in md.splitlines() if l.startswith("The drawn slice's worst delay against"))
            bent = re.sub(rf"{corner} x(\d+\.\d+)", lambda m: f"{corner} x{2 * float(m.group(1)):.2f}", line)
            assert len(md_faults(md.replace(line, bent), figures)) == 1
    # a delimiter row one cell longer than its header (Markdown shows no table then)
    delim = "|---" * 10 + "|\n"
    assert len(md_faults(md.replace(delim, "|---" + delim, 1), figures)) == 1


@pytest.mark.parametrize("corner", list(CORNERS))
def test_cells_worst_arcs(sims, report, corner):
    """Drawn: each slowdown cell's worst arc per output, from its netlist without parasitics
    and from its extraction, within TOL_DELAY of this file's simulation, no reverse arc
    slower; every simulated output on its function's side."""
    assert DRAWN, f"{CELL} is registered drawn: its report has the slowdown table"
    figures, _ = report
    measured, wrong = sims["cells"][corner]
    assert not wrong, wrong
    assert set(figures["cells"][corner]) == set(CELL_FUNCTIONS)
    assert not cell_faults(figures["cells"][corner], measured), cell_faults(figures["cells"][corner], measured)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_cell_gate_alone(sims, report, corner):
    """One slowdown cell's arc at a time: 0.98 x TOL_DELAY off passes, 1.02 x fails, above
    and below, and only it is named; x2 and x0.5 fail; its states swapped fail where the
    reverse differs by more than TOL_DELAY, alone; an input that does not switch fails."""
    assert DRAWN, f"{CELL} is registered drawn: its report has the slowdown table"
    figures, _ = report
    measured, _ = sims["cells"][corner]
    differ = 0
    for name, f in figures["cells"][corner].items():
        lg = cell_logic(name, tuple(f["inputs"]))
        for kind in ("bare", "extracted"):
            for o in lg.outputs:
                a = f[kind]["worst"][o]
                sim = measured[(name, kind, o, a["from"], a["to"], a["input"])]
                back = measured[(name, kind, o, a["to"], a["from"], a["input"])]
                swap = not agree(back, sim, TOL_DELAY)
                differ += swap
                changes = [({"delay": sim * k}, fails) for k, fails in (
                    (1 + 0.98 * TOL_DELAY, False), (1 - 0.98 * TOL_DELAY, False),
                    (1 + 1.02 * TOL_DELAY, True), (1 - 1.02 * TOL_DELAY, True), (2.0, True), (0.5, True))]
                changes += [({"from": a["to"], "to": a["from"]}, swap)]
                changes += [({"input": p}, True) for i, p in enumerate(lg.inputs)
                            if a["from"][i] == a["to"][i]][:1]
                for change, fails in changes:
                    bent = json.loads(json.dumps(figures["cells"][corner]))
                    bent[name][kind]["worst"][o].update(change)
                    got = [x[:3] for x in cell_faults(bent, measured)]
                    assert got == ([(name, kind, o)] if fails else []), (name, kind, o, change, got)
    assert differ, f"{corner}: no cell arc whose reverse differs by more than TOL_DELAY"


def test_an_arc_from_an_input_the_output_ignores_is_refused():
    """COUT ignores CIN (and X4): a worst arc timed from either is no arc of COUT, even when
    it switches with X inputs that move COUT; SUM depends on all five."""
    arc = {"from": "00000", "to": "01101", "delay": 464e-12}
    assert arc_error(dict(arc, input="X2"), "COUT") is None
    assert arc_error(dict(arc, input="CIN"), "COUT") == "COUT does not depend on CIN"
    assert depends("COUT") == {"X1", "X2", "X3"} and depends("SUM") == set(INPUTS)


# ---------------------------------------------------------------- the sizing's chosen point

SIZING = ROOT / "reports" / f"{CELL}_sizing.md"


def ranking_walk(text):
    """The sizing's ranking walk as its report states it: every single-input toggle from
    every state, and the stated number of seeded pairs of states that differ in two or more
    inputs (drawn in turn, a state each, by Python's random with the stated seed; a pair
    met before either way drawn again), each pair both ways; Fleury's walk over them."""
    m = re.search(r"\((\d+) pairs of states, seed (\d+), each way\)", text)
    assert m, f"{SIZING}: no pairs and seed stated"
    import random
    pairs, rng = [], random.Random(int(m.group(2)))
    while len(pairs) < int(m.group(1)):
        a, b = rng.randrange(32), rng.randrange(32)
        if bin(a ^ b).count("1") >= 2 and (a, b) not in pairs and (b, a) not in pairs:
            pairs.append((a, b))
    edges = {(s, s ^ (1 << k)) for s in range(32) for k in range(5)}
    edges |= set(pairs) | {(b, a) for a, b in pairs}
    return fleury(5, edges)


def walk_figures(w, states, corner, tag="slice"):
    """(worst delay s, own J, drivers J) of one netlist TAG over STATES: every transition's
    arcs, each switching input the output depends on to the output's last crossing in the
    state (an input crossing after it is no arc); energies first edge to end; and
    [(state, output)] on the wrong side of VDD/2 at the end of a state."""
    _, vdd, T = CORNERS[corner]
    t, k = w["time"], tag.lower()
    worst, wrong = 0.0, []
    for j in range(len(states)):
        for o, want in function(fmt(states[j])).items():
            v = w[f"v(out_{k}_{o.lower()})"]
            if (float(np.interp((j + 1) * T - 20e-12, t, v)) > vdd / 2) != bool(want):
                wrong.append((j, o))
            if j == 0 or function(fmt(states[j - 1]))[o] == want:
                continue
            last = [tc for tc, r in crossings(t, v, vdd / 2) if j * T <= tc <= (j + 1) * T]
            for i, p in enumerate(INPUTS):
                a, b = fmt(states[j - 1])[i], fmt(states[j])[i]
                if a == b or p not in depends(o):
                    continue
                tin = [tc for tc, r in crossings(t, w[f"v(in_{k}_{p.lower()})"], vdd / 2)
                       if tc >= j * T and r == (b == "1")]
                if last and tin and last[-1] > tin[0]:
                    worst = max(worst, last[-1] - tin[0])
    e, _ = energies(w, states, {tag: None}, corner)
    return (worst, *e[tag], wrong)


def sizing_figures(text):
    """From the sizing report: the chosen point's ranking-walk worst delay at tt and ss
    (s) and its own and drivers' energy per transition on the walk at tt (J)."""
    rows = dict(re.findall(r"^\| (tt|ss) \| [\d.]+ \| ([\d.]+) \|", text, re.M))
    chosen = re.search(r"^\| chosen \|.*?\| ([\d.]+) \| ([\d.]+) \| ([\d.]+) \| [\d.]+ \| \w+ \|$",
                       text, re.M)
    assert chosen and set(rows) == {"tt", "ss"}, f"{SIZING}: no chosen row or no confirmation"
    return ({c: float(v) * 1e-12 for c, v in rows.items()},
            float(chosen.group(2)) * 1e-15, float(chosen.group(3)) * 1e-15)


def test_the_sizings_chosen_point_on_its_ranking_walk(cmp42_nets, tmp_path):
    """The sizing report's figures of its chosen point (the schematic the comparison
    benches) on its ranking walk, re-simulated here: the walk cut as the bench cuts it,
    each run from the DC point of its first state; the worst delay at tt and at ss within
    TOL_DELAY, the energies per transition at tt (own, drivers) within TOL_ENERGY, every
    output right at the end of every state."""
    text = SIZING.read_text()
    walk = ranking_walk(text)
    assert len(walk) - 1 == 224
    delays, own, drv = sizing_figures(text)
    nets, _, buf = cmp42_nets
    one = {"slice": nets["slice"]}
    runs = cut(walk)
    with ThreadPoolExecutor(JOBS) as ex:
        futs = {(c, n): ex.submit(run_deck, *energy_deck(c, r, one, buf, inputs=True),
                                  tmp_path / f"{c}_{n}", "walk")
                for c in CORNERS for n, r in enumerate(runs)}
        got = {key: walk_figures(f.result(), runs[key[1]], key[0]) for key, f in futs.items()}
    assert not [w for g in got.values() for w in g[3]]
    for c in CORNERS:
        worst = max(got[(c, n)][0] for n in range(len(runs)))
        assert agree(delays[c], worst, TOL_DELAY), (c, delays[c], worst)
    trans = [len(r) - 1 for r in runs]
    e_own = sum(got[("tt", n)][1] for n in range(len(runs))) / sum(trans)
    e_drv = sum(got[("tt", n)][2] for n in range(len(runs))) / sum(trans)
    assert agree(own, e_own, TOL_ENERGY), (own, e_own)
    assert agree(drv, e_drv, TOL_ENERGY), (drv, e_drv)


def test_sizing_figures_parser_fails_a_changed_report():
    """The figures read are the report's: one printed figure changed by 2 % or doubled is
    no longer within the tolerances of the figure read from the committed report."""
    text = SIZING.read_text()
    delays, own, drv = sizing_figures(text)
    for change in (1.02, 0.98, 2.0):
        d = f"{delays['tt'] * 1e12:.1f}"
        bent = text.replace(f"| tt | 2 | {d} |", f"| tt | 2 | {float(d) * change:.1f} |")
        assert bent != text
        assert not agree(sizing_figures(bent)[0]["tt"], delays["tt"], TOL_DELAY)
        e = f"{own * 1e15:.2f}"
        bent = re.sub(rf"^(\| chosen \|.*?\| ){re.escape(e)} \|", lambda m: f"{m.group(1)}{float(e) * change:.2f} |",
                      text, flags=re.M)
        assert bent != text
        assert not agree(sizing_figures(bent)[1], own, TOL_ENERGY)


# ---------------------------------------------------------------- the sign-off's figure
#
# `afslice signoff af_cmp42_1` prints each corner's worst delay on its own walk (every
# single-input toggle from every state, in runs each from its first state's DC point). At
# tt each output's slowest arc of that walk is re-simulated here with the state the walk
# passes before its `from` state, as for the report's arcs (LEAD), with the sign-off
# bench's drivers and loads: the kit's own buf_1 netlist, where the report's are extracted
# (with the extracted ones SUM's worst arc comes out 0.7 % slower). The walk is rebuilt
# here as the sign-off states it (Fleury's rule over every single-input toggle, cut as the
# bench cuts its runs); an arc of the sign-off that is no transition of it fails.

TOGGLES = {(s, s ^ (1 << k)) for s in range(2 ** len(INPUTS)) for k in range(len(INPUTS))}
SIGNOFF_RUNS = cut(fleury(len(INPUTS), TOGGLES))
SIGNOFF_WALK = tuple(s for k, r in enumerate(SIGNOFF_RUNS) for s in (r if k == 0 else r[1:]))


@pytest.fixture(scope="module")
def signoff_tt(pex):
    """The sign-off's sim step on the session's extraction of the slice (pex, the one the
    report's re-simulation above runs on) at tt alone, the corner checked here: its
    BenchResult. Each of its runs is the store's (made once per netlist, walk and corner,
    whichever test or worker asks first); the sign-off's own tests ask for every corner."""
    from afslice import signoff
    keep = {}
    signoff._run_parts(signoff._sim_parts(CELL, lambda: pex(CELL), corners=("tt",), keep=keep))
    assert set(keep) == {"tt"}, f"the sign-off's sim step gave corners {sorted(keep)}"
    return keep["tt"]


def state_of(inputs):
    """The state (first input the most significant bit) of an {input: 0/1} map."""
    return int("".join(str(inputs[p]) for p in INPUTS), 2)


def signoff_faults(result, measured, tol=TOL_DELAY):
    """[why] for each output whose sign-off worst arc (RESULT.worst) is not within TOL of
    MEASURED {(output, from, to, input): s}."""
    out = []
    for o in OUTPUTS:
        d, tr, p = result.worst(o)
        key = (o, fmt(state_of(tr.start)), fmt(state_of(tr.end)), p)
        if not agree(d, measured.get(key), tol):
            out.append(f"{o}: sign-off {d * 1e12:.1f} ps on {key}, here "
                       f"{(measured.get(key) or 0) * 1e12:.1f} ps")
    return out


def test_signoff_walk_is_rebuilt_here():
    """The walk rebuilt here: 160 single-input toggles, each once, from 0 back to 0, in 3
    runs of 53 or 54, each starting where the one before ended."""
    pairs = list(zip(SIGNOFF_WALK, SIGNOFF_WALK[1:]))
    assert len(pairs) == 160 and set(pairs) == TOGGLES
    assert SIGNOFF_WALK[0] == SIGNOFF_WALK[-1] == 0
    assert [len(r) - 1 for r in SIGNOFF_RUNS] == [53, 54, 53]
    assert all(a[-1] == b[0] for a, b in zip(SIGNOFF_RUNS, SIGNOFF_RUNS[1:]))
    # an arc the walk never takes (two inputs at once) has no place on it
    with pytest.raises(AssertionError, match="no transition of the walk"):
        lead_in("00000", "00011", LEAD, SIGNOFF_WALK, SIGNOFF_RUNS)


def test_signoff_worst_delays_at_tt(signoff_tt, cmp42_nets, tmp_path):
    """The sign-off's worst arc of each output at tt within TOL_DELAY of this file's deck.
    One output's figure doubled, halved, or 1.01 of the tolerance off either way fails,
    naming that output alone; 0.99 of it off passes."""
    import copy
    r = signoff_tt
    nets, _, _ = cmp42_nets
    # the sign-off's bench drives and loads with the kit's own buf_1 netlist (not extracted)
    buf, _ = kit_netlist(BUF, tmp_path / "kit_buf_1.spice", BUF)
    measured = {}
    # the three decks JOBS at a time (one after another: 3 x 1.3 s)
    with ThreadPoolExecutor(JOBS) as ex:
        futs = []
        for n, o in enumerate(OUTPUTS):
            _, tr, _ = r.worst(o)
            states = lead_in(fmt(state_of(tr.start)), fmt(state_of(tr.end)), LEAD, SIGNOFF_WALK, SIGNOFF_RUNS)
            futs.append((states, ex.submit(run_deck, *delay_deck("tt", [("c", nets["drawn"], SLICE, states)], buf),
                                           tmp_path / f"arc_{n}", "arc")))
        for states, f in futs:
            d, wrong = arc_delays(f.result(), "drawn", states, "tt")
            assert not wrong, wrong
            measured.update({k[1:]: v for k, v in d.items()})
    assert signoff_faults(r, measured) == []
    for o in OUTPUTS:
        d0, tr0, p0 = r.worst(o)
        key = (o, fmt(state_of(tr0.start)), fmt(state_of(tr0.end)), p0)
        for scale, fails in ((2, True), (0.5, True), (1 + 1.01 * TOL_DELAY, True),
                             (1 - 1.01 * TOL_DELAY, True), (1 + 0.99 * TOL_DELAY, False),
                             (1 - 0.99 * TOL_DELAY, False)):
            bad = copy.deepcopy(r)
            _, tr, p = bad.worst(o)
            tr.delays[(p, o)] = scale * measured[key]
            got = [f.split(":")[0] for f in signoff_faults(bad, measured)]
            # a figure planted lower may leave another arc, never measured here, the
            # output's worst: that output fails then too
            _, tr1, p1 = bad.worst(o)
            same = (tr1.start, tr1.end, p1) == (tr0.start, tr0.end, p0)
            assert got == ([o] if fails or not same else []), (o, scale, got)
