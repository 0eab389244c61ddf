"""The parity block (flow/parity): af_xnx2_1 in a real OpenROAD block on sky130hd.

flow() runs OpenROAD-flow-scripts through flow/parity/Makefile to a routed, merged
6_final.gds; signoff() checks that GDS with Magic DRC (full), the kit's KLayout deck and
Magic extraction + netgen LVS against a netlist openroad writes from 6_final.odb;
simulate() runs the RTL and the synthesised and routed netlists side by side in Icarus on
seeded random vectors. The block uses the library's committed views of af_xnx2_1
(flow/parity/views.mk) and a GDS drawn by `afslice gds`.
"""
import argparse
import os
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import tools
from .tools import ToolError, magic, netgen, klayout_drc

REPO = Path(__file__).resolve().parents[2]
FLOW_DIR = REPO / "flow" / "parity"
TOP = "parity"
CELL = "af_xnx2_1"
KIT = "sky130_fd_sc_hd"
N_CELLS = 15                   # af_xnx2_1 instances the RTL places (8 + 4 + 2 + 1)
SIM_SEED = 20240611            # fixed: the vectors repeat run to run
SIM_CYCLES = 2000              # limit by count, not by seconds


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
    """View files and the flow's result folder, as flow/parity/views.mk resolves them."""
    Path(work).mkdir(parents=True, exist_ok=True)
    out = _make("print-views", work, log="print-views.log", quiet=True)
    return {k: Path(v) for k, v in (l.split("=", 1) for l in out.splitlines() if "=" in l)}


def flow(work, cores=None):
    """Run ORFS (flow/parity/Makefile `flow`) into WORK; return paths() with 6_final.gds."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    _make("flow", work, cores, log="flow.log")
    p = paths(work)
    final = p["results"] / "6_final.gds"
    if not final.is_file():
        raise ToolError(f"{final}: the flow ended without a final GDS")
    return p


# ---------------------------------------------------------------- sign-off

@dataclass
class BlockResult:
    af_cells: int = 0                 # af_xnx2_1 instances in the routed netlist
    magic_drc: int = -1
    klayout_drc: int = -1
    lvs_match: bool = False
    lvs_problems: list = field(default_factory=list)
    sim: dict = field(default_factory=dict)   # netlist -> (cycles, mismatches)
    by_rule: dict = field(default_factory=dict)
    seconds: dict = field(default_factory=dict)

    @property
    def clean(self):
        return (self.af_cells == N_CELLS and self.magic_drc == 0 and self.klayout_drc == 0
                and self.lvs_match and bool(self.sim)
                and all(m == 0 and c == SIM_CYCLES for c, m in self.sim.values()))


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
    merges them (\\d_q[0] and a bus bit d_q[0] would be one net)."""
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


def lvs(layout_spice, netlist_v, af_spice, rundir):
    """netgen LVS of the extracted block against the Verilog netlist, read after the kit's
    SPICE and af_xnx2_1's transistor SPICE into the same circuit."""
    return netgen.lvs(layout_spice, TOP, netlist_v, TOP, rundir,
                      schematic_libs=(tools.kit_view("spice"), af_spice))


def signoff(p, rundir, threads=None):
    """Magic DRC (full), the kit's KLayout deck and LVS of the flow's merged 6_final.gds."""
    rundir = Path(rundir).resolve()
    threads = threads or tools.cores()
    res, gds = BlockResult(), p["results"] / "6_final.gds"
    routed_v = p["results"] / "6_final.v"
    if not routed_v.is_file():
        raise ToolError(f"{routed_v}: no routed netlist")
    res.af_cells = len(re.findall(rf"^\s*{CELL}\s", routed_v.read_text(), re.M))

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
    """Icarus: RTL against NETLIST (gate level, the kit's functional models with zero
    delay, our views/verilog model) on seeded random vectors. Returns (cycles, mismatches)."""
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
    tools.run(["iverilog", "-g2005", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-o", "sim.vvp",
               "-s", "tb_parity", f"-Ptb_parity.CYCLES={cycles}", f"-Ptb_parity.SEED={seed}",
               str(FLOW_DIR / "tb_parity.v"), str(p["rtl"]), str(p["verilog"]), str(gl),
               str(ref / "primitives.v"), str(ref / f"{KIT}.v")], rundir, "iverilog.log")
    out = tools.run(["vvp", "-n", "sim.vvp"], rundir, "vvp.log")
    m = re.search(r"^AFSIM DONE cycles=(\d+) mismatches=(\d+)", out, re.M)
    if not m:
        raise ToolError(f"{rundir / 'vvp.log'}: the bench did not finish")
    return int(m.group(1)), int(m.group(2))


def run(work, cores=None, threads=None):
    """The whole block: flow, sign-off, simulation of the synthesised and routed netlists."""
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
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m afslice.block")
    sub = ap.add_subparsers(dest="cmd", required=True)
    r = sub.add_parser("run", help="flow, sign-off and simulation of the parity block")
    r.add_argument("--work", default=str(REPO / "build" / "block"))
    r.add_argument("--cores", type=int)
    a = ap.parse_args(argv)
    try:
        res = run(a.work, a.cores)
    except ToolError as e:
        print(f"afslice block: {e}", file=sys.stderr)
        return 1
    print(f"af_xnx2_1 cells {res.af_cells}/{N_CELLS}; Magic DRC {res.magic_drc}; "
          f"KLayout DRC {res.klayout_drc}; LVS {'match' if res.lvs_match else res.lvs_problems}; "
          f"sim {res.sim}; seconds " + ", ".join(f"{k} {v:.1f}" for k, v in res.seconds.items()))
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
