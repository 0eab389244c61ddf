"""Liberty characterisation of any combinational cell: the conventions are docs/liberty.md.

The cell's Verilog model gives the pins, functions, arcs and the walk of input events
(views/logic.py); the kit's Liberty of the same corner gives the 7 x 7 indices of the cell's
drive reference. For each output and input transition, seven ngspice runs, one per table
load, each walk one copy of the cell, the measured output at that load, through the events
that switch that output. The pin capacitances are each event's input charge at the middle
input transition with every output at its own middle load, walking every event: measured in
the table run whose middle-load copy is that (carries_caps), else in one more run per cell
for them alone; the leakage is an .op per input state on one copy.
"""
import re
from concurrent.futures import as_completed
from dataclasses import dataclass, field
from pathlib import Path

from ..bench.transitions import subckt_pins
from ..tools import KIT_LIB, Pool, ToolError, cores, pdk_root
from ..tools.ngspice import CORNERS, fet_models, simulate
from . import liberty

# corner -> the kit's name for it (its Liberty file's suffix)
CORNER_NAMES = {"tt": "tt_025C_1v80", "ss": "ss_100C_1v60", "ff": "ff_n40C_1v95"}
MID = 3              # index position of the tables' middle point (index 4 of 7)
SETTLED = 0.01       # every output ends each event within 1 % of the supply of its rail
# First settling time after each input ramp, doubled while an output has not settled. A
# rerun costs a whole run and idling costs little (100 ps steps), so start long: af_xnx2_1
# at ss needs 12-24 ns at the largest load (its minimum feedback PMOS restores XN's weak
# level): starting at 3 ns cost 2.4x the core-seconds of starting at 8 (two reruns).
SETTLE_NS = 8.0
TRIES = 4
# Step control, measured against a 1 ps fixed-step run of the same deck at 0.01, 0.12 and
# 1.5 ns input transitions over the 7 loads: delays and transitions within 0.2 %, energies
# within 0.012 x 1/2 C V^2 of the point's load, at a fifth of the 1 ps run's cost. The
# energy needs the tight trtol: at 0.1 the same netlist with its capacitors listed in
# another order (Magic writes them in no fixed order) moved energies by up to 0.48 x
# 1/2 C V^2, at 0.02 by 0.003 (delays did not move); ngspice's defaults (trtol 7, reltol
# 1e-3) with a 20 ps cap were 5 % off in delay. Input-pin energies of events that switch no
# output are near zero and need more: af_mux2_1's S rise_power at trtol 0.02 was up to
# 0.05 fJ (0.06 x 1/2 C V^2 of the smallest load) off a reltol 1e-5 / trtol 0.005 / 5 ps
# run, which the independent bench saw; at trtol 0.005 within 0.013 fJ, for 30 % more time.
# Looser settings cost the small cells accuracy: af_mux2_1 and af_xnx2_1 at reltol 1e-3
# moved transitions by up to 1.2 % and, with a 1 ns cap, energies by up to 1.9 x 1/2 C V^2
# of the smallest load. A cell may name its own (its module's CHAR_STEP) where they were
# measured to hold; the pin-capacitance run always takes these.
TRAN_OPTIONS = ".option reltol=1e-4 trtol=0.005"
TMAX = "100p"
# Leakage: ngspice's default gmin (1e-12 S across every junction) leaks 100x the devices'
# own current in some states; 1e-15 and 1e-18 agree within 0.3 % but in the smallest state.
GMIN = "1e-18"
SUPPLIES = ("VPWR", "VPB", "VGND", "VNB")


def kit_lib_path(corner):
    return pdk_root() / "libs.ref" / KIT_LIB / "lib" / f"{KIT_LIB}__{CORNER_NAMES[corner]}.lib"


@dataclass
class Indices:
    slews: list          # index_1, ns
    loads: list          # index_2, pF
    max_transition: float  # the kit library's default_max_transition, ns


def kit_indices(kit_cell, corner):
    """{output pin: Indices} of KIT_CELL: each output's first cell_rise table's 7 x 7
    indices (the kit sizes the loads per output: fa_1's SUM and COUT differ) and the
    library's default_max_transition, from the kit's Liberty of CORNER."""
    path = kit_lib_path(corner)
    lib = liberty.parse_liberty(path, cells=[kit_cell])
    out = {}
    try:
        for pin in lib.find("cell", kit_cell)[0].find("pin"):
            for t in pin.find("timing")[:1]:
                g = t.find("cell_rise")[0]
                out[pin.args[0]] = Indices(liberty.numbers(g.attrs["index_1"][0]),
                                           liberty.numbers(g.attrs["index_2"][0]),
                                           float(lib.attrs["default_max_transition"]))
    except (KeyError, IndexError, ValueError) as e:
        raise ToolError(f"{path}: corrupt Liberty for {kit_cell} ({e!r})") from None
    if not out:
        raise ToolError(f"{path}: {kit_cell} has no timing table")
    return out


