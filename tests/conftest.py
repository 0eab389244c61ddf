"""Shared fixtures. A test that finds no process kit skips as `nokit`, the only skip."""
import os

import pytest


def have_kit():
    """The kit the project's tools would use ($PDK_ROOT/$PDK, as afslice.tools.pdk_root
    finds it) is there: with PDK=nokit the suite skips as `nokit`, not errors."""
    from afslice.tools import ToolError, pdk_root
    try:
        pdk_root()
    except ToolError:
        return False
    return True


@pytest.fixture(scope="session")
def kit():
    if not have_kit():
        pytest.skip("nokit")


@pytest.fixture(scope="session")
def cell_gds(kit):
    """af_xnx2_1 drawn into build/ (the place the sign-off and the views refer to)."""
    from afslice import signoff
    return signoff.build_gds("af_xnx2_1")


@pytest.fixture(scope="session")
def cell_pex(pex):
    """Magic extraction of af_xnx2_1 with parasitic capacitance, the netlist the Liberty
    view was characterised from."""
    return pex("af_xnx2_1")


@pytest.fixture(scope="session")
def drawn(kit):
    """CELL -> its GDS, drawn into build/ once a session (the place the sign-off and the
    views refer to), for tests run over every registered cell."""
    from afslice import signoff
    made = {}

    def get(cell):
        if cell not in made:
            made[cell] = signoff.build_gds(cell)
        return made[cell]
    return get


@pytest.fixture(scope="session")
def pex(drawn):
    """CELL -> its Magic extraction with parasitic capacitance in build/ (as the sign-off
    extracts it), once a session."""
    from afslice import signoff
    made = {}

    def get(cell):
        if cell not in made:
            made[cell] = signoff.extracted(cell, drawn(cell), parasitics=True)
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
    """af_cmp42_1's three references (afslice.bench.references) built once a session into
    build/ (the flow's synthesis takes seconds): (work folder, {"A": Reference, ...}). The
    references' tests and the report's independent re-simulation share them."""
    import shutil
    from afslice import ROOT
    from afslice.bench import references as R
    work = ROOT / "build" / "test_refs" / os.environ.get("PYTEST_XDIST_WORKER", "main")
    shutil.rmtree(work, ignore_errors=True)
    return work, R.references(work)


@pytest.fixture(scope="session")
def block_run(kit):
    """NAME -> (BlockResult, its paths): block NAME (flow/NAME) through the flow, signed
    off, simulated and timed at its corners, once a session (cmp16 about 2 min, cmp42r
    about 3 min on 3 cores). The blocks' tests and the end-to-end comparison share it."""
    import shutil
    from afslice import block, tools
    from afslice.tools import ToolError
    try:
        block.flow_home()
    except ToolError:
        pytest.skip("nokit")
    made = {}

    def get(name):
        if name not in made:
            work = block_work(name)
            cores = min(3, tools.cores())
            shutil.rmtree(work, ignore_errors=True)
            res = block.run(name, work, cores=cores, threads=cores)
            made[name] = res, block.paths(name, work / "flow")
        return made[name]
    return get


def block_work(name):
    """Where the session's run of block NAME lives (one folder per xdist worker)."""
    from afslice import block
    return block.REPO / "build" / "test_block" / os.environ.get("PYTEST_XDIST_WORKER", "main") / name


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
