"""One wrapper per tool. Each returns a result object; none hands back text to grep."""
import contextlib
import contextvars
import fcntl
import json
import os
import re
import resource
import subprocess
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


class ToolError(RuntimeError):
    """A tool failed or its input was bad: the message is one line naming the file and cause."""


def cores():
    """Cores this process may use, as `nproc` counts them (CPU affinity, not the machine's
    total): parallel runs share these, one ngspice thread each."""
    return len(os.sched_getaffinity(0))


# ---- the core budget -------------------------------------------------------------------
# Every tool process the project starts (ngspice, Magic, KLayout, netgen, OpenROAD and the
# flow's make) holds one slot of one budget while it runs, a multi-threaded one as many slots
# as its threads: N cores never run more than N of them at once, however many threads and
# pytest-xdist workers ask. The budget is a folder of N slot files (AFSLICE_SLOTS names it;
# the first process that needs one makes it for its cores() and hands it to its children
# through the environment); a slot is held by an exclusive flock on its file, which the
# kernel drops when the holder exits, so a crashed run never keeps one.
SLOTS_ENV = "AFSLICE_SLOTS"
_made = threading.Lock()


def make_budget(folder, n):
    """A budget of N slots in FOLDER (made if missing); returns FOLDER."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for k in range(n):
        (folder / f"slot.{k}").touch()
    (folder / "acquire.lock").touch()
    return folder


def budget():
    """(folder, slot count) of the budget this process shares: AFSLICE_SLOTS's, else one
    made now for cores() in a temporary folder and named in the environment for the
    processes started after."""
    with _made:
        folder = os.environ.get(SLOTS_ENV)
        if not folder:
            folder = str(make_budget(tempfile.mkdtemp(prefix="afslice-slots-"), cores()))
            os.environ[SLOTS_ENV] = folder
    slots = sorted(Path(folder).glob("slot.*"))
    if not slots:
        raise ToolError(f"{folder}: the core budget ({SLOTS_ENV}) has no slot files")
    return Path(folder), slots


@contextlib.contextmanager
def slots(n=1):
    """Hold N slots of the budget (at most all of them) for the block. One process takes
    slots at a time (acquire.lock), so two asking for several at once cannot each hold
    part and wait on the other; a holder releases without it."""
    folder, files = budget()
    n = max(1, min(n, len(files)))
    held = []
    try:
        with open(folder / "acquire.lock") as gate:
            fcntl.flock(gate, fcntl.LOCK_EX)
            while len(held) < n:
                for f in files:
                    if len(held) == n:
                        break
                    fd = os.open(f, os.O_RDONLY)
                    try:
                        fcntl.flock(fd, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    except BlockingIOError:
                        os.close(fd)
                        continue
                    held.append(fd)
                if len(held) < n:
                    time.sleep(0.02)
        yield n
    finally:
        for fd in held:
            os.close(fd)


# ---- what the tools cost ----------------------------------------------------------------
# Each tool process's own core-seconds (wait4's rusage: the process and the children it
# reaped) are added to every account open in the context that started it: a step of
# `make bench-ci`'s ledger (qa/cicost.measured) opens one. Pool runs its tasks in the
# submitter's context, so a step's runs on the pool's threads are its own too.
_ACCOUNTS = contextvars.ContextVar("afslice_accounts", default=())


@contextlib.contextmanager
def accounted():
    """Open an account: [core-seconds of the tool processes run in this context since]."""
    acc = [0.0]
    token = _ACCOUNTS.set(_ACCOUNTS.get() + (acc,))
    try:
        yield acc
    finally:
        _ACCOUNTS.reset(token)


class Pool(ThreadPoolExecutor):
    """A thread pool whose tasks run in the context of the thread that submits them."""

    def submit(self, fn, /, *args, **kwargs):
        return super().submit(contextvars.copy_context().run, fn, *args, **kwargs)


# ---- the cost ledger ---------------------------------------------------------------------
# `make bench-ci` (qa/cicost) names a folder in AFSLICE_CICOST; each process appends its
# lines there: a test phase's and a step's wall and core-seconds.
LEDGER_ENV = "AFSLICE_CICOST"


def cpu_seconds():
    """Core-seconds this process and its reaped children have used so far."""
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


CURRENT = None                  # the test this process runs now (qa/cicost's plugin sets it)


def record(**fields):
    """Append FIELDS as one JSON line to this process's ledger, if a bench asked for one;
    a step's line names the test it ran in."""
    folder = os.environ.get(LEDGER_ENV)
    if not folder:
        return
    if fields.get("kind") == "step":
        fields["test"] = CURRENT
    Path(folder).mkdir(parents=True, exist_ok=True)
    with open(Path(folder) / f"{os.getpid()}.jsonl", "a") as f:
        f.write(json.dumps(fields) + "\n")


