"""Liberty view of af_xnx2_1: our own ngspice benches, a small NLDM table, an OpenSTA check.

Conventions follow the kit's sky130_fd_sc_hd__tt_025C_1v80.lib: ns / pF / nW / V units,
delay at 50 % in to 50 % out, slews 20-80 % with slew_derate_from_library 1.0 (the table
holds the measured 20-80 % time and the input index is a 20-80 % time too), and an XOR
output written as the kit writes xor2_1: per related pin one positive_unate and one
negative_unate combinational group, no `when`.

Bench: each input is an ideal linear ramp whose 20-80 % time is the table's transition
(full swing takes transition / 0.6). The measured output carries the table load; the
other output carries the smallest table load. One deck per (output, transition, load)
walks all eight input events, so every arc of that point comes from one run.
Note: A and B drive the outputs through pass transistors, so an ideal source flatters the
delays and the input charge depends on the output load (see pin_capacitance below).
"""
import re
import shutil
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..bench.transitions import subckt_pins as bench_pins
from ..tools import ToolError, cores, run, write_atomic
from ..tools.ngspice import CORNERS, model_lib, simulate

CORNER = "tt"
LIB_NAME = "afslice"
CORNER_NAME = "tt_025C_1v80"
# A 3 x 3 subset of the kit's own 7-point indices (ns, pF).
SLEWS = (0.0100000000, 0.1224745000, 1.5000000000)
LOADS = (0.0005000000, 0.0062013820, 0.0332277400)
OUTPUTS = ("X", "XN")
INPUTS = ("A", "B")
FUNCTIONS = {"X": "(A&!B) | (!A&B)", "XN": "(!A&!B) | (A&B)"}  # the kit's xor2/xnor2 syntax

# Input states (A, B) visited in order; every step flips one input, and the eight steps
# cover each input rising and falling with the other input at 0 and at 1.
STATES = ((0, 0), (1, 0), (1, 1), (0, 1), (0, 0), (0, 1), (1, 1), (1, 0), (0, 0))

# 5p moved 20-80 % slews of the 10 ps-input column by up to 1.2 % against 1p; 1p costs
# little here because loading the models dominates each run.
TRAN_STEP = "1p"
SETTLE = 0.05     # an output must end each step within 5 % of its rail


def _vdd():
    return CORNERS[CORNER][2]


def subckt_pins(netlist, cell):
    """Pin names of CELL in order, from its .subckt line; every pin the benches drive."""
    pins = bench_pins(netlist, cell)
    need = set(INPUTS) | set(OUTPUTS) | {"VGND", "VNB", "VPB", "VPWR"}
    if need - set(pins):
        raise ToolError(f"{netlist}: .subckt {cell} lacks pins {sorted(need - set(pins))}")
    return pins


# ---------------------------------------------------------------- benches

def _events():
    """[(index, pin, edge 'rise'/'fall', other input value, {output: edge})] for STATES."""
    ev = []
    for k, (s0, s1) in enumerate(zip(STATES, STATES[1:])):
        pin = "A" if s0[0] != s1[0] else "B"
        val = s1[INPUTS.index(pin)]
        other = s1[1 - INPUTS.index(pin)]
        x1 = s1[0] ^ s1[1]
        ev.append((k, pin, "rise" if val else "fall", other,
                   {"X": "rise" if x1 else "fall", "XN": "fall" if x1 else "rise"}))
    return ev


def _period(slew):
    # long enough for the slowest output edge at the largest load to settle
    return 2 * slew / 0.6 + 2.0


def _pwl(values, ramp, period):
    pts = [(0.0, values[0])]
    for k, (v0, v1) in enumerate(zip(values, values[1:])):
        if v0 != v1:
            t0 = (k + 1) * period
            pts += [(t0, v0), (t0 + ramp, v1)]
    return " ".join(f"{t:.6g}n {v * _vdd():.4g}" for t, v in pts)


