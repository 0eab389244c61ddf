"""Reference netlists of the 4:2 compressor slice's function (af_cmp42_1), for its bench:

(A) "synthesised": the slice's RTL (flow/cmp42) through the flow's own synthesis for
    sky130hd (OpenROAD-flow-scripts' `synth` step, every setting the platform's), the
    kit cells of its netlist as placed there.
(B) "fa chain": two kit full adders, FA1(X1, X2, X3) -> S1, COUT and FA2(S1, X4, CIN) ->
    SUM, CARRY.
(C) "composed": the library's drawn cells wired as the slice: two af_xnx2_1 (X1^X2 and
    X3^X4, both polarities), four af_mux2_1 (COUT = X12 ? X3 : X1, XOR4 = X12 ? X34N : X34,
    CARRY = XOR4 ? CIN : X4, SUM = XOR4 ? CINN : CIN) and a kit inv_1 (CIN -> CINN).

Every cell is its layout extracted with parasitic C: the kit's from the kit GDS
(kitcells.extract_kit_cell, once per distinct cell), the library's from their drawn layout
(store.extracted), so the three compare like for like with the drawn slice. Nets inside
a cell are as extracted; every net that joins two or more cells also carries ROUTE_C
(af_cmp42_1's estimate of a route across the slice) to VGND, one capacitor a net; a net on
one cell only (a port, an unused output) carries none: the bench wires its drivers and
loads straight to the pins.

A tie cell (kit conb_1) is two poly resistors of about a tenth of a square (a few ohms)
from the rails to HI and LO, with no transistor to bench: its HI net is written as VPWR
and its LO net as VGND, and the cell is still counted in the reference's cells and area.

Each file holds one top .subckt, pins X1 X2 X3 X4 CIN SUM CARRY COUT and the supplies, and
every subckt it instantiates, renamed TOP__CELL: a bench deck includes several references
(and maybe the kit's own netlist) side by side, where one name defined twice would be
ambiguous. A reference is written only after its own top-level structure, read back from
the text, computes the slice's Verilog model in every input state with the cells' Liberty
functions.
"""
import argparse
import functools
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, VIEWS, store, tools
from ..block import flow_home
from ..cells.af_cmp42_1 import NAME, ROUTE_C
from ..e2e import Logic, cell_logic
from ..sta import Netlist, read_netlist
from ..report import kit_area
from ..tools import ToolError, kit_view, write_atomic
from ..views.char import kit_lib_path
from .kitcells import extract_kit_cell, kit_netlist_cell

FLOW_DIR = ROOT / "flow" / "cmp42"      # the RTL and its flow config (top module: folder name)
INPUTS = ("X1", "X2", "X3", "X4", "CIN")
OUTPUTS = ("SUM", "CARRY", "COUT")
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
KIT = "sky130_fd_sc_hd__"
TIES = {KIT + "conb_1": {"HI": "VPWR", "LO": "VGND"}}
LIBRARY_LIB = VIEWS / "lib" / "afslice__tt_025C_1v80.lib"   # the library cells' functions

# (B) and (C): {instance: (cell, {pin: net})}, signal pins only (supplies join by name)
FA_CHAIN = {
    "fa1": (KIT + "fa_1", {"A": "X1", "B": "X2", "CIN": "X3", "SUM": "S1", "COUT": "COUT"}),
    "fa2": (KIT + "fa_1", {"A": "S1", "B": "X4", "CIN": "CIN", "SUM": "SUM", "COUT": "CARRY"}),
}
COMPOSED = {
    "xnx_12": ("af_xnx2_1", {"A": "X1", "B": "X2", "X": "X12", "XN": "X12N"}),
    "xnx_34": ("af_xnx2_1", {"A": "X3", "B": "X4", "X": "X34", "XN": "X34N"}),
    "mux_cout": ("af_mux2_1", {"A0": "X1", "A1": "X3", "S": "X12", "X": "COUT"}),
    "mux_xor4": ("af_mux2_1", {"A0": "X34", "A1": "X34N", "S": "X12", "X": "XOR4"}),
    "mux_carry": ("af_mux2_1", {"A0": "X4", "A1": "CIN", "S": "XOR4", "X": "CARRY"}),
    "mux_sum": ("af_mux2_1", {"A0": "CIN", "A1": "CINN", "S": "XOR4", "X": "SUM"}),
    "inv_cin": (KIT + "inv_1", {"A": "CIN", "Y": "CINN"}),
}


