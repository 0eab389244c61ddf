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


# The files of a corner section that the MOSFETs need: its .param lines, the FET, resistor
# and capacitor parameter sets (models_global reads the latter two) and the FET models.
# The section's legacy discrete models (corners/*, rescap/*: RF devices, vpp caps, SONOS)
# take 5 s of the 5.2 s ngspice spends loading the whole section, and the standard cells
# use none of them; the FET models and their results are the same files, bit for bit
# (an inverter's delays and charge agree to every printed digit).
_FET_FILES = re.compile(r"continuous/(parameters_\w+|models_global|models_fet)\.spice$")


# What a block of kit cells needs beyond the FETs: the flip-flops (dfrtp, dfstp, ...) use
# sky130_fd_pr__special_nfet_01v8 and special_pfet_01v8_hvt keepers, whose models a corner
# section loads only through its legacy discrete file (corners/CORNER.spice, its first
# lines), and conb_1 ties through a sky130_fd_pr__res_generic_po (continuous resistors).
_SPECIAL = re.compile(r'^\.include "?(\S*sky130_fd_pr__special_[np]fet_01v8[\w.]*\.spice)"?\s*$')


def fet_models(corner, kit_cells=False):
    """Deck lines loading CORNER's MOSFET models from the kit's combined model lib: its
    section for CORNER, keeping the .param lines and the FET files (see _FET_FILES); with
    KIT_CELLS also the special FETs and the resistors the kit's cells use (see _SPECIAL)."""
    lib = model_lib()
    section = CORNERS[corner][0]
    try:
        text = lib.read_text()
    except OSError as e:
        raise ToolError(f"{lib}: cannot read the model lib ({e.strerror})") from None
    m = re.search(rf"^\.lib {section}\s*$(.*?)^\.endl {section}\s*$", text, re.M | re.S)
    if not m:
        raise ToolError(f"{lib}: no .lib {section} section")
    out = []
    for line in m.group(1).splitlines():
        if line.startswith(".param"):
            out.append(line)
        elif line.startswith(".include") and _FET_FILES.search(line.split()[1]):
            out.append(f".include {lib.parent / line.split()[1]}")
        elif kit_cells and line.startswith(".include") and line.split()[1].endswith("models_resistors.spice"):
            out.append(f".include {lib.parent / line.split()[1]}")
        elif kit_cells and line.startswith(".include") and re.search(r"corners/\w+\.spice$", line.split()[1]):
            legacy = lib.parent / line.split()[1]
            for inc in legacy.read_text().splitlines():
                m = _SPECIAL.match(inc)
                if m:
                    out.append(f".include {(legacy.parent / m.group(1)).resolve()}")
    if not any("models_fet" in l for l in out):
        raise ToolError(f"{lib}: section {section} includes no FET models")
    return out


def kit_spice():
    return kit_view("spice")


_MEAS = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", re.M)


def simulate(deck, rundir, name="deck", init=()):
    """Write DECK to RUNDIR/NAME.sp and run it; return {measure: float}. INIT: more
    .spiceinit lines."""
    rundir = Path(rundir)
    rundir.mkdir(parents=True, exist_ok=True)
    # This ngspice is built with OpenMP and ignores OMP_NUM_THREADS: one thread per run
    # has to be set in a .spiceinit beside the deck (TOOLCHAIN.md).
    (rundir / ".spiceinit").write_text("\n".join(["set num_threads=1", *init]) + "\n")
    sp = rundir / f"{name}.sp"
    sp.write_text(deck)
    log = rundir / f"{name}.log"
    log.unlink(missing_ok=True)          # an earlier run's log must not speak for this one
    try:
        out = run(["ngspice", "-b", sp.name], rundir, log.name)
    except ToolError:
        # A transient that cannot go on ("Timestep too small", then "run simulation(s)
        # aborted") exits 1 with memory statistics last: name ngspice's own cause
        bad = _errors(log.read_text()) if log.is_file() else []
        if not bad:
            raise
    else:
        bad = _errors(out)
    if bad:
        raise ToolError(f"{log}: ngspice: {bad[0]}") from None
    return {m.group(1).lower(): float(m.group(2)) for m in _MEAS.finditer(out)}


def _errors(out):
    """ngspice's error lines in OUT. A .meas that finds no crossing prints "Error: measure
    NAME ...: out of interval" and ngspice goes on: that measurement is left out of the
    result (the caller sees it missing), not an error. Any other error stops the deck."""
    return [l.strip()[:200] for l in out.splitlines()
            if (re.match(r"\s*(Error|error):", l) and not re.match(r"\s*Error: measure\b", l))
            or "Simulation interrupted" in l or "Timestep too small" in l
            or "simulation(s) aborted" in l]
