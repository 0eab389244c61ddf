"""Our characteriser's Liberty against the kit's own tt Liberty, point by point.

The kit's figures are a reference, not the truth: this shows that our conventions (units,
thresholds, arcs, senses, indices, power bookkeeping) match a real library's, within
tolerances wide enough for two honest simulations of one cell.
"""
import math
import statistics
from dataclasses import dataclass, field
from itertools import product
from pathlib import Path

from .. import ROOT
from ..tools import ToolError, write_atomic
from ..views.liberty import POWER_TABLES, cell_tables, parse_liberty, shown
from ..views.logic import eval_function

DELAY_TOL = 0.30   # every point of the four timing tables: |ours/kit - 1| <= 0.30
MEDIAN_TOL = 0.25  # every 7x7 timing table: |median(ours/kit) - 1| <= 0.25
POWER_TOL = 0.30   # output internal power, cells with one output: |ours/kit - 1| <= 0.30
POWER_FROM = 3     # ... at load index (index_2) 3..6 of 0..6: the middle load and up
# The kit rounds one index differently in its timing and power tables (0.1224740 and
# 0.1224745 ns, 4e-6 relative); a different index is a failure, that rounding is not.
INDEX_TOL = 1e-5
_ULP = 1e-12       # |1.3 - 1| is 0.30000000000000004 in binary: a ratio at a limit passes

TIMING = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER = POWER_TABLES
CONVENTIONS = ("time_unit", "voltage_unit", "leakage_power_unit", "capacitive_load_unit",
               "slew_derate_from_library", "nom_voltage", "nom_temperature") + tuple(
    f"{a}_threshold_pct_{e}" for a in ("input", "output", "slew_lower", "slew_upper")
    for e in ("rise", "fall"))


# The one place the two orientations are defined. Reported ratios are kit/ours, as the
# specification's orientation figures (kit/simulated) are; the gates are stated on ours/kit, and
# the "worst" point is the one farthest out as the gates measure it. A zero or a sign
# change gives a ratio that fails every gate, never an exception.
def _ratio(num, den):
    return (1.0 if num == 0 else math.inf) if den == 0 else num / den


def kit_over_ours(ours, kit):
    return _ratio(kit, ours)


def ours_over_kit(ours, kit):
    return _ratio(ours, kit)


def within(q, tol):
    """The gates' test on q = ours/kit, or on a median of those."""
    return abs(q - 1) <= tol + _ULP


@dataclass
class Row:
    """One cell and table type; POINTS are (ours, kit, where)."""
    cell: str
    kind: str
    gated: bool
    note: str = ""
    points: list = field(default_factory=list)
    medians: list = field(default_factory=list)  # per table: (ours/kit, kit/ours, arc)
    gates: dict = field(default_factory=dict)    # 'point' / 'median' / 'power' -> passed
    failures: list = field(default_factory=list)

    @property
    def median(self):
        return statistics.median(kit_over_ours(o, k) for o, k, _ in self.points)

    @property
    def worst(self):
        """(kit/ours, where) of the point farthest from 1 in |ours/kit - 1|."""
        o, k, w = max(self.points, key=lambda p: abs(ours_over_kit(p[0], p[1]) - 1))
        return kit_over_ours(o, k), w

    @property
    def ok(self):
        return not self.failures


@dataclass
class Comparison:
    ours: Path
    kit: Path
    cells: list
    rows: list
    failures: list   # structural ones and the rows', one line each

    @property
    def ok(self):
        return not self.failures

    def row(self, cell, kind):
        return next(r for r in self.rows if r.cell == cell and r.kind == kind)


def truth(expr, inputs, path):
    """Truth table of the Liberty function EXPR over INPUTS (first input most significant);
    ToolError naming PATH when it does not read."""
    try:
        return tuple(eval_function(expr, inputs, s) for s in product((0, 1), repeat=len(inputs)))
    except ToolError as e:
        raise ToolError(f"{path}: {e}") from None


