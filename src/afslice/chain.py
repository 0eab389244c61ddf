"""The abutment chain of a cell that declares ABUT = (OUT, IN) in its module: OUT reaches the
cell's right edge and IN its left edge at the same height, so two copies abutted in a row
join the first's OUT to the second's IN with no routing (af_cmp42_1's COUT and CIN).

The check builds that pair and signs it off as one circuit:

- the layout: two copies, the second at x = the cell's width (prBoundary), flattened; each
  copy's labels renamed PIN_0 / PIN_1, the first's OUT and the second's IN left unlabelled
  (the joined net is internal), the power and body labels kept on the first copy only;
- LVS (netgen) of its Magic extraction against a pair schematic written here as text: two
  instances of the hand schematic's subcircuit, OUT of the first on IN of the second (built
  from the hand schematic, never from the layout), and the pair's devices at exactly the
  hand schematic's sizes, twice;
- a simulation of its extraction with parasitic C over every input state (a Gray-code walk)
  against the pair's Verilog function: two instances of the cell's model, OUT of the first
  on IN of the second, simulated in Icarus (views/logic.py).

Power rails: Magic joins unconnected shapes that carry one label into one net by name (two
copies of a cell placed apart, each rail labelled VGND, extract as one VGND net, and
`extract unique` leaves VGND and VPWR joined), and it joins a rail to the wells and
substrate that a cell's own taps tie to it. So only the first copy's rails carry labels:
the second's are named only through what joins them to the first's, and a second copy whose
rails meet nothing leaves its devices on unnamed nets, which LVS does not match. A single
rail cut at the boundary of a cell with its own taps still reaches the first copy through
the wells, so the LVS check also follows each of the second copy's rails through metal
alone (li1, mcon, met1, via, met2) to a label of its name on the first copy (rail_breaks).
The first copy's own separate rails of one name (a double-height cell's two VGND rails) are
joined by name, as in the cell's own LVS: in a row the power grid joins them, not the cell.
"""
import dataclasses
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .layout import cell_box, load_cell
from .tech import layers as L
from .tools import Pool, ToolError, write_atomic

SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")
SUFFIX = "_pair"
# A node cut off every DC path by a broken abutment (a floating input gate, a copy whose
# rails do not meet) leaves ngspice's operating point singular: 1 Tohm from every node to
# ground gives it one, at 0 V. Against 2 ns states its RC (0.1 fF: 100 us) and its current
# (1.8 pA at 1.8 V, far below the devices' leakage) change nothing else; the intact pair
# runs with it too.
RSHUNT = ".option rshunt=1e12"
# The pair's transient step (ngspice's largest step too): 20 ps, not the cell bench's 5 ps.
# On af_cmp42_1's pair, the Gray walk's 512 states at tt in ten runs, every settled and
# early sample (6,085 figures with the delays) came out within 5 uV of the 5 ps runs' and
# every delay within 0.7 %, in 0.4x the time (one run of 51 transitions: 19.5 s on one
# core against 52 s); at 50 ps the samples moved by up to 0.9 mV. The check judges the
# samples, against a 50 mV swing margin.
TSTEP = "20p"


def abut_pins(abut, inputs, outputs, where):
    """(OUT, IN) of ABUT, checked against the cell's model: OUT an output, IN an input."""
    if not (isinstance(abut, tuple) and len(abut) == 2):
        raise ToolError(f"{where}: ABUT must be (output pin, input pin), not {abut!r}")
    out, inp = abut
    if out not in outputs:
        raise ToolError(f"{where}: ABUT's {out} is not an output of the model ({', '.join(outputs)})")
    if inp not in inputs:
        raise ToolError(f"{where}: ABUT's {inp} is not an input of the model ({', '.join(inputs)})")
    return out, inp


def pair_ports(inputs, outputs, abut):
    """The pair's (inputs, outputs): each copy's, suffixed _0 and _1, without the joined
    OUT_0 and IN_1. In that order the inputs are the bench's bits, the first the most
    significant: the second copy's come first, so that the Gray walk moves the first
    copy's inputs, and with them the joined net, from its first steps."""
    out, inp = abut
    ins = [f"{p}_1" for p in inputs if p != inp] + [f"{p}_0" for p in inputs]
    outs = [f"{o}_0" for o in outputs if o != out] + [f"{o}_1" for o in outputs]
    return ins, outs


