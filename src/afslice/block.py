"""The routed blocks (BLOCKS, each a folder of flow/): the library's cells in real OpenROAD
blocks on sky130hd, every registered cell the block step covers placed in at least one.

flow() runs OpenROAD-flow-scripts through flow/Makefile (BLOCK=name) to a routed, merged
6_final.gds; signoff() counts the library's instances in the synthesised and routed
netlists, checks that every supply pin of every placed instance lands on a rail of its
own net and no other (power_check), and checks the GDS with Magic DRC (full), the kit's
KLayout deck and Magic extraction + netgen LVS against a netlist openroad writes from
6_final.odb; simulate() runs the RTL and a gate-level netlist side by side in Icarus on
seeded random vectors, both also against a reference the bench computes. A block's cells
are the af_* masters its RTL instantiates (rtl_cells), its views (flow/views.mk) the
library's committed views of those and a GDS per cell drawn by `afslice gds`: no code
here names a cell.
"""
import argparse
import json
import os
import re
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from . import BUILD, sta, tools
from .tools import Pool, ToolError, klayout_drc, magic, measured, netgen

REPO = Path(__file__).resolve().parents[2]
FLOW = REPO / "flow"
KIT = "sky130_fd_sc_hd"
SIM_SEED = 20240611            # fixed: the vectors repeat run to run
SIM_CYCLES = 2000              # limit by count, not by seconds
_LISTS = ("cells", "gds", "spice", "verilog")   # print-views keys holding lists


# The library's routed blocks, each a folder of flow/ whose name is its top module
# (flow/cmp42 is a synthesis-only reference, no block)
BLOCKS = ("cmp16", "cmp42r")
# an instance line of the RTL: attributes before it allowed, a comment is none
_INSTANCE = r"^\s*(?:\(\*.*?\*\)\s*)?(af_\w+)\s+[\w\\$]+\s*\("


def rtl_cells(name):
    """The library's cells block NAME places: the af_* masters its RTL (flow/NAME/NAME.v)
    instantiates. A master that is no registered cell, or none at all, is an error naming
    the file."""
    from .cells import CELLS
    rtl = FLOW / name / f"{name}.v"
    if not rtl.is_file():
        raise ToolError(f"{rtl}: no such block RTL")
    found = sorted(set(re.findall(_INSTANCE, rtl.read_text(), re.M)))
    unknown = [c for c in found if c not in CELLS]
    if unknown or not found:
        raise ToolError(f"{rtl}: " + (f"{', '.join(unknown)} not a registered cell" if unknown
                                      else "places no cell of the library"))
    return found


def registered():
    """The library's cells the blocks must place, as `afslice cells --step block` lists
    them: a cell whose NOT_YET lists the block step is not (the sign-off names it: UNMET)."""
    from .store import covered
    return covered("block")


def blocks_of(cell):
    """The blocks whose RTL places CELL."""
    return [b for b in BLOCKS if cell in rtl_cells(b)]


def unplaced():
    """The cells registered() lists that no block places."""
    return [c for c in registered() if not blocks_of(c)]


def kit_ref():
    return tools.pdk_root() / "libs.ref" / KIT


def flow_home():
    """OpenROAD-flow-scripts' flow/ folder ($FLOW_HOME), checked before a run starts."""
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise ToolError(f"{home / 'Makefile'}: OpenROAD-flow-scripts not found (set FLOW_HOME)")
    return home


def _make(name, target, work, cores=None, log="make.log", quiet=False, flow_dir=FLOW, more=()):
    flow_home()
    cmd = ["make", "-f", str(Path(flow_dir) / "Makefile"), target, f"BLOCK={name}",
           f"BLOCK_WORK={Path(work).resolve()}", *more]
    if cores:
        cmd.append(f"NUM_CORES={cores}")
    if quiet:
        cmd.insert(1, "-s")
    return tools.run(cmd, REPO, Path(work).resolve() / log, threads=cores or 1)


