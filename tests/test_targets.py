"""Each cell's targets (TARGETS in its module, ratios against its first group of kit cells
on the report's bench) against its committed report, and UNMET.md against both: a target
not met has its row in UNMET.md with the report's ratio, a target met has none.

A circuit (a cell of many stages: STAGES in its module) has its targets against its report's
reference (A) at tt: TARGETS those of its schematic with estimated parasitics (its report's
line '<cell> against ...', UNMET.md's rows '<cell> <figure>'), and once drawn DRAWN_TARGETS
those of its extracted layout (the line '<cell> drawn against ...', the rows '<cell> drawn
<figure>')."""
import re
from pathlib import Path

import pytest

from afslice.cells import CELLS, CIRCUITS

ROOT = Path(__file__).resolve().parents[1]


def report_ratios(text, group, who=None):
    """{figure: ratio} from a report's line '<cell> against <group>: area x1.22, ...'; GROUP
    the kit cells, or a circuit's reference as its report names it ('(A) ... at tt'); WHO
    the line's subject ('af_cmp42_1 drawn'), default any one word."""
    what = group if isinstance(group, str) else \
        " + ".join(kc.replace("sky130_fd_sc_hd__", "kit ") for kc in group)
    subject = re.escape(who) if who else r"\S+"
    m = re.search(rf"^{subject} against {re.escape(what)}: (.*)\.$", text, re.M)
    assert m, f"no line of {who or 'a cell'} against {what}"
    return {k: float(v) for k, v in re.findall(r"([A-Za-z ]+?) x([0-9.]+)", m.group(1).replace(", ", ","))}


# The figures a report's comparison line gives: a row of UNMET.md is the longest of them
# its text starts with ("PDP both" is not "PDP").
FIGURES = ("area", "worst delay", "own power", "from drivers", "PDP", "PDP both")
# a circuit's report (energy per transition: own supply, and own + drivers)
CIRCUIT_FIGURES = ("area", "worst delay", "energy own", "energy", "PDP", "PDP both")


def unmet_ratio(text, cell, figure):
    """The 'now' ratio of UNMET.md's row for CELL's FIGURE, or None if there is no row."""
    for line in text.splitlines():
        cols = [c.strip() for c in line.strip().strip("|").split("|")]
        named = max((f for f in FIGURES + CIRCUIT_FIGURES if len(cols) == 3
                     and re.match(rf"{re.escape(cell)} {re.escape(f)}\b", cols[0])), key=len, default=None)
        if named == figure:
            m = re.match(r"([0-9.]+)x", cols[2])
            assert m, f"UNMET.md row for {cell} {figure} gives no ratio: {cols[2]!r}"
            return float(m.group(1))
    return None


def verdict(ratio, target, listed):
    """The gate: a figure past its target must be listed with its ratio, one within it must
    not be listed. Returns the problem, or None."""
    if ratio > target:
        if listed is None:
            return f"x{ratio:.2f} is past the target x{target:.2f} and UNMET.md has no row"
        if abs(listed - ratio) > 0.005:
            return f"UNMET.md says {listed:.2f}x, the report x{ratio:.2f}"
        return None
    return None if listed is None else f"x{ratio:.2f} meets x{target:.2f} but UNMET.md lists it"


def problems(cell, targets, ratios, unmet):
    """Every target of CELL (TARGETS: figure -> ratio) its report's RATIOS do not meet and
    UNMET.md's text UNMET does not list as it is, or meet and UNMET.md lists."""
    out = []
    for figure, target in targets.items():
        assert figure in ratios, f"{cell}: the report gives no {figure} ratio ({sorted(ratios)})"
        why = verdict(ratios[figure], target, unmet_ratio(unmet, cell, figure))
        if why:
            out.append(f"{cell} {figure}: {why}")
    return out


# circuits, drawn or not, by their stages; the other cells are compared with kit cells
ALL = {**CIRCUITS, **CELLS}
CIRCUIT_NAMES = [c for c in ALL if hasattr(ALL[c], "STAGES")]


@pytest.mark.parametrize("cell", [c for c in CELLS if getattr(CELLS[c], "TARGETS", None)
                                  and c not in CIRCUIT_NAMES])
def test_targets_met_or_listed(cell):
    mod = CELLS[cell]
    ratios = report_ratios((ROOT / "reports" / f"{cell}.md").read_text(), mod.KIT_COMPARE[0])
    assert set(ratios) == set(FIGURES)
    bad = problems(cell, mod.TARGETS, ratios, (ROOT / "UNMET.md").read_text())
    assert not bad, bad


