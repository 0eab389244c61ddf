"""af_xnx2_1 through every cell-level sign-off step, as `afslice signoff` runs them, and the
command line's handling of bad input. (The parity block is tests/test_block.py; damaged
copies that each check must catch are tests/test_faults.py.)"""
import re

import pytest

from afslice import arrange, cli, signoff as so
from afslice.tools import ToolError, magic

CELL = "af_xnx2_1"


def _all_pass(checks):
    assert checks, "no checks ran"
    bad = [c.line() for c in checks if not c.ok]
    assert not bad, bad


def test_drc_zero_between_taps_and_in_array(cell_gds):
    checks = so.check_drc(CELL, cell_gds)
    assert {c.name for c in checks} == {"drc.magic.tapped", "drc.magic.array",
                                        "drc.klayout.tapped", "drc.klayout.array"}
    _all_pass(checks)


def test_lvs_matches_hand_schematic(cell_gds):
    _all_pass(so.check_lvs(CELL, cell_gds))


def test_single_contacts_match_committed_report(cell_gds):
    _all_pass(so.check_contacts(CELL, cell_gds))


def test_extracted_cell_works_at_tt_and_ss(cell_gds):
    checks = so.check_sim(CELL, cell_gds, corners=("tt", "ss"))
    assert [c.name for c in checks] == ["sim.tt", "sim.ss"]
    _all_pass(checks)


def test_committed_lef_matches_layout(cell_gds):
    _all_pass(so.check_lef(CELL, cell_gds))


def test_no_kit_cell_equal(cell_gds):
    _all_pass(so.check_kit_copy(CELL, cell_gds))


def test_expectations_come_from_the_verilog_model(kit):
    ins, outs = so.bench_outputs(CELL)
    assert ins == ["A", "B"]
    assert [(outs["X"](a, b), outs["XN"](a, b)) for a in (0, 1) for b in (0, 1)] == \
        [(0, 1), (1, 0), (1, 0), (0, 1)]


def test_datasheet_states_the_swing_margin():
    assert 0 < so.swing_margin_mv(CELL) <= 90   # a margin of 0.05 VDD or tighter


def test_unknown_cell_is_one_line_error(capsys):
    assert cli.main(["signoff", "no_such_cell"]) == 2
    err = capsys.readouterr().err.strip()
    assert err.count("\n") == 0 and "no_such_cell: unknown cell" in err


def test_corrupt_or_missing_gds_names_the_file(kit, tmp_path):
    bad = tmp_path / "corrupt.gds"
    bad.write_bytes(b"not a gds file at all")
    with pytest.raises(ToolError, match=re.escape(f"{bad}: unreadable GDS")):
        arrange.arrangements(bad, CELL, tmp_path / "arr")
    missing = tmp_path / "missing.gds"
    with pytest.raises(ToolError, match=re.escape(f"{missing}: GDS not found")):
        magic.extract(missing, CELL, tmp_path / "ext")


def test_signoff_exits_nonzero_on_a_failing_check(cell_gds, monkeypatch, capsys):
    """A schematic missing the feedback (a case file) must fail LVS, and the command exit 1."""
    real = so.paths

    def bent(cell):
        p = dict(real(cell))
        p["schematic"] = p["build"].parents[1] / "tests" / "cases" / "af_xnx2_1_nofeedback.spice"
        return p
    monkeypatch.setattr(so, "paths", bent)
    rc = cli.main(["signoff", CELL] + [a for s in so.STEPS if s != "lvs" for a in ("--skip", s)])
    out = capsys.readouterr().out
    assert rc == 1 and "FAIL  lvs" in out