def indices_for(model, kit_cell, corner):
    """{our output: Indices}: the kit cell's output of the same name, else its first."""
    kit = kit_indices(kit_cell, corner)
    return {o: kit.get(o, kit[sorted(kit)[0]]) for o in model.outputs}


# ---------------------------------------------------------------- decks

@dataclass
class Job:
    cell: str
    netlist: Path
    model: object        # views.logic.Model
    corner: str
    idx: dict            # output -> Indices
    output: str = None   # timing jobs: the output whose load walks the table
    slew: int = None     # timing jobs: index_1 position
    rundir: Path = None
    charge: bool = False  # the pin-capacitance run of its own (copy_loads, carries_caps)
    together: bool = False  # every output loaded and measured in each copy (Target.together)
    step: tuple = None      # (.option line, step cap) of the table runs (Target.step)


def _header(job):
    _, temp, vdd = CORNERS[job.corner]
    return ([f"* afslice characterisation of {job.cell} at {job.corner}"] + fet_models(job.corner)
            + [f".include {Path(job.netlist).resolve()}", f".temp {temp}",
               ".option num_threads=1"]), vdd


def _wire(job, c, pins, nodes):
    """The instance line of copy C; NODES maps a logic pin to its node in this copy."""
    supply = {"VPWR": f"n{c}_VPWR", "VPB": f"n{c}_VPB", "VGND": "0", "VNB": "0"}
    return f"X{c} {' '.join(supply.get(p) or nodes[p] for p in pins)} {job.cell}"


def _nodes(c, pins):
    """Copy C's node for each logic pin (VPWR and VPB are never logic pins)."""
    return {p: f"n{c}_{p}" for p in pins}


def _supplies(c, vdd):
    return [f"V{c}_VPWR n{c}_VPWR 0 {vdd}", f"V{c}_VPB n{c}_VPB 0 {vdd}"]


def _check_pins(job, pins):
    # the body pins are optional: a cell that ties its wells to the rails through its own
    # taps (af_cmp42_1) has none, and its copies leave V*_VPB idle
    need = set(job.model.inputs) | set(job.model.outputs) | {"VPWR", "VGND"}
    if need - set(pins):
        raise ToolError(f"{job.netlist}: .subckt {job.cell} lacks pins {sorted(need - set(pins))}")


def events(job):
    """The walk JOB's deck takes (views/logic.Model.walk): the pin-capacitance run every
    event; a table run the events that switch its output, and for the first output also
    those that switch none (the input pins' power), joined by the fewest other moves.
    af_cmp42_1's CARRY switches in 80 of the 160 events and COUT in 48: their walks take
    82 and 56 events instead of 160."""
    m = job.model
    if job.charge or job.together:
        return m.walk()
    first = job.output == m.outputs[0]
    return m.walk(lambda ev: bool(ev.outputs[job.output])
                  or (first and not any(ev.outputs.values())))


def copy_loads(job):
    """[{output: pF}] of the copies in JOB's deck. A table run: seven, copy j with
    JOB.output at load index j and every other output at the smallest load. The charge
    run: one, every output at its own middle load (index_2 position MID). A pass-transistor
    input (af_xnx2_1's A and B) charges part of the output loads through the cell, so its
    charge grows with them, and in a block an output carries about the middle load. It is
    measured in a table run's copy of exactly those loads and events where there is one
    (carries_caps), else in a run of its own."""
    if job.charge:
        return [{q: job.idx[q].loads[MID] for q in job.model.outputs}]
    if job.together:        # copy j: every output at its own table's load j
        return [{q: job.idx[q].loads[j] for q in job.model.outputs}
                for j in range(len(job.idx[job.output].loads))]
    low = {q: job.idx[q].loads[0] for q in job.model.outputs}
    return [dict(low, **{job.output: x}) for x in job.idx[job.output].loads]


