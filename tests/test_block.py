"""The routed blocks (afslice.block.BLOCKS: flow/cmp16, flow/cmp42r): ORFS flow to a routed
GDS holding the cells each block's RTL places, every registered cell in one of them, and
their sign-off (power check, DRC, LVS), gate-level simulation and STA. One flow run of each
block a session (cmp16 about 2 min, cmp42r about 3 min on 3 cores); the negative tests
reuse its results to show each check can fail, and the planted faults of the slice's rows
(tests/cases/fault_*.patch, applied to a copy of flow/) run the cmp42r flow again up to
detailed placement (about 40 s each)."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from afslice import block, tools
from afslice.tools import ToolError, klayout_drc, magic
from conftest import block_scratch, block_work

CORES = min(2, tools.cores())   # the flow and the deck keep about one core busy (conftest)
CASES = Path(__file__).parent / "cases"
BLOCKS = block.BLOCKS
# one instance of a cell of each block with two of its pins' nets exchanged: LVS and
# simulation must both see it (X/XN of the XOR-XNOR, select and data of the mux, CARRY and
# COUT of the slice: the same weight in the row's sum, so only the RTL beside the
# netlist sees that one)
SWAPS = [("cmp16", "af_xnx2_1", "X", "XN"), ("cmp16", "af_mux2_1", "S", "A0"),
         ("cmp42r", "af_cmp42_1", "CARRY", "COUT")]
# the outcomes each block's bench counts (AFSIM SEEN): each in a fifth of the cycles or more
SEEN = {"cmp16": ("gt", "eq", "lt"), "cmp42r": ("cout", "carry")}
# a wrong RTL whose netlist would agree with it: each block's bench reference catches it
WRONG_RTL = {"cmp16": ("~g[16] & ~eq_d", "~g[16]"), "cmp42r": ("cout <= ci[8]", "cout <= ci[7]")}
# the slice's row faults (item 5 of the slice's block): each a patch to a copy of flow/
FAULTS = ["fault_slice_off_row.patch", "fault_row_in_pdn.patch"]
CELLS_OF = [(b, c) for b in BLOCKS for c in block.rtl_cells(b)]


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


# ---------------------------------------------------------------- which cells, which blocks

def test_every_registered_cell_is_placed_by_a_block():
    """Every cell the block step covers is placed by one block or more; each block's
    cells are the af_* masters its RTL instantiates."""
    assert block.registered() and block.unplaced() == []
    assert block.rtl_cells("cmp16") == ["af_mux2_1", "af_xnx2_1"]
    assert block.rtl_cells("cmp42r") == ["af_cmp42_1"]
    # the slice's synthesis reference (flow/cmp42) instantiates it but is no block
    assert "cmp42" not in BLOCKS and block.rtl_cells("cmp42") == ["af_cmp42_1"]


def test_a_cell_no_block_places_is_named(monkeypatch):
    """A registered cell no block's RTL places (planted: the blocks cut to cmp42r alone):
    unplaced() names it, and its block.flow check fails saying so."""
    from afslice import signoff
    monkeypatch.setattr(block, "BLOCKS", ("cmp42r",))
    left = [c for c in block.registered() if c not in block.rtl_cells("cmp42r")]
    assert left and block.unplaced() == left
    for c in left:
        (check,) = signoff.block_checks(c, {})
        assert check.name == "block.flow" and not check.ok and "no block of cmp42r places it" in check.figure


def test_rtl_cells_reads_instances_not_mentions(tmp_path, monkeypatch):
    """An instance line (attributes before it allowed) places a cell; a comment naming one
    does not; an unregistered af_* master or an RTL with none is an error naming the file."""
    monkeypatch.setattr(block, "FLOW", tmp_path)
    rtl = tmp_path / "blk" / "blk.v"
    rtl.parent.mkdir()
    rtl.write_text("// af_cmp42_1 u0 (.X1(a)); in a comment\nmodule blk;\n"
                   "  (* keep *) af_xnx2_1 u1 (.A(a));\n  af_mux2_1 u2 (.S(a));\nendmodule\n")
    assert block.rtl_cells("blk") == ["af_mux2_1", "af_xnx2_1"]
    rtl.write_text("module blk;\n  af_nocell u1 (.A(a));\nendmodule\n")
    with pytest.raises(ToolError, match=rf"{rtl}: af_nocell not a registered cell"):
        block.rtl_cells("blk")
    rtl.write_text("// af_xnx2_1 u1 (.A(a));\nmodule blk;\nendmodule\n")
    with pytest.raises(ToolError, match=rf"{rtl}: places no cell of the library"):
        block.rtl_cells("blk")
    with pytest.raises(ToolError, match="no such block RTL"):
        block.rtl_cells("nokit")


@pytest.mark.parametrize("rc,want", [
    (0, "cells=af_a af_b"),
    (1, "afslice cells --block blk: no registered cell in")])
def test_views_mk_takes_the_cells_its_rtl_places(tmp_path, rc, want):
    """views.mk takes the cells `afslice cells --block NAME` lists, and stops the make when
    that command fails: a stand-in for the command in a copy of the blocks' folder,
    exiting RC."""
    flow = tmp_path / "flow"
    (flow / "blk").mkdir(parents=True)
    shutil.copy(block.FLOW / "views.mk", flow)
    (flow / "blk" / "Makefile").write_text(
        "AF_BLOCK_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))\n"
        "include $(AF_BLOCK_DIR)/../views.mk\nshow:\n\t@echo cells=$(AF_CELLS)\n")
    cmd = tmp_path / ".venv" / "bin" / "afslice"
    cmd.parent.mkdir(parents=True)
    cmd.write_text(f"#!/bin/sh\n[ \"$*\" = 'cells --block blk' ] || exit 9\necho af_a\necho af_b\nexit {rc}\n")
    cmd.chmod(0o755)
    p = subprocess.run(["make", "-s", "-f", str(flow / "blk" / "Makefile"), "show"], capture_output=True, text=True)
    assert want in p.stdout + p.stderr and (p.returncode == 0) is (rc == 0), p.stdout + p.stderr


def test_block_files_name_no_cell():
    # the library's rule: adding a cell needs no cell-specific code in the block machinery
    # (the RTL places the cells and the SDC's comment times them: those are the design)
    files = [block.FLOW / f for f in ("Makefile", "views.mk", "block.mk")]
    files += sorted(block.FLOW.glob("*.tcl")) + [block.FLOW / b / "config.mk" for b in BLOCKS]
    assert len(files) >= 8
    for f in files:
        for cell in block.registered() + block.rtl_cells("cmp42r"):
            assert cell not in f.read_text(), f"{f} names {cell}"


# ---------------------------------------------------------------- the gates

def test_cell_count_gate():
    # clean needs every cell of the block present and as many routed as synthesised
    names = ["af_a", "af_b"]
    ok = {c: (16, 16) for c in names}
    assert block.BlockResult(cells=names, af_cells=ok).cells_placed
    for c in names:
        for bad in ((16, 15), (16, 17), (0, 0)):        # one lost, one added, absent
            assert not block.BlockResult(cells=names, af_cells={**ok, c: bad}).cells_placed
        assert not block.BlockResult(cells=names,
                                     af_cells={k: v for k, v in ok.items() if k != c}).cells_placed
    assert not block.BlockResult(cells=names, af_cells={**ok, "af_nocell": (1, 0)}).cells_placed
    assert not block.BlockResult(cells=names, af_cells={}).cells_placed
    assert not block.BlockResult(cells=[], af_cells=ok).cells_placed


def test_power_gate():
    # clean needs the power check to have seen pins, none off its rails
    assert block.BlockResult(power_pins=1).power_ok
    assert not block.BlockResult(power_pins=0).power_ok
    assert not block.BlockResult(power_pins=500, power_problems=["one"]).power_ok


def test_a_planted_cell_not_yet_in_the_blocks_leaves_the_list(plant_not_yet):
    """af_mux2_1 planted with the block step in its NOT_YET: the blocks must place the
    others; without its row in UNMET.md its line is FAIL."""
    from afslice import signoff
    plant_not_yet("af_mux2_1", ["block"], True)
    assert "af_mux2_1" not in block.registered() and "af_xnx2_1" in block.registered()
    assert block.unplaced() == []
    plant_not_yet("af_mux2_1", ["block"], False)
    (c,) = [c for c in signoff.not_covered("block") if c.figure.startswith("af_mux2_1:")]
    assert not c.ok and c.line().startswith("FAIL  block ")


# ---------------------------------------------------------------- each block, routed

@pytest.mark.parametrize("name", BLOCKS)
def test_block_signs_off(block_run, name):
    res, _ = block_run(name)
    assert set(block.rtl_cells(name)) <= set(res.af_cells) and res.cells == block.rtl_cells(name)
    for cell, (synth, routed) in res.af_cells.items():
        assert synth > 0 and routed == synth, f"{cell}: {synth} synthesised, {routed} routed"
    assert res.cells_placed
    assert res.power_pins > 0 and res.power_problems == [], res.power_problems[:5]
    assert res.magic_drc == 0, res.by_rule["magic"]
    assert res.klayout_drc == 0, res.by_rule["klayout"]
    assert res.lvs_match, res.lvs_problems
    assert res.sim == {"synth": (block.SIM_CYCLES, 0), "routed": (block.SIM_CYCLES, 0)}
    assert res.timing_met, (res.timing, res.spec)
    assert res.clean


@pytest.mark.parametrize("name", BLOCKS)
def test_the_bench_sees_every_outcome(block_run, name):
    # the vectors must reach each outcome often, or part of the logic goes unchecked
    block_run(name)
    for kind in ("synth", "routed"):
        log = (block_work(name) / f"sim_{kind}" / "vvp.log").read_text()
        seen = dict(re.findall(r"(\w+)=(\d+)", re.search(r"^AFSIM SEEN (.*)$", log, re.M).group(1)))
        assert set(seen) == set(SEEN[name])
        assert all(int(seen[k]) >= block.SIM_CYCLES // 5 for k in SEEN[name]), seen


def test_the_slices_stand_on_their_own_rows(block_run):
    """cmp42r: every slice on a double-height row of the library's site, none under a
    power stack on its middle rail (post_pdn.tcl), the kit's taps in columns."""
    _, p = block_run("cmp42r")
    rundir = block_scratch("cmp42r") / "rows"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "rows.tcl").write_text("\n".join([
        f"read_db {p['results'] / '6_final.odb'}",
        "foreach r [[ord::get_db_block] getRows] { puts \"AFROW [[$r getSite] getName] [$r getOrigin] "
        "[$r getSiteCount] [[$r getSite] getWidth]\" }",
        "foreach i [[ord::get_db_block] getInsts] { set m [$i getMaster]; puts \"AFINST [$m getName] "
        "[$i getLocation] [$m getWidth] [$m getHeight] [$i getOrient]\" }", ""]))
    out = tools.run(["openroad", "-exit", "-no_init", "rows.tcl"], rundir, "rows.log")
    rows = [(s, int(x), int(y), int(n) * int(w)) for s, x, y, n, w in
            re.findall(r"^AFROW (\S+) (-?\d+) (-?\d+) (\d+) (\d+)$", out, re.M)]
    insts = [(m, int(x), int(y), int(w), int(h)) for m, x, y, w, h, _ in
             re.findall(r"^AFINST (\S+) (-?\d+) (-?\d+) (\d+) (\d+) (\S+)$", out, re.M)]
    dbl = [r for r in rows if r[0] == "afslice_dbl"]
    slices = [i for i in insts if i[0] == "af_cmp42_1"]
    assert len(slices) == 8 and dbl
    for m, x, y, w, h in slices:
        assert any(y == ry and rx <= x and x + w <= rx + rw for _, rx, ry, rw in dbl), (x, y)
    # the kit's taps in columns (under the straps, and at row ends), one in every unithd row
    taps = [i for i in insts if i[0].endswith("tapvpwrvgnd_1")]
    unithd = {ry for s, _, ry, _ in rows if s == "unithd"}
    assert {y for _, _, y, _, _ in taps} == unithd and len({x for _, x, *_ in taps}) <= 6


