"""Liberty files of the library: the writer (one file per corner, every cell), a parser,
file-to-file comparison and an OpenSTA read. How the figures are made: docs/liberty.md and
views/char.py.
"""
import re
import shutil
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT, VIEWS
from ..bench.transitions import subckt_pins
from ..tools import ToolError, run, write_atomic
from ..tools.ngspice import CORNERS

LIB_NAME = "afslice"
TIMING_TABLES = ("cell_fall", "cell_rise", "fall_transition", "rise_transition")
POWER_TABLES = ("rise_power", "fall_power")
SENSES = ("positive_unate", "negative_unate")


def lib_path(corner_name):
    """views/lib/afslice__CORNER.lib, CORNER as the kit names it (tt_025C_1v80)."""
    return VIEWS / "lib" / f"{LIB_NAME}__{corner_name}.lib"


# ---------------------------------------------------------------- writer

HEADER = """/* afslice standard cells, {corner_name}: characterised by afslice (docs/liberty.md) from
   each cell's Magic extraction with parasitic C, ngspice, the kit's {models} FET models.
   Delay 50 % in to 50 % out; transition 20-80 %, stored as measured; inputs are ideal
   linear ramps (full swing in transition / 0.6). Tables on the indices of the kit cell
   of the same drive. Timing: the worst over the side states of the arc's sense.
   Internal power (pJ per event): the energy VPWR and VPB deliver during the event, less
   1/2 C V^2 for the load C of each output that switched (the switching power a power
   tool books on that net). An event that switches n outputs books on each an equal
   share (1/n) of its energy at the smallest loads plus what its own load changes, so
   adding the internal power of every output that toggled counts the event once (a cell
   whose outputs are loaded together, af_cmp42_1, books 1/n of its energy at the point's
   loads).
   Mean over side states. Energy a pass-transistor input carries from its driver to the
   load is the driver's, outside these tables (such a rise_power can be negative).
   Leakage: DC operating point per input state, power of every source above ground;
   cell_leakage_power is the mean over the states. */"""


def _f(v):
    return f"{v:.10f}"


def _values(rows, ind):
    body = ", \\\n".join(f'{ind}    "{", ".join(_f(v) for v in r)}"' for r in rows)
    return f"{ind}values({body.lstrip()});"


def _table(name, template, idx, rows, ind):
    return [f'{ind}{name} ("{template}") {{',
            f'{ind}    index_1("{", ".join(_f(s) for s in idx.slews)}");',
            f'{ind}    index_2("{", ".join(_f(c) for c in idx.loads)}");',
            _values(rows, ind + "    "), f"{ind}}}"]


def shown(path):
    """PATH as a committed file prints it, the same on every machine: inside the project
    relative to it, in the kit as $PDK_ROOT/sky130A/..., else as it is."""
    from ..tools import pdk_root
    p = Path(path).resolve()
    for base, name in ((ROOT, ""), (pdk_root(), "$PDK_ROOT/sky130A/")):
        if p.is_relative_to(base):
            return name + str(p.relative_to(base))
    return str(p)


def _when(inputs, state):
    return "&".join(("" if b else "!") + p for p, b in zip(inputs, state))