def _header(netlist, cell):
    model, temp, vdd = CORNERS[CORNER]
    pins = subckt_pins(netlist, cell)
    return [f"* afslice Liberty bench for {cell}",
            f".lib {model_lib()} {model}",
            f".include {Path(netlist).resolve()}",
            f".temp {temp}",
            ".option num_threads=1",
            f"VVPWR VPWR 0 {vdd}", f"VVPB VPB 0 {vdd}", "VVGND VGND 0 0", "VVNB VNB 0 0",
            f"XDUT {' '.join(pins)} {cell}"]


def timing_deck(netlist, cell, output, slew, load):
    """Deck measuring every event's delay and slew on OUTPUT, plus each input's charge."""
    vdd = _vdd()
    ramp = slew / 0.6  # 20-80 % time = slew
    per = _period(slew)
    other_out = OUTPUTS[1 - OUTPUTS.index(output)]
    lines = _header(netlist, cell)
    for i, pin in enumerate(INPUTS):
        lines.append(f"V{pin} {pin} 0 PWL({_pwl([s[i] for s in STATES], ramp, per)})")
    lines += [f"CL {output} 0 {load}p", f"CO {other_out} 0 {LOADS[0]}p"]
    lines.append(f".tran {TRAN_STEP} {len(STATES) * per}n")
    for k, pin, edge, _, outs in _events():
        t0 = (k + 1) * per
        oe = outs[output].upper()
        td = f"TD={t0}n"
        lines += [
            f".meas tran d{k} TRIG v({pin}) VAL={vdd / 2} {td} {edge.upper()}=1 "
            f"TARG v({output}) VAL={vdd / 2} {td} {oe}=1",
            f".meas tran s{k} TRIG v({output}) VAL={vdd * (0.2 if oe == 'RISE' else 0.8)} {td} {oe}=1 "
            f"TARG v({output}) VAL={vdd * (0.8 if oe == 'RISE' else 0.2)} {td} {oe}=1",
            f".meas tran q{k} INTEG i(V{pin}) FROM={t0}n TO={t0 + per * 0.95}n",
            f".meas tran e{k} FIND v({output}) AT={t0 + per * 0.98}n",
        ]
    lines.append(".end")
    return "\n".join(lines) + "\n"


def leakage_deck(netlist, cell):
    """Deck holding each input state and averaging every source's current."""
    # ngspice's default gmin (1e-12 S across every junction) leaked 15x the devices' own
    # current in state 00; 1e-15 and 1e-18 agree within 2 %.
    lines = _header(netlist, cell) + [".option gmin=1e-15"]
    per = 10.0
    states = STATES[:4]
    for i, pin in enumerate(INPUTS):
        lines.append(f"V{pin} {pin} 0 PWL({_pwl([s[i] for s in states], 0.1, per)})")
    lines.append(f".tran 50p {len(states) * per}n")
    for k, _ in enumerate(states):
        a, b = k * per + 0.7 * per, k * per + 0.95 * per
        for src in ("VVPWR", "VVPB", "VA", "VB"):
            lines.append(f".meas tran i{k}_{src.lower()} AVG i({src}) FROM={a}n TO={b}n")
    lines.append(".end")
    return "\n".join(lines) + "\n"


def _run(job):
    kind, netlist, cell, args, rundir = job
    deck = timing_deck(netlist, cell, *args) if kind == "timing" else leakage_deck(netlist, cell)
    return job, simulate(deck, rundir, "bench")


def _need(meas, key, rundir):
    if key not in meas:
        raise ToolError(f"{Path(rundir) / 'bench.log'}: measurement {key} failed")
    return meas[key]


