"""The paper's bench (Sec. III.A): every ordered pair of distinct input states, 12 transitions.

Each DUT input is driven by a kit sky130_fd_sc_hd__buf_1 fed by a PWL source with 50 ps
edges; each DUT output drives one kit buf_1 input. The DUT has its own supply source so
its average power is measured alone; drivers and loads share another. Delays are 50%-50%
from the DUT's input pin (the driver's output) to each output that switches.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from ..tools import ToolError
from ..tools.ngspice import CORNERS, kit_spice, model_lib, simulate

STATE_TIME = 2e-9       # seconds per input state
EDGE = 50e-12           # PWL source rise/fall time
SAMPLE_BEFORE = 10e-12  # settled voltages are sampled this long before the next edge
DUT = "afdut"           # the DUT subckt is renamed so a kit cell can be benched against the kit netlist
SUPPLY_PINS = {"VPWR": "vdd_dut", "VPB": "vdd_dut", "VGND": "0", "VNB": "0"}
BUF = "sky130_fd_sc_hd__buf_1"


# AB as a 2-bit number (A is the high bit). The paper: start at 00, go to 01 and back,
# to 10 and back, to 11 ... then the remaining ordered pairs, ending back at 00.
# 13 states, 12 transitions, every ordered pair of distinct states exactly once.
SEQUENCE = (0, 1, 0, 2, 0, 3, 1, 2, 1, 3, 2, 3, 0)
assert len(set(zip(SEQUENCE, SEQUENCE[1:]))) == 12 and all(a != b for a, b in zip(SEQUENCE, SEQUENCE[1:]))


def subckt_pins(netlist, cell):
    """Pin names of CELL's .subckt line in NETLIST (continuation lines joined)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ToolError(f"{netlist}: netlist not found")
    text = re.sub(r"\n\+", " ", netlist.read_text())
    for line in text.splitlines():
        tok = line.split()
        if len(tok) >= 2 and tok[0].lower() == ".subckt" and tok[1].lower() == cell.lower():
            return [t for t in tok[2:] if "=" not in t]
    raise ToolError(f"{netlist}: no .subckt {cell}")


def _renamed_copy(netlist, cell, dest, new):
    """Copy NETLIST with CELL renamed to NEW, so an extracted kit cell cannot clash with the
    kit netlist the drivers come from; a stray .end would end the whole deck, so drop it."""
    out = []
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    for line in text.splitlines():
        tok = line.split()
        if tok and tok[0].lower() == ".end":
            continue
        if len(tok) >= 2 and tok[0].lower() in (".subckt", ".ends") and tok[1].lower() == cell.lower():
            line = f"{tok[0]} {new} {' '.join(tok[2:])}"
        out.append(line)
    dest.write_text("\n".join(out) + "\n")


@dataclass
class State:
    t: float                 # sample time, s
    inputs: dict             # {"A": 0, "B": 1}
    volts: dict              # {"X": 1.79, ...}
    expect: dict             # Verilog-model value per output
    ok: bool                 # every output on the expected side of VDD/2
    margin: float            # worst |V - ideal rail| over the outputs, V


@dataclass
class Transition:
    start: dict              # input values before
    end: dict                # input values after
    delays: dict             # {(input, output): s} for each switching input and output
    missing: list = field(default_factory=list)   # (input, output) ngspice could not measure


@dataclass
class BenchResult:
    cell: str
    corner: str
    vdd: float
    transitions: list
    states: list
    power: float             # W, DUT supply, averaged over the 12-transition window

    @property
    def worst_delay(self):
        d = [v for t in self.transitions for v in t.delays.values()]
        return max(d) if d else None

    @property
    def pdp(self):
        return None if self.worst_delay is None else self.worst_delay * self.power

    @property
    def swing_margin(self):
        return max(s.margin for s in self.states)

    @property
    def missing(self):
        return [(t.start, t.end, m) for t in self.transitions for m in t.missing]

    @property
    def functional(self):
        return all(s.ok for s in self.states) and not self.missing

    def swing_failures(self, limit):
        """States whose outputs sit further than LIMIT volts from their rail."""
        return [s for s in self.states if s.margin > limit]


