"""What the test suite costs: wall and core-seconds per test file, per test phase and per
expensive step, on the cores it is given (`make bench-ci`, a benchmark, never a test).

    python -m afslice.qa.cicost --cpus 0,1 --report reports/ci_cost.md [-- COMMAND]

runs `make test` (or COMMAND: ../shared/tools/clean-ci runs it on a fresh clone) under
`taskset -c CPUS`, whose pytest loads this module as a plugin (tests/conftest.py's
pytest_plugins; inert unless AFSLICE_CICOST names a ledger folder). Each pytest process
(the controller and every xdist worker) appends one JSON line per test phase to
AFSLICE_CICOST/PID.jsonl: its wall time and the core-seconds its process tree used
meanwhile (getrusage of the process and of its reaped children: a worker runs one test at
a time, so the delta is that test's). The artefact store (afslice.store) appends a line
per artefact it builds, with its wall time and the core-seconds of the tool processes it
ran (tools.accounted) and of its thread's Python. The run's totals come from the command's
process tree as a whole (wait4) and the machine's load from /proc/stat over the run.
"""
import argparse
import json
import os
import resource
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

from afslice import tools
from afslice.tools import LEDGER_ENV as ENV, cpu_seconds, measured, record   # noqa: F401 (the ledger)


# ---- the pytest plugin ---------------------------------------------------------------

def _wrap(phase):
    import pytest

    @pytest.hookimpl(wrapper=True)
    def hook(item, *args, **kwargs):
        if not os.environ.get(ENV):
            return (yield)
        tools.CURRENT = item.nodeid
        with measured("test", f"{item.nodeid}|{phase}"):
            return (yield)
    return hook


pytest_runtest_setup = _wrap("setup")
pytest_runtest_call = _wrap("call")
pytest_runtest_teardown = _wrap("teardown")


# ---- the benchmark -------------------------------------------------------------------

def _busy_jiffies():
    """(busy, total) jiffies of the whole machine, from /proc/stat's cpu line."""
    vals = [int(v) for v in Path("/proc/stat").read_text().split("\n", 1)[0].split()[1:]]
    idle = vals[3] + vals[4]
    return sum(vals) - idle, sum(vals)


def _read(folder):
    rows = []
    for f in sorted(Path(folder).glob("*.jsonl")):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            try:
                rows.append(json.loads(line))
            except json.JSONDecodeError:
                raise SystemExit(f"{f}:{n}: not a JSON line") from None
    return rows


def table(rows, run, owners=None):
    """The report's markdown for one run: RUN (its facts) and ROWS (the ledgers' lines);
    with OWNERS (projection's cells, blocks, double, uses) the projection too."""
    files = defaultdict(lambda: [0.0, 0.0, 0])
    tests = []
    for r in rows:
        if r["kind"] != "test":
            continue
        node, phase = r["name"].rsplit("|", 1)
        f = files[node.split("::", 1)[0]]
        f[0] += r["wall"]
        f[1] += r["cpu"]
        f[2] += phase == "call"
        tests.append((r["cpu"], r["wall"], node, phase))
    steps = defaultdict(lambda: [0.0, 0.0, 0])
    for r in rows:
        if r["kind"] == "step":
            s = steps[r["name"]]
            s[0] += r["wall"]
            s[1] += r["cpu"]
            s[2] += 1
    out = [f"### {run['cores']} cores ({run['cpus']}), commit {run['commit']}, {run['date']}", "",
           f"`{run['command']}`: exit {run['exit']}, {run['wall']:.0f} s wall, "
           f"{run['cpu']:.0f} core-s ({run['cpu'] / max(run['wall'], 1e-9):.2f} cores busy on "
           f"average); the machine's other load {run['other']:.2f} cores on average over the run "
           f"({run['machine_cores']} cores, /proc/stat).", "",
           "| test file | tests | wall s (sum of phases) | core-s |", "|---|---|---|---|"]
    for name, (w, c, n) in sorted(files.items(), key=lambda kv: -kv[1][1]):
        out.append(f"| {name} | {n} | {w:.0f} | {c:.0f} |")
    out += ["", "The 15 costliest test phases (a session fixture is paid in the setup of the "
            "first test on its worker that asks for it):", "",
            "| test | phase | wall s | core-s |", "|---|---|---|---|"]
    for c, w, node, phase in sorted(tests, reverse=True)[:15]:
        out.append(f"| {node} | {phase} | {w:.0f} | {c:.0f} |")
    if steps:
        out += ["", "Expensive steps (each artefact the store built, and the steps recorded "
                "where they run; a step made on two workers shows twice in the count):", "",
                "| step | made | wall s | core-s |", "|---|---|---|---|"]
        for name, (w, c, n) in sorted(steps.items(), key=lambda kv: -kv[1][1]):
            out.append(f"| {name} | {n} | {w:.0f} | {c:.0f} |")
    if owners:
        out += ["", *projection(rows, run, **owners)]
    return "\n".join(out) + "\n"


