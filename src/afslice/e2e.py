"""The library's timing and power end to end: what OpenSTA predicts for the routed block
with the Liberty files, against ngspice on Magic's extraction of the same routed GDS.

Timing: the worst register-to-register paths through the library's cells that a vector
can exercise (OpenSTA lists paths by structure; one whose edges no input change produces,
such as a mux select and its data input switching from the same flop, is passed over),
each found by a search over the block's logic (cell functions from the Liberty files),
then simulated at the corners asked on its cone cut from the flat extraction of the whole
block (cone(): the path's instances, the drivers that pass their level to it, every side
load and the wiring of their nets; the nets around them held as the stimulus sets them),
launch clock at the clock port to the capture flop's D, against OpenSTA's arrival at D
with the block's routed parasitics at that corner's RC (derates off: they are margins,
not predictions). The end-to-end tests hold each cone to the whole block's simulation.

Power: the block's switching activity from a simulation of the routed netlist on seeded
vectors (a VCD from Icarus) in OpenSTA's report_power, against ngspice on the same
vectors: the energy the supply delivers over the same cycles, on the whole flat block
(power is every instance's: a cone holds a path's).
"""
import random
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT, sta, tools
from .sta import Netlist, read_netlist   # the routed netlist's reader (block.py reads it too)
from .tools import Pool, ToolError, cores, kit_view, magic, write_atomic
from .tools.ngspice import CORNERS, fet_models, simulate
from .views.logic import function_of

# ---------------------------------------------------------------- the block's logic

@dataclass
class CellLogic:
    outputs: dict                  # pin -> compiled function (over v, M)
    inputs: set                    # pins the functions read
    ff: dict = field(default_factory=dict)   # next_state / clear / preset -> compiled
    async_pins: set = field(default_factory=set)   # pins clear and preset read


def cell_logic(libs, cells):
    """{cell: CellLogic} for CELLS from the Liberty files LIBS: each output's function and,
    for a flip-flop, its ff group (next_state, clear, preset; outputs read IQ / IQ_N)."""
    from .views.liberty import parse_liberty
    found = {}
    for lib in libs:
        text = Path(lib).read_text()
        here = [c for c in cells if c not in found
                and re.search(rf'^\s*cell\s*\(\s*"?{re.escape(c)}"?\s*\)', text, re.M)]
        if here:
            for g in parse_liberty(lib, here).find("cell"):
                found[g.args[0]] = g
    missing = sorted(set(cells) - set(found))
    if missing:
        raise ToolError(f"{libs[0]}: no cell {', '.join(missing)} in the Liberty files")
    out = {}
    for name, g in found.items():
        outs, ins, ff, asyn = {}, set(), {}, set()
        for p in g.find("pin"):
            if p.attrs.get("direction") == "output" and "function" in p.attrs:
                outs[p.args[0]], names = function_of(p.attrs["function"])
                ins |= names
        for f in g.find("ff"):
            for k in ("next_state", "clear", "preset"):
                if k in f.attrs:
                    ff[k], names = function_of(f.attrs[k])
                    ins |= names
                    if k != "next_state":
                        asyn |= names
            if "clocked_on" not in f.attrs:
                raise ToolError(f"{libs[0]}: {name}: ff group without clocked_on")
        if not outs:
            raise ToolError(f"{libs[0]}: {name}: no output function")
        out[name] = CellLogic(outs, ins - {"IQ", "IQ_N"}, ff, asyn)
    return out


class Logic:
    """The block's logic, bit-parallel: every net a mask over lanes (input patterns).
    Flip-flop states are masks too; a clock edge loads next_state (clear and preset
    first), as the kit's ff groups say."""

    def __init__(self, netlist, cells, clock):
        self.n, self.cells, self.clock = netlist, cells, clock
        self.flops = [i for i, (c, _) in netlist.insts.items() if cells[c].ff]
        driver = {}
        for inst, (c, pins) in netlist.insts.items():
            for p in cells[c].outputs:
                if p in pins:
                    driver[pins[p]] = inst
        order, mark = [], {}

        def visit(inst):
            if mark.get(inst) == 1:
                raise ToolError(f"{netlist.top}: combinational loop through {inst}")
            if mark.get(inst) or cells[netlist.insts[inst][0]].ff:
                return
            mark[inst] = 1
            c, pins = netlist.insts[inst]
            for p in cells[c].inputs:
                d = driver.get(pins.get(p))
                if d:
                    visit(d)
            mark[inst] = 2
            order.append(inst)
        for inst in netlist.insts:
            visit(inst)
        self.order, self.driver = order, driver

    def nets(self, state, ports, lanes=1):
        """{net: mask} for flop STATE {flop: mask} and PORTS {port bit: mask}."""
        M = (1 << lanes) - 1
        v = {p: ports.get(p, 0) for p in self.n.inputs}
        for inst in self.flops:
            c, pins = self.n.insts[inst]
            q = {"IQ": state[inst], "IQ_N": M ^ state[inst]}
            for p, fn in self.cells[c].outputs.items():
                if p in pins:
                    v[pins[p]] = fn(q, M)
        for inst in self.order:
            c, pins = self.n.insts[inst]
            local = {p: v.get(pins.get(p), 0) for p in self.cells[c].inputs}
            for p, fn in self.cells[c].outputs.items():
                if p in pins:
                    v[pins[p]] = fn(local, M)
        return v

    def edge(self, state, v, lanes=1):
        """The flops' states after a clock edge with the nets at V."""
        M = (1 << lanes) - 1
        new = {}
        for inst in self.flops:
            c, pins = self.n.insts[inst]
            ff = self.cells[c].ff
            local = {p: v.get(pins.get(p), 0) for p in self.cells[c].inputs}
            q = ff["next_state"](local, M) if "next_state" in ff else state[inst]
            if "clear" in ff:
                q &= M ^ ff["clear"](local, M)
            if "preset" in ff:
                q |= ff["preset"](local, M)
            new[inst] = q
        return new

    def asynchronous(self, v, lanes=1):
        """Mask of lanes in which some flop's clear or preset is active at nets V."""
        M, any_ = (1 << lanes) - 1, 0
        for inst in self.flops:
            c, pins = self.n.insts[inst]
            local = {p: v.get(pins.get(p), 0) for p in self.cells[c].inputs}
            for k in ("clear", "preset"):
                if k in self.cells[c].ff:
                    any_ |= self.cells[c].ff[k](local, M)
        return any_

    def resets(self):
        """{port: inactive value} of the ports that reach a flop's clear or preset pin
        through combinational logic (the block's asynchronous resets)."""
        stack, seen, cone = [], set(), set()
        for inst in self.flops:
            c, pins = self.n.insts[inst]
            stack += [pins[p] for p in self.cells[c].async_pins if p in pins]
        while stack:
            net = stack.pop()
            if net in seen:
                continue
            seen.add(net)
            if net in self.n.inputs:
                cone.add(net)
            d = self.driver.get(net)
            if d and not self.cells[self.n.insts[d][0]].ff:
                c, pins = self.n.insts[d]
                stack += [pins[p] for p in self.cells[c].inputs if p in pins]
        zero = {f: 0 for f in self.flops}
        ok = [b for b in (0, 1) if not self.asynchronous(self.nets(zero, {p: b for p in cone}))]
        if cone and len(ok) != 1:
            raise ToolError(f"{self.n.top}: reset ports {sorted(cone)} have no single inactive value")
        return {p: ok[0] for p in sorted(cone)}


# ---------------------------------------------------------------- OpenSTA's paths

@dataclass
class PathPin:
    pin: str          # inst/PIN, or a port name
    edge: str         # 'r' or 'f'
    time: float       # arrival, ns


@dataclass
class TimingPath:
    start: str
    end: str
    pins: list        # PathPin, clock port first, the capture flop's D last
    slack: float

    @property
    def arrival(self):
        return self.pins[-1].time

    def key(self):
        return tuple((p.pin, p.edge) for p in self.pins)

    def launch_index(self):
        """Index of the launch flop's clock pin (the start instance's first pin)."""
        for i, p in enumerate(self.pins):
            if p.pin.rsplit("/", 1)[0] == self.start:
                return i
        raise ToolError(f"path from {self.start}: its clock pin is not in the report")

    def data_pins(self):
        """The pins from the launch flop's output to the capture pin."""
        return self.pins[self.launch_index() + 1:]


_PIN = re.compile(r"^\s*(-?[\d.]+)\s+(-?[\d.]+)\s+([\^v])\s+(\S+)\s+\(([^)]+)\)\s*$")


def parse_paths(text):
    """OpenSTA's report_checks (full_clock_expanded, -fields {input_pins}) as TimingPaths:
    the launch side up to 'data arrival time'."""
    out = []
    for block in re.split(r"^Startpoint: ", text, flags=re.M)[1:]:
        start = block.split()[0]
        end = re.search(r"^Endpoint: (\S+)", block, re.M).group(1)
        launch = block.split("data arrival time")[0]
        pins = [PathPin(m.group(4), "r" if m.group(3) == "^" else "f", float(m.group(2)))
                for m in map(_PIN.match, launch.splitlines()) if m]
        slack = re.search(r"^\s*(-?[\d.]+)\s+slack", block, re.M)
        if pins and slack:
            out.append(TimingPath(start, end, pins, float(slack.group(1))))
    return out