def _bits(state, inputs):
    # first input is the most significant bit: AB=01 means A=0, B=1
    n = len(inputs)
    return {p: (state >> (n - 1 - i)) & 1 for i, p in enumerate(inputs)}


def _inst(name, pins, nets, sub):
    return f"{name} {' '.join(nets[p.upper()] for p in pins)} {sub}"


def build_deck(netlist, cell, corner, rundir, outputs, inputs=("A", "B"), buf=None):
    """Write the DUT copy into RUNDIR and return (deck text, sequence, vdd).
    BUF: a netlist holding sky130_fd_sc_hd__buf_1 for drivers and loads (e.g. the kit
    cell extracted by kitcells.extract_kit_cell); default the kit's SPICE netlist."""
    if len(inputs) != 2:
        raise ToolError(f"{netlist}: the bench drives two inputs, got {', '.join(inputs)}")
    if corner not in CORNERS:
        raise ToolError(f"{netlist}: unknown corner {corner!r} (have {', '.join(CORNERS)})")
    section, temp, vdd = CORNERS[corner]
    pins = subckt_pins(netlist, cell)
    want = set(inputs) | set(outputs) | set(SUPPLY_PINS)
    by_upper = {p.upper(): p for p in pins}
    if set(by_upper) != want:
        raise ToolError(f"{netlist}: .subckt {cell} pins {' '.join(pins)} are not {' '.join(sorted(want))}")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    _renamed_copy(netlist, cell, rundir / "dut.spice", DUT)
    if buf is None:
        buf_inc, buf_sub = kit_spice(), BUF
    else:
        buf_inc, buf_sub = "buf.spice", "afbuf"
        _renamed_copy(buf, BUF, rundir / buf_inc, buf_sub)
    # connect the buffers by pin name too: an extracted buf_1 has another pin order
    buf_pins = subckt_pins(buf or kit_spice(), BUF)

    # top-level nets are named in_*/pin_*/load_*: none can collide (ngspice ignores case)
    # with a pin or an internal node name of the DUT, which live inside its subckt
    nets = dict(SUPPLY_PINS)
    nets.update({p: f"pin_{p.lower()}" for p in list(inputs) + list(outputs)})
    seq = SEQUENCE
    T = STATE_TIME
    stop = T * len(seq)
    lines = [f"* 12-transition bench for {cell} at {corner}",
             f'.lib "{model_lib()}" {section}',
             f'.include "{buf_inc}"',
             '.include "dut.spice"',
             f".temp {temp}",
             f"vdut vdd_dut 0 {vdd}",
             f"vbench vdd_bench 0 {vdd}"]
    drv = {"VPWR": "vdd_bench", "VPB": "vdd_bench", "VGND": "0", "VNB": "0"}
    for p in inputs:
        pts = [f"0 {vdd * _bits(seq[0], inputs)[p]}"]
        for k in range(1, len(seq)):
            a, b = _bits(seq[k - 1], inputs)[p], _bits(seq[k], inputs)[p]
            if a != b:
                pts += [f"{k * T:.4g} {vdd * a}", f"{k * T + EDGE:.4g} {vdd * b}"]
        lines.append(f"v_in_{p.lower()} in_{p.lower()} 0 PWL({' '.join(pts)})")
        lines.append(_inst(f"xdrv_{p.lower()}", buf_pins,
                           dict(drv, A=f"in_{p.lower()}", X=nets[p]), buf_sub))
    lines.append(_inst("xdut", pins, nets, DUT))
    for o in outputs:
        lines.append(_inst(f"xload_{o.lower()}", buf_pins,
                           dict(drv, A=nets[o], X=f"load_{o.lower()}"), buf_sub))
    lines.append(f".tran 5p {stop:.4g}")
    # DUT power over the window that holds the 12 transitions (first edge to the end)
    lines.append(f".meas tran i_dut AVG i(vdut) FROM={T:.4g} TO={stop:.4g}")
    half = vdd / 2
    for k in range(len(seq)):
        t = (k + 1) * T - SAMPLE_BEFORE
        for o in outputs:
            lines.append(f".meas tran v_{k}_{o.lower()} FIND v({nets[o]}) AT={t:.6g}")
    for k in range(1, len(seq)):
        a, b = _bits(seq[k - 1], inputs), _bits(seq[k], inputs)
        for p in inputs:
            if a[p] == b[p]:
                continue
            for o, f in outputs.items():
                ya, yb = f(*[a[q] for q in inputs]), f(*[b[q] for q in inputs])
                if ya == yb:
                    continue
                lines.append(
                    f".meas tran d_{k}_{p.lower()}_{o.lower()} "
                    f"TRIG v({nets[p]}) VAL={half} {'RISE' if b[p] else 'FALL'}=1 TD={k * T:.4g} "
                    f"TARG v({nets[o]}) VAL={half} {'RISE' if yb else 'FALL'}=1 TD={k * T:.4g}")
    lines.append(".end")
    return "\n".join(lines) + "\n", seq, vdd


