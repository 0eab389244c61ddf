"""An independent bench for the library's Liberty files (docs/liberty.md), test side only.

Written apart from the characteriser (afslice.views.char) and the project's benches: its own
deck text, its own event sequence, its own .meas lines (crossing times by WHEN, charge by
INTEG; delays and slews computed here from the crossing times and the ramp's known 50 %
time), its own Boolean evaluator for the Liberty `function`/`when` strings, and the kit's
full model section (not the characteriser's FET-only subset). From the project it takes only
the Liberty parser (parse_liberty, numbers), the cell list and the extracted netlists.

What it re-simulates, for each file (corner from the file name):
  * timing and internal power at POINTS of every table of every arc: one copy of the cell
    per (input, input transition, loads) walks that input through every side state, both
    edges (side state change unmeasured, then the input rises, then falls), so all events
    of the input at that point come from one copy;
  * capacitance: the same walk at index_1's middle with every output at the middle load of
    its own index_2 (a pass-transistor input charges part of the output loads);
  * leakage: .op with gmin 1e-18 on one copy per input state, held by DC sources;
  * limits: each output's worst transition (every arc, both edges, index_1 up to the
    middle) with that output at the file's max_capacitance and at the table loads either
    side of it, in decks of their own at LIMIT_STEP; every max_transition against the
    kit's default_max_transition, read from the kit's Liberty of the same corner.
Every copy has its own sources and loads; many copies share one ngspice run (the model
section takes ~5 s to load), at most JOBS runs at a time.
"""
import itertools
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from afslice.tools import KIT_LIB, pdk_root
from afslice.views.liberty import numbers, parse_liberty

# ---------------------------------------------------------------- tolerances
#
# The gate: |file - sim| <= max(REL * |sim|, FLOOR). Each REL is about 3x the numerical
# difference expected between two correct benches (~1 %: the characteriser steps up to
# 100 ps at reltol 1e-4 and trtol 0.1 and puts its own error at 0.7 %; this bench steps
# 1 ps at ngspice's defaults, within 0.1 % of a 0.25 ps run) and far below the damage it
# must catch: a factor 2 (x2 = +100 %, x0.5 = -50 %), a rise/fall swap and a flipped
# sense (af_xnx2_1's swapped tables differ by 8x to 190x the tolerance at the checked
# points), a min given for a max (its pin capacitance: 9x to 17x), a capacitance taken
# with the outputs at the smallest load (af_xnx2_1's: 12x to 16x below).
# Seen against the three files of af_xnx2_1: timing within 0.91 % (1.02 % in an earlier
# write), power 0.76 %, capacitance 0.04 %, leakage 0.06 % (but ff's 8.8e-6 nW state:
# 1.6 %, 1.4e-7 nW).
REL_TIME = 0.03      # delay and transition
ABS_TIME = 0.0005    # ns: half a 1 ps time step, for delays near zero (large input slews)
REL_CAP = 0.03       # pin capacitance
REL_POWER = 0.05     # internal energy: an integral over the event, whose window the two
#                      benches end differently (outputs within 1 % / 0.2 % of the rail)
POWER_FLOOR = 0.05   # x 1/2 C V^2 of the point's load: internal energies near zero (a pass
#                      input charging the load leaves the supply near 1/2 C V^2) differ by a
#                      share of the switching energy, not of themselves; the characteriser
#                      states its own energy error as 0.05 x 1/2 C V^2 too
REL_LEAK = 0.01      # leakage: both are .op solutions of the same circuit at gmin 1e-18;
#                      two decks of different make-up agreed within 0.08 %. 1 % still sees
#                      an input source left out of the sum (2 % of af_xnx2_1's tt !A&B state)
ABS_LEAK = 1e-5      # nW (10 fW), for states near zero: 70x the difference seen in ff's
#                      smallest state (8.8e-6 nW), whose x10 is still 8x this floor

# max_capacitance M (docs/liberty.md): the worst transition T this bench simulates at M
# (over the output's arcs, both edges, index_1 positions 0..3) must be the limit L (the
# kit's default_max_transition, 1.5 ns) within  allowed("time", L) + |curvature|:
#   * allowed("time", L), 3 % = 45 ps: M is interpolated in the characteriser's own
#     transition tables, which the table gate lets differ from this bench by that much;
#   * curvature: the rule's own error. M lies where the straight line between two table
#     loads reaches L; the real curve is not straight. The bench measures it on every
#     pin: T at M against the line through T at the table loads either side, all three
#     simulated here. Seen (50 ps steps): -25.5 ps (-1.7 %; -26.9 ps with 1 ps steps) at
#     ss XN, whose interval is 0.0236-0.0617 pF (2.6x wide); +1.6 ps at tt XN; under
#     1 ps at ss X and ff XN. So ss XN gets 71 ps, the others 45-47 ps.
#   |T - L| seen: 14 ps at ss XN, 1 ps or less at the others.
# At the table's largest load (the curve never reached L there) the rule asks only
# T <= L + allowed("time", L). A wrong M moves T by about its share of the load (T ~ a + b C
# at large loads): x0.5 leaves T at 0.53-0.93 ns, 8x to 22x the tolerance below; x2 is past
# the table's largest load (5 of the 6 outputs) or at 2.72 ns, 17x above (ss XN).
MAX_BEND = 0.03      # x L: a larger curvature is reported, not absorbed (the tolerance then
#                      stays within 2 x allowed("time", L) = 90 ps, 6 %)
SAME_LOAD = 1e-9     # pF: two loads written with 10 decimals are the same load
SAME_LIMIT = 1e-9    # ns: max_transition is the kit's value as written (10 decimals)

# ---------------------------------------------------------------- bench settings

STEP = 1e-12         # max time step (s), ngspice's default tolerances otherwise
SETTLED = 0.002      # an event ends with every output within 0.2 % of Vdd of its rail
LEAD = 0.2e-9        # quiet time before the first event (s)
R_EST = 150e3        # ohm: first guess of the settle time constant (doubled if short)
SETTLE0 = 1e-9       # s: the cell's own nodes (feedback pair) at the least load, ss
GMIN_LEAK = 1e-18
JOBS = max(1, min(2, len(os.sched_getaffinity(0))))   # ngspice runs at a time (shared machine)
LIMIT_STEP = 50e-12  # s, the max_capacitance walks: their outputs take 0.46-2.9 ns and the
#                      walks run 60-130 ns (the settle grows with the load), which 1 ps steps
#                      made 3x slower; against 1 ps (tt and ss) the worst transitions moved by
#                      0.25 % or less, 0.04 % or less at max_capacitance itself
LIMIT_COPIES_PER_DECK = 24   # a deck's cost grows faster than its size (48 copies: 1.5x
#                              two decks of 24); 5 s of each deck is the model load
COPIES_PER_DECK = 5  # two decks a corner for af_xnx2_1: the pool's two runs stay busy