def paths(name, work, flow_dir=FLOW):
    """Block NAME's files as flow/views.mk resolves them: top (name), cells (names), rtl,
    tb, lef, lib, gds, spice, verilog (one file each or, for gds/spice/verilog, one per
    cell), dir, and the flow's results and logs folders in WORK."""
    Path(work).mkdir(parents=True, exist_ok=True)
    out = _make(name, "print-views", work, log="print-views.log", quiet=True, flow_dir=flow_dir)
    p = {}
    for line in out.splitlines():
        if "=" in line:
            k, v = line.split("=", 1)
            p[k] = v.split() if k in _LISTS else (v if k == "top" else Path(v))
    p["cells"] = list(p.get("cells", []))
    for k in ("gds", "spice", "verilog"):
        p[k] = [Path(f) for f in p.get(k, [])]
    return p


def check_views(p):
    """Every cell of the block is in the library LEF (MACRO) and the Liberty file (cell):
    a missing one is one error naming the file, before the flow starts."""
    for f, pattern in ((p["lef"], r"^\s*MACRO\s+{}\s*$"), (p["lib"], r'^\s*cell\s*\(\s*"?{}"?\s*\)')):
        if not Path(f).is_file():
            raise ToolError(f"{f}: view not found")
        text = Path(f).read_text()
        missing = [c for c in p["cells"] if not re.search(pattern.format(c), text, re.M)]
        if missing:
            raise ToolError(f"{f}: no {', '.join(missing)} in it")


def flow(name, work, cores=None, target="gds", flow_dir=FLOW):
    """Run ORFS (flow/Makefile `flow`, BLOCK=NAME) into WORK up to its make TARGET (gds:
    the whole flow; place: up to detailed placement); return paths(). FLOW_DIR: a copy
    of flow/ (a test's planted fault)."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    p = paths(name, work, flow_dir)
    check_views(p)
    # NUM_CORES is what the flow's run holds of the core budget (tools.slots)
    _make(name, "flow", work, cores or tools.cores(), log="flow.log", flow_dir=flow_dir, more=[f"FLOW_TARGET={target}"])
    final = p["results"] / {"gds": "6_final.gds", "place": "3_place.odb"}[target]
    if not final.is_file():
        raise ToolError(f"{final}: the flow ended without it")
    return p


# ---------------------------------------------------------------- sign-off

def count_af(netlist):
    """Instances of each af_* master in a flat Verilog netlist (yosys's or openroad's)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ToolError(f"{netlist}: netlist not found")
    return Counter(re.findall(r"^\s*(af_\w+)\s+\S+\s*\(", netlist.read_text(), re.M))


@dataclass
class BlockResult:
    name: str = ""
    cells: list = field(default_factory=list)     # the cells the block's RTL places
    # cell -> (instances in the synthesised netlist, in the routed one), every cell of the
    # block and any other af_* master found
    af_cells: dict = field(default_factory=dict)
    power_pins: int = 0                           # supply pin shapes the power check saw
    power_problems: list = field(default_factory=list)
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs_match: bool = False
    lvs_problems: list = field(default_factory=list)
    sim: dict = field(default_factory=dict)   # netlist -> (cycles, mismatches)
    by_rule: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)
    metrics: dict = field(default_factory=dict)   # setup_ws (ns), utilisation (0..1), at tt
    timing: dict = field(default_factory=dict)    # corner -> sta.CornerTiming
    spec: list = field(default_factory=list)      # differences from the flow specification

    def placed(self, cell):
        """CELL is in the block and the flow kept each of its instances synthesis made
        (none removed, swapped or added)."""
        synth, routed = self.af_cells.get(cell, (0, 0))
        return synth > 0 and synth == routed

    @property
    def cells_placed(self):
        """Every cell of the block placed, and so is every other af_* master found."""
        return bool(self.cells) and all(self.placed(c) for c in [*self.cells, *self.af_cells])

    @property
    def power_ok(self):
        """The power check saw supply pins, each on rails of its own net alone."""
        return self.power_pins > 0 and not self.power_problems

    @property
    def sims_ok(self):
        """Every netlist simulated for SIM_CYCLES cycles without a mismatch."""
        return bool(self.sim) and all(m == 0 and c == SIM_CYCLES for c, m in self.sim.values())

    @property
    def timing_met(self):
        """STA ran at every corner of the specification and met setup and hold at each,
        and the flow and STA used what the specification says."""
        return bool(self.timing) and all(t.met for t in self.timing.values()) and not self.spec

    @property
    def clean(self):
        return (self.cells_placed and self.power_ok and self.magic_drc == 0
                and self.klayout_drc == 0 and self.lvs_match and self.sims_ok and self.timing_met)


