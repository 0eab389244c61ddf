"""A circuit of many stages (cells.CIRCUITS: af_cmp42_1) beside its references on the whole
bench: reports/CELL.md and, for the independent re-simulation, reports/CELL.json.

    afslice report CELL    (a circuit)

The circuit is its hand schematic at the widths it states, with the sizing's estimate of
the layout's parasitics (sizing.variant, sizing.stage_wiring); once it is drawn (cells.CELLS)
its layout too, extracted with parasitic C as the sign-off extracts it. The references are
built by command (bench/references.py): (A) the flow's synthesis of the slice's RTL from the
kit's extracted cells, (B) two chained kit fa_1, (C) today's drawn cells composed. All are
benched at tt and at ss over every ordered pair of the input states, one netlist a run.

A drawn circuit's report also gives the slowdown from schematic to extraction: its worst
delay extracted against the bare hand schematic's (no parasitics at all) on the same bench,
the same for each reference that has a counterpart without parasitics (references.
UNEXTRACTED: (B) from the kit's own netlist), and for each cell its stages are cut from,
their kit cells and the references' kit cells, alone on the paper's bench.
"""
import json
import math
import threading
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, cells, sizing
from . import store
from .bench import kitcells, references
from .bench import transitions as tb
from .cells.row import HEIGHT, SITE
from .tools import Pool, ToolError, cores, write_atomic

CORNERS = ("tt", "ss")
REFS = {"A": "(A) the flow's synthesis", "B": "(B) two kit fa_1", "C": "(C) today's cells composed"}
DRAWN = "drawn"              # the drawn circuit's key
BARE = "_bare"               # suffix of the key of a netlist's counterpart without parasitics


def netlist(cell, work):
    """The hand schematic at its stated widths, with estimated parasitics."""
    mod = cells.circuit(cell)
    sch = store.paths(cell)["schematic"]
    devices = sizing.schematic_devices(sch, cell)
    caps = sizing.stage_wiring(mod, devices, sch)
    Path(work).mkdir(parents=True, exist_ok=True)
    return sizing.variant(cell, devices, sizing.schematic_widths(devices), caps,
                          Path(work) / f"{cell}_estimated.spice", sch), len(devices)


def area_estimate(cell, n_devices):
    """(um^2, how): the drawn cells' sites per transistor, times the circuit's transistors,
    in two rows of the row template (the slice is double height)."""
    drawn = [cells.get(c) for c in sorted({c for c, _ in cells.circuit(cell).STAGES.values()})]
    sites = sum(round(m.width() / SITE) for m in drawn)
    devs = sum(len(sizing.schematic_devices(store.paths(m.NAME)["schematic"], m.NAME)) for m in drawn)
    per_row = math.ceil(n_devices * sites / devs / 2)
    area = per_row * SITE * 2 * HEIGHT
    how = (f"{n_devices} transistors at the drawn {', '.join(m.NAME for m in drawn)}'s {sites} sites "
           f"for {devs} transistors, in two rows of {per_row} sites ({per_row} x {SITE} um x "
           f"2 x {HEIGHT} um)")
    return area, how


@dataclass
class Netlist:
    key: str                 # "slice", "drawn", "A", "B", "C"; "slice_bare", "B_bare"
    label: str
    spice: Path
    cell: str
    area: float
    cells: dict
    of: str = None           # a counterpart without parasitics: the key it is the schematic of


@dataclass
class CellSlowdown:
    """One cell alone on the paper's bench, from its netlist without parasitics and from its
    extraction with parasitic C: results {(corner, "bare" or "extracted"): BenchResult}."""
    cell: str
    inputs: tuple
    outputs: tuple
    results: dict = field(default_factory=dict)

    @property
    def label(self):
        return self.cell.replace(references.KIT, "kit ")


@dataclass
class Comparison:
    cell: str
    netlists: list           # [Netlist]
    results: dict            # (corner, key) -> BenchResult over the whole walk
    area_how: str
    slowdowns: list = field(default_factory=list)    # [CellSlowdown]

    def ratio(self, corner, key, ref, figure):
        a, b = self.results[(corner, key)], self.results[(corner, ref)]
        return figure(a, self.netlist(key)) / figure(b, self.netlist(ref))

    def netlist(self, key):
        return next(n for n in self.netlists if n.key == key)

    @property
    def compared(self):
        """The netlists of the comparison's tables (not the counterparts without parasitics)."""
        return [n for n in self.netlists if n.of is None]

    @property
    def bare(self):
        """[(netlist, its counterpart without parasitics)], the drawn circuit's first."""
        return [(self.netlist(n.of), n) for n in self.netlists if n.of is not None]