def carries_caps(job):
    """Whether table run JOB measures the pin capacitances too, in its copy MID: it is at
    the middle input transition (index_1 position MID), that copy carries every output at
    its own middle load and it walks every event, the quantity the run of their own
    measures (docs/liberty.md, rise_capacitance). af_cmp42_1's (outputs loaded together)
    and a one-output cell's first output's run are such runs; af_xnx2_1's are not (a
    table copy holds the other output at the smallest load, and a pass-transistor input's
    charge grows with it: read from that copy its fall_capacitance was 32 to 43 % low), so
    it keeps the run of their own. From the centre run the figures were within 0.36 %
    (af_cmp42_1) and 0.12 % (af_mux2_1) of that run's at tt, ss and ff; the integrators
    moved the centre copy's cost by less than its run-to-run scatter (10 to 12 core-s), and
    the run dropped was af_cmp42_1's 24 to 26 core-s a corner."""
    if job.charge or job.output is None or job.slew != MID:
        return False
    m = job.model
    loads = copy_loads(job)
    if len(loads) <= MID or loads[MID] != {q: job.idx[q].loads[MID] for q in m.outputs}:
        return False
    have = [(ev.pin, ev.before) for ev in events(job)]
    return sorted(have) == sorted((ev.pin, ev.before) for ev in m.walk())


def measured(job):
    """The outputs whose delay, transition and power JOB's copies measure."""
    return list(job.model.outputs) if job.together else [job.output]


def _mkey(name, c, k, job, o):
    """A measurement's name: copy C, event K, and for a together run the output O."""
    return f"{name}{c}_{k}" + (f"_{o.lower()}" if job.together else "")


