"""Sign-off of one cell: every check the library promises, each returning a figure and a verdict.

    afslice signoff CELL    -> one line per check, non-zero exit on any failure

A step the cell's module lists in NOT_YET is not run on it: its line says UNMET while a
row of UNMET.md's mission table holds it (not a pass, not a failure), FAIL otherwise.

Build products go to build/<cell>/ (never committed); the committed views the checks
compare against live under views/ and reports/.

The checks' tool runs are independent subprocesses: signoff() runs them in a pool of
threads, one per core this process may use, and reports each check as it finishes.
"""
import functools
import json
import re
import shutil
import threading
from collections import Counter
from concurrent.futures import as_completed
from dataclasses import asdict
from pathlib import Path

from . import BUILD, cells, store
from .mission import not_covered, unmet_check
from .store import Check
from .arrange import KIT_SIDES, arrangements, kit_neighbours, kit_only
from .bench import transitions as tb
from .tools import Pool, ToolError, cores, klayout_drc, magic, measured, netgen, write_atomic
from .tools.magic import DrcResult
from .tools.ngspice import CORNERS, model_lib


def _error(name, e):
    return [Check(name, False, f"error: {e}", error=True)]


def _guard(name, fn):
    try:
        return fn()
    except ToolError as e:
        return _error(name, e)


def _run_parts(parts):
    """Run PARTS (callables returning Checks) on the pool; their Checks in PARTS' order."""
    with Pool(max_workers=cores()) as pool:
        return [c for checks in pool.map(lambda part: part(), parts) for c in checks]


def _worst(by_rule):
    """' (rule: n, ...)' of the three rules with the most errors (ties by name): what a
    fix should start with; '' when there are none."""
    most = sorted(by_rule.items(), key=lambda kv: (-kv[1], kv[0]))[:3]
    return f" ({', '.join(f'{k}: {v}' for k, v in most)})" if most else ""


def _drc_parts(cell, gds, folder=None):
    """One part per tool and arrangement: Magic's drc(full), the kit's deck and the
    project's own deck (the table's rules neither of them tests on a cell: docs/rules.md).
    The arrangements are drawn here, in the calling thread (KLayout in this process), in
    FOLDER (default: the cell's build folder); the parts only run the tools."""
    b = Path(folder or store.paths(cell)["build"])
    tapped, array = arrangements(gds, cell, b / "arrange")
    kit = dict(zip(("tapped", "array"), kit_only(gds, cell, b / "arrange_kit_only")))

    def one(tool, run, arr):
        kind = arr.stem.rsplit("_", 1)[1]
        r = run(arr, arr.stem, b / f"drc_{tool}_{kind}")
        if tool == "afslice":
            r = own_faults(r, _kit_alone(kit[kind], b / f"drc_{tool}_{kind}_kit_only", own=True))
        return [Check(f"drc.{tool}.{kind}", r.clean, f"{r.count} errors{_worst(r.by_rule)}")]
    return [functools.partial(one, tool, run, arr)
            for tool, run in (("magic", magic.drc), ("klayout", klayout_drc.drc),
                              ("afslice", klayout_drc.own))
            for arr in (tapped, array)]


def own_faults(placed, kit):
    """The own deck's faults of an arrangement (PLACED) that are not the kit cells' own: those
    the same deck finds at the same place, by the same rule, with the cell left out (KIT).
    The kit's cells are drawn to the kit's minima, and the own deck checks the table's drawn
    values (minimum plus margin), which some kit cells do not keep."""
    rest = Counter(placed.items) - Counter(kit.items)
    by_rule = Counter(rule for rule, _, _ in rest.elements())
    return DrcResult(placed.tool, sum(by_rule.values()), dict(by_rule), sorted(rest.elements()))


def check_drc(cell, gds, folder=None):
    return _run_parts(_drc_parts(cell, gds, folder))


