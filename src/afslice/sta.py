"""The flows' specification (flow/spec.csv) and the static timing of a routed block at its
corners.

spec(block) reads the committed specification: per block the clock, input and output
delays, input transition, the max transition / capacitance / fanout limits, the derates
and the corner/RC pairs (each corner's kit Liberty with one of the kit's OpenRCX rule
files: nominal, maximum or minimum). Three readers take what a flow really uses:
read_sdc() runs an SDC file in tclsh with every SDC command recorded (an SDC command it
does not know is an error, so nothing the SDC sets escapes the comparison),
flow_config() asks OpenROAD-flow-scripts' make for the block's variables, and sta()
reports which Liberty and rule files openroad read at each corner. mismatches() holds
each against the specification.

sta() extracts the routed block with each corner's RC rules (OpenRCX) and reports the
worst setup and hold slack at each corner, with the derates of the SDC. read_netlist()
reads the routed gate-level netlist the flow writes (6_final.v), for the block's cell
counts, the end-to-end comparison and the references.
"""
import csv
import json
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT
from .tools import ToolError, pdk_root, run

SPEC = ROOT / "flow" / "spec.csv"
KIT = "sky130_fd_sc_hd"
LIB_NAME = "afslice"
# the SDC facts the specification fixes, with their units as the SDC writes them (ns, pF)
LIMITS = ("max_transition", "max_capacitance", "max_fanout")


@dataclass(frozen=True)
class Corner:
    name: str          # tt, ss, ff
    lib: str           # the kit's Liberty corner name: tt_025C_1v80
    rc: str            # the kit's OpenRCX rule set: nom, max, min


def spec(block, path=SPEC):
    """{item: value} of BLOCK in the committed specification; a one-line error naming the
    file if it, the block or a row is missing or malformed."""
    path = Path(path)
    try:
        rows = list(csv.DictReader(path.read_text().splitlines()))
    except OSError as e:
        raise ToolError(f"{path}: cannot read the flow specification ({e.strerror})") from None
    if not rows or not {"block", "item", "value"} <= set(rows[0]):
        raise ToolError(f"{path}: not a specification (columns block,item,value,...)")
    out = {}
    for r in rows:
        if r["block"] == block:
            if r["item"] in out:
                raise ToolError(f"{path}: {block} {r['item']} given twice")
            out[r["item"]] = r["value"].strip()
    if not out:
        raise ToolError(f"{path}: no block {block}")
    need = ("platform", "or_seed", "clock_port", "clock_period", "input_delay", "output_delay",
            "input_transition", *LIMITS, "derate_early", "derate_late")
    missing = [k for k in need if k not in out] + ([] if corners(out) else ["corner.*"])
    if missing:
        raise ToolError(f"{path}: {block} has no {', '.join(missing)}")
    return out


def corners(s):
    """The spec's corners in its order, each 'corner.NAME' row 'LIB RC'."""
    out = []
    for k, v in s.items():
        if k.startswith("corner."):
            lib, _, rc = v.partition(" ")
            out.append(Corner(k.split(".", 1)[1], lib, rc.strip()))
    return out


def rc_rules(rc):
    """The kit's OpenRCX rules for RC (nom, max, min): its *.calibre files (the
    *.spef_extractor set gives about half the capacitance)."""
    tech = pdk_root()
    f = tech / "libs.tech" / "openlane" / f"rules.openrcx.{tech.name}.{rc}.calibre"
    if not f.is_file():
        raise ToolError(f"{f}: no OpenRCX rules for RC '{rc}' in the kit")
    return f


def liberty_files(corner):
    """The kit's and the library's Liberty files of CORNER."""
    kit = pdk_root() / "libs.ref" / KIT / "lib" / f"{KIT}__{corner.lib}.lib"
    ours = ROOT / "views" / "lib" / f"{LIB_NAME}__{corner.lib}.lib"
    for f in (kit, ours):
        if not f.is_file():
            raise ToolError(f"{f}: no Liberty for corner {corner.name}")
    return [kit, ours]


