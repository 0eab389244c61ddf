"""The logic of a cell, taken from its Verilog model by simulating it in Icarus over every
input state: pins, truth table, each output's Liberty function, the senses of its arcs and
a walk through the input states that moves every input each way in every side state."""
import re
import subprocess
from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

from ..tools import ToolError, kit_view

SUPPLY_PINS = ("VPWR", "VGND", "VPB", "VNB")   # never logic pins
SENSES = ("positive_unate", "negative_unate")


@dataclass(frozen=True)
class Event:
    """One input moves, the others (the side state) hold."""
    pin: str
    edge: str            # "rise" or "fall"
    before: tuple        # input bits before, in Model.inputs order
    after: tuple
    outputs: dict        # output -> "rise" | "fall" | None (did not switch)

    def __hash__(self):
        return hash((self.pin, self.edge, self.before, self.after, tuple(self.outputs.items())))


def _move(a, b):
    return None if a == b else ("rise" if b > a else "fall")


@dataclass(frozen=True)
class Model:
    cell: str
    inputs: tuple
    outputs: tuple
    table: dict          # input bits -> output bits, all 2**n states
    source: Path

    def value(self, output, state):
        return self.table[tuple(state)][self.outputs.index(output)]

    def functions(self):
        """{output: f(*input bits)}: what the benches expect of each output."""
        return {o: (lambda *bits, o=o: self.value(o, bits)) for o in self.outputs}

    def function(self, output):
        """Minimal sum of products in the kit's syntax: "(A&!B) | (!A&B)", "(A)", "1"."""
        ones = [s for s in self.table if self.value(output, s)]
        if len(ones) in (0, len(self.table)):
            return "1" if ones else "0"
        return " | ".join("(" + "&".join(("" if v else "!") + p for p, v in zip(self.inputs, t)
                                         if v is not None) + ")" for t in _cover(ones))

    def senses(self, output, pin):
        """The senses of OUTPUT toward PIN over the side states where it moves with PIN."""
        i = self.inputs.index(pin)
        moves = {_move(self.value(output, s), self.value(output, s[:i] + (1,) + s[i + 1:]))
                 for s in self.table if not s[i]}
        return tuple(x for x, e in zip(SENSES, ("rise", "fall")) if e in moves)

    def walk(self, wanted=None):
        """A closed walk from all-zeros back to all-zeros, one input moving at a time.
        Without WANTED: the Euler circuit of the directed n-cube (Hierholzer, lowest input
        index first), every (pin, edge, side state) once. With WANTED(event) -> bool: every
        wanted event once and the fewest others found to join them (see _cover_walk); a
        wanted event's reverse must be wanted too (an output that moves with an input one
        way moves back with it)."""
        n = len(self.inputs)
        if not n:
            return []
        if wanted is None:
            arcs = {v: [v[:i] + (1 - v[i],) + v[i + 1:] for i in range(n)] for v in self.table}
        else:
            arcs = self._cover_walk(wanted)
        nxt, stack, circuit = {}, [((0,) * n, None)], []
        while stack:
            v, _ = stack[-1]
            k = nxt.get(v, 0)
            if k < len(arcs.get(v, ())):
                nxt[v] = k + 1
                w = arcs[v][k]
                stack.append((w, next(i for i in range(n) if v[i] != w[i])))
            else:
                circuit.append(stack.pop())
        circuit.reverse()
        return [self._event(a, b, i) for (a, _), (b, i) in zip(circuit, circuit[1:])]

    def _event(self, a, b, i):
        outs = {o: _move(self.value(o, a), self.value(o, b)) for o in self.outputs}
        return Event(self.inputs[i], _move(a[i], b[i]), a, b, outs)

    def _cover_walk(self, wanted):
        """{state: [next states]} of a balanced, connected set of moves holding every wanted
        move once: the wanted moves (both ways of each), then, while their states fall apart
        in several groups (all-zeros a group of its own if no wanted move touches it), the
        shortest path of unwanted moves from the group holding all-zeros to the nearest
        other group, each of its moves both ways. Every state then has as many moves in as
        out and all are joined, so the Euler circuit of these moves exists."""
        n = len(self.inputs)
        flip = lambda v, i: v[:i] + (1 - v[i],) + v[i + 1:]
        arcs = {}
        for v in sorted(self.table):
            for i in range(n):
                if wanted(self._event(v, flip(v, i), i)):
                    if not wanted(self._event(flip(v, i), v, i)):
                        raise ToolError(f"{self.source}: {self.cell}: a wanted move's reverse is not wanted")
                    arcs.setdefault(v, []).append(flip(v, i))
        zero = (0,) * n
        joined = self._reach(arcs, zero)
        while len(joined) < sum(1 for v in arcs) + (zero not in arcs):
            prev, seen, queue = {}, set(joined), list(joined)
            hit = None
            while queue and hit is None:       # breadth first, lowest input index first
                nq = []
                for v in queue:
                    for i in range(n):
                        w = flip(v, i)
                        if w not in seen:
                            seen.add(w)
                            prev[w] = v
                            if w in arcs:
                                hit = w
                                break
                            nq.append(w)
                    if hit is not None:
                        break
                queue = nq
            w = hit
            while w not in joined:
                v = prev[w]
                arcs.setdefault(v, []).append(w)
                arcs.setdefault(w, []).append(v)
                w = v
            joined = self._reach(arcs, zero)
        return arcs

    @staticmethod
    def _reach(arcs, start):
        seen, todo = {start}, [start]
        while todo:
            for w in arcs.get(todo.pop(), ()):
                if w not in seen:
                    seen.add(w)
                    todo.append(w)
        return seen