@pytest.mark.parametrize("name", BLOCKS)
def test_cells_have_their_own_footprint(block_run, name):
    # without one MATCH_CELL_FOOTPRINT lets the resizer swap our cells for kit cells
    _, p = block_run(name)
    kit = set(re.findall(r'cell_footprint\s*:\s*"([^"]+)"',
                         (block.kit_ref() / "lib" / f"{block.KIT}__tt_025C_1v80.lib").read_text()))
    text = p["lib"].read_text()
    for cell in p["cells"]:
        i = text.index(f'cell ("{cell}")')
        m = re.search(r'cell_footprint\s*:\s*"([^"]+)"', text[i:text.find("cell (", i + 1)])
        assert m and m.group(1) not in kit, f"{cell}: footprint {m and m.group(1)}"


def _dont_touch_run(p, rundir, cells):
    """openroad on the routed ODB: the PDN hooks pre_pdn.tcl then dont_touch.tcl, with
    $AF_CELLS = CELLS; prints the af_* instances dont-touched after each."""
    rundir.mkdir(parents=True, exist_ok=True)
    count = ("set n [dict create]; foreach i [[ord::get_db_block] getInsts] { "
             "set m [[$i getMaster] getName]; if {[string match af_* $m]} { "
             "dict incr n \"$m [$i isDoNotTouch]\" } }; puts \"AFDT TAG $n\"")
    (rundir / "dt.tcl").write_text("\n".join([
        f"read_db {p['results'] / '6_final.odb'}",
        f"source {block.FLOW / 'pre_pdn.tcl'}", count.replace("TAG", "pre_pdn"),
        f"source {block.FLOW / 'dont_touch.tcl'}", count.replace("TAG", "dont_touch"), ""]))
    out = tools.run(["openroad", "-exit", "-no_init", "dt.tcl"], rundir, "dt.log",
                    env={"AF_CELLS": " ".join(cells), "PLACE_SITE": "unithd"})
    tags = dict(re.findall(r"^AFDT (\w+) (.*)$", out, re.M))
    return {k: dict(re.findall(r"\{(\S+ \d)\} (\d+)", v)) for k, v in tags.items()}, out


