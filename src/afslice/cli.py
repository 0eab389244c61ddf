"""afslice command line: one subcommand per step.

  afslice cells [--circuits]       the registered cells (or circuits not drawn yet), one a line
  afslice cells --step STEP        the registered cells STEP covers (the others, those whose
                                   NOT_YET lists it, named on stderr: UNMET, or FAIL and exit 1)
  afslice cells --block NAME       the registered cells the routed block flow/NAME places (the
                                   af_* masters its RTL instantiates)
  afslice gds CELL -o FILE.gds     draw the cell
  afslice signoff [CELL ...] [--skip S]  every check of each cell (default: every
                                   registered cell) and each block placing them once; exit 1 on a failure
  afslice report CELL              reports/CELL.md beside the kit cells it registers (a
                                   circuit of many stages, STAGES in its module: beside its
                                   references, src/afslice/circuit.py)
  afslice lef                      write views/lef/afslice.lef (every cell) from the layout
  afslice lib                      characterise every cell: views/lib/afslice__{tt,ss,ff}*.lib
                                   and the Verilog views' specify delays (docs/liberty.md); a
                                   cell whose NOT_YET lists liberty gets its UNMET line instead
  afslice bench-char [CELL ...]    core-seconds of the characterisation per cell per corner
                                   (a cell not in the Liberty yet: its UNMET line)
  afslice kitchar                  the characteriser on kit cells against the kit's Liberty
                                   -> reports/characteriser_vs_kit.md
  afslice contacts CELL            write reports/CELL_contacts.md (single contacts)
  afslice rules                    docs/rules.md: which check (Magic, the kit's deck, the own
                                   deck) tests each rule of the table, from planted cases
  afslice size CELL                transistor sizing for minimum PDP (a circuit: least energy x
                                   delay) -> reports/CELL_sizing.md
"""
import argparse
import sys

from . import BUILD, ROOT, cells, store
from . import signoff as so
from .tools import ToolError


def _not_covered(step, names=None, file=None):
    """Print the UNMET (or FAIL) line of each cell of NAMES (default: every registered cell)
    STEP leaves out (its NOT_YET); True if every one of them is held in UNMET.md."""
    checks = so.not_covered(step, names)
    for c in checks:
        print(c.line(), file=file or sys.stdout, flush=True)
    return all(c.ok for c in checks)


def cmd_cells(a):
    if a.block:
        from . import block
        names = block.rtl_cells(a.block)
    elif a.step:
        # a cell left out without its UNMET.md row lists nothing: what reads the list stops
        if not _not_covered(a.step, file=sys.stderr):
            return 1
        names = store.covered(a.step)
    else:
        names = cells.CIRCUITS if a.circuits else cells.CELLS
    for name in names:
        print(name)


def cmd_gds(a):
    out = store.build_gds(a.cell, a.output)
    print(f"{a.cell}: {out}")


def cmd_signoff(a):
    steps = [s for s in store.STEPS if s not in (a.skip or [])]
    names = a.cells or list(cells.CELLS)
    # each line as its check finishes (the order may vary); the results files keep STEPS order
    results = so.signoff_cells(names, steps, report=lambda cell, c: print(
        (f"{cell:<10} " if len(names) > 1 else "") + c.line(), flush=True))
    rc = 0
    for cell, checks in results.items():
        bad = [c for c in checks if not c.ok]
        unmet = [c for c in checks if c.ok and c.unmet]
        print(f"{cell}: {len(checks) - len(bad) - len(unmet)}/{len(checks)} checks pass"
              + (f", {len(unmet)} unmet (UNMET.md)" if unmet else ""))
        rc = rc or (1 if bad else 0)
    errors = [(cell, c) for cell, checks in results.items() for c in checks if c.error]
    if errors:
        cell, c = errors[0]
        raise ToolError(f"{c.figure.removeprefix('error: ')} "
                        f"({store.paths(cell)['results']} left as it was)")
    return rc


def cmd_report(a):
    from . import circuit
    if circuit.is_circuit(a.cell):
        out = circuit.write_report(circuit.run(a.cell, progress=lambda s: print(s, flush=True)))
    else:
        from .report import write_report
        out = write_report(a.cell)
    print(f"{a.cell}: {out}")