# ---------------------------------------------------------------- the routed netlist


@dataclass
class Netlist:
    top: str
    inputs: list                  # port bits: clk, a[0], ...
    outputs: list
    insts: dict                   # instance -> (cell, {pin: net})


def _unescape(name):
    return name[1:] if name.startswith("\\") else name


def _bits(rng, name):
    if not rng:
        return [name]
    hi, lo = (int(x) for x in rng)
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


_ID = r"(?:\\\S+|[A-Za-z_][\w$]*)"


def read_netlist(path):
    """The flat gate-level Verilog openroad writes (6_final.v): ports, instances and the
    nets on their pins (escaped names unescaped, so they read as OpenSTA prints them)."""
    path = Path(path)
    try:
        text = re.sub(r"//.*?$|/\*.*?\*/", "", path.read_text(), flags=re.M | re.S)
    except OSError as e:
        raise ToolError(f"{path}: cannot read the netlist ({e.strerror})") from None
    m = re.search(r"\bmodule\s+(\w+)", text)
    if not m:
        raise ToolError(f"{path}: no module in it")
    if re.search(r"\bassign\b", text):
        raise ToolError(f"{path}: assign statements: only instances are read")
    ports = {"input": [], "output": []}
    for d in re.finditer(r"\b(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?([^;]+);", text):
        rng = (d.group(2), d.group(3)) if d.group(2) else None
        for n in d.group(4).split(","):
            ports[d.group(1)] += _bits(rng, _unescape(n.strip()))
    insts = {}
    for i in re.finditer(rf"^\s*(\w+)\s+({_ID})\s*\((.*?)\);", text, re.M | re.S):
        cell, name, body = i.group(1), _unescape(i.group(2)), i.group(3)
        if cell in ("module", "input", "output", "wire"):
            continue
        conns = re.findall(rf"\.(\w+)\s*\(\s*({_ID}(?:\[\d+\])?)?\s*\)", body)
        pins = {p: _unescape(n.strip()) for p, n in conns if n}
        insts[name] = (cell, pins)
    if not insts:
        raise ToolError(f"{path}: no instances in {m.group(1)}")
    return Netlist(m.group(1), ports["input"], ports["output"], insts)


# ---------------------------------------------------------------- what the flow uses

# Every SDC command is recorded with its arguments; object queries return tokens
# (PORT:name, CLOCK:name, ALL_INPUTS, ...). An unknown command stops the read.
_SDC_TCL = r"""
package require json::write
proc _rec {cmd args} {
    puts "AFSDC [json::write array [json::write string $cmd] {*}[lmap a $args {json::write string $a}]]"
}
foreach cmd {create_clock set_input_delay set_output_delay set_input_transition
             set_max_transition set_max_capacitance set_max_fanout set_timing_derate
             set_propagated_clock set_load set_driving_cell set_clock_uncertainty
             set_clock_transition set_clock_latency set_false_path set_multicycle_path
             set_max_delay set_min_delay set_case_analysis set_disable_timing
             group_path set_clock_groups set_units} {
    proc $cmd {args} "_rec $cmd {*}\$args"
}
proc current_design {args} { if {[llength $args]} { _rec current_design {*}$args }; return DESIGN }
# plain words, not a Tcl list: a list would brace a name with brackets ({PORT:a[0]})
proc get_ports {args} { return [join [lmap p [lindex $args end] {string cat PORT: $p}]] }
proc get_clocks {args} { return [join [lmap p [lindex $args end] {string cat CLOCK: $p}]] }
proc all_inputs {args} { return [expr {"-no_clocks" in $args ? "ALL_INPUTS_NO_CLOCKS" : "ALL_INPUTS"}] }
proc all_outputs {args} { return ALL_OUTPUTS }
proc all_clocks {args} { return ALL_CLOCKS }
proc unknown {args} { puts "AFSDC_UNKNOWN [lindex $args 0]"; exit 3 }
source [lindex $argv 0]
puts AFSDC_END
"""


