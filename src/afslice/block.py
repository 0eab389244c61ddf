"""The routed block (flow/cmp16): every registered cell of the library in a real OpenROAD
block on sky130hd.

flow() runs OpenROAD-flow-scripts through the block's Makefile to a routed, merged
6_final.gds; signoff() counts the library's instances in the synthesised and routed
netlists and checks the GDS with Magic DRC (full), the kit's KLayout deck and Magic
extraction + netgen LVS against a netlist openroad writes from 6_final.odb; simulate()
runs the RTL and a gate-level netlist side by side in Icarus on seeded random vectors,
both also against a reference the bench computes. The block's views (views.mk) are the
library's committed views of every cell `afslice cells` lists and a GDS per cell drawn by
`afslice gds`: no code here names a cell.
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

from . import sta, tools
from .tools import ToolError, magic, netgen, klayout_drc

REPO = Path(__file__).resolve().parents[2]
FLOW_DIR = REPO / "flow" / "cmp16"
TOP = FLOW_DIR.name            # the block's top module is its folder's name (views.mk)
KIT = "sky130_fd_sc_hd"
SIM_SEED = 20240611            # fixed: the vectors repeat run to run
SIM_CYCLES = 2000              # limit by count, not by seconds
_LISTS = ("cells", "gds", "spice", "verilog")   # print-views keys holding lists


def registered():
    """The library's cells the block takes, as `afslice cells --step block` lists them: a
    cell whose NOT_YET lists the block is not in it (the sign-off names it: UNMET)."""
    from .signoff import covered
    return covered("block")


def kit_ref():
    return tools.pdk_root() / "libs.ref" / KIT


def flow_home():
    """OpenROAD-flow-scripts' flow/ folder ($FLOW_HOME), checked before a run starts."""
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise ToolError(f"{home / 'Makefile'}: OpenROAD-flow-scripts not found (set FLOW_HOME)")
    return home


def _make(target, work, cores=None, log="make.log", quiet=False):
    flow_home()
    cmd = ["make", "-f", str(FLOW_DIR / "Makefile"), target, f"BLOCK_WORK={Path(work).resolve()}"]
    if cores:
        cmd.append(f"NUM_CORES={cores}")
    if quiet:
        cmd.insert(1, "-s")
    return tools.run(cmd, REPO, Path(work).resolve() / log)


def paths(work):
    """The block's files as its views.mk resolves them: top (name), cells (names), rtl, tb,
    lef, lib, gds, spice, verilog (one file each or, for gds/spice/verilog, one per cell),
    dir, and the flow's results and logs folders."""
    Path(work).mkdir(parents=True, exist_ok=True)
    out = _make("print-views", work, log="print-views.log", quiet=True)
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
    """Every registered cell is in the library LEF (MACRO) and the Liberty file (cell):
    a missing one is one error naming the file, before the flow starts."""
    for f, pattern in ((p["lef"], r"^\s*MACRO\s+{}\s*$"), (p["lib"], r'^\s*cell\s*\(\s*"?{}"?\s*\)')):
        if not Path(f).is_file():
            raise ToolError(f"{f}: view not found")
        text = Path(f).read_text()
        missing = [c for c in registered() if not re.search(pattern.format(c), text, re.M)]
        if missing:
            raise ToolError(f"{f}: no {', '.join(missing)} in it")


def flow(work, cores=None):
    """Run ORFS (the block's Makefile `flow`) into WORK; return paths() with 6_final.gds."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    p = paths(work)
    check_views(p)
    _make("flow", work, cores, log="flow.log")
    final = p["results"] / "6_final.gds"
    if not final.is_file():
        raise ToolError(f"{final}: the flow ended without a final GDS")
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
    # cell -> (instances in the synthesised netlist, in the routed one), every registered
    # cell and any other af_* master found
    af_cells: dict = field(default_factory=dict)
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
        """Every registered cell placed, and so is every other af_* master found."""
        names = registered()
        return bool(names) and all(self.placed(c) for c in [*names, *self.af_cells])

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
        return (self.cells_placed and self.magic_drc == 0 and self.klayout_drc == 0
                and self.lvs_match and self.sims_ok and self.timing_met)


def cell_counts(p):
    """{cell: (synthesised, routed)} from 1_2_yosys.v and 6_final.v."""
    synth = count_af(p["results"] / "1_2_yosys.v")
    routed = count_af(p["results"] / "6_final.v")
    names = dict.fromkeys([*registered(), *sorted(synth), *sorted(routed)])
    return {c: (synth[c], routed[c]) for c in names}


def flow_metrics(p):
    """Worst setup slack and utilisation from the flow's final report (ORFS metrics)."""
    f = p["logs"] / "6_report.json"
    if not f.is_file():
        return {}
    d = json.loads(f.read_text())
    return {"setup_ws": d.get("finish__timing__setup__ws"),
            "utilisation": d.get("finish__design__instance__utilization")}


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


def lvs_netlist(odb, rundir):
    """Verilog with power pins written by openroad from ODB, escaped names renamed: netgen
    merges them (\\a_q[0] and a bus bit a_q[0] would be one net)."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    raw = rundir / f"{TOP}_pwr.v"
    (rundir / "write_verilog.tcl").write_text(
        f"read_db {Path(odb).resolve()}\nwrite_verilog -include_pwr_gnd {raw.name}\n")
    tools.run(["openroad", "-exit", "-no_init", "write_verilog.tcl"], rundir, "write_verilog.log")
    if not raw.is_file():
        raise ToolError(f"{raw}: openroad wrote no netlist")
    text = re.sub(r"\\(\S+)\s", lambda m: re.sub(r"\W", "_", m.group(1)) + " ", raw.read_text())
    out = rundir / f"{TOP}_lvs.v"
    out.write_text(text)
    return out


def lvs(layout_spice, netlist_v, cell_spice, rundir):
    """netgen LVS of the extracted block against the Verilog netlist, read after the kit's
    SPICE and every cell's transistor SPICE (CELL_SPICE) into the same circuit."""
    return netgen.lvs(layout_spice, TOP, netlist_v, TOP, rundir,
                      schematic_libs=(tools.kit_view("spice"), *cell_spice))