def _net(k, pin, abut, joined):
    """Copy K's name for its pin PIN in the pair."""
    if pin in SUPPLIES:
        return pin
    if (k, pin) in ((0, abut[0]), (1, abut[1])):
        return joined
    return f"{pin}_{k}"


# ---------------------------------------------------------------- layout

def _relabel(ly, c, k, abut):
    """Copy K's labels as the pair names them (module docstring): PIN_K, the joined pins
    and the second copy's supplies deleted. Every text of every layer is renamed: a label
    left with its own name would join the two copies' nets by name."""
    for li in ly.layer_indexes():
        doomed = []
        for s in c.shapes(li).each():
            if not s.is_text():
                continue
            name = s.text_string
            if name in SUPPLIES:
                if k:
                    doomed.append(s)
            elif (k, name) in ((0, abut[0]), (1, abut[1])):
                doomed.append(s)
            else:
                s.text = db.Text(f"{name}_{k}", s.text.trans)
        for s in doomed:
            c.shapes(li).erase(s)


def pair_layout(gds, cell, out, abut, gap=0.0):
    """Write OUT: the flat pair CELL_pair of CELL from GDS, the second copy at x = the
    cell's width + GAP um, labels as the module docstring says (a copy of the store's pair
    when GDS is the project's own drawing: afslice.store). Returns OUT."""
    import shutil
    from . import store
    out = Path(out)
    folder, _ = store.artefact("pair", cell, lambda d: _pair_layout(gds, cell, d / "pair.gds", abut, gap),
                               params={"abut": list(abut), "gap": gap}, inputs=[gds],
                               here=out.parent / f".{out.stem}.made")
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.tmp")
    shutil.copyfile(folder / "pair.gds", tmp)
    tmp.replace(out)
    return out


def _pair_layout(gds, cell, out, abut, gap):
    ly, c = load_cell(gds, cell)
    w = cell_box(ly, c).width()
    if cell_box(ly, c).left != 0:
        raise ToolError(f"{gds}: {cell}'s placement box does not start at x = 0")
    top = ly.create_cell(cell + SUFFIX)
    for k in (0, 1):
        ck = ly.create_cell(f"{cell}_copy{k}")
        ck.copy_tree(c)
        ck.flatten(-1, True)
        _relabel(ly, ck, k, abut)
        x = k * (w + round(gap / ly.dbu))
        top.insert(db.CellInstArray(ck.cell_index(), db.Trans(db.Vector(x, 0))))
    top.flatten(-1, True)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    opt = db.SaveLayoutOptions()
    opt.gds2_write_timestamps = False       # the same pair, the same bytes (the store keys on them)
    opt.select_cell(top.cell_index())
    ly.write(str(out), opt)
    return out


# The metal a net runs in, bottom up, and the cuts that join each layer to the next: li1 -
# mcon - met1 - via - met2 (drawing and pin purposes alike). Text on a label or pin purpose
# of one of them names the metal under it.
_METALS = ((L.LI1, L.LI1_PIN), (L.MET1, L.MET1_PIN), (L.MET2, L.MET2_PIN))
_CUTS = (L.MCON, L.VIA)
_TEXTS = ((L.LI1_LABEL, 0), (L.LI1_PIN, 0), (L.MET1_LABEL, 1), (L.MET1_PIN, 1),
          (L.MET2_LABEL, 2), (L.MET2_PIN, 2))


def _merged(ly, c, *layers):
    r = db.Region()
    for lay in layers:
        li = ly.find_layer(*lay)
        if li is not None:
            r += db.Region(c.begin_shapes_rec(li))
    return r.merged()


def texts(ly, c, name=None):
    """[(text, metal index (0 li1, 1 met1, 2 met2), Point dbu)] of the texts on the metal
    label and pin layers of C (only NAME's, if given)."""
    out = []
    for lay, k in _TEXTS:
        li = ly.find_layer(*lay)
        if li is None:
            continue
        for it in c.begin_shapes_rec(li):
            s = it.shape()
            if s.is_text() and name in (None, s.text_string):
                out.append((s.text_string, k, it.trans() * s.text.trans.disp))
    return out


