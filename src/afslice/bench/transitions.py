"""The paper's bench (Sec. III.A): every ordered pair of distinct input states, once each:
12 transitions for two inputs, 56 for three (n inputs: 2^n (2^n - 1)).

Each DUT input is driven by a kit sky130_fd_sc_hd__buf_1 fed by a PWL source with 50 ps
edges; each DUT output drives one kit buf_1 input. The DUT, its drivers and its loads each
have their own supply source: the DUT's average power is measured alone (the paper's
figure), and the drivers' supply, less that of the same drivers with nothing on them, is
the power the DUT draws through its input pins. Delays are 50%-50% from each switching
input pin (the driver's output) that the output depends on, to each output that switches,
to the output's last crossing in the state: an output that glitches (crosses, returns,
crosses again) has settled only at its last crossing.

A long walk (five inputs: 992 transitions) runs in chunks of at most CHUNK transitions, one
ngspice run each, every chunk starting from the DC point of its first state: one transient
of about 2 us stops near 480 ns with "Timestep too small", runs of 40 transitions do not,
and give the same figures where one run works ("Toolchain facts for SKY130 cell work on
these machines", "Five-input benches and synthesis references").

A state must be long enough for the slowest netlist at the corner: every output is sampled
twice, SETTLE before the state's end and at its end; an output that moved more than the
swing limit between the two is still settling, and the result says the state was too short
for that netlist (BenchResult.unsettled) instead of passing it.
"""
import contextlib
import functools
import random
import re
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import Pool, ToolError
from ..tools.ngspice import CORNERS, fet_models, kit_spice, simulate

STATE_TIME = 2e-9       # seconds per input state (the paper's bench)
EDGE = 50e-12           # PWL source rise/fall time
SAMPLE_BEFORE = 10e-12  # settled voltages are sampled this long before the next edge
SETTLE = 0.25           # the early sample: this fraction of the state before the settled one
CHUNK = 56              # most transitions in one ngspice run (the 3-input walk's 56 in one)
DUT = "afdut"           # the DUT subckt is renamed so a kit cell can be benched against the kit netlist
SUPPLY_PINS = {"VPWR": "vdd_dut", "VPB": "vdd_dut", "VGND": "0", "VNB": "0"}
BODY_PINS = ("VPB", "VNB")
BUF = "sky130_fd_sc_hd__buf_1"


def sequence(n):
    """The input states (the first input the most significant bit) of a walk that starts
    and ends at all-zero and takes every ordered pair of distinct states exactly once: an
    Euler circuit of the complete directed graph on the 2^n states, by Fleury's rule with
    the smallest next state first (never an edge that would leave unused edges out of
    reach). For two inputs it is the paper's order: 00, 01, 00, 10, 00, 11, 01, 10, 01, 11,
    10, 11, 00 (13 states, 12 transitions)."""
    return _sequence(n)


@functools.lru_cache(maxsize=None)
def _sequence(n):
    if n < 1:
        raise ValueError("the bench needs at least one input")
    states = range(2 ** n)
    return euler_walk(frozenset((a, b) for a in states for b in states if a != b))


def euler_walk(pairs, start=0):
    """A walk from START back to START that takes each ordered pair (a, b) of PAIRS exactly
    once, by Fleury's rule with the smallest next state first. PAIRS must be balanced
    (each state left as often as entered) and reachable from START."""
    unused = set(pairs)
    if any(a == b for a, b in unused):
        raise ValueError("a transition must change the state")
    ins = [b for _, b in unused]
    if any(ins.count(v) != sum(1 for a, _ in unused if a == v) for v in set(ins)) \
            or {a for a, _ in unused} != set(ins):
        raise ValueError("every state must be left as often as it is entered")

    def reaches_all(start, edges):
        """Every unused edge lies on a path from START."""
        adj = {}
        for a, b in edges:
            adj.setdefault(a, []).append(b)
        seen, todo = {start}, [start]
        while todo:
            for b in adj.get(todo.pop(), ()):
                if b not in seen:
                    seen.add(b)
                    todo.append(b)
        return all(a in seen for a in adj)
    if unused and not reaches_all(start, unused):
        raise ValueError(f"not every transition is reachable from state {start}")
    walk = [start]
    while unused:
        u = walk[-1]
        for v in sorted(b for a, b in unused if a == u):
            rest = unused - {(u, v)}
            if not rest or reaches_all(v, rest):
                break
        unused.remove((u, v))
        walk.append(v)
    return tuple(walk)