def run_bench(netlist, cell, corner, rundir, outputs, inputs=("A", "B"), buf=None):
    """Run the 12-transition bench on CELL from NETLIST at CORNER in RUNDIR.

    OUTPUTS maps each output pin to its Verilog-model function of the inputs, e.g.
    {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}. The DUT is connected by
    pin name, so the pin order of the .subckt line does not matter."""
    netlist = Path(netlist).resolve()
    deck, seq, vdd = build_deck(netlist, cell, corner, rundir, outputs, inputs, buf)
    meas = simulate(deck, rundir, "bench")
    if "i_dut" not in meas:
        raise ToolError(f"{Path(rundir) / 'bench.log'}: ngspice measured no DUT supply current")
    states = []
    for k, s in enumerate(seq):
        bits = _bits(s, inputs)
        volts, expect, margin, ok = {}, {}, 0.0, True
        for o, f in outputs.items():
            key = f"v_{k}_{o.lower()}"
            if key not in meas:
                raise ToolError(f"{Path(rundir) / 'bench.log'}: ngspice did not sample {o} in state {k}")
            v, e = meas[key], f(*[bits[q] for q in inputs])
            volts[o], expect[o] = v, e
            ok &= (v > vdd / 2) == bool(e)
            # distance from the ideal rail either way: a floating output coupled below
            # ground (or above VDD) is no cleaner than one that stopped short of the rail
            margin = max(margin, abs((vdd if e else 0.0) - v))
        states.append(State((k + 1) * STATE_TIME - SAMPLE_BEFORE, bits, volts, expect, ok, margin))
    transitions = []
    for k in range(1, len(seq)):
        a, b = _bits(seq[k - 1], inputs), _bits(seq[k], inputs)
        tr = Transition(a, b, {})
        for p in inputs:
            for o, f in outputs.items():
                if a[p] == b[p] or f(*[a[q] for q in inputs]) == f(*[b[q] for q in inputs]):
                    continue
                key = f"d_{k}_{p.lower()}_{o.lower()}"
                if key in meas and meas[key] > 0:
                    tr.delays[(p, o)] = meas[key]
                else:
                    tr.missing.append((p, o))
        transitions.append(tr)
    # the supply source's current flows into its + node: drawn current is negative
    return BenchResult(cell, corner, vdd, transitions, states, -meas["i_dut"] * vdd)


def check_function(netlist, cell, corner, rundir, outputs, inputs=("A", "B"), swing_limit=0.1,
                   buf=None):
    """Functional and swing check alone: returns (passed, result). SWING_LIMIT is a fraction
    of VDD; a state fails when an output sits further than that from its ideal rail."""
    r = run_bench(netlist, cell, corner, rundir, outputs, inputs, buf)
    return r.functional and not r.swing_failures(swing_limit * r.vdd), r
