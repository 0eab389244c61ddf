"""netgen LVS with the kit's setup file; the verdict comes from the JSON report. The devices'
sizes, which netgen holds only within its tolerance, are compared exactly here too."""
import json
import re
from collections import Counter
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


# SPICE scale suffixes (case-insensitive; "meg" and "mil" before "m", which is milli)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
           "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*", re.I)


def _number(text, where):
    m = _NUMBER.fullmatch(text)
    if not m:
        raise ToolError(f"{where}: {text!r} is not a number")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1)


def device_sizes(spice, cell):
    """Counter of (model, W, L) over the devices of CELL's .subckt in SPICE, W and L in um.
    The kit's models set `.option scale=1.0u`, so a value is read in microns after its
    suffix: Magic's and the hand schematic's w=0.42 and the kit's w=420000u are one width.
    A device of m=K counts K times (netgen reads m as parallel copies; `mult` only feeds
    the models' mismatch term and netgen's setup deletes it); one of nf=N counts as N
    fingers of W/N (BSIM4's W is the total over the fingers), as Magic extracts a drawn
    finger. Only transistors (X or M lines) are listed: netgen's device counts hold the rest."""
    spice = Path(spice)
    if not spice.is_file():
        raise ToolError(f"{spice}: netlist not found")
    text = re.sub(r"\n\+", " ", spice.read_text())
    # the body starts after the header line: a port named like a device (X1) is no device
    body = re.search(rf"^\.subckt\s+{re.escape(cell)}\b[^\n]*\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ToolError(f"{spice}: no .subckt {cell}")
    sizes = Counter()
    for line in body.group(1).splitlines():
        line = re.sub(r"\s*=\s*", "=", re.split(r"\s[$;]", line)[0]).strip()
        if not line or line[0] not in "XxMm":
            continue
        tok = line.split()
        pos = [t for t in tok if "=" not in t]
        par = dict(t.lower().split("=", 1) for t in tok if "=" in t)
        where = f"{spice}: {tok[0]}"
        if "w" not in par or "l" not in par:
            raise ToolError(f"{where} has no w= and l= (only a flat cell of devices is compared)")
        w, l = _number(par["w"], where), _number(par["l"], where)
        m, nf = (_number(par.get(k, "1"), where) for k in ("m", "nf"))
        if m != int(m) or nf != int(nf) or m < 1 or nf < 1:
            raise ToolError(f"{where}: m={par.get('m', 1)} nf={par.get('nf', 1)} not whole counts")
        sizes[(pos[-1].lower(), round(w / nf, 6), round(l, 6))] += int(m * nf)
    return sizes


def size_differences(layout, schematic, cell):
    """The devices' drawn sizes against the schematic's, exactly: netgen's setup lets W and
    L differ by 1 % (and merges parallel devices by adding W), so a device drawn 5 nm wide
    passes LVS. Compares the multisets of (model, W, L) of CELL in the extracted LAYOUT and
    in SCHEMATIC; returns [] when equal, else the first size each side has that the other
    lacks."""
    lay, sch = device_sizes(layout, cell), device_sizes(schematic, cell)
    out = []
    for side, mine, other, them in (("schematic", sch, lay, "layout"), ("layout", lay, sch, "schematic")):
        extra = sorted((mine - other).elements())
        if extra:
            model, w, l = extra[0]
            more = f" (and {len(extra) - 1} more)" if len(extra) > 1 else ""
            out.append(f"{side} {model} W={w:g} L={l:g} not in the {them}{more}")
    return out
