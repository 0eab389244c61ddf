"""Shared fixtures. A test that finds no process kit skips as `nokit`, the only skip.

The suite runs on pytest-xdist, one worker per core of the process's CPU affinity. Every
worker builds in a folder of its own (AFSLICE_BUILD, build/test/WORKER), shares one store
of artefacts (AFSLICE_STORE, build/store: afslice.store) and one core budget
(AFSLICE_SLOTS, one slot per core: afslice.tools.slots), both set here in the controller
before the workers start, so N cores never run more than N tool processes at once.
"""
import os
import sys
import weakref
from pathlib import Path

import pytest

_ROOT = Path(__file__).resolve().parents[1]
# before afslice is imported anywhere in this process (its BUILD is read at import);
# AFSLICE_TEST_RUN names a session's folder where two sessions run side by side
os.environ["AFSLICE_BUILD"] = str(_ROOT / "build" / "test" / os.environ.get("AFSLICE_TEST_RUN", "suite")
                                  / os.environ.get("PYTEST_XDIST_WORKER", "main"))
os.environ.setdefault("AFSLICE_STORE", str(_ROOT / "build" / "store"))
if "afslice" in sys.modules and str(sys.modules["afslice"].BUILD) != os.environ["AFSLICE_BUILD"]:
    # imported before this file (a -p plugin of the package): two workers would share one
    # build folder; the ledger plugin is loaded below instead
    raise RuntimeError(f"afslice was imported before tests/conftest.py set its build folder "
                       f"({sys.modules['afslice'].BUILD}, not {os.environ['AFSLICE_BUILD']})")

# `make bench-ci`'s ledger (inert unless AFSLICE_CICOST names a folder), loaded here, after
# the build folder is set
pytest_plugins = ["afslice.qa.cicost"]


@pytest.hookimpl(optionalhook=True)         # a run with -p no:xdist has no such hook
def pytest_xdist_auto_num_workers(config):
    """`-n auto`: one worker per core this process may use (its CPU affinity, as
    `taskset` sets it), not the machine's count that psutil would give."""
    return len(os.sched_getaffinity(0))


def pytest_configure(config):
    """In the controller (or a run without workers): the one core budget every worker
    and every tool run shares, made before the workers start so they inherit it."""
    # the mark pytest-xdist reads, known to a run without it (-p no:xdist) too
    config.addinivalue_line("markers", "xdist_group(name): tests run on one worker")
    if hasattr(config, "workerinput"):
        return
    from afslice import tools
    if not os.environ.get(tools.SLOTS_ENV):
        folder = _ROOT / "build" / "slots" / str(os.getpid())
        import shutil
        shutil.rmtree(folder, ignore_errors=True)
        os.environ[tools.SLOTS_ENV] = str(tools.make_budget(folder, tools.cores()))


def have_kit():
    """The kit the project's tools would use ($PDK_ROOT/$PDK, as afslice.tools.pdk_root
    finds it) is there: with PDK=nokit the suite skips as `nokit`, not errors."""
    from afslice.tools import ToolError, pdk_root
    try:
        pdk_root()
    except ToolError:
        return False
    return True


def _planted(mp):
    """The patches of MonkeyPatch MP still in place that change the project: an attribute
    set on one of afslice's modules, classes or objects (but the store's own, which its
    tests bend), or an item set in any mapping but the environment."""
    def ours(obj):
        mod = obj.__name__ if isinstance(obj, type(os)) else type(obj).__module__ \
            if not isinstance(obj, type) else obj.__module__
        return mod.startswith("afslice") and mod != "afslice.store"
    return any(ours(obj) for obj, _, _ in mp._setattr) or any(d is not os.environ for d, _, _ in mp._setitem)


_PATCHERS = weakref.WeakSet()
_real_setattr, _real_setitem = pytest.MonkeyPatch.setattr, pytest.MonkeyPatch.setitem


def _seen_setattr(self, *a, **k):
    _PATCHERS.add(self)
    return _real_setattr(self, *a, **k)


def _seen_setitem(self, *a, **k):
    _PATCHERS.add(self)
    return _real_setitem(self, *a, **k)


