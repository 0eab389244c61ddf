"""The parity block (flow/parity): af_xnx2_1 in a real OpenROAD block on sky130hd.

flow() runs OpenROAD-flow-scripts through flow/parity/Makefile to a routed, merged
6_final.gds; signoff() checks that GDS with Magic DRC (full), the kit's KLayout deck and
Magic extraction + netgen LVS against a netlist openroad writes from 6_final.odb;
simulate() runs the RTL and the synthesised and routed netlists side by side in Icarus on
seeded random vectors. standin() makes stand-in views of af_xnx2_1 from kit cells (kit
xor2_1 and xnor2_1 side by side, their A and B joined by met1 straps) so the block flow
runs before our own views exist; flow/parity/views.mk switches between the two.
"""
import argparse
import os
import re
import shutil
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


# ---------------------------------------------------------------- stand-in views

def _lef_macro(lef, name):
    m = re.search(rf"^MACRO {name}\n(.*?)^END {name}\n", lef.read_text(), re.M | re.S)
    if not m:
        raise ToolError(f"{lef}: no macro {name}")
    return m.group(1)


def _lef_rects(block, layer=None):
    """(layer, x0, y0, x1, y1) for each RECT in a LEF PORT/OBS block."""
    out, cur = [], None
    for line in block.splitlines():
        t = line.split()
        if t[:1] == ["LAYER"]:
            cur = t[1]
        elif t[:1] == ["RECT"] and (layer is None or cur == layer):
            out.append((cur, *map(float, t[1:5])))
    return out


def _lef_pin(macro, pin):
    m = re.search(rf"^  PIN {pin}\n(.*?)^  END {pin}\n", macro, re.M | re.S)
    return _lef_rects(m.group(1))


def _lib_group(text, head, source):
    """The text of the Liberty group starting at HEAD, by brace matching."""
    i = text.find(head)
    if i < 0:
        raise ToolError(f"{source}: no {head}")
    depth, j = 0, text.index("{", i)
    while True:
        c = text[j]
        depth += (c == "{") - (c == "}")
        j += 1
        if depth == 0:
            return text[i:j]


# Stand-in geometry (um): xor2_1 at x=0, xnor2_1 at x=3.22; both 3.22 x 2.72.
SX = 3.22
W = 2 * SX                      # 6.44 = 14 unithd sites
H = 2.72
# mcon (0.17 square) on each A and B pin of both cells, and met1 straps between them:
# A at y 1.09..1.26 inside both A pins (y 1.075..1.275), at the left end of xnor2_1's so
# the strap ends 0.56 short of the B riser; B on the top bar of both B pins (y
# 1.445..1.615), led up to a strap at y 1.90..2.13, 0.35 below the VPWR rail.
MCON = [(1.17, 1.09), (SX + 0.93, 1.09), (0.45, 1.445), (SX + 1.75, 1.445)]
MET1 = [(1.11, 1.06, SX + 1.16, 1.29),                 # A strap (mcon enclosure .06/.03)
        (0.42, 1.385, 0.65, 2.13), (SX + 1.72, 1.385, SX + 1.95, 2.13),  # B risers
        (0.42, 1.90, SX + 1.95, 2.13)]                 # B strap


