"""A cell's files and the artefacts made from them: the low module every step reads.

A cell's files are its committed views and datasheet (paths()) and what is made from them
in build/ (its GDS, its extractions). An expensive artefact (a drawing, an extraction, a
simulation's results, a block's flow) is made once and kept in the store, a folder keyed
by the hash of everything that makes it:

    the artefact's kind, name and parameters; the content of every input file; the
    project's source (every file of src/afslice); the tools and kit files it runs on.

Every process asking for the same key (another pytest-xdist worker, `afslice signoff`
started by a test, the next `make` target) waits on the key's file lock while the first
makes it, then is served from the folder the first filled. A folder is served only when
its manifest (each file's sha256, written last) matches every byte: a folder left half
made or changed since (a damaged copy) is made anew. An artefact is stored only when each
input file is the project's or the kit's own or content the store itself made: one made
from a file elsewhere (a test's damaged copy in its own folder) is made in the caller's
folder and never written into the store.

The store is build/store (AFSLICE_STORE moves it); a fresh clone starts with none, so the
committed views are compared with a regeneration from source on every CI run.
"""
import contextlib
import fcntl
import functools
import hashlib
import json
import os
import pickle
import re
import shutil
import threading
from dataclasses import dataclass
from pathlib import Path

from . import BUILD, ROOT, VIEWS, cells
from .tools import ToolError, magic, measured, pdk_root

STORE_ENV = "AFSLICE_STORE"

# The library's LEF: one file, every cell's MACRO (as the kit's lef/sky130_fd_sc_hd.lef)
LIBRARY_LEF = VIEWS / "lef" / "afslice.lef"

# The sign-off's steps, in its order: a cell's NOT_YET may name these (not_yet)
STEPS = ("drc", "abut", "lvs", "contacts", "sim", "lef", "liberty", "kit-copy", "block")


def store_root():
    return Path(os.environ.get(STORE_ENV) or ROOT / "build" / "store")


# ---------------------------------------------------------------- content and keys

_FP = {}
_FP_LOCK = threading.Lock()


def fingerprint(path, fresh=False):
    """sha256 of PATH's bytes (remembered while its size and mtime stay the same, unless
    FRESH); a folder: of its files' names and fingerprints."""
    path = Path(path)
    try:
        st = path.stat()
    except OSError as e:
        raise ToolError(f"{path}: input not found ({e.strerror})") from None
    if path.is_dir():
        h = hashlib.sha256()
        for f in sorted(p for p in path.rglob("*") if p.is_file() and "__pycache__" not in p.parts):
            h.update(f"{f.relative_to(path)}\0{fingerprint(f)}\0".encode())
        return h.hexdigest()
    key = (str(path.resolve()), st.st_size, st.st_mtime_ns)
    with _FP_LOCK:
        if key in _FP and not fresh:
            return _FP[key]
    h = hashlib.sha256()
    with open(path, "rb") as f:
        for block in iter(lambda: f.read(1 << 20), b""):
            h.update(block)
    with _FP_LOCK:
        _FP[key] = h.hexdigest()
    return _FP[key]


@functools.cache
def source():
    """The project's source: every file of src/afslice, read once a process (the code it
    runs was loaded then; an edit made while it runs keys nothing of its)."""
    return fingerprint(Path(__file__).resolve().parent)


def _tool(name):
    """A tool's executable (size and mtime: which build it is)."""
    exe = shutil.which(name)
    if not exe:
        raise ToolError(f"{name}: not installed")
    st = Path(exe).resolve().stat()
    return f"{name}:{Path(exe).resolve()}:{st.st_size}:{st.st_mtime_ns}"


def kit_stamp():
    """Which kit and flow this is: their folders and the kit's nodeinfo.json ('nokit'
    without one: a drawing needs none)."""
    try:
        root = pdk_root()
    except ToolError:
        return "nokit"
    info = root / ".config" / "nodeinfo.json"
    return f"{root.resolve()}:{fingerprint(info) if info.is_file() else '-'}:{os.environ.get('FLOW_HOME', '-')}"


