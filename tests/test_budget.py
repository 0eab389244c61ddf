"""The core budget (afslice.tools.slots): however many processes and threads ask, N slots
never run more than N tool processes at once, a run of several threads holding as many
slots; and the suite's worker count is the process's CPU affinity."""
import os
import subprocess
import sys
import textwrap

import pytest

from afslice import tools

# A worker: RUNS tool runs at once on threads, each a shell that logs its start and end
# (monotonic ns) and sleeps; THREADS slots a run.
WORKER = textwrap.dedent("""
    import sys, time
    from concurrent.futures import ThreadPoolExecutor
    from afslice import tools
    log, runs, threads = sys.argv[1], int(sys.argv[2]), int(sys.argv[3])
    def one(k):
        tools.run(["sh", "-c", f"echo s $(date +%s%N) {threads} >> {log}; sleep 0.3; "
                               f"echo e $(date +%s%N) {threads} >> {log}"], ".", f"w{k}.log",
                  threads=threads)
    with ThreadPoolExecutor(runs) as ex:
        list(ex.map(one, range(runs)))
""")


def peak(lines):
    """The most slots held at once in a log of 's NS THREADS' / 'e NS THREADS' lines (an
    end before a start at the same instant)."""
    events = sorted((int(t), 0 if k == "e" else 1, int(n)) for k, t, n in (l.split() for l in lines))
    held = most = 0
    for _, start, n in events:
        held += n if start else -n
        most = max(most, held)
    return most


def _run_workers(tmp_path, n_slots, jobs, src=None):
    """JOBS: (runs, threads) per worker process, all started together on one budget; SRC:
    a folder holding a copy of the afslice package to run instead."""
    budget = tools.make_budget(tmp_path / "slots", n_slots)
    log = tmp_path / "runs.log"
    env = dict(os.environ, **{tools.SLOTS_ENV: str(budget)})
    if src:
        env["PYTHONPATH"] = os.pathsep.join([str(src), env.get("PYTHONPATH", "")])
    procs = []
    for i, (runs, threads) in enumerate(jobs):
        d = tmp_path / f"w{i}"
        d.mkdir()
        procs.append(subprocess.Popen([sys.executable, "-c", WORKER, str(log), str(runs), str(threads)],
                                      cwd=d, env=env))
    assert all(p.wait(timeout=120) == 0 for p in procs)
    lines = log.read_text().splitlines()
    assert len(lines) == 2 * sum(r for r, _ in jobs)
    return lines


def test_two_workers_never_exceed_the_budget(tmp_path):
    """Two processes of six runs each on three slots: at most three at once, and three
    reached (the budget is used, not just obeyed)."""
    lines = _run_workers(tmp_path, 3, [(6, 1), (6, 1)])
    assert peak(lines) == 3


def test_a_slot_taken_without_its_lock_lets_runs_past_the_budget(tmp_path):
    """The same two workers on a copy of the package with the slot lock patched out (a
    deliberate test bug, tests/cases/fault_budget_no_lock.patch): past three at once, so
    the two tests above would fail on it."""
    import shutil
    from pathlib import Path
    import afslice
    src = tmp_path / "src"
    shutil.copytree(Path(afslice.__file__).parent, src / "afslice",
                    ignore=shutil.ignore_patterns("__pycache__"))
    patch = Path(__file__).parent / "cases" / "fault_budget_no_lock.patch"
    subprocess.run(["git", "apply", "-p1", str(patch)], cwd=src / "afslice", check=True)
    lines = _run_workers(tmp_path, 3, [(6, 1), (6, 1)], src=src)
    assert peak(lines) > 3


def test_runs_of_several_threads_hold_as_many_slots(tmp_path):
    """Runs of two threads beside runs of one on four slots: never past four."""
    lines = _run_workers(tmp_path, 4, [(4, 2), (4, 1)])
    assert peak(lines) == 4


def test_peak_counts_one_run_past_the_budget():
    """The measure the two tests above rest on: N overlapping runs read as N, one more
    overlapping run as N + 1, back-to-back runs (an end and a start at one instant) as 1,
    and a run of two threads as two."""
    n = 3
    inside = [f"s {k} 1" for k in range(n)] + [f"e {10 + k} 1" for k in range(n)]
    assert peak(inside) == n
    assert peak(inside + ["s 5 1", "e 20 1"]) == n + 1
    assert peak(["s 0 1", "e 5 1", "s 5 1", "e 9 1"]) == 1
    assert peak(["s 0 2", "e 5 2"]) == 2


def test_a_budget_without_slots_is_an_error(tmp_path, monkeypatch):
    (tmp_path / "empty").mkdir()
    monkeypatch.setenv(tools.SLOTS_ENV, str(tmp_path / "empty"))
    with pytest.raises(tools.ToolError, match="no slot files"):
        with tools.slots():
            pass


def test_asking_for_more_than_the_budget_takes_all_of_it(tmp_path, monkeypatch):
    monkeypatch.setenv(tools.SLOTS_ENV, str(tools.make_budget(tmp_path / "s", 2)))
    with tools.slots(5) as n:
        assert n == 2


def test_worker_count_is_the_affinity():
    """`-n auto` asks the conftest hook, which counts the CPUs `taskset` left this process."""
    out = subprocess.run(["taskset", "-c", "0", sys.executable, "-c",
                          "import os, conftest; print(conftest.pytest_xdist_auto_num_workers(None))"],
                         cwd=os.path.dirname(__file__), capture_output=True, text=True)
    assert out.stdout.strip() == "1", out.stderr


def test_the_suite_runs_on_the_budget():
    """The controller made one budget for the session's workers, one slot per core this
    process may use (conftest.pytest_configure), and every worker reads the same one."""
    folder = os.environ.get(tools.SLOTS_ENV)
    assert folder, "the suite runs without a shared budget"
    got, slots = tools.budget()
    assert str(got) == folder and len(slots) == len(os.sched_getaffinity(0))


def test_the_costliest_tests_named_first_exist():
    """Each entry of conftest.FIRST names a collected test (or file) of the whole suite: a
    renamed test would otherwise drop out of the head of the schedule unseen. And the
    collection puts them first, in FIRST's order."""
    import conftest
    here = os.path.dirname(__file__)
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        "-p", "no:xdist", here], cwd=os.path.dirname(here), capture_output=True, text=True)
    ids = [l for l in p.stdout.splitlines() if "::" in l]
    assert p.returncode == 0 and len(ids) > 1000, p.stdout[-2000:]
    for head in conftest.FIRST:
        assert any(i.startswith(head) for i in ids), f"conftest.FIRST: {head} is no collected test"
    ranks = [next((k for k, h in enumerate(conftest.FIRST) if i.startswith(h)), len(conftest.FIRST))
             for i in ids]
    assert ranks == sorted(ranks)


def test_each_worker_builds_in_its_own_folder():
    """afslice's build folder is this worker's (AFSLICE_BUILD as tests/conftest.py sets
    it): a plugin that imported afslice before it would leave every worker in one folder,
    and conftest refuses that."""
    from afslice import BUILD
    assert BUILD.name == os.environ.get("PYTEST_XDIST_WORKER", "main")
    assert str(BUILD) == os.environ["AFSLICE_BUILD"]