def delay(r, n=None):
    return r.worst_delay


def energy(r, n=None):
    """Energy per transition, own supply and drawn from the drivers (J)."""
    return r.energy + r.input_energy


def area(r, n):
    return n.area


def is_circuit(cell):
    """A cell of many stages (its module maps them: STAGES), drawn or not: its report is
    this module's, beside its references."""
    return hasattr(cells.circuit(cell), "STAGES")


def _kept(netlist, work):
    """A copy of NETLIST in WORK: a sign-off run beside a long comparison re-extracts into
    the same build folder (and removes the old file first)."""
    out = Path(work) / Path(netlist).name
    out.parent.mkdir(parents=True, exist_ok=True)
    write_atomic(out, Path(netlist).read_text())
    return out


def drawn(cell, work):
    """The drawn circuit (cells.CELLS) as the sign-off extracts it, with parasitic C (a copy
    in WORK): its Netlist, area the cell's (width x its rows' height); None for a circuit
    not drawn yet."""
    if cell not in cells.CELLS:
        return None
    mod = cells.get(cell)
    spice = _kept(store.extracted(cell, store.build_gds(cell), parasitics=True), work)
    return Netlist(DRAWN, f"**{cell}** drawn (Magic extraction, parasitic C)", spice, cell,
                   mod.area(), {cell: 1})


def slowdown_cells(cell, refs):
    """The cells benched alone from schematic and extraction: the drawn cells the circuit's
    stages are cut from, the kit cells of each one's first comparison group, and the kit
    cells of each reference that has a counterpart without parasitics (REFS: {key: ref})."""
    ours = sorted({c for c, _ in cells.circuit(cell).STAGES.values()})
    kit = [k for c in ours for k in cells.get(c).KIT_COMPARE[0]]
    kit += [k for key in references.UNEXTRACTED for k in refs[key].cells]
    return list(dict.fromkeys(ours + kit))


def cell_netlists(name, work):
    """(netlist without parasitics, extraction with parasitic C, inputs, outputs) of one
    cell: the library's hand schematic and its drawn layout extracted, or the kit's own
    netlist and the kit GDS extracted with the project's recipe."""
    from .views.logic import kit_model
    if name.startswith(references.KIT):
        m = kit_model(name, Path(work) / "model")
        return (kitcells.kit_netlist_cell(name, Path(work) / "kitnet"),
                kitcells.extract_kit_cell(name, Path(work) / "ext"), tuple(m.inputs), m.functions())
    ins, outs = store.bench_outputs(name)
    return (store.paths(name)["schematic"], _kept(references.drawn_extracted(name), work), tuple(ins), outs)


def _verdict(r, limit, what, corner):
    if not r.passes(limit):
        why = ("state too short" if r.unsettled(limit) else
               "wrong logic" if not r.functional else "swing")
        raise ToolError(f"{what} fails the bench at {corner} ({why})")