@dataclass
class Reference:
    name: str
    spice: Path
    cell: str              # the top subckt
    area: float            # um2, the sum of the cells' LEF SIZEs
    cells: dict            # {kit or library cell: count}


# ---------------------------------------------------------------- the SPICE text

def _joined(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def _subckts(path, prefix):
    """{name: (pins, lines)} of every .subckt in PATH, each renamed PREFIX+name, and every
    instance of one of them renamed alike (device models keep their names)."""
    blocks, cur = {}, None
    for line in _joined(Path(path).read_text()):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            cur = tok[1]
            blocks[cur] = ([t for t in tok[2:] if "=" not in t], [line])
        elif cur and tok and tok[0].lower() == ".ends":
            blocks[cur][1].append(".ends")
            cur = None
        elif cur and tok and not line.startswith("*"):
            blocks[cur][1].append(line)
    if not blocks:
        raise ToolError(f"{path}: no .subckt in it")
    out = {}
    for name, (pins, lines) in blocks.items():
        body = []
        for line in lines:
            tok = line.split()
            if tok[0].lower() == ".subckt":
                tok[1] = prefix + tok[1]
            elif tok[0][:1].upper() == "X":
                k = max(i for i, t in enumerate(tok) if "=" not in t)
                tok[k] = prefix + tok[k] if tok[k] in blocks else tok[k]
            body.append(" ".join(tok))
        out[name] = (pins, body)
    return out


def shared_nets(insts):
    """Signal nets on pins of two or more distinct instances: the nets that carry a route."""
    cells = {}
    for inst, (_, pins) in insts.items():
        for net in pins.values():
            if net not in SUPPLIES:
                cells.setdefault(net, set()).add(inst)
    return sorted(n for n, s in cells.items() if len(s) > 1)


def netlist_text(top, insts, extracted, title, route_c=ROUTE_C):
    """The reference's SPICE: .subckt TOP (ports and supplies) with one instance a cell of
    INSTS, a ROUTE_C capacitor to VGND on each shared net (none if ROUTE_C is 0), then
    every extracted subckt of EXTRACTED {cell: spice} renamed TOP__name. A pin INSTS leaves
    open gets a net of its own."""
    prefix = f"{top}__"
    defs = {}
    for cell in sorted({c for c, _ in insts.values()}):
        for name, block in _subckts(extracted[cell], prefix).items():
            if defs.setdefault(name, block) != block:
                raise ToolError(f"{extracted[cell]}: subckt {name} differs from another cell's")
    lines = [f"* {title}", f"* af_cmp42_1 reference; " + (f"shared nets carry {route_c:g} F to VGND"
                                                          if route_c else "no route capacitance"),
             f".subckt {top} {' '.join(INPUTS + OUTPUTS + SUPPLIES)}"]
    for inst, (cell, pins) in insts.items():
        if cell not in defs:
            raise ToolError(f"{extracted[cell]}: no .subckt {cell}")
        order = defs[cell][0]
        pins = {p.upper(): n for p, n in pins.items()}
        unknown = sorted(set(pins) - {p.upper() for p in order})
        if unknown:
            raise ToolError(f"{extracted[cell]}: {cell} has no pin {unknown[0]} (instance {inst})")
        nets = [p if p.upper() in SUPPLIES else pins.get(p.upper(), f"nc_{inst}_{p}") for p in order]
        lines.append(f"X{inst} {' '.join(nets)} {prefix}{cell}")
    if route_c:
        lines += [f"Croute{k} {net} VGND {route_c:g}" for k, net in enumerate(shared_nets(insts))]
    lines.append(".ends")
    for name in sorted(defs):
        lines += [""] + defs[name][1]
    return "\n".join(lines) + "\n"


def structure(text, top):
    """TOP's instances as read back from the SPICE TEXT: a Netlist of kit and library cells
    (names without the TOP__ prefix), signal pins only; the supplies are inputs too."""
    pins, body, cur = {}, [], None
    for line in _joined(text):
        tok = line.split()
        if tok and tok[0].lower() == ".subckt":
            pins[tok[1]], cur = [t for t in tok[2:] if "=" not in t], tok[1]
        elif tok and tok[0].lower() == ".ends":
            cur = None
        elif cur == top and tok and tok[0][:1].upper() == "X":
            body.append(tok)
    if top not in pins:
        raise ToolError(f"{top}: no .subckt {top} in the netlist")
    insts = {}
    for tok in body:
        sub, nets = tok[-1], tok[1:-1]
        if sub not in pins or len(pins[sub]) != len(nets):
            raise ToolError(f"{top}: instance {tok[0]} of {sub}: subckt missing or pin count wrong")
        cell = sub[len(top) + 2:] if sub.startswith(f"{top}__") else sub
        insts[tok[0][1:]] = (cell, {p: n for p, n in zip(pins[sub], nets) if p.upper() not in SUPPLIES})
    return Netlist(top, list(INPUTS) + ["VPWR", "VGND"], list(OUTPUTS), insts)


# ---------------------------------------------------------------- the function

def truth_table(netlist):
    """{input bits (INPUTS order): output bits (OUTPUTS order)} of NETLIST over every input
    state, from its cells' Liberty functions (the kit's tt and the library's); a cell input
    or a port output that nothing drives is an error."""
    names = sorted({c for c, _ in netlist.insts.values()})
    cells = cell_logic([kit_lib_path("tt"), LIBRARY_LIB], names)
    driven = set(INPUTS) | {"VPWR", "VGND"} | {
        n for c, pins in netlist.insts.values() for p, n in pins.items() if p in cells[c].outputs}
    for inst, (c, pins) in netlist.insts.items():
        for p in sorted(cells[c].inputs):
            if pins.get(p) not in driven:
                raise ToolError(f"{netlist.top}: {inst} ({c}) input {p} is not driven")
    for o in OUTPUTS:
        if o not in driven:
            raise ToolError(f"{netlist.top}: output {o} is not driven")
    n = len(INPUTS)
    lanes = 1 << n
    ports = {p: sum(1 << k for k in range(lanes) if k >> (n - 1 - i) & 1) for i, p in enumerate(INPUTS)}
    v = Logic(netlist, cells, None).nets({}, dict(ports, VPWR=(1 << lanes) - 1, VGND=0), lanes)
    return {tuple(k >> (n - 1 - i) & 1 for i in range(n)): tuple(v[o] >> k & 1 for o in OUTPUTS)
            for k in range(lanes)}


def mismatches(netlist, model):
    """The states in which NETLIST's outputs differ from MODEL's (af_cmp42_1's Verilog)."""
    if tuple(model.inputs) != INPUTS or tuple(model.outputs) != OUTPUTS:
        raise ToolError(f"{model.source}: pins {model.inputs} {model.outputs} are not the slice's")
    table = truth_table(netlist)
    return [" ".join(f"{p}={b}" for p, b in zip(INPUTS, s)) + ": "
            + " ".join(f"{o}={g}" for o, g, w in zip(OUTPUTS, table[s], want) if g != w)
            for s, want in sorted(model.table.items()) if table[s] != want]


def write_reference(work, name, top, insts, extracted, areas, ties=None, route_c=ROUTE_C):
    """Check and write WORK/TOP.spice (atomically); return its Reference. AREAS: {cell:
    um2} of every cell counted; TIES: {tie cell: count}, counted but written as rails;
    ROUTE_C on each shared net (0: none)."""
    out = Path(work) / f"{top}.spice"
    text = netlist_text(top, insts, extracted, f"reference {name} of {NAME}", route_c)
    try:
        bad = mismatches(structure(text, top), store.model(NAME))
    except ToolError as e:
        raise ToolError(f"{out}: {e}") from None
    if bad:
        raise ToolError(f"{out}: {name} is not {NAME}'s function ({len(bad)} of 32 states, "
                        f"first {bad[0]})")
    write_atomic(out, text)
    counts = {}
    for cell, _ in insts.values():
        counts[cell] = counts.get(cell, 0) + 1
    for cell, k in (ties or {}).items():
        counts[cell] = counts.get(cell, 0) + k
    return Reference(name, out, top, sum(areas[c] * k for c, k in counts.items()), dict(sorted(counts.items())))


# ---------------------------------------------------------------- the cells

def kit_extracted(cells, work):
    """{cell: extracted SPICE} for kit CELLS (the store's: made once per kit and recipe;
    in WORK/kit/CELL while a test has patched the project)."""
    return {c: extract_kit_cell(c, Path(work) / "kit" / c) for c in cells}


def drawn_extracted(cell):
    """The library CELL drawn and extracted as the sign-off does (the store's)."""
    return store.extracted(cell, store.gds(cell), parasitics=True)


@functools.lru_cache(maxsize=None)
def kit_macros():
    """The kit library's cell names (its LEF MACROs)."""
    return frozenset(re.findall(r"^MACRO\s+(\S+)", kit_view("lef").read_text(), re.M))


def kit_insts(netlist_v):
    """(instances, {tie cell: count}) of the synthesised Verilog NETLIST_V: every cell a kit
    cell, the tie cells' nets written as the rails they are resistors to (module docstring)."""
    n = read_netlist(netlist_v)
    if (n.inputs, n.outputs) != (list(INPUTS), list(OUTPUTS)):
        raise ToolError(f"{netlist_v}: ports {' '.join(n.inputs + n.outputs)} are not "
                        f"{' '.join(INPUTS + OUTPUTS)}")
    unknown = sorted({c for c, _ in n.insts.values()} - kit_macros())
    if unknown:
        raise ToolError(f"{netlist_v}: unknown cell {unknown[0]} (no MACRO in {kit_view('lef')})")
    rail, ties = {}, {}
    for cell, pins in n.insts.values():
        if cell in TIES:
            ties[cell] = ties.get(cell, 0) + 1
            rail.update({net: TIES[cell][p] for p, net in pins.items()})
    ported = sorted(set(rail) & set(INPUTS + OUTPUTS))
    if ported:
        raise ToolError(f"{netlist_v}: port {ported[0]} is tied to a rail")
    return {i: (c, {p: rail.get(net, net) for p, net in pins.items()})
            for i, (c, pins) in n.insts.items() if c not in TIES}, ties


# ---------------------------------------------------------------- the three references

def synth(work, cores=None):
    """The flow's synthesis of flow/cmp42 (ORFS `make synth`) in WORK/flow, from scratch:
    the synthesised netlist (1_2_yosys.v)."""
    home = flow_home()
    flow = Path(work).resolve() / "flow"
    shutil.rmtree(flow, ignore_errors=True)
    # yosys-abc hangs where TERM is unset and TMPDIR is long ("Toolchain facts for SKY130
    # cell work on these machines", "OpenROAD flow with the project's cells")
    env = {"TMPDIR": "/tmp", "TERM": os.environ.get("TERM") or "xterm"}
    cores = cores or min(3, tools.cores())
    tools.run(["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={flow}", f"NUM_CORES={cores}", "synth"],
              flow, "synth.log", env=env, threads=cores)
    netlist = flow / "results" / "sky130hd" / FLOW_DIR.name / "base" / "1_2_yosys.v"
    if not netlist.is_file():
        raise ToolError(f"{netlist}: the flow's synthesis wrote no netlist")
    return netlist


def from_netlist(netlist_v, work, name="synthesised", top="cmp42_synthesised"):
    """The reference of a synthesised Verilog netlist of kit cells."""
    insts, ties = kit_insts(netlist_v)
    used = sorted({c for c, _ in insts.values()})
    areas = {c: kit_area(c) for c in used + sorted(ties)}
    return write_reference(work, name, top, insts, kit_extracted(used, work), areas, ties)


def synthesised(work, cores=None):
    """(A): the flow's synthesis of the slice's RTL, its kit cells extracted."""
    return from_netlist(synth(work, cores), work)


def fa_chain(work):
    """(B): two kit fa_1 in a chain, extracted."""
    cells = sorted({c for c, _ in FA_CHAIN.values()})
    return write_reference(work, "fa chain", "cmp42_fa_chain", FA_CHAIN, kit_extracted(cells, work),
                           {c: kit_area(c) for c in cells})


def composed(work):
    """(C): the library's drawn cells (extracted from their layout) and a kit inv_1."""
    cells = sorted({c for c, _ in COMPOSED.values()})
    ours = [c for c in cells if not c.startswith(KIT)]
    ext = dict(kit_extracted([c for c in cells if c.startswith(KIT)], work),
               **{c: drawn_extracted(c) for c in ours})
    areas = {c: kit_area(c, store.LIBRARY_LEF if c in ours else None) for c in cells}
    return write_reference(work, "composed", "cmp42_composed", COMPOSED, ext, areas)


def fa_chain_unextracted(work):
    """(B) as its schematic: two kit fa_1 from the kit's own netlist (no diffusion, no
    wiring) and no route between them, beside (B) for the slowdown from schematic to
    extraction."""
    cells = sorted({c for c, _ in FA_CHAIN.values()})
    nets = {c: kit_netlist_cell(c, Path(work) / "kitnet" / c) for c in cells}
    return write_reference(work, "fa chain, kit netlist", "cmp42_fa_chain_kitnet", FA_CHAIN, nets,
                           {c: kit_area(c) for c in cells}, route_c=0)


BUILDERS = {"A": synthesised, "B": fa_chain, "C": composed}
# A reference's counterpart without parasitics (its cells' own netlists, no route)
UNEXTRACTED = {"B": fa_chain_unextracted}


def references(work):
    """{"A": synthesised, "B": fa chain, "C": composed} built into WORK."""
    return {k: f(work) for k, f in BUILDERS.items()}


def stored():
    """references() as an artefact of the store (afslice.store: made once per key of the
    slice's RTL and flow settings, the library's drawings, the source, the kit and the
    tools): (its folder, the references). The folder is the store's: only read it."""
    return store.artefact("refs", NAME, references, inputs=[FLOW_DIR, ROOT / "views"],
                          tools=("yosys", "magic"), here=store.paths(NAME)["build"] / "refs.unstored")


def line(key, ref, seconds=None):
    cells = ", ".join(f"{n} {c.replace(KIT, 'kit ')}" for c, n in ref.cells.items())
    return (f"{key} {ref.name}: {ref.spice} (.subckt {ref.cell}), {ref.area:.2f} um2, {cells}"
            + ("" if seconds is None else f"; {seconds:.1f} s"))


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m afslice.bench.references",
                                 description=f"build {NAME}'s three reference netlists")
    ap.add_argument("--work", default=str(ROOT / "build" / NAME / "refs"))
    a = ap.parse_args(argv)
    try:
        for key, build in BUILDERS.items():
            t = time.monotonic()
            ref = build(a.work)
            print(line(key, ref, time.monotonic() - t), flush=True)
    except ToolError as e:
        print(f"afslice references: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
