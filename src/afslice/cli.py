"""afslice command line: one subcommand per step.

  afslice gds CELL -o FILE.gds     draw the cell
  afslice signoff CELL [--skip S]  every check, one line each; exit 1 on any failure
  afslice report CELL              reports/CELL.md beside the kit's xor2_1 and xnor2_1
  afslice lef CELL                 write views/lef/CELL.lef from the layout
  afslice lib [CELL ...]           characterise views/lib/afslice__tt_025C_1v80.lib
  afslice contacts CELL            write reports/CELL_contacts.md (single contacts)
  afslice size CELL                transistor sizing for minimum PDP -> reports/CELL_sizing.md
"""
import argparse
import sys

from . import cells, signoff as so
from .tools import ToolError


def cmd_gds(a):
    out = so.build_gds(a.cell, a.output)
    print(f"{a.cell}: {out}")


def cmd_signoff(a):
    steps = [s for s in so.STEPS if s not in (a.skip or [])]
    # each line as its check finishes (the order may vary); the results file keeps STEPS order
    checks = so.signoff(a.cell, steps, report=lambda c: print(c.line(), flush=True))
    bad = [c for c in checks if not c.ok]
    print(f"{a.cell}: {len(checks) - len(bad)}/{len(checks)} checks pass")
    errors = [c for c in checks if c.error]
    if errors:
        raise ToolError(f"{errors[0].figure.removeprefix('error: ')} "
                        f"({so.paths(a.cell)['results']} left as it was)")
    return 1 if bad else 0


def cmd_report(a):
    from .report import write_report
    out = write_report(a.cell)
    print(f"{a.cell}: {out}")


def cmd_lef(a):
    from .views.lef import write_lef
    p = so.paths(a.cell)
    gds = so.build_gds(a.cell)
    out = write_lef(gds, a.cell, p["lef"], directions=cells.get(a.cell).PINS)
    print(f"{a.cell}: {out}")


def cmd_lib(a):
    from .views.liberty import characterise
    names = a.cells or sorted(cells.CELLS)
    if len(names) != 1:
        raise ToolError("lib: one cell per library file for now")
    cell = names[0]
    gds = so.build_gds(cell)
    pex = so.extracted(cell, gds, parasitics=True)
    area = cells.get(cell).area()
    out = characterise(pex, cell, area, so.paths(cell)["build"] / "lib", so.LIB)
    print(f"{cell}: {out}")


def cmd_contacts(a):
    from .qa.contacts import write_contacts_report
    gds = so.build_gds(a.cell)
    out, rows = write_contacts_report(gds, a.cell, so.paths(a.cell)["contacts"])
    print(f"{a.cell}: {out} ({len(rows)} single contacts)")


def cmd_size(a):
    from . import sizing
    chosen = sizing.size(a.cell)
    print(f"{a.cell}: chosen widths (um) "
          + ", ".join(f"{k} {v:g}" for k, v in chosen.widths.items()))
    print(f"{a.cell}: {sizing.report_path(a.cell)}")


def main(argv=None):
    ap = argparse.ArgumentParser(prog="afslice", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("gds"); p.add_argument("cell"); p.add_argument("-o", "--output")
    p.set_defaults(fn=cmd_gds)
    p = sub.add_parser("signoff"); p.add_argument("cell")
    p.add_argument("--skip", action="append", choices=so.STEPS, help="leave out a step (repeatable)")
    p.set_defaults(fn=cmd_signoff)
    for name, fn in (("report", cmd_report), ("lef", cmd_lef), ("contacts", cmd_contacts),
                     ("size", cmd_size)):
        p = sub.add_parser(name); p.add_argument("cell"); p.set_defaults(fn=fn)
    p = sub.add_parser("lib"); p.add_argument("cells", nargs="*"); p.set_defaults(fn=cmd_lib)
    a = ap.parse_args(argv)
    try:
        if getattr(a, "cell", None):
            cells.get(a.cell)
        return a.fn(a) or 0
    except ToolError as e:
        print(f"afslice: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