def _toggle_edges(n):
    """Every single-input toggle from every state of the other inputs: n 2^n transitions."""
    return {(s, s ^ (1 << b)) for s in range(2 ** n) for b in range(n)}


def toggles(n):
    """A walk from state 0 back to it over every single-input toggle from every state of
    the other inputs, each once (n 2^n transitions: 160 for five inputs): it visits every
    state and takes every arc of one input alone, in both directions."""
    return euler_walk(frozenset(_toggle_edges(n)))


def coverage_gaps(walk, n):
    """(states never visited, single-input toggles never taken) of WALK over N inputs:
    what a walk that checks every state and every one-input arc must leave empty."""
    states = sorted(set(range(2 ** n)) - set(walk))
    taken = set(zip(walk, walk[1:]))
    return states, sorted(_toggle_edges(n) - taken)


def toggles_and_pairs(n, seed, pairs):
    """A walk from state 0 over every single-input toggle from every state of the other
    inputs (n 2^n transitions) and PAIRS seeded pairs of states that differ in two or more
    inputs, each pair both ways (so every state is left as often as entered)."""
    rng = random.Random(seed)
    edges = _toggle_edges(n)
    extra = []
    while len(extra) < pairs:
        a, b = rng.randrange(2 ** n), rng.randrange(2 ** n)
        if bin(a ^ b).count("1") >= 2 and (a, b) not in extra and (b, a) not in extra:
            extra.append((a, b))
    return euler_walk(frozenset(edges | set(extra) | {(b, a) for a, b in extra}))