@pytest.mark.parametrize("cell", [c for c in CIRCUIT_NAMES if getattr(ALL[c], "TARGETS", None)])
def test_circuit_targets_met_or_listed(cell):
    """A circuit's targets are against its reference (A), the flow's synthesis, at tt."""
    from afslice.circuit import REFS
    mod = ALL[cell]
    ratios = report_ratios((ROOT / "reports" / f"{cell}.md").read_text(), f"{REFS['A']} at tt", cell)
    assert set(ratios) == set(CIRCUIT_FIGURES)
    bad = problems(cell, mod.TARGETS, ratios, (ROOT / "UNMET.md").read_text())
    assert not bad, bad


def test_every_cell_with_targets_is_checked():
    """No registered cell or circuit with TARGETS falls between the tests above."""
    kit = [c for c in CELLS if getattr(CELLS[c], "TARGETS", None) and c not in CIRCUIT_NAMES]
    many = [c for c in CIRCUIT_NAMES if getattr(ALL[c], "TARGETS", None)]
    assert sorted(kit + many) == sorted(c for c in ALL if getattr(ALL[c], "TARGETS", None))
    assert "af_cmp42_1" in many and all(hasattr(CELLS[c], "KIT_COMPARE") for c in kit)


@pytest.mark.parametrize("cell", [c for c in CIRCUIT_NAMES if c in CELLS])
def test_drawn_circuit_targets_met_or_listed(cell):
    """A drawn circuit states the targets of its drawn, extracted layout (DRAWN_TARGETS),
    against its reference (A) at tt; its report's line '<cell> drawn against (A) ... at tt'
    meets each or UNMET.md lists it as '<cell> drawn <figure>' with the report's ratio."""
    from afslice.circuit import REFS
    mod = CELLS[cell]
    assert getattr(mod, "DRAWN_TARGETS", None), f"{cell} is drawn: its module states no DRAWN_TARGETS"
    ratios = report_ratios((ROOT / "reports" / f"{cell}.md").read_text(), f"{REFS['A']} at tt",
                           f"{cell} drawn")
    assert set(ratios) == set(CIRCUIT_FIGURES)
    bad = problems(f"{cell} drawn", mod.DRAWN_TARGETS, ratios, (ROOT / "UNMET.md").read_text())
    assert not bad, bad


def test_drawn_rows_are_not_the_schematics():
    """A circuit's schematic and its drawn layout have rows of the same figures: the row of
    one lists nothing of the other, and a report's drawn line is not its schematic's."""
    rows = ("| af_c worst delay, the schematic against (A) | <= 0.65x (A) | 0.68x |\n"
            "| af_c drawn worst delay, extracted, against (A) | <= 0.75x (A) | 0.80x |\n")
    assert unmet_ratio(rows, "af_c", "worst delay") == 0.68
    assert unmet_ratio(rows, "af_c drawn", "worst delay") == 0.80
    assert unmet_ratio(rows.splitlines()[1], "af_c", "worst delay") is None
    assert unmet_ratio(rows.splitlines()[0], "af_c drawn", "worst delay") is None
    text = ("af_c against (A) the flow's synthesis at tt: area x1.00, worst delay x0.68, "
            "energy own x0.60, energy x0.90, PDP x0.40, PDP both x0.61.\n"
            "af_c drawn against (A) the flow's synthesis at tt: area x1.14, worst delay x0.80, "
            "energy own x0.70, energy x0.95, PDP x0.50, PDP both x0.70.\n")
    at = "(A) the flow's synthesis at tt"
    assert report_ratios(text, at, "af_c")["worst delay"] == 0.68
    assert report_ratios(text, at, "af_c drawn")["worst delay"] == 0.80
    with pytest.raises(AssertionError, match="no line of af_c drawn"):
        report_ratios(text.splitlines()[0], at, "af_c drawn")
    drawn = {"worst delay": 0.75, "energy": 0.85, "area": 1.00}
    got = problems("af_c drawn", drawn, report_ratios(text, at, "af_c drawn"), rows)
    assert got == ["af_c drawn energy: x0.95 is past the target x0.85 and UNMET.md has no row",
                   "af_c drawn area: x1.14 is past the target x1.00 and UNMET.md has no row"]