def cell_counts(p):
    """{cell: (synthesised, routed)} from 1_2_yosys.v and 6_final.v."""
    synth = count_af(p["results"] / "1_2_yosys.v")
    routed = count_af(p["results"] / "6_final.v")
    names = dict.fromkeys([*p["cells"], *sorted(synth), *sorted(routed)])
    return {c: (synth[c], routed[c]) for c in names}


def flow_metrics(p):
    """Worst setup slack and utilisation from the flow's final report (ORFS metrics)."""
    f = p["logs"] / "6_report.json"
    if not f.is_file():
        return {}
    d = json.loads(f.read_text())
    return {"setup_ws": d.get("finish__timing__setup__ws"),
            "utilisation": d.get("finish__design__instance__utilization")}


# openroad -python: every supply pin shape (VPWR, VGND: POWER or GROUND terminals) of every
# placed instance on a layer the power grid draws on, and the nets of the grid's shapes
# on that layer it overlaps. odb's dbTransform takes points (its Rect overload does not
# bind in Python), so each box goes through as two corners. With "connect", the design's
# own global connection rules (pdn.tcl's, stored in the block) are applied first, to the
# unconnected pins only: the buffers placement adds get their supply nets later in the flow.
_POWER_PY = r"""
import sys
import odb
db = odb.dbDatabase.create()
odb.read_db(db, sys.argv[1])
blk = db.getChip().getBlock()
if sys.argv[2:] == ["connect"]:
    if not blk.getGlobalConnects():
        print("AFPWR BAD the design holds no global connection rule")
    blk.globalConnect(False, False)
grid = {}
for net in blk.getNets():
    if net.getSigType() in ("POWER", "GROUND"):
        for sw in net.getSWires():
            for sb in sw.getWires():
                if not sb.isVia():
                    grid.setdefault(sb.getTechLayer().getName(), []).append(
                        (net.getName(), sb.xMin(), sb.yMin(), sb.xMax(), sb.yMax()))
n = 0
for inst in blk.getInsts():
    if not inst.isPlaced():
        print(f"AFPWR UNPLACED {inst.getName()}")
        continue
    t = inst.getTransform()
    for it in inst.getITerms():
        mt = it.getMTerm()
        if mt.getSigType() not in ("POWER", "GROUND"):
            continue
        own = it.getNet().getName() if it.getNet() else None
        for mp in mt.getMPins():
            for bx in mp.getGeometry():
                layer = bx.getTechLayer()
                if layer is None or layer.getName() not in grid:
                    continue
                a, b = odb.Point(bx.xMin(), bx.yMin()), odb.Point(bx.xMax(), bx.yMax())
                t.apply(a)
                t.apply(b)
                x0, x1 = sorted((a.x(), b.x()))
                y0, y1 = sorted((a.y(), b.y()))
                on = sorted({g[0] for g in grid[layer.getName()]
                             if g[1] < x1 and x0 < g[3] and g[2] < y1 and y0 < g[4]})
                n += 1
                if on != [own]:
                    print(f"AFPWR BAD {inst.getName()} ({inst.getMaster().getName()}) "
                          f"{mt.getName()} at ({x0 / 1000:.3f}, {y0 / 1000:.3f}) um: net {own}, "
                          f"on the grid's {', '.join(on) or 'nothing'}")
print(f"AFPWR DONE {n}")
"""