def POINTS(n1, n2):
    """(index_1 position, index_2 position) pairs checked in an n1 x n2 table: different
    rows and columns, away from the costliest corner (largest slew and load). 7x7: (0, 4)
    and (4, 0); 3x3: (0, 2) and (2, 0)."""
    return [(0, (2 * n2) // 3), ((2 * n1) // 3, 0)]


def POINTS_1D(n):
    return sorted({n // 3, (2 * n) // 3})


# ---------------------------------------------------------------- corners

_NAME = re.compile(r"^afslice__(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)\.lib$")


def corner_of(path):
    """afslice__tt_025C_1v80.lib -> ('tt', 25.0, 1.80)."""
    m = _NAME.match(Path(path).name)
    if not m:
        raise ValueError(f"{path}: not a corner file name afslice__<p>_<T>C_<V>v<mV>.lib")
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    return m.group(1), temp, float(f"{m.group(4)}.{m.group(5)}")


# ---------------------------------------------------------------- Boolean functions

_BTOK = re.compile(r"\s*([A-Za-z_][\w\[\]]*|[01]|[!'&*|+^()])")


def boolean(expr):
    """Liberty Boolean text -> (f(env) -> 0/1, names used). Precedence as the Liberty
    reference: inversion (! prefix, ' postfix), then ^, then & (* or a space), then | (+)."""
    toks, pos, text = [], 0, expr.strip()
    while pos < len(text):
        m = _BTOK.match(text, pos)
        if not m:
            raise ValueError(f"bad Boolean {expr!r} at {pos}")
        toks.append(m.group(1))
        pos = m.end()
        while pos < len(text) and text[pos].isspace():
            pos += 1
    names = set()
    i = 0

    def peek():
        return toks[i] if i < len(toks) else None

    def take(t=None):
        nonlocal i
        if t is not None and peek() != t:
            raise ValueError(f"bad Boolean {expr!r}: expected {t!r}")
        i += 1
        return toks[i - 1]

    def atom():
        t = peek()
        if t == "!":
            take()
            f = atom()
            g = lambda e: 1 - f(e)
        elif t == "(":
            take()
            g = orx()
            take(")")
        elif t in ("0", "1"):
            take()
            g = (lambda v: lambda e: v)(int(t))
        elif t and re.match(r"[A-Za-z_]", t):
            take()
            names.add(t)
            g = (lambda n: lambda e: e[n])(t)
        else:
            raise ValueError(f"bad Boolean {expr!r}: unexpected {t!r}")
        while peek() == "'":
            take()
            g = (lambda h: lambda e: 1 - h(e))(g)
        return g

    def xorx():
        f = atom()
        while peek() == "^":
            take()
            f = (lambda a, b: lambda e: a(e) ^ b(e))(f, atom())
        return f

    def andx():
        f = xorx()
        while peek() in ("&", "*") or (peek() and (peek() in "!(01" or peek()[0].isalpha()
                                                   or peek()[0] == "_")):
            if peek() in ("&", "*"):
                take()
            f = (lambda a, b: lambda e: a(e) & b(e))(f, xorx())
        return f

    def orx():
        f = andx()
        while peek() in ("|", "+"):
            take()
            f = (lambda a, b: lambda e: a(e) | b(e))(f, andx())
        return f

    f = orx()
    if i != len(toks):
        raise ValueError(f"bad Boolean {expr!r}: trailing {toks[i]!r}")
    return f, names


# ---------------------------------------------------------------- what a cell does

@dataclass
class Cell:
    name: str
    inputs: list                 # input pin names, in the file's order
    functions: dict              # output -> f(env)
    netlist: Path = None
    ports: list = None           # .subckt port order
    pg: dict = field(default_factory=dict)   # pg pin -> volts
    limits: dict = field(default_factory=dict)   # output -> (pins, slews, loads) benched
    #                                              for max_capacitance (plan())

    def side_states(self, pin):
        others = [p for p in self.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            yield dict(zip(others, bits))

    def outputs_of(self, env):
        return {o: f(env) for o, f in self.functions.items()}

    def events(self, pin):
        """The walk of PIN: [(edge, side state, {output: 'rise'/'fall'/None})], in the order
        the copy plays them: per side state, PIN rises then falls."""
        out = []
        for side in self.side_states(pin):
            lo = self.outputs_of(dict(side, **{pin: 0}))
            hi = self.outputs_of(dict(side, **{pin: 1}))
            up = {o: (None if lo[o] == hi[o] else ("rise" if hi[o] else "fall")) for o in lo}
            down = {o: (None if e is None else ("fall" if e == "rise" else "rise"))
                    for o, e in up.items()}
            out += [("rise", side, up), ("fall", side, down)]
        return out

    def arcs(self):
        """{(output, input): {senses}} from the functions."""
        out = {}
        for pin in self.inputs:
            for edge, side, sw in self.events(pin):
                for o, e in sw.items():
                    if e:
                        out.setdefault((o, pin), set()).add(
                            "positive_unate" if e == edge else "negative_unate")
        return out


def lib_cell(g):
    """Cell from a parsed Liberty cell group (functions evaluated by boolean())."""
    inputs, funcs = [], {}
    for p in g.find("pin"):
        d = p.attrs.get("direction")
        if d == "input":
            inputs.append(p.args[0])
        elif d == "output":
            funcs[p.args[0]] = boolean(p.attrs["function"])[0]
    return Cell(g.args[0], inputs, funcs)


def subckt_ports(netlist, cell):
    text = re.sub(r"\n\s*\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        w = line.split()
        if len(w) > 2 and w[0].lower() == ".subckt" and w[1] == cell:
            return [p for p in w[2:] if "=" not in p]
    raise ValueError(f"{netlist}: no .subckt {cell}")


PG_TYPES = {"primary_power": 1, "nwell": 1, "primary_ground": 0, "pwell": 0}


def attach_netlist(cell, netlist, lib_cell_group, vdd):
    """Port order from NETLIST; pg pins at VDD or 0 by their pg_type."""
    cell.netlist = Path(netlist).resolve()
    cell.ports = subckt_ports(netlist, cell.name)
    for pg in lib_cell_group.find("pg_pin"):
        kind = pg.attrs.get("pg_type")
        if kind not in PG_TYPES:
            raise ValueError(f"{cell.name}: pg_pin {pg.args[0]} has pg_type {kind!r}")
        cell.pg[pg.args[0]] = vdd if PG_TYPES[kind] else 0.0
    known = set(cell.inputs) | set(cell.functions) | set(cell.pg)
    if set(cell.ports) != known:
        raise ValueError(f"{netlist}: .subckt {cell.name} ports {cell.ports} are not the "
                         f"Liberty pins {sorted(known)}")


# ---------------------------------------------------------------- copies and decks

@dataclass
class Copy:
    """One instance of CELL walking input PIN at input transition SLEW (ns), loads LOADS
    {output: pF}; or (pin None) held at STATE for leakage."""
    cell: Cell
    pin: str = None
    slew: float = 0.0
    loads: dict = None
    state: dict = None
    settle: float = 0.0          # s, after the ramp
    step: float = STEP           # max time step (s) of the deck it runs in

    def key(self):
        if self.pin is None:
            return ("leak", self.cell.name, tuple(sorted(self.state.items())))
        return ("walk", self.cell.name, self.pin, self.slew,
                tuple(sorted(self.loads.items())))

    def ramp(self):
        return self.slew * 1e-9 / 0.6           # full swing, s

    def slot(self):
        return self.ramp() + self.settle

    def timeline(self):
        """[(t0, kind, edge, side, switched)] with kind 'side' (unmeasured) or 'event'."""
        t, out, prev = LEAD, [], None
        for edge, side, sw in self.cell.events(self.pin):
            if prev is not None and side != prev:
                out.append((t, "side", None, side, None))
                t += self.slot()
            prev = side
            out.append((t, "event", edge, side, sw))
            t += self.slot()
        return out, t

    def duration(self):
        return 0.0 if self.pin is None else self.timeline()[1]


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.7f}n {v:.6g}" for t, v in points) + ")"


def copy_lines(k, c, vdd):
    """Netlist and .meas lines of copy K; returns (lines, measures wanted)."""
    cell, n = c.cell, f"c{k}"
    conn = {p: (f"{n}_vdd" if v > 0 else "0") for p, v in cell.pg.items()}
    L = [f"* copy {k}: {c.key()}", f"v{n}dd {n}_vdd 0 {vdd}"]
    for p in cell.inputs:
        conn[p] = f"{n}_{p}"
    for o in cell.functions:
        conn[o] = f"{n}_{o}"
    L.append(f"x{n} {' '.join(conn[p] for p in cell.ports)} {cell.name}")
    if c.pin is None:
        for p in cell.inputs:
            L.append(f"v{n}i_{p.lower()} {n}_{p} 0 {vdd * c.state[p]}")
        return L, []
    for o, cl in c.loads.items():
        L.append(f"cl{n}_{o} {n}_{o} 0 {cl}p")
    slots, _ = c.timeline()
    # piecewise-linear level of every input along the timeline
    level = dict(slots[0][3], **{c.pin: 0})
    pts = {p: [(0.0, vdd * level[p])] for p in cell.inputs}
    for t0, kind, edge, side, _ in slots:
        new = dict(side, **{c.pin: level[c.pin]})
        if kind == "event":
            new[c.pin] = 1 if edge == "rise" else 0
        for p in cell.inputs:
            if new[p] != level[p]:
                pts[p] += [(t0, vdd * level[p]), (t0 + c.ramp(), vdd * new[p])]
        level = new
    for p in cell.inputs:
        L.append(f"v{n}i_{p.lower()} {n}_{p} 0 {_pwl(pts[p])}")
    want = []
    for j, (t0, kind, edge, side, sw) in enumerate(slots):
        t1 = t0 + c.slot()
        for o in cell.functions:
            L.append(f".meas tran m{k}_{j}_end_{o.lower()} FIND v({n}_{o}) AT={t1:.9e}")
            want.append(f"m{k}_{j}_end_{o.lower()}")
        if kind != "event":
            continue
        L.append(f".meas tran m{k}_{j}_qdd INTEG i(v{n}dd) FROM={t0:.9e} TO={t1:.9e}")
        L.append(f".meas tran m{k}_{j}_qin INTEG i(v{n}i_{c.pin.lower()}) "
                 f"FROM={t0:.9e} TO={t1:.9e}")
        want += [f"m{k}_{j}_qdd", f"m{k}_{j}_qin"]
        for o, e in sw.items():
            if e:
                d = "RISE" if e == "rise" else "FALL"
                for pct in (20, 50, 80):
                    L.append(f".meas tran m{k}_{j}_t{pct}_{o.lower()} WHEN v({n}_{o})="
                             f"{vdd * pct / 100:.6g} {d}=1 TD={t0:.9e}")
                    want.append(f"m{k}_{j}_t{pct}_{o.lower()}")
    return L, want


def deck_text(copies, models, temp, vdd):
    cells = {c.cell.name: c.cell for c in copies}
    L = ["* independent Liberty bench (tests/indep_lib.py)",
         f".lib {pdk_root() / 'libs.tech/combined/sky130.lib.spice'} {models}"]
    L += [f".include {c.netlist}" for c in cells.values()]
    L += [f".temp {temp}", ".option num_threads=1"]
    want, leaks = [], []
    for k, c in enumerate(copies):
        lines, w = copy_lines(k, c, vdd)
        L += lines
        want += w
        if c.pin is None:
            leaks.append(k)
    # a little past the last event's end, where its levels are read
    step = min(c.step for c in copies) if copies else STEP
    T = max([c.duration() for c in copies] + [1e-9]) + 20 * step
    L.append(f".tran {step:.3g} {T:.9e} 0 {step:.3g}")
    ctl = [".control", "set numdgt=12", "run"]
    if leaks:
        # the DC operating point with the inputs held, at gmin 1e-18 (the transient above
        # runs at ngspice's default gmin, as the characteriser's)
        ctl += [f"option gmin={GMIN_LEAK:g}", "op"]
        for k in leaks:
            c = copies[k]
            ctl.append("print " + " ".join([f"i(vc{k}dd)"] +
                                           [f"i(vc{k}i_{p.lower()})" for p in c.cell.inputs]))
    ctl += ["quit", ".endc", ".end"]
    return "\n".join(L + ctl) + "\n", want


_MEAS = re.compile(r"^(m\d+_\S+)\s*=\s*([-+0-9.eE]+)", re.M)
_PRINT = re.compile(r"^i\((vc\d+\S*)\)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(RuntimeError):
    pass


def run_deck(copies, models, temp, vdd, rundir):
    """Run one deck; {measure: value} (measures and op currents), wall seconds."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    text, want = deck_text(copies, models, temp, vdd)
    (rundir / "deck.sp").write_text(text)
    t = time.monotonic()
    p = subprocess.run(["ngspice", "deck.sp"], cwd=rundir, stdin=subprocess.DEVNULL,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    wall = time.monotonic() - t
    (rundir / "deck.log").write_text(p.stdout)
    got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
    got.update({m.group(1).lower(): float(m.group(2)) for m in _PRINT.finditer(p.stdout)})
    missing = [w for w in want if w not in got]
    if p.returncode or missing:
        raise BenchError(f"{rundir / 'deck.log'}: ngspice exit {p.returncode}, "
                         f"{len(missing)} measures missing (first {missing[:3]})")
    return got, wall


# ---------------------------------------------------------------- results of a copy

@dataclass
class Event:
    edge: str                    # the walked input's edge
    side: dict
    switched: dict               # output -> 'rise'/'fall'/None
    delay: dict                  # output -> ns (switched outputs)
    trans: dict                  # output -> ns
    energy: float                # pJ: supply energy minus 1/2 C V^2 of switched outputs
    charge: float                # pF: input source's charge / Vdd, signed as a capacitance


def read_copy(k, c, got, vdd):
    """Events of walk copy K, or None if some output had not settled (caller lengthens)."""
    slots, _ = c.timeline()
    evs = []
    for j, (t0, kind, edge, side, sw) in enumerate(slots):
        # levels every output must end at: the function at the slot's final input state
        env = dict(side, **{c.pin: 1 if (kind == "event" and edge == "rise") else 0})
        if kind == "side":
            env[c.pin] = 0
        for o, f in c.cell.functions.items():
            if abs(got[f"m{k}_{j}_end_{o.lower()}"] - vdd * f(env)) > SETTLED * vdd:
                return None
        if kind != "event":
            continue
        mid = t0 + c.ramp() / 2
        delay, trans = {}, {}
        for o, e in sw.items():
            if e:
                t20, t50, t80 = (got[f"m{k}_{j}_t{p}_{o.lower()}"] for p in (20, 50, 80))
                delay[o] = (t50 - mid) * 1e9
                trans[o] = abs(t80 - t20) * 1e9
        nsw = [o for o, e in sw.items() if e]
        e_supply = -got[f"m{k}_{j}_qdd"] * vdd
        e_load = sum(0.5 * c.loads[o] * 1e-12 * vdd ** 2 for o in nsw)
        q_in = -got[f"m{k}_{j}_qin"]              # delivered by the input's source
        evs.append(Event(edge, side, sw, delay, trans, (e_supply - e_load) * 1e12,
                         (q_in if edge == "rise" else -q_in) / vdd * 1e12))
    return evs


def leakage_of(k, c, got, vdd):
    """nW delivered by every source held above ground (supply and inputs at 1)."""
    p = -got[f"vc{k}dd"] * vdd
    for pin, v in c.state.items():
        if v:
            p += -got[f"vc{k}i_{pin.lower()}"] * vdd
    return p * 1e9


def simulate(runs, jobs=JOBS):
    """RUNS {tag: (corner, copies, rundir)} -> {tag: ({copy key: [Event] or leakage nW},
    {deck: wall s}) or the BenchError that stopped it}. Each tag's copies are packed into
    decks of similar duration (every copy of a deck is simulated for its longest timeline),
    copies of another time step (the limit walks) in decks of their own;
    a deck in which a copy did not settle is re-run with that copy's settle time doubled.
    All decks of all tags share one pool of JOBS ngspice runs, longest first."""
    todo, out = [], {}
    for tag, (corner, copies, rundir) in runs.items():
        for c in copies:
            if c.pin is not None:
                c.settle = c.ramp() + SETTLE0 + R_EST * max(c.loads.values()) * 1e-12
        # decks of one time step each (the limit copies run at LIMIT_STEP), similar durations
        walks = sorted([c for c in copies if c.pin is not None],
                       key=lambda c: (c.step, c.duration()))
        leaks = [c for c in copies if c.pin is None]
        decks = []
        for step in sorted({c.step for c in walks}):
            w = [c for c in walks if c.step == step]
            n = COPIES_PER_DECK if step == STEP else LIMIT_COPIES_PER_DECK
            if step != STEP:                # the decks that many copies need, evened out
                k = -(-len(w) // n)
                n = -(-len(w) // k)
            decks += [w[i:i + n] for i in range(0, len(w), n)]
        decks = decks or [[]]
        decks[0] = decks[0] + leaks
        out[tag] = ({}, {})
        todo += [(tag, corner, d, Path(rundir) / f"deck{n}") for n, d in enumerate(decks)]

    def one(job):
        tag, corner, deck, rundir = job
        results, walls = out[tag]
        vdd = corner[2]
        for attempt in range(4):
            got, wall = run_deck(deck, *corner, rundir)
            walls[rundir.name] = walls.get(rundir.name, 0.0) + wall
            short = []
            for k, c in enumerate(deck):
                if c.pin is None:
                    results[c.key()] = leakage_of(k, c, got, vdd)
                    continue
                evs = read_copy(k, c, got, vdd)
                if evs is None:
                    short.append(c)
                else:
                    results[c.key()] = evs
            if not short:
                return
            for c in short:
                c.settle *= 2
        raise BenchError(f"{rundir}: outputs did not settle after 4 doublings")

    def guarded(job):
        try:
            one(job)
        except BenchError as e:
            out[job[0]] = e

    todo.sort(key=lambda j: -len(j[2]) * max([c.duration() for c in j[2]] + [0.0]))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(guarded, todo))
    return out


# ---------------------------------------------------------------- reading the file

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def table(lib, g):
    """(index_1, index_2 or None, rows) of table group G (indices from its template when
    the table does not carry them)."""
    tmpl = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for t in lib.find(kind):
            tmpl[t.args[0]] = t
    def index(n):
        v = g.attrs.get(n) or (tmpl[g.args[0]].attrs.get(n) if g.args and g.args[0] in tmpl
                               else None)
        return numbers(v[0]) if v else None
    return index("index_1"), index("index_2"), [numbers(r) for r in g.attrs["values"]]


def pin_groups(cell_group):
    return {p.args[0]: p for p in cell_group.find("pin")}


def min_loads(lib, cell, g):
    """Every output's smallest table load (index_2[0] of its tables)."""
    out = {}
    for o, p in pin_groups(g).items():
        if o not in cell.functions:
            continue
        firsts = [table(lib, t)[1][0] for grp in p.find("timing") + p.find("internal_power")
                  for t in grp.groups if t.kind in TIMING_TABLES + POWER_TABLES]
        if not firsts:
            raise ValueError(f"{cell.name}: output {o} has no tables")
        out[o] = min(firsts)
    return out


def mid_loads(lib, cell, g):
    """Every output's middle table load (index 4 of 7 of its own index_2), where the pin
    capacitance is taken."""
    out = {}
    for o in cell.functions:
        i2 = out_index(lib, g, o)[1]
        out[o] = i2[len(i2) // 2]
    return out


def mid_slew(lib, cell, g):
    """index_1 of the cell's timing tables at its middle (index 4 of 7)."""
    for p in pin_groups(g).values():
        for t in p.find("timing"):
            for tab in t.groups:
                if tab.kind in TIMING_TABLES:
                    i1 = table(lib, tab)[0]
                    return i1[len(i1) // 2]
    raise ValueError(f"{cell.name}: no timing table")


# ---------------------------------------------------------------- the limits

def kit_lib_of(name):
    """The kit's Liberty of the corner the file NAME names (afslice__tt_025C_1v80.lib ->
    sky130_fd_sc_hd__tt_025C_1v80.lib)."""
    return (pdk_root() / "libs.ref" / KIT_LIB / "lib" /
            f"{KIT_LIB}__{Path(name).name.removeprefix('afslice__')}")


def kit_max_transition(kit):
    """default_max_transition (ns) of the Liberty file KIT, read from its header."""
    with open(kit) as f:
        return header_max_transition(f, kit)


def header_max_transition(lines, where):
    """default_max_transition of the library group among LINES before the first cell (a
    cell's own would be no library default); ValueError naming WHERE if there is none."""
    for line in lines:
        if re.match(r"\s*cell\s*\(", line):
            break
        m = re.match(r"\s*default_max_transition\s*:\s*([-+0-9.eE]+)\s*;", line)
        if m:
            return float(m.group(1))
    raise ValueError(f"{where}: no default_max_transition before the first cell")


def out_index(lib, g, o):
    """(index_1, index_2) of output O's first timing table in cell group G."""
    for t in pin_groups(g)[o].find("timing"):
        for tab in t.groups:
            if tab.kind in TIMING_TABLES:
                return table(lib, tab)[:2]
    raise ValueError(f"{g.args[0]}: output {o} has no timing table")


def at_largest(m, i2):
    """max_capacitance M is the table's largest load (as written: 10 decimals)."""
    return abs(m - i2[-1]) <= SAME_LOAD


def limit_plan(lib, cell, g, o):
    """(related pins, input transitions, loads) at which output O's worst transition is
    benched for its max_capacitance: the pins with an arc to O, index_1 up to the middle
    (positions 0..3 of 7) and the file's max_capacitance M with the table loads either
    side of it (the interval it was interpolated in; at the largest load, the one below).
    No loads if M is missing or not a load of the table (compare() reports it)."""
    i1, i2 = out_index(lib, g, o)
    pins = sorted({i for (oo, i) in cell.arcs() if oo == o})
    slews = i1[:len(i1) // 2 + 1]
    m = _num(pin_groups(g)[o].attrs.get("max_capacitance"))
    if m is None or not 0 < m <= i2[-1] + SAME_LOAD:
        return pins, slews, []
    m = i2[-1] if at_largest(m, i2) else m
    below = [x for x in i2 if x < m - SAME_LOAD][-1:]
    above = [x for x in i2 if x > m + SAME_LOAD][:1]
    return pins, slews, below + [m] + above


def limit_curve(results, cell, o, low):
    """[(load, worst transition of O over its arcs' events and the benched input
    transitions)] at the loads limit_plan() chose, or None if a walk is missing."""
    pins, slews, loads = cell.limits.get(o, ([], [], []))
    pts = []
    for load in loads:
        worst = []
        for pin, slew in itertools.product(pins, slews):
            evs = results.get(("walk", cell.name, pin, slew,
                               tuple(sorted(dict(low, **{o: load}).items()))))
            if evs is None:
                return None
            worst += [e.trans[o] for e in evs if e.switched.get(o)]
        if not worst:
            return None
        pts.append((load, max(worst)))
    return pts or None


def curve_at(pts, c):
    """The simulated curve PTS [(load, value)] at load C: exact at a benched load, linear
    between two, the end segment's line beyond them (used only for an edited file's
    max_capacitance; the committed file's is a benched load)."""
    for x, y in pts:
        if abs(x - c) <= SAME_LOAD:
            return y
    if len(pts) < 2:
        return float("nan")
    k = 1
    while k < len(pts) - 1 and pts[k][0] < c:
        k += 1
    (x0, y0), (x1, y1) = pts[k - 1], pts[k]
    return y0 + (y1 - y0) * (c - x0) / (x1 - x0)


def curvature(pts):
    """T at max_capacitance less the line through T at the table loads either side of it
    (ns), from limit_curve()'s three points; 0 with two (M at an end of the table, where
    nothing was interpolated)."""
    if len(pts) != 3:
        return 0.0
    (x0, y0), (x1, y1), (x2, y2) = pts
    return y1 - (y0 + (y2 - y0) * (x1 - x0) / (x2 - x0))


def limit_allowed(limit, pts):
    """The max_capacitance gate's tolerance (ns) for a pin whose simulated curve is PTS."""
    return allowed("time", limit) + abs(curvature(pts))


def bend_ok(pts, limit):
    """The curvature the tolerance absorbs is at most MAX_BEND x LIMIT."""
    return abs(curvature(pts)) <= MAX_BEND * limit


def limit_ok(t, limit, largest, tol):
    """The max_capacitance gate: the worst transition T (ns) at the file's max_capacitance
    is LIMIT within TOL, or, at the table's largest load (LARGEST), not above LIMIT + TOL."""
    if largest:
        return t <= limit + tol
    return abs(t - limit) <= tol


def plan(lib, corner, netlists):
    """(cells {name: Cell, or None if the file lacks it}, copies [Copy]) to simulate for
    the parsed Liberty LIB at CORNER, NETLISTS {cell: extracted netlist} (every cell of the
    library): the points come from the file's own indices."""
    vdd = corner[2]
    cells, copies = {}, {}

    def walk(cell, pin, slew, loads, step=STEP):
        c = Copy(cell, pin, slew, dict(loads), step=step)
        c = copies.setdefault(c.key(), c)
        c.step = min(c.step, step)          # a point wanted by both runs at the finer step

    for name, net in netlists.items():
        g = next((x for x in lib.find("cell") if x.args[0] == name), None)
        if g is None:
            cells[name] = None          # compare() reports it
            continue
        cell = lib_cell(g)
        attach_netlist(cell, net, g, vdd)
        cells[name] = cell
        low = min_loads(lib, cell, g)
        for o, p in pin_groups(g).items():
            groups = p.find("timing") + p.find("internal_power")
            for grp in groups:
                pin = grp.attrs.get("related_pin")
                for tab in grp.groups:
                    if tab.kind not in TIMING_TABLES + POWER_TABLES:
                        continue
                    i1, i2, _ = table(lib, tab)
                    if i2 is None:           # an input pin's power: outputs at their least
                        if o not in cell.inputs:
                            continue         # (compare() reports the malformed table)
                        for i in POINTS_1D(len(i1)):
                            walk(cell, o, i1[i], low)
                        continue
                    for i, j in POINTS(len(i1), len(i2)):
                        if pin in cell.inputs and o in cell.functions:
                            walk(cell, pin, i1[i], dict(low, **{o: i2[j]}))
                            walk(cell, pin, i1[i], low)     # power's base: all outputs least
        mid, mids = mid_slew(lib, cell, g), mid_loads(lib, cell, g)
        for pin in cell.inputs:
            walk(cell, pin, mid, mids)          # capacitance
        for o in cell.functions:
            cell.limits[o] = limit_plan(lib, cell, g, o)
            pins, slews, loads = cell.limits[o]
            for pin, slew, load in itertools.product(pins, slews, loads):
                walk(cell, pin, slew, dict(low, **{o: load}), LIMIT_STEP)
        for bits in itertools.product((0, 1), repeat=len(cell.inputs)):
            c = Copy(cell, state=dict(zip(cell.inputs, bits)))
            copies.setdefault(c.key(), c)
    return cells, list(copies.values())


# ---------------------------------------------------------------- a datasheet's figures

_DS_PIN = re.compile(r"^(\w+) capacitance \(rise / fall\)$")
_DS_CAP = re.compile(r"^([0-9.]+) fF \(([0-9.]+) / ([0-9.]+)\)$")
_DS_LOAD = re.compile(r"^([0-9.]+) fF$")
DS_ROUND = 0.005e-3  # pF: the datasheet prints fF with 2 decimals


def datasheet_caps(text, where):
    """A datasheet's pin-capacitance table: header '| Corner | Middle load ... | A
    capacitance (rise / fall) | ...', rows '| tt 25 C 1.80 V | 6.20 fF | 14.57 fF (13.36 /
    15.79) | ...' -> {(corner, 'load'): pF, (corner, pin, attr): pF}. ValueError naming
    WHERE when the table is missing or a figure unreadable."""
    rows = [[c.strip() for c in line.strip().strip("|").split("|")]
            for line in text.splitlines() if line.startswith("|")]
    head = next((r for r in rows if len(r) > 2 and all(_DS_PIN.match(c) for c in r[2:])), None)
    if head is None:
        raise ValueError(f"{where}: no pin capacitance table")
    pins = [_DS_PIN.match(c).group(1) for c in head[2:]]
    out = {}
    for r in rows[rows.index(head) + 2:]:
        if len(r) != len(head):
            break
        load = _DS_LOAD.match(r[1])
        caps = [_DS_CAP.match(c) for c in r[2:]]
        if not load or not all(caps):
            raise ValueError(f"{where}: unreadable pin capacitance row {r}")
        corner = r[0].split()[0]
        out[(corner, "load")] = float(load.group(1)) * 1e-3
        for pin, m in zip(pins, caps):
            for attr, v in zip(("capacitance", "rise_capacitance", "fall_capacitance"),
                               m.groups()):
                out[(corner, pin, attr)] = float(v) * 1e-3
    return out


def datasheet_mismatches(figs, want):
    """Keys of WANT ({key: simulated pin capacitance, or the file's middle load, pF}) whose
    datasheet figure in FIGS is missing or off (a capacitance beyond the capacitance gate,
    the load beyond the printed rounding), then the keys FIGS has and WANT lacks."""
    bad = []
    for k, sv in want.items():
        fv = figs.get(k)
        if fv is None or not (abs(fv - sv) <= DS_ROUND if k[1] == "load" else agree("cap", fv, sv)):
            bad.append(k)
    return bad + [k for k in figs if k not in want]


# ---------------------------------------------------------------- the gate

def allowed(kind, sim, scale=0.0):
    """The largest |file - sim| accepted for a figure of KIND; SCALE is 1/2 C V^2 (pJ) of
    the point's load for power."""
    if kind == "time":
        return max(REL_TIME * abs(sim), ABS_TIME)
    if kind == "cap":
        return REL_CAP * abs(sim)
    if kind == "power":
        return max(REL_POWER * abs(sim), POWER_FLOOR * scale)
    if kind == "leak":
        return max(REL_LEAK * abs(sim), ABS_LEAK)
    raise ValueError(kind)


def agree(kind, file, sim, scale=0.0):
    """The gate: the file's figure within allowed() of the simulated one."""
    return abs(file - sim) <= allowed(kind, sim, scale)


@dataclass
class Mismatch:
    key: tuple
    text: str
    file: float = None
    sim: float = None

    def __str__(self):
        return self.text


def _worst(evs, out, edge, sense, what):
    vals = [getattr(e, what)[out] for e in evs if e.switched.get(out) == edge
            and (sense is None or (sense == "positive_unate") == (e.edge == edge))]
    return max(vals) if vals else None


def sim_timing(results, cell, out, pin, sense, kind, slew, loads):
    evs = results.get(("walk", cell.name, pin, slew, tuple(sorted(loads.items()))))
    if evs is None:
        return None
    edge = "rise" if "rise" in kind else "fall"
    return _worst(evs, out, edge, sense, "delay" if kind.startswith("cell_") else "trans")


def sim_power(results, cell, out, pin, kind, slew, loads, low):
    """Mean over PIN's events that move OUT (None: input-pin power, events moving nothing)
    of what the event books on OUT: 1/n of its internal energy with every output at its
    smallest load (LOW), plus the whole change OUT's own load makes (docs/liberty.md)."""
    def walk(ld):
        return results.get(("walk", cell.name, pin, slew, tuple(sorted(ld.items()))))
    evs, base = walk(loads), walk(low)
    if evs is None or base is None:
        return None
    edge = "rise" if kind == "rise_power" else "fall"
    if out is None:
        vals = [e.energy for e in evs if e.edge == edge and not any(e.switched.values())]
    else:
        vals = [b.energy / sum(1 for x in e.switched.values() if x) + (e.energy - b.energy)
                for e, b in zip(evs, base) if e.switched.get(out) == edge]
    return sum(vals) / len(vals) if vals else None


def sim_caps(results, cell, pin, slew, loads):
    """{edge: [charge / Vdd per side state]} of PIN's walk at SLEW, outputs at LOADS."""
    evs = results.get(("walk", cell.name, pin, slew, tuple(sorted(loads.items()))))
    if evs is None:
        return None
    return {edge: [e.charge for e in evs if e.edge == edge] for edge in ("rise", "fall")}


def _num(v):
    try:
        return float(v)
    except (TypeError, ValueError):
        return None


def compare(lib, corner, cells, results, limit, record=None):
    """Every check of the file LIB (parsed) against the simulated RESULTS and the kit's
    default_max_transition LIMIT (ns): [Mismatch]. RECORD (a dict), when given, gets
    key -> (gate kind, file, sim, scale) of every figure gated: for max_capacitance
    ('limit', file's load, simulated worst transition there, its tolerance), for
    max_transition ('exact', file's value, LIMIT, 0)."""
    models, temp, vdd = corner
    bad = []

    def gate(key, kind, fv, sv, scale=0.0, what=""):
        if record is not None:
            record[key] = (kind, fv, sv, scale)
        if sv is None:
            bad.append(Mismatch(key, f"{what}: no simulated value (point not benched)", fv))
        elif fv is None:
            bad.append(Mismatch(key, f"{what}: no value in the file", None, sv))
        elif not agree(kind, fv, sv, scale):
            bad.append(Mismatch(key, f"{what}: file {fv:.6g} vs bench {sv:.6g} "
                                     f"(allowed +-{allowed(kind, sv, scale):.3g})", fv, sv))

    oc = {g.args[0]: g for g in lib.find("operating_conditions")}
    dflt = lib.attrs.get("default_operating_conditions")
    if dflt not in oc:
        bad.append(Mismatch(("corner",), f"default operating_conditions {dflt!r} not defined"))
    else:
        for attr, want in (("voltage", vdd), ("temperature", temp)):
            got = _num(oc[dflt].attrs.get(attr))
            if got is None or abs(got - want) > 1e-6:
                bad.append(Mismatch(("corner", attr),
                                    f"operating_conditions {attr} {got} != {want} (file name)"))
    for attr, want in (("nom_voltage", vdd), ("nom_temperature", temp)):
        got = _num(lib.attrs.get(attr))
        if got is None or abs(got - want) > 1e-6:
            bad.append(Mismatch(("corner", attr), f"{attr} {got} != {want} (file name)"))

    def same_limit(key, fv, what):
        if record is not None:
            record[key] = ("exact", fv, limit, 0.0)
        if fv is None or not abs(fv - limit) <= SAME_LIMIT:
            bad.append(Mismatch(key, f"{what} {fv} is not the kit's default_max_transition "
                                     f"{limit}", fv, limit))
    same_limit(("maxtrans", "library"), _num(lib.attrs.get("default_max_transition")),
               "default_max_transition")

    for name, cell in cells.items():
        g = next((x for x in lib.find("cell") if x.args[0] == name), None)
        if g is None or cell is None:
            bad.append(Mismatch(("cell", name), f"{name}: not in the file"))
            continue
        pins = pin_groups(g)
        low = min_loads(lib, cell, g)
        arcs = cell.arcs()
        want = {(o, i, s) for (o, i), ss in arcs.items() for s in ss}
        have = {(o, t.attrs.get("related_pin"), t.attrs.get("timing_sense"))
                for o in cell.functions for t in pins[o].find("timing")}
        for k in sorted(want ^ have, key=str):
            bad.append(Mismatch(("arcs", name) + k, f"{name}: timing group {k} "
                                f"{'missing' if k in want else 'not in the function'}"))
        # timing tables
        for o in cell.functions:
            for t in pins[o].find("timing"):
                pin, sense = t.attrs.get("related_pin"), t.attrs.get("timing_sense")
                tabs = {x.kind: x for x in t.groups}
                for kind in TIMING_TABLES:
                    if kind not in tabs:
                        bad.append(Mismatch(("timing", name, o, pin, sense, kind),
                                            f"{name} {o}<-{pin} {sense}: no {kind}"))
                        continue
                    i1, i2, rows = table(lib, tabs[kind])
                    for i, j in POINTS(len(i1), len(i2)):
                        sv = sim_timing(results, cell, o, pin, sense, kind, i1[i],
                                        dict(low, **{o: i2[j]}))
                        gate(("timing", name, o, pin, sense, kind, i, j), "time", rows[i][j],
                             sv, what=f"{name} {o}<-{pin} {sense} {kind}[{i}][{j}]")
        # internal power of the outputs
        for o in cell.functions:
            want = {i for (oo, i) in arcs if oo == o}
            have = {p.attrs.get("related_pin"): p for p in pins[o].find("internal_power")}
            for i in sorted(want ^ set(have)):
                bad.append(Mismatch(("power", name, o, i), f"{name} {o}<-{i}: internal_power "
                                    f"group {'missing' if i in want else 'without an arc'}"))
            for pin, p in have.items():
                tabs = {x.kind: x for x in p.groups}
                for kind in POWER_TABLES:
                    if kind not in tabs:
                        bad.append(Mismatch(("power", name, o, pin, kind),
                                            f"{name} {o}<-{pin}: no {kind}"))
                        continue
                    i1, i2, rows = table(lib, tabs[kind])
                    for i, j in POINTS(len(i1), len(i2)):
                        sv = sim_power(results, cell, o, pin, kind, i1[i],
                                       dict(low, **{o: i2[j]}), low)
                        gate(("power", name, o, pin, kind, i, j), "power", rows[i][j], sv,
                             0.5 * i2[j] * vdd ** 2, f"{name} {o}<-{pin} {kind}[{i}][{j}]")
        # input pins: internal power of events that move no output; capacitance
        mid = mid_slew(lib, cell, g)
        for pin in cell.inputs:
            p = pins[pin]
            still = any(not any(sw.values()) for _, _, sw in cell.events(pin))
            groups = p.find("internal_power")
            if still != bool(groups):
                why = "missing" if still else "present, but no event leaves the outputs still"
                bad.append(Mismatch(("inpower", name, pin),
                                    f"{name} {pin}: input internal_power {why}"))
            for grp in groups:
                for tab in grp.groups:
                    if tab.kind not in POWER_TABLES:
                        continue
                    i1, _, rows = table(lib, tab)
                    vals = rows[0]
                    for i in POINTS_1D(len(i1)):
                        sv = sim_power(results, cell, None, pin, tab.kind, i1[i], low, low)
                        gate(("inpower", name, pin, tab.kind, i), "power", vals[i], sv,
                             0.5 * min(low.values()) * vdd ** 2,
                             f"{name} {pin} input {tab.kind}[{i}]")
            caps = sim_caps(results, cell, pin, mid, mid_loads(lib, cell, g))
            sims = {}
            if caps:
                sims = {"rise_capacitance": max(caps["rise"]),
                        "fall_capacitance": max(caps["fall"])}
                sims["capacitance"] = (sims["rise_capacitance"] + sims["fall_capacitance"]) / 2
            for attr in ("rise_capacitance", "fall_capacitance", "capacitance"):
                gate(("cap", name, pin, attr), "cap", _num(p.attrs.get(attr)), sims.get(attr),
                     what=f"{name} {pin} {attr}")
        # limits: every pin's max_transition; each output's max_capacitance where its
        # worst transition (arcs, index_1 up to the middle) reaches the limit
        for pin in cell.inputs + list(cell.functions):
            same_limit(("maxtrans", name, pin), _num(pins[pin].attrs.get("max_transition")),
                       f"{name} {pin} max_transition")
        for o in cell.functions:
            key = ("maxcap", name, o)
            m = _num(pins[o].attrs.get("max_capacitance"))
            i2 = out_index(lib, g, o)[1]
            pts = limit_curve(results, cell, o, low)
            what = f"{name} {o} max_capacitance {m}"
            if m is None or not 0 < m <= i2[-1] + SAME_LOAD:
                if record is not None:
                    record[key] = ("limit", m, None, None)
                bad.append(Mismatch(key, f"{what}: not a load of the table (0, {i2[-1]}]", m))
                continue
            t = curve_at(pts, m) if pts else None
            tol = limit_allowed(limit, pts) if pts else None
            if record is not None:
                record[key] = ("limit", m, t, tol)
            top = at_largest(m, i2)
            if t is None:
                bad.append(Mismatch(key, f"{what}: no simulated value (point not benched)", m))
            elif not bend_ok(pts, limit):
                bad.append(Mismatch(key, f"{what}: the simulated transition bends by "
                                         f"{curvature(pts):.4g} ns off the straight line "
                                         f"between the table loads, more than "
                                         f"{MAX_BEND * limit:.3g}", m, t))
            elif not limit_ok(t, limit, top, tol):
                rule = (f"<= {limit} + {tol:.4g} (the largest load)" if top else
                        f"{limit} +- {tol:.4g} (below the largest load {i2[-1]})")
                bad.append(Mismatch(key, f"{what}: worst simulated transition there "
                                         f"{t:.4g} ns, wanted {rule}", m, t))
        # leakage
        states = [dict(zip(cell.inputs, b))
                  for b in itertools.product((0, 1), repeat=len(cell.inputs))]
        sims = [results.get(("leak", name, tuple(sorted(s.items())))) for s in states]
        seen = {}
        for lp in g.find("leakage_power"):
            when = lp.attrs.get("when")
            try:
                f, names = boolean(when) if when else (None, set())
            except ValueError as e:
                bad.append(Mismatch(("leak", name, when), f"{name}: leakage when: {e}"))
                continue
            hits = ([k for k, s in enumerate(states) if f and f(s)]
                    if names <= set(cell.inputs) else [])
            if len(hits) != 1:
                bad.append(Mismatch(("leak", name, when),
                                    f"{name}: leakage when {when!r} names {len(hits)} states"))
                continue
            k = hits[0]
            seen[k] = seen.get(k, 0) + 1
            gate(("leak", name, tuple(sorted(states[k].items()))), "leak",
                 _num(lp.attrs.get("value")), sims[k], what=f"{name} leakage {when}")
        for k, s in enumerate(states):
            if seen.get(k) != 1:
                bad.append(Mismatch(("leak", name, tuple(sorted(s.items())), "count"),
                                    f"{name}: state {s} has {seen.get(k, 0)} leakage groups"))
        mean = sum(sims) / len(sims) if None not in sims else None
        gate(("leak", name, "mean"), "leak", _num(g.attrs.get("cell_leakage_power")), mean,
             what=f"{name} cell_leakage_power")
    return bad


# ---------------------------------------------------------------- editing a parsed file
# (the damage tests change one figure of a deep copy of the parsed file)

def _cellg(lib, name):
    return next(x for x in lib.find("cell") if x.args[0] == name)


def _row_set(tab, i, j, value):
    row = numbers(tab.attrs["values"][i])
    row[j] = value
    tab.attrs["values"][i] = ", ".join(repr(v) for v in row)


def tables_of(lib, key):
    """The table group(s) a key names: ('timing', cell, out, pin, sense, kind, ...) or
    ('power', cell, out, pin, kind, ...) or ('inpower', cell, pin, kind, ...)."""
    g = _cellg(lib, key[1])
    pins = pin_groups(g)
    if key[0] == "timing":
        _, _, o, pin, sense, kind = key[:6]
        grp = [t for t in pins[o].find("timing") if t.attrs.get("related_pin") == pin
               and t.attrs.get("timing_sense") == sense]
    elif key[0] == "power":
        _, _, o, pin, kind = key[:5]
        grp = [t for t in pins[o].find("internal_power") if t.attrs.get("related_pin") == pin]
    else:
        _, _, pin, kind = key[:4]
        grp = pins[pin].find("internal_power")
    return [t for x in grp for t in x.groups if t.kind == kind]


def set_value(lib, key, value):
    if key[0] in ("timing", "power", "inpower"):
        for tab in tables_of(lib, key):
            _row_set(tab, 0 if key[0] == "inpower" else key[-2], key[-1], value)
        return
    if key == ("maxtrans", "library"):
        lib.attrs["default_max_transition"] = repr(value)
        return
    g = _cellg(lib, key[1])
    if key[0] == "maxtrans":
        pin_groups(g)[key[2]].attrs["max_transition"] = repr(value)
    elif key[0] == "maxcap":
        pin_groups(g)[key[2]].attrs["max_capacitance"] = repr(value)
    elif key[0] == "cap":
        pin_groups(g)[key[2]].attrs[key[3]] = repr(value)
    elif key[0] == "leak" and key[2] == "mean":
        g.attrs["cell_leakage_power"] = repr(value)
    elif key[0] == "leak":
        _leak_group(g, key[2]).attrs["value"] = repr(value)
    else:
        raise KeyError(key)


def _leak_group(g, state):
    s = dict(state)
    for lp in g.find("leakage_power"):
        f, names = boolean(lp.attrs["when"])
        if names <= set(s) and f(s):
            return lp
    raise KeyError(state)
