"""Transistor sizing for minimum PDP: the paper's bench on the hand schematic over a
committed grid of widths, then a local refinement around the best points.

    afslice size CELL    -> reports/CELL_sizing.md

The cell registers its sizing groups and grid (SIZING in its module): each group names
devices of the hand schematic (views/spice/CELL.spice) and lists the widths it tries, one
per device, from the kit's minimum width up. Widths above a device's largest single
finger (finger_max, what fits a device row of the row template) are benched as two equal
fingers. The chosen point must also be one the cell's drawing holds (misfit() in its
module finds nothing): other points are benched and listed, to show what they would buy,
but not chosen.

So that the ranking holds after layout, each variant netlist carries an estimate of the
layout's parasitics: diffusion areas and perimeters from the row template (a source/drain
strip shared with a neighbouring device of the same type gets half a contacted strip, an
end strip a whole one), and on every signal net the wiring capacitance taken from a
Magic extraction of the drawn cell (every C line that touches the net, lumped to ground).

Points are benched at tt (the kit's extracted buf_1 drive and load, as the report does),
many copies to an ngspice run and one run per core. A point that loses function or full
swing (the datasheet's margin) at any of the datasheet's corners is rejected, not ranked:
candidates are checked at every corner in rank order before they are listed or chosen.
"""
import itertools
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, ROOT, cells
from . import store
from .bench import kitcells
from .bench import transitions as tb
from .bench.transitions import Energy, run_benches
from .cells.row import MIN_WIDTH, finger_max
from .tech.rules import d
from .tools import Pool, ToolError, cores, write_atomic

BATCH = 16            # bench copies per ngspice run: the models load once for all of them
REFINE_ROUNDS = 3     # local refinement: rounds of one-step moves, a fixed count
REFINE_STEP = 0.05    # um, the refinement's width step (10 grid steps)
REFINE_FROM = 3       # refinement starts from this many best grid points
LIST = 8              # best points listed in the report, by PDP and by delay
SUPPLY = {"VPWR", "VGND", "VPB", "VNB"}


@dataclass
class Device:
    name: str
    kind: str            # "n" or "p"
    nets: tuple          # (d, g, s, b)
    line: str            # the schematic's line, with w= to be replaced


def schematic_devices(spice, cell):
    """Devices of CELL's .subckt in the hand schematic SPICE: name, type, nets."""
    text = re.sub(r"\n\+", " ", Path(spice).read_text())
    m = re.search(rf"^\.subckt\s+{cell}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise ToolError(f"{spice}: no .subckt {cell}")
    devs = []
    for line in m.group(1).splitlines():
        tok = line.split()
        if not tok or not tok[0].upper().startswith("X") or "sky130_fd_pr__" not in line:
            continue
        kind = "n" if "nfet" in tok[5] else "p"
        devs.append(Device(tok[0], kind, tuple(tok[1:5]), line))
    return devs


def wiring_caps(pex, devices):
    """Wiring capacitance (F) per signal net of the schematic, from a Magic extraction with
    parasitic C: each C line adds its value to both of its nets. Internal nets, which Magic
    names by position (a_211_317#), are matched to the schematic's by the devices on them
    (type, terminal role and their other terminals' pin names), and must match one to one."""
    text = re.sub(r"\n\+", " ", Path(pex).read_text())
    caps, ext_devs = {}, []
    for line in text.splitlines():
        tok = line.split()
        if not tok:
            continue
        if tok[0].upper().startswith("C") and len(tok) >= 4:
            v = _farads(tok[3])
            for n in tok[1:3]:
                caps[n] = caps.get(n, 0.0) + v
        elif tok[0].upper().startswith("X") and "sky130_fd_pr__" in line:
            ext_devs.append(("n" if "nfet" in tok[5] else "p", tuple(tok[1:5])))

    def signature(devs, net, known):
        """The devices on NET: type, role (gate or source/drain) and the device's other
        terminals where both netlists name them (pins, supplies), so that two nets on the
        same kinds of devices (af_mux2_1's SN and MN) still differ."""
        sig = []
        for kind, (dn, g, s, b) in devs:
            for role, on, others in (("g", g == net, (dn, s)), ("sd", dn == net, (g, s)),
                                     ("sd", s == net, (g, dn))):
                if on:
                    sig.append((kind, role, tuple(sorted(o if o in known else "*" for o in others))))
        return tuple(sorted(sig))
    sch_devs = [(x.kind, x.nets) for x in devices]
    sch_nets = {n for x in devices for n in x.nets[:3]} - SUPPLY
    ext_nets = {n for _, nets in ext_devs for n in nets[:3]} - SUPPLY
    known = (sch_nets & ext_nets) | SUPPLY
    out = {}
    for net in sorted(sch_nets):
        if net in ext_nets:
            out[net] = caps.get(net, 0.0)
            continue
        want = signature(sch_devs, net, known)
        cand = [e for e in ext_nets - sch_nets if signature(ext_devs, e, known) == want]
        if len(cand) != 1:
            raise ToolError(f"{pex}: cannot match internal net {net} ({len(cand)} candidates)")
        out[net] = caps.get(cand[0], 0.0)
    return out


def stage_wiring(mod, devices, where):
    """Wiring capacitance (F) per signal net of a circuit built of stages (STAGES in its
    module: each stage the drawn cell it is cut from and that cell's nets mapped onto the
    circuit's): each net carries the wiring its stages' drawn cells have on the mapped nets
    (wiring_caps of each cell's Magic extraction), and a net joining two or more stages
    also the module's ROUTE_C. Every signal net of the schematic must be covered."""
    per_cell, total, users = {}, {}, {}
    for stage, (cell, nets) in mod.STAGES.items():
        if cell not in per_cell:
            devs = schematic_devices(store.paths(cell)["schematic"], cell)
            per_cell[cell] = wiring_caps(store.extracted(cell, store.build_gds(cell), parasitics=True), devs)
        for cnet, net in nets.items():
            if cnet not in per_cell[cell]:
                raise ToolError(f"{where}: stage {stage!r} maps {cell}'s net {cnet}, which it has not")
            total[net] = total.get(net, 0.0) + per_cell[cell][cnet]
            users.setdefault(net, set()).add(stage)
    sch = {n for x in devices for n in x.nets[:3]} - SUPPLY
    if sch - set(total) or set(total) - sch:
        raise ToolError(f"{where}: the stages leave out nets {sorted(sch - set(total))} "
                        f"and name nets not in the schematic {sorted(set(total) - sch)}")
    return {n: c + (mod.ROUTE_C if len(users[n]) > 1 else 0.0) for n, c in sorted(total.items())}


def _farads(v):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", v)
    if not m:
        raise ToolError(f"capacitor value {v!r} unreadable")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}[m.group(2).lower()[:1]]
    return float(m.group(1)) * scale


