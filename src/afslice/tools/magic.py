"""Magic: full DRC and extraction (LVS netlist, or netlist with parasitic capacitance)."""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import ToolError, pdk_root, run


@dataclass
class DrcResult:
    tool: str
    count: int                      # error boxes, counted from `drc listall why`
    by_rule: dict = field(default_factory=dict)
    items: list = field(default_factory=list)   # (rule, x, y): each error's centre, in um

    @property
    def clean(self):
        return self.count == 0


def _magic(script, rundir, log):
    rc = pdk_root() / "libs.tech/magic/sky130A.magicrc"
    tcl = Path(rundir) / f"{log}.tcl"
    Path(rundir).mkdir(parents=True, exist_ok=True)
    tcl.write_text(script + "\nquit -noprompt\n")
    return run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), tcl.name], rundir, f"{log}.log")


def _check_gds(gds):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds}: GDS not found")
    return gds


def drc(gds, top, rundir):
    """Magic DRC, style drc(full) (the default drc(fast) skips rules), on cell TOP of GDS."""
    gds = _check_gds(gds)
    out = _magic(f"""
gds read {gds}
if {{[lsearch [cellname list allcells] {top}] < 0}} {{ puts "AFERR no cell {top}"; quit -noprompt }}
load {top}
select top cell
drc style drc(full)
drc check
drc catchup
# count boxes from listall: `drc list count total` undercounts (TOOLCHAIN.md); each box's
# centre in um (internal units times the CIF output scale)
set s [cif scale out]
foreach {{why boxes}} [drc listall why] {{
    puts "AFDRC [llength $boxes]\t$why"
    foreach b $boxes {{
        puts "AFBOX [expr {{([lindex $b 0] + [lindex $b 2]) * $s / 2}}] [expr {{([lindex $b 1] + [lindex $b 3]) * $s / 2}}]\t$why"
    }}
}}
puts "AFDRC_END"
""", rundir, "magic_drc")
    if "AFERR" in out:
        raise ToolError(f"{gds}: no cell {top} in it")
    if "AFDRC_END" not in out:
        raise ToolError(f"{Path(rundir) / 'magic_drc.log'}: Magic stopped before the DRC finished")
    by_rule = {}
    for m in re.finditer(r"^AFDRC (\d+)\t(.*)$", out, re.M):
        by_rule[m.group(2)] = by_rule.get(m.group(2), 0) + int(m.group(1))
    items = [(m.group(3), round(float(m.group(1)), 4), round(float(m.group(2)), 4))
             for m in re.finditer(r"^AFBOX (\S+) (\S+)\t(.*)$", out, re.M)]
    if len(items) != sum(by_rule.values()):
        raise ToolError(f"{Path(rundir) / 'magic_drc.log'}: {len(items)} error boxes located "
                        f"of {sum(by_rule.values())} counted")
    return DrcResult("magic", sum(by_rule.values()), by_rule, items)


def extract(gds, top, rundir, parasitics=False):
    """Extract TOP from GDS; return the SPICE path. parasitics=True adds capacitance to
    substrate and between nets (ext2spice cthresh 0); the LVS form has devices only."""
    gds = _check_gds(gds)
    rundir = Path(rundir)
    # ext2spice must run in the folder holding the .ext files: with `extract path` it
    # silently wrote nothing (TOOLCHAIN.md)
    if parasitics:
        body = """extract style ngspice()
extract do all
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0"""
    else:
        body = """extract all
ext2spice lvs"""
    name = f"{top}{'.pex' if parasitics else ''}.spice"
    out_file = rundir / name
    if out_file.exists():
        out_file.unlink()
    _magic(f"""
gds read {gds}
load {top}
select top cell
{body}
ext2spice -o {name}
""", rundir, "magic_ext_pex" if parasitics else "magic_ext")
    if not out_file.is_file() or ".subckt" not in out_file.read_text().lower():
        raise ToolError(f"{out_file}: Magic wrote no netlist for {top}")
    if parasitics:
        _sort_caps(out_file)
    return out_file


def _sort_caps(path):
    """Magic writes the parasitic capacitors in no fixed order from one run to the next
    (and names them C0, C1, ... in that order). The same circuit listed in another order
    gives ngspice another matrix order and results that differ in the last digits, which
    the characteriser's adaptive steps carry into the tables: list them sorted by their
    nodes and number them in that order."""
    lines = path.read_text().splitlines()
    caps = [i for i, l in enumerate(lines) if re.match(r"C\d+ ", l)]
    if not caps or caps != list(range(caps[0], caps[-1] + 1)):
        return          # not one block: leave the file as Magic wrote it
    body = sorted(l.split(None, 1)[1] for l in (lines[i] for i in caps))
    lines[caps[0]:caps[-1] + 1] = [f"C{k} {b}" for k, b in enumerate(body)]
    path.write_text("\n".join(lines) + "\n")


def extract_block(gds, top, rundir):
    """A routed block TOP extracted once with parasitic C and written twice: flat (every
    device and capacitor at the top level: what ngspice simulates; Magic's hierarchical
    parasitic netlist names the subcells' inner nodes from the top, which ngspice cannot
    resolve) and hierarchical (one line per placed instance, whose pins carry the flat
    netlist's top-level net names). Returns (flat, hierarchical, top's .ext file)."""
    gds = _check_gds(gds)
    rundir = Path(rundir)
    flat, hier = rundir / f"{top}.flat.spice", rundir / f"{top}.hier.spice"
    for f in (flat, hier):
        if f.exists():
            f.unlink()
    _magic(f"""
gds read {gds}
load {top}
select top cell
extract style ngspice()
extract do all
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice hierarchy off
ext2spice -o {flat.name}
ext2spice hierarchy on
ext2spice -o {hier.name}
""", rundir, "magic_ext_block")
    for f in (flat, hier):
        if not f.is_file() or not f.stat().st_size:
            raise ToolError(f"{f}: Magic wrote no netlist for {top}")
    _sort_caps(flat)            # the same deck, so the same last digits, run to run
    return flat, hier, rundir / f"{top}.ext"