def kit_faults(beside, alone):
    """{rule: count} of the faults the kit's KLayout deck finds with the cell beside every
    kit cell (BESIDE) beyond those of the kit cells alone (ALONE, each kit cell stacked in
    the cell's rows as beside it, each stack met KIT_SIDES times beside it: kit_neighbours
    checks that count on its placements): the cell's own and its abutment's."""
    return {k: n - KIT_SIDES * alone.get(k, 0) for k, n in beside.items()
            if n > KIT_SIDES * alone.get(k, 0)}


def _abut_parts(cell, gds):
    """The cell beside every kit cell of one row, in each of the cell's rows, in the kit's
    KLayout deck (arrange.py); for a cell whose module declares ABUT, its abutment pair
    too: LVS and a simulation of two copies abutted (afslice.chain, `abut.chain.lvs` and
    `abut.chain.sim`)."""
    from . import chain
    b = store.paths(cell)["build"]
    beside, alone = kit_neighbours(gds, cell, b / "arrange_kit")

    def one():
        with measured("step", f"kit-neighbour deck {cell}"):
            r = klayout_drc.drc(beside, beside.stem, b / "drc_klayout_kit", klayout_drc.DECK_THREADS)
        new = kit_faults(r.by_rule, _kit_alone(alone, b / "drc_klayout_kit_alone").by_rule)
        return [Check("abut.kit", not new, f"{sum(new.values())} errors beside the kit's cells"
                      + _worst(new))]
    return [one] + chain.signoff_parts(cell, gds, Check)


_KIT_ALONE = {}


def _kit_alone(gds, rundir, own=False):
    """The kit's deck's result on the kit cells alone (OWN: the own deck's, no layer
    required of them): the same file for every call on a cell of the same name and
    boundary (its bytes the key), so each deck runs on it once a process."""
    import hashlib
    key = (own, hashlib.sha256(Path(gds).read_bytes()).hexdigest())
    if key not in _KIT_ALONE:
        top = Path(gds).stem
        _KIT_ALONE[key] = (klayout_drc.own(gds, top, rundir, require=()) if own else
                           klayout_drc.drc(gds, top, rundir, klayout_drc.DECK_THREADS))
    return _KIT_ALONE[key]


def check_abut(cell, gds):
    return _run_parts(_abut_parts(cell, gds))


def check_lvs(cell, gds):
    """netgen's verdict, and every device drawn at exactly the schematic's W and L (netgen
    lets them differ by 1 %)."""
    p = store.paths(cell)
    ext = store.extracted(cell, gds)
    r = netgen.lvs(ext, cell, p["schematic"], cell, p["build"] / "lvs")
    problems = r.problems + netgen.size_differences(ext, p["schematic"], cell)
    return [Check("lvs", not problems, "match" if not problems else "; ".join(problems)[:200])]


def check_contacts(cell, gds):
    from .qa.contacts import contacts_markdown, single_contacts
    p = store.paths(cell)
    rows = single_contacts(gds, cell)
    if not p["contacts"].is_file():
        raise ToolError(f"{p['contacts']}: committed single-contact report missing (afslice contacts {cell})")
    same = contacts_markdown(cell, rows) == p["contacts"].read_text()
    return [Check("contacts", same, f"{len(rows)} single contacts"
                  + ("" if same else f", differ from {p['contacts'].name}"))]


# Up to this many inputs the sim step walks every ordered pair of input states (the
# paper's bench: 56 transitions for three inputs). Five inputs would be 992 transitions at
# every corner; there the walk is every single-input toggle from every state (160): every
# state is sampled, every output judged in it, every one-input arc timed both ways.
EVERY_PAIR_UP_TO = 3