def diffusion(devices, widths, fingers):
    """Estimated (ad, as, pd, ps) per finger of each device, from the row template. A
    contacted strip between two gates is licon.11a + licon + licon.11a long (x); a device
    takes half of it where another device of its type shares that net, else a whole end
    strip (licon.11a + licon + licon.5c). A two-finger device shares its drain strip
    between its fingers. Perimeters are the strip's whole outline, gate edge included, as
    Magic extracts them and as the kit's models read them (BSIM4 permod = 1 subtracts the
    gate edge itself); a shared strip's outline is halved like its area."""
    shared_len = (2 * d("licon_to_gate") + d("licon_size")) / 2
    end_len = d("licon_to_gate") + d("licon_size") + d("diff_encl_licon_2side")
    out = {}
    for x in devices:
        w = widths[x.name] / fingers[x.name]
        res = []
        for i, term in enumerate((x.nets[0], x.nets[2])):
            shared = (i == 0 and fingers[x.name] > 1) or any(
                y is not x and y.kind == x.kind and term in (y.nets[0], y.nets[2]) for y in devices)
            length = shared_len if shared else end_len
            res.append((w * length, 2 * length + (1 if shared else 2) * w))
        out[x.name] = (res[0][0], res[1][0], res[0][1], res[1][1])
    return out


def n_fingers(kind, w):
    """Fingers a width W (um) is drawn with: one from the kit's minimum up to the row's
    finger_max, two equal fingers up to twice that; None if neither fits (a two-finger
    width under twice the minimum would give fingers the models do not cover)."""
    for n in (1, 2):
        if n * MIN_WIDTH[kind] - 1e-9 <= w <= n * finger_max(kind) + 1e-9:
            return n
    return None


def _drawable(devices, widths, where):
    for x in devices:
        if n_fingers(x.kind, widths[x.name]) is None:
            raise ToolError(f"{where}: {x.name} width {widths[x.name]:g} um cannot be drawn "
                            f"(one finger {MIN_WIDTH[x.kind]:g}-{finger_max(x.kind):g} um, "
                            f"two {2 * MIN_WIDTH[x.kind]:g}-{2 * finger_max(x.kind):g} um)")


def variant(cell, devices, widths, caps, path, schematic=None):
    """Write the hand schematic of CELL (SCHEMATIC, default the cell's own) at WIDTHS (um per
    device), with the estimated diffusion and wiring parasitics, to PATH."""
    _drawable(devices, widths, path)
    fingers = {x.name: n_fingers(x.kind, widths[x.name]) for x in devices}
    diff = diffusion(devices, widths, fingers)
    src = Path(schematic or store.paths(cell)["schematic"]).read_text()
    lines = []
    for x in devices:
        ad, as_, pd, ps = diff[x.name]
        nf = fingers[x.name]
        base = re.sub(r"\bw=[0-9.]+", f"w={widths[x.name] / nf:.3f}", x.line)
        base += f" ad={ad:.4f} as={as_:.4f} pd={pd:.3f} ps={ps:.3f}"
        if nf == 1:
            lines.append(base)
        else:
            lines += [base.replace(x.name, f"{x.name}_f{i}", 1) for i in range(nf)]
    m = re.search(rf"^(\.subckt\s+{cell}\b[^\n]*)$", src, re.M | re.I)
    body = [m.group(1), *lines]
    body += [f"C{net.lower()}_w {net} VGND {c * 1e15:.4f}f" for net, c in sorted(caps.items())]
    body.append(f".ends {cell}")
    Path(path).write_text(f"* {cell} sizing variant (afslice size)\n" + "\n".join(body) + "\n")
    return path


