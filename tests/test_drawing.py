"""What af_xnx2_1's drawing holds: the widths it claims to draw (misfit(): WIDTH_MAX and its
own rules) are drawn at their extremes and signed off in both DRC tools, and one grid step
past each limit is refused. The sizing chooses only among widths the drawing holds."""
import pytest

from afslice import arrange
from afslice.cells import af_xnx2_1 as xnx
from afslice.tools import klayout_drc, magic

CELL = xnx.NAME
STEP = 0.005        # the manufacturing grid


def _drc_clean(widths, work):
    gds = xnx.build(widths).write(work / f"{CELL}.gds")
    tapped, array = arrange.arrangements(gds, CELL, work / "arrange")
    found = []
    for arr in (tapped, array):
        for tool, run in (("magic", magic.drc), ("klayout", klayout_drc.drc)):
            r = run(arr, arr.stem, work / f"{tool}_{arr.stem}")
            found.append((tool, arr.stem, r.count, r.by_rule))
    return [f for f in found if f[2]]


def test_drawn_clean_at_every_maximum(kit, tmp_path):
    assert xnx.misfit(xnx.WIDTH_MAX) is None
    assert _drc_clean(dict(xnx.WIDTH_MAX), tmp_path) == []


def test_drawn_clean_at_the_smallest_it_holds(kit, tmp_path):
    # every device at the kit's minimum but the one rule: MP1/MP2's shared strip takes two
    # licons (0.63 um), since the X lane lands on it
    w = {k: 0.42 for k in xnx.WIDTHS}
    assert xnx.misfit(w) is not None
    w["XP1"] = 0.63
    assert xnx.misfit(w) is None
    assert _drc_clean(w, tmp_path) == []


@pytest.mark.parametrize("dev", sorted(xnx.WIDTH_MAX))
def test_one_step_past_a_maximum_is_refused(dev):
    w = dict(xnx.WIDTHS)
    w[dev] = xnx.WIDTH_MAX[dev]
    assert xnx.misfit(w) is None
    w[dev] = round(xnx.WIDTH_MAX[dev] + STEP, 3)
    assert dev in xnx.misfit(w)
    with pytest.raises(ValueError, match=dev):
        xnx._geometry(w)


def test_one_step_under_the_x_strip_rule_is_refused():
    w = dict(xnx.WIDTHS, XP1=0.63, XP2=0.42)
    assert xnx.misfit(w) is None
    w["XP1"] = round(0.63 - STEP, 3)
    assert "XP1 or XP2" in xnx.misfit(w)
    w = dict(xnx.WIDTHS, XP1=0.42, XP2=round(0.63 - STEP, 3))
    assert "XP1 or XP2" in xnx.misfit(w)


def test_chosen_sizing_is_drawn():
    assert xnx.misfit(xnx.WIDTHS) is None
