"""The kit's KLayout deck sky130A_mr.drc, with feol, beol and offgrid on (off by default,
when the deck checks nothing: TOOLCHAIN.md)."""
import xml.etree.ElementTree as ET
from pathlib import Path

from . import ToolError, pdk_root, run
from .magic import DrcResult


# Threads for the large decks (a cell beside every kit cell, a routed block): KLayout ran
# af_cmp42_1's kit-neighbour arrangement in 70 core-s at 1 and at 2 threads alike (about one
# core busy), so more threads would only hold more slots of the core budget idle.
DECK_THREADS = 2


def drc(gds, top, rundir, threads=1):
    deck = pdk_root() / "libs.tech/klayout/drc/sky130A_mr.drc"
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ToolError(f"{gds}: GDS not found")
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    report = rundir / f"{top}.lyrdb"
    if report.exists():
        report.unlink()
    run(["klayout", "-b", "-r", str(deck), "-rd", f"input={gds}", "-rd", f"top_cell={top}",
         "-rd", f"report={report.resolve()}", "-rd", "feol=1", "-rd", "beol=1",
         "-rd", "offgrid=1", "-rd", "floating_met=0", "-rd", "seal=0", "-rd", f"thr={threads}"],
        rundir, "klayout_drc.log", threads=threads)
    if not report.is_file():
        raise ToolError(f"{report}: KLayout wrote no report")
    return count_lyrdb(report)


def count_lyrdb(report):
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as e:
        raise ToolError(f"{report}: unreadable report ({e})") from None
    by_rule = {}
    for item in root.iter("item"):
        cat = (item.findtext("category") or "?").strip("'")
        by_rule[cat] = by_rule.get(cat, 0) + 1
    return DrcResult("klayout", sum(by_rule.values()), by_rule)