@dataclass
class Point(Energy):
    widths: dict                      # device -> um
    delay: float = None               # s, worst at tt
    power: float = None               # W, own supply at tt
    input_power: float = None         # W, drawn from the drivers at tt
    ok_tt: bool = False
    corners: dict = field(default_factory=dict)   # corner -> (ok, swing margin V)
    delays: dict = field(default_factory=dict)    # corner -> worst delay s on the ranking walk
    checked: bool = False             # benched at every corner besides tt
    source: str = "grid"

    @property
    def key(self):
        return tuple(sorted((k, round(v, 3)) for k, v in self.widths.items()))

    @property
    def valid(self):
        return self.ok_tt and self.checked and all(ok for ok, _ in self.corners.values())


def grid_points(sizing, devices):
    """Every combination of the groups' grid values: {device: width}."""
    names = {x.name for x in devices}
    groups = list(sizing.items())
    for devs, _ in sizing.values():
        if set(devs) - names:
            raise ToolError(f"sizing group names devices {sorted(set(devs) - names)} not in the schematic")
    covered = {n for devs, _ in sizing.values() for n in devs}
    if covered != names:
        raise ToolError(f"sizing groups leave out devices {sorted(names - covered)}")
    for combo in itertools.product(*(vals for _, (_, vals) in groups)):
        w = {}
        for (_, (devs, _)), val in zip(groups, combo):
            val = val if isinstance(val, tuple) else (val,) * len(devs)
            w.update(dict(zip(devs, val)))
        _drawable(devices, w, "sizing grid")
        yield w