def sim_walk(cell):
    """The input states the sim step walks for CELL: its module's SIGNOFF_WALK() if it
    gives one, else every ordered pair of states (up to EVERY_PAIR_UP_TO inputs), else every
    single-input toggle from every state. Whichever it is must visit every input state and
    take every single-input toggle: a one-line error naming the module otherwise."""
    n = len(store.model(cell).inputs)
    mod = cells.circuit(cell)
    own = getattr(mod, "SIGNOFF_WALK", None)
    walk = tuple(own()) if own else tb.sequence(n) if n <= EVERY_PAIR_UP_TO else tb.toggles(n)
    states, arcs = tb.coverage_gaps(walk, n)
    if states or arcs:
        miss = [f"{len(states)} states"] * bool(states) + [f"{len(arcs)} single-input toggles"] * bool(arcs)
        raise ToolError(f"{mod.__file__}: SIGNOFF_WALK leaves out {' and '.join(miss)} "
                        f"(first: {(states or arcs)[0]})")
    return walk


def state_time(cell, corner):
    """Seconds per input state at CORNER: the module's STATE_TIME, else the bench's."""
    return getattr(cells.circuit(cell), "STATE_TIME", {}).get(corner, tb.STATE_TIME)


def _state_name(s):
    return f"{' '.join(s.inputs)}={''.join(str(v) for v in s.inputs.values())}"


def _first_fault(r, limit, unseen):
    """The first thing that fails R's verdict, as a few words: a wrong or unsampled output,
    a delay not measured, an output off its rail or still moving, a state never sampled."""
    for s in r.states:
        for o, e in s.expect.items():
            if o not in s.volts:
                return f"{o} not sampled in {_state_name(s)}"
            if (s.volts[o] > s.vdd / 2) != bool(e):
                return f"{o} {s.volts[o]:.3f} V in {_state_name(s)}, the model says {e}"
    if r.missing:
        a, b, (p, o) = r.missing[0]
        return f"no {p} -> {o} delay on {''.join(map(str, a.values()))} -> {''.join(map(str, b.values()))}"
    for s in r.swing_failures(limit):
        o = max(s.expect, key=lambda o: abs((s.vdd if s.expect[o] else 0.0) - s.volts[o]))
        return f"{o} {s.volts[o]:.3f} V in {_state_name(s)}"
    for s in r.unsettled(limit):
        o = max(s.early, key=lambda o: abs(s.early[o] - s.volts.get(o, s.early[o])))
        return f"{o} still moving in {_state_name(s)} ({s.early[o]:.3f} -> {s.volts[o]:.3f} V)"
    if unseen:
        return f"{unseen} input states never sampled"
    return ""


def judge_sim(r, limit):
    """The verdict on one corner's bench result R (BenchResult.passes): every output on the
    side of VDD/2 the Verilog model expects, every delay measured, every output within
    LIMIT volts of its ideal rail, either way, and settled there before its state ended;
    and every input state sampled (the walk's states are the inputs' 2^n)."""
    worst = "none" if r.worst_delay is None else f"{r.worst_delay * 1e12:.1f} ps"
    n = len(r.states[0].inputs) if r.states else 0
    seen = len({tuple(s.inputs.items()) for s in r.states})
    ok = r.passes(limit) and seen == 2 ** n
    fault = "" if ok else _first_fault(r, limit, 2 ** n - seen)
    return Check(f"sim.{r.corner}", ok,
                 f"{'functional' if r.functional else 'WRONG LOGIC'}, swing margin "
                 f"{r.swing_margin * 1000:.1f} mV (limit {limit * 1000:.0f}), worst delay {worst}, "
                 f"{seen}/{2 ** n} states, {len(r.transitions)} transitions"
                 + (f"; {fault}" if fault else ""))