def _sta_session(odb, sdc, corner, spef):
    """openroad lines loading the routed block at CORNER with its SPEF; the SDC's derates
    reset (a prediction is compared, not a margin)."""
    return sta.session(odb, sdc, corner) + ["unset_timing_derate", f"read_spef {Path(spef).resolve()}"]


_REPORT = "-format full_clock_expanded -fields {input_pins} -digits 4"


def candidate_paths(odb, sdc, corner, spef, rundir, count=100):
    """Register-to-register paths through an instance of the library (an af_* master),
    worst first: up to COUNT per endpoint, so every edge and startpoint variant is there;
    and {pin: (latest rise, latest fall arrival in ns; negative: none)} (_ARRIVALS)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    lines = _sta_session(odb, sdc, corner, spef) + [
        'set af [get_cells -quiet -filter "ref_name =~ af_*" *]',
        'if {![llength $af]} { puts "AFE2E no af cell"; exit 1 }',
        f"report_checks -path_delay max -from [all_registers -clock_pins] "
        f"-to [all_registers -data_pins] -through [get_pins -of_objects $af] "
        f"-group_path_count {count} -endpoint_path_count {count} {_REPORT}"] + _ARRIVALS
    (rundir / "paths.tcl").write_text("\n".join(lines) + "\n")
    out = tools.run(["openroad", "-exit", "-no_init", "paths.tcl"], rundir, "paths.log")
    paths = parse_paths(out)
    if not paths:
        raise ToolError(f"{rundir / 'paths.log'}: OpenSTA reported no path through the library's cells")
    return paths, _read_arrivals(out, rundir / "paths.log")


# The latest rise and fall arrival at every pin of every instance, s: at the input pins for
# exercise(), at the output pins for the cone's held nets (cone())
_ARRIVALS = [
    "foreach pin [get_pins -of_objects [get_cells *]] {",
    "  set r {}",
    "  foreach rf {rise fall} {",
    "    set late -1",
    "    foreach v [$pin vertices] {",
    "      set p [sta::vertex_worst_arrival_path_rf $v $rf max]",
    '      if {$p ne "NULL" && [$p arrival] > $late} { set late [$p arrival] }',
    "    }",
    "    lappend r $late",
    "  }",
    '  puts "AFARR [get_full_name $pin] $r"',
    "}"]


def _read_arrivals(out, log):
    """{pin: (latest rise, latest fall arrival in ns; negative: none)} from _ARRIVALS' lines."""
    got = {m.group(1): (float(m.group(2)) * 1e9, float(m.group(3)) * 1e9)
           for m in re.finditer(r"^AFARR (\S+) (\S+) (\S+)$", out, re.M)}
    if not got:
        raise ToolError(f"{log}: no arrival printed")
    return got


def pin_arrivals(odb, sdc, corner, spef, rundir):
    """{pin: (latest rise, latest fall arrival in ns; negative: none)} at CORNER."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # vertex_worst_arrival_path_rf reads the arrivals as they stand: without a report first
    # (report_checks in candidate_paths) OpenSTA has computed none, and every one read -1
    lines = _sta_session(odb, sdc, corner, spef) + ["report_wns"] + _ARRIVALS
    (rundir / "arrivals.tcl").write_text("\n".join(lines) + "\n")
    out = tools.run(["openroad", "-exit", "-no_init", "arrivals.tcl"], rundir, "arrivals.log")
    return _read_arrivals(out, rundir / "arrivals.log")


def exact_path(odb, sdc, corner, spef, path, rundir):
    """PATH (its pins and edges) timed at CORNER: the same pins, the same edges."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    clock_pin = path.launch_index()
    data = path.pins[clock_pin + 1:-1]
    launch, end = path.pins[clock_pin], path.pins[-1]
    through = " ".join(f"-{'rise' if p.edge == 'r' else 'fall'}_through [get_pins {{{p.pin}}}]"
                       for p in data)
    lines = _sta_session(odb, sdc, corner, spef) + [
        f"report_checks -path_delay max -{'rise' if launch.edge == 'r' else 'fall'}_from "
        f"[get_pins {{{launch.pin}}}] {through} "
        f"-{'rise' if end.edge == 'r' else 'fall'}_to [get_pins {{{end.pin}}}] {_REPORT}"]
    (rundir / "path.tcl").write_text("\n".join(lines) + "\n")
    out = tools.run(["openroad", "-exit", "-no_init", "path.tcl"], rundir, "path.log")
    got = parse_paths(out)
    if len(got) != 1 or [(p.pin, p.edge) for p in got[0].pins[-len(data) - 2:]] != \
            [(p.pin, p.edge) for p in path.pins[-len(data) - 2:]]:
        raise ToolError(f"{rundir / 'path.log'}: OpenSTA did not report the path asked for")
    return got[0]


# ---------------------------------------------------------------- vectors for a path

@dataclass
class Stimulus:
    """Port values before and after: P1 is applied from the start (reset held low for the
    first quarter period, then released) and captured at the first clock edge; P2 is
    applied at the falling edge after it and launched at the second."""
    p1: dict
    p2: dict
    resets: dict               # reset port -> inactive value


@dataclass
class Stage:
    inst: str
    pin: str          # the path's input pin of INST ('' for the launch flop)
    out: str          # its output pin on the path
    net_in: str
    net_out: str
    edge_in: str
    edge_out: str
    time_in: float    # OpenSTA's arrival at the input pin, ns


def stages(netlist, path):
    """PATH's data pins as Stages: the launch flop's output, then each gate the path
    crosses (input pin and output pin of one instance)."""
    pins = path.data_pins()

    def split(p):
        inst, _, pin = p.pin.rpartition("/")
        if inst not in netlist.insts or pin not in netlist.insts[inst][1]:
            raise ToolError(f"{p.pin}: not in {netlist.top}'s netlist")
        return inst, pin, netlist.insts[inst][1][pin]
    inst, pin, net = split(pins[0])
    out = [Stage(inst, "", pin, "", net, "", pins[0].edge, pins[0].time)]
    for a, b in zip(pins[1:-1:2], pins[2::2]):
        (ia, pa, na), (ib, pb, nb) = split(a), split(b)
        if ia != ib:
            raise ToolError(f"{a.pin} -> {b.pin}: not one instance's input and output")
        out.append(Stage(ia, pa, pb, na, nb, a.edge, b.edge, a.time))
    return out