def run(cell, work=None, progress=print, walk=None):
    """Bench the circuit (its schematic with estimated parasitics and, once drawn, its
    extraction) and its references at CORNERS over the whole walk (WALK: a shorter one, to
    try a change); every netlist must hold the bench's verdict (function, swing, settled in
    its state) at each. A drawn circuit also benches its bare schematic, the references'
    counterparts without parasitics and the slowdown cells alone (slowdown_cells)."""
    mod = cells.circuit(cell)
    work = Path(work or BUILD / cell / "compare")
    ins, outs = store.bench_outputs(cell)
    limit = store.swing_margin_mv(cell) / 1000
    walk = tuple(walk or tb.sequence(len(ins)))
    spice, n_dev = netlist(cell, work)
    est, how = area_estimate(cell, n_dev)
    nets = [Netlist("slice", f"**{cell}** (schematic, estimated parasitics)", spice, cell, est,
                    {cell: 1})]
    art = drawn(cell, work / "drawn")
    nets += [art] if art else []
    refs = references.references(work / "refs")
    for key, ref in refs.items():
        nets.append(Netlist(key, REFS[key], ref.spice, ref.cell, ref.area, ref.cells))
    slow = []
    if art:
        nets.append(Netlist("slice" + BARE, f"{cell} (hand schematic, no parasitics)",
                            store.paths(cell)["schematic"], cell, est, {cell: 1}, of=DRAWN))
        for key, build in references.UNEXTRACTED.items():
            ref = build(work / "refs")
            nets.append(Netlist(key + BARE, f"{REFS[key]} (kit netlist, no parasitics)", ref.spice,
                                ref.cell, ref.area, ref.cells, of=key))
        for c in slowdown_cells(cell, refs):
            bare, ext, c_ins, c_outs = cell_netlists(c, work / "cells" / c)
            slow.append((CellSlowdown(c, c_ins, tuple(c_outs)), bare, ext, c_outs))
    buf = kitcells.extract_kit_cell("sky130_fd_sc_hd__buf_1", work / "buf_1")
    # every netlist at every corner side by side, each chunk one ngspice run holding one of
    # the cores (a shared semaphore): no run waits on a netlist's last chunk while cores idle
    slots = threading.Semaphore(cores())
    n_chunks = len(tb.chunks(walk))

    def one(job):
        corner, n = job
        return tb.run_benches([(n.spice, n.cell)], corner, work / corner / n.key, outs,
                              tuple(ins), buf, walk=walk, state_time=mod.STATE_TIME[corner],
                              workers=n_chunks, slots=slots,
                              progress=lambda line: progress(f"{cell}: {n.key} {line}"))[0]

    def alone(job):
        corner, (cs, bare, ext, c_outs) = job
        return tb.run_benches([(bare, cs.cell), (ext, cs.cell)], corner,
                              work / corner / "cells" / cs.cell, c_outs, cs.inputs, buf,
                              slots=slots)
    jobs = [(corner, n) for corner in CORNERS for n in nets]
    cjobs = [(corner, x) for corner in CORNERS for x in slow]
    with Pool(max_workers=len(jobs) + len(cjobs)) as ex:
        got = ex.map(one, jobs)
        cgot = ex.map(alone, cjobs)
        got, cgot = list(got), list(cgot)
    results = {}
    for (corner, n), r in zip(jobs, got):
        _verdict(r, limit, f"{n.spice}: {n.label}", corner)
        results[(corner, n.key)] = r
        progress(f"{cell}: {n.key} at {corner}: worst delay {r.worst_delay * 1e12:.1f} ps, "
                 f"energy {r.energy * 1e15:.2f} + {r.input_energy * 1e15:.2f} fJ, "
                 f"{r.core_seconds:.0f} core-s")
    for (corner, (cs, bare, ext, _)), pair in zip(cjobs, cgot):
        for kind, path, r in zip(("bare", "extracted"), (bare, ext), pair):
            _verdict(r, limit, f"{path}: {cs.label}", corner)
            cs.results[(corner, kind)] = r
    return Comparison(cell, nets, results, how, [x[0] for x in slow])


def _bits(state):
    return "".join(str(v) for v in state.values())


def _worst_arcs(r, outputs):
    out = {}
    for o in outputs:
        d, t, p = r.worst(o)
        out[o] = {"from": _bits(t.start), "to": _bits(t.end), "input": p, "delay": d}
    return out


def figures(c):
    """What reports/CELL.json holds per corner and netlist: its top subckt, area and supply,
    the state time, energy per transition (own, drivers), each chunk's transitions and
    energies, and each output's worst arc (from, to, input, delay); under "cells", per
    corner each slowdown cell's inputs (the first the most significant bit of a state),
    outputs, and per netlist ("bare", "extracted") its worst arcs and energies."""
    out = {}
    for (corner, key), r in c.results.items():
        out.setdefault(corner, {})[key] = {
            "spice_cell": c.netlist(key).cell, "area": c.netlist(key).area, "vdd": r.vdd,
            "state_time": r.state_time,
            "energy": r.energy, "input_energy": r.input_energy,
            "chunks": [list(ch) for ch in r.chunks],
            "worst": _worst_arcs(r, store.bench_outputs(c.cell)[1])}
    for cs in c.slowdowns:
        for (corner, kind), r in cs.results.items():
            one = out.setdefault("cells", {}).setdefault(corner, {}).setdefault(
                cs.cell, {"inputs": list(cs.inputs), "outputs": list(cs.outputs)})
            one[kind] = {"vdd": r.vdd, "state_time": r.state_time, "transitions": len(r.transitions),
                         "energy": r.energy, "input_energy": r.input_energy,
                         "worst": _worst_arcs(r, cs.outputs)}
    return out


def report_path(cell):
    return ROOT / "reports" / f"{cell}.md"


def _ratios(c, corner, key, ref):
    return {"area": c.ratio(corner, key, ref, area),
            "worst delay": c.ratio(corner, key, ref, delay),
            "energy own": c.ratio(corner, key, ref, lambda r, n: r.energy),
            "energy": c.ratio(corner, key, ref, energy),
            "PDP": c.ratio(corner, key, ref, lambda r, n: r.pdp),
            "PDP both": c.ratio(corner, key, ref, lambda r, n: r.pdp_total)}


