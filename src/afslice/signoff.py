"""Sign-off of one cell: every check the library promises, each returning a figure and a verdict.

    afslice signoff CELL    -> one line per check, non-zero exit on any failure

Build products go to build/<cell>/ (never committed); the committed views the checks
compare against live under views/ and reports/.
"""
import json
import re
import shutil
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

from . import BUILD, ROOT, VIEWS
from . import cells
from .arrange import arrangements
from .tools import ToolError, klayout_drc, magic, netgen, write_atomic

CORNERS = ("tt", "ss")
LIB = VIEWS / "lib" / "afslice__tt_025C_1v80.lib"


@dataclass
class Check:
    name: str
    ok: bool
    figure: str
    error: bool = False      # the step could not run (a tool failed, an input was bad)

    def line(self):
        return f"{'PASS' if self.ok else 'FAIL'}  {self.name:<22} {self.figure}"


def paths(cell):
    b = BUILD / cell
    return {
        "build": b, "gds": b / f"{cell}.gds",
        "schematic": VIEWS / "spice" / f"{cell}.spice",
        "verilog": VIEWS / "verilog" / f"{cell}.v",
        "lef": VIEWS / "lef" / f"{cell}.lef",
        "contacts": ROOT / "reports" / f"{cell}_contacts.md",
        "datasheet": ROOT / "docs" / f"{cell}.md",
        "results": b / "signoff.json",
    }


def build_gds(cell, out=None):
    mod = cells.get(cell)
    out = Path(out or paths(cell)["gds"])
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.gds")
    mod.build().write(tmp)
    tmp.replace(out)
    return out


def verilog_truth(cell, inputs, outputs):
    """Truth table of the cell's Verilog view, by simulating it in Icarus: the bench's
    expectations come from the model users simulate, not from a second Python copy."""
    p = paths(cell)
    d = p["build"] / "verilog"
    d.mkdir(parents=True, exist_ok=True)
    n = len(inputs)
    ports = ", ".join(f".{q}({q})" for q in inputs + outputs)
    tb = d / "tb.v"
    tb.write_text(
        "module tb;\n"
        f"  reg {', '.join(inputs)};\n  wire {', '.join(outputs)};\n"
        f"  {cell} dut({ports});\n  integer k;\n  initial begin\n"
        f"    for (k = 0; k < {2 ** n}; k = k + 1) begin\n"
        f"      {{{', '.join(inputs)}}} = k; #1;\n"
        f"      $display(\"T %0d {' '.join(['%b'] * len(outputs))}\", k, {', '.join(outputs)});\n"
        "    end\n  end\nendmodule\n")
    for cmd in (["iverilog", "-o", "tb.vvp", str(p["verilog"]), "tb.v"], ["vvp", "-n", "tb.vvp"]):
        r = subprocess.run(cmd, cwd=d, capture_output=True, text=True)
        if r.returncode:
            raise ToolError(f"{p['verilog']}: {cmd[0]} failed: {(r.stderr or r.stdout).strip()[:200]}")
    table = {}
    for m in re.finditer(r"^T (\d+) ([01x z]+)$", r.stdout, re.M):
        vals = m.group(2).split()
        if any(v not in "01" for v in vals):
            raise ToolError(f"{p['verilog']}: output {vals} is not 0/1 for input {m.group(1)}")
        table[int(m.group(1))] = [int(v) for v in vals]
    if len(table) != 2 ** n:
        raise ToolError(f"{p['verilog']}: the model gave {len(table)} of {2 ** n} input states")

    def fn(o):
        i = outputs.index(o)
        return lambda *bits: table[int("".join(str(b) for b in bits), 2)][i]
    return {o: fn(o) for o in outputs}


def swing_margin_mv(cell):
    """The swing margin the cell's datasheet promises, in mV."""
    ds = paths(cell)["datasheet"]
    if not ds.is_file():
        raise ToolError(f"{ds}: datasheet not found")
    m = re.search(r"^\|\s*Swing margin\s*\|\s*([0-9.]+)\s*mV", ds.read_text(), re.M)
    if not m:
        raise ToolError(f"{ds}: no '| Swing margin | N mV' row")
    return float(m.group(1))


def _guard(name, fn):
    try:
        return fn()
    except ToolError as e:
        return [Check(name, False, f"error: {e}", error=True)]


def check_drc(cell, gds):
    b = paths(cell)["build"]
    tapped, array = arrangements(gds, cell, b / "arrange")
    out = []
    for tool, run in (("magic", magic.drc), ("klayout", klayout_drc.drc)):
        for arr in (tapped, array):
            kind = arr.stem.rsplit("_", 1)[1]
            r = run(arr, arr.stem, b / f"drc_{tool}_{kind}")
            worst = ", ".join(f"{k}: {v}" for k, v in sorted(r.by_rule.items())[:3])
            out.append(Check(f"drc.{tool}.{kind}", r.clean, f"{r.count} errors" + (f" ({worst})" if worst else "")))
    return out


def extracted(cell, gds, parasitics=False):
    b = paths(cell)["build"]
    return magic.extract(gds, cell, b / ("pex" if parasitics else "ext"), parasitics=parasitics)


def check_lvs(cell, gds):
    p = paths(cell)
    r = netgen.lvs(extracted(cell, gds), cell, p["schematic"], cell, p["build"] / "lvs")
    return [Check("lvs", r.match, "match" if r.match else "; ".join(r.problems)[:200])]