@pytest.mark.parametrize("name", BLOCKS)
def test_dont_touch_hooks_take_every_af_cell(block_run, name):
    res, p = block_run(name)
    seen, out = _dont_touch_run(p, block_scratch(name) / "dont_touch", p["cells"])
    routed = {c: r for c, (_, r) in res.af_cells.items()}
    # pre_pdn lifts dont-touch from every instance, dont_touch.tcl sets it on every one
    assert seen["pre_pdn"] == {f"{c} 0": str(n) for c, n in routed.items()}
    assert seen["dont_touch"] == {f"{c} 1": str(n) for c, n in routed.items()}
    for c, n in routed.items():
        assert f"dont_touch.tcl: {n} {c} instances set dont-touch" in out
    # a cell of the block that synthesis lost stops the flow, named
    with pytest.raises(ToolError, match="no af_nocell instance"):
        _dont_touch_run(p, block_scratch(name) / "dont_touch_lost", [*p["cells"], "af_nocell"])


@pytest.mark.parametrize("name,cell", CELLS_OF)
def test_drc_finds_a_fault_inside_each_cell(block_run, name, cell):
    import klayout.db as kdb
    res, p = block_run(name)
    ly = kdb.Layout()
    ly.read(str(p["results"] / "6_final.gds"))
    c = ly.cell(cell)
    # a 0.05 um met2 sliver in the cell, clear of its own met2: inside a subcell, so Magic
    # must look down into every instance
    m2 = kdb.Region(c.begin_shapes_rec(ly.layer(69, 20)))
    box = c.bbox().center()
    sliver = next(s for dx in range(0, 8000, 100) for s in
                  [kdb.Box(box.x + dx - 25, box.y - 50, box.x + dx + 25, box.y + 50)]
                  if m2.interacting(kdb.Region(s.enlarged(300, 300))).is_empty())
    c.shapes(ly.layer(69, 20)).insert(sliver)
    neg = block_scratch(name) / f"drc_{cell}"
    neg.mkdir(parents=True, exist_ok=True)
    bad = neg / "bad.gds"
    ly.write(str(bad))
    n = res.af_cells[cell][1]
    m = magic.drc(bad, name, neg / "magic")
    assert m.by_rule.get("Metal2 width < 0.14um (met2.1)", 0) >= n, m.by_rule
    # the kit deck runs hierarchically and may report one cell's fault once, not per instance
    k = klayout_drc.drc(block.pins_to_drawing(bad, neg / "bad20.gds"), name, neg / "klayout", CORES)
    assert k.by_rule.get("m2.1", 0) > 0, k.by_rule