def _kit_roots():
    roots = [pdk_root()]
    home = os.environ.get("FLOW_HOME")
    if home:
        roots.append(Path(home))
    return [r.resolve() for r in roots]


_MADE = set()                   # fingerprints of the files the store has made (or checked)
_MADE_LOCK = threading.Lock()


def _known():
    """The fingerprints of every file a finished store folder holds."""
    root = store_root()
    seen = set()
    for m in root.glob("*/*/manifest.json"):
        try:
            seen.update(json.loads(m.read_text())["files"].values())
        except (OSError, ValueError, KeyError):
            continue
    with _MADE_LOCK:
        _MADE.update(seen)


def trusted(path):
    """PATH may go into a key whose artefact the store keeps: a file of the project's
    committed tree (src, views, flow, docs, tests/cases, tests/fixtures), of the kit or
    the flow, or content the store made."""
    p = Path(path).resolve()
    own = [ROOT / d for d in ("src", "views", "flow", "docs", "tests/cases", "tests/fixtures")]
    if any(p.is_relative_to(r.resolve()) for r in own + _kit_roots()):
        return True
    fp = fingerprint(p)
    with _MADE_LOCK:
        if fp in _MADE:
            return True
    _known()
    with _MADE_LOCK:
        return fp in _MADE


def key_of(kind, name, params=None, inputs=(), tools=()):
    """The hash of everything that makes artefact KIND/NAME (see the module's text)."""
    h = hashlib.sha256()
    h.update(json.dumps([kind, name, params], sort_keys=True, default=str).encode())
    for f in inputs:
        h.update(f"\0in\0{fingerprint(f)}".encode())
    for t in tools:
        h.update(f"\0tool\0{_tool(t)}".encode())
    h.update(f"\0src\0{source()}\0kit\0{kit_stamp()}".encode())
    return h.hexdigest()


# ---------------------------------------------------------------- the store

def _manifest(folder, fresh=False):
    return {str(f.relative_to(folder)): fingerprint(f, fresh) for f in sorted(folder.rglob("*"))
            if f.is_file() and f.name != "manifest.json"}


def intact(folder):
    """FOLDER is a finished store folder whose every file still has the bytes it was
    made with, and no file was added or lost."""
    m = Path(folder) / "manifest.json"
    try:
        want = json.loads(m.read_text())["files"]
    except (OSError, ValueError, KeyError):
        return False
    # every byte read again: a copy changed in place keeps its size, and may keep its mtime
    return _manifest(Path(folder), fresh=True) == want


@contextlib.contextmanager
def _locked(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "a") as f:
        fcntl.flock(f, fcntl.LOCK_EX)
        try:
            yield
        finally:
            fcntl.flock(f, fcntl.LOCK_UN)


def patched():
    """True while this process runs with part of the project replaced (a test's planted
    fault: tests/conftest.py tells the store of the test's monkeypatch). What the key
    cannot see must not be served from the store nor written into it."""
    return False


def artefact(kind, name, make, params=None, inputs=(), tools=(), here=None):
    """The folder holding artefact KIND/NAME, made by MAKE(folder) (which fills the empty
    FOLDER and may return a value, kept pickled as value.pickle) once per key. Returns
    (folder, value). Each input file must be trusted() and the process unpatched (see
    patched()); if not, MAKE runs in HERE (a folder of the caller's, emptied first) and
    nothing is stored."""
    inputs = [Path(i) for i in inputs]
    if patched() or not all(trusted(i) for i in inputs):
        if here is None:
            raise ToolError(f"{kind} {name}: an input is not the project's own (or the project "
                            f"is patched) and no folder of the caller's was given")
        here = Path(here)
        shutil.rmtree(here, ignore_errors=True)
        here.mkdir(parents=True)
        return here, make(here)
    key = key_of(kind, name, params, inputs, tools)
    folder = store_root() / kind / f"{_safe(name)}-{key[:20]}"
    with _locked(folder.with_name(folder.name + ".lock")):
        if not intact(folder):
            shutil.rmtree(folder, ignore_errors=True)
            folder.mkdir(parents=True)
            with measured("step", f"{kind} {name}"):
                value = make(folder)
            if value is not None:
                (folder / "value.pickle").write_bytes(pickle.dumps(value))
            files = _manifest(folder)
            tmp = folder / "manifest.json.tmp"
            tmp.write_text(json.dumps({"kind": kind, "name": name, "params": params,
                                       "key": key, "files": files}, default=str, indent=0))
            tmp.replace(folder / "manifest.json")
            with _MADE_LOCK:
                _MADE.update(files.values())
            return folder, value
        with _MADE_LOCK:
            _MADE.update(json.loads((folder / "manifest.json").read_text())["files"].values())
    v = folder / "value.pickle"
    return folder, (pickle.loads(v.read_bytes()) if v.is_file() else None)