def _thread_cpu():
    r = resource.getrusage(resource.RUSAGE_THREAD)
    return r.ru_utime + r.ru_stime


@contextlib.contextmanager
def measured(kind, name):
    """`with measured(kind, name):` records the block's wall and core-seconds: a test
    phase's are its process tree's (a worker runs one test at a time); a step's are the
    tool processes it ran, on its own thread or a Pool's (accounted), and its own thread's
    Python, so two steps side by side in one process are told apart."""
    t0, ok = time.monotonic(), False
    with accounted() as acc:
        c0 = _thread_cpu() if kind == "step" else cpu_seconds()
        try:
            yield
            ok = True
        finally:
            cpu = acc[0] + _thread_cpu() - c0 if kind == "step" else cpu_seconds() - c0
            record(kind=kind, name=name, wall=time.monotonic() - t0, cpu=cpu, ok=ok)


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    tech = Path(root) / pdk
    if not (tech / "libs.tech").is_dir():
        raise ToolError(f"{tech}: process kit not found (set PDK_ROOT and PDK)")
    return tech


KIT_LIB = "sky130_fd_sc_hd"
_KIT_EXT = {"gds": "gds", "spice": "spice", "lef": "lef", "verilog": "v"}


def kit_view(view):
    """Path of the kit library's VIEW file (gds, spice, lef, verilog) under $PDK_ROOT."""
    path = pdk_root() / "libs.ref" / KIT_LIB / view / f"{KIT_LIB}.{_KIT_EXT[view]}"
    if not path.is_file():
        raise ToolError(f"{path}: kit {view} view not found")
    return path


def run(cmd, cwd, log, env=None, threads=1):
    """Run a tool in its own run folder, holding THREADS slots of the core budget; keep its
    output in LOG; raise ToolError on failure."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    try:
        with slots(threads):
            p = subprocess.Popen(cmd, cwd=cwd, env=full_env, text=True, stdin=subprocess.DEVNULL,
                                 stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
            out = p.stdout.read()
            p.stdout.close()
            # reaped here, not by Popen: wait4 gives the process's own rusage
            _, status, ru = os.wait4(p.pid, 0)
            p.returncode = os.waitstatus_to_exitcode(status)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]}: not installed ({e.strerror})") from None
    for acc in _ACCOUNTS.get():
        acc[0] += ru.ru_utime + ru.ru_stime
    (cwd / log).write_text(out)
    if p.returncode != 0:
        # name the cause: the first error line if the tool printed one, else its last line
        lines = [l for l in out.strip().splitlines() if l.strip()]
        errs = [l for l in lines if re.search(r"\berror\b|\bunknown\b", l, re.I)]
        why = (errs or lines[-1:] or ["no output"])[0].strip()
        raise ToolError(f"{cwd / log}: {cmd[0]} exited {p.returncode}: {why[:200]}")
    return out


def write_atomic(out, text):
    """Write TEXT to a temp file beside OUT, then rename: a failed run leaves OUT as it was."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(dir=out.parent, prefix=out.name + ".", suffix=".tmp")
    try:
        with os.fdopen(fd, "w") as f:
            f.write(text)
        os.replace(tmp, out)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