def _cell(d):
    m = d.model
    I = " " * 8
    L = [f"    /* netlist: {shown(d.netlist)} */", f'    cell ("{d.cell}") {{']
    for state in sorted(d.leakage):
        L += [f"{I}leakage_power () {{", f"{I}    value : {_f(d.leakage[state])};",
              f'{I}    when : "{_when(m.inputs, state)}";', f"{I}}}"]
    L += [f"{I}area : {_f(d.area)};",
          f'{I}cell_footprint : "{d.cell.rsplit("_", 1)[0]}";',
          f"{I}cell_leakage_power : {_f(sum(d.leakage.values()) / len(d.leakage))};"]
    # a cell that ties its wells to the rails through its own taps (af_cmp42_1) has no
    # body pins: no VNB/VPB pg_pin and no related_bias_pin
    bodies = {"VNB", "VPB"} <= set(subckt_pins(d.netlist, d.cell))
    for name, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                      ("VPWR", "primary_power")):
        if typ in ("pwell", "nwell") and not bodies:
            continue
        L += [f'{I}pg_pin ("{name}") {{', f'{I}    pg_type : "{typ}";']
        if typ in ("pwell", "nwell"):
            L.append(f'{I}    physical_connection : "device_layer";')
        elif bodies:
            L.append(f'{I}    related_bias_pin : "{"VNB" if name == "VGND" else "VPB"}";')
        L += [f'{I}    voltage_name : "{name}";', f"{I}}}"]
    first = d.idx[m.outputs[0]]     # input pins' power: by input transition, index_1
    for pin in sorted(m.inputs + m.outputs):
        J = I + "    "
        L.append(f'{I}pin ("{pin}") {{')
        if pin in m.inputs:
            c = d.caps[pin]
            L += [f"{J}capacitance : {_f((c['rise'] + c['fall']) / 2)};",
                  f'{J}direction : "input";', f"{J}fall_capacitance : {_f(c['fall'])};"]
            if pin in d.pin_power:
                L.append(f"{J}internal_power () {{")
                for name in ("fall_power", "rise_power"):
                    vals = d.pin_power[pin].get(name)
                    if vals is None:
                        continue
                    L += [f'{J}    {name} ("power_inputs_1") {{',
                          f'{J}        index_1("{", ".join(_f(s) for s in first.slews)}");',
                          _values([vals], J + "        "), f"{J}    }}"]
                L.append(f"{J}}}")
            L += [f"{J}max_transition : {_f(_limit([d]))};", f'{J}related_ground_pin : "VGND";',
                  f'{J}related_power_pin : "VPWR";', f"{J}rise_capacitance : {_f(c['rise'])};"]
        else:
            L += [f'{J}direction : "output";', f'{J}function : "{m.function(pin)}";']
            for rel in m.inputs:
                if (pin, rel) not in d.power:
                    continue
                p = d.power[(pin, rel)]
                L += [f"{J}internal_power () {{"]
                L += _table("fall_power", "power_outputs_1", d.idx[pin], p["fall_power"], J + "    ")
                L += [f'{J}    related_pin : "{rel}";']
                L += _table("rise_power", "power_outputs_1", d.idx[pin], p["rise_power"], J + "    ")
                L.append(f"{J}}}")
            L += [f"{J}max_capacitance : {_f(d.max_capacitance(pin))};",
                  f"{J}max_transition : {_f(_limit([d]))};",
                  f'{J}power_down_function : "(!VPWR + VGND)";',
                  f'{J}related_ground_pin : "VGND";', f'{J}related_power_pin : "VPWR";']
            for rel in m.inputs:
                for sense in SENSES:
                    tabs = d.timing.get((pin, rel, sense))
                    if tabs is None:
                        continue
                    L.append(f"{J}timing () {{")
                    for name in TIMING_TABLES:
                        L += _table(name, "del_1_7_7", d.idx[pin], tabs[name], J + "    ")
                        if name == "fall_transition":
                            L.append(f'{J}    related_pin : "{rel}";')
                    L += [f'{J}    timing_sense : "{sense}";',
                          f'{J}    timing_type : "combinational";', f"{J}}}"]
        L.append(f"{I}}}")
    L.append("    }")
    return L


def _limit(datas):
    """The one max_transition every pin of the library carries (the kit's default)."""
    limits = {i.max_transition for d in datas for i in d.idx.values()}
    if len(limits) != 1:
        raise ToolError(f"the cells' indices disagree on default_max_transition: {sorted(limits)}")
    return limits.pop()