def _timing_point(meas, rundir, output):
    """{(pin, sense, table): value ns} and {(pin, edge): charge C} from one timing run."""
    vdd = _vdd()
    tab, charge = {}, {}
    for k, pin, edge, other, outs in _events():
        end = _need(meas, f"e{k}", rundir)
        rail = vdd if outs[output] == "rise" else 0.0
        if abs(end - rail) > SETTLE * vdd:
            raise ToolError(f"{Path(rundir) / 'bench.log'}: {output} did not settle after "
                            f"{pin} {edge} ({end:.3f} V)")
        sense = "positive_unate" if edge == outs[output] else "negative_unate"
        oe = outs[output]
        tab[(pin, sense, f"cell_{oe}")] = _need(meas, f"d{k}", rundir) * 1e9
        tab[(pin, sense, f"{oe}_transition")] = _need(meas, f"s{k}", rundir) * 1e9
        # charge the input source delivers, as capacitance in pF; sign-free
        charge[(pin, edge, other)] = abs(_need(meas, f"q{k}", rundir)) / vdd * 1e12
    return tab, charge


def _jobs(netlist, cell, rundir):
    jobs = [("timing", str(netlist), cell, (o, s, c), str(Path(rundir) / f"{o}_s{i}_c{j}"))
            for o in OUTPUTS for i, s in enumerate(SLEWS) for j, c in enumerate(LOADS)]
    jobs.append(("leakage", str(netlist), cell, (), str(Path(rundir) / "leakage")))
    return jobs


def simulate_all(netlist, cell, rundir, jobs=None):
    """Run every bench in parallel (one folder and one ngspice thread per job)."""
    work = _jobs(netlist, cell, rundir)
    with ProcessPoolExecutor(max_workers=jobs or cores()) as pool:
        return list(pool.map(_run, work))


# ---------------------------------------------------------------- tables

def build_tables(results):
    """Turn the raw runs into the figures the Liberty file carries."""
    vdd = _vdd()
    timing = {}   # (output, pin, sense, table) -> 3x3 list
    charges = {}  # (pin, edge) -> [C] over other-input states, smallest-load runs
    leak = {}
    for (kind, _, _, args, rundir), meas in results:
        if kind == "leakage":
            for k, (a, b) in enumerate(STATES[:4]):
                # power each source delivers, nW (a source's current is positive inward)
                p = sum(-_need(meas, f"i{k}_{s}", rundir) * v for s, v in
                        (("vvpwr", vdd), ("vvpb", vdd), ("va", a * vdd), ("vb", b * vdd)))
                leak[(a, b)] = p * 1e9
            continue
        output, slew, load = args
        i, j = SLEWS.index(slew), LOADS.index(load)
        tab, charge = _timing_point(meas, rundir, output)
        for (pin, sense, name), v in tab.items():
            t = timing.setdefault((output, pin, sense, name), [[None] * 3 for _ in range(3)])
            t[i][j] = v
        # Pin capacitance: the pass transistors let the input charge the outputs, so it
        # depends on their load; take it with both outputs at the smallest table load and
        # the middle transition, worst over the other input's state (as a characteriser
        # measures with a nominal load).
        if j == 0 and i == 1 and output == OUTPUTS[0]:
            for (pin, edge, _), c in charge.items():
                charges.setdefault((pin, edge), []).append(c)
    caps = {pin: {e: max(charges[(pin, e)]) for e in ("rise", "fall")} for pin in INPUTS}
    return {"timing": timing, "caps": caps, "leakage": leak}


def characterise(netlist, cell, area, rundir, out, jobs=None):
    """Characterise CELL from NETLIST at tt_025C_1v80 and write the Liberty file OUT
    (only once every run succeeded); return OUT."""
    data = build_tables(simulate_all(netlist, cell, rundir, jobs))
    write_liberty(out, cell, area, data, netlist)
    return Path(out)


# ---------------------------------------------------------------- writer

def _f(v):
    return f"{v:.10f}"