def who(c, key):
    """How a ratio line names netlist KEY: the cell (its schematic), or the cell drawn."""
    return c.cell if key == "slice" else f"{c.cell} {key}"


def _slowdown_lines(c):
    """The section comparing each netlist's worst delay from its schematic (no parasitics)
    with its extraction's."""
    n_tr = len(c.results[(CORNERS[0], "slice")].transitions)
    head = ("| Netlist | Bench | " + " | ".join(
        f"Schematic {k} (ps) | Extracted {k} (ps) | {k}" for k in CORNERS) + " |")
    lines = ["## From schematic to extraction", "",
             "Each netlist's worst delay from its schematic with no parasitics at all (the hand",
             "schematic as written; a kit cell's own netlist in the kit's spice folder, devices only)",
             "and from its layout extracted with parasitic C (Magic, the sign-off's recipe; the kit",
             "cells from the kit GDS with the same recipe), and the ratio extracted / schematic. The",
             f"slice and (B) on the bench above ({n_tr} transitions; (B) extracted carries its",
             f"{cells.circuit(c.cell).ROUTE_C * 1e15:.1f} fF route on S1, its kit-netlist form none);",
             "each cell alone on the paper's bench (every ordered pair of its input states, "
             f"{tb.STATE_TIME * 1e9:g} ns a",
             "state, the same extracted kit buf_1 drivers and loads).", "",
             head, "|---|---|" + "---|---|---|" * len(CORNERS)]
    for n, bare in c.bare:
        cols = []
        for k in CORNERS:
            s, e = c.results[(k, bare.key)].worst_delay, c.results[(k, n.key)].worst_delay
            cols.append(f"{s * 1e12:.1f} | {e * 1e12:.1f} | x{e / s:.2f}")
        name = f"**{c.cell}** drawn" if n.key == DRAWN else n.label
        lines.append(f"| {name} | {len(c.results[(CORNERS[0], n.key)].transitions)} transitions | "
                     + " | ".join(cols) + " |")
    for cs in c.slowdowns:
        cols = []
        for k in CORNERS:
            s, e = cs.results[(k, "bare")].worst_delay, cs.results[(k, "extracted")].worst_delay
            cols.append(f"{s * 1e12:.1f} | {e * 1e12:.1f} | x{e / s:.2f}")
        lines.append(f"| {cs.label} | {len(cs.results[(CORNERS[0], 'bare')].transitions)} "
                     f"transitions | " + " | ".join(cols) + " |")
    est = ", ".join(f"{k} x{c.results[(k, DRAWN)].worst_delay / c.results[(k, 'slice')].worst_delay:.2f}"
                    for k in CORNERS)
    lines += ["", f"The drawn slice's worst delay against its schematic with the sizing's estimate "
              f"of the parasitics (the first rows above): {est}.", ""]
    return lines