def power_check(odb, rundir, connect=False):
    """The power grid right on every row: each supply pin shape of every placed instance
    (the kit's cells, taps and fill, and the library's, a double-height cell's three
    rails each) overlaps the grid's shapes of its own net and of no other. A cell on a
    row of the wrong polarity, or a rail drawn with the wrong net, puts a pin on the other
    net's rail; a pin on no net is a problem too. CONNECT: a design from before routing
    (3_place.odb), whose unconnected supply pins take the nets the design's global
    connection rules give. Returns (pin shapes checked, [problem lines])."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    if not Path(odb).is_file():
        raise ToolError(f"{odb}: no placed design to check")
    (rundir / "power.py").write_text(_POWER_PY)
    out = tools.run(["openroad", "-python", "-exit", "-no_init", "power.py", str(Path(odb).resolve()),
                     *(["connect"] if connect else [])], rundir, "power.log")
    done = re.search(r"^AFPWR DONE (\d+)$", out, re.M)
    if not done:
        raise ToolError(f"{rundir / 'power.log'}: the power check did not finish")
    return int(done.group(1)), re.findall(r"^AFPWR (?:BAD|UNPLACED) (.*)$", out, re.M)


def pins_to_drawing(gds, out):
    """Copy of GDS whose top-cell pin shapes (x/16, metals li1..met5) are also drawn on
    x/20: the flow writes its pins on datatype 16 only, which the kit's KLayout deck does
    not read as metal (chip.md)."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(gds))
    top = ly.top_cell()
    for layer in range(67, 73):
        src = ly.find_layer(layer, 16)
        if src is not None:
            top.shapes(ly.layer(layer, 20)).insert(top.shapes(src))
    ly.write(str(out))
    return Path(out)


def lvs_netlist(odb, top, rundir):
    """Verilog of block TOP with power pins written by openroad from ODB, escaped names
    renamed: netgen merges them (\\a_q[0] and a bus bit a_q[0] would be one net)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    raw = rundir / f"{top}_pwr.v"
    (rundir / "write_verilog.tcl").write_text(
        f"read_db {Path(odb).resolve()}\nwrite_verilog -include_pwr_gnd {raw.name}\n")
    tools.run(["openroad", "-exit", "-no_init", "write_verilog.tcl"], rundir, "write_verilog.log")
    if not raw.is_file():
        raise ToolError(f"{raw}: openroad wrote no netlist")
    text = re.sub(r"\\(\S+)\s", lambda m: re.sub(r"\W", "_", m.group(1)) + " ", raw.read_text())
    out = rundir / f"{top}_lvs.v"
    out.write_text(text)
    return out


def lvs(layout_spice, netlist_v, top, cell_spice, rundir):
    """netgen LVS of the extracted block TOP against the Verilog netlist, read after the
    kit's SPICE and every cell's transistor SPICE (CELL_SPICE) into the same circuit."""
    return netgen.lvs(layout_spice, top, netlist_v, top, rundir,
                      schematic_libs=(tools.kit_view("spice"), *cell_spice))


def signoff(p, rundir, threads=None):
    """Cell counts, the power check, Magic DRC (full), the kit's KLayout deck and LVS of
    the flow's routed block (6_final.odb, the merged 6_final.gds)."""
    rundir = Path(rundir).resolve()
    threads = threads or tools.cores()
    top, gds = p["top"], p["results"] / "6_final.gds"
    res = BlockResult(name=top, cells=list(p["cells"]))
    res.af_cells = cell_counts(p)
    res.metrics = flow_metrics(p)

    t = time.monotonic()
    res.power_pins, res.power_problems = power_check(p["results"] / "6_final.odb", rundir / "power")
    res.seconds["power"] = time.monotonic() - t

    def magic_drc():
        t = time.monotonic()
        d = magic.drc(gds, top, rundir / "magic_drc")
        res.magic_drc, res.by_rule["magic"] = d.count, d.by_rule
        res.seconds["magic_drc"] = time.monotonic() - t

    def klayout():
        t = time.monotonic()
        k = klayout_drc.drc(pins_to_drawing(gds, rundir / f"{top}_pins20.gds"), top,
                            rundir / "klayout_drc", threads)
        res.klayout_drc, res.by_rule["klayout"] = k.count, k.by_rule
        res.seconds["klayout_drc"] = time.monotonic() - t

    def extract_lvs():
        t = time.monotonic()
        ext = magic.extract(gds, top, rundir / "extract")
        v = lvs_netlist(p["results"] / "6_final.odb", top, rundir / "netlist")
        r = lvs(ext, v, top, p["spice"], rundir / "lvs")
        res.lvs_match, res.lvs_problems = r.match, r.problems
        res.seconds["lvs"] = time.monotonic() - t

    # the three read the merged GDS each into a folder of its own; Magic and netgen run on
    # one core, so side by side they take the time of the longest, not of the sum
    with Pool(max_workers=3) as pool:
        for f in [pool.submit(step) for step in (magic_drc, klayout, extract_lvs)]:
            f.result()
    return res


