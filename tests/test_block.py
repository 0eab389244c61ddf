"""The routed block (flow/cmp16): ORFS flow to a routed GDS holding every registered cell,
its sign-off and gate-level simulation. One flow run a session (about 2 min on 3 cores);
the negative tests reuse its results to show each check can fail."""
import os
import re
import shutil

import pytest

from afslice import block, tools
from afslice.tools import ToolError, klayout_drc, magic

WORK = block.REPO / "build" / "test_block" / os.environ.get("PYTEST_XDIST_WORKER", "main")
CORES = min(3, tools.cores())   # share the machine: at most 3 parallel tool runs
# one instance of each cell with two of its pins' nets exchanged: LVS and simulation must
# both see it (X/XN of the XOR-XNOR, select and data of the mux)
SWAPS = [("af_xnx2_1", "X", "XN"), ("af_mux2_1", "S", "A0")]


@pytest.fixture(scope="module")
def run(block_run):
    return block_run


def _swap(text, cell, p, q):
    """TEXT with the nets on pins P and Q of the first CELL instance exchanged."""
    m = re.search(rf"^\s*{cell}\s+\S+\s*\((.*?)\);", text, re.S | re.M)
    assert m, f"no {cell} instance"
    body = m.group(1)
    nets = {pin: re.search(rf"\.{pin}\(([^)]*)\)", body).group(1) for pin in (p, q)}
    assert nets[p] != nets[q], f"{cell} {p} and {q} on one net: the swap would change nothing"
    new = re.sub(rf"\.({p}|{q})\(([^)]*)\)",
                 lambda k: f".{k.group(1)}({nets[q if k.group(1) == p else p]})", body)
    return text[:m.start(1)] + new + text[m.end(1):]


def test_block_signs_off(run):
    res, _ = run
    assert set(block.registered()) <= set(res.af_cells)
    for cell, (synth, routed) in res.af_cells.items():
        assert synth > 0 and routed == synth, f"{cell}: {synth} synthesised, {routed} routed"
    assert res.cells_placed
    assert res.magic_drc == 0, res.by_rule["magic"]
    assert res.klayout_drc == 0, res.by_rule["klayout"]
    assert res.lvs_match, res.lvs_problems
    assert res.sim == {"synth": (block.SIM_CYCLES, 0), "routed": (block.SIM_CYCLES, 0)}
    assert res.clean


