"""netgen LVS with the kit's setup file; the verdict comes from the JSON report."""
import json
from dataclasses import dataclass, field
from pathlib import Path

from . import ToolError, pdk_root, run


@dataclass
class LvsResult:
    match: bool
    problems: list = field(default_factory=list)


def lvs(layout, layout_cell, schematic, schematic_cell, rundir):
    setup = pdk_root() / "libs.tech/netgen/sky130A_setup.tcl"
    for f in (layout, schematic):
        if not Path(f).is_file():
            raise ToolError(f"{f}: netlist not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / "lvs.out"
    out = run(["netgen", "-batch", "lvs", f"{Path(layout).resolve()} {layout_cell}",
               f"{Path(schematic).resolve()} {schematic_cell}", str(setup), report.name, "-json"],
              rundir, "netgen.log")
    js = rundir / "lvs.json"
    if not js.is_file():
        raise ToolError(f"{js}: netgen wrote no JSON report")
    problems = []
    text = report.read_text() if report.is_file() else out
    # "Circuits match uniquely." is printed even when W or L differ (TOOLCHAIN.md): a pass
    # needs the JSON free of bad nets, bad devices, property errors and pin mismatches.
    data = json.loads(js.read_text())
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
        dev = circuit.get("devices")
        if dev and len(dev) == 2 and dev[0] != dev[1]:
            problems.append(f"{name}: device counts differ")
        nets = circuit.get("nets")
        if nets and len(nets) == 2 and nets[0] != nets[1]:
            problems.append(f"{name}: net counts differ {nets[0]} vs {nets[1]}")
    for bad in ("Netlists do not match", "Property errors were found", "failed pin matching"):
        if bad in text:
            problems.append(bad)
    if "Circuits match uniquely" not in text and not problems:
        problems.append("no unique match reported")
    return LvsResult(not problems, problems)
