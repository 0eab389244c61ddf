"""KLayout DRC: the kit's deck sky130A_mr.drc, with feol, beol and offgrid on (off by
default, when the deck checks nothing: TOOLCHAIN.md), and the project's own deck
src/afslice/tech/afslice.drc (the table's rules no other tool tests on a cell)."""
import re
import xml.etree.ElementTree as ET
from pathlib import Path

from . import ToolError, pdk_root, run
from .magic import DrcResult


# Threads for the large decks (a cell beside every kit cell, a routed block): KLayout ran
# af_cmp42_1's kit-neighbour arrangement in 70 core-s at 1 and at 2 threads alike (about one
# core busy), so more threads would only hold more slots of the core budget idle.
DECK_THREADS = 2


OWN_DECK = Path(__file__).resolve().parents[1] / "tech" / "afslice.drc"


def drc(gds, top, rundir, threads=1):
    deck = pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"
    return _run(deck, gds, top, rundir, ["feol=1", "beol=1", "offgrid=1", "floating_met=0",
                                         "seal=0", f"thr={threads}"], threads, "klayout_drc")


# the layers every cell carries that the own deck reads: a cell without one of them has
# nothing there to check, and the deck stops
OWN_LAYERS = ("diff", "nwell", "poly", "licon1", "npc", "nsdm", "psdm", "hvtp", "mcon")


def own(gds, top, rundir, require=OWN_LAYERS):
    """The project's own deck on cell TOP of GDS, every rule at the table's drawn value; it
    stops with an error if TOP lacks a layer of REQUIRE."""
    from afslice.tech.rules import RULES
    return _run(OWN_DECK, gds, top, rundir, [f"{r.key}={r.drawn}" for r in RULES.values()]
                + [f"require={','.join(require)}"], 1, "afslice_drc")


def _run(deck, gds, top, rundir, options, threads, log):
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds}: GDS not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report.resolve()}"] + [a for o in options for a in ("-rd", o)],
        rundir, f"{log}.log", threads=threads)
    if not report.is_file():
        raise ToolError(f"{report}: KLayout wrote no report")
    return count_lyrdb(report)


def count_lyrdb(report):
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"{report}: unreadable report ({e})") from None
    by_rule, items = {}, []
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        by_rule[cat] = by_rule.get(cat, 0) + 1
        items.append((cat, *_centre(item.findtext("values/value") or "", report)))
    return DrcResult("klayout", sum(by_rule.values()), by_rule, items)


def _centre(value, report):
    """The mean of the points of an item's first value ('edge-pair: (x,y;x,y)/(x,y;x,y)',
    'polygon: (x,y;...)', ...), in um."""
    pts = re.findall(r"(-?[\d.]+(?:e-?\d+)?),(-?[\d.]+(?:e-?\d+)?)", value)
    if not pts:
        raise ToolError(f"{report}: an item with no location ({value[:60]!r})")
    return (round(sum(float(x) for x, _ in pts) / len(pts), 4),
            round(sum(float(y) for _, y in pts) / len(pts), 4))


def descriptions(report):
    """{rule: the deck's words for it} from REPORT's categories."""
    root = ET.parse(report).getroot()
    return {(c.findtext("name") or "").strip("'"): (c.findtext("description") or "").strip("'")
            for c in root.iter("category")}