def _safe(name):
    return re.sub(r"[^\w.-]+", "_", str(name))[:60]


# ---------------------------------------------------------------- a cell's files

def paths(cell):
    b = BUILD / cell
    return {
        "build": b, "gds": b / f"{cell}.gds",
        "schematic": VIEWS / "spice" / f"{cell}.spice",
        "verilog": VIEWS / "verilog" / f"{cell}.v",
        "lef": LIBRARY_LEF,
        "contacts": ROOT / "reports" / f"{cell}_contacts.md",
        "datasheet": ROOT / "docs" / f"{cell}.md",
        "results": b / "signoff.json",
    }


def gds(cell):
    """CELL's drawing in the store (the drawing depends on the source alone)."""
    mod = cells.get(cell)
    folder, _ = artefact("gds", cell, lambda d: mod.build().write(d / f"{cell}.gds"),
                         here=paths(cell)["build"] / "draw")
    return folder / f"{cell}.gds"


def build_gds(cell, out=None):
    """CELL drawn to OUT (default: build/CELL/CELL.gds, the file the sign-off and the
    flow's views refer to): a copy of the store's drawing, written beside and renamed."""
    out = Path(out or paths(cell)["gds"])
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f".{out.name}.{os.getpid()}.{threading.get_ident()}.tmp")
    shutil.copyfile(gds(cell), tmp)
    tmp.replace(out)
    return out


def magic_kit():
    return [pdk_root() / "libs.tech/magic/sky130A.tech", pdk_root() / "libs.tech/magic/sky130A.magicrc"]


def extracted(cell, gds_file, parasitics=False):
    """Magic's extraction of CELL from GDS_FILE (LVS netlist, or with parasitic C): the
    store's when GDS_FILE is the project's own drawing, else made in build/CELL/."""
    kind = "pex" if parasitics else "ext"
    folder, _ = artefact(kind, cell, lambda d: magic.extract(gds_file, cell, d, parasitics=parasitics),
                         params={"parasitics": parasitics}, inputs=[gds_file, *magic_kit()],
                         tools=("magic",), here=paths(cell)["build"] / kind)
    return folder / f"{cell}{'.pex' if parasitics else ''}.spice"


def model(cell):
    """The cell's Verilog view, simulated in Icarus over every input state (views/logic.py):
    the benches' expectations come from the model users simulate. Read once per content
    of the file: the sign-off's bench and Liberty steps both ask for it."""
    v = paths(cell)["verilog"]
    return _model(cell, v, v.read_text() if v.is_file() else None)


@functools.lru_cache(maxsize=16)
def _model(cell, verilog, text):
    from .views.logic import read_model
    return read_model(verilog, cell, paths(cell)["build"] / "verilog")


def directions(cell):
    """{signal pin: "input"/"output"} as the cell's Verilog model declares them."""
    m = model(cell)
    return {**{p: "input" for p in m.inputs}, **{p: "output" for p in m.outputs}}


def bench_outputs(cell):
    m = model(cell)
    return list(m.inputs), m.functions()