def metal_net(ly, c, seeds):
    """The metal of one net of C, followed from SEEDS [(metal index, Point)] through the
    metal layers and their cuts only (no diffusion, wells or substrate, and no join by
    name): [li1, met1, met2] merged Regions (dbu)."""
    metal = [_merged(ly, c, *m) for m in _METALS]
    cuts = [_merged(ly, c, x) for x in _CUTS]
    net = [db.Region() for _ in metal]
    for k, p in seeds:
        net[k] += metal[k].interacting(db.Region(db.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1)))
    size = None
    while size != [r.area() for r in net]:
        size = [r.area() for r in net]
        for i, cut in enumerate(cuts):
            joined = cut.interacting(net[i]) + cut.interacting(net[i + 1])
            net[i] = (net[i] + metal[i].interacting(joined)).merged()
            net[i + 1] = (net[i + 1] + metal[i + 1].interacting(joined)).merged()
    return net


def net_met1(ly, c, pin):
    """The met1 (merged Region, dbu) of PIN's net in cell C (metal_net from its labels). A
    one-line error if PIN has no label on li1, met1 or met2."""
    seeds = [(k, p) for _, k, p in texts(ly, c, pin)]
    if not seeds:
        raise ToolError(f"{c.name} has no li1 or met1 label {pin}")
    return metal_net(ly, c, seeds)[1]


def rail_breaks(pair_gds, cell, gds):
    """Each supply text of CELL (GDS) on metal, placed on the pair's second copy: its metal
    in the pair (metal_net) must reach a text of its name on the first copy. Returns (how
    many rails, those that do not: e.g. "VGND at y = 5.44"). Magic's extraction joins two unconnected
    shapes of one label by name, and through wells and substrate tied to the rails by the
    cell's own taps: neither shows a rail of the second copy that does not meet the first's."""
    ly0, c0 = load_cell(gds, cell)
    w = cell_box(ly0, c0).width()
    ly, top = load_cell(pair_gds, cell + SUFFIX)
    first = [(n, j, q) for n, j, q in texts(ly, top) if q.x < w]     # the first copy's
    out, n = [], 0
    for name, k, p in texts(ly0, c0):
        if name not in SUPPLIES:
            continue
        n += 1
        net = metal_net(ly, top, [(k, db.Point(p.x + w, p.y))])
        if not any(n == name and net[j].interacting(db.Region(db.Box(q.x - 1, q.y - 1, q.x + 1, q.y + 1))).count()
                   for n, j, q in first):
            out.append(f"{name} at y = {p.y * ly0.dbu:g}")
    return n, out


def edge_stub(gds, cell, pin, side, depth=0.005):
    """The met1 of PIN's net (net_met1) that reaches the cell's SIDE ("left"/"right")
    edge: a Region (dbu) of it within DEPTH um of that edge, in the cell's coordinates, and
    the layout's dbu. A one-line error if it does not reach the edge."""
    ly, c = load_cell(gds, cell)
    box = cell_box(ly, c)
    try:
        net = net_met1(ly, c, pin)
    except ToolError as e:
        raise ToolError(f"{gds}: {e}") from None
    x = box.right if side == "right" else box.left
    step = round(depth / ly.dbu)
    strip = db.Box(x - step, box.bottom, x, box.top) if side == "right" else \
        db.Box(x, box.bottom, x + step, box.top)
    at_edge = net & db.Region(strip)
    if at_edge.is_empty() or at_edge.bbox().left != strip.left or at_edge.bbox().right != strip.right:
        raise ToolError(f"{gds}: {cell}'s {pin} has no met1 reaching its {side} edge")
    return at_edge, ly.dbu


# ---------------------------------------------------------------- schematic

def pair_schematic(schematic, cell, abut, ports, out):
    """Write OUT: .subckt CELL_pair of two instances of the hand schematic's CELL (read
    from SCHEMATIC by netgen first), OUT of the first on IN of the second. PORTS: the
    pair's (inputs, outputs). Returns OUT."""
    from .bench.transitions import subckt_pins
    pins = subckt_pins(schematic, cell)
    missing = [p for p in abut if p not in pins]
    if missing:
        raise ToolError(f"{schematic}: .subckt {cell} has no pin {missing[0]}")
    joined = f"{abut[0]}_0"
    supplies = [p for p in pins if p in SUPPLIES]
    lines = [f"* {cell}{SUFFIX}: two {cell} abutted, {abut[0]} of the first on {abut[1]} of "
             f"the second (net {joined}); written from {Path(schematic).name}'s pin list",
             f".subckt {cell}{SUFFIX} {' '.join([*ports[0], *ports[1], *supplies])}"]
    for k in (0, 1):
        lines.append(f"X{k} {' '.join(_net(k, p, abut, joined) for p in pins)} {cell}")
    lines += [f".ends {cell}{SUFFIX}", ""]
    write_atomic(out, "\n".join(lines))
    return Path(out)