class Sizer:
    """Benches points of one form of CELL: its own hand schematic and SIZING grid, with the
    drawn cell's wiring (the default), or a FORM of the cell's FORMS (another schematic
    and grid), without wiring, for the comparison of forms."""

    def __init__(self, cell, work, progress=print, form=None, buf=None):
        self.cell, self.work, self.say = cell, Path(work), progress
        self.mod = cells.circuit(cell)
        if not hasattr(self.mod, "SIZING"):
            raise ToolError(f"{cell}: the cell registers no SIZING grid")
        p = store.paths(cell)
        if form is None:
            self.schematic, self.sizing = p["schematic"], self.mod.SIZING
            self.devices = schematic_devices(self.schematic, cell)
            if hasattr(self.mod, "STAGES"):
                # not drawn (or drawn as one): wiring estimated from its stages' cells
                self.pex = None
                self.caps = stage_wiring(self.mod, self.devices, self.schematic)
            else:
                self.pex = store.extracted(cell, store.build_gds(cell), parasitics=True)
                self.caps = wiring_caps(self.pex, self.devices)
        else:
            path, self.sizing = self.mod.FORMS[form]
            self.schematic = ROOT / path if path else p["schematic"]
            self.devices = schematic_devices(self.schematic, cell)
            self.pex, self.caps = None, {}
        # devices the sweep keeps at their grid value (the refinement does not move them)
        self.fixed = set(getattr(self.mod, "FIXED", ()))
        self.ins, self.outs = store.bench_outputs(cell)
        self.limit = store.swing_margin_mv(cell) / 1000
        self.corners = [c for c in store.datasheet_corners(cell) if c != "tt"]
        self.buf = buf or kitcells.extract_kit_cell("sky130_fd_sc_hd__buf_1", self.work / "buf_1")
        # the walk points are ranked on (the cell's SUBSET, default every ordered pair of
        # states) and each corner's state time (the cell's STATE_TIME, default the bench's)
        self.walk = self.mod.subset() if hasattr(self.mod, "subset") else None
        self.state_time = getattr(self.mod, "STATE_TIME", {})
        self.seen = {}
        self.n_runs = 0
        self.n_checks = 0

    def runs(self, points, corners, tag, walk=None):
        """Bench POINTS at each of CORNERS over WALK (default the ranking walk): {(corner,
        index of the point): BenchResult}. A walk over tb.CHUNK transitions is cut into
        chunks, each its own run. Every corner's and chunk's runs share one pool of one run
        per core, up to BATCH copies a run: a few points checked at four corners make one
        wave of fuller runs, not four waves of single-copy runs (a run is 4.5 s with one
        copy, 7.3 s with four: most of it is loading the models)."""
        walk = walk or self.walk
        parts = tb.chunks(walk) if walk and len(walk) - 1 > tb.CHUNK else [walk]
        n = len(points)
        most = getattr(self.mod, "BATCH", BATCH)
        batch = max(1, min(most, math.ceil(n * len(corners) * len(parts) / cores())))
        groups = [list(range(i, min(i + batch, n))) for i in range(0, n, batch)]
        jobs = [(c, j, idx, k, seq) for c in corners for j, idx in enumerate(groups)
                for k, seq in enumerate(parts)]

        def one(corner, j, idx, k, seq):
            rundir = self.work / (f"{tag}_{corner}_{j:04d}" + (f"_{k:03d}" if len(parts) > 1 else ""))
            rundir.mkdir(parents=True, exist_ok=True)
            duts = []
            for i in idx:
                net = variant(self.cell, self.devices, points[i].widths, self.caps,
                              rundir / f"v{i}.spice", self.schematic)
                duts.append((net, self.cell))
            return run_benches(duts, corner, rundir, self.outs, tuple(self.ins), self.buf,
                               walk=seq, state_time=self.state_time.get(corner, tb.STATE_TIME))
        got = {}
        with Pool(max_workers=cores()) as ex:
            for done, ((corner, _, idx, _, _), results) in enumerate(
                    zip(jobs, ex.map(lambda a: one(*a), jobs)), start=1):
                for i, r in zip(idx, results):
                    got.setdefault((corner, i), []).append(r)
                self.n_runs += 1
                self.say(f"  {tag} {corner}: run {done}/{len(jobs)}, {len(idx)} points")
        return {key: tb.merge(rs) for key, rs in got.items()}

    def _bench(self, points, corners, tag):
        """Bench POINTS at each of CORNERS on the ranking walk and record each one's verdict
        (and at tt its figures)."""
        for (corner, i), r in self.runs(points, corners, tag).items():
            pt, ok = points[i], r.passes(self.limit)
            pt.delays[corner] = r.worst_delay
            if corner == "tt":
                pt.ok_tt = ok
                pt.delay, pt.power, pt.input_power = r.worst_delay, r.power, r.input_power
            else:
                pt.corners[corner] = (ok, r.swing_margin)

    def evaluate(self, widths_list, source):
        new = []
        for w in widths_list:
            pt = Point(dict(w), source=source)
            if pt.key not in self.seen:
                self.seen[pt.key] = pt
                new.append(pt)
        if new:
            self._bench(new, ["tt"], source)
        return [self.seen[Point(dict(w)).key] for w in widths_list]

    def check_corners(self, pts):
        todo = [p for p in pts if p.ok_tt and not p.checked]
        if todo and self.corners:
            # each check its own run folders: a later check does not overwrite an earlier one's
            self.n_checks += 1
            self._bench(todo, self.corners, f"corners{self.n_checks}")
        for p in todo:
            p.checked = True

    wave = None    # points a corner check takes at a time (None: at least one per core)

    def ranked(self, key, n):
        """The N best points by KEY that hold at every corner, checking corners lazily in
        rank order (a rejected point is never ranked), `wave` points a check."""
        wave = self.wave
        out = []
        pool = sorted((p for p in self.seen.values() if p.ok_tt), key=key)
        i = 0
        while len(out) < n and i < len(pool):
            chunk = pool[i:i + (wave or max(n - len(out), cores()))]
            self.check_corners(chunk)
            out += [p for p in chunk if p.valid][: n - len(out)]
            i += len(chunk)
        return out

    def units(self):
        """What a refinement move changes: each device not FIXED, or, for a cell that
        refines by group (REFINE_BY = "group": a circuit of many stages), the devices of
        a SIZING group not FIXED, together."""
        if getattr(self.mod, "REFINE_BY", "device") == "group":
            units = [tuple(x for x in devs if x not in self.fixed) for devs, _ in self.sizing.values()]
            return [u for u in units if u]
        return [(x.name,) for x in self.devices if x.name not in self.fixed]

    def refine(self, starts, objective):
        """One-step moves of each device's width around each start point, REFINE_ROUNDS
        rounds; the best points by OBJECTIVE that hold at every corner start the next."""
        best = list(starts)
        kinds = {x.name: x.kind for x in self.devices}
        for rnd in range(getattr(self.mod, "REFINE_ROUNDS", REFINE_ROUNDS)):
            moves = []
            for pt in best:
                for unit in self.units():
                    for s in (-REFINE_STEP, REFINE_STEP):
                        w = dict(pt.widths)
                        for name in unit:
                            w[name] = round(w[name] + s, 3)
                        # local: a move keeps each device's finger count (and stays drawable)
                        if all(n_fingers(kinds[x], w[x]) == n_fingers(kinds[x], pt.widths[x])
                               for x in unit):
                            moves.append(w)
            self.evaluate(moves, f"refine{rnd + 1}")
            best = self.ranked(objective, len(starts))
        return best


def choice_key(cap, fits):
    """Rank for choosing: points the drawing holds (FITS) first, then those whose worst
    delay is within CAP (s; at the cap counts as within), then the least PDP."""
    return lambda p: (not fits(p), p.delay > cap, p.pdp)


# The estimate misses what the layout adds by about 8 % (docs/af_xnx2_1.md): a point whose
# PDP is within TIE of the least is as good, and the point already drawn is then kept.
# Without this, two near-equal points trade places as the drawn wiring changes with each
# redraw, and the sizing never settles.
TIE = 0.01


def settle(chosen, drawn, objective):
    """The point to draw: CHOSEN (the best by OBJECTIVE), or DRAWN (the point the cell is
    drawn at, None if unknown) if it holds at every corner, ranks with CHOSEN but for its
    PDP, and its PDP is within TIE of CHOSEN's."""
    if drawn is None or drawn is chosen or not drawn.valid:
        return chosen
    if objective(drawn)[:-1] == objective(chosen)[:-1] and drawn.pdp <= chosen.pdp * (1 + TIE):
        return drawn
    return chosen