def _owner(text, names):
    """The one name of NAMES that TEXT names as a word (None for none or several)."""
    import re
    hit = {n for n in names if re.search(rf"(?<![\w]){re.escape(n)}(?![\w])", text)}
    return hit.pop() if len(hit) == 1 else None


def split_costs(rows, cells, blocks, uses=None):
    """Core-seconds of the run by owner: {cell: s}, {block: s}, the rest. A test phase is a
    block's when its id names one alone or USES maps its file to a block, else a cell's
    when its id names one alone or USES maps its file to the cell; a step run inside a
    test of nobody's (a cell's characterisation inside the regeneration of every cell) is
    moved from the rest to the owner its name gives."""
    uses = uses or {}
    by_cell, by_block, rest = defaultdict(float), defaultdict(float), 0.0
    owned_tests = set()
    for r in rows:
        if r["kind"] != "test":
            continue
        node = r["name"].rsplit("|", 1)[0]
        mine = uses.get(node.split("::", 1)[0])
        b = _owner(node, blocks) or (mine if mine in blocks else None)
        c = _owner(node, cells) or (mine if mine in cells else None)
        if b:                       # a block's test of one of its cells is the block's
            by_block[b] += r["cpu"]
            owned_tests.add(node)
        elif c:
            by_cell[c] += r["cpu"]
            owned_tests.add(node)
        else:
            rest += r["cpu"]
    for r in rows:
        if r["kind"] != "step" or r.get("test") in owned_tests:
            continue
        c, b = _owner(r["name"], cells), _owner(r["name"], blocks)
        if c or b:
            (by_cell if c else by_block)[c or b] += r["cpu"]
            rest -= r["cpu"]
    return dict(by_cell), dict(by_block), rest


def projection(rows, run, cells, blocks, double=(), uses=None, release=(13, 2, 4)):
    """What one more cell or block costs, and the release's time on this run's cores:
    RELEASE = (single-height cells, double-height cells, blocks)."""
    by_cell, by_block, rest = split_costs(rows, cells, blocks, uses)
    single = [by_cell.get(c, 0.0) for c in cells if c not in double]
    dbl = [by_cell.get(c, 0.0) for c in cells if c in double]
    one = sum(single) / max(len(single), 1)
    two = sum(dbl) / max(len(dbl), 1) if dbl else one
    blk = sum(by_block.values()) / max(len(blocks), 1)
    n1, n2, nb = release
    total = rest + n1 * one + n2 * two + nb * blk
    use = run["cpu"] / max(run["wall"] * run["cores"], 1e-9)
    wall = total / (run["cores"] * use)
    return ["What a cell and a block add (core-seconds of this run by owner: a test whose id "
            "names one cell or block alone is its own, and a store step named after one, run "
            "inside a test of every cell, is moved to it):", "",
            "| owner | core-s |", "|---|---|",
            *[f"| {c} | {by_cell.get(c, 0.0):.0f} |" for c in cells],
            *[f"| block {b} | {by_block.get(b, 0.0):.0f} |" for b in blocks],
            f"| the rest (every cell at once, the kit's, the tools') | {rest:.0f} |", "",
            f"An added single-height cell: about {one:.0f} core-s (the mean of "
            f"{', '.join(c for c in cells if c not in double)}); a double-height one about "
            f"{two:.0f}; an added block about {blk:.0f}. The release ({n1} single-height and "
            f"{n2} double-height cells, {nb} blocks): {total:.0f} core-s, at this run's use of "
            f"its {run['cores']} cores ({use:.0%}) about {wall / 60:.0f} minutes."]


REPORT_HEAD = """# What CI costs

`make bench-ci CPUS=...` (python -m afslice.qa.cicost) runs the test suite as `make test`
does (or, given `-- ../shared/tools/clean-ci`, CI itself on a fresh clone), under
`taskset -c CPUS`, and writes its section here: wall and core-seconds per test file, the
costliest test phases, each expensive step (an artefact the store made, or a step recorded
where it runs; a step made twice shows twice in its count), and what a cell and a block add.
Core-seconds of a test phase are its worker's process tree's while it ran (a worker runs
one test at a time); those of a step are its own tool processes' (wait4) and its thread's.
A section replaced by a new run keeps its heading; the other sections stay as they were.
"""


