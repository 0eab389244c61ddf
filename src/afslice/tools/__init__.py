"""One wrapper per tool. Each returns a result object; none hands back text to grep."""
import os
import re
import subprocess
import tempfile
from pathlib import Path


class ToolError(RuntimeError):
    """A tool failed or its input was bad: the message is one line naming the file and cause."""


def cores():
    """Cores this process may use, as `nproc` counts them (CPU affinity, not the machine's
    total): parallel runs share these, one ngspice thread each."""
    return len(os.sched_getaffinity(0))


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


def run(cmd, cwd, log, env=None, stdin=None):
    """Run a tool in its own run folder; keep its output in LOG; raise ToolError on failure."""
    cwd = Path(cwd)
    cwd.mkdir(parents=True, exist_ok=True)
    full_env = dict(os.environ, **(env or {}))
    try:
        p = subprocess.run(cmd, cwd=cwd, env=full_env, input=stdin, text=True,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError as e:
        raise ToolError(f"{cmd[0]}: not installed ({e.strerror})") from None
    (cwd / log).write_text(p.stdout)
    if p.returncode != 0:
        # name the cause: the first error line if the tool printed one, else its last line
        lines = [l for l in p.stdout.strip().splitlines() if l.strip()]
        errs = [l for l in lines if re.search(r"\berror\b|\bunknown\b", l, re.I)]
        why = (errs or lines[-1:] or ["no output"])[0].strip()
        raise ToolError(f"{cwd / log}: {cmd[0]} exited {p.returncode}: {why[:200]}")
    return p.stdout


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
