"""The parity block: ORFS flow to a routed GDS, its sign-off and gate-level simulation.
One flow run a session (about 1.5 min on 2 cores); the negative tests reuse its results
to show each check can fail."""
import os
import re
import shutil

import pytest

from afslice import block
from afslice.tools import ToolError, klayout_drc, magic

WORK = block.REPO / "build" / "test_block" / os.environ.get("PYTEST_XDIST_WORKER", "main")


def _kit():
    try:
        block.kit_ref(), block.flow_home()
    except ToolError:
        return False
    return True


@pytest.fixture(scope="module")
def run():
    if not _kit():
        pytest.skip("nokit")
    shutil.rmtree(WORK, ignore_errors=True)
    res = block.run(WORK)
    return res, block.paths(WORK / "flow")


def _swap_x_xn(text):
    """The first af_xnx2_1 instance with its X and XN connections swapped."""
    m = re.search(r"(af_xnx2_1 [^(]*\(.*?\.X\()([^)]*)(\),\s*\.XN\()([^)]*)\)", text, re.S)
    assert m, "no af_xnx2_1 instance with X and XN connected"
    return text[:m.start()] + m.group(1) + m.group(4) + m.group(3) + m.group(2) + ")" \
        + text[m.end():]


def test_block_signs_off(run):
    res, _ = run
    assert res.af_cells == block.N_CELLS, "af_xnx2_1 instances lost or swapped in the flow"
    assert res.magic_drc == 0, res.by_rule["magic"]
    assert res.klayout_drc == 0, res.by_rule["klayout"]
    assert res.lvs_match, res.lvs_problems
    assert res.sim == {"synth": (block.SIM_CYCLES, 0), "routed": (block.SIM_CYCLES, 0)}
    assert res.clean


def test_cell_has_its_own_footprint(run):
    # without it MATCH_CELL_FOOTPRINT lets the resizer swap af_xnx2_1 for a kit cell
    _, p = run
    text = p["lib"].read_text()
    i = text.index('cell ("af_xnx2_1")')
    assert re.search(r'cell_footprint\s*:\s*"af_xnx2"', text[i:text.find("cell (", i + 1)])


def test_drc_finds_a_fault_inside_the_cell(run):
    import klayout.db as kdb
    _, p = run
    ly = kdb.Layout()
    ly.read(str(p["results"] / "6_final.gds"))
    # a 0.05 um met2 sliver in af_xnx2_1: inside a subcell, so Magic must look down
    ly.cell(block.CELL).shapes(ly.layer(69, 20)).insert(kdb.Box(3000, 600, 3050, 700))
    bad = WORK / "neg" / "bad.gds"
    bad.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(bad))
    m = magic.drc(bad, block.TOP, WORK / "neg" / "magic")
    assert m.by_rule.get("Metal2 width < 0.14um (met2.1)", 0) >= block.N_CELLS
    k = klayout_drc.drc(block.pins_to_drawing(bad, WORK / "neg" / "bad20.gds"), block.TOP,
                        WORK / "neg" / "klayout", 2)
    assert k.by_rule.get("m2.1", 0) > 0


def test_lvs_finds_swapped_outputs(run):
    _, p = run
    good = WORK / "signoff" / "netlist" / f"{block.TOP}_lvs.v"
    bad = WORK / "neg" / "swapped_lvs.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap_x_xn(good.read_text()))
    ext = WORK / "signoff" / "extract" / f"{block.TOP}.spice"
    r = block.lvs(ext, bad, p["spice"], WORK / "neg" / "lvs")
    assert not r.match and r.problems


def test_sim_finds_swapped_outputs(run):
    _, p = run
    bad = WORK / "neg" / "swapped_6_final.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap_x_xn((p["results"] / "6_final.v").read_text()))
    cycles, mismatches = block.simulate(p, WORK / "neg" / "sim", bad, cycles=200)
    assert cycles == 200 and mismatches > 0


def test_bad_input_names_the_file(run, tmp_path):
    _, p = run
    missing = tmp_path / "none.v"
    with pytest.raises(ToolError, match=str(missing)):
        block.simulate(p, tmp_path / "sim", missing)
    notop = tmp_path / "other.v"
    notop.write_text("module other; endmodule\n")
    with pytest.raises(ToolError, match="no module parity"):
        block.simulate(p, tmp_path / "sim", notop)