def pair_lvs(layout, schematic, cell, abut, ports, rundir):
    """netgen's verdict on the extracted pair LAYOUT against the pair schematic, and the
    pair's devices against twice the hand schematic's, exactly: a list of problems, empty
    when they match."""
    from collections import Counter
    from .tools import netgen
    rundir = Path(rundir)
    sch = pair_schematic(schematic, cell, abut, ports, rundir / f"{cell}{SUFFIX}.spice")
    r = netgen.lvs(layout, cell + SUFFIX, sch, cell + SUFFIX, rundir / "lvs",
                   schematic_libs=(schematic,))
    lay = netgen.device_sizes(layout, cell + SUFFIX)
    want = Counter({k: 2 * v for k, v in netgen.device_sizes(schematic, cell).items()})
    sizes = []
    for side, a, b in (("pair schematic", want, lay), ("pair layout", lay, want)):
        extra = sorted((a - b).elements())
        if extra:
            model, w, l = extra[0]
            sizes.append(f"{side} {model} W={w:g} L={l:g} not in the other"
                         + (f" (and {len(extra) - 1} more)" if len(extra) > 1 else ""))
    return r.problems + sizes


# ---------------------------------------------------------------- function

def pair_verilog(verilog, cell, inputs, outputs, abut, out):
    """Write OUT: module CELL_pair, two instances of CELL's model (VERILOG), OUT of the
    first on IN of the second; its ports the pair's (pair_ports). Returns OUT."""
    ins, outs = pair_ports(inputs, outputs, abut)
    joined = f"{abut[0]}_0"
    ports = [f"    input  {p}" for p in ins] + [f"    output {p}" for p in outs]
    lines = [f"// {cell}{SUFFIX}: two {cell} abutted, {abut[0]} of the first on {abut[1]} of "
             "the second", "`timescale 1ns / 1ps", f"module {cell}{SUFFIX} (",
             ",\n".join(ports), ");", f"    wire {joined};"]
    for k in (0, 1):
        conn = ", ".join(f".{p}({_net(k, p, abut, joined)})" for p in (*inputs, *outputs))
        lines.append(f"    {cell} s{k} ({conn});")
    lines += ["endmodule", ""]
    write_atomic(out, "\n".join(lines))
    return Path(out)


def pair_model(verilog, cell, model, abut, rundir):
    """The pair's Model (views/logic.py): pair_verilog simulated in Icarus with CELL's model
    over all its input states."""
    from .views.logic import read_model
    rundir = Path(rundir)
    v = pair_verilog(verilog, cell, model.inputs, model.outputs, abut, rundir / f"{cell}{SUFFIX}.v")
    return read_model(v, cell + SUFFIX, rundir / "icarus", extra=(verilog,))


def gray_walk(n):
    """The reflected binary Gray code over N inputs: every one of the 2^N states once, each
    step moving one input. Every state is reached, held a full state time and compared
    settled, which is what a function is checked on (the cell's own bench takes every
    ordered pair of states, its delays and glitches); one walk of 2^N - 1 steps is the
    fewest transitions that visit them all."""
    return tuple(i ^ (i >> 1) for i in range(2 ** n))


# ---------------------------------------------------------------- verdict

@dataclass
class SimVerdict:
    states: int          # distinct input states sampled
    of: int              # input states the walk holds
    outputs: int
    wrong: list          # (state, output) on the wrong side of VDD/2 or not sampled; a
                         # state named by its inputs that are high ("all inputs low")
    far: list            # (state, output) further than the limit from its rail
    moving: list         # (state, output) still moving over the state's last quarter
    missing: int         # delays ngspice could not measure
    margin: float        # V, the worst distance from a rail
    limit: float         # V
    core_seconds: float
    runs: tuple = (1, 1)  # (runs done, runs of the walk): fewer when a failing run stopped it

    @property
    def ok(self):
        return (not (self.wrong or self.far or self.moving or self.missing)
                and self.states == self.of > 0 and self.runs[0] == self.runs[1])

    def figure(self):
        first = (self.wrong or self.far or self.moving or [None])[0]
        where = "" if first is None else f"; first {first[1]} at {first[0]}"
        done = "" if self.runs[0] == self.runs[1] else \
            f" (stopped after {self.runs[0]} of {self.runs[1]} runs)"
        return (f"{self.states} of {self.of} states x {self.outputs} outputs{done}: "
                f"{len(self.wrong)} wrong, {len(self.far)} past the swing margin, "
                f"{len(self.moving)} unsettled, {self.missing} delays missing{where}; swing "
                f"margin {self.margin * 1000:.1f} mV (limit {self.limit * 1000:.0f}), "
                f"{self.core_seconds:.0f} core-s")