def _table(name, template, rows, ind):
    body = ", \\\n".join(f'{ind}           "{", ".join(_f(v) for v in r)}"' for r in rows)
    return [f'{ind}{name} ("{template}") {{',
            f'{ind}    index_1("{", ".join(_f(s) for s in SLEWS)}");',
            f'{ind}    index_2("{", ".join(_f(c) for c in LOADS)}");',
            f"{ind}    values({body.lstrip()});",
            f"{ind}}}"]


def _shown(netlist):
    """Repository-relative path when the netlist is inside the repository."""
    p = Path(netlist).resolve()
    root = Path(__file__).resolve().parents[3]
    return str(p.relative_to(root)) if p.is_relative_to(root) else str(p)


def liberty_text(cell, area, data, netlist):
    _, temp, vdd = CORNERS[CORNER]
    tpl = "del_1_3_3"
    # provenance: the regeneration test re-characterises from this same netlist
    L = [f"/* netlist: {_shown(netlist)} */",
         f'library ("{LIB_NAME}__{CORNER_NAME}") {{',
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
         '    default_max_transition : 1.5000000000;',
         '    default_output_pin_cap : 0.0000000000;',
         f'    default_operating_conditions : "{CORNER_NAME}";',
         f'    operating_conditions ("{CORNER_NAME}") {{',
         f'        voltage : {_f(vdd)};',
         '        process : 1.0000000000;',
         f'        temperature : {_f(temp)};',
         '        tree_type : "balanced_tree";',
         '    }',
         f'    lu_table_template ("{tpl}") {{',
         '        variable_1 : "input_net_transition";',
         '        variable_2 : "total_output_net_capacitance";',
         '        index_1("1, 2, 3");',
         '        index_2("1, 2, 3");',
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
         '    slew_upper_threshold_pct_rise : 80.000000000;',
         f'    cell ("{cell}") {{']
    leak = data["leakage"]
    for (a, b), p in sorted(leak.items()):
        when = "&".join(("" if v else "!") + n for n, v in (("A", a), ("B", b)))
        L += ["        leakage_power () {", f"            value : {_f(p)};",
              f'            when : "{when}";', "        }"]
    L += [f"        area : {_f(area)};",
          f'        cell_footprint : "{cell.rsplit("_", 1)[0]}";',
          # states are equally likely: the mean, as the kit's cell_leakage_power is
          f"        cell_leakage_power : {_f(sum(leak.values()) / len(leak))};"]
    for name, typ in (("VGND", "primary_ground"), ("VNB", "pwell"), ("VPB", "nwell"),
                      ("VPWR", "primary_power")):
        L += [f'        pg_pin ("{name}") {{', f'            pg_type : "{typ}";']
        if typ in ("pwell", "nwell"):
            L.append('            physical_connection : "device_layer";')
        else:
            L.append(f'            related_bias_pin : "{"VNB" if name == "VGND" else "VPB"}";')
        L += [f'            voltage_name : "{name}";', "        }"]
    for pin in INPUTS:
        c = data["caps"][pin]
        L += [f'        pin ("{pin}") {{',
              f"            capacitance : {_f(max(c.values()))};",
              '            direction : "input";',
              f"            fall_capacitance : {_f(c['fall'])};",
              "            max_transition : 1.5000000000;",
              '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";',
              f"            rise_capacitance : {_f(c['rise'])};",
              "        }"]
    for out in OUTPUTS:
        L += [f'        pin ("{out}") {{',
              '            direction : "output";',
              f'            function : "{FUNCTIONS[out]}";',
              # only characterised up to the table's largest load
              f"            max_capacitance : {_f(LOADS[-1])};",
              '            power_down_function : "(!VPWR + VGND)";',
              '            related_ground_pin : "VGND";',
              '            related_power_pin : "VPWR";']
        for pin in INPUTS:
            for sense in ("positive_unate", "negative_unate"):
                L.append("            timing () {")
                for name in ("cell_fall", "cell_rise", "fall_transition", "rise_transition"):
                    L += _table(name, tpl, data["timing"][(out, pin, sense, name)], " " * 16)
                L += [f'                related_pin : "{pin}";',
                      f'                timing_sense : "{sense}";',
                      '                timing_type : "combinational";',
                      "            }"]
        L.append("        }")
    L += ["    }", "}"]
    return "\n".join(L) + "\n"


