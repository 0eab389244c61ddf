"""What each cell's drawing holds: the widths it claims to draw (misfit(): WIDTH_MAX and its
own rules) are drawn at their extremes and signed off in the three DRC checks (Magic, the
kit's deck, the own deck), and one grid step past each limit is refused. The sizing
chooses only among widths the drawing holds."""
import pytest

from afslice import store
from afslice.cells import CELLS
from afslice.cells import af_cmp42_1 as cmp42
from afslice.cells import af_mux2_1 as mux
from afslice.cells import af_xnx2_1 as xnx
from afslice.cells.parts import TWO
from afslice.tech.rules import RULES
from afslice.tools import magic

STEP = 0.005        # the manufacturing grid


def _drc_clean(mod, widths, work):
    """The sign-off's DRC checks (Magic, the kit's deck, the own deck; between taps and in
    the array) on the cell drawn at WIDTHS: the failing ones' (name, line)."""
    from afslice import signoff as so
    cell = mod.NAME
    gds = mod.build(widths).write(work / f"{cell}.gds")
    return [(c.name, c.figure) for c in so.check_drc(cell, gds, work) if not c.ok]


@pytest.mark.parametrize("cell", list(CELLS))
def test_drawn_clean_at_every_maximum(kit, tmp_path, cell):
    mod = CELLS[cell]
    assert mod.misfit(mod.WIDTH_MAX) is None
    assert _drc_clean(mod, dict(mod.WIDTH_MAX), tmp_path) == []


def test_xnx_drawn_clean_at_the_smallest_it_holds(kit, tmp_path):
    # every device at the kit's minimum but the one rule: MP1/MP2's shared strip takes two
    # licons (0.63 um), since the X lane lands on it
    w = {k: 0.42 for k in xnx.WIDTHS}
    assert xnx.misfit(w) is not None
    w["XP1"] = 0.63
    assert xnx.misfit(w) is None
    assert _drc_clean(xnx, w, tmp_path) == []


def test_mux_drawn_clean_at_the_smallest_it_holds(kit, tmp_path):
    w = {k: 0.42 for k in mux.WIDTHS}
    assert mux.misfit(w) is None
    assert _drc_clean(mux, w, tmp_path) == []


def test_mux_pa1_one_step_past_its_maximum_fails_the_own_deck(kit, tmp_path, monkeypatch):
    """PA1's maximum (0.68) is where its diffusion's corner keeps psd.5a's 0.130 to the psdm
    notch over SN's right pad: drawn 0.685 (the maximum lifted for the test), the own deck
    names psd.5a between taps and in the array, Magic and the kit's deck pass it."""
    w = dict(mux.WIDTH_MAX)
    assert w["XPA1"] == 0.68 and _drc_clean(mux, w, tmp_path / "at") == []
    monkeypatch.setitem(mux.WIDTH_MAX, "XPA1", 0.73)
    w["XPA1"] = 0.685
    bad = dict(_drc_clean(mux, w, tmp_path / "past"))
    assert sorted(bad) == ["drc.afslice.array", "drc.afslice.tapped"], bad
    assert all("(psd.5a: " in f and f.count(":") == 1 for f in bad.values()), bad


def test_slice_drawn_clean_at_the_smallest_it_holds(kit, tmp_path):
    """af_cmp42_1 with every device at the kit's minimum but its two strip rules: the X1 X2
    stage's MP1/MP2 strip takes two licons (its X lane), the X3 X4 stage's holds its
    lowered X lane's mcon."""
    w = {k: 0.42 for k in cmp42.WIDTHS}
    w["XAP1"], w["XBP1"] = TWO, cmp42._x_lane_min()
    assert cmp42.misfit(w) is None
    assert _drc_clean(cmp42, w, tmp_path) == []


def test_one_step_under_the_slice_x_lane_rule_is_refused():
    low = cmp42._x_lane_min()
    for dev, other in (("XBP1", "XBP2"), ("XBP2", "XBP1")):
        w = dict(cmp42.WIDTHS, **{dev: low, other: 0.42})
        assert cmp42.misfit(w) is None
        w[dev] = round(low - STEP, 3)
        assert "XBP1 or XBP2" in cmp42.misfit(w)


def test_a_slice_stage_wider_than_its_sites_is_refused(monkeypatch):
    """Each stage must fill exactly the sites the slice gives it: one site less for the
    COUT mux (the X1 X2 stage's last site) is refused, naming the stage."""
    placed = dict(cmp42.PLACED)
    mod, opts, prefix, row, site, mirror = placed["COUT mux"]
    placed["COUT mux"] = (mod, opts, prefix, row, site + 1, mirror)
    monkeypatch.setattr(cmp42, "PLACED", placed)
    with pytest.raises(ValueError, match="X1 X2 stage drawn 11 sites wide, placed in 12"):
        cmp42._geometry()


@pytest.mark.parametrize("cell,dev", [(c, d) for c in CELLS for d in sorted(CELLS[c].WIDTH_MAX)])
def test_one_step_past_a_maximum_is_refused(cell, dev):
    mod = CELLS[cell]
    w = dict(mod.WIDTHS)
    w[dev] = mod.WIDTH_MAX[dev]
    assert mod.misfit(w) is None
    w[dev] = round(mod.WIDTH_MAX[dev] + STEP, 3)
    assert dev in mod.misfit(w)
    with pytest.raises(ValueError, match=dev):
        mod._geometry(w)