def read_sdc(sdc, rundir):
    """The SDC commands of SDC as [(command, [args])], read by running it in tclsh."""
    sdc = Path(sdc).resolve()
    if not sdc.is_file():
        raise ToolError(f"{sdc}: SDC not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "read_sdc.tcl").write_text(_SDC_TCL)
    p = subprocess.run(["tclsh", "read_sdc.tcl", str(sdc)], cwd=rundir, text=True,
                       stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    (rundir / "read_sdc.log").write_text(p.stdout)
    m = re.search(r"^AFSDC_UNKNOWN (.*)$", p.stdout, re.M)
    if m:
        raise ToolError(f"{sdc}: '{m.group(1)}' is not an SDC command the specification covers")
    if "AFSDC_END" not in p.stdout:
        why = (p.stdout.strip().splitlines() or ["no output"])[-1]
        raise ToolError(f"{sdc}: tclsh could not read it: {why[:200]}")
    return [(a[0], a[1:]) for a in (json.loads(l[6:]) for l in p.stdout.splitlines()
                                    if l.startswith("AFSDC ["))]


def _opts(args):
    """(flags {name: value or True}, positional args) of one SDC command's ARGS."""
    flags, pos, i = {}, [], 0
    valued = {"-name", "-period", "-clock", "-waveform", "-add"}
    while i < len(args):
        a = args[i]
        if a.startswith("-") and not re.fullmatch(r"-[\d.]+", a):
            if a in valued and i + 1 < len(args):
                flags[a] = args[i + 1]
                i += 2
                continue
            flags[a] = True
        else:
            pos.append(a)
        i += 1
    return flags, pos


def _num(x):
    return float(x)


def sdc_facts(commands):
    """What COMMANDS set, in the specification's terms: clock (name, port, period),
    {object: value} of input/output delays and input transitions, the design-wide limits
    and derates ({'early'/'late': value} applying to every delay)."""
    f = {"clocks": [], "input_delay": {}, "output_delay": {}, "input_transition": {},
         "limits": {}, "derates": {}, "partial_derates": []}
    for cmd, args in commands:
        flags, pos = _opts(args)
        objs = [o for p in pos for o in p.split()] if pos else []
        if cmd == "create_clock":
            f["clocks"].append((flags.get("-name"), [o.removeprefix("PORT:") for o in objs],
                                _num(flags["-period"])))
        elif cmd in ("set_input_delay", "set_output_delay", "set_input_transition"):
            value, *objs = objs
            for o in objs:
                f[cmd.removeprefix("set_")][o] = _num(value)
        elif cmd in ("set_max_transition", "set_max_capacitance", "set_max_fanout"):
            value, *objs = objs
            if objs == ["DESIGN"]:
                f["limits"][cmd.removeprefix("set_")] = _num(value)
        elif cmd == "set_timing_derate":
            kinds = [k for k in ("-early", "-late") if k in flags]
            narrow = [k for k in flags if k not in ("-early", "-late")] or objs[1:]
            for k in kinds or ["-early", "-late"]:
                if narrow:
                    f["partial_derates"].append((k[1:], objs[0], narrow))
                else:
                    f["derates"][k[1:]] = _num(objs[0])
    return f


def _close(a, b):
    return abs(a - b) <= 1e-9 * max(1.0, abs(b))


def sdc_mismatches(s, facts, inputs=None, outputs=None):
    """Differences between the specification S and the FACTS of one SDC (sdc_facts), each a
    line. INPUTS / OUTPUTS: the block's port names, to check an SDC that names every port
    (as the flow writes it) as well as one written with all_inputs / all_outputs."""
    out = []
    clocks = facts["clocks"]
    port, period = s["clock_port"], float(s["clock_period"])
    if len(clocks) != 1:
        out.append(f"{len(clocks)} clocks (the specification has one, on {port})")
    for name, ports, p in clocks:
        if ports != [port]:
            out.append(f"clock {name} on {ports}, the specification's is on {port}")
        if not _close(p, period):
            out.append(f"clock period {p:g} ns, the specification's is {period:g} ns")

    def covered(table, item, everything, names):
        want = float(s[item])
        for o, v in table.items():
            if not _close(v, want):
                out.append(f"{item} {v:g} on {o}, the specification's is {want:g}")
        if not any(e in table for e in everything):
            if names is None:
                out.append(f"{item} not set on {' or '.join(everything)}")
            else:
                missing = [n for n in names if f"PORT:{n}" not in table]
                if missing:
                    out.append(f"{item} not set on {', '.join(missing[:4])}"
                               + (" ..." if len(missing) > 4 else ""))
    data_in = None if inputs is None else [i for i in inputs if i != port]
    covered(facts["input_delay"], "input_delay", ("ALL_INPUTS_NO_CLOCKS", "ALL_INPUTS"), data_in)
    covered(facts["output_delay"], "output_delay", ("ALL_OUTPUTS",), outputs)
    covered(facts["input_transition"], "input_transition", ("ALL_INPUTS",), inputs)
    for item in LIMITS:
        want = float(s[item])
        got = facts["limits"].get(item)
        if got is None:
            out.append(f"{item} not set on the design (the specification's is {want:g})")
        elif not _close(got, want):
            out.append(f"{item} {got:g}, the specification's is {want:g}")
    for kind in ("early", "late"):
        want = float(s[f"derate_{kind}"])
        got = facts["derates"].get(kind)
        if got is None:
            out.append(f"no {kind} derate on every delay (the specification's is {want:g})")
        elif not _close(got, want):
            out.append(f"{kind} derate {got:g}, the specification's is {want:g}")
    for kind, v, narrow in facts["partial_derates"]:
        out.append(f"{kind} derate {v} limited to {narrow}: the specification derates every delay")
    return out


def flow_config(block, work, names=("PLATFORM", "OR_SEED", "RCX_RULES", "SDC_FILE")):
    """{VAR: value} as OpenROAD-flow-scripts' make sees BLOCK's configuration (its
    print-VAR targets), through the blocks' Makefile (flow/Makefile BLOCK=name)."""
    text = run(["make", "-s", "-f", str(ROOT / "flow" / "Makefile"), "flow-var", f"BLOCK={block}",
                f"VARS={' '.join(names)}", f"BLOCK_WORK={Path(work).resolve()}"],
               Path(work), "flow-var.log")
    out = {}
    for var in names:
        m = re.search(rf"^{var}:[ \t]*(.*)$", text, re.M)
        if not m:
            raise ToolError(f"{Path(work) / 'flow-var.log'}: the flow printed no {var}")
        out[var] = m.group(1).strip()
    return out


def config_mismatches(s, cfg, sdc_file):
    """Differences between the specification S and the flow's configuration CFG."""
    out = []
    if cfg.get("PLATFORM") != s["platform"]:
        out.append(f"platform {cfg.get('PLATFORM')}, the specification's is {s['platform']}")
    if cfg.get("OR_SEED") != s["or_seed"]:
        out.append(f"OR_SEED {cfg.get('OR_SEED')}, the specification's is {s['or_seed']}")
    # the flow times and repairs at the specification's first corner: its RC there
    first = corners(s)[0]
    want = str(rc_rules(first.rc))
    if cfg.get("RCX_RULES") != want:
        out.append(f"RCX_RULES {cfg.get('RCX_RULES')}, the {first.name} corner's RC is {want}")
    if Path(cfg.get("SDC_FILE", "")).resolve() != Path(sdc_file).resolve():
        out.append(f"SDC_FILE {cfg.get('SDC_FILE')}, not {sdc_file}")
    return out


# ---------------------------------------------------------------- STA at the corners

@dataclass
class CornerTiming:
    setup: float                   # worst setup slack, ns (derates applied)
    hold: float                    # worst hold slack, ns
    libs: list = field(default_factory=list)    # Liberty files openroad read
    rules: str = ""                # the OpenRCX rule file it extracted with
    spef: str = ""

    @property
    def met(self):
        return self.setup >= 0 and self.hold >= 0


def session(odb, sdc, corner):
    """openroad lines loading the routed block (ODB) at CORNER: its Liberty files and the
    SDC, with the clock propagated through its tree."""
    lines = [f"read_db {Path(odb).resolve()}"]
    lines += [f"read_liberty {l}" for l in liberty_files(corner)]
    return lines + [f"read_sdc {Path(sdc).resolve()}", "set_propagated_clock [all_clocks]"]


def sta_corner(odb, sdc, corner, rundir):
    """openroad on the routed ODB at CORNER: its Liberty files, the SDC, OpenRCX with the
    corner's rules (written as RUNDIR/CORNER.spef); worst setup and hold slack."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    for f in (odb, sdc):
        if not Path(f).is_file():
            raise ToolError(f"{f}: not found")
    libs, rules = liberty_files(corner), rc_rules(corner.rc)
    spef = rundir / f"{corner.name}.spef"
    script = session(odb, sdc, corner) + [
               "define_process_corner -ext_model_index 0 X",
               f"extract_parasitics -ext_model_file {rules}",
               f"write_spef {spef.name}",
               # read back, as the flow's final report does: STA on what the file holds
               f"read_spef {spef.name}",
               'foreach lib [get_libs *] { puts "AFSTA lib [get_name $lib]" }',
               'puts "AFSTA setup [sta::format_time [sta::worst_slack_cmd max] 4]"',
               'puts "AFSTA hold [sta::format_time [sta::worst_slack_cmd min] 4]"']
    (rundir / f"sta_{corner.name}.tcl").write_text("\n".join(script) + "\n")
    log = f"sta_{corner.name}.log"
    out = run(["openroad", "-exit", "-no_init", f"sta_{corner.name}.tcl"], rundir, log)
    got = dict(re.findall(r"^AFSTA (setup|hold) (\S+)", out, re.M))
    if set(got) != {"setup", "hold"}:
        raise ToolError(f"{rundir / log}: openroad reported no slack")
    # what openroad read, in its own words: the libraries' names (from the files' text)
    # and the rule file OpenRCX loaded
    read = re.findall(r"Reading extraction model file (\S+)", out)
    return CornerTiming(float(got["setup"]), float(got["hold"]),
                        libs=re.findall(r"^AFSTA lib (\S+)", out, re.M),
                        rules=read[0] if read else "", spef=str(spef))


def sta(odb, sdc, s, rundir):
    """{corner name: CornerTiming} at every corner of the specification S."""
    return {c.name: sta_corner(odb, sdc, c, Path(rundir) / c.name) for c in corners(s)}


def sta_mismatches(s, timing):
    """The corner/RC pairs openroad used (TIMING, from its log) against the specification."""
    out = []
    want = {c.name: c for c in corners(s)}
    if set(timing) != set(want):
        out.append(f"STA at {sorted(timing)}, the specification's corners are {sorted(want)}")
    for name, t in timing.items():
        c = want.get(name)
        if c is None:
            continue
        if t.rules != str(rc_rules(c.rc)):
            out.append(f"{name}: extracted with {t.rules or 'no rules'}, the specification's RC "
                       f"is {c.rc}")
        libs = [f"{KIT}__{c.lib}", f"{LIB_NAME}__{c.lib}"]
        if sorted(t.libs) != sorted(libs):
            out.append(f"{name}: Liberty {t.libs}, the specification's are {libs}")
    return out
