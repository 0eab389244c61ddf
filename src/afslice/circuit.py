"""A circuit of many stages (cells.CIRCUITS: af_cmp42_1) beside its references on the whole
bench: reports/CELL.md and, for the independent re-simulation, reports/CELL.json.

    afslice report CELL    (a circuit)

The circuit is its hand schematic at the widths it states, with the sizing's estimate of
the layout's parasitics (sizing.variant, sizing.stage_wiring). The references are built by
command (bench/references.py): (A) the flow's synthesis of the slice's RTL from the kit's
extracted cells, (B) two chained kit fa_1, (C) today's drawn cells composed. All four are
benched at tt and at ss over every ordered pair of the input states, one netlist a run.
"""
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, cells, sizing
from . import signoff as so
from .bench import kitcells, references
from .bench import transitions as tb
from .cells.row import HEIGHT, SITE
from .tools import ToolError, cores, write_atomic

CORNERS = ("tt", "ss")
REFS = {"A": "(A) the flow's synthesis", "B": "(B) two kit fa_1", "C": "(C) today's cells composed"}


def netlist(cell, work):
    """The hand schematic at its stated widths, with estimated parasitics."""
    mod = cells.circuit(cell)
    sch = so.paths(cell)["schematic"]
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
    devs = sum(len(sizing.schematic_devices(so.paths(m.NAME)["schematic"], m.NAME)) for m in drawn)
    per_row = math.ceil(n_devices * sites / devs / 2)
    area = per_row * SITE * 2 * HEIGHT
    how = (f"{n_devices} transistors at the drawn {', '.join(m.NAME for m in drawn)}'s {sites} sites "
           f"for {devs} transistors, in two rows of {per_row} sites ({per_row} x {SITE} um x "
           f"2 x {HEIGHT} um)")
    return area, how


@dataclass
class Netlist:
    key: str                 # "slice", "A", "B", "C"
    label: str
    spice: Path
    cell: str
    area: float
    cells: dict


@dataclass
class Comparison:
    cell: str
    netlists: list           # [Netlist]
    results: dict            # (corner, key) -> BenchResult over the whole walk
    area_how: str

    def ratio(self, corner, key, ref, figure):
        a, b = self.results[(corner, key)], self.results[(corner, ref)]
        return figure(a, self.netlist(key)) / figure(b, self.netlist(ref))

    def netlist(self, key):
        return next(n for n in self.netlists if n.key == key)


def delay(r, n=None):
    return r.worst_delay


def energy(r, n=None):
    """Energy per transition, own supply and drawn from the drivers (J)."""
    return r.energy + r.input_energy


def area(r, n):
    return n.area


