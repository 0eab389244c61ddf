"""Only the processes on this machine: an unknown kit (`nokit`) is one error line from the
command and a skip (`nokit`) in the suite, and no file of the project names a process or kit
that is not here.

A process or kit name has a shape: letters followed by a technology node's number (the
node numbers are a set below), as the kits under $PDK_ROOT and the flow's platforms are
named. Every such token in the project's files must be one whose letters-and-number stem is
present on this machine: a folder under $PDK_ROOT, a library under $PDK_ROOT/*/libs.ref, a
platform under $FLOW_HOME/platforms, or one of the project's own flow designs (flow/*).
tests/fixtures/ is left out: those files are the kit's own documents, copied by command."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from afslice import store

ROOT = Path(__file__).resolve().parents[1]
CELL = "af_xnx2_1"

# technology nodes (nm) a kit or platform name carries after its letters
NODES = frozenset({7, 10, 12, 13, 14, 16, 18, 22, 28, 32, 40, 45, 55, 65, 90, 110, 130, 150,
                   180, 250, 350, 500, 600, 800})
SHAPE = re.compile(r"(?<![A-Za-z0-9])([A-Za-z]{2,})(\d+)(?!\d)")


def stems(text):
    """The process-name stems (letters + node number, lower case) in TEXT."""
    return {(m.group(1) + m.group(2)).lower() for m in SHAPE.finditer(text)
            if int(m.group(2)) in NODES}


def _dirs(folder):
    return [p.name for p in Path(folder).iterdir() if p.is_dir()] if Path(folder).is_dir() else []


def present_names():
    """Names of the processes, libraries and platforms on this machine, and the project's
    flow designs."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    names = _dirs(root)
    for kit in names[:]:
        names += _dirs(root / kit / "libs.ref")
    flow = os.environ.get("FLOW_HOME")
    if flow:
        names += _dirs(Path(flow) / "platforms")
    return names + _dirs(ROOT / "flow")


def present_stems():
    return set().union(*(stems(n) for n in present_names()))


def foreign(text, known):
    """Stems in TEXT that are not KNOWN."""
    return sorted(stems(text) - known)


def project_files():
    """Every file of the project git tracks or would track (tests/fixtures/ left out), else
    src/ and tests/."""
    try:
        out = subprocess.run(["git", "ls-files", "-z", "--cached", "--others", "--exclude-standard"], cwd=ROOT, capture_output=True,
                             check=True).stdout.decode()
        files = [ROOT / f for f in out.split("\0") if f]
    except (OSError, subprocess.CalledProcessError):
        files = [p for d in ("src", "tests") for p in (ROOT / d).rglob("*") if p.is_file()]
    fixtures = ROOT / "tests" / "fixtures"
    return [f for f in files if f.is_file() and fixtures not in f.parents]


def test_the_shape_finds_a_made_up_kit_and_passes_the_kits_here(kit):
    known = present_stems()
    made_up = "nokit" + "130"                     # built here, so this file names none
    assert foreign(f"read the {made_up}A kit", known) == [made_up]
    assert foreign(f"platform {made_up.upper()}_hd, library {made_up}_fd_sc", known) == [made_up]
    # a kit of the machine's letters with another node is not the machine's
    other = sorted(known)[0]
    letters = re.match(r"[a-z]+", other).group(0)
    node = next(n for n in sorted(NODES) if letters + str(n) not in known)
    assert foreign(f"{letters}{node}", known) == [f"{letters}{node}"]
    # every name on this machine passes, and the machine has some
    assert known and all(foreign(n, known) == [] for n in present_names())
    # a number that is no node is no process name
    assert foreign("nokit" + "3 met1 li1 x2", known) == []


def test_no_file_names_a_kit_that_is_not_here(kit):
    known = present_stems()
    files = project_files()
    assert any(f.name == "test_kit_names.py" for f in files)
    bad = {}
    for f in files:
        data = f.read_bytes()
        if b"\0" in data:
            continue                                # binary
        found = foreign(data.decode("utf-8", "replace"), known)
        if found:
            bad[str(f.relative_to(ROOT))] = found
    assert not bad, bad


# ---- the command with an unknown kit ---------------------------------------------------

def _afslice():
    # the venv's console script (make venv installs it): a missing one is a failure
    exe = Path(sys.executable).with_name("afslice")
    assert exe.is_file(), f"{exe}: the afslice command is not installed beside {sys.executable}"
    return exe


def _tree(folder):
    """(path, size, mtime) of every file under FOLDER: what a run wrote there."""
    return sorted((str(p), p.stat().st_size, p.stat().st_mtime_ns)
                  for p in Path(folder).rglob("*") if p.is_file()) if Path(folder).is_dir() else []