def _sim_parts(cell, pex, corners=None, keep=None):
    """The bench on the walk (sim_walk) at each corner (default: the datasheet's), judged
    against the datasheet's swing margin; the datasheet is read before anything is
    simulated. A walk longer than the bench's CHUNK runs as its chunks, each a part of its
    own (one ngspice run, one thread), each from the DC point of its first state; the part
    that brings a corner's last chunk merges them and gives the corner's check (the parts
    of each corner are contiguous, so the checks keep the corners' order). KEEP, a dict if
    given, receives each corner's result (the tests share one run)."""
    corners = corners or store.datasheet_corners(cell)
    limit = store.swing_margin_mv(cell) / 1000
    ins, outs = store.bench_outputs(cell)
    walk = sim_walk(cell)
    pieces = tb.chunks(walk) if len(walk) - 1 > tb.CHUNK else [walk]
    pex = pex()
    build = store.paths(cell)["build"]
    lock, got = threading.Lock(), {c: {} for c in corners}

    def one(c, i, seq):
        d = build / f"sim_{c}" if len(pieces) == 1 else build / f"sim_{c}" / f"chunk_{i:03d}"
        st = state_time(cell, c)
        # one ngspice run: made once per netlist, walk and corner (afslice.store)
        _, r = store.artefact(
            "sim", f"{cell}-{c}-{i:03d}",
            lambda folder: tb.run_bench(pex, cell, c, folder, outs, inputs=tuple(ins), walk=seq,
                                        state_time=st),
            params={"corner": c, "walk": seq, "state_time": st, "inputs": list(ins),
                    "outputs": list(outs)},
            inputs=[pex, store.paths(cell)["verilog"], model_lib()], tools=("ngspice",), here=d)
        with lock:
            got[c][i] = r
            if len(got[c]) < len(pieces):
                return []
            runs = [got[c][k] for k in range(len(pieces))]
        r = runs[0] if len(runs) == 1 else tb.merge(runs)
        if keep is not None:
            keep[c] = r
        return [judge_sim(r, limit)]
    return [functools.partial(one, c, i, seq) for c in corners for i, seq in enumerate(pieces)]


def check_sim(cell, gds, corners=None):
    return _run_parts(_sim_parts(cell, lambda: store.extracted(cell, gds, parasitics=True), corners))


def check_lef(cell, gds):
    from .views.lef import lef_matches, pin_on_shape
    p = store.paths(cell)
    if not p["lef"].is_file():
        raise ToolError(f"{p['lef']}: committed LEF missing (afslice lef)")
    diff = lef_matches(gds, cell, p["lef"], store.directions(cell))
    off = pin_on_shape(p["lef"], gds, macros=[cell])
    ok = not diff and not off
    return [Check("lef", ok, "matches the layout" if ok else "; ".join(diff + off)[:200])]


def _liberty_parts(cell, pex):
    """Per corner file: OpenSTA reads it, and one bench re-run at the middle input
    transition matches its tables (views/char.rebench)."""
    from .views import char, liberty
    target = char.cell_target(cell, pex)
    b = store.paths(cell)["build"]

    def one(corner):
        lib = liberty.lib_path(char.CORNER_NAMES[corner])
        if not lib.is_file():
            raise ToolError(f"{lib}: committed Liberty missing (afslice lib)")
        ok_sta = liberty.read_with_sta(lib, b / f"sta_{corner}")
        bad = char.row_mismatches(lib, char.rebench(target, corner, b / f"lib_{corner}"))
        return [Check(f"liberty.{corner}", ok_sta and not bad,
                      ("OpenSTA reads it" if ok_sta else f"OpenSTA rejects {lib.name}")
                      + (", middle row re-simulated within 1 % or 0.5 ps" if not bad
                         else f"; {len(bad)} entries differ: {bad[0]}"))]
    return [functools.partial(one, c) for c in char.LIB_CORNERS]


def check_kit_copy(cell, gds):
    from .qa.kitxor import equal_kit_cells
    same = equal_kit_cells(gds, cell)
    return [Check("kit-copy", not same, "no kit cell equal" if not same else f"equal to {', '.join(same)}")]