def write_section(report, label, text):
    """REPORT with the section headed '## LABEL' replaced by TEXT (added at the end if
    missing), written whole by rename."""
    from afslice.tools import write_atomic
    report = Path(report)
    old = report.read_text() if report.is_file() else REPORT_HEAD
    head = f"## {label}\n"
    body = head + "\n" + text.rstrip() + "\n"
    if head in old:
        a = old.index(head)
        b = old.find("\n## ", a + len(head))
        new = old[:a] + body + ("\n" + old[b + 1:] if b >= 0 else "")
    else:
        new = old.rstrip() + "\n\n" + body
    write_atomic(report, new)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m afslice.qa.cicost", description=__doc__.split("\n\n")[0])
    ap.add_argument("--cpus", help="taskset's CPU list, e.g. 0,1 or 0-7")
    ap.add_argument("--label", help="the report section to replace (default: 'N cores')")
    ap.add_argument("--report", type=Path, help="the report to write (reports/ci_cost.md)")
    ap.add_argument("--json", type=Path, help="also keep the run's facts and ledger lines here")
    ap.add_argument("--from-json", type=Path, help="write the section from a run kept by --json "
                    "instead of running the suite")
    ap.add_argument("command", nargs=argparse.REMAINDER,
                    help="the command that runs the suite (default: `make test`), whose "
                         "pytest loads this module (tests/conftest.py does)")
    a = ap.parse_args(argv)
    from afslice import ROOT
    if a.from_json:
        try:
            kept = json.loads(a.from_json.read_text())
            run, rows = kept["run"], kept["rows"]
        except (OSError, ValueError, KeyError) as e:
            raise SystemExit(f"{a.from_json}: not a run kept by --json ({e})") from None
    else:
        if not a.cpus:
            ap.error("--cpus is needed to run the suite")
        cmd = [c for c in a.command if c != "--"] or ["make", "test"]
        run, rows = _bench(ROOT, a.cpus, cmd)
    text = table(rows, run, owners())
    print(text)
    if a.json:
        a.json.parent.mkdir(parents=True, exist_ok=True)
        a.json.write_text(json.dumps({"run": run, "rows": rows}))
    if run["exit"] != 0:
        print(f"bench-ci: the suite exited {run['exit']}: the report is left as it was", file=sys.stderr)
        return 1
    if a.report:
        write_section(a.report, a.label or f"{run['cores']} cores", text)
    return 0


def owners():
    """The project's cells and blocks for the projection: the double-height cells (ROWS
    2), and the test files that stand for a block (the end-to-end comparison is cmp16's)."""
    from afslice import block, cells
    names = list(cells.CELLS)
    return {"cells": names, "blocks": list(block.BLOCKS),
            "double": [c for c in names if getattr(cells.CELLS[c], "ROWS", 1) > 1],
            # a file about one cell or block though its tests' ids do not name it
            "uses": {"tests/test_e2e.py": "cmp16", "tests/test_cmp42_independent.py": "af_cmp42_1",
                     "tests/test_circuit.py": "af_cmp42_1", "tests/test_references.py": "af_cmp42_1"}}


def _bench(root, cpus, command):
    """Run COMMAND (the suite) under taskset -c CPUS with the ledger asked for; (the run's
    facts, the ledgers' lines)."""
    ledger = root / "build" / "cicost" / cpus.replace(",", "_")
    if ledger.exists():
        for f in ledger.glob("*.jsonl"):
            f.unlink()
    ledger.mkdir(parents=True, exist_ok=True)
    cmd = ["taskset", "-c", cpus, *command]
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    b0, t0, w0 = *_busy_jiffies(), time.monotonic()
    print(f"bench-ci: {' '.join(cmd)}", flush=True)
    p = subprocess.Popen(cmd, cwd=root, env=dict(os.environ, **{ENV: str(ledger)}))
    _, status, ru = os.wait4(p.pid, 0)
    wall = time.monotonic() - w0
    b1, t1 = _busy_jiffies()
    cpu = ru.ru_utime + ru.ru_stime
    machine = os.cpu_count()
    busy = (b1 - b0) / max(t1 - t0, 1) * machine          # cores busy on average, all of them
    run = {"cores": len(_cpus(cpus)), "cpus": cpus, "commit": commit + ("+changes" if dirty else ""),
           "date": time.strftime("%Y-%m-%d"), "command": " ".join(command),
           "exit": os.waitstatus_to_exitcode(status), "wall": wall, "cpu": cpu,
           "other": max(0.0, busy - cpu / wall), "machine_cores": machine}
    rows = _read(ledger)
    if not any(r["kind"] == "test" for r in rows):
        raise SystemExit(f"{ledger}: the run left no test lines (was the plugin loaded?)")
    return run, rows


def _cpus(spec):
    out = set()
    for part in spec.split(","):
        lo, _, hi = part.partition("-")
        out.update(range(int(lo), int(hi or lo) + 1))
    return sorted(out)


if __name__ == "__main__":
    sys.exit(main())