@pytest.mark.parametrize("env", ["PDK", "PDK_ROOT"])
def test_unknown_kit_is_one_line_exit_2_and_writes_nothing(tmp_path, env):
    """`afslice signoff af_xnx2_1` with PDK=nokit, or with PDK_ROOT at a folder holding no
    kit: exit 2, nothing on stdout, one line on stderr naming the kit folder it looked for
    and why, and no file written (the cell's build folder and the working folder as they
    were)."""
    from afslice import signoff as so
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    empty = tmp_path / "empty_root"
    empty.mkdir()
    run_env = dict(os.environ)
    if env == "PDK":
        run_env["PDK"] = "nokit"
        missing = root / "nokit"
    else:
        run_env["PDK_ROOT"] = str(empty)
        missing = empty / run_env.get("PDK", "sky130A")
    cwd = tmp_path / "cwd"
    cwd.mkdir()
    build = store.paths(CELL)["build"]
    before = _tree(build)
    p = subprocess.run([str(_afslice()), "signoff", CELL], cwd=cwd, env=run_env,
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert p.stdout == ""
    assert p.stderr == f"afslice: {missing}: process kit not found (set PDK_ROOT and PDK)\n"
    assert _tree(build) == before
    assert list(cwd.iterdir()) == [] and list(empty.iterdir()) == []


# ---- the suite's own test for the kit: the tools' ------------------------------------

def _without_kit(monkeypatch, tmp_path, env):
    if env == "PDK":
        monkeypatch.setenv("PDK", "nokit")
    else:
        monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("env", ["PDK", "PDK_ROOT"])
def test_have_kit_agrees_with_the_tools(monkeypatch, tmp_path, env):
    """conftest's have_kit() is False exactly where the tools' pdk_root() finds no kit:
    PDK=nokit, or PDK_ROOT at a folder holding none."""
    from conftest import have_kit
    from afslice.tools import ToolError, pdk_root
    _without_kit(monkeypatch, tmp_path, env)
    assert have_kit() is False
    with pytest.raises(ToolError, match="process kit not found"):
        pdk_root()


def test_have_kit_finds_the_kit_here(kit):
    from conftest import have_kit
    from afslice.tools import pdk_root
    assert have_kit() is True and (pdk_root() / "libs.tech").is_dir()


@pytest.mark.parametrize("env", ["PDK", "PDK_ROOT"])
def test_a_test_needing_the_kit_skips_as_nokit_without_it(kit, tmp_path, env):
    """pytest run on the test above, which takes the kit fixture and passes here, with
    PDK=nokit or PDK_ROOT at an empty folder: it is skipped as `nokit`, no error."""
    run_env = dict(os.environ, **({"PDK": "nokit"} if env == "PDK" else {"PDK_ROOT": str(tmp_path)}))
    test = "tests/test_kit_names.py::test_have_kit_finds_the_kit_here"
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-rs", "-p", "no:cacheprovider", test],
                       cwd=ROOT, env=run_env, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout[-2000:]
    assert re.search(r"SKIPPED \[1\] .*: nokit$", p.stdout, re.M) and "1 skipped" in p.stdout, p.stdout


# ---- a missing tool is its own error, not a kit's --------------------------------------

def test_a_missing_tool_is_its_own_one_line_error(kit, monkeypatch, tmp_path):
    """Magic not on PATH, the kit in place: the wrapper says the tool is not installed and
    names no kit."""
    from afslice.tools import ToolError, magic
    gds = tmp_path / "x.gds"
    gds.write_bytes(b"")
    monkeypatch.setenv("PATH", str(tmp_path / "bin"))
    with pytest.raises(ToolError) as e:
        magic.drc(gds, "x", tmp_path / "run")
    assert str(e.value) == "magic: not installed (No such file or directory)"


@pytest.mark.parametrize("rc", [0, 1, 3])
def test_a_tool_exit_code_other_than_0_fails_naming_its_log(tmp_path, rc):
    """Exit 0 returns the output and keeps the log; any other code is one line naming the
    log, the code and the first line that says error."""
    from afslice.tools import ToolError, run
    cmd = ["sh", "-c", f"echo starting; echo 'Error: no such layer'; echo done; exit {rc}"]
    if rc == 0:
        assert run(cmd, tmp_path, "t.log").splitlines()[1] == "Error: no such layer"
    else:
        with pytest.raises(ToolError) as e:
            run(cmd, tmp_path, "t.log")
        assert str(e.value) == f"{tmp_path / 't.log'}: sh exited {rc}: Error: no such layer"
    assert (tmp_path / "t.log").read_text().startswith("starting\n")