def run_blocks(names):
    """The library's blocks NAMES (block.py), each from the cells its RTL places: routed by
    OpenROAD, its merged GDS signed off, its netlists simulated against the RTL. A fresh
    flow (ORFS's make would keep stale results) in a folder of its own: the last complete
    run in build/block/NAME is replaced only once this one has finished. Returns
    {name: BlockResult or the ToolError that stopped it}."""
    from . import block
    out = {}
    for name in names:
        work, new = BUILD / "block" / name, BUILD / "block" / f"{name}.new"
        shutil.rmtree(new, ignore_errors=True)
        try:
            out[name] = block.run(name, new)
        except ToolError as e:
            out[name] = e
            continue
        shutil.rmtree(work, ignore_errors=True)
        new.rename(work)
    return out


def block_checks(cell, results):
    """CELL's checks from each block that places it (RESULTS: {name: BlockResult or the
    ToolError that stopped it}): its instances kept from synthesis to the routed netlist,
    and the block's power check, DRC, LVS, simulation and STA. A cell no block places
    fails block.flow."""
    from . import block
    names = block.blocks_of(cell)
    if not names:
        return [Check("block.flow", False, f"{cell}: no block of {', '.join(block.BLOCKS)} places it")]
    out = []
    for name in names:
        r = results[name]
        if isinstance(r, ToolError):
            out += _error("block", ToolError(f"{name}: {r}"))
            continue
        synth, routed = r.af_cells.get(cell, (0, 0))
        sims = ", ".join(f"{k} {m} mismatches in {c} cycles" for k, (c, m) in r.sim.items())
        out += [
            Check("block.flow", r.placed(cell),
                  f"{name}: {routed}/{synth} {cell} placed and routed ({r.seconds.get('flow', 0):.0f} s)"),
            Check("block.power", r.power_ok,
                  f"{name}: {r.power_pins} supply pin shapes, {len(r.power_problems)} off their rails"
                  + (f" ({r.power_problems[0]})" if r.power_problems else "")),
            Check("block.drc.magic", r.magic_drc == 0, f"{name}: {r.magic_drc} errors on the merged GDS"),
            Check("block.drc.klayout", r.klayout_drc == 0, f"{name}: {r.klayout_drc} errors on the merged GDS"),
            Check("block.lvs", r.lvs_match,
                  f"{name}: " + ("match" if r.lvs_match else "; ".join(r.lvs_problems)[:200])),
            Check("block.sim", r.sims_ok, f"{name}: {sims}"),
            Check("block.sta", r.timing_met,
                  f"{name}: " + ("slack " + ", ".join(f"{c} {t.setup:+.3f}/{t.hold:+.3f} ns"
                                                       for c, t in r.timing.items())
                                 + " (setup/hold)" if r.timing else "no STA")
                  + ("; " + "; ".join(r.spec)[:160] if r.spec else "; as the flow specification says")),
        ]
    return out


def preflight(steps=store.STEPS, names=None):
    """The kit (and for the block, if a cell of NAMES is in it, the flow) must be there
    before anything runs: a missing one is one error line, not a failure on every check."""
    from .tools import pdk_root
    pdk_root()
    if "block" in steps and store.covered("block", names):
        from . import block
        block.flow_home()


# Steps that are KLayout work inside this process run in the calling thread, one after
# another, so no KLayout object is used by two threads; the pool runs the other steps'
# parts, which only start tools and read their reports.
IN_THREAD = ("contacts", "lef", "kit-copy")


def _in_thread(step, cell, gds):
    return {"contacts": check_contacts, "lef": check_lef, "kit-copy": check_kit_copy}[step](cell, gds)


def _parts(step, cell, gds, pex):
    """STEP's independent runs, each a callable returning its Checks. What they share is
    made here, in the calling thread, once: the DRC arrangements, the Magic extraction
    with parasitic C (PEX(), cached) and the Verilog model."""
    if step == "drc":
        return _drc_parts(cell, gds)
    if step == "abut":
        return _abut_parts(cell, gds)
    if step == "sim":
        return _sim_parts(cell, pex)
    if step == "liberty":
        return _liberty_parts(cell, pex())
    return [functools.partial(check_lvs, cell, gds)]          # lvs