def check_contacts(cell, gds):
    from .qa.contacts import contacts_markdown, single_contacts
    p = paths(cell)
    rows = single_contacts(gds, cell)
    if not p["contacts"].is_file():
        raise ToolError(f"{p['contacts']}: committed single-contact report missing (afslice contacts {cell})")
    same = contacts_markdown(cell, rows) == p["contacts"].read_text()
    return [Check("contacts", same, f"{len(rows)} single contacts"
                  + ("" if same else f", differ from {p['contacts'].name}"))]


def bench_outputs(cell):
    mod = cells.get(cell)
    ins = [k for k, v in mod.PINS.items() if v == "input"]
    outs = [k for k, v in mod.PINS.items() if v == "output"]
    return ins, verilog_truth(cell, ins, outs)


def check_sim(cell, gds, corners=CORNERS):
    from .bench.transitions import run_bench
    p = paths(cell)
    limit = swing_margin_mv(cell) / 1000
    ins, outs = bench_outputs(cell)
    pex = extracted(cell, gds, parasitics=True)
    checks = []
    for c in corners:
        r = run_bench(pex, cell, c, p["build"] / f"sim_{c}", outs, inputs=tuple(ins))
        bad = r.swing_failures(limit)
        ok = r.functional and not bad and not r.missing
        checks.append(Check(f"sim.{c}", ok,
                            f"{'functional' if r.functional else 'WRONG LOGIC'}, swing margin "
                            f"{r.swing_margin * 1000:.1f} mV (limit {limit * 1000:.0f}), "
                            f"worst delay {r.worst_delay * 1e12:.1f} ps"))
    return checks


def check_lef(cell, gds):
    from .views.lef import lef_matches, pin_on_shape
    p = paths(cell)
    if not p["lef"].is_file():
        raise ToolError(f"{p['lef']}: committed LEF missing (afslice lef {cell})")
    diff = lef_matches(gds, cell, p["lef"], directions=cells.get(cell).PINS)
    off = pin_on_shape(p["lef"], gds)
    ok = not diff and not off
    return [Check("lef", ok, "matches the layout" if ok else "; ".join(diff + off)[:200])]


def check_liberty(cell, gds):
    from .views.liberty import check_point, read_with_sta
    b = paths(cell)["build"]
    ok_sta = read_with_sta(LIB, b / "sta")
    pc = check_point(LIB, extracted(cell, gds, parasitics=True), cell, b / "lib_point")
    return [Check("liberty.sta", ok_sta, "OpenSTA reads it" if ok_sta else f"OpenSTA rejects {LIB.name}"),
            Check("liberty.arc", pc.ok, f"{pc.what}: table {pc.table * 1000:.1f} ps, "
                  f"re-simulated {pc.simulated * 1000:.1f} ps")]


def check_kit_copy(cell, gds):
    from .qa.kitxor import equal_kit_cells
    same = equal_kit_cells(gds, cell)
    return [Check("kit-copy", not same, "no kit cell equal" if not same else f"equal to {', '.join(same)}")]


def check_block(cell):
    """The parity block (flow/parity) built from this library: routed by OpenROAD, its
    merged GDS signed off, its netlists simulated against the RTL."""
    from . import block
    if cell != block.CELL:
        return [Check("block", False, f"no block places {cell} yet")]
    # a fresh flow (ORFS's make would keep stale results) in a folder of its own: the last
    # complete run in build/block is replaced only once this one has finished
    work, new = BUILD / "block", BUILD / "block.new"
    shutil.rmtree(new, ignore_errors=True)
    r = block.run(new)
    shutil.rmtree(work, ignore_errors=True)
    new.rename(work)
    sims = ", ".join(f"{k} {m} mismatches in {c} cycles" for k, (c, m) in r.sim.items())
    return [
        Check("block.flow", r.af_cells == block.N_CELLS,
              f"{r.af_cells}/{block.N_CELLS} {cell} placed and routed ({r.seconds.get('flow', 0):.0f} s)"),
        Check("block.drc.magic", r.magic_drc == 0, f"{r.magic_drc} errors on the merged GDS"),
        Check("block.drc.klayout", r.klayout_drc == 0, f"{r.klayout_drc} errors on the merged GDS"),
        Check("block.lvs", r.lvs_match, "match" if r.lvs_match else "; ".join(r.lvs_problems)[:200]),
        Check("block.sim", bool(r.sim) and all(c == block.SIM_CYCLES and m == 0
                                               for c, m in r.sim.values()), sims),
    ]


STEPS = ("drc", "lvs", "contacts", "sim", "lef", "liberty", "kit-copy", "block")


def preflight(steps=STEPS):
    """The kit (and for the block the flow) must be there before anything runs: a missing
    one is one error line, not a failure on every check."""
    from .tools import pdk_root
    pdk_root()
    if "block" in steps:
        from . import block
        block.flow_home()


def signoff(cell, steps=STEPS):
    """Run STEPS on CELL. The results file the report reads is replaced only when every
    step ran: a tool error leaves the last complete sign-off's results as they were."""
    preflight(steps)
    gds = build_gds(cell)
    fns = {"drc": check_drc, "lvs": check_lvs, "contacts": check_contacts, "sim": check_sim,
           "lef": check_lef, "liberty": check_liberty, "kit-copy": check_kit_copy}
    checks = []
    for s in steps:
        if s == "block":
            checks += _guard("block", lambda: check_block(cell))
        else:
            checks += _guard(s, lambda s=s: fns[s](cell, gds))
    if not any(c.error for c in checks):
        write_atomic(paths(cell)["results"], json.dumps([asdict(c) for c in checks], indent=1))
    return checks


def load_results(cell):
    res = paths(cell)["results"]
    if not res.is_file():
        raise ToolError(f"{res}: no sign-off results (run: afslice signoff {cell})")
    return [Check(**c) for c in json.loads(res.read_text())]