def test_the_bench_sees_every_outcome(run):
    # the vectors must make a > b, a == b and a < b each often, or eq's tree goes unchecked
    for name in ("synth", "routed"):
        log = (WORK / f"sim_{name}" / "vvp.log").read_text()
        seen = dict(re.findall(r"(\w+)=(\d+)", re.search(r"^AFSIM SEEN (.*)$", log, re.M).group(1)))
        assert all(int(seen[k]) >= block.SIM_CYCLES // 5 for k in ("gt", "eq", "lt")), seen


def test_cell_count_gate():
    # clean needs every registered cell present and as many routed as synthesised
    names = block.registered()
    ok = {c: (16, 16) for c in names}
    assert block.BlockResult(af_cells=ok).cells_placed
    for c in names:
        assert not block.BlockResult(af_cells={**ok, c: (16, 15)}).cells_placed   # one lost
        assert not block.BlockResult(af_cells={**ok, c: (16, 17)}).cells_placed   # one added
        assert not block.BlockResult(af_cells={**ok, c: (0, 0)}).cells_placed     # absent
        assert not block.BlockResult(af_cells={k: v for k, v in ok.items() if k != c}).cells_placed
    assert not block.BlockResult(af_cells={**ok, "af_nocell": (1, 0)}).cells_placed
    assert not block.BlockResult(af_cells={}).cells_placed


def test_cells_left_out_of_the_block_are_named_not_skipped():
    """The block takes every registered cell but those whose NOT_YET lists it; each of
    those has its UNMET line (held by UNMET.md), and the block's RTL places none of them
    while it places every cell it takes."""
    from afslice import cells, mission, signoff
    left = [c for c in cells.CELLS if c not in block.registered()]
    held = signoff.not_covered("block")
    assert [c.figure.split(":")[0] for c in held] == left
    assert all(c.ok and c.unmet for c in held), [c.line() for c in held]
    assert all(mission.in_block(c) for c in block.registered()) and block.registered()
    assert not [c for c in left if mission.in_block(c)]


def test_a_planted_cell_not_yet_in_the_block_leaves_it(plant_not_yet, capsys):
    """af_mux2_1 planted with the block in its NOT_YET: the block takes the others, and a
    block without it has every cell it takes placed; without its row, its line is FAIL."""
    from afslice import signoff
    plant_not_yet("af_mux2_1", ["block"], True)
    assert "af_mux2_1" not in block.registered() and "af_xnx2_1" in block.registered()
    assert block.BlockResult(af_cells={c: (16, 16) for c in block.registered()}).cells_placed
    plant_not_yet("af_mux2_1", ["block"], False)
    (c,) = [c for c in signoff.not_covered("block") if c.figure.startswith("af_mux2_1:")]
    assert not c.ok and c.line().startswith("FAIL  block ")


@pytest.mark.parametrize("rc,want", [
    (0, "cells=af_a af_b"),
    (1, "afslice cells --step block: a cell left out of the block without its row in UNMET.md")])
def test_views_mk_stops_on_a_cell_left_out_without_its_row(tmp_path, rc, want):
    """views.mk takes the cells `afslice cells --step block` lists, and stops the make
    when that command fails (a cell left out that UNMET.md does not hold): a stand-in for
    the command in a copy of the block's folder, exiting RC."""
    import subprocess
    blk = tmp_path / "flow" / "blk"
    blk.mkdir(parents=True)
    shutil.copy(block.FLOW_DIR / "views.mk", blk)
    (blk / "Makefile").write_text("include $(dir $(lastword $(MAKEFILE_LIST)))views.mk\n"
                                  "show:\n\t@echo cells=$(AF_CELLS)\n")
    cmd = tmp_path / ".venv" / "bin" / "afslice"
    cmd.parent.mkdir(parents=True)
    cmd.write_text(f"#!/bin/sh\n[ \"$*\" = 'cells --step block' ] || exit 9\necho af_a\necho af_b\nexit {rc}\n")
    cmd.chmod(0o755)
    p = subprocess.run(["make", "-s", "-f", str(blk / "Makefile"), "show"], capture_output=True, text=True)
    assert want in p.stdout + p.stderr and (p.returncode == 0) is (rc == 0), p.stdout + p.stderr


def test_cells_have_their_own_footprint(run):
    # without one MATCH_CELL_FOOTPRINT lets the resizer swap our cells for kit cells
    _, p = run
    kit = set(re.findall(r'cell_footprint\s*:\s*"([^"]+)"',
                         (block.kit_ref() / "lib" / f"{block.KIT}__tt_025C_1v80.lib").read_text()))
    text = p["lib"].read_text()
    for cell in block.registered():
        i = text.index(f'cell ("{cell}")')
        m = re.search(r'cell_footprint\s*:\s*"([^"]+)"', text[i:text.find("cell (", i + 1)])
        assert m and m.group(1) not in kit, f"{cell}: footprint {m and m.group(1)}"


def test_block_files_name_no_cell():
    # the library's rule: adding a cell needs no cell-specific code in the block machinery
    # (the RTL places the cells and the SDC's comment times them: those are the design)
    files = [block.FLOW_DIR / f for f in ("Makefile", "views.mk", "config.mk")]
    files += sorted(block.FLOW_DIR.glob("*.tcl"))
    assert len(files) >= 5
    for f in files:
        for cell in block.registered():
            assert cell not in f.read_text(), f"{f} names {cell}"


def _dont_touch_run(p, rundir, cells):
    """openroad on the routed ODB: the PDN hooks pre_pdn.tcl then dont_touch.tcl, with
    $AF_CELLS = CELLS; prints the af_* instances dont-touched after each."""
    rundir.mkdir(parents=True, exist_ok=True)
    count = ("set n [dict create]; foreach i [[ord::get_db_block] getInsts] { "
             "set m [[$i getMaster] getName]; if {[string match af_* $m]} { "
             "dict incr n \"$m [$i isDoNotTouch]\" } }; puts \"AFDT TAG $n\"")
    (rundir / "dt.tcl").write_text("\n".join([
        f"read_db {p['results'] / '6_final.odb'}",
        f"source {block.FLOW_DIR / 'pre_pdn.tcl'}", count.replace("TAG", "pre_pdn"),
        f"source {block.FLOW_DIR / 'dont_touch.tcl'}", count.replace("TAG", "dont_touch"), ""]))
    out = tools.run(["openroad", "-exit", "-no_init", "dt.tcl"], rundir, "dt.log",
                    env={"AF_CELLS": " ".join(cells)})
    tags = dict(re.findall(r"^AFDT (\w+) (.*)$", out, re.M))
    return {k: dict(re.findall(r"\{(\S+ \d)\} (\d+)", v)) for k, v in tags.items()}, out


def test_dont_touch_hooks_take_every_af_cell(run):
    res, p = run
    seen, out = _dont_touch_run(p, WORK / "neg" / "dont_touch", block.registered())
    routed = {c: r for c, (_, r) in res.af_cells.items()}
    # pre_pdn lifts dont-touch from every instance, dont_touch.tcl sets it on every one
    assert seen["pre_pdn"] == {f"{c} 0": str(n) for c, n in routed.items()}
    assert seen["dont_touch"] == {f"{c} 1": str(n) for c, n in routed.items()}
    for c, n in routed.items():
        assert f"dont_touch.tcl: {n} {c} instances set dont-touch" in out
    # a registered cell that synthesis lost stops the flow, named
    with pytest.raises(ToolError, match="no af_nocell instance"):
        _dont_touch_run(p, WORK / "neg" / "dont_touch_lost", [*block.registered(), "af_nocell"])


@pytest.mark.parametrize("cell", block.registered())
def test_drc_finds_a_fault_inside_each_cell(run, cell):
    import klayout.db as kdb
    res, p = run
    ly = kdb.Layout()
    ly.read(str(p["results"] / "6_final.gds"))
    c = ly.cell(cell)
    # a 0.05 um met2 sliver in the cell, clear of its own met2: inside a subcell, so Magic
    # must look down into every instance
    box = c.bbox().center()
    sliver = kdb.Box(box.x - 25, box.y - 50, box.x + 25, box.y + 50)
    assert kdb.Region(c.begin_shapes_rec(ly.layer(69, 20))).interacting(kdb.Region(sliver)).is_empty()
    c.shapes(ly.layer(69, 20)).insert(sliver)
    neg = WORK / "neg" / f"drc_{cell}"
    neg.mkdir(parents=True, exist_ok=True)
    bad = neg / "bad.gds"
    ly.write(str(bad))
    n = res.af_cells[cell][1]
    m = magic.drc(bad, block.TOP, neg / "magic")
    assert m.by_rule.get("Metal2 width < 0.14um (met2.1)", 0) >= n, m.by_rule
    # the kit deck runs hierarchically and may report one cell's fault once, not per instance
    k = klayout_drc.drc(block.pins_to_drawing(bad, neg / "bad20.gds"), block.TOP,
                        neg / "klayout", CORES)
    assert k.by_rule.get("m2.1", 0) > 0, k.by_rule


@pytest.mark.parametrize("cell,p,q", SWAPS)
def test_lvs_finds_swapped_pins(run, cell, p, q):
    _, paths = run
    good = WORK / "signoff" / "netlist" / f"{block.TOP}_lvs.v"
    bad = WORK / "neg" / f"lvs_{cell}_{p}_{q}.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap(good.read_text(), cell, p, q))
    ext = WORK / "signoff" / "extract" / f"{block.TOP}.spice"
    r = block.lvs(ext, bad, paths["spice"], WORK / "neg" / f"lvs_{cell}")
    assert not r.match and r.problems


@pytest.mark.parametrize("cell,p,q", SWAPS)
def test_sim_finds_swapped_pins(run, cell, p, q):
    _, paths = run
    bad = WORK / "neg" / f"sim_{cell}_{p}_{q}.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap((paths["results"] / "6_final.v").read_text(), cell, p, q))
    cycles, mismatches = block.simulate(paths, WORK / "neg" / f"sim_{cell}", bad)
    assert cycles == block.SIM_CYCLES and mismatches > 0


def test_sim_finds_a_wrong_rtl(run, tmp_path):
    # the bench's own reference catches an RTL whose netlist agrees with it: lt without eq
    _, paths = run
    wrong = tmp_path / f"{block.TOP}.v"
    text, n = re.subn(r"~g\[16\] & ~eq_d", "~g[16]", paths["rtl"].read_text())
    assert n == 1
    wrong.write_text(text)
    cycles, mismatches = block.simulate({**paths, "rtl": wrong}, tmp_path / "sim", wrong)
    assert cycles == block.SIM_CYCLES and mismatches > 0


def test_bad_input_names_the_file(run, tmp_path):
    _, p = run
    missing = tmp_path / "none.v"
    with pytest.raises(ToolError, match=str(missing)):
        block.simulate(p, tmp_path / "sim", missing)
    with pytest.raises(ToolError, match=str(missing)):
        block.count_af(missing)
    notop = tmp_path / "other.v"
    notop.write_text("module other; endmodule\n")
    with pytest.raises(ToolError, match=f"{notop}: no module {block.TOP}"):
        block.simulate(p, tmp_path / "sim", notop)
    # a library LEF without one of the registered cells stops the flow before it starts
    for cell in block.registered():
        lef = tmp_path / "afslice.lef"
        lef.write_text(re.sub(rf"MACRO {cell}\b", "MACRO af_nocell", p["lef"].read_text()))
        with pytest.raises(ToolError, match=rf"{lef}: no {cell} in it"):
            block.check_views({**p, "lef": lef})
