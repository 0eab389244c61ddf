"""An independent bench for the library's Liberty files (docs/liberty.md), test side only.

Written apart from the characteriser (afslice.views.char) and the project's benches: its own
Liberty reader, deck text, event walk, .meas lines (crossing times by WHEN, charge by INTEG;
delays and slews computed here from the crossing times and the ramp's known 50 % time), step
control, Boolean evaluator for the Liberty `function`/`when` strings, and the kit's full
model section (not the characteriser's FET-only subset). From the project it takes only the
cell list, the extracted netlists and whether a cell's module declares its outputs loaded
together (LOADS_TOGETHER: docs/liberty.md defines that cell's table entries with every
output at the same index position of its own table, and so they are simulated here).

What it re-simulates, for each file (corner from the file name):
  * timing and internal power at POINTS of every table of every arc (the four corners, the
    centre and the four edge middles of a 7 x 7 table; both ends and the middle of an input
    pin's power table): one copy of the cell per (input transition, loads) walks an Euler
    circuit of its input cube, so every input rises and falls once from every side state and
    only one input moves at a time; every event of every input at that point comes from one
    copy (the copy with every output at its smallest load serves every output's first column
    and is the power's base); for a cell loaded together, the copy with every output at the
    same load position serves all its outputs' tables at that position;
  * capacitance: the same walk at index_1's middle with every output at the middle load of
    its own index_2 (a pass-transistor input charges part of the output loads);
  * leakage: .op with gmin 1e-18 on one copy per input state, held by DC sources, each
    copy a deck of its own;
  * limits: each output's worst transition (every arc, both edges, index_1 up to the
    middle) with that output at the file's max_capacitance and at the table loads either
    side of it, at a coarser step control of their own (LIMIT_STEPS; a cell loaded together
    has every output at its own such load in one walk); every max_transition
    against the kit's default_max_transition, read from the kit's Liberty of the same corner.
Every copy has its own sources and loads. The copies of a deck are one cell's at one input
transition, their events on one time grid, so ngspice's small steps around each event serve
them all; the model section takes ~4 s to load, so a deck holds several copies; at most
JOBS runs at a time. A cell may have no body pins (af_cmp42_1 ties its wells to the rails
through its own taps): the pg pins come from the Liberty, each on the supply or on ground.
"""
import functools
import itertools
import math
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from afslice.tools import KIT_LIB, pdk_root, record, slots

# ---------------------------------------------------------------- tolerances
#
# The gate: |file - sim| <= max(REL * |sim|, FLOOR). Each REL is about 3x the numerical
# difference expected between two correct benches (~1 %: the characteriser steps up to
# 100 ps at reltol 1e-4 and trtol 0.005 and puts its own error at 0.2 %; this bench's step
# control keeps it within a third of each tolerance of the same copies run at a 1 ps
# maximum step, see TABLE_STEPS) and far below the damage it must catch: a factor 2
# (x2 = +100 %, x0.5 = -50 %), a rise/fall swap and a flipped sense (af_xnx2_1's swapped
# tables differ by 8x to 190x the tolerance at the checked points), a min given for a max
# (its pin capacitance: 9x to 17x), a capacitance taken with the outputs at the smallest
# load (af_xnx2_1's: 12x to 16x below).
# Seen against the three files of af_xnx2_1 (1 ps steps, two points a table): timing
# within 0.91 % (1.02 % in an earlier write), power 0.76 %, capacitance 0.04 %, leakage
# 0.06 % (but ff's 8.8e-6 nW state: 1.6 %, 1.4e-7 nW).
REL_TIME = 0.03      # delay and transition
ABS_TIME = 0.0005    # ns, for delays near zero (large input slews), where 3 % of the delay
#                      is less than the crossing-time resolution of either bench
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

# Step control: (options line, maximum step in s). ngspice's own truncation-error control
# sets the step (small while anything switches, up to the maximum between events); the
# numbers are this bench's, measured against the same copies at a 1 ps maximum step with
# ngspice's defaults otherwise (its setting before): see the module's test notes.
TABLE_STEPS = (".option method=gear reltol=1e-4 trtol=0.02", 1e-9)
# (bypass=1 took 7 % off af_cmp42_1's table decks and held them within 0.25 of the allowance
# of 1 ps steps, but moved af_mux2_1's and af_xnx2_1's smallest energies by up to 0.76 of
# theirs: not used)
LIMIT_STEPS = (".option trtol=0.3", 2e-10)  # the max_capacitance walks: their gate is 45 ps
SETTLED = 0.002      # an event ends with every output within 0.2 % of Vdd of its rail
LEAD = 0.2e-9        # quiet time before the first event (s)
R_EST = 150e3        # ohm: first guess of the settle time constant (doubled if short)
SETTLE0 = 1e-9       # s: the cell's own nodes (feedback pair) at the least load, ss
LIMIT_SETTLE = 8     # x tau: a limit walk's settle guess, tau = (max_transition / ln 4) x
#                      load / max_capacitance (20-80 % of an RC edge is ln 4 tau; 0.2 % of
#                      the rail is 5.5 tau past 50 %). R_EST x load was 2 to 2.5x that at
#                      the limit loads, and their 0.2 ns steps make quiet time most of
#                      their cost (tt af_cmp42_1 at 0.157 pF: 19 650 of 25 273 points)
GMIN_LEAK = 1e-18
# ngspice runs this bench asks for at once: one per core the process may use; the core
# budget every worker shares (afslice.tools.slots) bounds what runs
JOBS = len(os.sched_getaffinity(0))
DECK_EVENTS = 200    # events a deck plays at most (copies x walk): af_cmp42_1's 160-event
#                      copies one a deck, af_mux2_1's 24-event ones eight