def library_text(corner, corner_name, datas):
    models, temp, vdd = CORNERS[corner]
    name = f"{LIB_NAME}__{corner_name}"
    L = [HEADER.format(corner_name=corner_name, models=models),
         f'library ("{name}") {{',
         '    technology("cmos");',
         '    delay_model : "table_lookup";',
         '    bus_naming_style : "%s[%d]";',
         '    time_unit : "1ns";',
         '    voltage_unit : "1V";',
         '    leakage_power_unit : "1nW";',
         '    current_unit : "1mA";',
         '    pulling_resistance_unit : "1kohm";',
         '    capacitive_load_unit(1.0000000000, "pf");',
         '    revision : 1.0000000000;',
         '    default_cell_leakage_power : 0.0000000000;',
         '    default_fanout_load : 1.0000000000;',
         '    default_inout_pin_cap : 0.0000000000;',
         '    default_input_pin_cap : 0.0000000000;',
         f'    default_max_transition : {_f(_limit(datas))};',
         '    default_output_pin_cap : 0.0000000000;',
         f'    default_operating_conditions : "{corner_name}";',
         f'    operating_conditions ("{corner_name}") {{',
         f'        voltage : {_f(vdd)};',
         '        process : 1.0000000000;',
         f'        temperature : {_f(temp)};',
         '        tree_type : "balanced_tree";',
         '    }',
         '    power_lut_template ("power_inputs_1") {',
         '        variable_1 : "input_transition_time";',
         '        index_1("1, 2, 3, 4, 5, 6, 7");',
         '    }',
         '    power_lut_template ("power_outputs_1") {',
         '        variable_1 : "input_transition_time";',
         '        variable_2 : "total_output_net_capacitance";',
         '        index_1("1, 2, 3, 4, 5, 6, 7");',
         '        index_2("1, 2, 3, 4, 5, 6, 7");',
         '    }',
         '    lu_table_template ("del_1_7_7") {',
         '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         '        index_1("1, 2, 3, 4, 5, 6, 7");',
         '        index_2("1, 2, 3, 4, 5, 6, 7");',
         '    }',
         '    voltage_map("VGND", 0.0000000000);',
         '    voltage_map("VNB", 0.0000000000);',
         f'    voltage_map("VPB", {_f(vdd)});',
         f'    voltage_map("VPWR", {_f(vdd)});',
         '    input_threshold_pct_fall : 50.000000000;',
         '    input_threshold_pct_rise : 50.000000000;',
         '    nom_process : 1.0000000000;',
         f'    nom_temperature : {_f(temp)};',
         f'    nom_voltage : {_f(vdd)};',
         '    output_threshold_pct_fall : 50.000000000;',
         '    output_threshold_pct_rise : 50.000000000;',
         '    slew_derate_from_library : 1.0000000000;',
         '    slew_lower_threshold_pct_fall : 20.000000000;',
         '    slew_lower_threshold_pct_rise : 20.000000000;',
         '    slew_upper_threshold_pct_fall : 80.000000000;',
         '    slew_upper_threshold_pct_rise : 80.000000000;']
    for d in sorted(datas, key=lambda d: d.cell):
        L += _cell(d)
    L.append("}")
    return "\n".join(L) + "\n"


def write_library(path, corner, corner_name, datas):
    """Write atomically: a failed run leaves the previous file as it was."""
    write_atomic(path, library_text(corner, corner_name, datas))
    return Path(path)


def source_netlist(lib_path, cell):
    """The netlist CELL of a Liberty file written here was characterised from."""
    text = Path(lib_path).read_text()
    m = re.search(rf'/\* netlist: (.+?) \*/\s*cell \("{re.escape(cell)}"\)', text)
    if not m:
        raise ToolError(f"{lib_path}: no netlist provenance line for {cell}")
    p = Path(m.group(1))
    return p if p.is_absolute() else ROOT / p


# ---------------------------------------------------------------- parser

@dataclass
class Group:
    kind: str
    args: list
    attrs: dict      # simple and complex attributes: name -> value (str) or list of str
    groups: list

    def find(self, kind, *args):
        return [g for g in self.groups if g.kind == kind and (not args or g.args == list(args))]


_TOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text, path):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos, out = 0, []
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ToolError(f"{path}: unreadable Liberty near offset {pos}")
            break
        pos = m.end()
        if m.group(1):
            out.append(("str", m.group(1)[1:-1]))
        elif m.group(2):
            out.append(("p", m.group(2)))
        elif m.group(3):
            out.append(("word", m.group(3)))
    return out