@dataclass
class Form:
    """One form of the cell (FORMS in its module) swept without wiring: its best point."""
    name: str
    schematic: Path
    n_devices: int
    n_grid: int
    best: Point                       # least PDP of the points that hold at every corner
    best_total: Point                 # least PDP counting the drivers' power too


def compare_forms(cell, work, buf, progress=print):
    """Every form the cell registers (FORMS: name -> (schematic, grid)), each swept over its
    grid on the same bench, with diffusion estimated from the row template and no wiring
    (only the drawn form has a drawing to take wiring from, so none gets it here): the
    best point of each, by PDP and by PDP counting the drivers. {} if the cell has none."""
    mod = cells.get(cell)
    out = {}
    for name in getattr(mod, "FORMS", {}):
        sz = Sizer(cell, Path(work) / re.sub(r"\W+", "_", name), progress, form=name, buf=buf)
        grid = list(grid_points(sz.sizing, sz.devices))
        progress(f"{cell}: form {name!r}, grid of {len(grid)} points")
        sz.evaluate(grid, "grid")
        best, total = sz.ranked(lambda p: p.pdp, 1), sz.ranked(lambda p: p.pdp_total, 1)
        if not best:
            raise ToolError(f"{sz.schematic}: no point of form {name!r} works at every corner")
        out[name] = Form(name, sz.schematic, len(sz.devices), len(grid), best[0], total[0])
    return out


def size(cell, work=None, progress=print):
    """Compare the cell's forms (if it registers several), then run the sweep and the
    refinement of its drawn form; write reports/CELL_sizing.md; return the chosen point."""
    work = Path(work or BUILD / cell / "size")
    sz = Sizer(cell, work, progress)
    forms = compare_forms(cell, work / "forms", sz.buf, progress)
    grid = list(grid_points(sz.mod.SIZING, sz.devices))
    progress(f"{cell}: grid of {len(grid)} points, {len(sz.corners) + 1} corners, "
             f"{cores()} parallel ngspice runs of up to {BATCH} copies")
    kit = kit_reference(cell, sz)
    cap = kit.delay * DELAY_CAP
    sz.evaluate(grid, "grid")
    n_grid_ok = sum(p.ok_tt for p in sz.seen.values())
    misfit = getattr(sz.mod, "misfit", lambda w: None)

    def fits(p):
        """The cell's drawing holds these widths (its misfit() finds nothing)."""
        return misfit(p.widths) is None
    sz.fits = fits
    objective = choice_key(cap, fits)
    starts = sz.ranked(objective, REFINE_FROM)
    if not starts:
        raise ToolError(f"{cell}: no grid point works at every corner")
    sz.refine(starts, objective)
    by_pdp = sz.ranked(lambda p: p.pdp, LIST)
    by_delay = sz.ranked(lambda p: p.delay, LIST)
    drawn = None
    if hasattr(sz.mod, "WIDTHS") and set(sz.mod.WIDTHS) == {x.name for x in sz.devices}:
        drawn = sz.evaluate([sz.mod.WIDTHS], "drawn")[0]
        sz.check_corners([drawn])
    chosen = settle(sz.ranked(objective, 1)[0], drawn, objective)
    write_report(cell, sz, len(grid), n_grid_ok, by_pdp, by_delay, chosen, kit, forms)
    return chosen


# The chosen point: least PDP among the points that hold at every corner and whose
# estimated worst delay is within DELAY_CAP of the kit reference's (extracted, same bench). The
# target (Figures not yet met) is 1.10x after layout; the estimate leaves 10 % for what it misses.
DELAY_CAP = 1.0


def kit_reference(cell, sz):
    """The reference group of the kit cells the cell registers (KIT_COMPARE[0]),
    Magic-extracted, on the same bench at tt, as one (kitcells.Pair)."""
    groups = getattr(sz.mod, "KIT_COMPARE", ())
    benched = kitcells.bench_kit_cells(groups[0] if groups else (), "tt", sz.work, sz.buf)
    if not benched:
        raise ToolError(f"{cell}: no kit cells registered to compare with")
    return kitcells.Pair.of(benched)


def report_path(cell):
    return ROOT / "reports" / f"{cell}_sizing.md"


