"""netgen LVS with the kit's setup file; the verdict comes from the JSON report."""
import json
from dataclasses import dataclass, field
from pathlib import Path

from . import ToolError, pdk_root, run


@dataclass
class LvsResult:
    match: bool
    problems: list = field(default_factory=list)


def lvs(layout, layout_cell, schematic, schematic_cell, rundir, schematic_libs=()):
    """LVS of LAYOUT (extracted SPICE) against SCHEMATIC. SCHEMATIC_LIBS are read first into
    the same schematic circuit (e.g. the kit's SPICE and our cells' SPICE before a block's
    Verilog netlist): `readnet` takes a file type from the suffix (.v is Verilog)."""
    setup = pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"
    files = [Path(f) for f in (layout, *schematic_libs, schematic)]
    for f in files:
        if not f.is_file():
            raise ToolError(f"{f}: netlist not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for f in ("lvs.out", "lvs.json"):
        (rundir / f).unlink(missing_ok=True)

    def kind(f):
        return "verilog" if f.suffix == ".v" else "spice"
    sch = [f.resolve() for f in (*map(Path, schematic_libs), Path(schematic))]
    lines = [f"set sch [readnet {kind(sch[0])} {sch[0]}]"]
    lines += [f"readnet {kind(f)} {f} $sch" for f in sch[1:]]
    lines += [f"set lay [readnet spice {Path(layout).resolve()}]",
              f'lvs "$lay {layout_cell}" "$sch {schematic_cell}" {setup} lvs.out -json']
    (rundir / "lvs.tcl").write_text("\n".join(lines) + "\n")
    run(["netgen", "-batch", "source", "lvs.tcl"], rundir, "netgen.log")
    return verdict(rundir)


def verdict(rundir):
    """Read netgen's reports in RUNDIR. "Circuits match uniquely." is printed even when W or
    L differ (TOOLCHAIN.md): a pass needs the JSON free of bad nets, bad devices, property
    errors and pin/device/net count differences, and none of the failure lines."""
    rundir = Path(rundir)
    js, report = rundir / "lvs.json", rundir / "lvs.out"
    if not js.is_file() or not report.is_file():
        raise ToolError(f"{js}: netgen wrote no report")
    problems = []
    try:
        data = json.loads(js.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise ToolError(f"{js}: unreadable netgen report ({type(e).__name__})") from None
    for circuit in data if isinstance(data, list) else [data]:
        name = circuit.get("name", ["?", "?"])
        for key in ("badnets", "badelements"):
            if circuit.get(key):
                problems.append(f"{name}: {len(circuit[key])} {key}")
        if circuit.get("properties"):
            problems.append(f"{name}: property errors")
        pins = circuit.get("pins")
        if pins and len(pins) == 2 and sorted(map(str, pins[0])) != sorted(map(str, pins[1])):
            problems.append(f"{name}: pins differ {pins[0]} vs {pins[1]}")
        for key in ("devices", "nets"):
            v = circuit.get(key)
            if v and len(v) == 2 and v[0] != v[1]:
                problems.append(f"{name}: {key} differ {v[0]} vs {v[1]}")
    text = report.read_text()
    for bad in ("Netlists do not match", "Property errors were found", "failed pin matching"):
        if bad in text:
            problems.append(bad)
    if "Circuits match uniquely" not in text and not problems:
        problems.append("no unique match reported")
    return LvsResult(not problems, problems)