@pytest.mark.parametrize("name,cell,p,q", SWAPS)
def test_lvs_finds_swapped_pins(block_run, name, cell, p, q):
    _, paths = block_run(name)
    work = block_work(name)
    good = work / "signoff" / "netlist" / f"{name}_lvs.v"
    bad = block_scratch(name) / f"lvs_{cell}_{p}_{q}.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap(good.read_text(), cell, p, q))
    ext = work / "signoff" / "extract" / f"{name}.spice"
    r = block.lvs(ext, bad, name, paths["spice"], block_scratch(name) / f"lvs_{cell}")
    assert not r.match and r.problems


@pytest.mark.parametrize("name,cell,p,q", SWAPS)
def test_sim_finds_swapped_pins(block_run, name, cell, p, q):
    _, paths = block_run(name)
    work = block_work(name)
    bad = block_scratch(name) / f"sim_{cell}_{p}_{q}.v"
    bad.parent.mkdir(parents=True, exist_ok=True)
    bad.write_text(_swap((paths["results"] / "6_final.v").read_text(), cell, p, q))
    cycles, mismatches = block.simulate(paths, block_scratch(name) / f"sim_{cell}", bad)
    assert cycles == block.SIM_CYCLES and mismatches > 0


@pytest.mark.parametrize("name", BLOCKS)
def test_sim_finds_a_wrong_rtl(block_run, name, tmp_path):
    # the bench's own reference catches an RTL whose netlist agrees with it
    _, paths = block_run(name)
    wrong = tmp_path / f"{name}.v"
    text, n = re.subn(re.escape(WRONG_RTL[name][0]), WRONG_RTL[name][1], paths["rtl"].read_text())
    assert n == 1
    wrong.write_text(text)
    cycles, mismatches = block.simulate({**paths, "rtl": wrong}, tmp_path / "sim", wrong)
    assert cycles == block.SIM_CYCLES and mismatches > 0