def write_liberty(path, cell, area, data, netlist):
    """Write atomically: a failed run leaves the previous file as it was."""
    write_atomic(path, liberty_text(cell, area, data, netlist))


def source_netlist(lib_path):
    """The netlist a Liberty file written here was characterised from."""
    m = re.match(r"/\* netlist: (.+?) \*/", Path(lib_path).read_text())
    if not m:
        raise ToolError(f"{lib_path}: no netlist provenance line")
    p = Path(m.group(1))
    return p if p.is_absolute() else Path(__file__).resolve().parents[3] / p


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


def parse_liberty(path):
    """Parse a Liberty file into nested Groups; ToolError naming PATH on corrupt input."""
    path = Path(path)
    try:
        toks = _tokens(path.read_text(), path)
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


def arc_tables(lib_path):
    """{(cell, output, related_pin, sense, table): (index_1, index_2, values rows)}."""
    lib = parse_liberty(lib_path)
    out = {}
    try:
        for cell in lib.find("cell"):
            for pin in cell.find("pin"):
                for t in pin.find("timing"):
                    for g in t.groups:
                        rows = [numbers(r) for r in g.attrs["values"]]
                        key = (cell.args[0], pin.args[0], t.attrs["related_pin"],
                               t.attrs.get("timing_sense"), g.kind)
                        out[key] = (numbers(g.attrs["index_1"][0]),
                                    numbers(g.attrs["index_2"][0]), rows)
    except (KeyError, IndexError, ValueError) as e:
        raise ToolError(f"{lib_path}: corrupt Liberty table ({e!r})") from None
    return out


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


def compare_libs(new, ref, rel=0.01, abs_time=0.0005):
    """Differences between two Liberty files: every figure within REL or ABS_TIME ns
    (the absolute allowance only for timing tables). Returns a list of messages."""
    a, b = figures(new), figures(ref)
    msgs = [f"missing in {new}: {k}" for k in b.keys() - a.keys()]
    msgs += [f"extra in {new}: {k}" for k in a.keys() - b.keys()]
    timing = {"cell_rise", "cell_fall", "rise_transition", "fall_transition"}
    for k in sorted(a.keys() & b.keys(), key=repr):
        x, y = a[k], b[k]
        is_time = k[1] == "values" and k[0] and k[0][-1][0][0] in timing
        tol = max(rel * abs(y), abs_time if is_time else 0.0)
        if abs(x - y) > tol:
            msgs.append(f"{k}: {x} vs {y}")
    return msgs


# ---------------------------------------------------------------- checks

@dataclass
class PointCheck:
    ok: bool
    table: float
    simulated: float
    what: str


def check_point(lib_path, netlist, cell, rundir, output="X", related="A",
                sense="positive_unate", table="cell_rise", i=1, j=1):
    """Re-simulate one table entry and compare: fails beyond max(5 %, 2 ps)."""
    tabs = arc_tables(lib_path)
    key = (cell, output, related, sense, table)
    if key not in tabs:
        raise ToolError(f"{lib_path}: no {table} table for {related}->{output} {sense}")
    idx1, idx2, rows = tabs[key]
    job = ("timing", str(netlist), cell, (output, idx1[i], idx2[j]), str(rundir))
    (_, meas) = _run(job)
    sim = _timing_point(meas, rundir, output)[0][(related, sense, table)]
    want = rows[i][j]
    ok = abs(sim - want) <= max(0.05 * abs(want), 0.002)
    return PointCheck(ok, want, sim, f"{cell} {related}->{output} {sense} {table}[{i}][{j}]")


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