def standin(outdir):
    """Write af_xnx2_1.{gds,lef,spice} and af_xnx2_1__tt_025C_1v80.lib into OUTDIR."""
    import klayout.db as kdb
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    ref = kit_ref()
    xor, xnor = f"{KIT}__xor2_1", f"{KIT}__xnor2_1"

    # GDS: flat copy of both kit cells, texts dropped (their A/B/Y would be doubled), our
    # labels added on the pin layers' label purpose (x/5; VNB on 64/59 as the kit).
    src = kdb.Layout()
    src.read(str(ref / "gds" / f"{KIT}.gds"))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    top = ly.create_cell(CELL)
    um = lambda v: round(v / ly.dbu)
    for name, dx in ((xor, 0.0), (xnor, SX)):
        c = src.cell(name)
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info.layer, info.datatype)
            for s in c.shapes(li).each():
                if not s.is_text():
                    top.shapes(dst).insert(s.polygon.moved(um(dx), 0))
    for info in (kdb.LayerInfo(l, d) for l, d in ((67, 44), (68, 20), (236, 0), (235, 4))):
        li = ly.layer(info)
        if info.layer in (236, 235):
            top.shapes(li).clear()
            top.shapes(li).insert(kdb.Box(0, 0, um(W), um(H)))
    for x, y in MCON:
        top.shapes(ly.layer(67, 44)).insert(kdb.Box(um(x), um(y), um(x + 0.17), um(y + 0.17)))
    for x0, y0, x1, y1 in MET1:
        top.shapes(ly.layer(68, 20)).insert(kdb.Box(um(x0), um(y0), um(x1), um(y1)))
    for li in ly.layer_indexes():          # one polygon set a layer: no overlapping doubles
        region = kdb.Region(top.shapes(li)).merged()
        top.shapes(li).clear()
        top.shapes(li).insert(region)
    labels = [(67, 5, "A", 1.15, 1.19), (67, 5, "B", 0.69, 1.53), (67, 5, "X", 2.99, 1.53),
              (67, 5, "XN", SX + 2.99, 1.87), (68, 5, "VPWR", 0.23, H), (68, 5, "VGND", 0.23, 0),
              (64, 5, "VPB", 0.23, H), (64, 59, "VNB", 0.23, 0)]
    for l, d, text, x, y in labels:
        top.shapes(ly.layer(l, d)).insert(kdb.Text(text, um(x), um(y)))
    opt = kdb.SaveLayoutOptions()
    opt.gds2_write_timestamps = False          # byte-identical run to run
    ly.write(str(outdir / f"{CELL}.gds"), opt)

    # LEF: X from xor2_1, XN from xnor2_1's Y; A and B are the met1 straps only: offered
    # the li1 of A, the router dropped its own mcon half over ours (ct.1_b in KLayout,
    # subcell overlap in Magic). All other li1, and our mcons, are obstructions.
    kit_lef = ref / "lef" / f"{KIT}.lef"
    mx, mn = _lef_macro(kit_lef, xor), _lef_macro(kit_lef, xnor)
    def rects(rs, dx=0.0):
        return "".join(f"      RECT {x0 + dx:.3f} {y0:.3f} {x1 + dx:.3f} {y1:.3f} ;\n"
                       for _, x0, y0, x1, y1 in rs)
    def pin(name, direction, ports, use="SIGNAL", extra=""):
        body = "".join(f"      LAYER {layer} ;\n{rs.replace('      R', '        R')}"
                       for layer, rs in ports)
        return (f"  PIN {name}\n    DIRECTION {direction} ;\n    USE {use} ;\n{extra}"
                f"    PORT\n{body}    END\n  END {name}\n")
    m1 = [("met1", *r) for r in MET1]
    abut = "    SHAPE ABUTMENT ;\n"
    obs_li = rects(_lef_rects(mx.split("  OBS")[1], "li1") + _lef_pin(mx, "A")
                   + _lef_pin(mx, "B")) + rects(
        _lef_rects(mn.split("  OBS")[1], "li1") + _lef_pin(mn, "A") + _lef_pin(mn, "B"), SX)
    lef = (f"VERSION 5.7 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n"
           f"MACRO {CELL}\n  CLASS CORE ;\n  FOREIGN {CELL} ;\n  ORIGIN 0.000 0.000 ;\n"
           f"  SIZE {W:.3f} BY {H:.3f} ;\n  SYMMETRY X Y R90 ;\n  SITE unithd ;\n"
           + pin("A", "INPUT", [("met1", rects(m1[:1]))])
           + pin("B", "INPUT", [("met1", rects(m1[1:]))])
           + pin("X", "OUTPUT", [("li1", rects(_lef_pin(mx, "X")))])
           + pin("XN", "OUTPUT", [("li1", rects(_lef_pin(mn, "Y"), SX))])
           + pin("VGND", "INOUT", [("met1", f"      RECT 0.000 -0.240 {W:.3f} 0.240 ;\n")],
                 "GROUND", abut)
           + pin("VPWR", "INOUT", [("met1", f"      RECT 0.000 2.480 {W:.3f} 2.960 ;\n")],
                 "POWER", abut)
           + pin("VNB", "INOUT", [("pwell", "      RECT 0.145 -0.085 0.315 0.085 ;\n")],
                 "GROUND")
           + pin("VPB", "INOUT", [("nwell", f"      RECT -0.190 1.305 {W + 0.19:.3f} 2.910 ;\n")],
                 "POWER")
           + "  OBS\n    LAYER li1 ;\n" + obs_li + "    LAYER mcon ;\n"
           + rects([("mcon", x, y, x + 0.17, y + 0.17) for x, y in MCON])
           + f"  END\nEND {CELL}\n\nEND LIBRARY\n")
    (outdir / f"{CELL}.lef").write_text(lef)

    # Liberty: the kit's xor2_1 group renamed, with xnor2_1's Y pin as XN; our own
    # footprint so the resizer (MATCH_CELL_FOOTPRINT) cannot swap it for a kit cell.
    lib_file = ref / "lib" / f"{KIT}__tt_025C_1v80.lib"
    lib = lib_file.read_text()
    header = lib[:lib.index('    cell ("')]
    header = header.replace('library ("sky130_fd_sc_hd__tt_025C_1v80")',
                            'library ("af_xnx2_1_standin__tt_025C_1v80")')
    gx = _lib_group(lib, f'cell ("{xor}")', lib_file)
    gy = _lib_group(_lib_group(lib, f'cell ("{xnor}")', lib_file), 'pin ("Y")', lib_file)
    cell = gx.replace(f'cell ("{xor}")', f'cell ("{CELL}")')
    cell = re.sub(r'cell_footprint : "[^"]*";', 'cell_footprint : "af_xnx2";', cell)
    cell = re.sub(r"area :\s*[\d.]+;", f"area : {W * H:.6f};", cell)
    cell = cell[:cell.rindex("}")] + "    " + gy.replace('pin ("Y")', 'pin ("XN")') + "\n    }"
    (outdir / f"{CELL}__tt_025C_1v80.lib").write_text(header + cell + "\n}\n")

    # SPICE for LVS: the two kit cells (netgen flattens them into the flat layout cell).
    (outdir / f"{CELL}.spice").write_text(
        f"* stand-in af_xnx2_1: kit xor2_1 (X) and xnor2_1 (XN) sharing A and B\n"
        f".subckt {CELL} A B VGND VNB VPB VPWR X XN\n"
        f"Xx A B VGND VNB VPB VPWR X {xor}\n"
        f"Xn A B VGND VNB VPB VPWR XN {xnor}\n.ends {CELL}\n")
    return outdir