@pytest.mark.parametrize("name", BLOCKS)
def test_bad_input_names_the_file(block_run, name, tmp_path):
    _, p = block_run(name)
    missing = tmp_path / "none.v"
    with pytest.raises(ToolError, match=str(missing)):
        block.simulate(p, tmp_path / "sim", missing)
    with pytest.raises(ToolError, match=str(missing)):
        block.count_af(missing)
    notop = tmp_path / "other.v"
    notop.write_text("module other; endmodule\n")
    with pytest.raises(ToolError, match=f"{notop}: no module {name}"):
        block.simulate(p, tmp_path / "sim", notop)
    # a library LEF without one of the block's cells stops the flow before it starts
    for cell in p["cells"]:
        lef = tmp_path / "afslice.lef"
        lef.write_text(re.sub(rf"MACRO {cell}\b", "MACRO af_nocell", p["lef"].read_text()))
        with pytest.raises(ToolError, match=rf"{lef}: no {cell} in it"):
            block.check_views({**p, "lef": lef})


# ---------------------------------------------------------------- the power check

def _moved(p, rundir, moves):
    """A copy of the routed ODB with instances moved: MOVES [(master, dy in dbu)], the
    first instance of each master moved up by dy, orientation kept."""
    rundir.mkdir(parents=True, exist_ok=True)
    lines = [f"read_db {p['results'] / '6_final.odb'}"]
    for master, dy in moves:
        lines.append(f"foreach i [[ord::get_db_block] getInsts] {{ if {{[[$i getMaster] getName] eq "
                     f"\"{master}\"}} {{ lassign [$i getLocation] x y; $i setPlacementStatus PLACED; "
                     f"$i setLocation $x [expr {{$y + {dy}}}]; puts \"AFMOVED [$i getName]\"; break }} }}")
    lines += ["write_db moved.odb", ""]
    (rundir / "move.tcl").write_text("\n".join(lines))
    out = tools.run(["openroad", "-exit", "-no_init", "move.tcl"], rundir, "move.log")
    return rundir / "moved.odb", re.findall(r"^AFMOVED (\S+)$", out, re.M)