def _key(term):
    """Products in a fixed order: by their true literals, then their negated ones, the
    first input weighing least (the kit's order for xor2, mux2, fa, o22a)."""
    return (sum(1 << i for i, v in enumerate(term) if v == 1),
            sum(1 << i for i, v in enumerate(term) if v == 0))


def _cover(ones):
    """Quine-McCluskey primes, then the fewest products (then literals) covering ONES."""
    terms, primes = set(ones), set()
    while terms:
        merged, used = set(), set()
        for a in terms:
            for i, v in enumerate(a):
                b = a[:i] + (1,) + a[i + 1:]
                if v == 0 and b in terms:
                    merged.add(a[:i] + (None,) + a[i + 1:])
                    used |= {a, b}
        primes |= terms - used
        terms = merged
    primes = sorted(primes, key=_key)

    def covers(t, m):
        return all(v is None or v == b for v, b in zip(t, m))
    need = {m: [t for t in primes if covers(t, m)] for m in ones}
    essential = {ts[0] for ts in need.values() if len(ts) == 1}
    rest = [m for m in ones if not any(covers(t, m) for t in essential)]
    others = [t for t in primes if t not in essential]
    for k in range(len(others) + 1):
        fits = [c for c in combinations(others, k)
                if all(any(covers(t, m) for t in c) for m in rest)]
        if fits:
            best = min(fits, key=lambda c: sum(v is not None for t in c for v in t))
            return sorted(essential | set(best), key=_key)
    raise AssertionError("the primes always cover the minterms")


# ---------------------------------------------------------------- reading the model

def _icarus(cmd, rundir, verilog):
    """Run an Icarus tool; a failure is a one-line ToolError naming VERILOG and the cause."""
    try:
        r = subprocess.run(cmd, cwd=rundir, capture_output=True, text=True)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]}: not installed ({e.strerror})") from None
    out = r.stderr + r.stdout
    (Path(rundir) / f"{cmd[0]}.log").write_text(out)
    if r.returncode:
        lines = [l.strip() for l in out.splitlines() if l.strip()]
        why = [l for l in lines if re.search(r"error|unknown|unable", l, re.I)] or lines or ["no output"]
        raise ToolError(f"{verilog}: {cmd[0]} failed: {why[0][:200]}")
    return r.stdout


_DECL = re.compile(r"(input|output|inout)\b((?:\s+(?:wire|reg|logic|tri|signed)\b)*)"
                   r"\s*(\[[^\]]*\])?\s*(.*)", re.S)