def _read(path, cells):
    """Library conventions and {cell: figures} of PATH; ToolError naming PATH if bad."""
    lib = parse_liberty(path, cells=cells)
    out = {}
    try:
        for cell in cells:
            (c,) = lib.find("cell", cell)
            d = out[cell] = dict(inputs={}, outputs={}, timing={}, power={},
                                 cell_leak=float(c.attrs["cell_leakage_power"]),
                                 leak=[(g.attrs["when"], float(g.attrs["value"]))
                                       for g in c.find("leakage_power")])
            for p in c.find("pin"):
                name, a = p.args[0], p.attrs
                if a["direction"] == "input":
                    d["inputs"][name] = (float(a["rise_capacitance"]),
                                         float(a["fall_capacitance"]))
                else:
                    d["outputs"][name] = a.get("function")
            for (o, rel, sense, t), table in cell_tables(c, path).items():
                if t in POWER:
                    d["power"].setdefault((o, rel), {})[t] = table
                else:
                    d["timing"].setdefault((o, rel, sense), {})[t] = table
    except (KeyError, IndexError, ValueError) as e:
        raise ToolError(f"{path}: corrupt Liberty ({e!r})") from None
    return {k: lib.attrs.get(k) for k in CONVENTIONS}, out


def _same(a, b):
    """Library attributes equal: numbers as numbers, words without case."""
    a, b = (v if isinstance(v, list) else [v] for v in (a, b))
    if None in a or len(a) != len(b):
        return False
    try:
        return all(math.isclose(float(x), float(y), rel_tol=1e-9) for x, y in zip(a, b))
    except ValueError:
        return [x.strip().lower() for x in a] == [y.strip().lower() for y in b]


def _gate(row, name, ok, msg):
    row.gates[name] = row.gates.get(name, True) and ok
    if not ok:
        row.failures.append(msg)


def _tables(row, arc, ours, kit, first_load, tol):
    """Add ROW.kind of one group, from load index FIRST_LOAD up, to ROW; gate its points
    when TOL is given, and the median of each timing table."""
    t, cell = row.kind, row.cell
    if t not in kit:     # nothing to hold ours against
        return
    if t not in ours:
        return row.failures.append(f"{cell} {arc}: no {t} table in ours")
    (oi, oj, ov), (ki, kj, kv) = ours[t], kit[t]
    if len(oi) != len(ki) or len(oj) != len(kj) or not all(
            abs(x - y) <= INDEX_TOL * abs(y) for x, y in zip(oi + oj, ki + kj)):
        return row.failures.append(f"{cell} {t} {arc}: indices differ from the kit's "
                                   f"(ours {oi} / {oj}, kit {ki} / {kj})")
    pts = [(ov[i][j], kv[i][j], f"{arc} [{i}][{j}]") for i in range(len(ki))
           for j in range(first_load, len(kj))]
    row.points += pts
    for o, k, where in pts:
        if tol is not None:
            q = ours_over_kit(o, k)
            _gate(row, "power" if t in POWER else "point", within(q, tol),
                  f"{cell} {t} {where}: ours/kit {q:.4f} beyond 1 +- {tol} "
                  f"(ours {o:.6g}, kit {k:.6g})")
    if t in TIMING:
        m = statistics.median(ours_over_kit(o, k) for o, k, _ in pts)
        row.medians.append((m, statistics.median(kit_over_ours(o, k) for o, k, _ in pts), arc))
        _gate(row, "median", within(m, MEDIAN_TOL),
              f"{cell} {t} {arc}: median ours/kit {m:.4f} beyond 1 +- {MEDIAN_TOL}")


