"""ngspice in batch mode, one thread per run, one run folder per deck.

Results come back as a dict of the deck's `.meas`/`meas` values (lower-case names);
a measurement ngspice could not make is missing from the dict, never a made-up number.
"""
import re
from pathlib import Path

from . import ToolError, kit_view, pdk_root, run

CORNERS = {
    # name: (model section of the combined model lib, temperature C, supply V). tt/ss/ff
    # are the kit's Liberty corners; sf and fs (one device type slow, the other fast) skew
    # the NMOS/PMOS balance a pass-transistor cell depends on, at the typical point.
    "tt": ("tt", 25.0, 1.80),
    "ss": ("ss", 100.0, 1.60),
    "ff": ("ff", -40.0, 1.95),
    "sf": ("sf", 25.0, 1.80),
    "fs": ("fs", 25.0, 1.80),
}


def model_lib():
    return pdk_root() / "libs.tech/combined/sky130.lib.spice"


def kit_spice():
    return kit_view("spice")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def simulate(deck, rundir, name="deck"):
    """Write DECK to RUNDIR/NAME.sp and run it; return {measure: float}."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # This ngspice is built with OpenMP and ignores OMP_NUM_THREADS: one thread per run
    # has to be set in a .spiceinit beside the deck (TOOLCHAIN.md).
    (rundir / ".spiceinit").write_text("set num_threads=1\n")
    sp = rundir / f"{name}.sp"
    sp.write_text(deck)
    out = run(["ngspice", "-b", sp.name], rundir, f"{name}.log")
    # A .meas that finds no crossing prints "Error: measure NAME ...: out of interval" and
    # ngspice goes on: that measurement is left out of the result (the caller sees it
    # missing). Any other error stops the deck and is one.
    bad = [l for l in out.splitlines()
           if (re.match(r"\s*(Error|error):", l) and not re.match(r"\s*Error: measure\b", l))
           or "Simulation interrupted" in l]
    if bad:
        raise ToolError(f"{rundir / (name + '.log')}: ngspice: {bad[0].strip()[:200]}")
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}