def signoff(p, rundir, threads=None):
    """Cell counts, Magic DRC (full), the kit's KLayout deck and LVS of the flow's merged
    6_final.gds."""
    rundir = Path(rundir).resolve()
    threads = threads or tools.cores()
    res, gds = BlockResult(), p["results"] / "6_final.gds"
    res.af_cells = cell_counts(p)
    res.metrics = flow_metrics(p)

    t = time.monotonic()
    d = magic.drc(gds, TOP, rundir / "magic_drc")
    res.magic_drc, res.by_rule["magic"] = d.count, d.by_rule
    res.seconds["magic_drc"] = time.monotonic() - t

    t = time.monotonic()
    k = klayout_drc.drc(pins_to_drawing(gds, rundir / f"{TOP}_pins20.gds"), TOP,
                        rundir / "klayout_drc", threads)
    res.klayout_drc, res.by_rule["klayout"] = k.count, k.by_rule
    res.seconds["klayout_drc"] = time.monotonic() - t

    t = time.monotonic()
    ext = magic.extract(gds, TOP, rundir / "extract")
    v = lvs_netlist(p["results"] / "6_final.odb", rundir / "netlist")
    r = lvs(ext, v, p["spice"], rundir / "lvs")
    res.lvs_match, res.lvs_problems = r.match, r.problems
    res.seconds["lvs"] = time.monotonic() - t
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
    gl = rundir / f"{TOP}_gl.v"
    text, n = re.subn(rf"^module {TOP}\b", f"module {TOP}_gl", netlist.read_text(), flags=re.M)
    if n != 1:
        raise ToolError(f"{netlist}: no module {TOP}")
    gl.write_text(text)
    ref = kit_ref() / "verilog"
    tb = f"tb_{TOP}"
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

def spec():
    """The block's rows of the flow specification (flow/spec.csv)."""
    return sta.spec(TOP)


def timing(p, rundir):
    """STA of the routed block at every corner of the specification ({corner:
    sta.CornerTiming}), and every difference between what the flow and STA used and the
    specification: the block's SDC, the SDC the flow ended with (every port named), the
    flow's configuration and the corner/RC pairs STA read."""
    from .e2e import read_netlist
    rundir = Path(rundir)
    s = spec()
    res = p["results"]
    netlist = read_netlist(res / "6_final.v")
    problems = [f"{FLOW_DIR / 'constraint.sdc'}: {m}" for m in
                sta.sdc_mismatches(s, sta.sdc_facts(sta.read_sdc(FLOW_DIR / "constraint.sdc", rundir / "sdc")))]
    problems += [f"{res / '6_1_fill.sdc'}: {m}" for m in sta.sdc_mismatches(
        s, sta.sdc_facts(sta.read_sdc(res / "6_1_fill.sdc", rundir / "sdc_flow")),
        netlist.inputs, netlist.outputs)]
    problems += [f"flow configuration: {m}" for m in sta.config_mismatches(
        s, sta.flow_config(FLOW_DIR / "Makefile", rundir / "config"), FLOW_DIR / "constraint.sdc")]
    t = sta.sta(res / "6_final.odb", res / "6_1_fill.sdc", s, rundir / "sta")
    problems += [f"STA: {m}" for m in sta.sta_mismatches(s, t)]
    return t, problems


def run(work, cores=None, threads=None):
    """The whole block: flow, sign-off, simulation of the synthesised and routed netlists,
    STA at the specification's corners."""
    work = Path(work).resolve()
    t = time.monotonic()
    p = flow(work / "flow", cores)
    flow_s = time.monotonic() - t
    res = signoff(p, work / "signoff", threads)
    res.seconds["flow"] = flow_s
    t = time.monotonic()
    for name, v in (("synth", p["results"] / "1_2_yosys.v"), ("routed", p["results"] / "6_final.v")):
        res.sim[name] = simulate(p, work / f"sim_{name}", v)
    res.seconds["sim"] = time.monotonic() - t
    t = time.monotonic()
    res.timing, res.spec = timing(p, work / "timing")
    res.seconds["sta"] = time.monotonic() - t
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m afslice.block")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help=f"flow, sign-off and simulation of the {TOP} block")
    r.add_argument("--work", default=str(REPO / "build" / "block"))
    r.add_argument("--cores", type=int)
    a = ap.parse_args(argv)
    try:
        res = run(a.work, a.cores)
    except ToolError as e:
        print(f"afslice block: {e}", file=sys.stderr)
        return 1
    cells = ", ".join(f"{c} {s}/{r}" for c, (s, r) in res.af_cells.items())
    print(f"{TOP}: cells synthesised/routed {cells}; Magic DRC {res.magic_drc}; "
          f"KLayout DRC {res.klayout_drc}; LVS {'match' if res.lvs_match else res.lvs_problems}; "
          f"sim {res.sim}; slack " + ", ".join(f"{c} setup {t.setup:+.3f} hold {t.hold:+.3f} ns"
                                                for c, t in res.timing.items())
          + (f"; specification: {res.spec}" if res.spec else "") + f"; {res.metrics}; seconds "
          + ", ".join(f"{k} {v:.1f}" for k, v in res.seconds.items()))
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