# ---------------------------------------------------------------- flow

def _make(target, work, views=None, cores=None, log="make.log", quiet=False):
    cmd = ["make", "-f", str(FLOW_DIR / "Makefile"), target, f"BLOCK_WORK={Path(work).resolve()}"]
    if views:
        cmd.append(f"AF_VIEWS={views}")
    if cores:
        cmd.append(f"NUM_CORES={cores}")
    if quiet:
        cmd.insert(1, "-s")
    return tools.run(cmd, REPO, Path(work).resolve() / log)


def paths(work, views=None):
    """View files and the flow's result folder, as flow/parity/views.mk resolves them."""
    Path(work).mkdir(parents=True, exist_ok=True)
    out = _make("print-views", work, views, log="print-views.log", quiet=True)
    return {k: Path(v) for k, v in (l.split("=", 1) for l in out.splitlines() if "=" in l)}


def flow(work, views=None, cores=None):
    """Run ORFS (flow/parity/Makefile `flow`) into WORK; return paths() with 6_final.gds."""
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    _make("flow", work, views, cores, log="flow.log")
    p = paths(work, views)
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
    kit_spice = kit_ref() / "spice" / f"{KIT}.spice"
    return netgen.lvs(layout_spice, TOP, netlist_v, TOP, rundir,
                      schematic_libs=(kit_spice, af_spice))


def signoff(p, rundir, threads=None):
    """Magic DRC (full), the kit's KLayout deck and LVS of the flow's merged 6_final.gds."""
    rundir = Path(rundir).resolve()
    threads = threads or os.cpu_count() or 1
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


def run(work, views=None, cores=None, threads=None):
    """The whole block: flow, sign-off, simulation of the synthesised and routed netlists."""
    work = Path(work).resolve()
    t = time.monotonic()
    p = flow(work / "flow", views, cores)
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
    s = sub.add_parser("standin", help="write the stand-in views of af_xnx2_1")
    s.add_argument("outdir")
    r = sub.add_parser("run", help="flow, sign-off and simulation of the parity block")
    r.add_argument("--work", default=str(REPO / "build" / "block"))
    r.add_argument("--views", choices=("standin", "project"))
    r.add_argument("--cores", type=int)
    a = ap.parse_args(argv)
    try:
        if a.cmd == "standin":
            standin(a.outdir)
            return 0
        res = run(a.work, a.views, a.cores)
    except ToolError as e:
        print(f"afslice block: {e}", file=sys.stderr)
        return 1
    print(f"af_xnx2_1 cells {res.af_cells}/{N_CELLS}; Magic DRC {res.magic_drc}; "
          f"KLayout DRC {res.klayout_drc}; LVS {'match' if res.lvs_match else res.lvs_problems}; "
          f"sim {res.sim}; seconds " + ", ".join(f"{k} {v:.1f}" for k, v in res.seconds.items()))
    return 0 if res.clean else 1


if __name__ == "__main__":
    sys.exit(main())