# Every MonkeyPatch (the fixture's and pytest.MonkeyPatch.context()'s) is seen: while one
# holds a patch of the project (a planted fault), the store is shut for this process: what
# is made is made in the caller's folders, never served from the store nor written into it
# (afslice.store.patched). A patch undone leaves nothing in the lists _planted reads.
pytest.MonkeyPatch.setattr, pytest.MonkeyPatch.setitem = _seen_setattr, _seen_setitem


def _store_shut():
    return any(_planted(mp) for mp in list(_PATCHERS))


# The costliest tests first (reports/ci_cost.md: each the first of its file or fixture to
# make a large artefact), so the scheduler (`--dist loadgroup --no-loadscope-reorder`: each
# file, or each test of a SPREAD file, to whichever worker is free, in this order) starts
# them on different workers at once and the short ones fill in around them; the rest keep
# their collection order.
FIRST = (
    "tests/test_liberty.py::test_full_regeneration_matches",
    "tests/test_lib_independent.py::test_every_cell_benched_or_not_in_the_liberty_yet",
    "tests/test_e2e.py::test_sta_predicts_the_extracted_block",
    "tests/test_block.py::test_block_signs_off[cmp42r]",
    "tests/test_cmp42_independent.py::test_worst_arcs",
    "tests/test_charvskit.py",
    "tests/test_signoff.py::test_extracted_cell_works_at_every_datasheet_corner[af_cmp42_1]",
    "tests/test_abut.py::test_clean_beside_every_kit_cell[af_cmp42_1]",
    "tests/test_cmp42_independent.py::test_signoff_worst_delays_at_tt",
    "tests/test_cmp42_independent.py::test_the_sizings_chosen_point_on_its_ranking_walk",
    "tests/test_chain.py",
)


def _rank(item):
    for k, head in enumerate(FIRST):
        if item.nodeid.startswith(head):
            return k
    return len(FIRST)


# The files whose tests go to any free worker one by one: what they share comes from the
# store (afslice.store), made once whichever worker asks first. Every other file runs on
# one worker (`--dist loadgroup`, its xdist_group), as its module and session fixtures
# would otherwise be made again on each worker that runs one of its tests.
SPREAD = ("tests/test_block.py", "tests/test_signoff.py", "tests/test_swing.py",
          "tests/test_e2e.py", "tests/test_budget.py", "tests/test_store.py")


def pytest_collection_modifyitems(session, config, items):
    items.sort(key=_rank)          # stable: the rest keep their order
    for item in items:
        path = item.nodeid.split("::", 1)[0]
        if path not in SPREAD:
            item.add_marker(pytest.mark.xdist_group(path))


def pytest_sessionstart(session):
    from afslice import store
    store.patched = _store_shut


@pytest.fixture(scope="session")
def kit():
    if not have_kit():
        pytest.skip("nokit")


@pytest.fixture(scope="session")
def cell_gds(kit):
    """af_xnx2_1 drawn into build/ (the place the sign-off and the views refer to)."""
    from afslice import store
    return store.build_gds("af_xnx2_1")


@pytest.fixture(scope="session")
def cell_pex(pex):
    """Magic extraction of af_xnx2_1 with parasitic capacitance, the netlist the Liberty
    view was characterised from."""
    return pex("af_xnx2_1")


@pytest.fixture(scope="session")
def drawn(kit):
    """CELL -> its GDS, drawn into build/ once a session (the place the sign-off and the
    views refer to), for tests run over every registered cell."""
    from afslice import store
    made = {}

    def get(cell):
        if cell not in made:
            made[cell] = store.build_gds(cell)
        return made[cell]
    return get


@pytest.fixture(scope="session")
def pex(drawn):
    """CELL -> its Magic extraction with parasitic capacitance in build/ (as the sign-off
    extracts it), once a session."""
    from afslice import store
    made = {}

    def get(cell):
        if cell not in made:
            made[cell] = store.extracted(cell, drawn(cell), parasitics=True)
        return made[cell]
    return get


@pytest.fixture(scope="session")
def mux_pex(pex):
    """Magic extraction of af_mux2_1 with parasitic capacitance, drawn into build/ as the
    sign-off draws it."""
    return pex("af_mux2_1")