def write_report(c, out=None):
    mod = cells.circuit(c.cell)
    outs = list(store.bench_outputs(c.cell)[1])
    ins = store.bench_outputs(c.cell)[0]
    n_tr = len(c.results[(CORNERS[0], "slice")].transitions)
    n_runs = len(c.results[(CORNERS[0], "slice")].chunks)
    states = 2 ** len(ins)
    walk = (f"every ordered pair of the {states} states of {' '.join(ins)} ({n_tr} transitions)"
            if n_tr == states * (states - 1) else
            f"{n_tr} transitions of the walk over every ordered pair of the {states} states of "
            f"{' '.join(ins)} (a part of it)")
    lines = [
        f"# {c.cell}: the circuit beside the synthesised slice", "",
        f"Generated by `afslice report {c.cell}` (src/afslice/circuit.py). The paper's bench",
        f"widened to {len(ins)} inputs: {walk}, each input driven by an extracted kit buf_1",
        "through a 50 ps source edge, each output loaded by one; chunks of at most "
        f"{tb.CHUNK} transitions, each from the DC point of its first state. Delays run from an",
        "input pin's 50 % crossing to the output's last 50 % crossing in the state. Energy per",
        "transition: the netlist's own supply, and what the drivers' supply delivers with the",
        "netlist on their outputs less what the same drivers draw driving nothing. PDP: worst",
        "delay x average power (the paper's figure, own supply; both: own + drivers).", "",
        f"- **{c.cell}**: the hand schematic (views/spice/{c.cell}.spice) at its widths, with the",
        f"  sizing's parasitic estimate (reports/{c.cell}_sizing.md): diffusion from the row",
        "  template, per net the wiring of the drawn cells its stages are cut from, and "
        f"{mod.ROUTE_C * 1e15:.1f} fF",
        "  on each net joining two or more stages. Area estimated: " + c.area_how + ".",
    ]
    if any(n.key == DRAWN for n in c.netlists):
        m = cells.get(c.cell)
        rows = getattr(m, "ROWS", 1)
        lines.append(f"- **{c.cell}** drawn: its layout (`afslice signoff {c.cell}` draws it) "
                     "extracted by Magic with parasitic C, as the sign-off extracts it. Area: "
                     f"{m.width():g} um x {rows} x {HEIGHT} um ({round(m.width() / SITE)} sites, "
                     f"{rows} rows).")
    for n in c.compared:
        if n.key in REFS:
            used = ", ".join(f"{k.replace('sky130_fd_sc_hd__', '')} x{v}" for k, v in sorted(n.cells.items()))
            lines.append(f"- {n.label}: {used}; extracted cells, {mod.ROUTE_C * 1e15:.1f} fF on each "
                         "net joining two or more cells.")
    lines.append("")
    for corner in CORNERS:
        r0 = c.results[(corner, "slice")]
        lines += [f"## {corner} ({r0.vdd:.2f} V, {r0.state_time * 1e9:g} ns a state)", "",
                  "| Netlist | Area (um²) | " + " | ".join(f"{o} worst (ps)" for o in outs)
                  + " | Worst delay (ps) | Energy own (fJ) | From drivers (fJ) | PDP (fJ) | "
                  "PDP both (fJ) |", "|---|" + "---|" * (len(outs) + 6)]
        for n in c.compared:
            r = c.results[(corner, n.key)]
            lines.append(
                f"| {n.label} | {n.area:.2f} | "
                + " | ".join(f"{r.worst(o)[0] * 1e12:.1f}" for o in outs)
                + f" | {r.worst_delay * 1e12:.1f} | {r.energy * 1e15:.2f} | "
                f"{r.input_energy * 1e15:.2f} | {r.pdp * 1e15:.3f} | {r.pdp_total * 1e15:.3f} |")
        lines.append("")
        for key in [n.key for n in c.compared if n.key not in REFS]:
            for ref in ("A", "B"):
                lines.append(f"{who(c, key)} against {REFS[ref]} at {corner}: "
                             + ", ".join(f"{k} x{v:.2f}" for k, v in _ratios(c, corner, key, ref).items())
                             + ".")
                lines.append("")
    if c.bare:
        lines += _slowdown_lines(c)
    lines += ["## Worst arcs", "",
              "Each output's slowest arc (input states X1 X2 X3 X4 CIN before -> after, the input "
              "it is timed from):", "",
              "| Corner | Netlist | " + " | ".join(outs) + " |", "|---|---|" + "---|" * len(outs)]
    for corner in CORNERS:
        for n in c.netlists:
            r = c.results[(corner, n.key)]
            cols = []
            for o in outs:
                d, t, p = r.worst(o)
                cols.append(f"{_bits(t.start)} -> {_bits(t.end)} from {p}: {d * 1e12:.1f} ps")
            lines.append(f"| {corner} | {n.key} | " + " | ".join(cols) + " |")
    lines += ["", "## The bench's cost", "",
              "ngspice's core-seconds per netlist and corner over the walk (one thread and "
              f"one netlist a run, {n_runs} run{'s' if n_runs != 1 else ''}):", "",
              "| Netlist | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in c.netlists:
        lines.append(f"| {n.key} | " + " | ".join(
            f"{c.results[(corner, n.key)].core_seconds:.0f}" for corner in CORNERS) + " |")
    if c.slowdowns:
        lines.append("| the cells alone (both netlists of each, one run a cell) | " + " | ".join(
            f"{sum(r.core_seconds for cs in c.slowdowns for (k, _), r in cs.results.items() if k == corner):.0f}"
            for corner in CORNERS) + " |")
    total = sum(r.core_seconds for r in c.results.values()) + sum(
        r.core_seconds for cs in c.slowdowns for r in cs.results.values())
    lines += ["", f"In all {total:.0f} core-seconds.", ""]
    out = Path(out or report_path(c.cell))
    write_atomic(out, "\n".join(lines))
    write_atomic(out.with_suffix(".json"), json.dumps(figures(c), indent=1, sort_keys=True) + "\n")
    return out