def chunks(walk, size=None):
    """WALK cut into pieces of at most SIZE (default CHUNK) transitions, as even as the
    count allows; each piece starts at the state where the one before ended."""
    size = size or CHUNK
    n = len(walk) - 1
    k = max(1, -(-n // size))
    cuts = [round(i * n / k) for i in range(k + 1)]
    return [tuple(walk[a:b + 1]) for a, b in zip(cuts, cuts[1:])]


SEQUENCE = sequence(2)
assert SEQUENCE == (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)


def subckt_pins(netlist, cell):
    """Pin names of CELL's .subckt line in NETLIST (continuation lines joined)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ToolError(f"{netlist}: netlist not found")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise ToolError(f"{netlist}: no .subckt {cell}")


def _renamed_copy(netlist, cell, dest, new):
    """Copy NETLIST with CELL renamed to NEW, so an extracted kit cell cannot clash with the
    kit netlist the drivers come from; a stray .end would end the whole deck, so drop it."""
    out = []
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".end":
            continue
        if len(tok) >= 2 and tok[0].lower() in (".subckt", ".ends") and tok[1].lower() == cell.lower():
            line = f"{tok[0]} {new} {' '.join(tok[2:])}"
        out.append(line)
    dest.write_text("\n".join(out) + "\n")


@dataclass
class State:
    t: float                 # sample time, s
    inputs: dict             # {"A": 0, "B": 1}
    volts: dict              # {"X": 1.79, ...}
    expect: dict             # Verilog-model value per output
    vdd: float               # V, the corner's supply
    early: dict = field(default_factory=dict)   # {"X": V} sampled SETTLE of a state earlier

    def settled(self, limit):
        """No output moved more than LIMIT volts between the early sample and the settled
        one: the state was long enough for it. (1 nV absorbs the rounding of the difference
        of two samples: a move of exactly LIMIT is within it.)"""
        return all(abs(v - self.volts[o]) <= limit + 1e-9
                   for o, v in self.early.items() if o in self.volts)

    @property
    def ok(self):
        """Every output sampled, on the side of VDD/2 the Verilog model expects."""
        return all(o in self.volts and (self.volts[o] > self.vdd / 2) == bool(e)
                   for o, e in self.expect.items())

    @property
    def margin(self):
        """Worst distance of a sampled output from its ideal rail, either way (V): a
        floating output coupled below ground (or above VDD) is no cleaner than one that
        stopped short of the rail."""
        return max((abs((self.vdd if e else 0.0) - self.volts[o])
                    for o, e in self.expect.items() if o in self.volts), default=0.0)


@dataclass
class Transition:
    start: dict              # input values before
    end: dict                # input values after
    delays: dict             # {(input, output): s} for each switching input the output
                             # depends on and each output that switches (an input that
                             # crossed after the output settled has none)
    missing: list = field(default_factory=list)   # (input, output) ngspice could not measure


class Energy:
    """The two PDPs of anything with a worst DELAY (s), its own supply POWER and the power
    it draws through its input pins INPUT_POWER (W): the paper's, from its own supply, and
    one counting both. The paper's PDP flatters pass-transistor cells, whose inputs carry
    part of the output charge."""

    @property
    def pdp(self):
        return None if self.delay is None else self.delay * self.power

    @property
    def pdp_total(self):
        return None if self.delay is None else self.delay * (self.power + self.input_power)


@dataclass
class BenchResult(Energy):
    cell: str
    corner: str
    vdd: float
    transitions: list
    states: list
    power: float             # W, DUT supply, averaged over the transitions' window
    input_power: float       # W, drawn from the drivers through the DUT's input pins: driver
                             # supply with the DUT minus the same drivers with nothing on them
    state_time: float = STATE_TIME   # s per input state
    core_seconds: float = 0.0        # ngspice's wall time on its one thread, shared equally
                                     # among the DUTs of each run
    chunks: list = field(default_factory=list)   # per run: (transitions, own J, drivers J)
    netlist: Path = None             # the netlist benched, where a caller keeps it (chain.run_sim)

    @property
    def energy(self):
        """J per transition from the DUT's own supply."""
        return self.power * self.state_time

    @property
    def input_energy(self):
        """J per transition drawn from the drivers through the DUT's input pins."""
        return self.input_power * self.state_time

    def worst(self, output):
        """(delay s, Transition, input) of OUTPUT's slowest arc, None if it never switched."""
        arcs = [(d, t, p) for t in self.transitions for (p, o), d in t.delays.items() if o == output]
        return max(arcs, key=lambda a: a[0]) if arcs else None

    @property
    def worst_delay(self):
        d = [v for t in self.transitions for v in t.delays.values()]
        return max(d) if d else None

    @property
    def delay(self):
        return self.worst_delay

    @property
    def swing_margin(self):
        return max((s.margin for s in self.states), default=0.0)

    @property
    def missing(self):
        return [(t.start, t.end, m) for t in self.transitions for m in t.missing]

    @property
    def functional(self):
        """Every state sampled and right, every delay measured."""
        return bool(self.states) and all(s.ok for s in self.states) and not self.missing

    def swing_failures(self, limit):
        """States whose outputs sit further than LIMIT volts from their rail."""
        return [s for s in self.states if s.margin > limit]

    def unsettled(self, limit):
        """States too short for this netlist: an output still moving by more than LIMIT
        volts over the last SETTLE of the state."""
        return [s for s in self.states if not s.settled(limit)]

    def passes(self, limit):
        """The verdict sign-off and sizing give a result: functional, every output within
        LIMIT volts of its rail, and settled there before the state ended."""
        return self.functional and not self.swing_failures(limit) and not self.unsettled(limit)


def _bits(state, inputs):
    # first input is the most significant bit: AB=01 means A=0, B=1
    n = len(inputs)
    return {p: (state >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)}


def support(outputs, inputs):
    """{output: the inputs it depends on}: those whose flip, from some state of the others,
    flips it. An output is timed only from these (af_cmp42_1's COUT never from CIN): an
    input it ignores that switches in the same transition would only add its driver's skew."""
    n = len(inputs)
    out = {}
    for o, f in outputs.items():
        out[o] = {p for i, p in enumerate(inputs) for st in range(2 ** n)
                  if f(*_bits(st, inputs).values()) != f(*_bits(st ^ (1 << (n - 1 - i)), inputs).values())}
    return out


def _inst(name, pins, nets, sub):
    return f"{name} {' '.join(nets[p.upper()] for p in pins)} {sub}"


def _check_dut(netlist, cell, corner, outputs, inputs):
    if not inputs or len(set(inputs)) != len(inputs):
        raise ToolError(f"{netlist}: the bench needs distinct inputs, got {', '.join(inputs) or 'none'}")
    if corner not in CORNERS:
        raise ToolError(f"{netlist}: unknown corner {corner!r} (have {', '.join(CORNERS)})")
    pins = subckt_pins(netlist, cell)
    want = set(inputs) | set(outputs) | set(SUPPLY_PINS)
    # a cell with its own well taps has its bodies on the rails and no VPB / VNB pins
    tied = want - set(BODY_PINS)
    if {p.upper() for p in pins} not in (want, tied):
        raise ToolError(f"{netlist}: .subckt {cell} pins {' '.join(pins)} are not {' '.join(sorted(want))}"
                        f" (or without {' and '.join(BODY_PINS)})")
    return pins


def _copy_lines(k, pins, sub, inputs, outputs, vdd, buf_pins, buf_sub, seq, T):
    """Deck lines of bench copy K: its own sources, kit buf_1 drivers (supply vdrv_K), the
    DUT SUB (supply vdut_K; None for the reference copy, whose drivers drive nothing) and
    kit buf_1 loads (supply vload_K), and its measurements, every name suffixed _K.

    Top-level nets are named in_*/pin_*/load_*/vdd_*: none can collide (ngspice ignores
    case) with a pin or an internal node of the DUT, which live inside its subckt."""
    s = f"_{k}"
    stop = T * len(seq)
    nets = {p: f"pin_{p.lower()}{s}" for p in list(inputs) + list(outputs)}
    lines = [f"vdrv{s} vdd_drv{s} 0 {vdd}"]
    drv = {"VPWR": f"vdd_drv{s}", "VPB": f"vdd_drv{s}", "VGND": "0", "VNB": "0"}
    for p in inputs:
        pts = [f"0 {vdd * _bits(seq[0], inputs)[p]}"]
        for j in range(1, len(seq)):
            a, b = _bits(seq[j - 1], inputs)[p], _bits(seq[j], inputs)[p]
            if a != b:
                pts += [f"{j * T:.6g} {vdd * a}", f"{j * T + EDGE:.6g} {vdd * b}"]
        lines.append(f"v_in_{p.lower()}{s} in_{p.lower()}{s} 0 PWL({' '.join(pts)})")
        lines.append(_inst(f"xdrv_{p.lower()}{s}", buf_pins,
                           dict(drv, A=f"in_{p.lower()}{s}", X=nets[p]), buf_sub))
    # the driver supply over the window that holds the transitions (first edge to end)
    lines.append(f".meas tran i_drv{s} AVG i(vdrv{s}) FROM={T:.6g} TO={stop:.6g}")
    if sub is None:
        return lines
    own = {"VPWR": f"vdd_dut{s}", "VPB": f"vdd_dut{s}", "VGND": "0", "VNB": "0"}
    load = {"VPWR": f"vdd_load{s}", "VPB": f"vdd_load{s}", "VGND": "0", "VNB": "0"}
    lines += [f"vdut{s} vdd_dut{s} 0 {vdd}", f"vload{s} vdd_load{s} 0 {vdd}",
              _inst(f"xdut{s}", pins, dict(own, **nets), sub)]
    for o in outputs:
        lines.append(_inst(f"xload_{o.lower()}{s}", buf_pins,
                           dict(load, A=nets[o], X=f"load_{o.lower()}{s}"), buf_sub))
    lines.append(f".meas tran i_dut{s} AVG i(vdut{s}) FROM={T:.6g} TO={stop:.6g}")
    half = vdd / 2
    for j in range(len(seq)):
        t = (j + 1) * T - SAMPLE_BEFORE
        for o in outputs:
            lines.append(f".meas tran v_{j}_{o.lower()}{s} FIND v({nets[o]}) AT={t:.6g}")
            lines.append(f".meas tran e_{j}_{o.lower()}{s} FIND v({nets[o]}) AT={t - SETTLE * T:.6g}")
    deps = support(outputs, inputs)
    for j in range(1, len(seq)):
        a, b = _bits(seq[j - 1], inputs), _bits(seq[j], inputs)
        for p in inputs:
            if a[p] == b[p]:
                continue
            for o, f in outputs.items():
                ya, yb = f(*[a[q] for q in inputs]), f(*[b[q] for q in inputs])
                if ya == yb or p not in deps[o]:
                    continue
                # the output's last crossing in the state: a glitch settles only there
                lines.append(
                    f".meas tran d_{j}_{p.lower()}_{o.lower()}{s} "
                    f"TRIG v({nets[p]}) VAL={half} {'RISE' if b[p] else 'FALL'}=1 TD={j * T:.6g} "
                    f"TARG v({nets[o]}) VAL={half} FROM={j * T:.6g} TO={(j + 1) * T:.6g} "
                    f"{'RISE' if yb else 'FALL'}=LAST")
    return lines


def build_deck(duts, corner, rundir, outputs, inputs=("A", "B"), buf=None, seq=None,
               state_time=STATE_TIME, reference=True, tstep="5p"):
    """Write the DUT copies into RUNDIR and return (deck text, vdd): the walk SEQ (input
    states, default every ordered pair: sequence()), STATE_TIME seconds a state, the
    transient's step (and largest step) TSTEP.

    DUTS: [(netlist, cell), ...], each benched as its own copy in one deck, so the models
    load once for all of them (loading is most of a small bench's time). Copy 0 is the
    reference: the same drivers with no DUT, whose supply is subtracted from each copy's
    driver supply to give the energy the DUT draws through its input pins.
    BUF: a netlist holding sky130_fd_sc_hd__buf_1 for drivers and loads (e.g. the kit
    cell extracted by kitcells.extract_kit_cell); default the kit's SPICE netlist."""
    pins = [_check_dut(n, c, corner, outputs, inputs) for n, c in duts]
    _, temp, vdd = CORNERS[corner]
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if buf is None:
        buf_inc, buf_sub = kit_spice(), BUF
    else:
        buf_inc, buf_sub = "buf.spice", "afbuf"
        _renamed_copy(buf, BUF, rundir / buf_inc, buf_sub)
    # connect the buffers by pin name too: an extracted buf_1 has another pin order
    buf_pins = subckt_pins(buf or kit_spice(), BUF)
    what = duts[0][1] if len(duts) == 1 else f"{len(duts)} netlists"
    seq = seq or sequence(len(inputs))
    T = state_time
    head = [f"* {len(seq) - 1}-transition bench for {what} at {corner}"] + fet_models(corner) + [
            f'.include "{buf_inc}"',
            f".temp {temp}"]
    # without REFERENCE (a bench of function alone) no copy 0: its drivers cost a third of
    # a run and give only the energy drawn through the input pins
    body = _copy_lines(0, None, None, inputs, outputs, vdd, buf_pins, buf_sub, seq, T) \
        if reference else []
    for k, ((netlist, cell), p) in enumerate(zip(duts, pins), start=1):
        sub = f"{DUT}{k}"
        _renamed_copy(netlist, cell, rundir / f"dut{k}.spice", sub)
        head.append(f'.include "dut{k}.spice"')
        body += _copy_lines(k, p, sub, inputs, outputs, vdd, buf_pins, buf_sub, seq, T)
    body += [f".tran {tstep} {T * len(seq):.6g}", ".end"]
    return "\n".join(head + body) + "\n", vdd


def _result(meas, k, cell, corner, vdd, inputs, outputs, log, seq=None, state_time=STATE_TIME,
            reference=True):
    s = f"_{k}"
    for key in (f"i_dut{s}", f"i_drv{s}") + (("i_drv_0",) if reference else ()):
        if key not in meas:
            raise ToolError(f"{log}: ngspice did not measure {key}")
    seq = seq or sequence(len(inputs))
    deps = support(outputs, inputs)
    states = []
    for j, st in enumerate(seq):
        bits = _bits(st, inputs)
        volts, expect, early = {}, {}, {}
        for o, f in outputs.items():
            key, ekey = f"v_{j}_{o.lower()}{s}", f"e_{j}_{o.lower()}{s}"
            if key not in meas or ekey not in meas:
                raise ToolError(f"{log}: ngspice did not sample {o} in state {j}")
            volts[o], expect[o] = meas[key], f(*[bits[q] for q in inputs])
            early[o] = meas[ekey]
        states.append(State((j + 1) * state_time - SAMPLE_BEFORE, bits, volts, expect, vdd, early))
    transitions = []
    for j in range(1, len(seq)):
        a, b = _bits(seq[j - 1], inputs), _bits(seq[j], inputs)
        tr = Transition(a, b, {})
        for o, f in outputs.items():
            if f(*[a[q] for q in inputs]) == f(*[b[q] for q in inputs]):
                continue
            arcs = [p for p in inputs if a[p] != b[p] and p in deps[o]]
            keys = {p: f"d_{j}_{p.lower()}_{o.lower()}{s}" for p in arcs}
            # An output that settled before one of several switching inputs crossed (a
            # delay of 0 or less) owes that input nothing: the arc is left out. Each output
            # needs its last crossing measured and after at least one input's crossing.
            late = [p for p in arcs if keys[p] in meas and meas[keys[p]] > 0]
            if late and all(keys[p] in meas for p in arcs):
                tr.delays.update({(p, o): meas[keys[p]] for p in late})
            else:
                tr.missing += [(p, o) for p in arcs]
        transitions.append(tr)
    # a supply source's current flows into its + node: drawn current is negative
    power = -meas[f"i_dut{s}"] * vdd
    input_power = -(meas[f"i_drv{s}"] - meas["i_drv_0"]) * vdd if reference else float("nan")
    n = len(seq) - 1
    return BenchResult(cell, corner, vdd, transitions, states, power, input_power, state_time,
                       chunks=[(n, power * state_time * n, input_power * state_time * n)])


def merge(parts):
    """One BenchResult from the chunks' results of the same DUT, in walk order: every
    transition and state, and the powers weighted by each chunk's number of transitions
    (its window), so that energy per transition is total energy over all transitions."""
    first = parts[0]
    n = [len(p.transitions) for p in parts]
    return BenchResult(first.cell, first.corner, first.vdd,
                       [t for p in parts for t in p.transitions],
                       [st for p in parts for st in p.states],
                       sum(p.power * k for p, k in zip(parts, n)) / sum(n),
                       sum(p.input_power * k for p, k in zip(parts, n)) / sum(n),
                       first.state_time, sum(p.core_seconds for p in parts),
                       [c for p in parts for c in p.chunks])


def run_benches(duts, corner, rundir, outputs, inputs=("A", "B"), buf=None, name="bench",
                walk=None, state_time=STATE_TIME, workers=1, progress=None, reference=True,
                tstep="5p", slots=None):
    """Run the bench on every (netlist, cell) of DUTS at CORNER in RUNDIR; return one
    BenchResult each, in order. All DUTs share each ngspice run (the models load once).

    OUTPUTS maps each output pin to its Verilog-model function of the inputs, e.g.
    {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}. A DUT is connected by pin
    name, so the pin order of its .subckt line does not matter. WALK: the input states in
    order (default sequence(): every ordered pair once); a walk of more than CHUNK
    transitions runs as chunks (RUNDIR/chunk_NNN), WORKERS runs at a time, one thread each,
    PROGRESS (if given) told of each chunk as it finishes. REFERENCE=False leaves out the
    reference drivers (build_deck): input_power is then NaN. TSTEP: build_deck's. SLOTS (a
    semaphore shared by several calls running side by side) bounds their ngspice runs
    together: each run holds one slot, so no run shares a core and its wall time stays its
    core-seconds."""
    duts = [(Path(n).resolve(), c) for n, c in duts]
    walk = tuple(walk or sequence(len(inputs)))
    parts = chunks(walk) if len(walk) - 1 > CHUNK else [walk]

    def one(i, seq):
        d = Path(rundir) if len(parts) == 1 else Path(rundir) / f"chunk_{i:03d}"
        deck, vdd = build_deck(duts, corner, d, outputs, inputs, buf, seq, state_time, reference,
                               tstep)
        with slots or contextlib.nullcontext():
            t0 = time.monotonic()
            meas = simulate(deck, d, name)
            share = (time.monotonic() - t0) / len(duts)
        out = [_result(meas, k, c, corner, vdd, inputs, outputs, d / f"{name}.log", seq, state_time,
                       reference) for k, (_, c) in enumerate(duts, start=1)]
        for r in out:
            r.core_seconds = share
        if progress:
            progress(f"{corner}: chunk {i + 1} of {len(parts)} done ({len(seq) - 1} transitions, "
                     f"{share * len(duts):.0f} s)")
        return out
    if workers > 1 and len(parts) > 1:
        with Pool(max_workers=workers) as ex:
            runs = list(ex.map(one, range(len(parts)), parts))
    else:
        runs = [one(i, seq) for i, seq in enumerate(parts)]
    return [merge([r[k] for r in runs]) for k in range(len(duts))]


def run_bench(netlist, cell, corner, rundir, outputs, inputs=("A", "B"), buf=None, **kw):
    """The bench on one DUT: run_benches with one copy."""
    return run_benches([(netlist, cell)], corner, rundir, outputs, inputs, buf, **kw)[0]


def check_function(netlist, cell, corner, rundir, outputs, inputs=("A", "B"), swing_limit=0.1,
                   buf=None):
    """Functional and swing check alone: returns (passed, result). SWING_LIMIT is a fraction
    of VDD; a state fails when an output sits further than that from its ideal rail."""
    r = run_bench(netlist, cell, corner, rundir, outputs, inputs, buf)
    return r.passes(swing_limit * r.vdd), r