@pytest.mark.parametrize("name", BLOCKS)
def test_the_power_check_finds_one_cell_off_its_rails(block_run, name):
    """One instance moved one unithd row (2.72 um) up, orientation kept: the check names
    its supply pins and nothing else. The slice (cmp42r) and a kit flop (both blocks)."""
    _, p = block_run(name)
    masters = ["sky130_fd_sc_hd__dfrtp_1"] + (["af_cmp42_1"] if name == "cmp42r" else [])
    for master in masters:
        odb, moved = _moved(p, block_scratch(name) / f"power_{master}", [(master, 2720)])
        assert len(moved) == 1
        n, problems = block.power_check(odb, block_scratch(name) / f"power_{master}" / "check")
        assert n > 0 and problems
        assert all(pr.startswith(f"{moved[0]} ({master}) ") for pr in problems), problems
        # every supply pin of the moved cell: the slice's three rails, the flop's two
        assert len(problems) == (3 if master == "af_cmp42_1" else 2), problems


def test_the_power_check_sees_a_pin_on_no_net(block_run, tmp_path):
    """Before routing, the buffers placement added have no supply net yet: the check names
    each of those pins, and passes once the design's own global connection rules give them
    their nets (connect=True)."""
    _, p = block_run("cmp42r")
    n, problems = block.power_check(p["results"] / "3_place.odb", tmp_path / "bare")
    assert n > 0 and problems and all("net None" in pr for pr in problems), problems[:3]
    assert block.power_check(p["results"] / "3_place.odb", tmp_path / "connected", connect=True) == (n, [])


def test_the_power_check_that_cannot_run_fails(tmp_path):
    with pytest.raises(ToolError, match="no placed design"):
        block.power_check(tmp_path / "none.odb", tmp_path / "a")
    garbled = tmp_path / "garbled.odb"
    garbled.write_bytes(b"not an odb\n" * 10)
    with pytest.raises(ToolError):
        block.power_check(garbled, tmp_path / "b")


def _copy_with(patch, root):
    """A copy of flow/ under ROOT with PATCH (tests/cases) applied, beside links to the
    views and the venv its views.mk reads; the GDS it draws goes to ROOT/build."""
    shutil.copytree(block.FLOW, root / "flow")
    for d in ("views", ".venv"):
        (root / d).symlink_to(block.REPO / d)
    text = (CASES / patch).read_text()
    assert text.startswith("DELIBERATE TEST BUG"), patch
    # git apply: git is on every machine that has the clone; it skips the lines before "---"
    subprocess.run(["git", "apply", "-p1", str(CASES / patch)], cwd=root / "flow", check=True)
    return root / "flow"


@pytest.mark.parametrize("patch", FAULTS)
def test_a_slice_row_fault_fails_the_power_check(block_run, patch, tmp_path):
    """The slice's rows wrong, each fault planted in a copy of flow/ and run to detailed
    placement: the power check fails (and names the slices' or the kit cells' pins);
    the intact block passes it at the same stage and at the end."""
    res, p = block_run("cmp42r")
    n, problems = block.power_check(p["results"] / "3_place.odb", tmp_path / "intact", connect=True)
    assert n > 0 and problems == [] and res.power_ok
    flow_dir = _copy_with(patch, tmp_path)
    q = block.flow("cmp42r", tmp_path / "work", CORES, target="place", flow_dir=flow_dir)
    n, problems = block.power_check(q["results"] / "3_place.odb", tmp_path / "check", connect=True)
    assert n > 0 and problems
    if patch == "fault_slice_off_row.patch":
        # every slice's rails on the other net's: its VPWR on VSS, its VGNDs on VDD
        assert sum("(af_cmp42_1) VPWR" in pr and "on the grid's VSS" in pr for pr in problems) == 8
    else:
        # pdngen drew the double rows' VPWR rails where the unithd rows need VGND: the kit's
        # cells on those rows have their VGND on VDD
        assert any("(sky130_fd_sc_hd__" in pr and "VGND" in pr and "net VSS, on the grid's VDD" in pr
                   for pr in problems), problems[:5]