# the longest runs first (each ngspice run spends seconds loading models; the KLayout
# deck takes ~3 s), so the short ones fill in around them
SUBMIT_ORDER = ("sim", "liberty", "abut", "drc", "lvs")


def _cell_checks(cell, steps, report, jobs):
    """CELL's cell-level STEPS (all but the block), the independent tool runs in parallel
    on JOBS threads; REPORT(check) as each finishes. Returns {(step's place, part): checks}."""
    gds = store.build_gds(cell)
    pex = functools.cache(lambda: store.extracted(cell, gds, parasitics=True))
    done = {}                       # (step's place in STEPS, part) -> its Checks

    def finish(key, checks):
        done[key] = checks
        for c in checks:
            report(c)
    later = store.not_yet(cell)
    for s in steps:
        if s in later and s != "block":
            finish((steps.index(s), 0), [unmet_check(cell, s)])
    steps_now = [s for s in steps if s not in later]
    with Pool(max_workers=jobs or cores()) as pool:
        running = {}
        for s in sorted((s for s in steps_now if s in SUBMIT_ORDER), key=SUBMIT_ORDER.index):
            try:
                parts = _parts(s, cell, gds, pex)
            except ToolError as e:
                finish((steps.index(s), 0), _error(s, e))
                continue
            for i, part in enumerate(parts):
                running[pool.submit(_guard, s, part)] = (steps.index(s), i)
        for s in steps_now:
            if s in IN_THREAD:
                finish((steps.index(s), 0), _guard(s, lambda s=s: _in_thread(s, cell, gds)))
        for f in as_completed(running):
            finish(running[f], f.result())
    return done


def _write(cell, done):
    """The checks in STEPS order; the results file the report reads is replaced only when
    every step ran: a tool error leaves the last complete sign-off's results as they were."""
    checks = [c for key in sorted(done) for c in done[key]]
    if not any(c.error for c in checks):
        write_atomic(store.paths(cell)["results"], json.dumps([asdict(c) for c in checks], indent=1))
    return checks


def signoff_cells(cells_, steps=store.STEPS, report=None, jobs=None):
    """Run STEPS on each of CELLS_: the cell-level steps cell by cell (their tool runs in
    parallel), then, if asked, each block that places one of those the block step covers,
    once (its flow spreads over every core itself), each cell's share of its blocks added
    to its checks. A step a cell's
    NOT_YET lists is not run on it: its line is unmet_check's. REPORT(cell, check) is
    called as each check finishes. Returns {cell: checks in STEPS order}."""
    preflight(steps, cells_)
    report = report or (lambda cell, check: None)
    done = {c: _cell_checks(c, steps, lambda ch, c=c: report(c, ch), jobs) for c in cells_}
    if "block" in steps:
        from . import block
        key = (steps.index("block"), 0)
        placed = store.covered("block", cells_)
        for c in cells_:
            if c not in placed:
                done[c][key] = [unmet_check(c, "block")]
        if placed:
            try:
                names = [b for b in block.BLOCKS if set(block.rtl_cells(b)) & set(placed)]
                results = run_blocks(names)
                for c in placed:
                    done[c][key] = block_checks(c, results)
            except ToolError as e:
                for c in placed:
                    done[c][key] = _error("block", e)
        for c in cells_:
            for ch in done[c][key]:
                report(c, ch)
    return {c: _write(c, done[c]) for c in cells_}


def signoff(cell, steps=store.STEPS, report=None, jobs=None):
    """STEPS on CELL alone (signoff_cells with one cell); REPORT(check) as each finishes."""
    report = report or (lambda check: None)
    return signoff_cells([cell], steps, lambda _, check: report(check), jobs)[cell]


def load_results(cell):
    """The last complete sign-off's checks of CELL (store.load_results, as Checks)."""
    return [Check(**c) for c in store.load_results(cell)]