def timing_deck(job, settle, copy):
    """Copy COPY of copy_loads(JOB) (its instance, sources, loads and measurements named by
    that number), walking events(JOB) at input transition index JOB.slew. A table copy
    measures the delay, transition and supply energy of JOB.output, the charge copy the
    charge each event's input source delivers. One copy a deck: ngspice steps the whole
    circuit at the pace of its fastest node, so seven copies in one deck (each switching at
    its own pace) cost 1.5x seven decks of one (af_cmp42_1, tt). The copy MID of a table
    run that carries_caps measures each event's input charge as well."""
    lines, vdd = _header(job)
    pins = subckt_pins(job.netlist, job.cell)
    _check_pins(job, pins)
    mine = job.idx[job.output]
    slew = mine.slews[job.slew]
    ramp = slew / 0.6                       # 20-80 % = slew: full swing in slew / 0.6
    per = ramp + settle
    walk = events(job)
    ins, outs = job.model.inputs, job.model.outputs
    # a table copy measuring the pin capacitances: each input source's charge on an
    # integrator node of its own, as the supplies' below, so the table run's own step
    # control (af_cmp42_1: a 1 ns cap, where the supplies' INTEG was 5 fJ off) covers it
    integ = copy == MID and carries_caps(job)
    for c, loads in [(copy, copy_loads(job)[copy])]:
        nodes = _nodes(c, ins + outs)
        lines += _supplies(c, vdd) + [_wire(job, c, pins, nodes)]
        for n, p in enumerate(ins):
            pts = [f"0 {vdd * walk[0].before[n]:.4g}"]
            for k, ev in enumerate(walk):
                if ev.pin == p:
                    t0 = (k + 1) * per
                    pts += [f"{t0:.6g}n {vdd * ev.before[n]:.4g}", f"{t0 + ramp:.6g}n {vdd * ev.after[n]:.4g}"]
            lines.append(f"V{c}_{p} {nodes[p]} 0 PWL({' '.join(pts)})")
        for o in outs:
            lines.append(f"C{c}_{o} {nodes[o]} 0 {loads[o]}p")
        if not job.charge:
            # the charge each supply source delivers, integrated on a 1 F node by ngspice's
            # own integration (its truncation error is then step-controlled like every other
            # node's): INTEG of i(V) over the accepted points was 5 fJ off a tight run with a
            # 1 ns step cap, this within 0.25 fJ (af_cmp42_1, tt and ss)
            for s in ("VPWR", "VPB"):
                lines += [f"F{c}_q{s} n{c}_q{s} 0 V{c}_{s} 1", f"C{c}_q{s} n{c}_q{s} 0 1",
                          f".ic v(n{c}_q{s})=0"]
        if integ:
            for p in ins:
                lines += [f"F{c}_i{p} nq{c}_{p} 0 V{c}_{p} 1", f"C{c}_i{p} nq{c}_{p} 0 1",
                          f".ic v(nq{c}_{p})=0"]
    options, tmax = (TRAN_OPTIONS, TMAX) if job.charge or not job.step else job.step
    lines.append(options)
    # stop and last sample to 9 digits: at 6 they can round to the same time (AT past the
    # end); the run goes on 10 ps past the last event's end, where its charge is read
    lines.append(f".tran 1p {(len(walk) + 1) * per + 0.01:.9g}n 0 {tmax}")
    half = vdd / 2
    for c in [copy]:
        nodes = _nodes(c, ins + outs)
        for k, ev in enumerate(walk):
            t0 = (k + 1) * per
            td = f"TD={t0:.6g}n"
            win = f"FROM={t0:.6g}n TO={t0 + per:.6g}n"
            if job.charge:      # the input source's charge: pin capacitance
                lines.append(f".meas tran q{c}_{k} INTEG i(V{c}_{ev.pin}) {win}")
            elif integ:         # the same charge, from the moving input's integrator
                a, b = f"qa{c}_{k}", f"qb{c}_{k}"
                lines += [f".meas tran {a} FIND v(nq{c}_{ev.pin}) AT={t0:.9g}n",
                          f".meas tran {b} FIND v(nq{c}_{ev.pin}) AT={t0 + per:.9g}n",
                          f".meas tran q{c}_{k} param='{a} - {b}'"]
            for out in ([] if job.charge else measured(job)):
                oe, o = ev.outputs[out], nodes[out]
                if not oe:
                    continue
                lo, hi = (0.2, 0.8) if oe == "rise" else (0.8, 0.2)
                lines += [
                    f".meas tran {_mkey('d', c, k, job, out)} TRIG v({nodes[ev.pin]}) VAL={half} {td} "
                    f"{ev.edge.upper()}=1 TARG v({o}) VAL={half} {td} {oe.upper()}=1",
                    f".meas tran {_mkey('s', c, k, job, out)} TRIG v({o}) VAL={vdd * lo} {td} {oe.upper()}=1 "
                    f"TARG v({o}) VAL={vdd * hi} {td} {oe.upper()}=1"]
            if not job.charge:      # INTEG's sign: the charge into the source over the window
                for s, e in (("VPWR", "ep"), ("VPB", "eb")):
                    a, b = f"c{s.lower()}{c}_{k}", f"c{s.lower()}{c}_{k}e"
                    lines += [f".meas tran {a} FIND v(n{c}_q{s}) AT={t0:.9g}n",
                              f".meas tran {b} FIND v(n{c}_q{s}) AT={t0 + per:.9g}n",
                              f".meas tran {e}{c}_{k} param='{a} - {b}'"]
            for q in outs:
                lines.append(f".meas tran v{c}_{k}_{q.lower()} FIND v({nodes[q]}) "
                             f"AT={t0 + per * 0.999:.9g}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_deck(job):
    """One copy, one DC operating point per input state: the inputs' sources are set with
    `alter` between the points. A copy per state in one deck was the same sums but slow:
    ngspice's subcircuit expansion grows faster than the instances do (af_cmp42_1's 32
    copies: 51 s of expansion for 0.2 s of solving; one copy: 0.3 s)."""
    lines, vdd = _header(job)
    pins = subckt_pins(job.netlist, job.cell)
    _check_pins(job, pins)
    lines.append(f".option gmin={GMIN}")
    states = sorted(job.model.table)
    nodes = _nodes(0, job.model.inputs + job.model.outputs)
    lines += _supplies(0, vdd) + [_wire(job, 0, pins, nodes)]
    lines += [f"V0_{p} {nodes[p]} 0 {vdd * b}" for p, b in zip(job.model.inputs, states[0])]
    lines.append(".control")
    for c, state in enumerate(states):
        lines += [f"alter V0_{p} dc={vdd * b}" for p, b in zip(job.model.inputs, state)]
        # power delivered by every source held above ground (a source's current is
        # positive into its + node from the circuit, so delivered power is -V*I)
        held = ["V0_VPWR", "V0_VPB"] + [f"V0_{p}" for p, b in zip(job.model.inputs, state) if b]
        lines += ["op", f"let leak{c} = -{vdd}*(" + " + ".join(f"i({s})" for s in held) + ")",
                  f"print leak{c}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", states


# ---------------------------------------------------------------- runs

def _need(meas, key, log):
    if key not in meas:
        raise ToolError(f"{log}: measurement {key} failed")
    return meas[key]


def late(job, meas, log, copies=None):
    """[(output, copy, event, volts)] for every output of COPIES (default: all) that ends an
    event further than SETTLED x the supply from the rail the model gives it."""
    vdd = CORNERS[job.corner][2]
    out = []
    for c in (range(len(copy_loads(job))) if copies is None else copies):
        for k, ev in enumerate(events(job)):
            for n, q in enumerate(job.model.outputs):
                end = _need(meas, f"v{c}_{k}_{q.lower()}", log)
                if abs(end - vdd * job.model.table[ev.after][n]) > SETTLED * vdd:
                    out.append((q, c, k, end))
    return out


# An output that crosses 50 % and then settles as one RC reaches 1 % of the supply from its
# rail ln(50) / ln(4) = 2.82 of its 20-80 % transitions later.
TAIL = 2.82


def settle_guess(job, meas, c):
    """The settling time copy C will likely need (ns), from the two copies before it: each
    event's delay and transition of each measured output, extrapolated along the load
    (both are near-linear in it at the larger loads), plus TAIL transitions; 0 where the
    copies before give no measurement."""
    if c < 2:
        return 0.0
    loads = copy_loads(job)
    need = 0.0
    for k in range(len(events(job))):
        for q in measured(job):
            x0, x1, x2 = (loads[j][q] for j in (c - 2, c - 1, c))
            try:
                d0, d1 = (meas[_mkey("d", j, k, job, q)] for j in (c - 2, c - 1))
                s0, s1 = (meas[_mkey("s", j, k, job, q)] for j in (c - 2, c - 1))
            except KeyError:
                continue
            f = (x2 - x1) / (x1 - x0)
            need = max(need, (d1 + f * (d1 - d0)) * 1e9 + TAIL * (s1 + f * (s1 - s0)) * 1e9)
    return need


def run_timing(job, copies=None):
    """Simulate each copy of JOB (or those listed in COPIES: the pin-capacitance check
    runs a centre copy alone) in a deck of its own (folder c<n>), doubling its settling
    time until every output settles; return the measurements of all copies. The copies'
    loads grow with their number, so each starts at the settling time the one before it
    needed, doubled while settle_guess asks for more: af_cmp42_1's largest loads at ss
    need 32 ns where the one before needed 8, and reaching it by reruns cost two runs of 8
    and 16 ns (12 of 63 runs, 180 of 976 core-s at ss)."""
    meas = {}
    settle = SETTLE_NS
    for c in (range(len(copy_loads(job))) if copies is None else copies):
        rundir = Path(job.rundir) / f"c{c}"
        log = rundir / "char.log"
        need = settle_guess(job, meas, c)
        while settle < need and settle < SETTLE_NS * 2 ** (TRIES - 1):   # a wild guess: reruns
            settle *= 2
        for _ in range(TRIES):
            got = simulate(timing_deck(job, settle, c), rundir, "char")
            slow = late(job, got, log, [c])
            if not slow:
                break
            settle *= 2
        else:
            q, c, k, end = slow[0]
            raise ToolError(f"{log}: {q} of copy {c} ends event {k} at {end:.3f} V after "
                            f"{settle / 2:g} ns of settling")
        meas.update(got)
    return meas


def run_leakage(job):
    deck, states = leakage_deck(job)
    meas = simulate(deck, job.rundir, "leak")
    log = Path(job.rundir) / "leak.log"
    return {s: _need(meas, f"leak{c}", log) * 1e9 for c, s in enumerate(states)}  # nW


# ---------------------------------------------------------------- tables

@dataclass
class CellData:
    """What one cell's Liberty group carries at one corner."""
    cell: str
    corner: str
    netlist: Path
    model: object
    idx: dict            # output -> Indices
    area: float
    timing: dict = field(default_factory=dict)     # (out, pin, sense) -> {table: 7x7}
    power: dict = field(default_factory=dict)      # (out, pin) -> {rise_power|fall_power: 7x7}
    pin_power: dict = field(default_factory=dict)  # pin -> {rise_power|fall_power: [7]}
    caps: dict = field(default_factory=dict)       # pin -> {"rise": pF, "fall": pF}
    leakage: dict = field(default_factory=dict)    # input state -> nW

    def max_capacitance(self, out):
        """The load at which OUT's worst transition, over its arcs and the input
        transitions up to the table's middle one, reaches the kit's default_max_transition
        (linear between table loads); the largest table load if it never does. Slower
        inputs are left out: a pass-transistor output follows its input, so at ss with a
        1.5 ns input it is past the limit at every load, and that is the input's
        max_transition to police (STA checks each pin's transition), not the load's."""
        limit, loads = self.idx[out].max_transition, self.idx[out].loads
        best = loads[-1]
        for (o, _, _), tabs in self.timing.items():
            if o != out:
                continue
            for name in ("rise_transition", "fall_transition"):
                for row in tabs[name][:MID + 1]:
                    j = next((j for j, v in enumerate(row) if v >= limit), None)
                    if j == 0:
                        best = min(best, loads[0])
                    elif j is not None:
                        f = (limit - row[j - 1]) / (row[j] - row[j - 1])
                        best = min(best, loads[j - 1] + f * (loads[j] - loads[j - 1]))
        return best


def _grid(n):
    return [[None] * n for _ in range(n)]


def _share(e_int, e_int_min, n):
    """Output's share of an event's internal energy E_INT when the event switched N
    outputs, measured with its load at this point and every other output at the smallest
    load: an equal share of the energy at the smallest loads E_INT_MIN, plus all that its
    own load changes; a power tool adding every toggled output's share then gets the
    event's energy exactly when one output is loaded and, to first order, when several
    are."""
    return e_int - (1 - 1 / n) * e_int_min


def _share_together(e_int, terms, out):
    """OUT's share of an event's internal energy E_INT measured with every output at the
    same index position of its own table (LOADS_TOGETHER). TERMS {switched output: +1/2 C
    V^2 for a rise, -1/2 C V^2 for a fall, at its load}: each output books its own load's
    term, the rest (what the supply gave beyond charging the rising loads: short-circuit
    and inner nodes) is split equally. The shares add up to E_INT exactly, and an output's
    entry follows its own load alone to first order, as with one output: a falling SUM's
    -1/2 C V^2 is not booked on a CARRY that rose in the same event."""
    return (e_int - sum(terms.values())) / len(terms) + terms[out]


def _fold_caps(data, job, meas, c, log):
    """Each event's input charge measured in copy C (the charge run's 0, a table run's
    MID) into DATA.caps: per pin and edge the worst (largest) over side states."""
    vdd = CORNERS[job.corner][2]
    for k, ev in enumerate(events(job)):
        q = -_need(meas, f"q{c}_{k}", log) / vdd * 1e12   # pF; falling: charge taken back
        q = q if ev.edge == "rise" else -q
        caps = data.caps.setdefault(ev.pin, {})
        caps[ev.edge] = max(caps.get(ev.edge, q), q)          # worst side state


def absorb(data, job, meas):
    """Fold one timing run into DATA (see docs/liberty.md, "Table entries")."""
    vdd = CORNERS[job.corner][2]
    log = Path(job.rundir)          # the copies' decks are in its c<n> folders
    if job.charge:
        _fold_caps(data, job, meas, 0, log)
        return
    if carries_caps(job):
        _fold_caps(data, job, meas, MID, log)
    m, loads = job.model, copy_loads(job)
    n, i = len(loads), job.slew
    sums = {}
    for k, ev in enumerate(events(job)):
        switched = [q for q in m.outputs if ev.outputs[q]]
        # energy the supply pins delivered (J): a delivering source's current is negative
        e = [-vdd * (_need(meas, f"ep{j}_{k}", log) + _need(meas, f"eb{j}_{k}", log))
             for j in range(n)]
        # less 1/2 C V^2 for each output that switched, at its load in copy j
        internal = [e[j] - 0.5 * vdd ** 2 * 1e-12 * sum(loads[j][q] for q in switched)
                    for j in range(n)]
        for j in range(n):
            if not switched and j == 0 and job.output == m.outputs[0]:
                sums.setdefault((None, ev.pin, f"{ev.edge}_power", None), []).append(e[j] * 1e12)
            for out in measured(job):
                oe = ev.outputs[out]
                if not oe:
                    continue
                sense = "positive_unate" if ev.edge == oe else "negative_unate"
                tabs = data.timing.setdefault((out, ev.pin, sense),
                                              {t: _grid(n) for t in liberty.TIMING_TABLES})
                for name, key in ((f"cell_{oe}", "d"), (f"{oe}_transition", "s")):
                    v = _need(meas, _mkey(key, j, k, job, out), log) * 1e9
                    old = tabs[name][i][j]
                    tabs[name][i][j] = v if old is None else max(old, v)   # worst side state
                if job.together:
                    terms = {q: (0.5 if ev.outputs[q] == "rise" else -0.5) * vdd ** 2 * 1e-12 * loads[j][q]
                             for q in switched}
                    share = _share_together(internal[j], terms, out)
                else:
                    share = _share(internal[j], internal[0], len(switched))
                sums.setdefault((out, ev.pin, f"{oe}_power", j), []).append(share * 1e12)  # pJ
    for (out, pin, name, j), vals in sums.items():
        mean = sum(vals) / len(vals)
        if j is None:
            data.pin_power.setdefault(pin, {}).setdefault(name, [None] * n)[i] = mean
        else:
            data.power.setdefault((out, pin),
                                  {t: _grid(n) for t in liberty.POWER_TABLES})[name][i][j] = mean


def _check_complete(data):
    m = data.model
    for o in m.outputs:
        for p in m.inputs:
            want = set(m.senses(o, p))
            have = {s for (oo, pp, s) in data.timing if (oo, pp) == (o, p)}
            if want != have:
                raise ToolError(f"{data.netlist}: {data.cell} {p}->{o}: the model has senses "
                                f"{sorted(want)}, the benches found {sorted(have)}")
    for key, tabs in list(data.timing.items()) + list(data.power.items()):
        for name, rows in tabs.items():
            if any(v is None for r in rows for v in r):
                raise ToolError(f"{data.netlist}: {data.cell} {key} {name}: an event is missing")


# ---------------------------------------------------------------- driver

@dataclass
class Target:
    """A cell to characterise: its extracted netlist, Verilog model, area and the kit
    cell whose indices its tables use."""
    cell: str
    netlist: Path
    model: object
    area: float
    kit_index: str
    together: bool = False   # the module's LOADS_TOGETHER (docs/liberty.md, "Bench")
    step: tuple = None       # the module's CHAR_STEP: (.option line, step cap), else the default


def stored(job, run):
    """RUN(JOB) made once per key in the store (afslice.store: the job's cell, corner,
    output, input transition, loads, step control and model, its netlist's content, the
    source, the kit and ngspice), every worker and every command served from it: the
    regeneration, the sign-off's re-simulated row (rebench) and the tests share a run."""
    import dataclasses
    from .. import store
    m = job.model
    params = {"run": run.__name__, "output": job.output, "slew": job.slew, "charge": job.charge,
              "together": job.together, "step": job.step,
              "idx": {o: (i.slews, i.loads, i.max_transition) for o, i in sorted(job.idx.items())},
              "model": [list(m.inputs), list(m.outputs), sorted(m.table.items())]}
    _, meas = store.artefact("char", f"{job.cell}-{job.corner}",
                             lambda d: run(dataclasses.replace(job, rundir=d)), params=params,
                             inputs=[job.netlist], tools=("ngspice",), here=job.rundir)
    return meas


def characterise(targets, corners, rundir, report=None, jobs=None, fresh=False):
    """Characterise every TARGET at every corner of CORNERS, all runs on one pool; REPORT
    is called with each (cell, corner) as it completes. Returns {corner: [CellData]} in
    TARGETS' order. Each run comes from the store (stored()) unless FRESH (the benchmark
    of its cost runs every one)."""
    rundir = Path(rundir)
    datas, pending, work = {}, {}, []
    for corner in corners:
        for t in targets:
            idx = indices_for(t.model, t.kit_index, corner)
            d = CellData(t.cell, corner, Path(t.netlist), t.model, idx, t.area)
            datas[(t.cell, corner)] = d
            base = dict(cell=t.cell, netlist=Path(t.netlist), model=t.model, corner=corner, idx=idx,
                        step=t.step)
            mine = [Job(**base, rundir=rundir / corner / t.cell / "leakage")]
            outs = t.model.outputs[:1] if t.together else t.model.outputs
            tables = [Job(**base, output=o, slew=i, together=t.together,
                          rundir=rundir / corner / t.cell / f"{o}_s{i}")
                      for o in outs for i in range(len(idx[o].slews))]
            mine += tables
            if not any(carries_caps(j) for j in tables):
                mine.append(Job(**base, output=t.model.outputs[0], slew=MID, charge=True,
                                rundir=rundir / corner / t.cell / "pincap"))
            pending[(t.cell, corner)] = len(mine)
            work += mine

    def one(job):
        run = run_leakage if job.output is None else run_timing
        return job, (run(job) if fresh else stored(job, run))

    with Pool(max_workers=jobs or cores()) as pool:
        futs = [pool.submit(one, j) for j in work]
        try:
            for f in as_completed(futs):
                job, res = f.result()
                d = datas[(job.cell, job.corner)]
                if job.output is None:
                    d.leakage = res
                else:
                    absorb(d, job, res)
                pending[(job.cell, job.corner)] -= 1
                if not pending[(job.cell, job.corner)]:
                    _check_complete(d)
                    if report:
                        report(d)
        except BaseException:
            for f in futs:
                f.cancel()
            raise
    return {c: [datas[(t.cell, c)] for t in targets] for c in corners}


# ---------------------------------------------------------------- the library

LIB_CORNERS = ("tt", "ss", "ff")


def cell_target(name, netlist):
    """Cell NAME of the library as characterise() takes it, from NETLIST."""
    from .. import cells, store
    mod = cells.get(name)
    return Target(name, Path(netlist), store.model(name), mod.area(), mod.KIT_INDEX,
                  getattr(mod, "LOADS_TOGETHER", False), getattr(mod, "CHAR_STEP", None))


def library_targets(names):
    """Each named cell of the library drawn, extracted with parasitic C, its Verilog view
    read."""
    from .. import store
    return [cell_target(n, store.extracted(n, store.build_gds(n), parasitics=True)) for n in names]


def write_libraries(rundir, report=None, corners=LIB_CORNERS):
    """Characterise every cell of the library at CORNERS and write one Liberty file per
    corner, then the Verilog views' specify blocks from tt; nothing is written unless
    every run succeeded. Returns the files written. A cell whose NOT_YET lists the
    Liberty is left out (`afslice lib` prints its UNMET line, as the sign-off names a step a cell leaves out)."""
    from .. import store
    from .verilog import write_specify
    names = sorted(store.covered("liberty"))
    datas = characterise(library_targets(names), corners, rundir, report)
    out = [liberty.write_library(liberty.lib_path(CORNER_NAMES[c]), c, CORNER_NAMES[c], datas[c])
           for c in corners]
    if "tt" in corners:
        tt = liberty.lib_path(CORNER_NAMES["tt"])
        out += [write_specify(store.paths(n)["verilog"], tt, n) for n in names]
    return out


def bench(names, rundir, corners=LIB_CORNERS, out=print):
    """Core-seconds (user + system time of the ngspice runs) per cell per corner, each
    characterised on its own on every core this process may use."""
    import resource
    import time
    targets = library_targets(names)
    rows = []
    for t in targets:
        for c in corners:
            r0, w0 = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
            characterise([t], [c], Path(rundir) / "bench", fresh=True)
            r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
            cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
            rows.append((t.cell, c, cpu))
            out(f"{t.cell} {c}: {cpu:.1f} core-s ({time.monotonic() - w0:.1f} s wall on {cores()} cores, "
                f"{len(t.model.inputs)} inputs, {len(t.model.outputs)} outputs, 7x7 tables and power)")
    return rows


def kit_targets(names, rundir):
    """Kit cells as references: each extracted from the kit GDS with our recipe, its model
    from the kit's Verilog, its own tables' indices."""
    from ..bench.kitcells import extract_kit_cell
    from .logic import kit_model
    lib = liberty.parse_liberty(kit_lib_path("tt"), cells=list(names))
    out = []
    for name in names:
        area = float(lib.find("cell", name)[0].attrs["area"])
        out.append(Target(name, extract_kit_cell(name, Path(rundir) / name),
                          kit_model(name, Path(rundir) / name / "model"), area, name))
    return out


def rebench(target, corner, rundir):
    """One bench of TARGET at CORNER, as characterise() runs it: its first output, the
    middle input transition, all seven loads. Returns a CellData holding row MID."""
    idx = indices_for(target.model, target.kit_index, corner)
    job = Job(target.cell, Path(target.netlist), target.model, corner, idx,
              output=target.model.outputs[0], slew=MID, rundir=Path(rundir),
              together=target.together, step=target.step)
    d = CellData(target.cell, corner, job.netlist, target.model, idx, target.area)
    absorb(d, job, stored(job, run_timing))
    return d


def row_mismatches(lib_path, d, rel=0.01, abs_ns=0.0005):
    """Row MID of every delay and transition table of D against LIB_PATH's: one message
    per entry that differs by more than REL or ABS_NS (the regeneration's allowance), and
    per table the file lacks. Catches a Liberty file left behind by a change to the cell."""
    tables = liberty.arc_tables(lib_path)
    bad = []
    for (o, pin, sense), tabs in d.timing.items():
        for name, rows in tabs.items():
            key = (d.cell, o, pin, sense, name)
            if key not in tables:
                bad.append(f"{lib_path}: no {name} for {pin}->{o} {sense}")
                continue
            for j, (new, old) in enumerate(zip(rows[MID], tables[key][2][MID])):
                if abs(new - old) > max(rel * abs(old), abs_ns):
                    bad.append(f"{pin}->{o} {sense} {name}[{MID}][{j}]: file {old:.4f} ns, "
                               f"re-simulated {new:.4f} ns")
    return bad