@pytest.fixture(scope="session")
def signoff_sim_runs(pex):
    """CELL -> (its sim checks, {corner: BenchResult}): the sign-off's sim step on the
    extracted cell at the datasheet's corners, once a session (af_cmp42_1's is 15 ngspice
    runs, about 320 core-seconds): the sign-off's test and the verdict's tests on real
    results (test_swing.py) share it. Tests change copies of the results, never these."""
    from afslice import signoff
    made = {}

    def get(cell):
        if cell not in made:
            keep = {}
            checks = signoff._run_parts(signoff._sim_parts(cell, lambda: pex(cell), keep=keep))
            made[cell] = checks, keep
        return made[cell]
    return get


@pytest.fixture(scope="session")
def refs(kit):
    """af_cmp42_1's three references (afslice.bench.references.stored: made once a CI run,
    the flow's synthesis takes seconds): (a work folder holding a copy of their folder,
    {"A": Reference, ...}). The references' tests and the report's independent
    re-simulation share them."""
    import dataclasses
    import shutil
    from afslice import BUILD
    from afslice.bench import references as R
    folder, made = R.stored()
    # the tests read the flow's files in WORK and write their own beside them: a copy of
    # the store's folder (the synthesis folder and netlists, a few MB)
    work = BUILD / "test_refs"
    shutil.rmtree(work, ignore_errors=True)
    shutil.copytree(folder, work)
    return work, {k: dataclasses.replace(r, spice=work / r.spice.relative_to(folder)) for k, r in made.items()}


@pytest.fixture(scope="session")
def block_run(kit):
    """NAME -> (BlockResult, its paths): block NAME (flow/NAME) through the flow, signed
    off, simulated and timed at its corners, from the store (afslice.block.stored: made
    once a CI run whichever worker asks first; cmp16 about 2 min, cmp42r about 3 min on 3
    cores). The blocks' tests and the end-to-end comparison share it; its folder
    (block_work) is the store's and only read: a test's own runs go to block_scratch."""
    from afslice import block, tools
    from afslice.tools import ToolError
    try:
        block.flow_home()
    except ToolError:
        pytest.skip("nokit")

    def get(name):
        if name not in _BLOCKS:
            # two threads each: the flow and the merged GDS's deck keep about one core busy
            # (cmp42r's flow: 95 core-s in 191 s on three), and the routed DEF is the same on
            # 2 and 8 cores
            cores = min(2, tools.cores())
            folder, res, p = block.stored(name, cores=cores, threads=cores)
            _BLOCKS[name] = folder, res, p
        _, res, p = _BLOCKS[name]
        return res, p
    return get


_BLOCKS = {}


def block_work(name):
    """The folder of the session's run of block NAME (block_run fills it; read only)."""
    return _BLOCKS[name][0]


def block_scratch(name):
    """Where a test's own runs on block NAME go (one folder per xdist worker)."""
    from afslice import BUILD
    return BUILD / "test_block" / name


@pytest.fixture
def plant_not_yet(monkeypatch, tmp_path):
    """plant(cell, steps, held): CELL's module given NOT_YET = STEPS, the mission an item
    "CELL planted" holding them, and UNMET.md read from a copy in tmp_path with (HELD) or
    without that item's row; may be called again (each call starts from the real file)."""
    from afslice import cells, mission
    real_unmet, real_items = mission.UNMET, mission.ITEMS
    unmet = tmp_path / "UNMET.md"
    head = "| Cell, row or fault | What it is |\n|---|---|\n"

    def plant(cell, steps, held):
        monkeypatch.setattr(cells.CELLS[cell], "NOT_YET", tuple(steps), raising=False)
        item = mission.Item(f"{cell} planted", "a planted row", lambda: False,
                            holds=tuple((cell, s) for s in steps))
        monkeypatch.setattr(mission, "ITEMS", real_items + (item,))
        text = real_unmet.read_text()
        assert text.count(head) == 1
        unmet.write_text(text.replace(head, head + f"| {cell} planted | a planted row |\n")
                         if held else text)
        monkeypatch.setattr(mission, "UNMET", unmet)
    return plant