def judge(r, limit, n_states, runs=(1, 1)):
    """The pair's verdict on the bench result R, per output per state: each of the walk's
    N_STATES states sampled on the side of VDD/2 the model expects, within LIMIT volts of
    its rail either way, settled (BenchResult's own terms, counted), and every delay
    measured; RUNS (done, of the walk) says whether the walk was run to its end."""
    wrong, far, moving = {}, {}, {}          # ordered sets: a run's first state repeats
    for s in r.states:
        bits = " ".join(p for p, b in s.inputs.items() if b) or "all inputs low"
        for o, e in s.expect.items():
            v = s.volts.get(o)
            if v is None or (v > s.vdd / 2) != bool(e):
                wrong[bits, o] = 1
            elif abs((s.vdd if e else 0.0) - v) > limit:
                far[bits, o] = 1
            if v is not None and o in s.early and abs(s.early[o] - v) > limit + 1e-9:
                moving[bits, o] = 1
    seen = {tuple(s.inputs.items()) for s in r.states}
    outs = len(r.states[0].expect) if r.states else 0
    return SimVerdict(len(seen), n_states, outs, list(wrong), list(far), list(moving),
                      len(r.missing), r.swing_margin, limit, r.core_seconds,
                      runs)


# ---------------------------------------------------------------- the check

@dataclass
class Target:
    """What the chain check needs of a cell: its name, GDS, hand schematic, Verilog model
    (file and Model), ABUT pins, the datasheet's swing margin (V) and its tt state time."""
    cell: str
    gds: Path
    schematic: Path
    verilog: Path
    model: object
    abut: tuple
    limit: float
    state_time: float
    build: Path

    @property
    def ports(self):
        return pair_ports(self.model.inputs, self.model.outputs, self.abut)


def target(cell, gds):
    """The chain Target of a registered cell with ABUT, from its module and views, or None
    for a cell without ABUT."""
    from . import cells, store
    from .bench.transitions import STATE_TIME
    mod = cells.circuit(cell)
    if not hasattr(mod, "ABUT"):
        return None
    p = store.paths(cell)
    m = store.model(cell)
    abut = abut_pins(mod.ABUT, m.inputs, m.outputs, mod.__file__)
    st = getattr(mod, "STATE_TIME", {}).get("tt", STATE_TIME)
    return Target(cell, Path(gds), p["schematic"], p["verilog"], m, abut,
                  store.swing_margin_mv(cell) / 1000, st, p["build"] / "chain")


def run_lvs(t, pair_gds, rundir):
    """Extract the pair (LVS form) and compare: (ok, figure)."""
    from .tools import magic
    rundir = Path(rundir)
    ext = magic.extract(pair_gds, t.cell + SUFFIX, rundir / "ext")
    problems = pair_lvs(ext, t.schematic, t.cell, t.abut, t.ports, rundir)
    rails, breaks = rail_breaks(pair_gds, t.cell, t.gds)
    problems += [f"{b} of the second copy does not meet the first's in metal" for b in breaks]
    return (not problems, f"match: two copies, {t.abut[0]}_0 on {t.abut[1]}_1; {rails} rails "
            "joined in metal" if not problems else "; ".join(problems)[:200])