def _ports(text, cell, verilog):
    """[(name, direction, range)] of CELL in declaration order: ANSI headers and the kit's
    non-ANSI form (names in the header, directions in the body) alike."""
    m = re.search(rf"\bmodule\s+{re.escape(cell)}\s*(\((.*?)\))?\s*;(.*?)\bendmodule\b", text, re.S)
    if not m:
        raise ToolError(f"{verilog}: {cell}: cannot read the module header")
    header = re.sub(r"\(\*.*?\*\)", " ", m.group(2) or "")       # (* attributes *)
    items = [i.strip() for i in header.split(",") if i.strip()]
    ports, last = [], None
    if any(_DECL.match(i) for i in items):                       # ANSI
        for item in items:
            d = _DECL.match(item)
            last = (d.group(1), d.group(3)) if d else last
            name = d.group(4).strip() if d else item
            if not last or not re.fullmatch(r"\w+", name):
                raise ToolError(f"{verilog}: {cell}: cannot read port {item!r}")
            ports.append((name, *last))
    else:
        dirs = {}
        for stmt in m.group(3).split(";"):
            d = _DECL.match(stmt.strip())
            for name in (d.group(4).split(",") if d else ()):
                dirs[name.strip()] = (d.group(1), d.group(3))
        for name in items:
            if name not in dirs:
                raise ToolError(f"{verilog}: {cell}: port {name} has no direction")
            ports.append((name, *dirs[name]))
    return ports


def read_model(verilog, cell, rundir, extra=(), defines=()):
    """The Model of CELL from VERILOG (EXTRA: files it needs, e.g. the kit's primitives),
    simulated in Icarus with DEFINES ("FUNCTIONAL", "UNIT_DELAY=#1")."""
    verilog, rundir = Path(verilog), Path(rundir)
    if not verilog.is_file():
        raise ToolError(f"{verilog}: Verilog model not found")
    rundir.mkdir(parents=True, exist_ok=True)
    dflags = [f"-D{d}" for d in defines]
    # the ports as compiled: preprocessed with the same defines (the kit's files hold each
    # module several times under `ifdef)
    files = [str(Path(f).resolve()) for f in (*extra, verilog)]
    _icarus(["iverilog", *dflags, "-E", "-o", "pre.v", files[-1]], rundir, verilog)
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", (rundir / "pre.v").read_text(errors="replace"), flags=re.S)
    if not re.search(rf"\bmodule\s+{re.escape(cell)}\b", text):
        raise ToolError(f"{verilog}: no module {cell}")
    # Icarus's own word on the model comes before our reading of its ports
    _icarus(["iverilog", *dflags, "-s", cell, "-o", "check.vvp", *files], rundir, verilog)
    ports = _ports(text, cell, verilog)
    for name, direction, rng in ports:
        if direction == "inout" or rng:
            raise ToolError(f"{verilog}: {cell} port {name} is "
                            f"{'inout' if direction == 'inout' else 'a bus ' + rng}")
    ins = tuple(p for p, d, _ in ports if d == "input" and p not in SUPPLY_PINS)
    outs = tuple(p for p, d, _ in ports if d == "output" and p not in SUPPLY_PINS)
    if not outs:
        raise ToolError(f"{verilog}: {cell} has no logic output")
    tie = {p: "1'b1" if p in ("VPWR", "VPB") else "1'b0" for p, _, _ in ports if p in SUPPLY_PINS}
    conn = ", ".join([f".{p}({p})" for p in ins + outs] + [f".{p}({v})" for p, v in tie.items()])
    n = len(ins)
    (rundir / "tb.v").write_text(
        "`timescale 1ns / 1ps\nmodule afslice_logic_tb;\n"
        + (f"  reg {', '.join(ins)};\n" if n else "")
        + f"  wire {', '.join(outs)};\n  integer afslice_k;\n  {cell} dut({conn});\n"
        f"  initial for (afslice_k = 0; afslice_k < {2 ** n}; afslice_k = afslice_k + 1) begin\n"
        + (f"    {{{', '.join(ins)}}} = afslice_k;\n" if n else "")
        # 100 ns a state: the kit's models may carry unit delays
        + f"    #100 $display(\"T %0d{' %b' * len(outs)}\", afslice_k, {', '.join(outs)});\n"
        "  end\nendmodule\n")
    _icarus(["iverilog", *dflags, "-s", "afslice_logic_tb", "-o", "tb.vvp",
             *files, "tb.v"], rundir, verilog)
    table = {}
    for m in re.finditer(r"^T (\d+)((?: \S+)*)$", _icarus(["vvp", "-n", "tb.vvp"], rundir, verilog), re.M):
        state = tuple(int(m.group(1)) >> (n - 1 - i) & 1 for i in range(n))
        vals = m.group(2).split()
        for o, v in zip(outs, vals):
            if v not in ("0", "1"):
                where = " ".join(f"{p}={b}" for p, b in zip(ins, state)) or "no inputs"
                raise ToolError(f"{verilog}: {cell} output {o} is {v} at {where}")
        table[state] = tuple(int(v) for v in vals)
    if len(table) != 2 ** n:
        raise ToolError(f"{verilog}: {cell}: the bench gave {len(table)} of {2 ** n} input states")
    return Model(cell, ins, outs, table, verilog)