# ---------------------------------------------------------------- simulation

def simulate(p, rundir, netlist, cycles=SIM_CYCLES, seed=SIM_SEED):
    """Icarus: RTL against NETLIST (gate level: the kit's functional models with zero
    delay, every cell's views/verilog model), both against the bench's own reference, on
    seeded random vectors. Returns (cycles, mismatches)."""
    rundir = Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ToolError(f"{netlist}: netlist not found")
    # the netlist's module has the RTL's name: a renamed copy lets both sit in one bench
    top = p["top"]
    gl = rundir / f"{top}_gl.v"
    text, n = re.subn(rf"^module {top}\b", f"module {top}_gl", netlist.read_text(), flags=re.M)
    if n != 1:
        raise ToolError(f"{netlist}: no module {top}")
    gl.write_text(text)
    ref = kit_ref() / "verilog"
    tb = f"tb_{top}"
    tools.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "sim.vvp",
               "-s", tb, f"-P{tb}.CYCLES={cycles}", f"-P{tb}.SEED={seed}",
               str(p["tb"]), str(p["rtl"]), *map(str, p["verilog"]), str(gl),
               str(ref / "primitives.v"), str(ref / f"{KIT}.v")], rundir, "iverilog.log")
    out = tools.run(["vvp", "-n", "sim.vvp"], rundir, "vvp.log")
    m = re.search(r"^AFSIM DONE cycles=(\d+) mismatches=(\d+)", out, re.M)
    if not m:
        raise ToolError(f"{rundir / 'vvp.log'}: the bench did not finish")
    return int(m.group(1)), int(m.group(2))


# ---------------------------------------------------------------- timing at the corners

def spec(name):
    """Block NAME's rows of the flow specification (flow/spec.csv)."""
    return sta.spec(name)


def timing(p, rundir):
    """STA of the routed block at every corner of the specification ({corner:
    sta.CornerTiming}), and every difference between what the flow and STA used and the
    specification: the block's SDC, the SDC the flow ended with (every port named), the
    flow's configuration and the corner/RC pairs STA read."""
    from .sta import read_netlist
    rundir = Path(rundir)
    s = spec(p["top"])
    res, sdc = p["results"], p["dir"] / "constraint.sdc"
    netlist = read_netlist(res / "6_final.v")
    problems = [f"{sdc}: {m}" for m in
                sta.sdc_mismatches(s, sta.sdc_facts(sta.read_sdc(sdc, rundir / "sdc")))]
    problems += [f"{res / '6_1_fill.sdc'}: {m}" for m in sta.sdc_mismatches(
        s, sta.sdc_facts(sta.read_sdc(res / "6_1_fill.sdc", rundir / "sdc_flow")),
        netlist.inputs, netlist.outputs)]
    problems += [f"flow configuration: {m}" for m in sta.config_mismatches(
        s, sta.flow_config(p["top"], rundir / "config"), sdc)]
    t = sta.sta(res / "6_final.odb", res / "6_1_fill.sdc", s, rundir / "sta")
    problems += [f"STA: {m}" for m in sta.sta_mismatches(s, t)]
    return t, problems