def _cell_blocks(text, path, cells):
    """TEXT cut to the library header and the groups of CELLS only: the kit's Liberty is
    13 MB, of which a comparison needs a few cells."""
    first = re.search(r"^\s*cell\s*\(", text, re.M)
    if not first:
        raise ToolError(f"{path}: corrupt Liberty: no cell group")
    parts = [text[:first.start()]]
    for cell in cells:
        m = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*{{', text, re.M)
        if not m:
            raise ToolError(f"{path}: no cell {cell}")
        depth, i = 1, m.end()
        while depth and i < len(text):
            depth += {"{": 1, "}": -1}.get(text[i], 0)
            i += 1
        if depth:
            raise ToolError(f"{path}: corrupt Liberty: cell {cell} is not closed")
        parts.append(text[m.start():i])
    return "\n".join(parts) + "\n}\n"


def parse_liberty(path, cells=None):
    """Parse a Liberty file into nested Groups (only the groups of CELLS, when given);
    ToolError naming PATH on corrupt input."""
    path = Path(path)
    try:
        text = path.read_text()
        if cells is not None:
            text = _cell_blocks(text, path, cells)
        toks = _tokens(text, path)
    except (OSError, UnicodeDecodeError) as e:
        raise ToolError(f"{path}: cannot read Liberty ({e})") from None
    i = 0

    def bad(what):
        return ToolError(f"{path}: corrupt Liberty: {what} (token {i})")

    def value():
        nonlocal i
        if i >= len(toks) or toks[i][0] == "p":
            raise bad("missing value")
        v = toks[i][1]
        i += 1
        return v

    def body(kind, args):
        nonlocal i
        g = Group(kind, args, {}, [])
        while True:
            if i >= len(toks):
                raise bad(f"unclosed group {kind}")
            if toks[i] == ("p", "}"):
                i += 1
                return g
            if toks[i][0] != "word":
                raise bad(f"unexpected {toks[i][1]!r}")
            name = toks[i][1]
            i += 1
            if i < len(toks) and toks[i] == ("p", ":"):
                i += 1
                g.attrs[name] = value()
                if i < len(toks) and toks[i] == ("p", ";"):
                    i += 1
            elif i < len(toks) and toks[i] == ("p", "("):
                i += 1
                args = []
                while i < len(toks) and toks[i] != ("p", ")"):
                    if toks[i] == ("p", ","):
                        i += 1
                        continue
                    args.append(value())
                if i >= len(toks):
                    raise bad(f"unclosed ( after {name}")
                i += 1
                if i < len(toks) and toks[i] == ("p", "{"):
                    i += 1
                    g.groups.append(body(name, args))
                else:
                    g.attrs[name] = args
                    if i < len(toks) and toks[i] == ("p", ";"):
                        i += 1
            else:
                raise bad(f"attribute {name} without ':' or '('")

    if not toks or toks[0] != ("word", "library") or toks[1:2] != [("p", "(")]:
        raise ToolError(f"{path}: corrupt Liberty: does not start with library (")
    i = 0
    # the file is one top-level group: parse it as the body of a synthetic wrapper
    toks.append(("p", "}"))
    root = body("file", [])
    if i != len(toks) or len(root.groups) != 1:
        raise bad("text after the library group")
    return root.groups[0]


def numbers(s):
    """'0.1, 0.2' -> [0.1, 0.2]; ToolError is raised by callers that know the file."""
    return [float(x) for x in s.replace(",", " ").split()]


def cell_tables(cell, path):
    """{(output, related_pin, sense, table): (index_1, index_2, values rows)} of the
    timing and internal_power groups of a parsed CELL group's output pins (sense None for
    power; an input pin's internal power has no related pin and one index); ToolError
    naming PATH for a table that does not fit its indices or a group twice."""
    out = {}
    try:
        for pin in cell.find("pin"):
            if pin.attrs.get("direction") != "output":
                continue
            for t in pin.find("timing") + pin.find("internal_power"):
                for g in t.groups:
                    key = (pin.args[0], t.attrs["related_pin"], t.attrs.get("timing_sense"), g.kind)
                    i1, i2 = (numbers(g.attrs[k][0]) for k in ("index_1", "index_2"))
                    rows = [numbers(r) for r in g.attrs["values"]]
                    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
                        raise ToolError(f"{path}: cell {cell.args[0]}: {key} values do not fit its indices")
                    if key in out:
                        raise ToolError(f"{path}: cell {cell.args[0]}: two {t.kind} groups with {key}")
                    out[key] = (i1, i2, rows)
    except (KeyError, IndexError, ValueError) as e:
        raise ToolError(f"{path}: corrupt Liberty table ({e!r})") from None
    return out


def arc_tables(lib_path):
    """{(cell, output, related_pin, sense, table): (index_1, index_2, values rows)} of every
    cell's timing and internal_power tables (cell_tables)."""
    return {(cell.args[0],) + k: v for cell in parse_liberty(lib_path).find("cell")
            for k, v in cell_tables(cell, lib_path).items()}


def figures(lib_path):
    """Every number in the file with a path-like key, for file-to-file comparison."""
    lib = parse_liberty(lib_path)
    out = {}

    def walk(g, prefix):
        for k, v in g.attrs.items():
            for n, s in enumerate(v if isinstance(v, list) else [v]):
                try:
                    vals = numbers(s)
                except ValueError:
                    continue
                for m, x in enumerate(vals):
                    out[(prefix, k, n, m)] = x
        seen = {}
        for sub in g.groups:
            tag = (sub.kind, tuple(sub.args), sub.attrs.get("related_pin"),
                   sub.attrs.get("timing_sense"), sub.attrs.get("when"))
            seen[tag] = seen.get(tag, 0) + 1
            walk(sub, prefix + ((tag, seen[tag]),))

    walk(lib, ())
    return out


def compare_libs(new, ref, rel=0.01, abs_time=0.0005, abs_energy=0.00005):
    """Differences between two Liberty files: every figure within REL, or ABS_TIME ns in a
    timing table, or ABS_ENERGY pJ in an internal-power table (the 1/2 C V^2 taken off
    leaves values through zero; 0.05 fJ is 6 % of the smallest load's 1/2 C V^2, five
    times the characteriser's resolution there). Returns a list of messages."""
    a, b = figures(new), figures(ref)
    msgs = [f"missing in {new}: {k}" for k in b.keys() - a.keys()]
    msgs += [f"extra in {new}: {k}" for k in a.keys() - b.keys()]
    floor = {t: abs_time for t in TIMING_TABLES} | {t: abs_energy for t in POWER_TABLES}
    for k in sorted(a.keys() & b.keys(), key=repr):
        x, y = a[k], b[k]
        table = k[0][-1][0][0] if k[1] == "values" and k[0] else None
        tol = max(rel * abs(y), floor.get(table, 0.0))
        if abs(x - y) > tol:
            msgs.append(f"{k}: {x} vs {y}")
    return msgs


# ---------------------------------------------------------------- OpenSTA

def read_with_sta(lib_path, rundir):
    """OpenSTA reads the library and lists its cells; True when it finds one or more."""
    lib_path = Path(lib_path).resolve()
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    tcl = rundir / "read_lib.tcl"
    # sta keeps going after a bad read_liberty; the explicit catch makes it exit 1
    tcl.write_text(
        f"if {{[catch {{read_liberty {{{lib_path}}}}} err]}} {{ puts \"READ_FAILED $err\"; exit 1 }}\n"
        "set n 0\n"
        "foreach c [get_lib_cells */*] { puts \"CELL [get_full_name $c]\"; incr n }\n"
        "puts \"NCELLS $n\"\n"
        "exit 0\n")
    if not shutil.which("sta"):
        raise ToolError("sta: not installed")
    try:
        out = run(["sta", "-no_init", "-no_splash", "-exit", tcl.name], rundir, "sta.log")
    except ToolError:
        return False
    m = re.search(r"^NCELLS (\d+)", out, re.M)
    warn = re.search(r"^(Error|Warning)", out, re.M)
    return bool(m and int(m.group(1)) > 0 and not warn)