def bench_walk(netlist, cell, functions, inputs, walk, state_time, limit, rundir, workers=1,
               progress=None):
    """WALK benched at tt in runs of at most CHUNK transitions (transitions.chunks), WORKERS
    at a time, one ngspice thread each. A run whose result fails (BenchResult.passes at
    LIMIT) fails the walk: the runs not started yet are cancelled. The bench runs without its
    reference drivers (a check of function: no input energy). Returns (the runs done,
    merged in walk order; (runs done, runs))."""
    from concurrent.futures import FIRST_COMPLETED, wait
    from .bench.transitions import chunks, merge, run_bench
    parts = chunks(walk)
    rundir = Path(rundir)

    def one(i):
        return run_bench(netlist, cell, "tt", rundir / f"run_{i:03d}", functions,
                         inputs=tuple(inputs), walk=parts[i], state_time=state_time,
                         reference=False, tstep=TSTEP)
    done = {}
    with Pool(max_workers=max(1, workers)) as ex:
        todo = {ex.submit(one, i): i for i in range(len(parts))}
        while todo:
            finished, _ = wait(todo, return_when=FIRST_COMPLETED)
            failed = False
            for f in finished:
                i = todo.pop(f)
                done[i] = f.result()
                failed |= not done[i].passes(limit)
                if progress:
                    progress(f"run {i + 1} of {len(parts)}: {len(parts[i]) - 1} transitions, "
                             f"{done[i].core_seconds:.0f} s, {'pass' if done[i].passes(limit) else 'FAIL'}")
            if failed:
                for f in todo:
                    f.cancel()
                todo = {f: i for f, i in todo.items() if not f.cancelled()}
    return merge([done[i] for i in sorted(done)]), (len(done), len(parts))



def run_sim(t, pair_gds, rundir, pair_mod=None, workers=1, progress=None):
    """Extract the pair with parasitic C and bench it at tt over the Gray walk of its
    inputs against the pair's model (bench_walk): (SimVerdict, BenchResult)."""
    from . import store
    from .tools import magic
    rundir = Path(rundir)
    pair_mod = pair_mod or pair_model(t.verilog, t.cell, t.model, t.abut, rundir / "model")
    walk = gray_walk(len(pair_mod.inputs))

    def make(folder):
        pex = magic.extract(pair_gds, t.cell + SUFFIX, folder / "pex", parasitics=True)
        deck = folder / "pex" / f"{t.cell}{SUFFIX}.rshunt.spice"
        deck.write_text(RSHUNT + "\n" + pex.read_text())
        return bench_walk(deck, t.cell + SUFFIX, pair_mod.functions(), pair_mod.inputs,
                          walk, t.state_time, t.limit, folder / "bench", workers, progress)
    # once per pair layout, model, state time and limit (the sign-off's abut step and the
    # tests share it, on any worker): the store's, or made in RUNDIR for a damaged pair
    folder, (r, runs) = store.artefact(
        "chain-sim", t.cell, make,
        params={"table": sorted(pair_mod.table.items()), "inputs": list(pair_mod.inputs),
                "state_time": t.state_time, "limit": t.limit},
        inputs=[pair_gds], tools=("magic", "ngspice"), here=rundir)
    r = dataclasses.replace(r, netlist=folder / "pex" / f"{t.cell}{SUFFIX}.pex.spice")
    return judge(r, t.limit, len(walk), runs), r


def signoff_parts(cell, gds, check):
    """The abut step's chain parts for CELL (none without ABUT): `abut.chain.lvs` and
    `abut.chain.sim`, each a callable returning [CHECK(name, ok, figure, error)]. The pair's
    layout and model are made here, in the calling thread (KLayout and Icarus); the parts
    run the tools. A pair that cannot be made is an error line for each."""
    from .tools import cores
    names = ("abut.chain.lvs", "abut.chain.sim")
    try:
        t = target(cell, gds)
        if t is None:
            return []
        pair = pair_layout(gds, cell, t.build / f"{cell}{SUFFIX}.gds", t.abut)
        pm = pair_model(t.verilog, cell, t.model, t.abut, t.build / "model")
    except ToolError as e:
        return [lambda n=n, e=e: [check(n, False, f"error: {e}", True)] for n in names]

    def lvs():
        ok, fig = run_lvs(t, pair, t.build / "lvs")
        return [check(names[0], ok, fig)]

    def sim():
        v, _ = run_sim(t, pair, t.build / "sim", pm, workers=cores())
        return [check(names[1], v.ok, v.figure())]

    def guarded(name, part):
        try:
            return part()
        except ToolError as e:
            return [check(name, False, f"error: {e}", True)]
    return [lambda: guarded(names[0], lvs), lambda: guarded(names[1], sim)]