def POINTS(n1, n2):
    """(index_1 position, index_2 position) checked in an n1 x n2 table: its four corners,
    its centre and the middles of its four edges (7 x 7: rows and columns 0, 3 and 6)."""
    return sorted({(0, 0), (0, n2 - 1), (n1 - 1, 0), (n1 - 1, n2 - 1), (n1 // 2, n2 // 2),
                   (0, n2 // 2), (n1 // 2, 0), (n1 - 1, n2 // 2), (n1 // 2, n2 - 1)})


def POINTS_1D(n):
    """Positions checked in an input pin's power table: both ends and the middle."""
    return sorted({0, n // 2, n - 1})


# ---------------------------------------------------------------- corners

_NAME = re.compile(r"^afslice__(tt|ss|ff|sf|fs)_(n?)(\d+)C_(\d+)v(\d+)\.lib$")


def corner_of(path):
    """afslice__tt_025C_1v80.lib -> ('tt', 25.0, 1.80)."""
    m = _NAME.match(Path(path).name)
    if not m:
        raise ValueError(f"{path}: not a corner file name afslice__<p>_<T>C_<V>v<mV>.lib")
    temp = float(m.group(3)) * (-1 if m.group(2) else 1)
    return m.group(1), temp, float(f"{m.group(4)}.{m.group(5)}")


# ---------------------------------------------------------------- reading Liberty
#
# The bench's own reader (not afslice.views.liberty): groups `name (args) { ... }`, simple
# attributes `name : value ;`, complex attributes `name (args) ;`, quoted strings, /* */
# and // comments, a backslash ending a line (the files continue their values() rows so).
# Every index_* and values row must read as numbers, so a table it cannot read is refused
# here rather than compared.

class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attrs: dict = field(default_factory=dict)   # simple: str; complex: [str]
    groups: list = field(default_factory=list)

    def find(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def clone(self):
        """A copy to edit (copy.deepcopy gives the same, 8x slower: the damage tests copy
        a parsed file about a thousand times)."""
        return Group(self.kind, list(self.args),
                     {k: list(v) if isinstance(v, list) else v for k, v in self.attrs.items()},
                     [g.clone() for g in self.groups])


_LEX = re.compile(r'(?P<skip>[ \t\r\n\f]+|\\\r?\n|/\*.*?\*/|//[^\n]*)|(?P<str>"(?:[^"\\\n]|\\.)*")'
                  r'|(?P<punct>[{}();:,])|(?P<word>(?:(?!/\*)[^\s{}();:,"\\])+)', re.S)


def _lex(text, where):
    """[(kind, text, line)], kind 'str' (quotes removed), 'punct' or 'word'."""
    out, pos, line = [], 0, 1
    while pos < len(text):
        m = _LEX.match(text, pos)
        if not m:
            what = "an unclosed comment or string" if text[pos] in '/"' else repr(text[pos])
            raise LibertyError(f"{where}:{line}: unreadable Liberty: {what}")
        if m.lastgroup == "str":
            out.append(("str", m.group()[1:-1], line))
        elif m.lastgroup != "skip":
            out.append((m.lastgroup, m.group(), line))
        line += m.group().count("\n")
        pos = m.end()
    return out


@functools.lru_cache(maxsize=None)
def _numbers(s):
    return tuple(float(x) for x in s.replace(",", " ").split())


def numbers(s, where="Liberty"):
    """'0.1, 0.2' -> [0.1, 0.2]; LibertyError naming WHERE on a non-number. Each string is
    read once (the damaged-copy tests judge a file a thousand times)."""
    try:
        return list(_numbers(s))
    except ValueError:
        raise LibertyError(f"{where}: not a list of numbers: {s!r}") from None


def read_liberty(path):
    """The Liberty file PATH as nested Groups (its top group, `library`); LibertyError
    naming the file, line and cause on anything it cannot read."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as e:
        raise LibertyError(f"{path}: cannot read ({e})") from None
    toks, i = _lex(text, path), 0

    def where():
        return f"{path}:{toks[min(i, len(toks) - 1)][2] if toks else 1}"

    def need(what):
        if i >= len(toks):
            raise LibertyError(f"{where()}: file ends inside {what} (cut short?)")
        return toks[i]

    def body(g, closing):
        nonlocal i
        while True:
            if i >= len(toks):
                if closing:
                    raise LibertyError(f"{where()}: group {g.kind} ({', '.join(g.args)}) "
                                       f"is not closed (file cut short?)")
                return g
            kind, name, line = toks[i]
            if (kind, name) == ("punct", "}"):
                if not closing:
                    raise LibertyError(f"{where()}: '}}' closes no group")
                i += 1
                return g
            if kind != "word":
                raise LibertyError(f"{where()}: expected an attribute or group name, "
                                   f"found {name!r}")
            i += 1
            sep = need(f"attribute {name}")[1]
            i += 1
            if sep == ":":
                kind, value, _ = need(f"attribute {name}")
                if kind == "punct":
                    raise LibertyError(f"{where()}: attribute {name} has no value")
                i += 1
                g.attrs[name] = value
            elif sep == "(":
                args = []
                while need(f"{name} (...)")[:2] != ("punct", ")"):
                    kind, value, _ = toks[i]
                    if kind == "punct" and value != ",":
                        raise LibertyError(f"{where()}: {name} (...): unexpected {value!r}")
                    if kind != "punct":
                        args.append(value)
                    i += 1
                i += 1
                if i < len(toks) and toks[i][:2] == ("punct", "{"):
                    i += 1
                    g.groups.append(body(Group(name, args), True))
                    continue
                if name.startswith("index_") or name == "values":
                    for a in args:
                        numbers(a, f"{path}:{line}: {name}")
                g.attrs[name] = args
            else:
                raise LibertyError(f"{where()}: {name} is followed by {sep!r}, not ':' or '('")
            if i < len(toks) and toks[i][:2] == ("punct", ";"):
                i += 1

    top = body(Group("file", []), False)
    libs = top.find("library")
    if len(libs) != 1 or top.attrs or len(top.groups) != 1:
        raise LibertyError(f"{path}: not one library group")
    return libs[0]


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

def euler(n):
    """An Euler circuit of the directed n-cube from state 0 (bit k of a state: input k):
    [(state, k)], each of the n 2^n moves 'flip input k in this state' once, each starting
    where the one before ended, the last one back at 0 (Hierholzer's algorithm, lowest free
    input first)."""
    free = {s: list(range(n)) for s in range(2 ** n)}
    stack, out = [(0, None)], []
    while stack:
        s, move = stack[-1]
        if free[s]:
            k = free[s].pop(0)
            stack.append((s ^ (1 << k), (s, k)))
        else:
            stack.pop()
            if move is not None:
                out.append(move)
    return out[::-1]


def cover(n, need):
    """A walk of the n-cube from state 0 through every move (state, k) of NEED: a needed
    move from where it stands if there is one (lowest k), else the fewest moves (breadth
    first, lowest k first) to the nearest state that has one. A move may come twice."""
    need, s, out = set(need), 0, []
    while need:
        mine = sorted(k for t, k in need if t == s)
        if mine:
            need.discard((s, mine[0]))
            out.append((s, mine[0]))
            s ^= 1 << mine[0]
            continue
        back, todo = {s: None}, [s]
        for u in todo:
            if any(t == u for t, _ in need):
                break
            for k in range(n):
                if u ^ (1 << k) not in back:
                    back[u ^ (1 << k)] = (u, k)
                    todo.append(u ^ (1 << k))
        path, s = [], u
        while back[u]:
            path.append(back[u])
            u = back[u][0]
        out += path[::-1]
        need -= set(path)
    return out


@dataclass
class Cell:
    name: str
    inputs: list                 # input pin names, in the file's order
    functions: dict              # output -> f(env)
    netlist: Path = None
    ports: list = None           # .subckt port order
    pg: dict = field(default_factory=dict)   # pg pin -> volts
    limits: dict = field(default_factory=dict)   # output -> (slews, loads) benched for
    #                                              max_capacitance (plan())
    together: bool = False       # its module's LOADS_TOGETHER: tables with every output
    #                              at the same index position (point_loads())
    _walks: dict = field(default_factory=dict, repr=False, compare=False)

    def outputs_of(self, env):
        return {o: f(env) for o, f in self.functions.items()}

    def move(self, s, k):
        """(pin, edge, side state, {output: 'rise'/'fall'/None}) of flipping input K in
        state S."""
        before = {p: (s >> b) & 1 for b, p in enumerate(self.inputs)}
        pin = self.inputs[k]
        after = dict(before, **{pin: 1 - before[pin]})
        lo, hi = self.outputs_of(before), self.outputs_of(after)
        sw = {o: None if lo[o] == hi[o] else ("rise" if hi[o] else "fall") for o in lo}
        side = {p: v for p, v in before.items() if p != pin}
        return pin, "rise" if after[pin] else "fall", side, sw

    def walk(self, out=None):
        """The events a walk copy plays, [move()], every input low at the start: every
        move once (euler()); with OUT, for a copy whose only measured output is OUT, the
        moves that switch OUT and few between them (cover(); euler() if every move
        switches OUT)."""
        if out not in self._walks:
            n = len(self.inputs)
            moves = [(s, k) for s in range(2 ** n) for k in range(n)]
            need = [m for m in moves if out is None or self.move(*m)[3][out]]
            self._walks[out] = [self.move(s, k) for s, k in (
                euler(n) if len(need) == len(moves) else cover(n, need))]
        return self._walks[out]

    def arcs(self):
        """{(output, input): {senses}} from the functions."""
        out = {}
        for pin, edge, _, sw in self.walk():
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
    """Port order from NETLIST; pg pins at VDD or 0 by their pg_type. The pg pins are the
    Liberty's: with body pins (VNB, VPB) or without (bodies tied to the rails inside the
    cell), as long as the netlist's ports are the Liberty's pins."""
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
    if 0.0 not in cell.pg.values() or vdd not in cell.pg.values():
        raise ValueError(f"{cell.name}: no primary power and ground among its pg pins")


# ---------------------------------------------------------------- copies and decks

@dataclass
class Copy:
    """One instance of CELL playing its walk at input transition SLEW (ns) with loads
    LOADS {output: pF} at step control STEPS (the walk of every move, or of the moves that
    switch OUT, the one output a table or limit copy loads); or held at input STATE for
    leakage."""
    cell: Cell
    slew: float = 0.0
    loads: dict = None
    state: dict = None
    steps: tuple = TABLE_STEPS
    out: str = None
    slot: float = 0.0            # s, each event's time: ramp and settling (simulate() sets
    #                              it, the same for every copy of a deck)
    tau: float = None            # s: a limit walk's settle time constant (plan())

    def key(self):
        if self.state is not None:
            return ("leak", self.cell.name, tuple(sorted(self.state.items())))
        return ("walk", self.cell.name, self.slew, tuple(sorted(self.loads.items())))

    def ramp(self):
        return self.slew * 1e-9 / 0.6           # full swing, s

    def slot_guess(self):
        """The ramp, then the ramp again, SETTLE0 and R_EST x the largest load to settle
        (a walk for the limits alone: LIMIT_SETTLE x its tau)."""
        if self.steps == LIMIT_STEPS and self.tau:
            return 2 * self.ramp() + SETTLE0 + LIMIT_SETTLE * self.tau
        return 2 * self.ramp() + SETTLE0 + R_EST * max(self.loads.values()) * 1e-12

    def timeline(self):
        """[(t0, pin, edge, side, switched)] of the walk, an event every slot."""
        return [(LEAD + k * self.slot,) + ev for k, ev in enumerate(self.cell.walk(self.out))]

    def duration(self):
        return 0.0 if self.state is not None else LEAD + len(self.cell.walk(self.out)) * self.slot


def _pwl(points):
    return "PWL(" + " ".join(f"{t * 1e9:.7f}n {v:.6g}" for t, v in points) + ")"


def copy_lines(k, c, vdd):
    """Netlist and .meas lines of copy K; returns (lines, measures wanted)."""
    cell, n = c.cell, f"c{k}"
    conn = {p: (f"{n}_vdd" if v > 0 else "0") for p, v in cell.pg.items()}
    conn.update({p: f"{n}_{p}" for p in cell.inputs + list(cell.functions)})
    L = [f"* copy {k}: {c.key()}", f"v{n}dd {n}_vdd 0 {vdd}",
         f"x{n} {' '.join(conn[p] for p in cell.ports)} {cell.name}"]
    if c.state is not None:
        for p in cell.inputs:
            L.append(f"v{n}i_{p.lower()} {n}_{p} 0 {vdd * c.state[p]}")
        return L, []
    for o, cl in c.loads.items():
        L.append(f"cl{n}_{o} {n}_{o} 0 {cl}p")
    slots = c.timeline()
    pts = {p: [(0.0, 0.0)] for p in cell.inputs}        # every input low at the start
    for t0, pin, edge, _, _ in slots:
        a, b = (0.0, vdd) if edge == "rise" else (vdd, 0.0)
        pts[pin] += [(t0, a), (t0 + c.ramp(), b)]
    for p in cell.inputs:
        L.append(f"v{n}i_{p.lower()} {n}_{p} 0 {_pwl(pts[p])}")
    want = []
    for j, (t0, pin, edge, _, sw) in enumerate(slots):
        t1 = t0 + c.slot
        for o in cell.functions:
            L.append(f".meas tran m{k}_{j}_end_{o.lower()} FIND v({n}_{o}) AT={t1:.9e}")
            want.append(f"m{k}_{j}_end_{o.lower()}")
        L.append(f".meas tran m{k}_{j}_qdd INTEG i(v{n}dd) FROM={t0:.9e} TO={t1:.9e}")
        L.append(f".meas tran m{k}_{j}_qin INTEG i(v{n}i_{pin.lower()}) "
                 f"FROM={t0:.9e} TO={t1:.9e}")
        want += [f"m{k}_{j}_qdd", f"m{k}_{j}_qin"]
        for o, e in sw.items():
            if e:
                d = "RISE" if e == "rise" else "FALL"
                for pct in (20, 50, 80):     # from the slot's start: .meas prints 6
                    #                            digits, 10 ps at 2 us into a long walk
                    L.append(f".meas tran m{k}_{j}_t{pct}_{o.lower()} TRIG AT={t0:.9e} "
                             f"TARG v({n}_{o}) VAL={vdd * pct / 100:.6g} {d}=1 TD={t0:.9e}")
                    want.append(f"m{k}_{j}_t{pct}_{o.lower()}")
    return L, want


def model_lines(models):
    """The corner section MODELS of the kit's combined model lib, as deck lines: its .param
    lines and its continuous models (every `.include continuous/...`), without its legacy
    discrete block (RF devices, vpp caps, SONOS: no cell uses them, and they are 5 of the
    5.2 s ngspice spends loading the section; a deck gives the same figures to every printed
    digit without them, test_model_lines_give_the_whole_sections_figures)."""
    lib = pdk_root() / "libs.tech/combined/sky130.lib.spice"
    m = re.search(rf"^\.lib {models}\s*$(.*?)^\.endl {models}\s*$", lib.read_text(), re.M | re.S)
    if not m:
        raise ValueError(f"{lib}: no .lib {models} section")
    out = []
    for line in m.group(1).splitlines():
        w = line.split()
        if w and w[0] == ".param":
            out.append(line)
        elif w[:1] == [".include"] and w[1].strip('"').startswith("continuous/"):
            out.append(f".include {lib.parent / w[1].strip(chr(34))}")
    if not any("models_fet" in line for line in out):
        raise ValueError(f"{lib}: section {models} includes no continuous FET models")
    return out


def deck_text(copies, models, temp, vdd, whole_section=False):
    """One deck: walk copies (one step control) in a transient, or leakage copies in an
    .op at gmin 1e-18 (the transient runs at ngspice's default gmin, as the
    characteriser's)."""
    cells = {c.cell.name: c.cell for c in copies}
    L = ["* independent Liberty bench (tests/indep_lib.py)"]
    L += ([f".lib {pdk_root() / 'libs.tech/combined/sky130.lib.spice'} {models}"]
          if whole_section else model_lines(models))
    L += [f".include {c.netlist}" for c in cells.values()]
    L += [f".temp {temp}", ".option num_threads=1"]
    want, leaks = [], []
    for k, c in enumerate(copies):
        lines, w = copy_lines(k, c, vdd)
        L += lines
        want += w
        if c.state is not None:
            leaks.append(k)
    ctl = [".control", "set numdgt=12"]
    walks = [c for c in copies if c.state is None]
    if walks:
        (options, tmax), = {c.steps for c in walks}
        T = max(c.duration() for c in walks) + 1e-11       # past the last slot's end
        L += [options, f".tran 1e-11 {T:.9e} 0 {tmax:.3g}"]
        ctl.append("run")
    if leaks:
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


def run_deck(copies, models, temp, vdd, rundir, whole_section=False):
    """Run one deck; {measure: value} (measures and op currents), wall seconds."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    text, want = deck_text(copies, models, temp, vdd, whole_section)
    (rundir / "deck.sp").write_text(text)
    with slots():            # one of the core budget's slots, as the project's runs hold
        t = time.monotonic()
        p = subprocess.run(["ngspice", "deck.sp"], cwd=rundir, stdin=subprocess.DEVNULL,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        wall = time.monotonic() - t
    (rundir / "deck.log").write_text(p.stdout)
    got = {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(p.stdout)}
    got.update({m.group(1).lower(): float(m.group(2)) for m in _PRINT.finditer(p.stdout)})
    missing = [w for w in want if w not in got]
    if p.returncode or missing or "aborted" in p.stdout:
        raise BenchError(f"{rundir / 'deck.log'}: ngspice exit {p.returncode}, "
                         f"{len(missing)} measures missing (first {missing[:3]})")
    return got, wall


# ---------------------------------------------------------------- results of a copy

@dataclass
class Event:
    pin: str                     # the input that moved
    edge: str                    # its edge
    side: dict
    switched: dict               # output -> 'rise'/'fall'/None
    delay: dict                  # output -> ns (switched outputs)
    trans: dict                  # output -> ns
    energy: float                # pJ: supply energy minus 1/2 C V^2 of switched outputs
    charge: float                # pF: input source's charge / Vdd, signed as a capacitance


def read_copy(k, c, got, vdd):
    """Events of walk copy K, or None if some output had not settled (caller lengthens)."""
    evs = []
    for j, (t0, pin, edge, side, sw) in enumerate(c.timeline()):
        # levels every output must end at: the function at the slot's final input state
        env = dict(side, **{pin: 1 if edge == "rise" else 0})
        for o, f in c.cell.functions.items():
            if abs(got[f"m{k}_{j}_end_{o.lower()}"] - vdd * f(env)) > SETTLED * vdd:
                return None
        mid = c.ramp() / 2                       # the crossings are timed from t0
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
        evs.append(Event(pin, edge, side, sw, delay, trans, (e_supply - e_load) * 1e12,
                         (q_in if edge == "rise" else -q_in) / vdd * 1e12))
    return evs


def leakage_of(k, c, got, vdd):
    """nW delivered by every source held above ground (supply and inputs at 1)."""
    p = -got[f"vc{k}dd"] * vdd
    for pin, v in c.state.items():
        if v:
            p += -got[f"vc{k}i_{pin.lower()}"] * vdd
    return p * 1e9


def decks_of(copies):
    """The decks COPIES are run in: one cell's walk copies of one walk and step control
    each, their events on one time grid, at most DECK_EVENTS events (the model section
    loads in 0.1 s, so a deck of one large copy costs no more than its copy, and ngspice
    steps a deck at the pace of its busiest copy); each leakage copy in a deck of its own
    (ngspice's subcircuit expansion grows faster than the copies do: af_cmp42_1's 32 states
    in one deck spent 51 s expanding, one state 0.3 s)."""
    groups = {}
    for c in copies:
        if c.state is None:
            groups.setdefault((c.cell.name, c.steps, c.out or ""), []).append(c)
    decks = []
    for _, g in sorted(groups.items()):
        g.sort(key=lambda c: (c.slew, c.slot_guess()))
        n = max(1, DECK_EVENTS // len(g[0].cell.walk(g[0].out)))
        decks += [g[i:i + n] for i in range(0, len(g), n)]
    leaks = [c for c in copies if c.state is not None]
    return decks + [[c] for c in leaks]


def simulate(runs, jobs=JOBS):
    """RUNS {tag: (corner, copies, rundir)} -> {tag: ({copy key: [Event] or leakage nW},
    {deck: seconds}) or the BenchError that stopped it}. A deck in which a copy did not
    settle is re-run with its slot doubled. All decks of all tags share one pool of JOBS
    ngspice runs, longest first."""
    todo, out = [], {}
    for tag, (corner, copies, rundir) in runs.items():
        out[tag] = ({}, {})
        todo += [(tag, corner, d, Path(rundir) / f"deck{n}")
                 for n, d in enumerate(decks_of(copies))]

    def one(job):
        tag, corner, deck, rundir = job
        results, walls = out[tag]
        vdd = corner[2]
        slot = max([c.slot_guess() for c in deck if c.state is None] + [0.0])
        for attempt in range(4):
            for c in deck:
                c.slot = slot
            got, wall = run_deck(deck, *corner, rundir)
            walls[rundir.name] = walls.get(rundir.name, 0.0) + wall
            # `make bench-ci`'s ledger: one ngspice thread, its wall its core-seconds
            record(kind="step", name=f"independent Liberty bench {deck[0].cell.name}",
                   wall=wall, cpu=wall, ok=True)
            short = False
            for k, c in enumerate(deck):
                if c.state is not None:
                    results[c.key()] = leakage_of(k, c, got, vdd)
                    continue
                evs = read_copy(k, c, got, vdd)
                short = short or evs is None
                results[c.key()] = evs
            if not short:
                return
            slot *= 2
        raise BenchError(f"{rundir}: outputs did not settle after 4 doublings")

    def guarded(job):
        try:
            one(job)
        except BenchError as e:
            out[job[0]] = e

    todo.sort(key=lambda j: -sum(len(c.cell.walk(c.out)) for c in j[2] if c.state is None))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(guarded, todo))
    return out


# ---------------------------------------------------------------- reading the file

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")


def table(lib, g):
    """(index_1, index_2 or None, rows) of table group G (indices from its template when
    the table does not carry them)."""
    def index(n):
        v = g.attrs.get(n)
        if not v:                    # (templates looked up only then: compare() reads
            tmpl = {t.args[0]: t for kind in ("lu_table_template", "power_lut_template")
                    for t in lib.find(kind)}        # tables 300 000 times a session)
            v = (tmpl[g.args[0]].attrs.get(n) if g.args and g.args[0] in tmpl else None)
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


def declared_together(name):
    """Whether cell NAME's module declares its outputs loaded together (LOADS_TOGETHER)."""
    from afslice import cells
    return bool(getattr(cells.get(name), "LOADS_TOGETHER", False))


def point_loads(lib, cell, g, o, i2, j, low, index_2=None):
    """The loads of output O's table point at load position J (its index_2 I2): O at I2[J]
    and the others at their smallest; for a cell loaded together (docs/liberty.md, "Bench")
    every output at position J of its own index_2, as the file's entries are defined
    (INDEX_2: output -> its index_2, out_index()'s, kept by the caller)."""
    if not cell.together:
        return dict(low, **{o: i2[j]})
    index_2 = index_2 or (lambda q: out_index(lib, g, q)[1])
    return {q: (i2 if q == o else index_2(q))[j] for q in cell.functions}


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
    """(input transitions, loads) at which output O's worst transition is benched for its
    max_capacitance: index_1 up to the middle (positions 0..3 of 7) and the file's
    max_capacitance M with the table loads either side of it (the interval it was
    interpolated in; at the largest load, the one below). No loads if M is missing or not
    a load of the table (compare() reports it)."""
    i1, i2 = out_index(lib, g, o)
    slews = i1[:len(i1) // 2 + 1]
    m = _num(pin_groups(g)[o].attrs.get("max_capacitance"))
    if m is None or not 0 < m <= i2[-1] + SAME_LOAD:
        return slews, []
    m = i2[-1] if at_largest(m, i2) else m
    below = [x for x in i2 if x < m - SAME_LOAD][-1:]
    above = [x for x in i2 if x > m + SAME_LOAD][:1]
    return slews, below + [m] + above


def limit_loads(cell, o, k, low):
    """The loads of the walk that benches output O at the K-th of its limit_plan() loads:
    O there and the others at their smallest; for a cell loaded together (whose
    max_capacitance comes from tables with every output at the same position) every output
    at its own K-th limit load (its last where it has fewer), so one walk serves all its
    outputs' limits."""
    if not cell.together:
        return dict(low, **{o: cell.limits[o][1][k]})
    out = {}
    for q in cell.functions:
        mine = cell.limits.get(q, ([], []))[1]
        out[q] = mine[min(k, len(mine) - 1)] if mine else low[q]
    return out


def limit_curve(results, cell, o, low):
    """[(load, worst transition of O over the events that switch it, every input and the
    benched input transitions)] at the loads limit_plan() chose, or None if a walk is
    missing."""
    slews, loads = cell.limits.get(o, ([], []))
    pts = []
    for k, load in enumerate(loads):
        worst = []
        for slew in slews:
            evs = results.get(("walk", cell.name, slew,
                               tuple(sorted(limit_loads(cell, o, k, low).items()))))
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
    library): the points come from the file's own indices. A walk copy serves every input
    and every output at its (input transition, loads), so points that are electrically the
    same share one (every output's first column: every output at its smallest load)."""
    vdd = corner[2]
    cells, copies = {}, {}

    def walk(cell, slew, loads, out=None, steps=TABLE_STEPS, tau=None):
        """The copy at SLEW, LOADS: walking OUT's moves if only OUT's figures are wanted of
        it, else every move; at the finer step control if the tables want it."""
        c = copies.setdefault(Copy(cell, slew, dict(loads)).key(),
                              Copy(cell, slew, dict(loads), steps=steps, out=out, tau=tau))
        if c.out != out:
            c.out = None
        if steps == TABLE_STEPS:
            c.steps = steps
        if tau and c.tau:
            c.tau = max(c.tau, tau)

    for name, net in netlists.items():
        g = next((x for x in lib.find("cell") if x.args[0] == name), None)
        if g is None:
            cells[name] = None          # compare() reports it
            continue
        cell = lib_cell(g)
        attach_netlist(cell, net, g, vdd)
        cell.together = declared_together(name)
        cells[name] = cell
        low = min_loads(lib, cell, g)
        pins = pin_groups(g)
        for o, p in pin_groups(g).items():
            for grp in p.find("timing") + p.find("internal_power"):
                for tab in grp.groups:
                    if tab.kind not in TIMING_TABLES + POWER_TABLES:
                        continue
                    i1, i2, _ = table(lib, tab)
                    if i2 is None:           # an input pin's power: outputs at their least
                        for i in POINTS_1D(len(i1)):
                            walk(cell, i1[i], low)
                        continue
                    if o not in cell.functions:
                        continue             # (compare() reports the malformed table)
                    for i, j in POINTS(len(i1), len(i2)):
                        if cell.together:     # one copy serves every output's tables
                            walk(cell, i1[i], point_loads(lib, cell, g, o, i2, j, low))
                            continue
                        walk(cell, i1[i], dict(low, **{o: i2[j]}),
                             o if i2[j] > low[o] + SAME_LOAD else None)
                        walk(cell, i1[i], low)     # power's base: all outputs least
        walk(cell, mid_slew(lib, cell, g), mid_loads(lib, cell, g))     # capacitance
        for o in cell.functions:
            cell.limits[o] = limit_plan(lib, cell, g, o)
        lim = _num(lib.attrs.get("default_max_transition"))
        ms = {q: _num(pins[q].attrs.get("max_capacitance")) for q in cell.functions}
        for o in cell.functions:
            slews, loads = cell.limits[o]
            for slew, k in itertools.product(slews, range(len(loads))):
                at = limit_loads(cell, o, k, low)
                tau = max([lim * 1e-9 / math.log(4) * at[q] / m for q, m in ms.items()
                           if m and (cell.together or q == o)], default=None) if lim else None
                walk(cell, slew, at, None if cell.together else o, LIMIT_STEPS, tau)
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


_BY_EVENT = {}   # id(events list) -> (the list, its events by what they are, figures
#                  taken from them)


def _entry(results, cell, slew, loads):
    evs = results.get(("walk", cell.name, slew, tuple(sorted(loads.items()))))
    if evs is None:
        return None
    if id(evs) not in _BY_EVENT:        # the list is held with it: its id stays its own
        out = {}
        for e in evs:
            out.setdefault((e.pin, e.edge, tuple(sorted(e.side.items()))), e)
        _BY_EVENT[id(evs)] = (evs, out, {})
    return _BY_EVENT[id(evs)]


def _walk(results, cell, slew, loads):
    """The events of the copy at SLEW, LOADS by what they are, {(pin, edge, side): Event}
    (the first, where a walk between an output's moves comes back to one). Kept per list:
    the damaged-copy tests judge a file a thousand times over the same results."""
    w = _entry(results, cell, slew, loads)
    return None if w is None else w[1]


def _worst(evs, pin, out, edge, sense, what):
    vals = [getattr(e, what)[out] for e in evs.values() if e.pin == pin
            and e.switched.get(out) == edge
            and (sense is None or (sense == "positive_unate") == (e.edge == edge))]
    return max(vals) if vals else None


def sim_timing(results, cell, out, pin, sense, kind, slew, loads):
    w = _entry(results, cell, slew, loads)
    if w is None:
        return None
    key = ("timing", out, pin, sense, kind)      # kept with the list (a figure is asked
    if key not in w[2]:                          # for at every judgement of a file)
        edge = "rise" if "rise" in kind else "fall"
        w[2][key] = _worst(w[1], pin, out, edge, sense,
                           "delay" if kind.startswith("cell_") else "trans")
    return w[2][key]


def sim_power(results, cell, out, pin, kind, slew, loads, low, vdd):
    """Mean over PIN's events that move OUT (None: input-pin power, events moving nothing)
    of what the event books on OUT (docs/liberty.md): 1/n of its internal energy with every
    output at its smallest load (the same event of the copy at LOW), plus the whole change
    OUT's own load makes; for a cell whose outputs are loaded together (LOADS), +-1/2 C V^2
    of OUT's own load (rise +, fall -) plus 1/n of what is left of the internal energy once
    every switched output's term is taken off."""
    w, b = _entry(results, cell, slew, loads), _entry(results, cell, slew, low)
    if w is None or b is None:
        return None
    key = ("power", out, pin, kind, id(b[0]), cell.together, vdd)
    if key not in w[2]:
        w[2][key] = _power(w[1], b[1], cell, out, pin, kind, loads, vdd)
    return w[2][key]


def _power(evs, base, cell, out, pin, kind, loads, vdd):
    edge = "rise" if kind == "rise_power" else "fall"
    mine = [(e, base.get(k)) for k, e in evs.items() if e.pin == pin]
    if out is None:
        vals = [e.energy for e, _ in mine if e.edge == edge and not any(e.switched.values())]
    elif cell.together:
        vals = []
        for e, _ in mine:
            if e.switched.get(out) != edge:
                continue
            term = {q: (0.5 if sw == "rise" else -0.5) * loads[q] * vdd ** 2
                    for q, sw in e.switched.items() if sw}
            vals.append((e.energy - sum(term.values())) / len(term) + term[out])
    else:
        vals = [b.energy / sum(1 for x in e.switched.values() if x) + (e.energy - b.energy)
                for e, b in mine if e.switched.get(out) == edge]
    return sum(vals) / len(vals) if vals else None


def sim_caps(results, cell, pin, slew, loads):
    """{edge: [charge / Vdd per side state]} of PIN's events at SLEW, outputs at LOADS."""
    evs = _walk(results, cell, slew, loads)
    if evs is None:
        return None
    return {edge: [e.charge for e in evs.values() if e.pin == pin and e.edge == edge]
            for edge in ("rise", "fall")}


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
        i2s = {}

        def index_2(q):                 # out_index() once per output (0.3 M calls a session)
            if q not in i2s:
                i2s[q] = out_index(lib, g, q)[1]
            return i2s[q]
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
                                        point_loads(lib, cell, g, o, i2, j, low, index_2))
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
                                       point_loads(lib, cell, g, o, i2, j, low, index_2),
                                       low, vdd)
                        gate(("power", name, o, pin, kind, i, j), "power", rows[i][j], sv,
                             0.5 * i2[j] * vdd ** 2, f"{name} {o}<-{pin} {kind}[{i}][{j}]")
        # input pins: internal power of events that move no output; capacitance
        mid = mid_slew(lib, cell, g)
        for pin in cell.inputs:
            p = pins[pin]
            still = any(p == pin and not any(sw.values()) for p, _, _, sw in cell.walk())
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
                        sv = sim_power(results, cell, None, pin, tab.kind, i1[i], low, low, vdd)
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