@pytest.mark.parametrize("cell,dev", [(c, d) for c in CELLS for d in sorted(CELLS[c].WIDTH_MAX)])
def test_one_step_under_the_minimum_is_refused(cell, dev):
    """The kit's minimum channel width (difftap.2, from the rule table) is held, one grid
    step under it is refused, for each device alone (af_xnx2_1's X strip keeps its two
    licons through the other device of the pair)."""
    mod = CELLS[cell]
    low = RULES["channel_width"].min
    w = dict(mod.WIDTHS)
    if cell == xnx.NAME and dev in ("XP1", "XP2"):
        w["XP2" if dev == "XP1" else "XP1"] = TWO
    w[dev] = low
    assert mod.misfit(w) is None
    w[dev] = round(low - STEP, 3)
    assert dev in mod.misfit(w) and "difftap.2" in mod.misfit(w)
    with pytest.raises(ValueError, match=dev):
        mod._geometry(w)


def test_one_step_under_the_x_strip_rule_is_refused():
    w = dict(xnx.WIDTHS, XP1=0.63, XP2=0.42)
    assert xnx.misfit(w) is None
    w["XP1"] = round(0.63 - STEP, 3)
    assert "XP1 or XP2" in xnx.misfit(w)
    w = dict(xnx.WIDTHS, XP1=0.42, XP2=round(0.63 - STEP, 3))
    assert "XP1 or XP2" in xnx.misfit(w)


@pytest.mark.parametrize("cell", list(CELLS))
def test_chosen_sizing_is_drawn(cell):
    mod = CELLS[cell]
    assert mod.misfit(mod.WIDTHS) is None


def test_mux_select_inverter_comes_away_whole(kit, tmp_path):
    """af_mux2_1 without its select inverter (as the compressor slice will use it, S and SN
    both driven from outside): still clean in the three DRC checks between taps and in the
    array, and LVS-equal to the hand schematic less PS and NS with SN made a pin."""
    from afslice import signoff as so
    from afslice.tools import netgen
    cell = f"{mux.NAME}_core"
    gds = mux.build(select=False).write(tmp_path / f"{cell}.gds")
    bad = [(c.name, c.figure) for c in so.check_drc(cell, gds, tmp_path) if not c.ok]
    assert bad == []
    lines = []
    for line in store.paths(mux.NAME)["schematic"].read_text().splitlines():
        w = line.split()
        if w[:1] in (["XPS"], ["XNS"]):
            continue
        if w[:2] == [".subckt", mux.NAME]:
            line = " ".join([".subckt", cell, *w[2:], "SN"])
        elif w[:2] == [".ends", mux.NAME]:
            line = f".ends {cell}"
        lines.append(line)
    sch = tmp_path / f"{cell}.spice"
    sch.write_text("\n".join(lines) + "\n")
    assert sch.read_text().count(" sky130_fd_pr__") == 8
    net = magic.extract(gds, cell, tmp_path / "ext")
    r = netgen.lvs(net, cell, sch, cell, tmp_path / "lvs")
    assert r.match, r.problems


# ---- the drawing's own limits: whole sites, the nsdm step at the edge, licons per strip ---

def test_cell_width_whole_sites_one_step_off_refused():
    from afslice.cells.draw import Drawing
    from afslice.cells.row import SITE, frame
    frame(Drawing("af_frame_case"), 10 * SITE)
    for w in (10 * SITE + STEP, 10 * SITE - STEP):
        with pytest.raises(ValueError, match=f"cell width {w:g} is not a multiple of the {SITE} um site"):
            frame(Drawing("af_frame_case"), round(w, 3))


def test_fit_sites_rounds_up_one_step_past_a_site():
    from afslice.cells.parts import fit_sites
    from afslice.cells.row import SITE
    assert fit_sites(0.0, 4 * SITE)[0] == pytest.approx(4 * SITE)
    assert fit_sites(0.0, round(4 * SITE + STEP, 3))[0] == pytest.approx(5 * SITE)
    assert fit_sites(0.1, round(0.1 + 4 * SITE - STEP, 3))[0] == pytest.approx(4 * SITE)


@pytest.mark.parametrize("side", ["left", "right"])
def test_n_diffusion_at_the_edge_limit_and_one_step_past(side):
    """The raised nsdm over n diffusion keeps psd.2 (impl_space) from the cell's edge: an
    island whose implant reaches exactly that near is drawn, one grid step nearer refused."""
    from afslice.cells.draw import Drawing
    from afslice.cells.row import SITE, frame
    from afslice.tech.rules import d
    W = 10 * SITE
    near = round(d("impl_space") + d("impl_encl_diff"), 3)        # island edge to cell edge

    def island(gap):
        return (gap, 2.0) if side == "left" else (2.0, round(W - gap, 3))
    frame(Drawing("af_frame_case"), W, n_islands=[island(near)])
    with pytest.raises(ValueError, match="n diffusion too close to the cell edge"):
        frame(Drawing("af_frame_case"), W, n_islands=[island(round(near - STEP, 3))])


def test_two_licons_from_the_two_licon_width_one_step_under_one():
    from afslice.cells.parts import n_licons, p_licons
    assert len(n_licons(TWO)) == len(p_licons(TWO)) == 2
    assert len(n_licons(round(TWO - STEP, 3))) == len(p_licons(round(TWO - STEP, 3))) == 1


def test_rectangle_one_grid_step_drawn_empty_refused():
    from afslice.cells.draw import Drawing
    from afslice.tech import layers as L
    dr = Drawing("af_rect_case")
    dr.rect(L.LI1, 0.0, 0.0, 1.0, STEP)
    dr.rect(L.LI1, 0.0, 0.0, STEP, 1.0)
    for box in ((0.0, 0.0, 1.0, 0.0), (0.5, 0.0, 0.5, 1.0)):
        with pytest.raises(ValueError, match="empty rectangle"):
            dr.rect(L.LI1, *box)
