"""One wrapper per tool. Each returns a result object; none hands back text to grep."""
import os
import subprocess
from pathlib import Path


class ToolError(RuntimeError):
    """A tool failed or its input was bad: the message is one line naming the file and cause."""


def pdk_root():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    pdk = os.environ.get("PDK", "sky130A")
    tech = Path(root) / pdk
    if not (tech / "libs.tech").is_dir():
        raise ToolError(f"{tech}: process kit not found (set PDK_ROOT)")
    return tech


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
        tail = [l for l in p.stdout.strip().splitlines() if l.strip()][-1:] or ["no output"]
        raise ToolError(f"{cwd / log}: {cmd[0]} exited {p.returncode}: {tail[0][:200]}")
    return p.stdout