def compare(ours_lib, kit_lib, cells):
    """Compare CELLS of OURS_LIB with the kit's Liberty KIT_LIB; return a Comparison."""
    ours_lib, kit_lib, cells = Path(ours_lib), Path(kit_lib), list(cells)
    (oconv, ours), (kconv, kit) = _read(ours_lib, cells), _read(kit_lib, cells)
    fails = [f"library {k}: ours {oconv[k]!r}, kit {kconv[k]!r}"
             for k in CONVENTIONS if not _same(oconv[k], kconv[k])]
    rows = []
    for cell in cells:
        o, k = ours[cell], kit[cell]
        for what in ("inputs", "outputs"):
            if set(o[what]) != set(k[what]):
                fails.append(f"{cell}: {what} {sorted(o[what])}, kit {sorted(k[what])}")
        # functions and leakage states compare as truth tables over the same inputs
        ins = sorted(k["inputs"]) if set(o["inputs"]) == set(k["inputs"]) else None
        for pin, fn in k["outputs"].items():
            mine = o["outputs"].get(pin, fn)
            if ins and (mine is None or truth(mine, ins, ours_lib) != truth(fn, ins, kit_lib)):
                fails.append(f"{cell} {pin}: function {mine!r} is not the kit's {fn!r}")
        for where, label in (("timing", "arc"), ("power", "internal_power")):
            for key in sorted(set(o[where]) ^ set(k[where])):
                side = "ours" if key in o[where] else "kit"
                fails.append(f"{cell}: {label} {'/'.join(key)} only in {side}")
        single = len(k["outputs"]) == 1
        for t in TIMING + POWER:
            power = t in POWER
            row = Row(cell, t, single or not power,
                      "" if single or not power else f"{len(k['outputs'])} outputs: not gated")
            src = "power" if power else "timing"
            for key in sorted(set(o[src]) & set(k[src])):
                _tables(row, f"{key[1]}->{key[0]}" + ("" if power else f" {key[2]}"),
                        o[src][key], k[src][key], POWER_FROM if power else 0,
                        None if not row.gated else POWER_TOL if power else DELAY_TOL)
            if row.gated and not row.points:   # a gate that compared nothing has not passed
                row.failures.append(f"{cell} {t}: no point compared")
            rows.append(row)
        cap = Row(cell, "capacitance", False)
        cap.points = [(o["inputs"][p][n], k["inputs"][p][n], f"{p} {e}")
                      for p in sorted(set(o["inputs"]) & set(k["inputs"]))
                      for n, e in enumerate(("rise", "fall"))]
        leak = Row(cell, "leakage", False, "cell_leakage_power kit/ours "
                   f"{kit_over_ours(o['cell_leak'], k['cell_leak']):.3g}")
        states = {truth(w, ins, ours_lib): v for w, v in o["leak"]} if ins else {}
        for when, kv in k["leak"]:
            ov = states.get(truth(when, ins, kit_lib)) if ins else None
            if ov is None:
                leak.note += f"; no state {when} in ours"
            else:
                leak.points.append((ov, kv, when))
        rows += [cap, leak]
    fails += [f for r in rows for f in r.failures]
    return Comparison(ours_lib, kit_lib, cells, rows, fails)