def test_energy_own_row_is_not_the_energy_row():
    """'energy own' and 'energy' are two figures: a row of one lists not the other."""
    own = "| af_c energy own against (A) | <= x | 0.80x |\n"
    assert unmet_ratio(own, "af_c", "energy") is None and unmet_ratio(own, "af_c", "energy own") == 0.80
    line = ("af_c against (A) the flow's synthesis at tt: area x1.00, worst delay x0.64, "
            "energy own x0.70, energy x0.76, PDP x0.50, PDP both x0.55.")
    r = report_ratios(line + "\n", "(A) the flow's synthesis at tt")
    assert r["energy"] == 0.76 and r["energy own"] == 0.70
    assert problems("af_c", {"worst delay": 0.65, "energy": 0.75}, r, "") == [
        "af_c energy: x0.76 is past the target x0.75 and UNMET.md has no row"]
    listed = "| af_c energy against (A) | <= 0.75x | 0.76x |\n"
    assert problems("af_c", {"worst delay": 0.65, "energy": 0.75}, r, listed) == []
    r["worst delay"] = 0.651
    assert [p.split(":")[0] for p in problems("af_c", {"worst delay": 0.65, "energy": 0.75}, r,
                                              listed)] == ["af_c worst delay"]


def test_one_target_of_several_past_it():
    """Three targets of a cell, two met and unlisted; the third 0.001 past its target and
    unlisted, or listed with another ratio (0.01 off): that figure alone is a problem; listed as it
    is, none. Each figure in turn. Another cell's row, or the row of a figure whose name
    starts the same ('PDP both' for 'PDP'), lists nothing."""
    targets = {"area": 1.00, "worst delay": 1.10, "PDP": 0.80}
    met = {"area": 0.99, "worst delay": 1.09, "PDP": 0.79, "own power": 2.0,
           "from drivers": 2.0, "PDP both": 0.95}
    row = "| {cell} {figure} against the kit | <= x | {ratio:.2f}x |\n"
    for figure, t in targets.items():
        ratios = dict(met, **{figure: t + 0.001})
        assert problems("af_c", targets, ratios, "") == [
            f"af_c {figure}: x{t + 0.001:.2f} is past the target x{t:.2f} and UNMET.md has no row"]
        listed = row.format(cell="af_c", figure=figure, ratio=t + 0.001)
        assert problems("af_c", targets, ratios, listed) == []
        off = row.format(cell="af_c", figure=figure, ratio=t + 0.007)
        assert [p.split(":")[0] for p in problems("af_c", targets, ratios, off)] == [f"af_c {figure}"]
        other = row.format(cell="af_d", figure=figure, ratio=t + 0.001)
        assert len(problems("af_c", targets, ratios, other)) == 1
    both = row.format(cell="af_c", figure="PDP both", ratio=0.801)
    assert unmet_ratio(both, "af_c", "PDP") is None and unmet_ratio(both, "af_c", "PDP both") == 0.80
    assert len(problems("af_c", targets, dict(met, PDP=0.801), both)) == 1


def test_gate_at_its_limits():
    """Just inside a target and unlisted passes, just past and unlisted fails (above and at
    the target's other side), listed with another ratio fails, listed within fails."""
    t = 0.80
    assert verdict(t, t, None) is None                     # at the target: met
    assert verdict(t - 0.001, t, None) is None
    assert verdict(t + 0.001, t, None)                     # just past, not listed
    assert verdict(t + 0.001, t, t + 0.001) is None        # just past, listed as it is
    assert verdict(t + 0.1, t, t + 0.11)                   # listed with another ratio
    # the listed ratio must be the report's to its two printed decimals (0.005)
    r = t + 0.1
    assert verdict(r, t, r + 0.004) is None and verdict(r, t, r - 0.004) is None
    assert verdict(r, t, r + 0.006) and verdict(r, t, r - 0.006)
    assert verdict(t - 0.001, t, t - 0.001)                # met but still listed


def test_report_and_unmet_parsers():
    line = ("af_mux2_1 against kit mux2_1: area x1.22, worst delay x0.78, own power x0.81, "
            "from drivers x1.46, PDP x0.63, PDP both x0.82.")
    r = report_ratios(line + "\n", ("sky130_fd_sc_hd__mux2_1",))
    assert r == {"area": 1.22, "worst delay": 0.78, "own power": 0.81, "from drivers": 1.46,
                 "PDP": 0.63, "PDP both": 0.82}
    table = "| af_mux2_1 area against the kit | <= 1.00x | 1.22x (13.76) |\n"
    assert unmet_ratio(table, "af_mux2_1", "area") == 1.22
    assert unmet_ratio(table, "af_mux2_1", "PDP") is None