def exercise(logic, path, arrivals, seed=1, restarts=20, steps=200):
    """Port vectors (P1, P2) that make the launch clock edge switch PATH as OpenSTA times
    it (Stimulus), or None if none is found within RESTARTS hill climbs of STEPS moves
    (limits by count). At every gate of the path its path input and output switch with
    OpenSTA's edges; while the path input has not switched, the output holds its first
    value for every mix of first and final values of the gate's other inputs (none can
    switch it early: its last crossing would then be another path's); once it has, the
    output is at its final value for every mix of the other inputs that may still be
    switching (latest arrival in ARRIVALS, from OpenSTA, at or after the path input's),
    the earlier ones at their final values. So the output switches once, when the path
    input does. Each move flips the port bit that most lengthens the run of gates that
    hold from the launch flop on; every neighbour is a lane of one bit-parallel
    evaluation."""
    from itertools import product
    clock = logic.clock
    resets = logic.resets()
    data = [p for p in logic.n.inputs if p != clock and p not in resets]
    chain = stages(logic.n, path)
    nvar = 2 * len(data)
    lanes = nvar + 1
    M = (1 << lanes) - 1
    rng = random.Random(seed)
    gates = []
    for st in chain[1:]:
        cell, pins = logic.n.insts[st.inst]
        fn = logic.cells[cell].outputs[st.out]
        local = [(p, pins.get(p)) for p in sorted(logic.cells[cell].inputs)]
        side = [p for p, _ in local if p != st.pin]
        late = [p for p in side if max(arrivals.get(f"{st.inst}/{p}", (float("inf"),) * 2))
                >= st.time_in]
        gates.append((st, fn, local, side, list(product((0, 1), repeat=len(side))),
                      late, list(product((0, 1), repeat=len(late)))))

    def run(x):
        m = [(M if b else 0) ^ (1 << (k + 1)) for k, b in enumerate(x)]
        p1 = {p: m[k] for k, p in enumerate(data)}
        p2 = {p: m[len(data) + k] for k, p in enumerate(data)}
        for r, v in resets.items():
            p1[r] = p2[r] = M if v else 0
        zero = {f: 0 for f in logic.flops}
        held = dict(p1, **{r: 0 if v else M for r, v in resets.items()})
        s0 = logic.edge(zero, logic.nets(zero, held, lanes), lanes)   # reset applied
        s1 = logic.edge(s0, logic.nets(s0, p1, lanes), lanes)
        before = logic.nets(s1, p2, lanes)
        after = logic.nets(logic.edge(s1, before, lanes), p2, lanes)
        return before, after

    def switches(before, after, net, edge):
        b, a = before.get(net, 0), after.get(net, 0)
        return (b ^ a) & (a if edge == "r" else M ^ a)

    def scores(x):
        before, after = run(x)
        oks = [switches(before, after, chain[0].net_out, chain[0].edge_out)]
        for st, fn, local, side, mixes, late, late_mixes in gates:
            first = {p: before.get(n, 0) for p, n in local}
            final = {p: after.get(n, 0) for p, n in local}
            ok = switches(before, after, st.net_in, st.edge_in)
            ok &= switches(before, after, st.net_out, st.edge_out)
            out0, out1 = before.get(st.net_out, 0), after.get(st.net_out, 0)
            for mix in mixes:
                v = {p: (first if m else final)[p] for p, m in zip(side, mix)}
                ok &= M ^ (fn(dict(v, **{st.pin: first[st.pin]}), M) ^ out0)
            for mix in late_mixes:
                v = dict(final, **{p: (first if m else final)[p] for p, m in zip(late, mix)})
                ok &= M ^ (fn(v, M) ^ out1)
            oks.append(ok)
        alive, prefix, count = M, [0] * lanes, [0] * lanes
        for ok in oks:
            alive &= ok
            for j in range(lanes):
                prefix[j] += (alive >> j) & 1
                count[j] += (ok >> j) & 1
        return [prefix[j] * (len(oks) + 1) + count[j] for j in range(lanes)]

    full = len(chain) * (len(chain) + 2)
    for _ in range(restarts):
        x = [rng.randint(0, 1) for _ in range(nvar)]
        tabu = []
        for _ in range(steps):
            sc = scores(x)
            if sc[0] == full:
                p1 = {p: x[k] for k, p in enumerate(data)}
                p2 = {p: x[len(data) + k] for k, p in enumerate(data)}
                return Stimulus(p1, p2, resets)
            moves = [k for k in range(nvar) if k not in tabu]
            top = max(sc[k + 1] for k in moves)
            if top < sc[0]:
                break
            k = rng.choice([k for k in moves if sc[k + 1] == top])
            x[k] ^= 1
            tabu = (tabu + [k])[-min(8, nvar // 2):]     # no move back for a while
    return None


# ---------------------------------------------------------------- the extraction's nodes

# odb's orientations of a cell in a row (a rotated one is an error: rows hold none)
_ORIENT = {"R0": (1, 0, 0, 1), "MX": (1, 0, 0, -1), "MY": (-1, 0, 0, 1), "R180": (-1, 0, 0, -1)}


def placements(odb, rundir):
    """{instance: (master, (a, b, d, e), x_nm, y_nm)} of every instance of the routed ODB
    (its orientation as a matrix and its origin, as openroad holds them), and its supply
    nets {name: POWER or GROUND}."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "placements.tcl").write_text("\n".join([
        f"read_db {Path(odb).resolve()}",
        'puts "AFDBU [[ord::get_db_tech] getDbUnitsPerMicron]"',
        "foreach i [[ord::get_db_block] getInsts] {",
        "  set o [$i getOrigin]",
        '  puts "AFPLACE [$i getName] [[$i getMaster] getName] [lindex $o 0] [lindex $o 1] [$i getOrient]"',
        "}",
        "foreach n [[ord::get_db_block] getNets] {",
        '  if {[$n getSigType] in {POWER GROUND}} { puts "AFSUPPLY [$n getName] [$n getSigType]" }',
        "}", ""]))
    out = tools.run(["openroad", "-exit", "-no_init", "placements.tcl"], rundir, "placements.log")
    dbu = float(re.search(r"^AFDBU (\S+)", out, re.M).group(1))
    got = {}
    for m in re.finditer(r"^AFPLACE (\S+) (\S+) (-?\d+) (-?\d+) (\S+)$", out, re.M):
        if m.group(5) not in _ORIENT:
            raise ToolError(f"{rundir / 'placements.log'}: orientation {m.group(5)} of {m.group(1)}")
        # odb escapes a name's bus brackets (a_q\[0\]$_DFF_PN0_); OpenSTA prints them bare
        name = re.sub(r"\\(.)", r"\1", m.group(1))
        got[name] = (m.group(2), _ORIENT[m.group(5)], round(int(m.group(3)) * 1000 / dbu),
                     round(int(m.group(4)) * 1000 / dbu))
    supplies = dict(re.findall(r"^AFSUPPLY (\S+) (POWER|GROUND)$", out, re.M))
    if not got or sorted(supplies.values()) != ["GROUND", "POWER"]:
        raise ToolError(f"{rundir / 'placements.log'}: no instances, or not one power and one "
                        f"ground net, in {odb}")
    return got, supplies


def _spice_lines(path):
    """A SPICE file's lines with '+' continuations joined and comments dropped."""
    out = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.strip())
    return out


def magic_uses(ext):
    """{use id: (cell, (a, b, d, e), x_nm, y_nm)} of the top cell's .ext file."""
    ext = Path(ext)
    if not ext.is_file():
        raise ToolError(f"{ext}: no .ext file")
    text = ext.read_text()
    m = re.search(r"^scale \S+ \S+ (\S+)$", text, re.M)
    if not m:
        raise ToolError(f"{ext}: no scale line")
    unit = float(m.group(1)) / 1e5          # nm per internal unit: 500000 -> 5 nm
    out = {}
    for u in re.finditer(r"^use (\S+) (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (-?\d+)$", text, re.M):
        a, b, c, d, e, f = (int(u.group(k)) for k in range(3, 9))
        out[u.group(2)] = (u.group(1), (a, b, d, e), round(c * unit), round(f * unit))
    return out


def node_map(netlist, places, uses, hier):
    """{(instance, pin): node of the flat extraction} for every instance of NETLIST, each
    found in the extraction by its master, orientation and origin (PLACES from openroad,
    USES from Magic's .ext) and its pins' nets read from Magic's hierarchical netlist HIER
    (the flat netlist names the same nets). A net of NETLIST on two nodes (an open) or two
    nets on one node (a short) is an error."""
    hier = Path(hier)
    ports, calls = {}, {}
    for line in _spice_lines(hier):
        t = line.split()
        if t[0].lower() == ".subckt":
            ports[t[1]] = t[2:]
        elif t[0].startswith("X") and t[-1] in ports:
            calls[t[0][1:]] = (t[-1], t[1:-1])
    where = {(cell, o, x, y): uid for uid, (cell, o, x, y) in uses.items()}
    out = {}
    for inst, (cell, pins) in netlist.insts.items():
        if inst not in places:
            raise ToolError(f"{hier}: {inst} is not in the routed database")
        uid = where.get(places[inst])
        if uid is None or uid not in calls:
            raise ToolError(f"{hier}: no extracted {cell} at {inst}'s place")
        sub, nets = calls[uid]
        if sub != cell or len(nets) != len(ports[sub]):
            raise ToolError(f"{hier}: {uid} is a {sub}, {inst} a {cell}")
        by_port = dict(zip(ports[sub], nets))
        for pin in pins:
            if pin not in by_port:
                raise ToolError(f"{hier}: {cell} has no extracted pin {pin} ({inst})")
            out[(inst, pin)] = by_port[pin]
    nodes = {}
    for inst, (cell, pins) in netlist.insts.items():
        for pin, net in pins.items():
            nodes.setdefault(net, set()).add(out[(inst, pin)])
    owner = {}
    for net, ns in nodes.items():
        if len(ns) != 1:
            raise ToolError(f"{hier}: net {net} is open in the extraction ({', '.join(sorted(ns))})")
        node = next(iter(ns))
        if node in owner and owner[node] != net:
            raise ToolError(f"{hier}: nets {owner[node]} and {net} are one node ({node})")
        owner[node] = net
    return out


def net_nodes(netlist, nmap):
    """{net of NETLIST: its node} (the ports too, by their own names)."""
    out = {p: p for p in netlist.inputs + netlist.outputs}
    for inst, (cell, pins) in netlist.insts.items():
        for pin, net in pins.items():
            out[net] = nmap[(inst, pin)]
    return out


# ---------------------------------------------------------------- ngspice on the block

@dataclass
class Block:
    """The routed block ready to simulate: the flat extraction with every node renamed
    n1, n2, ... (Magic's names hold '/', '#' and brackets, which a .meas cannot name)."""
    netlist: Netlist
    deck: Path                 # the renamed flat netlist, top-level elements
    node: dict                 # net, port or supply name -> renamed node
    power: str                 # supply net names
    ground: str
    lines: list = field(default_factory=list)     # the renamed device and C lines
    owner: list = field(default_factory=list)     # per device line: its instance or None


def prepare(results, top, rundir):
    """Extract the routed block (RESULTS: the flow's 6_final.gds/.odb/.v) and map its
    nets onto the extraction's nodes."""
    rundir = Path(rundir)
    netlist = read_netlist(Path(results) / "6_final.v")
    flat, hier, ext = magic.extract_block(Path(results) / "6_final.gds", top, rundir / "extract")
    places, supplies = placements(Path(results) / "6_final.odb", rundir / "placements")
    uses = magic_uses(ext)
    nodes = net_nodes(netlist, node_map(netlist, places, uses, hier))
    where = {place: uid for uid, place in uses.items()}
    by_use = {where[places[inst]]: inst for inst in netlist.insts}     # node_map checked them
    owners = device_owners(flat, hier, top)
    power = next(n for n, k in supplies.items() if k == "POWER")
    ground = next(n for n, k in supplies.items() if k == "GROUND")
    rename, lines, owner = {}, [], []

    def new(n):
        if n not in rename:
            rename[n] = f"n{len(rename) + 1}"
        return rename[n]
    for line in _spice_lines(flat):
        t = line.split()
        if t[0][0] in "Xx":
            k = next((i for i, w in enumerate(t) if w.startswith("sky130_fd_pr__")), None)
            if k is None:
                raise ToolError(f"{flat}: device without a kit model: {line[:80]}")
            owner.append(by_use.get(owners[len(owner)]))
        elif t[0][0] in "CcRr":
            k = 3
        else:
            raise ToolError(f"{flat}: unexpected element {t[0]}")
        lines.append(" ".join([t[0]] + [new(n) for n in t[1:k]] + t[k:]))
    for n in [power, ground, *netlist.inputs, *netlist.outputs]:
        if n not in rename:
            raise ToolError(f"{flat}: no node {n}")
    deck = rundir / f"{top}.sim.spice"
    deck.write_text(f"* {top}: Magic's flat extraction with parasitic C, nodes renamed\n"
                    + "\n".join(lines) + "\n")
    node = {k: rename[v] for k, v in nodes.items() if v in rename}
    node.update({power: rename[power], ground: rename[ground]})
    return Block(netlist, deck, node, power, ground, lines, owner)


def device_owners(flat, hier, top):
    """The Magic use id each device of the FLAT netlist belongs to, in its order: Magic
    writes the flat devices instance by instance, in the order of the hierarchical
    netlist's instance lines, each its cell's devices. Checked: every device touching an
    inner node ('USE/...') of an instance is that instance's."""
    flat, hier = Path(flat), Path(hier)
    count, calls, current = {}, [], None
    for line in _spice_lines(hier):
        t = line.split()
        if t[0].lower() == ".subckt":
            current = t[1]
            count[current] = 0
        elif t[0].lower() == ".ends":
            current = None
        elif t[0][0] in "Xx" and current is not None:
            if any(w.startswith("sky130_fd_pr__") for w in t):
                count[current] += 1
            else:
                calls.append((current, t[0][1:], t[-1]))
    order = [uid for parent, uid, cell in calls if parent == top
             for _ in range(count.get(cell, 0))]
    devices = [line.split() for line in _spice_lines(flat) if line[0] in "Xx"]
    if len(devices) != len(order):
        raise ToolError(f"{flat}: {len(devices)} devices, the hierarchy holds {len(order)}")
    for uid, t in zip(order, devices):
        inner = {w.split("/", 1)[0] for w in t[1:] if "/" in w and not w.startswith("sky130_fd_pr__")
                 and "#" in w.split("/", 1)[1]}
        if inner - {uid}:
            raise ToolError(f"{flat}: device {t[0]} touches {sorted(inner)}, its place says {uid}")
    return order


def _pwl(events, v0, ramp):
    """PWL text: from V0, each (time, value) a ramp of RAMP centred on time."""
    pts, v = [(0.0, v0)], v0
    for t, val in events:
        if val != v:
            pts += [(t - ramp / 2, v), (t + ramp / 2, val)]
            v = val
    return "PWL(" + " ".join(f"{t:.6g} {x:.6g}" for t, x in pts) + ")"


def _clock_events(period, vdd, edges, shift=0.0, high=1):
    """The clock's (time, volts): rising at PERIOD, 2 PERIOD, ... (EDGES edges), falling
    half a period after each; SHIFT later, inverted when HIGH is 0."""
    out = []
    for k in range(1, edges + 1):
        out += [(k * period + shift, vdd * high), ((k + 0.5) * period + shift, vdd * (1 - high))]
    return out


def sources(block, resets, sets, period, ramp, vdd, clock, edges, only=None):
    """Voltage sources of the supplies and every input port: the clock rising at PERIOD,
    2 PERIOD, ... (EDGES edges, each a ramp of RAMP), the resets released at PERIOD / 4,
    the data ports at SETS[0] from the start and at SETS[k] from (k + 0.5) PERIOD. ONLY:
    the nodes a cone holds (a port on none of them gets no source; the clock always)."""
    n = block.node
    lines = [f"Vsupply {n[block.power]} 0 {vdd}", f"Vground {n[block.ground]} 0 0"]
    lines.append(f"Vclk {n[clock]} 0 {_pwl(_clock_events(period, vdd, edges), 0.0, ramp)}")
    for i, (port, inactive) in enumerate(sorted(resets.items())):
        if only is None or n[port] in only:
            lines.append(f"Vrst{i} {n[port]} 0 "
                         + _pwl([(period / 4, vdd * inactive)], vdd * (1 - inactive), ramp))
    for i, port in enumerate(sorted(sets[0])):
        if only is None or n[port] in only:
            ev = [((k + 0.5) * period, vdd * v[port]) for k, v in enumerate(sets) if k]
            lines.append(f"Vin{i} {n[port]} 0 {_pwl(ev, vdd * sets[0][port], ramp)}")
    return lines


def path_deck(block, stim, chain, corner, period, ramp, clock, cone=None):
    """The deck timing one path: launch at the second clock edge (2 PERIOD), the last
    crossing of every path net before the third, and each net's level just before the
    launch and at the end (the path must have switched, and switched the way STA says).
    On the whole flat block, or on the path's CONE (cone(): its netlist holds its held
    nets' sources; the ports it touches are driven as on the block)."""
    _, temp, vdd = CORNERS[corner]
    half = vdd / 2
    what = "the cone of one path" if cone else "one path"
    lines = [f"* {what} of {block.netlist.top} at {corner}"] + fet_models(corner, kit_cells=True)
    lines += [f".temp {temp}", f".include {(cone.deck if cone else block.deck).resolve()}"]
    lines += sources(block, stim.resets, [stim.p1, stim.p2], period, ramp, vdd, clock, edges=3,
                     only=cone.nodes if cone else None)
    lines.append(f".meas tran tclk WHEN v({block.node[clock]})={half} RISE=2")
    for k, st in enumerate(chain):
        v = f"v({block.node[st.net_out]})"
        lines += [f".meas tran t{k} WHEN {v}={half} {'RISE' if st.edge_out == 'r' else 'FALL'}=LAST",
                  f".meas tran b{k} FIND {v} AT={2 * period - ramp:.6g}",
                  f".meas tran a{k} FIND {v} AT={3 * period - ramp:.6g}"]
    # KLU: several times faster on a block of this size; 20 ps steps at most (a path's
    # crossings are interpolated within a step)
    lines += [".option klu", f".tran 1p {3 * period - ramp / 2:.6g} 0 20p", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- the cone of a path

def spans(logic, stim):
    """The block's nets {net: 0/1} in the five spans of a path deck (sources()), as
    exercise() evaluates them: reset held (from 0), reset released (PERIOD / 4), after the
    first clock edge (PERIOD), P2 applied (1.5 PERIOD), after the launch edge (2 PERIOD)."""
    zero = {f: 0 for f in logic.flops}
    p1, p2 = dict(stim.p1, **stim.resets), dict(stim.p2, **stim.resets)
    held = dict(stim.p1, **{r: 1 - v for r, v in stim.resets.items()})
    s0 = logic.edge(zero, logic.nets(zero, held))
    a, b = logic.nets(s0, held), logic.nets(s0, p1)
    s1 = logic.edge(s0, b)
    c, d = logic.nets(s1, p1), logic.nets(s1, p2)
    e = logic.nets(logic.edge(s1, d), p2)
    return [a, b, c, d, e]


def clock_nets(logic, stim):
    """{net: its value while the clock is high} of the nets the clock port switches
    through combinational cells (the clock tree), in the launch span."""
    ports = {p: 3 if v else 0 for p, v in dict(stim.p2, **stim.resets).items()}
    ports[logic.clock] = 0b10                 # lane 0 clock low, lane 1 high
    zero = {f: 0 for f in logic.flops}
    v = logic.nets(zero, ports, lanes=2)
    return {n: x >> 1 for n, x in v.items() if x in (1, 2)}


def path_cells(netlist, path):
    """PATH's instances in its order (the clock buffers, the launch flop, each gate, the
    capture flop) and its nets {net: the path pin on it} (the clock port's net: its name)."""
    insts, nets = [], {}
    for p in path.pins:
        inst, _, pin = p.pin.rpartition("/")
        if not inst:
            nets.setdefault(pin, p.pin)
            continue
        if inst not in netlist.insts or pin not in netlist.insts[inst][1]:
            raise ToolError(f"{p.pin}: not in {netlist.top}'s netlist")
        if inst not in insts:
            insts.append(inst)
        nets.setdefault(netlist.insts[inst][1][pin], p.pin)
    return insts, nets


def side_loads(netlist, outputs, path_nets, drivers):
    """{instance: (its first pin, the net)} of every instance outside DRIVERS (the cone's
    driving instances: the path's and those cone() adds) with a pin on a path net or on a
    net one of DRIVERS drives (OUTPUTS: {cell: output pins}, the Liberty's)."""
    driven = set(path_nets)
    for inst in drivers:
        cell, pins = netlist.insts[inst]
        driven |= {n for p, n in pins.items() if p in outputs[cell]}
    side = {}
    for inst, (_, pins) in netlist.insts.items():
        if inst not in drivers:
            on = sorted((p, n) for p, n in pins.items() if n in driven)
            if on:
                side[inst] = on[0]
    return side


def _fets(block):
    """{instance: [words of each of its FET lines]} of the block (renamed nodes)."""
    out, k = {}, 0
    for line in block.lines:
        t = line.split()
        if t[0][0] in "Xx":
            if block.owner[k] and len(t) > 5 and t[5].startswith("sky130_fd_pr__") and "fet" in t[5]:
                out.setdefault(block.owner[k], []).append(t)
            k += 1
    return out


def _nodes_of(t):
    """The nodes of a renamed element line's words T (a device: up to its model)."""
    if t[0][0] in "Xx":
        return t[1:next(i for i, w in enumerate(t) if w.startswith("sky130_fd_pr__"))]
    return t[1:3]


@dataclass
class Cone:
    """A path's cone cut from the block's flat extraction (cone()): the devices of the
    path's instances, of the drivers cone() adds and of every side load, every capacitor
    and resistor touching their nodes, and a source on each net they reach that no
    instance of the cone drives (held: the level the path's stimulus gives it)."""
    path: TimingPath
    corner: str
    insts: list                # the path's instances
    drivers: list              # the drivers added (a side input's, see cone())
    side: dict                 # side load -> (its pin, the net it hangs on)
    outputs: dict              # {cell: output pins} (the Liberty's) of the block's cells
    deck: Path                 # the cone's netlist: device, C and R lines, then the held sources
    nodes: set                 # every node its lines name
    held: dict                 # held net -> its node


def _net_arrival(netlist, logic, arrivals, net, rise, where):
    """OpenSTA's latest arrival (ns) of NET's RISE (or fall) at its driver's output pin; an
    error naming WHERE (the cone's netlist) if OpenSTA has none (the logic says it switches)."""
    d = logic.driver.get(net)
    if d:
        cell, pins = netlist.insts[d]
        for p, n in pins.items():
            if n == net and p in logic.cells[cell].outputs:
                a = arrivals.get(f"{d}/{p}", (-1, -1))[0 if rise else 1]
                if a >= 0:
                    return a
    raise ToolError(f"{where}: held net {net} switches in the path's stimulus but OpenSTA gives "
                    f"its driver no {'rising' if rise else 'falling'} arrival")


def _follow(resistors, nodes):
    """Grow NODES along RESISTORS (token lists: name, node, node, ...) to the end of every
    wire a node of it starts: an extraction with R carries a net's wiring on through them."""
    grew = True
    while grew:
        grew = False
        for t in resistors:
            if set(t[1:3]) & nodes and not set(t[1:3]) <= nodes:
                nodes.update(t[1:3])
                grew = True


def cone(block, logic, path, stim, arrivals, corner, period, ramp, rundir):
    """PATH's cone (Cone) at CORNER, written to RUNDIR/cone.spice and checked (check_cone).

    Its instances: the path's; the driver of each other input of theirs that drives it
    through a channel rather than a gate (the library's pass-transistor cells): a driver
    that passes one of its own inputs to that net (a FET joining its output to another net:
    no restoring stage, so the path's coupling moves the net as in the block), or any
    driver of a net on a FET's source or drain of the path's instance while that instance's
    output follows it (its Liberty function, just before or after the launch: its channel
    conducts); and, as side loads, every other instance with a pin on a path net or on a
    net those drive (a second output, such as af_xnx2_1's XN, loads its first through the
    cell). Measured on cmp16's path 1 at tt against the whole block (4.5568 ns): with
    neither the drivers nor the second outputs' loads, 0.50 % fast (af_xnx2_1's XN then
    unloaded speeds X through its feedback pair: 10 ps); with the loads but not the
    drivers, 0.20 % fast (the muxes' select nets held still, where af_xnx2_1 lets the
    path's coupling move them: 0.6 ps a mux); with both, 0.2 ps.

    A held net takes each span's level (spans()) from its start: at PERIOD / 4 and
    1.5 PERIOD as the ports change, at PERIOD and 2 PERIOD after the clock edge by its
    OpenSTA arrival at CORNER (ARRIVALS, pin_arrivals()); a clock-tree net is the clock
    shifted by its arrival. A capacitor's far node that is no net of the block (an inner
    node of a cell outside the cone) is tied to ground: nothing drives it there."""
    netlist, clock = block.netlist, logic.clock
    _, _, vdd = CORNERS[corner]
    outputs = {c: sorted(cl.outputs) for c, cl in logic.cells.items()}
    insts, nets = path_cells(netlist, path)
    fets = _fets(block)
    supplies = {block.node[block.power], block.node[block.ground]}
    named = set(block.node.values())
    sp = spans(logic, stim)

    def passes(inst, net):
        node = block.node.get(net)
        return any(node in (t[1], t[3]) and ({t[1], t[3]} - {node}) & (named - supplies)
                   for t in fets.get(inst, ()))

    def follows(inst, pin):
        """INST's output follows PIN just before or after the launch (spans 3, 4)."""
        cell, pins = netlist.insts[inst]
        cl = logic.cells[cell]
        if cl.ff:
            return True           # a flip-flop's channels are its own: keep its driver
        for v in (sp[3], sp[4]):
            local = {p: v.get(n, 0) for p, n in pins.items()}
            flip = dict(local, **{pin: 1 - local[pin]})
            if any(fn(local, 1) != fn(flip, 1) for fn in cl.outputs.values()):
                return True
        return False
    drivers = []
    for inst in insts:
        cell, pins = netlist.insts[inst]
        for pin, net in sorted(pins.items()):
            d = logic.driver.get(net)
            if pin in outputs[cell] or net in nets or d is None or d in insts or d in drivers:
                continue
            on_channel = any(block.node.get(net) in (t[1], t[3]) for t in fets.get(inst, ()))
            if passes(d, net) or (on_channel and follows(inst, pin)):
                drivers.append(d)
    side = side_loads(netlist, outputs, nets, insts + drivers)
    keep = set(insts) | set(drivers) | set(side)
    lines, k, nodes = [], 0, set()
    for line in block.lines:
        t = line.split()
        if t[0][0] in "Xx":
            if block.owner[k] in keep:
                lines.append(line)
                nodes.update(_nodes_of(t))
            k += 1
    # resistors (an extraction with R) carry a net's wiring on: follow them to the end
    rs = [line.split() for line in block.lines if line[0] in "Rr"]
    _follow(rs, nodes)
    lines += [" ".join(t) for t in rs if set(t[1:3]) & nodes]
    name = {}
    for n, node in block.node.items():
        name.setdefault(node, n)
    far = set()
    for line in block.lines:
        t = line.split()
        if t[0][0] in "Cc" and set(t[1:3]) & nodes:
            out = [n for n in t[1:3] if n not in nodes]
            if out and out[0] not in name:        # no net: an inner node outside the cone
                t = [t[0]] + [block.node[block.ground] if n == out[0] else n for n in t[1:3]] + t[3:]
            far.update(n for n in t[1:3] if n not in nodes)
            lines.append(" ".join(t))
    every = nodes | far
    ports = {block.node[p] for p in netlist.inputs}
    driven = {block.node[n] for i in keep for p, n in netlist.insts[i][1].items()
              if p in outputs[netlist.insts[i][0]] and n in block.node}
    held = {name[n]: n for n in sorted(every) if n in name and n not in supplies | ports | driven}
    ck = clock_nets(logic, stim)
    at = [0.0, period / 4, period, 1.5 * period, 2 * period]
    deck = Path(rundir) / "cone.spice"
    src = []
    for i, (net, node) in enumerate(sorted(held.items())):
        if net in ck:
            shift = _net_arrival(netlist, logic, arrivals, net, bool(ck[net]), deck) * 1e-9
            ev = _clock_events(period, vdd, 3, shift, ck[net])
            src.append(f"Vhold{i} {node} 0 {_pwl(ev, vdd * (1 - ck[net]), ramp)}")
            continue
        if any(net not in v for v in sp):
            raise ToolError(f"{deck}: held net {net} has no value in the block's logic")
        ev = []
        for j in range(1, 5):
            t = at[j]
            if j in (2, 4) and sp[j][net] != sp[j - 1][net]:       # after a clock edge
                t += _net_arrival(netlist, logic, arrivals, net, bool(sp[j][net]), deck) * 1e-9
            ev.append((t, vdd * sp[j][net]))
        src.append(f"Vhold{i} {node} 0 {_pwl(ev, vdd * sp[0][net], ramp)}")
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(f"* the cone of {path.start} -> {path.end} in {netlist.top} at {corner}: "
                    f"{len(insts)} path instances, {len(drivers)} drivers, {len(side)} side loads, "
                    f"{len(held)} held nets\n" + "\n".join(lines + src) + "\n")
    c = Cone(path, corner, insts, drivers, side, outputs, deck, every | supplies, held)
    check_cone(block, c)
    return c


def check_cone(block, c):
    """The cone's netlist as written (C.deck) against the block it was cut from: every
    device of the path's instances, of the drivers cone() added and of every side load
    (side_loads(), found again here), every capacitor and resistor of the block touching
    their nodes with its value (a far node that is no net may be tied to ground), nothing
    else; every net of those lines that no instance of the cone drives held by one source
    (or a port's, or a supply). An error names the first instance, element or net that
    differs."""
    netlist, deck = block.netlist, Path(c.deck)
    insts, nets = path_cells(netlist, c.path)
    if insts != list(c.insts):
        raise ToolError(f"{deck}: the cone's path instances are not its path's")
    side = side_loads(netlist, c.outputs, nets, insts + list(c.drivers))
    keep = set(insts) | set(c.drivers) | set(side)
    devices, wires, k = {}, {}, 0
    for line in block.lines:
        t = line.split()
        if t[0][0] in "Xx":
            devices[t[0]] = (line, block.owner[k])
            k += 1
        else:
            wires[t[0]] = t
    want = {}
    for name, (line, owner) in devices.items():
        if owner in keep:
            want.setdefault(owner, set()).add(name)
    if not deck.is_file():
        raise ToolError(f"{deck}: no cone netlist")
    got, elems, held = {}, {}, {}
    for line in _spice_lines(deck):
        t = line.split()
        if t[0][0] in "Xx":
            if t[0] not in devices or devices[t[0]][0] != line:
                raise ToolError(f"{deck}: device {t[0]} is not the block's")
            got.setdefault(devices[t[0]][1], set()).add(t[0])
        elif t[0][0] in "CcRr":
            if t[0] in elems:
                raise ToolError(f"{deck}: {t[0]} twice")
            elems[t[0]] = t
        elif t[0].startswith("Vhold"):
            if t[1] in held:
                raise ToolError(f"{deck}: two sources hold node {t[1]}")
            held[t[1]] = t[0]
        else:
            raise ToolError(f"{deck}: unexpected element {t[0]}")
    for inst in [*insts, *c.drivers, *side]:
        n, have = len(want.get(inst, ())), len(got.get(inst, set()))
        if not n or have != n:
            what = (f"side load {inst} ({side[inst][0]} on {side[inst][1]})" if inst in side
                    else f"driver {inst}" if inst in c.drivers else f"path instance {inst}")
            raise ToolError(f"{deck}: {what} has {have} of its {n} devices in the cone")
    extra = sorted(set(got) - keep, key=str)
    if extra:
        raise ToolError(f"{deck}: devices of {extra[0]}, neither on the path, a driver nor a side load")
    nodes = {n for inst in keep for name in want[inst] for n in _nodes_of(devices[name][0].split())}
    rs = [t for t in wires.values() if t[0][0] in "Rr"]
    _follow(rs, nodes)
    named = set(block.node.values())
    ground = block.node[block.ground]
    every = set(nodes)
    for name, t in wires.items():
        if not set(t[1:3]) & nodes:
            continue
        every.update(t[1:3])
        e = elems.pop(name, None)
        if e is None:
            raise ToolError(f"{deck}: {name} ({' '.join(t[1:])}) of the block is not in the cone")
        ok = e[3:] == t[3:] and all(a == b or (b not in nodes and b not in named and a == ground)
                                    for a, b in zip(e[1:3], t[1:3]))
        if not ok:
            raise ToolError(f"{deck}: {name} is {' '.join(e[1:])}, the block's {' '.join(t[1:])}")
    if elems:
        raise ToolError(f"{deck}: {sorted(elems)[0]} touches none of the cone's devices")
    supplies = {block.node[block.power], ground}
    ports = {block.node[p] for p in netlist.inputs}
    driven = {block.node[n] for i in keep for p, n in netlist.insts[i][1].items()
              if p in c.outputs[netlist.insts[i][0]] and n in block.node}
    for node in sorted(every & named - supplies - ports - driven):
        if node not in held:
            net = next(n for n, v in block.node.items() if v == node)
            raise ToolError(f"{deck}: net {net} ({node}) is driven by no instance of the cone "
                            f"and held by no source")
    for node, v in held.items():
        if node in driven | supplies | ports or node not in every:
            raise ToolError(f"{deck}: {v} holds {node}, which the cone drives or does not hold")


@dataclass
class PathTiming:
    path: TimingPath
    corner: str
    sta: float                  # OpenSTA's arrival at the capture pin, ns
    spice: float                # ngspice's, ns
    stages: list                # (net, STA arrival, ngspice arrival) per path net

    @property
    def ratio(self):
        return self.sta / self.spice


def read_path(meas, chain, path, corner, vdd, log):
    """PathTiming from a path deck's measurements; an error if the path did not switch
    as OpenSTA times it (a net on the wrong side before or after the launch)."""
    if "tclk" not in meas:
        raise ToolError(f"{log}: no launch clock edge measured")
    rows = []
    for k, st in enumerate(chain):
        b, a, t = meas.get(f"b{k}"), meas.get(f"a{k}"), meas.get(f"t{k}")
        rise = st.edge_out == "r"
        if b is None or a is None or t is None or (b > vdd / 2) == rise or (a > vdd / 2) != rise:
            raise ToolError(f"{log}: {st.inst}/{st.out} ({st.net_out}) did not "
                            f"{'rise' if rise else 'fall'} at the launch")
        rows.append((st.net_out, (t - meas["tclk"]) * 1e9))
    # OpenSTA's arrival at each output pin of the path (data pins: Q, then in/out pairs)
    outs = [p.time for p in path.data_pins()[0::2]]
    return PathTiming(path, corner, path.arrival, rows[-1][1],
                      [(n, s, x) for (n, x), s in zip(rows, outs)])


def worst_exercised(logic, paths, arrivals, n=3, seed=1):
    """The N worst of PATHS (OpenSTA's order) that a vector exercises, each with its
    Stimulus, one per pin sequence; and how many worse ones none could."""
    chosen, skipped, seen = [], 0, set()
    for path in paths:
        pins = tuple(p.pin for p in path.pins)
        if pins in seen:
            continue
        stim = exercise(logic, path, arrivals, seed=seed)
        if stim is None:
            skipped += 1
            continue
        seen.add(pins)
        chosen.append((path, stim))
        if len(chosen) == n:
            return chosen, skipped
    raise ToolError(f"{logic.n.top}: only {len(chosen)} of the {len(paths)} paths OpenSTA listed "
                    f"could be exercised ({n} asked)")


# ---------------------------------------------------------------- power on seeded vectors

@dataclass
class Vectors:
    """Seeded random values of the data ports, one set a clock cycle: set 0 from the
    start (reset held for the first quarter period), set k from (k + 0.5) PERIOD. The
    power window holds CYCLES whole cycles after WARM ones: from a quarter period before
    the (WARM + 1)th rising edge, so each edge and port change in it is whole."""
    resets: dict
    sets: list
    warm: int

    def window(self, period):
        t0 = (self.warm + 1) * period - period / 4
        return t0, t0 + (len(self.sets) - self.warm - 1) * period


def power_vectors(logic, seed, cycles, warm=2):
    """CYCLES measured cycles of seeded random data-port values after WARM cycles that
    fill the pipeline (a flop's value depends on WARM earlier sets at most in a block
    that registers its inputs and outputs)."""
    rng = random.Random(seed)
    resets = logic.resets()
    data = [p for p in logic.n.inputs if p != logic.clock and p not in resets]
    sets = [{p: rng.randint(0, 1) for p in data} for _ in range(warm + cycles + 1)]
    return Vectors(resets, sets, warm)


def power_deck(block, vec, corner, period, ramp, clock, rundir, part=lambda inst: False):
    """The deck of the power run: the supply's energy over the window, and the share of
    the devices of the instances PART selects, whose source and drain connections to the
    supply go through their own 0 V source (their wells stay on the supply)."""
    _, temp, vdd = CORNERS[corner]
    supply = block.node[block.power]
    body, k = [], 0
    for line in block.lines:
        t = line.split()
        if t[0][0] in "Xx":
            if block.owner[k] and part(block.owner[k]) and len(t) > 5 and t[5].startswith("sky130_fd_pr__"):
                t[1], t[3] = ("npart" if t[i] == supply else t[i] for i in (1, 3))
            k += 1
        body.append(" ".join(t))
    net = Path(rundir) / "block_power.spice"
    net.parent.mkdir(parents=True, exist_ok=True)
    net.write_text(f"* {block.netlist.top}, the selected instances on their own supply source\n"
                   + "\n".join(body) + "\n")
    t0, t1 = vec.window(period)
    lines = [f"* {block.netlist.top} power at {corner}"] + fet_models(corner, kit_cells=True)
    lines += [f".temp {temp}", f".include {net.resolve()}"]
    lines += sources(block, vec.resets, vec.sets, period, ramp, vdd, clock, edges=len(vec.sets) - 1)
    lines += [f"Vpart npart {supply} 0",
              f".meas tran qall INTEG i(Vsupply) FROM={t0:.6g} TO={t1:.6g}",
              f".meas tran qpart INTEG i(Vpart) FROM={t0:.6g} TO={t1:.6g}",
              ".option klu", f".tran 1p {t1:.6g} 0 20p", ".end"]
    return "\n".join(lines) + "\n"


def vcd_bench(netlist, vec, period, clock, vcd):
    """A Verilog bench driving NETLIST's ports as the power deck does and dumping the
    window's activity to VCD (timescale 1 ns)."""
    t0, t1 = vec.window(period)

    def widths(bits):
        w = {}
        for p in bits:
            base, _, idx = p.partition("[")
            w[base] = max(w.get(base, 0), int(idx[:-1]) + 1 if idx else 0)
        return w

    def decl(kind, base, w):
        return f"    {kind} [{w - 1}:0] {base};" if w else f"    {kind} {base};"

    def assign(port, v):
        return f"{port} = 1'b{v};"
    ins, outs = widths(netlist.inputs), widths(netlist.outputs)
    lines = ["`timescale 1ns / 1ps", "module tb_power;"]
    lines += [decl("reg", b, w) for b, w in sorted(ins.items())]
    lines += [decl("wire", b, w) for b, w in sorted(outs.items())]
    conns = ", ".join(f".{b}({b})" for b in sorted(ins) + sorted(outs))
    lines += [f"    {netlist.top} dut ({conns});", "    initial begin"]
    lines += [f"        {clock} = 1'b0;"]
    lines += [f"        {assign(p, 1 - v)}" for p, v in sorted(vec.resets.items())]
    lines += [f"        {assign(p, v)}" for p, v in sorted(vec.sets[0].items())]
    events = [(period / 4, [assign(p, v) for p, v in sorted(vec.resets.items())])]
    for k in range(1, len(vec.sets)):
        events.append((k * period, [f"{clock} = 1'b1;"]))
        events.append(((k + 0.5) * period, [f"{clock} = 1'b0;"]
                       + [assign(p, v) for p, v in sorted(vec.sets[k].items())]))
    events += [(t0, [f'$dumpfile("{vcd}");', "$dumpvars(0, dut);"]),
               (t1, ["$dumpflush;", "$finish;"])]
    now = 0.0
    for t, acts in sorted(events, key=lambda e: e[0]):
        lines.append(f"        #{(t - now) * 1e9:.6f};")
        lines += [f"        {a}" for a in acts]
        now = t
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def activity(results, verilog, vec, period, clock, rundir):
    """Icarus on the routed netlist (6_final.v; the kit's functional models, the library's
    Verilog views) driven by VEC: the window's VCD."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = read_netlist(Path(results) / "6_final.v")
    vcd = rundir / "power.vcd"
    (rundir / "tb_power.v").write_text(vcd_bench(netlist, vec, period, clock, vcd.name))
    kit = kit_view("verilog")
    tools.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "power.vvp", "-s", "tb_power",
         "tb_power.v", str(Path(results) / "6_final.v"), *map(str, verilog),
         str(kit.parent / "primitives.v"), str(kit)], rundir, "iverilog.log")
    tools.run(["vvp", "-n", "power.vvp"], rundir, "vvp.log")
    if not vcd.is_file():
        raise ToolError(f"{rundir / 'vvp.log'}: the bench wrote no VCD")
    return vcd


@dataclass
class StaPower:
    total: float        # W
    part: float         # W, the instances of the library's cells


def sta_power(odb, sdc, corner, spef, vcd, rundir):
    """OpenSTA's report_power of the block with the VCD's activity (scope tb_power/dut):
    the total, and the total of the instances of the library (af_* masters)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    lines = _sta_session(odb, sdc, corner, spef) + [
        f"read_vcd -scope tb_power/dut {Path(vcd).resolve()}",
        "report_power -digits 6",
        'puts "AFPART"',
        'report_power -digits 6 -instances [get_cells -filter "ref_name =~ af_*" *]']
    (rundir / "sta_power.tcl").write_text("\n".join(lines) + "\n")
    out = tools.run(["openroad", "-exit", "-no_init", "sta_power.tcl"], rundir, "sta_power.log")
    whole, _, part = out.partition("AFPART")
    m = re.search(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", whole, re.M)
    if not m:
        raise ToolError(f"{rundir / 'sta_power.log'}: no total power reported")
    rows = [float(x.group(1)) for x in re.finditer(r"^\s*\S+\s+\S+\s+\S+\s+(\S+)\s+\S+\s*$", part, re.M)
            if re.match(r"^-?[\d.]+(e-?\d+)?$", x.group(1))]
    return StaPower(float(m.group(1)), sum(rows)), out


# ---------------------------------------------------------------- the whole comparison

SEED = 20261217         # fixed: the power vectors and the path searches repeat
PATHS = 3               # register-to-register paths through the library's cells
TIMING_CORNERS = ("tt", "ss")
POWER_CORNER = "tt"
POWER_CYCLES = 16       # measured cycles, by count
POWER_CHUNKS = 2        # ngspice runs sharing them (one core each)
TIMING_LIMIT = 0.10     # |STA / ngspice - 1| of a path's arrival at its capture pin
POWER_LIMIT = 0.15      # |STA / ngspice - 1| of the block's total power
CONE_LIMIT = 0.01       # |cone / whole block - 1| of a path's ngspice arrival at its capture pin


def cone_agrees(cone, whole, limit=CONE_LIMIT):
    """A path's arrival simulated on its cone (ns) agrees with the whole block's WHOLE."""
    return abs(cone / whole - 1) <= limit


@dataclass
class PowerResult:
    sta: float              # W, the whole block (OpenSTA)
    sta_part: float         # W, the library's cells
    spice: float            # W (ngspice: the supply's energy over the window / its length)
    spice_part: float
    cycles: int

    @property
    def ratio(self):
        return self.sta / self.spice


@dataclass
class Result:
    timing: list            # PathTiming per path and corner
    skipped: int            # worse paths no vector could exercise
    power: PowerResult
    # what the decks were made from, for a check written apart from them
    block: Block = None
    stimuli: list = field(default_factory=list)     # (path, Stimulus) per path
    runs: list = field(default_factory=list)        # (Vectors, supply energy J) per power run
    cones: list = field(default_factory=list)       # the Cone each timing row ran on
    period: float = 0.0                              # s, and the ports' ramp, s
    ramp: float = 0.0
    clock: str = ""

    def stimulus(self, row):
        """The Stimulus of timing row ROW (its path's, at every corner)."""
        return next(st for p, st in self.stimuli if p.key() == row.path.key())

    def timing_bad(self, limit=TIMING_LIMIT):
        return [t for t in self.timing if not abs(t.ratio - 1) <= limit]

    def power_ok(self, limit=POWER_LIMIT):
        return abs(self.power.ratio - 1) <= limit

    @property
    def ok(self):
        return (len(self.timing) == PATHS * len(TIMING_CORNERS) and not self.timing_bad()
                and self.power_ok())


def chunks(vec, n):
    """VEC's measured cycles cut into N runs, each with the WARM cycles before its own
    (a block registering its inputs and outputs holds no older state), so the runs'
    windows put end to end are VEC's window."""
    per = (len(vec.sets) - vec.warm - 1) // n
    if per * n != len(vec.sets) - vec.warm - 1:
        raise ToolError(f"{len(vec.sets) - vec.warm - 1} cycles do not split into {n} runs")
    return [Vectors(vec.resets, vec.sets[c * per: c * per + vec.warm + per + 1], vec.warm)
            for c in range(n)]


# ngspice's HSPICE mode (the kit's libs.tech/ngspice/spinit sets it too): loading the block
# with the kit's binned FET subcircuits took 52-59 s a deck without it, 5 s with it; path0_tt
# and power0 measured the same to every printed digit.
BLOCK_INIT = ("set ngbehavior=hs",)


def run(results, s, timing, verilog, rundir, report=print, jobs=None):
    """The comparison on the flow's RESULTS folder with the specification S and the
    block's STA at its corners (TIMING: sta.sta, whose SPEFs it reads); VERILOG: the
    library's Verilog views for the activity run. Prints a line per step as it ends. Each
    path is simulated on its cone (cone()), the power on the whole block."""
    from concurrent.futures import as_completed
    results, rundir = Path(results), Path(rundir)
    odb, sdc = results / "6_final.odb", results / "6_1_fill.sdc"
    corner = {c.name: c for c in sta.corners(s)}
    for c in (*TIMING_CORNERS, POWER_CORNER):
        if c not in corner or c not in timing:
            raise ToolError(f"no STA at corner {c} to compare with")
    period = float(s["clock_period"]) * 1e-9
    ramp = float(s["input_transition"]) * 1e-9 / 0.6      # 20-80 % transition: full swing / 0.6
    clock = s["clock_port"]
    netlist = read_netlist(results / "6_final.v")
    cells = cell_logic(sta.liberty_files(corner["tt"]), sorted({c for c, _ in netlist.insts.values()}))
    logic = Logic(netlist, cells, clock)
    paths, arrivals = candidate_paths(odb, sdc, corner["tt"], timing["tt"].spef, rundir / "paths")
    chosen, skipped = worst_exercised(logic, paths, arrivals, PATHS, SEED)
    report(f"paths: the {PATHS} worst OpenSTA lists that a vector exercises "
           f"({skipped} worse ones none could)")
    block = prepare(results, netlist.top, rundir)
    report(f"extraction: {len(block.lines)} devices and capacitors, every net on its node")
    # each path on its cone (cone(): the path's instances, the drivers that pass their level
    # to it, every side load, their wiring, the nets around them held as the stimulus sets
    # them): about 40 % of the block's devices, half its time a deck. The end-to-end tests
    # hold the cones to the whole block's figures (within CONE_LIMIT)
    late = {c: arrivals if c == "tt" else pin_arrivals(odb, sdc, corner[c], timing[c].spef,
                                                       rundir / f"arrivals_{c}")
            for c in TIMING_CORNERS}
    decks, cones = [], {}
    for k, (path, stim) in enumerate(chosen):
        for c in TIMING_CORNERS:
            at = path if c == "tt" else exact_path(odb, sdc, corner[c], timing[c].spef, path,
                                                     rundir / f"path{k}_{c}")
            chain = stages(netlist, at)
            cn = cone(block, logic, at, stim, late[c], c, period, ramp, rundir / f"path{k}_{c}")
            cones[f"path{k}_{c}"] = cn
            decks.append((f"path{k}_{c}", c, at, chain,
                          path_deck(block, stim, chain, c, period, ramp, clock, cone=cn)))
    for n, cn in cones.items():
        report(f"{n} cone: {len(cn.insts)} path instances, {len(cn.drivers)} drivers, "
               f"{len(cn.side)} side loads, {len(cn.held)} held nets")
    vec = power_vectors(logic, SEED, POWER_CYCLES)
    part = lambda inst: netlist.insts[inst][0].startswith("af_")     # noqa: E731
    for i, v in enumerate(chunks(vec, POWER_CHUNKS)):
        decks.append((f"power{i}", POWER_CORNER, v, None,
                      power_deck(block, v, POWER_CORNER, period, ramp, clock,
                                 rundir / f"power{i}", part)))

    def one(d):
        name, c, what, chain, text = d
        meas = simulate(text, rundir / name, "deck", init=BLOCK_INIT)
        log = rundir / name / "deck.log"
        vdd = CORNERS[c][2]
        if chain is not None:
            return name, read_path(meas, chain, what, c, vdd, log)
        if "qall" not in meas or "qpart" not in meas:
            raise ToolError(f"{log}: no supply charge measured")
        return name, (-meas["qall"] * vdd, -meas["qpart"] * vdd)

    out = {}
    with Pool(max_workers=jobs or cores()) as pool:
        for f in as_completed([pool.submit(one, d) for d in decks]):     # a line as each ends
            name, r = f.result()
            out[name] = r
            if isinstance(r, PathTiming):
                report(f"{name}: {r.path.start} -> {r.path.end} at {r.corner}: OpenSTA "
                       f"{r.sta:.4f} ns, ngspice {r.spice:.4f} ns, ratio {r.ratio:.3f}")
            else:
                report(f"{name}: ngspice {r[0] * 1e15:.1f} fJ over its window")
    vcd = activity(results, verilog, vec, period, clock, rundir / "activity")
    sp, _ = sta_power(odb, sdc, corner[POWER_CORNER], timing[POWER_CORNER].spef, vcd,
                      rundir / "sta_power")
    t0, t1 = vec.window(period)
    energy = [out[f"power{i}"] for i in range(POWER_CHUNKS)]
    pw = PowerResult(sp.total, sp.part, sum(e for e, _ in energy) / (t1 - t0),
                     sum(e for _, e in energy) / (t1 - t0), POWER_CYCLES)
    report(f"power: OpenSTA {pw.sta * 1e6:.1f} uW, ngspice {pw.spice * 1e6:.1f} uW, ratio "
           f"{pw.ratio:.3f}; the library's cells {pw.sta_part * 1e6:.1f} / {pw.spice_part * 1e6:.1f} uW")
    timing_rows = [out[d[0]] for d in decks if d[3] is not None]
    return Result(timing_rows, skipped, pw, block, chosen,
                  list(zip(chunks(vec, POWER_CHUNKS), (e for e, _ in energy))),
                  [cones[d[0]] for d in decks if d[3] is not None], period, ramp, clock)


# ---------------------------------------------------------------- report and command

def report_text(top, s, timing, res):
    """reports/TOP_e2e.md from the block's STA at its corners (TIMING) and RES."""
    L = [f"# {top}: the library's timing and power end to end", "",
         "OpenSTA with the Liberty files and the routed block's parasitics (OpenRCX with the kit's "
         "rules for the corner) against ngspice on Magic's flat extraction of the same routed GDS "
         "with parasitic C (kit cells from their layout, the library's from theirs): each path on "
         "its cone cut from it (the path's cells, the drivers that pass their level to it, every "
         "side load and their wiring; the nets around held as the stimulus sets them), the power "
         "on the whole block. Written by `make e2e` (afslice.e2e); the gates and their tests are "
         "in docs/gates.md.", "",
         "## Slack at the specification's corners (derates on)", "",
         "| Corner | Liberty | RC | Setup slack (ns) | Hold slack (ns) |", "|---|---|---|---|---|"]
    for c in sta.corners(s):
        t = timing[c.name]
        L.append(f"| {c.name} | {c.lib} | {c.rc} | {t.setup:+.3f} | {t.hold:+.3f} |")
    L += ["", f"## Register-to-register paths through the library's cells (derates off)", "",
          f"The {PATHS} worst paths OpenSTA lists at tt that a vector exercises, each timed at "
          f"{' and '.join(TIMING_CORNERS)}: from the launch clock edge at the clock port to the "
          f"capture flop's D (50 % to 50 %). {res.skipped} worse paths were passed over: no port "
          "vector makes them switch as OpenSTA times them (docs/gates.md, exercise()). Limit: "
          f"STA / ngspice within 1 +- {TIMING_LIMIT:.2f}.", "",
          "| Path | From | To | Corner | OpenSTA (ns) | ngspice (ns) | STA / ngspice |",
          "|---|---|---|---|---|---|---|"]
    for k, t in enumerate(res.timing):
        L.append(f"| {k // len(TIMING_CORNERS) + 1} | {t.path.start} | {t.path.end} | {t.corner} "
                 f"| {t.sta:.4f} | {t.spice:.4f} | {t.ratio:.3f} |")
    first = res.timing[0]
    L += ["", f"Path 1 at {first.corner}, net by net (arrival after the launch edge, ns):", "",
          "| Net | OpenSTA | ngspice |", "|---|---|---|"]
    L += [f"| {n} | {a:.4f} | {b:.4f} |" for n, a, b in first.stages]
    pw = res.power
    L += ["", f"## Power at {POWER_CORNER}", "",
          f"{pw.cycles} clock cycles of seeded random data (seed {SEED}) after the pipeline is "
          "filled; OpenSTA's report_power with the activity of the routed netlist simulated in "
          "Icarus on the same vectors, against the energy ngspice's supply delivers over the same "
          f"cycles. The library's cells: in ngspice, the current through their own supply "
          f"connections. Limit: total STA / ngspice within 1 +- {POWER_LIMIT:.2f}.", "",
          "| | OpenSTA (uW) | ngspice (uW) | STA / ngspice |", "|---|---|---|---|",
          f"| block | {pw.sta * 1e6:.1f} | {pw.spice * 1e6:.1f} | {pw.ratio:.3f} |",
          f"| library's cells | {pw.sta_part * 1e6:.1f} ({pw.sta_part / pw.sta:.1%}) "
          f"| {pw.spice_part * 1e6:.1f} ({pw.spice_part / pw.spice:.1%}) "
          f"| {pw.sta_part / pw.spice_part:.3f} |", ""]
    return "\n".join(L)


# The block the comparison runs on: the comparator, which places the library's row cells
# (the slice's block, cmp42r, is not compared yet)
BLOCK = "cmp16"


def report_path(top):
    return ROOT / "reports" / f"{top}_e2e.md"


def main(argv=None):
    import argparse
    import sys
    from . import block
    ap = argparse.ArgumentParser(prog="python -m afslice.e2e")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="the block's STA against ngspice; writes its report")
    r.add_argument("--work", default=str(block.REPO / "build" / "block" / BLOCK),
                   help=f"a complete run of the {BLOCK} block (make block, or the sign-off's)")
    a = ap.parse_args(argv)
    from .mission import not_covered
    absent = not_covered("block")         # registered cells the block does not hold yet
    for c in absent:
        print(f"e2e {c.line()}", flush=True)
    try:
        work = Path(a.work).resolve()
        p = block.paths(BLOCK, work / "flow")
        if not (p["results"] / "6_final.gds").is_file():
            raise ToolError(f"{p['results'] / '6_final.gds'}: no routed block (run make block)")
        timing, problems = block.timing(p, work / "e2e" / "timing")
        if problems:
            raise ToolError(f"the flow or STA differs from the specification: {problems[0]}")
        res = run(p["results"], block.spec(BLOCK), timing, p["verilog"], work / "e2e",
                  report=lambda line: print(f"e2e {line}", flush=True))
    except ToolError as e:
        print(f"afslice e2e: {e}", file=sys.stderr)
        return 1
    out = report_path(BLOCK)
    write_atomic(out, report_text(BLOCK, block.spec(BLOCK), timing, res))
    print(f"e2e: {out} ({'PASS' if res.ok else 'FAIL'})")
    return 0 if res.ok and all(c.ok for c in absent) else 1


if __name__ == "__main__":
    import sys
    sys.exit(main())