def cmd_lef(a):
    from .views.lef import write_library
    items = [(store.build_gds(c), c, store.directions(c)) for c in cells.CELLS]
    print(write_library(items, store.LIBRARY_LEF))


def cmd_lib(a):
    from .views.char import write_libraries
    if not _not_covered("liberty"):
        return 1

    def done(d):
        print(f"{d.cell} {d.corner}: characterised", flush=True)
    for out in write_libraries(BUILD / "lib", report=done):
        print(out)


def cmd_bench_char(a):
    from .views.char import bench
    names = a.cells or sorted(cells.CELLS)
    held = _not_covered("liberty", names)
    bench(store.covered("liberty", names), BUILD / "bench-char",
          out=lambda line: print(line, flush=True))
    return 0 if held else 1


def cmd_kitchar(a):
    from .qa import charvskit
    c = charvskit.run(BUILD / "kitchar", report=lambda d: print(f"{d.cell} {d.corner}: characterised", flush=True))
    # a report, like `afslice report`: the tests gate it (tests/test_charvskit.py), and a
    # gate it does not meet is listed in UNMET.md
    print(f"{charvskit.REPORT} ({'PASS' if c.ok else 'FAIL'}, {len(c.failures)} failures)")


def cmd_contacts(a):
    from .qa.contacts import write_contacts_report
    gds = store.build_gds(a.cell)
    out, rows = write_contacts_report(gds, a.cell, store.paths(a.cell)["contacts"])
    print(f"{a.cell}: {out} ({len(rows)} single contacts)")


def cmd_size(a):
    from . import sizing
    mod = cells.circuit(a.cell)
    chosen = (sizing.size_circuit if hasattr(mod, "STAGES") else sizing.size)(a.cell)
    print(f"{a.cell}: chosen widths (um) "
          + ", ".join(f"{k} {v:g}" for k, v in chosen.widths.items()))
    print(f"{a.cell}: {sizing.report_path(a.cell)}")


def cmd_rules(a):
    from .qa import coverage
    from .tools import write_atomic
    folder = BUILD / "rules"
    print(f"rules: {len(coverage.PROBES)} probes, each tool once on {folder / coverage.TOP}.gds", flush=True)
    cov, _ = coverage.run(folder)
    out = ROOT / "docs" / "rules.md"
    write_atomic(out, coverage.markdown(cov))
    print(f"rules: {out}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afslice", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("cells")
    p.add_argument("--circuits", action="store_true", help="the circuits not drawn yet")
    g = p.add_mutually_exclusive_group()
    g.add_argument("--step", choices=store.STEPS, help="only the cells this sign-off step covers")
    g.add_argument("--block", help="the cells the routed block flow/BLOCK places")
    p.set_defaults(fn=cmd_cells)
    p = sub.add_parser("gds"); p.add_argument("cell"); p.add_argument("-o", "--output")
    p.set_defaults(fn=cmd_gds)
    p = sub.add_parser("signoff"); p.add_argument("cells", nargs="*")
    p.add_argument("--skip", action="append", choices=store.STEPS, help="leave out a step (repeatable)")
    p.set_defaults(fn=cmd_signoff)
    for name, fn in (("report", cmd_report), ("contacts", cmd_contacts), ("size", cmd_size)):
        p = sub.add_parser(name); p.add_argument("cell"); p.set_defaults(fn=fn)
    p = sub.add_parser("lib"); p.set_defaults(fn=cmd_lib)
    p = sub.add_parser("lef"); p.set_defaults(fn=cmd_lef)
    p = sub.add_parser("kitchar"); p.set_defaults(fn=cmd_kitchar)
    p = sub.add_parser("rules"); p.set_defaults(fn=cmd_rules)
    p = sub.add_parser("bench-char"); p.add_argument("cells", nargs="*"); p.set_defaults(fn=cmd_bench_char)
    a = ap.parse_args(argv)
    try:
        for name in [getattr(a, "cell", None)] + (getattr(a, "cells", None) or []):
            if name:
                # `size` and `report` take circuits not drawn yet too; every other step drawn cells
                (cells.circuit if a.cmd in ("size", "report") else cells.get)(name)
        return a.fn(a) or 0
    except ToolError as e:
        print(f"afslice: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