def run(cell, work=None, progress=print):
    """Bench the circuit and its references at CORNERS over the whole walk; every netlist
    must hold the bench's verdict (function, swing, settled in its state) at each."""
    mod = cells.circuit(cell)
    work = Path(work or BUILD / cell / "compare")
    ins, outs = so.bench_outputs(cell)
    limit = so.swing_margin_mv(cell) / 1000
    spice, n_dev = netlist(cell, work)
    est, how = area_estimate(cell, n_dev)
    nets = [Netlist("slice", f"**{cell}** (schematic, estimated parasitics)", spice, cell, est,
                    {cell: 1})]
    for key, ref in references.references(work / "refs").items():
        nets.append(Netlist(key, REFS[key], ref.spice, ref.cell, ref.area, ref.cells))
    buf = kitcells.extract_kit_cell("sky130_fd_sc_hd__buf_1", work / "buf_1")
    results = {}
    for corner in CORNERS:
        # one netlist a run: a run's time step follows every copy's edges, so four copies
        # in one run take longer than four runs of one (BATCH in the cell module)
        def one(n):
            return tb.run_benches([(n.spice, n.cell)], corner, work / corner / n.key, outs,
                                  tuple(ins), buf, walk=tb.sequence(len(ins)),
                                  state_time=mod.STATE_TIME[corner],
                                  workers=max(1, cores() // len(nets)),
                                  progress=lambda line: progress(f"{cell}: {n.key} {line}"))[0]
        with ThreadPoolExecutor(max_workers=len(nets)) as ex:
            got = list(ex.map(one, nets))
        for n, r in zip(nets, got):
            if not r.passes(limit):
                why = ("state too short" if r.unsettled(limit) else
                       "wrong logic" if not r.functional else "swing")
                raise ToolError(f"{n.spice}: {n.label} fails the bench at {corner} ({why})")
            results[(corner, n.key)] = r
            progress(f"{cell}: {n.key} at {corner}: worst delay {r.worst_delay * 1e12:.1f} ps, "
                     f"energy {r.energy * 1e15:.2f} + {r.input_energy * 1e15:.2f} fJ, "
                     f"{r.core_seconds:.0f} core-s")
    return Comparison(cell, nets, results, how)


def _bits(state):
    return "".join(str(v) for v in state.values())


def figures(c):
    """What reports/CELL.json holds per corner and netlist: its top subckt, area and supply,
    the state time, energy per transition (own, drivers), each chunk's transitions and
    energies, and each output's worst arc (from, to, input, delay)."""
    out = {}
    for (corner, key), r in c.results.items():
        worst = {}
        for o in so.bench_outputs(c.cell)[1]:
            d, t, p = r.worst(o)
            worst[o] = {"from": _bits(t.start), "to": _bits(t.end), "input": p, "delay": d}
        out.setdefault(corner, {})[key] = {
            "spice_cell": c.netlist(key).cell, "area": c.netlist(key).area, "vdd": r.vdd,
            "state_time": r.state_time,
            "energy": r.energy, "input_energy": r.input_energy,
            "chunks": [list(ch) for ch in r.chunks], "worst": worst}
    return out


def report_path(cell):
    return ROOT / "reports" / f"{cell}.md"


def write_report(c, out=None):
    mod = cells.circuit(c.cell)
    outs = list(so.bench_outputs(c.cell)[1])
    ins = so.bench_outputs(c.cell)[0]
    n_tr = 2 ** len(ins) * (2 ** len(ins) - 1)
    lines = [
        f"# {c.cell}: the circuit beside the synthesised slice", "",
        f"Generated by `afslice report {c.cell}` (src/afslice/circuit.py). The paper's bench",
        f"widened to {len(ins)} inputs: every ordered pair of the {2 ** len(ins)} states of "
        f"{' '.join(ins)} ({n_tr} transitions), each input driven by an extracted kit buf_1",
        "through a 50 ps source edge, each output loaded by one; chunks of at most "
        f"{tb.CHUNK} transitions, each from the DC point of its first state. Delays run from an",
        "input pin's 50 % crossing to the output's last 50 % crossing in the state. Energy per",
        "transition: the netlist's own supply, and what the drivers' supply delivers with the",
        "netlist on their outputs less what the same drivers draw driving nothing. PDP: worst",
        "delay x average power (the paper's figure, own supply; both: own + drivers).", "",
        f"- **{c.cell}**: the hand schematic (views/spice/{c.cell}.spice) at its widths, with the",
        "  sizing's parasitic estimate (reports/af_cmp42_1_sizing.md): diffusion from the row",
        "  template, per net the wiring of the drawn cells its stages are cut from, and "
        f"{mod.ROUTE_C * 1e15:.1f} fF",
        "  on each net joining two or more stages. Area estimated: " + c.area_how + ".",
    ]
    for n in c.netlists[1:]:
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
        for n in c.netlists:
            r = c.results[(corner, n.key)]
            lines.append(
                f"| {n.label} | {n.area:.2f} | "
                + " | ".join(f"{r.worst(o)[0] * 1e12:.1f}" for o in outs)
                + f" | {r.worst_delay * 1e12:.1f} | {r.energy * 1e15:.2f} | "
                f"{r.input_energy * 1e15:.2f} | {r.pdp * 1e15:.3f} | {r.pdp_total * 1e15:.3f} |")
        lines.append("")
        for ref in ("A", "B"):
            ratios = {"area": c.ratio(corner, "slice", ref, area),
                      "worst delay": c.ratio(corner, "slice", ref, delay),
                      "energy own": c.ratio(corner, "slice", ref, lambda r, n: r.energy),
                      "energy": c.ratio(corner, "slice", ref, energy),
                      "PDP": c.ratio(corner, "slice", ref, lambda r, n: r.pdp),
                      "PDP both": c.ratio(corner, "slice", ref, lambda r, n: r.pdp_total)}
            lines.append(f"{c.cell} against {REFS[ref]} at {corner}: "
                         + ", ".join(f"{k} x{v:.2f}" for k, v in ratios.items()) + ".")
            lines.append("")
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
              "ngspice's core-seconds per netlist and corner over the whole walk (one thread and "
              "one netlist a run, 18 runs):", "",
              "| Netlist | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for n in c.netlists:
        lines.append(f"| {n.key} | " + " | ".join(
            f"{c.results[(corner, n.key)].core_seconds:.0f}" for corner in CORNERS) + " |")
    out = Path(out or report_path(c.cell))
    write_atomic(out, "\n".join(lines) + "\n")
    write_atomic(out.with_suffix(".json"), json.dumps(figures(c), indent=1, sort_keys=True) + "\n")
    return out