def forms_section(cell, forms, kit):
    """The comparison of forms: each form's best points and which has the least PDP."""
    if not forms:
        return []

    def widths(p):
        return ", ".join(f"{k[1:]} {v:.3g}" for k, v in p.widths.items())

    def row(f, p, what):
        return (f"| {f.name} | {what} | {f.n_devices} | {f.n_grid} | {widths(p)} | "
                f"{p.delay * 1e12:.1f} | {p.power * 1e6:.2f} | {p.input_power * 1e6:.2f} | "
                f"{p.pdp * 1e15:.3f} ({p.pdp / kit.pdp:.2f}x) | "
                f"{p.pdp_total * 1e15:.3f} ({p.pdp_total / kit.pdp_total:.2f}x) |")
    own = min(forms.values(), key=lambda f: f.best.pdp)
    total = min(forms.values(), key=lambda f: f.best_total.pdp_total)
    drawn = next(f.name for f in forms.values() if f.schematic == store.paths(cell)["schematic"])
    lines = [
        "## Forms", "",
        "Each form the cell registers (FORMS in its module), swept over its own grid on the",
        "same bench, with diffusion estimated from the row template and no wiring (only the",
        "drawn form has a drawing to take wiring from, so here none gets it); its best point",
        "that holds at every corner, by PDP and by PDP counting the drivers (ratios to the",
        "kit reference below).", "",
        "| Form | Best by | Transistors | Grid points | Widths (um) | delay (ps) | own power (uW) "
        "| from drivers (uW) | PDP (fJ) | PDP both (fJ) |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for f in forms.values():
        lines += [row(f, f.best, "PDP"), row(f, f.best_total, "PDP both")]
    lines += ["", f"Least PDP: {own.name} ({own.best.pdp * 1e15:.3f} fJ); least PDP counting the "
              f"drivers: {total.name} ({total.best_total.pdp_total * 1e15:.3f} fJ). The drawn "
              f"form is {drawn}" + ("." if drawn == own.name == total.name else
                                    ", NOT the least on both counts."), ""]
    return lines


def write_report(cell, sz, n_grid, n_grid_ok, by_pdp, by_delay, chosen, kit, forms=None):
    mod = sz.mod
    devs = sz.devices
    head = "| " + " | ".join(x.name[1:] for x in devs) + " | delay (ps) | own power (uW) | " \
        "from drivers (uW) | PDP (fJ) | PDP both (fJ) | from | drawable |"
    rule = "|" + "---|" * (len(devs) + 7)

    def row(p):
        return ("| " + " | ".join(f"{p.widths[x.name]:.3g}" for x in devs)
                + f" | {p.delay * 1e12:.1f} | {p.power * 1e6:.2f} | {p.input_power * 1e6:.2f}"
                f" | {p.pdp * 1e15:.3f} | {p.pdp_total * 1e15:.3f} | {p.source}"
                f" | {'yes' if sz.fits(p) else 'no'} |")
    kpdp = kit.pdp
    n_valid = sum(p.valid for p in sz.seen.values())
    n_rejected = sum(1 for p in sz.seen.values() if p.corners and not p.valid) + \
        sum(1 for p in sz.seen.values() if not p.ok_tt)
    groups = "\n".join(f"| {g} | {', '.join(x[1:] for x in d)} | "
                       f"{'; '.join('/'.join(f'{v:.3g}' for v in (w if isinstance(w, tuple) else (w,))) for w in ws)} |"
                       for g, (d, ws) in mod.SIZING.items())
    fingers = ", ".join(f"{k} {finger_max(k)} um" for k in ("n", "p"))
    cap_ps = kit.delay * DELAY_CAP * 1e12
    lines = [
        f"# {cell}: sizing for minimum PDP",
        "",
        f"Generated by `afslice size {cell}` (src/afslice/sizing.py). The paper's bench (the one",
        "the report uses: every ordered pair of distinct input states, 2 ns each, extracted kit",
        "buf_1 drive and load) on the hand schematic at tt 25 C 1.80 V, each variant carrying an",
        "estimate of the layout's parasitics: diffusion areas and perimeters from the row",
        "template, and per signal net the wiring capacitance of the drawn cell's Magic extraction",
        f"({', '.join(f'{k} {v * 1e15:.2f} fF' for k, v in sorted(sz.caps.items()))}).",
        f"Single-finger maxima: {fingers}; wider devices are two fingers."
        + (f" Kept at their grid value: {', '.join(x[1:] for x in sorted(sz.fixed))}"
           " (FIXED in the cell's module)." if sz.fixed else ""),
        "",
        *forms_section(cell, forms, kit),
        "## Grid",
        "",
        "| Group | Devices | Widths tried (um) |", "|---|---|---|", groups,
        "",
        f"{n_grid} grid points ({n_grid_ok} functional with full swing at tt), then "
        f"{REFINE_ROUNDS} rounds of {REFINE_STEP} um moves of each device around the "
        f"{REFINE_FROM} best: {len(sz.seen)} points benched in all, in {sz.n_runs} ngspice runs. "
        f"A point that loses function or swing (datasheet margin {sz.limit * 1000:.0f} mV) at any of "
        f"{', '.join(['tt'] + sz.corners)} is rejected, not ranked ({n_rejected} rejected; corners "
        f"are checked in rank order, {n_valid} points checked and held at all).",
        "",
        f"Kit reference on the same bench (extracted {', '.join(k.replace('sky130_fd_sc_hd__', '') for k in kit.cells)}"
        + (", as one pair" if len(kit.cells) > 1 else "")
        + f"): worst delay {kit.delay * 1e12:.1f} ps, own power {kit.power * 1e6:.2f} uW, "
        f"from drivers {kit.input_power * 1e6:.2f} uW, PDP {kpdp * 1e15:.3f} fJ.",
        "",
        "## Best points by PDP (own supply)", "", head, rule, *map(row, by_pdp),
        "", "## Best points by delay", "", head, rule, *map(row, by_delay),
        "", "## Chosen", "", head, rule, row(chosen), "",
        "Chosen: among the points that hold at every corner and that the cell's drawing holds",
        f"(WIDTH_MAX: {', '.join(f'{k[1:]} {v:g}' for k, v in getattr(mod, 'WIDTH_MAX', {}).items())} um;"
        f" and the drawing's own rules, misfit() in src/afslice/cells/{cell}.py),",
        f"the least PDP of those whose estimated worst delay is within {DELAY_CAP:.2f}x the kit",
        f"reference's ({cap_ps:.1f} ps): the target after layout is 1.10x, and the estimate leaves",
        "10 % for what it misses. The point already drawn is kept if its PDP is within "
        f"{TIE * 100:.0f} % of that least (the estimate's own error is larger)."
        # the objective falls back to the least PDP when no point meets the cap: say so
        + ("" if chosen.delay <= kit.delay * DELAY_CAP else
           " No point that holds at every corner meets that delay, so this is the least PDP"
           " of all that hold.")
        + f" Estimated: delay {chosen.delay / kit.delay:.2f}x, PDP {chosen.pdp / kpdp:.2f}x"
        " the kit reference.",
        "",
        ("The drawing (WIDTHS in the cell's module, and the hand schematic, which LVS holds to"
         " it) is at this point; reports/" + cell + ".md gives its extracted figures."
         if {k: round(v, 3) for k, v in getattr(mod, "WIDTHS", {}).items()}
         == {k: round(v, 3) for k, v in chosen.widths.items()}
         else "The drawing is NOT at this point yet (WIDTHS in the cell's module differ)."),
    ]
    out = report_path(cell)
    write_atomic(out, "\n".join(lines) + "\n")
    return out


# --- circuits of many stages (cells.CIRCUITS, or any cell with STAGES) ---------------------

def schematic_widths(devices):
    """The widths (um) the hand schematic states, per device."""
    out = {}
    for x in devices:
        m = re.search(r"\bw=([0-9.]+)", x.line)
        if not m:
            raise ToolError(f"{x.name}: no w= in the schematic's line")
        out[x.name] = float(m.group(1))
    return out


CIRCUIT_LIST = 4      # best points listed for a circuit (each checked at every corner)


@dataclass
class Confirmed:
    """The chosen point on the whole bench (every ordered pair of states) at a corner."""
    corner: str
    result: object                    # BenchResult over the whole walk
    subset_delay: float               # the ranking walk's worst delay at that corner, s


def size_circuit(cell, work=None, progress=print):
    """Sizing of a circuit of many stages: its grid and a refinement by group on the
    ranking walk (the cell's subset()) at tt, each point checked at every corner of the
    datasheet, ranked by the least (energy per transition, own + drawn from the drivers) x
    (worst delay), i.e. PDP counting the drivers; the chosen point confirmed on the whole
    bench at tt and ss. Writes reports/CELL_sizing.md; returns the chosen Point."""
    work = Path(work or BUILD / cell / "size")
    sz = Sizer(cell, work, progress)
    sz.fits = lambda p: True              # not drawn: every drawable width is a candidate
    grid = list(grid_points(sz.sizing, sz.devices))
    progress(f"{cell}: grid of {len(grid)} points on a walk of {len(sz.walk) - 1} transitions, "
             f"{len(sz.corners) + 1} corners, {cores()} parallel ngspice runs")
    sz.evaluate(grid, "grid")
    n_grid_ok = sum(p.ok_tt for p in sz.seen.values())

    def objective(p):
        return p.pdp_total
    # a point's corner check is already 4 corners x the walk's chunks of runs: check as few
    # points as the ranking needs
    sz.wave = 1
    starts = sz.ranked(objective, getattr(sz.mod, "REFINE_FROM", REFINE_FROM))
    if not starts:
        raise ToolError(f"{cell}: no grid point works at every corner")
    sz.refine(starts, objective)
    best = sz.ranked(objective, CIRCUIT_LIST)
    stated = sz.evaluate([schematic_widths(sz.devices)], "schematic")[0]
    sz.check_corners([stated])
    # the schematic's point is kept when it is as good as the best within the estimate's TIE
    chosen = stated if stated.valid and stated.pdp_total <= best[0].pdp_total * (1 + TIE) else best[0]
    full = sz.runs([chosen], ["tt", "ss"], "full", walk=tb.sequence(len(sz.ins)))
    confirmed = [Confirmed(c, full[(c, 0)], chosen.delays[c]) for c in ("tt", "ss")]
    bad = [c.corner for c in confirmed if not c.result.passes(sz.limit)]
    if bad:
        raise ToolError(f"{cell}: the chosen point fails the whole bench at {', '.join(bad)}")
    write_circuit_report(cell, sz, len(grid), n_grid_ok, best, chosen, stated, confirmed)
    return chosen


def write_circuit_report(cell, sz, n_grid, n_grid_ok, best, chosen, stated, confirmed):
    mod = sz.mod
    groups = list(sz.sizing.items())
    tt = sz.state_time.get("tt", tb.STATE_TIME)

    def widths(p, devs):
        return "/".join(f"{p.widths[x]:.3g}" for x in devs)
    head = ("| # | " + " | ".join(str(i + 1) for i in range(len(groups)))
            + " | worst delay (ps) | own (fJ) | from drivers (fJ) | E x D (fJ ns) | from |")
    rule = "|" + "---|" * (len(groups) + 6)

    def row(i, p):
        e, ei = p.power * tt, p.input_power * tt
        return (f"| {i} | " + " | ".join(widths(p, devs) for _, (devs, _) in groups)
                + f" | {p.delay * 1e12:.1f} | {e * 1e15:.2f} | {ei * 1e15:.2f} | "
                f"{(e + ei) * p.delay * 1e24:.2f} | {p.source} |")
    n_valid = sum(p.valid for p in sz.seen.values())
    n_rejected = sum(1 for p in sz.seen.values() if (p.corners and not p.valid) or not p.ok_tt)
    walk = sz.walk
    n_multi = sum(1 for a, b in zip(walk, walk[1:]) if bin(a ^ b).count("1") > 1)
    caps = ", ".join(f"{k} {v * 1e15:.2f}" for k, v in sz.caps.items())
    lines = [
        f"# {cell}: sizing", "",
        f"Generated by `afslice size {cell}` (src/afslice/sizing.py, size_circuit). The paper's",
        "bench widened to the cell's inputs (extracted kit buf_1 drive and load, 50 ps source",
        f"edges, {tt * 1e9:g} ns per state at tt) on the hand schematic, each point carrying an",
        "estimate of the layout's parasitics: diffusion areas and perimeters from the row",
        "template, and per signal net a wiring capacitance: the wiring the drawn cell each stage",
        "is cut from has on that net (their Magic extractions), plus "
        f"{mod.ROUTE_C * 1e15:.1f} fF for a net that joins two or more stages (STAGES and",
        f"ROUTE_C in src/afslice/cells/{cell}.py). Per net, fF: {caps}.", "",
        "## Ranking walk", "",
        f"Points are ranked on a fixed subset of the transitions: {len(walk) - 1} transitions,",
        f"every single-input toggle from every state of the other inputs ({len(walk) - 1 - n_multi})",
        f"and {n_multi} seeded transitions that move two or more inputs ({mod.SUBSET_PAIRS} pairs "
        f"of states, seed {mod.SUBSET_SEED}, each way), in one walk from state 0. The objective: the",
        "least (energy per transition, own supply + drawn from the drivers) x (worst delay).",
        "A point that loses function or swing (datasheet margin "
        f"{sz.limit * 1000:.0f} mV) or does not settle within its state at any of",
        f"{', '.join(['tt'] + sz.corners)} is rejected, not ranked.", "",
        "## Grid", "",
        "| # | Group | Devices | Widths tried (um) |", "|---|---|---|---|",
        *[f"| {i + 1} | {g} | {', '.join(x[1:] for x in devs)} | "
          + "; ".join("/".join(f"{v:.3g}" for v in (w if isinstance(w, tuple) else (w,) * len(devs)))
                      for w in ws) + " |"
          for i, (g, (devs, ws)) in enumerate(groups)],
        "",
        f"{n_grid} grid points ({n_grid_ok} functional with full swing at tt), then "
        f"{getattr(mod, 'REFINE_ROUNDS', REFINE_ROUNDS)} rounds of {REFINE_STEP} um moves of each "
        f"group's devices (those not kept: {', '.join(x[1:] for x in sorted(sz.fixed))} are kept) "
        f"around the {getattr(mod, 'REFINE_FROM', REFINE_FROM)} best: {len(sz.seen)} points benched, "
        f"in {sz.n_runs} ngspice runs; {n_rejected} rejected, {n_valid} checked at every corner "
        "and held (corners are checked in rank order).", "",
        "## Best points (E x D, the ranking walk at tt)", "",
        "Columns 1.. are the groups above, widths in um in the group's device order.", "",
        head, rule, *[row(i + 1, p) for i, p in enumerate(best)], "",
        "## Chosen", "", head, rule, row("chosen", chosen), "",
        ("The hand schematic states this point." if chosen is stated else
         f"The hand schematic states another point (E x D {stated.pdp_total * tt * 1e24:.2f}): "
         "it is NOT at the chosen point yet."), "",
        "The chosen point on the whole bench (every ordered pair of the "
        f"{2 ** len(sz.ins)} states, {2 ** len(sz.ins) * (2 ** len(sz.ins) - 1)} transitions) "
        "against the ranking walk:", "",
        "| Corner | State (ns) | Ranking walk worst delay (ps) | Whole bench worst delay (ps) | "
        "Whole bench energy own + drivers (fJ) |", "|---|---|---|---|---|",
        *[f"| {c.corner} | {c.result.state_time * 1e9:g} | {c.subset_delay * 1e12:.1f} | "
          f"{c.result.worst_delay * 1e12:.1f} | {c.result.energy * 1e15:.2f} + "
          f"{c.result.input_energy * 1e15:.2f} |" for c in confirmed],
    ]
    out = report_path(cell)
    write_atomic(out, "\n".join(lines) + "\n")
    return out