def kit_model(cell, rundir):
    """The Model of a kit cell ("sky130_fd_sc_hd__mux2_1") from the kit's functional Verilog."""
    v = kit_view("verilog")
    return read_model(v, cell, rundir, extra=(v.parent / "primitives.v",),
                      defines=("FUNCTIONAL", "UNIT_DELAY=#1"))


# ---------------------------------------------------------------- Liberty expressions

_FTOK = re.compile(r"\s*(?:([A-Za-z_][\w\[\]\.]*|[01])|([!'&*|+^()]))")
_OPS = {"|": 1, "+": 1, "&": 2, "*": 2, "^": 3}     # Liberty: ! ' first, then ^, &, |


def compile_function(expr):
    """The Liberty function EXPR (operators ! ' ^ & * | +, parentheses, a space between
    operands as AND) as a Python expression over v['PIN'] bit masks, where M is the
    all-ones mask (NOT x is M ^ x), so every lane of the masks is one input pattern; and
    the pins it reads."""
    toks, pos = [], 0
    while expr[pos:].strip():
        m = _FTOK.match(expr, pos)
        if not m:
            raise ToolError(f"function {expr!r}: unreadable at {expr[pos:].strip()!r}")
        toks.append(m.group(1) or m.group(2))
        pos = m.end()
    toks.append(None)
    names, i = set(), 0

    def operand():
        nonlocal i
        t, i = toks[i], i + 1
        if t == "!":
            return f"(M ^ {operand()})"
        if t == "(":
            v = climb(1)
            if toks[i] != ")":
                raise ToolError(f"function {expr!r}: missing ')'")
            i += 1
        elif t in ("0", "1"):
            v = "M" if t == "1" else "0"
        elif t and _FTOK.match(t)[1]:
            names.add(t)
            v = f"v[{t!r}]"
        else:
            raise ToolError(f"function {expr!r}: unexpected {t or 'end'}")
        while toks[i] == "'":
            v, i = f"(M ^ {v})", i + 1
        return v

    def climb(level):
        nonlocal i
        v = operand()
        while True:
            t = toks[i]
            # an operand straight after an operand is an AND (Liberty's space)
            op = _OPS.get(t) or (2 if t not in (None, ")") else 0)
            if op < level:
                return v
            i += t in _OPS
            w = climb(op + 1)
            v = f"({v} {'|&^'[op - 1]} {w})"

    v = climb(1)
    if toks[i] is not None:
        raise ToolError(f"function {expr!r}: unexpected {toks[i]}")
    return v, names


def function_of(expr):
    """(f(v, M), pins read) for the Liberty function EXPR (compile_function)."""
    code, names = compile_function(expr)
    return eval(f"lambda v, M: {code}"), names      # noqa: S307 -- text compile_function wrote


def eval_function(expr, inputs, state):
    """Value of the Liberty function EXPR for input bits STATE (in INPUTS order)."""
    fn, names = function_of(expr)
    unknown = sorted(names - set(inputs))
    if unknown:
        raise ToolError(f"function {expr!r}: unknown pin {unknown[0]}")
    return fn(dict(zip(inputs, state)), 1)