def write_report(comparison, path, header_lines):
    """reports/characteriser_vs_kit.md: the gates, one row per cell and table type."""
    c = comparison
    L = ["# Our characteriser against the kit's tt Liberty", "", *header_lines, "",
         f"Ours: `{shown(c.ours)}`; kit: `{shown(c.kit)}`; cells: {', '.join(c.cells)}. Checked: library "
         "units and thresholds; pins; functions (truth tables); the (output, related_pin, "
         "timing_sense) arcs; index_1/index_2 of every compared table (relative "
         f"{INDEX_TOL:g}); every table point. Ratios are kit/ours.", "",
         f"Gates, on ours/kit: every timing point |ours/kit - 1| <= {DELAY_TOL}; every "
         f"timing table |median(ours/kit) - 1| <= {MEDIAN_TOL}; output internal power of "
         f"cells with one output, load index {POWER_FROM}..6: |ours/kit - 1| <= {POWER_TOL} "
         "(power rows show those loads only). The worst point is the one farthest out by "
         "|ours/kit - 1|.", "",
         f"**Verdict: {'PASS' if c.ok else 'FAIL'}** ({len(c.failures)} failures)", "",
         "| cell | table | points | median kit/ours | worst kit/ours (where) | "
         "worst table median kit/ours | gates | verdict |", "|" + "---|" * 8]
    rep = []
    for r in c.rows:
        cols = [r.cell, r.kind, str(len(r.points)), "-", "-"]
        if r.points:
            cols[3:] = [f"{r.median:.3f}", "{:.3f} ({})".format(*r.worst)]
        if not r.gated:
            rep.append("| " + " | ".join(cols + [r.note or "-"]) + " |")
            continue
        m = max(r.medians, key=lambda x: abs(x[0] - 1), default=None)
        gates = ", ".join(f"{g} {'pass' if ok else 'FAIL'}" for g, ok in r.gates.items())
        L.append("| " + " | ".join(cols + [f"{m[1]:.3f} ({m[2]})" if m else "-", gates or "-",
                                           "pass" if r.ok else "FAIL"]) + " |")
    L += ["", "Reported, not gated (the kit's leakage disagrees with simulation by factors "
          "of 3 to 10):", "", "| cell | quantity | points | median kit/ours | "
          "worst kit/ours (where) | note |", "|" + "---|" * 6, *rep]
    if c.failures:
        L += ["", f"## Failures ({len(c.failures)})", "", *[f"- {f}" for f in c.failures[:40]]]
        L += [f"- ... and {len(c.failures) - 40} more"] if len(c.failures) > 40 else []
    write_atomic(path, "\n".join(L) + "\n")
    return Path(path)


# ---------------------------------------------------------------- the run

# the kit cells of the library's functions: the XOR-XNOR's two halves, the mux, and the
# three a 4:2 slice is built from in synthesis (fa_1; xor3_1 and maj3_1, which Yosys/ABC
# maps the slice's RTL to)
KIT_CELLS = ("sky130_fd_sc_hd__xor2_1", "sky130_fd_sc_hd__xnor2_1",
             "sky130_fd_sc_hd__mux2_1", "sky130_fd_sc_hd__fa_1",
             "sky130_fd_sc_hd__xor3_1", "sky130_fd_sc_hd__maj3_1")
REPORT = ROOT / "reports" / "characteriser_vs_kit.md"


def characterise_kit(rundir, report=None):
    """KIT_CELLS extracted from the kit GDS with our recipe and characterised at tt with
    our characteriser, into RUNDIR/kit_tt.lib; returns its path."""
    from ..views import char, liberty
    datas = char.characterise(char.kit_targets(KIT_CELLS, Path(rundir) / "cells"), ["tt"],
                              Path(rundir) / "run", report)
    return liberty.write_library(Path(rundir) / "kit_tt.lib", "tt", char.CORNER_NAMES["tt"],
                                 datas["tt"])


def run(rundir, out=REPORT, report=None):
    """Characterise the kit cells, compare with the kit's tt Liberty, write OUT."""
    from ..views import char
    ours = characterise_kit(rundir, report)
    c = compare(ours, char.kit_lib_path("tt"), KIT_CELLS)
    write_report(c, out, [
        "Written by `afslice kitchar` (`make kitchar`): the kit cells below, Magic-extracted "
        "from the kit GDS with parasitic C (our recipe), characterised at tt_025C_1v80 by "
        "our characteriser (docs/liberty.md), against sky130_fd_sc_hd__tt_025C_1v80.lib.",
        "",
        "Internal power: ours is the mean over an arc's side states. The kit's table holds "
        "one side state's events (for xor2_1 and xnor2_1, those with the other input at 1), "
        "so where the side states differ (an output fall that charges an internal node from "
        "the supply in one state and not in the other) the two disagree by that energy; "
        "around the middle load, where 1/2 C V^2 nearly cancels what the supply delivers, "
        "that is more than 30 %. UNMET.md lists the tables."])
    return c