def _datasheet_row(cell, name, example):
    """The text of the datasheet's '| NAME | ... |' row; a one-line error naming the
    datasheet if it or the row is missing (EXAMPLE shows the row the error asks for)."""
    ds = paths(cell)["datasheet"]
    if not ds.is_file():
        raise ToolError(f"{ds}: datasheet not found")
    m = re.search(rf"^\|\s*{name}\s*\|([^|\n]*)\|", ds.read_text(), re.M)
    if not m:
        raise ToolError(f"{ds}: no '| {name} | {example} |' row")
    return ds, m.group(1).strip()


def swing_margin_mv(cell):
    """The swing margin the cell's datasheet promises, in mV."""
    ds, text = _datasheet_row(cell, "Swing margin", "N mV")
    m = re.fullmatch(r"(\d+(?:\.\d+)?)\s*mV", text)
    if not m:
        raise ToolError(f"{ds}: swing margin {text!r} is not 'N mV'")
    return float(m.group(1))


_CORNER = re.compile(r"(\w+)\s+(-?\d+(?:\.\d+)?)\s*C\s+(\d+(?:\.\d+)?)\s*V")


def datasheet_corners(cell):
    """The corners the cell's datasheet lists as signed off (a circuit's: as benched), in
    its order: the sign-off simulates exactly these. Each one's temperature and supply must
    be the bench's own (ngspice.CORNERS), so the datasheet cannot promise a corner the check
    did not run."""
    from .tools.ngspice import CORNERS
    # a circuit not drawn yet (cells.CIRCUITS) is benched at its corners, not signed off
    row = "Corners signed off" if cell in cells.CELLS else "Corners benched"
    ds, text = _datasheet_row(cell, row, "tt 25 C 1.80 V, ...")
    names = []
    for entry in (e.strip() for e in text.split(",")):
        e = _CORNER.fullmatch(entry)
        if not e:
            raise ToolError(f"{ds}: corner {entry!r} is not 'NAME T C V V'")
        name, temp, vdd = e.group(1), float(e.group(2)), float(e.group(3))
        if name not in CORNERS:
            raise ToolError(f"{ds}: corner {name!r} unknown to ngspice (have {', '.join(CORNERS)})")
        _, t, v = CORNERS[name]
        if (temp, vdd) != (t, v):
            raise ToolError(f"{ds}: corner {name} says {temp:g} C {vdd:.2f} V, "
                            f"the bench runs it at {t:g} C {v:.2f} V")
        if name in names:
            raise ToolError(f"{ds}: corner {name} listed twice")
        names.append(name)
    return tuple(names)


def not_yet(cell):
    """The sign-off steps CELL's module lists in NOT_YET: steps it does not meet yet, each
    to be held by a row of UNMET.md's mission table (mission.unmet_check). A name that is
    no step is a one-line error naming the module."""
    mod = cells.CELLS.get(cell) or cells.CIRCUITS.get(cell)
    steps = tuple(getattr(mod, "NOT_YET", ()))
    bad = [s for s in steps if s not in STEPS]
    if bad:
        raise ToolError(f"{mod.__file__}: NOT_YET names {', '.join(map(repr, bad))}, "
                        f"not a sign-off step ({', '.join(STEPS)})")
    return steps


def covered(step, names=None):
    """The cells of NAMES (default: every registered cell) that STEP covers: those whose
    NOT_YET does not list it. What covers "every cell" for a step takes these, and names
    the others (mission.not_covered)."""
    return [c for c in (cells.CELLS if names is None else names) if step not in not_yet(c)]


def load_results(cell):
    """The last complete sign-off's checks of CELL, as dicts (name, ok, figure, ...)."""
    res = paths(cell)["results"]
    if not res.is_file():
        raise ToolError(f"{res}: no sign-off results (run: afslice signoff {cell})")
    return json.loads(res.read_text())


# ---------------------------------------------------------------- a check's line

@dataclass
class Check:
    name: str
    ok: bool
    figure: str
    error: bool = False      # the step could not run (a tool failed, an input was bad)
    unmet: bool = False      # a step the cell does not meet yet, listed in UNMET.md: no
                             # pass, and no failure of the command (unmet_check)

    def line(self):
        word = "UNMET" if self.unmet and self.ok else "PASS" if self.ok else "FAIL"
        return f"{word:<5} {self.name:<22} {self.figure}"