def run(name, work, cores=None, threads=None):
    """Block NAME whole, in WORK: flow, sign-off, simulation of the synthesised and routed
    netlists, STA at the specification's corners."""
    work = Path(work).resolve()
    t = time.monotonic()
    with measured("step", f"block {name} flow"):
        p = flow(name, work / "flow", cores)
    flow_s = time.monotonic() - t
    with measured("step", f"block {name} merged-GDS sign-off"):
        res = signoff(p, work / "signoff", threads)
    res.seconds["flow"] = flow_s
    t = time.monotonic()
    for kind, v in (("synth", p["results"] / "1_2_yosys.v"), ("routed", p["results"] / "6_final.v")):
        res.sim[kind] = simulate(p, work / f"sim_{kind}", v)
    res.seconds["sim"] = time.monotonic() - t
    t = time.monotonic()
    res.timing, res.spec = timing(p, work / "timing")
    res.seconds["sta"] = time.monotonic() - t
    return res


def stored(name, cores=None, threads=None):
    """Block NAME whole (run()) as an artefact of the store, made once per key: the flow's
    folder, the library's views, the GDS of the cells its RTL places, the source and the
    tools (afslice.store). Returns (its folder: WORK as run() fills it, BlockResult, the
    flow's paths()). The folder is the store's: what a caller writes goes elsewhere."""
    from . import store

    def make(work):
        res = run(name, work, cores, threads)
        return res, paths(name, work / "flow")
    inputs = [FLOW, REPO / "views", *(store.gds(c) for c in rtl_cells(name))]
    folder, (res, p) = store.artefact(
        "block", name, make, inputs=inputs,
        tools=("openroad", "yosys", "magic", "netgen", "klayout", "iverilog", "sta"),
        here=BUILD / "block" / f"{name}.unstored")
    return folder, res, p


def summary(res):
    """One line of block result RES."""
    cells = ", ".join(f"{c} {s}/{r}" for c, (s, r) in res.af_cells.items())
    return (f"{res.name}: cells synthesised/routed {cells}; power check {res.power_pins} pins, "
            f"{len(res.power_problems)} off their rails; Magic DRC {res.magic_drc}; "
            f"KLayout DRC {res.klayout_drc}; LVS {'match' if res.lvs_match else res.lvs_problems}; "
            f"sim {res.sim}; slack " + ", ".join(f"{c} setup {t.setup:+.3f} hold {t.hold:+.3f} ns"
                                                  for c, t in res.timing.items())
            + (f"; specification: {res.spec}" if res.spec else "") + f"; {res.metrics}; seconds "
            + ", ".join(f"{k} {v:.1f}" for k, v in res.seconds.items()))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m afslice.block")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="flow, sign-off and simulation of each block asked")
    r.add_argument("blocks", nargs="*", help=f"the blocks (default: all of {', '.join(BLOCKS)})")
    r.add_argument("--work", default=str(REPO / "build" / "block"),
                   help="each block runs in WORK/NAME")
    r.add_argument("--cores", type=int)
    a = ap.parse_args(argv)
    bad = [b for b in a.blocks if b not in BLOCKS]
    if bad:
        ap.error(f"{', '.join(bad)}: no such block (blocks: {', '.join(BLOCKS)})")
    rc = 0
    for name in a.blocks or BLOCKS:
        try:
            res = run(name, Path(a.work) / name, a.cores)
        except ToolError as e:
            print(f"afslice block {name}: {e}", file=sys.stderr)
            rc = 1
            continue
        print(summary(res), flush=True)
        rc = rc or (0 if res.clean else 1)
    return rc


if __name__ == "__main__":
    sys.exit(main())
