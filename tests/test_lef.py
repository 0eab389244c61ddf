"""LEF view: generated from the layout, compared with the kit, and checks that can fail."""
import os
from pathlib import Path

import klayout.db as db
import pytest

from afslice import store

from afslice.cells import CELLS
from afslice.tools import ToolError
from afslice.views import lef

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
CELL = "sky130_fd_sc_hd__xor2_1"
DIRS = {"A": "input", "B": "input", "X": "output"}     # xor2_1's, as its Verilog view says


@pytest.fixture
def xor2(tmp_path):
    """The kit's xor2_1 written alone to a GDS in tmp_path (stands in for our cell)."""
    if not KIT.is_dir():
        pytest.skip("nokit")
    ly = db.Layout()
    ly.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    out = tmp_path / "xor2.gds"
    ly.cell(CELL).write(str(out))
    return out


def test_lef_geometry_equals_kit(xor2, tmp_path):
    out = lef.write_lef(xor2, CELL, tmp_path / "xor2.lef", DIRS)
    diffs = lef.compare_lef(out.read_text(), (KIT / "lef" / "sky130_fd_sc_hd.lef").read_text(), CELL)
    # Pins, directions, rails, nwell and every li1/met1 rectangle must agree with the kit.
    # What we do not write: R90 symmetry; the VNB pwell stub is the pin
    # square only (the kit's reaches 20 nm further up to meet the pwell).
    for d in diffs:
        assert ("SYMMETRY" in d or "pin VNB pwell" in d), d
    assert any("SYMMETRY" in d for d in diffs)  # the comparison does see differences
    text = out.read_text()
    assert "RECT 0.840 1.075 1.390 1.275 ;" in text  # pin A as the kit writes it
    assert "  SIZE 3.220 BY 2.720 ;" in text


def test_deterministic(xor2, tmp_path):
    a = lef.write_lef(xor2, CELL, tmp_path / "a.lef", DIRS).read_bytes()
    b = lef.write_lef(xor2, CELL, tmp_path / "b.lef", DIRS).read_bytes()
    assert a == b


def test_directions_table(xor2, tmp_path):
    text = lef.write_lef(xor2, CELL, tmp_path / "x.lef", dict(DIRS, A="inout")).read_text()
    pin_a = text.split("PIN A\n")[1].split("END A")[0]
    assert "DIRECTION INOUT ;" in pin_a
    pin_x = text.split("PIN X\n")[1].split("END X")[0]
    assert "DIRECTION OUTPUT ;" in pin_x
    # a labelled pin the model does not name is an error, not a guess
    with pytest.raises(ToolError, match="pin X has no direction"):
        lef.write_lef(xor2, CELL, tmp_path / "y.lef", {"A": "input", "B": "input"})


def test_pin_on_shape_passes_then_fails_when_moved(xor2, tmp_path):
    good = lef.write_lef(xor2, CELL, tmp_path / "good.lef", DIRS)
    assert lef.pin_on_shape(good, xor2) == []
    # Move pin A's rectangle 0.5 um up, off its li1 shape.
    moved = tmp_path / "moved.lef"
    moved.write_text(good.read_text().replace("RECT 0.840 1.075 1.390 1.275 ;",
                                              "RECT 0.840 1.575 1.390 1.775 ;"))
    problems = lef.pin_on_shape(moved, xor2)
    assert len(problems) == 1 and "pin A li1" in problems[0]


def test_lef_matches_detects_change(xor2, tmp_path):
    good = lef.write_lef(xor2, CELL, tmp_path / "c.lef", DIRS)
    assert lef.lef_matches(xor2, CELL, good, DIRS) == []
    text = good.read_text()
    edited = tmp_path / "edited.lef"
    edited.write_text(text.replace("RECT 2.845 0.085 3.135 0.920 ;", "RECT 2.845 0.085 3.135 0.900 ;"))
    diffs = lef.lef_matches(xor2, CELL, edited, DIRS)
    assert diffs and "OBS li1" in diffs[0]
    edited.write_text(text.replace("SIZE 3.220 BY 2.720", "SIZE 3.680 BY 2.720"))
    assert any("SIZE" in d for d in lef.lef_matches(xor2, CELL, edited, DIRS))
    edited.write_text(text.replace("  CLASS CORE ;", "  CLASS CORE ;   "))  # formatting only
    assert lef.lef_matches(xor2, CELL, edited, DIRS) == [
        f"{edited}: same content as regenerated but formatting differs"]


def test_bad_input_one_line_and_old_output_kept(xor2, tmp_path):
    out = lef.write_lef(xor2, CELL, tmp_path / "keep.lef", DIRS)
    before = out.read_bytes()
    with pytest.raises(ToolError, match=r"missing\.gds: GDS not found"):
        lef.write_lef(tmp_path / "missing.gds", CELL, out, DIRS)
    bad = tmp_path / "corrupt.gds"
    bad.write_bytes(b"\x00\x06\x00\x02garbage" * 3)
    with pytest.raises(ToolError, match=r"corrupt\.gds: unreadable GDS") as err:
        lef.write_lef(bad, CELL, out, DIRS)
    assert "\n" not in str(err.value)
    with pytest.raises(ToolError, match=r"xor2\.gds: no cell 'nosuchcell'"):
        lef.write_lef(xor2, "nosuchcell", out, DIRS)
    assert out.read_bytes() == before
    assert [p.name for p in tmp_path.iterdir() if p.suffix == ".tmp"] == []


def test_label_off_shape_is_an_error(tmp_path):
    from afslice.tech import layers as L
    ly = db.Layout()
    c = ly.create_cell("lonely")
    c.shapes(ly.layer(*L.PR_BOUNDARY)).insert(db.Box(0, 0, 460, 2720))
    c.shapes(ly.layer(*L.LI1)).insert(db.Box(100, 1000, 300, 1200))
    c.shapes(ly.layer(*L.LI1_LABEL)).insert(db.Text("A", db.Trans(400, 400)))
    gds = tmp_path / "lonely.gds"
    ly.write(str(gds))
    with pytest.raises(ToolError, match="label 'A' on li1 .* touches no li1 shape"):
        lef.write_lef(gds, "lonely", tmp_path / "lonely.lef", {"A": "input"})


# ---- our cell: pins carry the li1 and met1 joined to the labelled li1 through mcon ----

OURS = "af_xnx2_1"
OURS_DIRS = {"A": "input", "B": "input", "X": "output", "XN": "output"}


@pytest.fixture(scope="module")
def xnx2(kit, tmp_path_factory):
    """af_xnx2_1 built from the drawing code at test time (never a committed GDS)."""
    from afslice.cells import af_xnx2_1
    out = tmp_path_factory.mktemp("xnx2") / "af_xnx2_1.gds"
    af_xnx2_1.build().write(str(out))
    return out


def _pin_block(text, pin):
    return text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]


def _layer_rects(block, layer):
    """RECT lines under 'LAYER layer' in one PIN/OBS block."""
    out, cur = [], None
    for line in block.splitlines():
        w = line.split()
        if w and w[0] == "LAYER":
            cur = w[1]
        elif w and w[0] == "RECT" and cur == layer:
            out.append(line)
    return out


def test_our_pins_carry_their_net(xnx2, tmp_path):
    text = lef.write_lef(xnx2, OURS, tmp_path / "x.lef", OURS_DIRS).read_text()
    for pin in ("A", "B", "X", "XN"):
        assert _layer_rects(_pin_block(text, pin), "li1"), pin
    assert _layer_rects(_pin_block(text, "A"), "met1")
    # The rails stay met1-only pins; nothing of a pin net is also listed as OBS.
    assert _layer_rects(_pin_block(text, "VPWR"), "li1") == []
    m = lef.parse_lef(text)[OURS]
    for layer, obs in m["obs"].items():
        for p, pin in m["pins"].items():
            if layer in pin["layers"]:
                assert (obs & pin["layers"][layer]).is_empty(), (p, layer)
    assert "li1" in m["obs"]  # the internal net (BN) is still an obstruction


def test_our_pin_on_shape_passes_then_fails_when_moved(xnx2, tmp_path):
    good = lef.write_lef(xnx2, OURS, tmp_path / "good.lef", OURS_DIRS)
    assert lef.pin_on_shape(good, xnx2) == []
    text = good.read_text()
    first = _layer_rects(_pin_block(text, "A"), "li1")[0]
    x1, y1, x2, y2 = (float(v) for v in first.split()[1:5])
    shifted = first.replace(first.strip(), f"RECT {x1:.3f} {y1 + 1:.3f} {x2:.3f} {y2 + 1:.3f} ;")
    moved = tmp_path / "moved.lef"
    moved.write_text(text.replace(first + "\n", shifted + "\n", 1))
    assert moved.read_text() != text
    problems = lef.pin_on_shape(moved, xnx2)
    assert len(problems) == 1 and "pin A li1" in problems[0], problems


def test_our_lef_matches_fresh(xnx2, tmp_path):
    out = lef.write_lef(xnx2, OURS, tmp_path / "c.lef", OURS_DIRS)
    assert lef.lef_matches(xnx2, OURS, out, OURS_DIRS) == []


def test_two_pins_joined_through_met1_is_an_error(tmp_path):
    from afslice.tech import layers as L
    ly = db.Layout()
    c = ly.create_cell("shorted")
    c.shapes(ly.layer(*L.PR_BOUNDARY)).insert(db.Box(0, 0, 920, 2720))
    for x, name in ((100, "A"), (600, "B")):  # two labelled li1 pads ...
        c.shapes(ly.layer(*L.LI1)).insert(db.Box(x, 1000, x + 200, 1200))
        c.shapes(ly.layer(*L.MCON)).insert(db.Box(x + 15, 1015, x + 185, 1185))
        c.shapes(ly.layer(*L.LI1_LABEL)).insert(db.Text(name, db.Trans(x + 100, 1100)))
    c.shapes(ly.layer(*L.MET1)).insert(db.Box(50, 980, 850, 1220))  # ... joined by one met1 lane
    gds = tmp_path / "shorted.gds"
    ly.write(str(gds))
    with pytest.raises(ToolError, match="carries pins 'A' and 'B'"):
        lef.write_lef(gds, "shorted", tmp_path / "shorted.lef", {"A": "input", "B": "input"})


def test_antenna_areas_equal_the_kits_on_every_kit_cell():
    """ANTENNAGATEAREA / ANTENNADIFFAREA from our connectivity against every pin of the kit
    LEF that carries one. Two pins differ, both explained: diode_2's DIODE, whose junction
    the kit books as gate area too (its ANTENNAGATEAREA equals its ANTENNADIFFAREA, 0.4347,
    and that diff area is ours); and macro_sparecell's LO, a macro of placed kit cells whose
    flattened LO net also carries its children's A/B labels and, through conb_1's poly tie,
    VGND's, so no net is named LO alone (that net's gate area, 1.98, is the kit's)."""
    if not KIT.is_dir():
        pytest.skip("nokit")
    from afslice.views.nets import antenna_areas
    ly = db.Layout()
    ly.read(str(KIT / "gds" / "sky130_fd_sc_hd.gds"))
    want, macro, pin = {}, None, None
    for line in (KIT / "lef" / "sky130_fd_sc_hd.lef").read_text().splitlines():
        w = line.split()
        if w[:1] == ["MACRO"]:
            macro = w[1]
        elif w[:1] == ["PIN"]:
            pin = w[1]
        elif w[:1] and w[0] in ("ANTENNAGATEAREA", "ANTENNADIFFAREA"):
            want.setdefault((macro, pin), {})[w[0]] = float(w[1])
    bad = []
    for (macro, pin), d in sorted(want.items()):
        gate, sd = antenna_areas(ly, ly.cell(macro)).get(pin, (0.0, 0.0))
        if (abs(d.get("ANTENNAGATEAREA", 0) - gate) > 1e-6
                or abs(d.get("ANTENNADIFFAREA", 0) - sd) > 1e-6):
            bad.append(f"{macro}/{pin}")
    assert len(want) > 1500
    assert bad == ["sky130_fd_sc_hd__diode_2/DIODE", "sky130_fd_sc_hd__macro_sparecell/LO"]


def test_library_lef_holds_every_cell_once():
    """views/lef/afslice.lef is the library's LEF (one file, as the kit's): a MACRO for every
    registered cell, no other, each once."""
    from afslice import signoff
    from afslice.cells import CELLS
    text = store.LIBRARY_LEF.read_text()
    assert sorted(lef.parse_lef(text)) == sorted(CELLS)
    assert [l.split()[1] for l in text.splitlines() if l.startswith("MACRO ")] == list(CELLS)
    assert text.startswith("VERSION 5.7 ;") and text.count("END LIBRARY") == 1


def test_library_macro_compared_alone(xnx2, tmp_path):
    """A cell's MACRO is found and compared inside a library file holding other cells; a
    file without it says so; pin_on_shape checks only the macros asked for."""
    one = lef.write_lef(xnx2, OURS, tmp_path / "one.lef", OURS_DIRS).read_text()
    block = lef.macro_block(one, OURS)
    other = block.replace(f"MACRO {OURS}\n", "MACRO af_other_1\n").replace(f"END {OURS}", "END af_other_1")
    lib = tmp_path / "lib.lef"
    lib.write_text("\n".join(lef.HEADER) + "\n" + other + "\n" + block + "\nEND LIBRARY\n")
    assert lef.lef_matches(xnx2, OURS, lib, OURS_DIRS) == []
    assert lef.pin_on_shape(lib, xnx2, macros=[OURS]) == []
    only_other = tmp_path / "other.lef"
    only_other.write_text("\n".join(lef.HEADER) + "\n" + other + "\nEND LIBRARY\n")
    assert lef.lef_matches(xnx2, OURS, only_other, OURS_DIRS) == [f"{only_other}: no MACRO {OURS}"]
    with pytest.raises(ToolError, match=f"no MACRO {OURS}"):
        lef.pin_on_shape(only_other, xnx2, macros=[OURS])


# ---- the sign-off's LEF check one grid step past: a pin or the size moved by 5 nm ---------

STEP = 0.005        # the manufacturing grid
MOVES = {"left": (-STEP, 0), "right": (STEP, 0), "down": (0, -STEP), "up": (0, STEP)}


def _lef_check(monkeypatch, tmp_path, text):
    """signoff.check_lef of af_xnx2_1 against a library LEF holding TEXT."""
    from afslice import signoff
    lib = tmp_path / "afslice.lef"
    lib.write_text(text)
    real = store.paths
    monkeypatch.setattr(store, "paths", lambda cell: dict(real(cell), lef=lib))
    return signoff


@pytest.mark.parametrize("move", sorted(MOVES))
@pytest.mark.parametrize("pin,layer", [("A", "li1"), ("B", "li1"), ("X", "li1"), ("XN", "li1"),
                                       ("A", "met1")])
def test_a_pin_moved_one_grid_step_fails_the_lef_check(drawn, monkeypatch, tmp_path, pin, layer, move):
    """The first RECT of one pin on one layer in a copy of the committed library LEF, moved
    5 nm: the sign-off's LEF check fails and names that pin alone (the other pins, the
    other macro and the unmoved LEF pass: the last is test_signoff's)."""
    from afslice import signoff
    committed = store.LIBRARY_LEF.read_text()
    block = lef.macro_block(committed, OURS)
    rect = _layer_rects(_pin_block(block + "\n", pin), layer)[0]
    x0, y0, x1, y1 = (float(v) for v in rect.split()[1:5])
    dx, dy = MOVES[move]
    moved = rect.replace(rect.strip(), f"RECT {x0 + dx:.3f} {y0 + dy:.3f} {x1 + dx:.3f} {y1 + dy:.3f} ;")
    pin_at = block.index(f"  PIN {pin}\n")
    at = block.index(rect + "\n", pin_at)
    text = committed.replace(block, block[:at] + moved + block[at + len(rect):])
    assert text != committed
    so = _lef_check(monkeypatch, tmp_path, text)
    gds = drawn(OURS)
    (check,) = so.check_lef(OURS, gds)
    assert not check.ok
    diffs = lef.lef_matches(gds, OURS, store.paths(OURS)["lef"], store.directions(OURS))
    assert diffs and all(f"pin {pin} {layer} geometry differs" in d for d in diffs), diffs
    # pin_on_shape sees the move where the rectangle leaves its net's shapes (the pin's
    # committed geometry); one moved along the shape it is part of stays on it, and only
    # the regeneration compare above catches it: the check needs both
    net = lef.parse_lef(committed)[OURS]["pins"][pin]["layers"][layer]
    box = db.Box(*(round(v * 1000) for v in (x0 + dx, y0 + dy, x1 + dx, y1 + dy)))
    leaves = not (db.Region(box) - net).is_empty()
    off = lef.pin_on_shape(store.paths(OURS)["lef"], gds, macros=[OURS])
    assert len(off) == leaves and all(f"pin {pin} {layer} leaves its net's shapes" in o for o in off), off


@pytest.mark.parametrize("size", ["wider", "narrower", "taller", "shorter"])
@pytest.mark.parametrize("cell", list(CELLS))
def test_the_size_one_grid_step_off_fails_the_lef_check(drawn, monkeypatch, tmp_path, cell, size):
    """The macro's SIZE one grid step wider, narrower, taller or shorter than the cell: the
    LEF check fails on SIZE and on the macro no longer fitting its site (a whole number of
    sites wide, as tall as the site: one row's unithd, or the library's double-height site),
    naming nothing else."""
    from afslice import signoff
    from afslice.cells.row import HEIGHT, SITE
    committed = store.LIBRARY_LEF.read_text()
    block = lef.macro_block(committed, cell)
    mod = CELLS[cell]
    rows = getattr(mod, "ROWS", 1)
    site = lef.SITES[rows]
    w, h = mod.width(), rows * HEIGHT
    dw, dh = {"wider": (STEP, 0), "narrower": (-STEP, 0), "taller": (0, STEP), "shorter": (0, -STEP)}[size]
    now, bad = f"{w:.3f} BY {h:.3f}", f"{w + dw:.3f} BY {h + dh:.3f}"
    assert f"  SIZE {now} ;" in block and f"  SITE {site} ;" in block
    so = _lef_check(monkeypatch, tmp_path, committed.replace(block, block.replace(f"SIZE {now}", f"SIZE {bad}")))
    (check,) = so.check_lef(cell, drawn(cell))
    fit = (f"{cell}: SIZE width {w + dw:.3f} is not a whole number of SITE {site}'s {SITE:.3f}" if dw
           else f"{cell}: SIZE height {h + dh:.3f} is not SITE {site}'s {h:.3f}")
    assert not check.ok and check.figure == f"{cell}: SIZE '{now}' vs '{bad}'; {fit}", check.figure


@pytest.mark.parametrize("dx,ok", [(0, True), (5, False)])
def test_label_on_a_shapes_edge_is_its_pin_one_step_off_is_an_error(tmp_path, dx, ok):
    """A label exactly on its li1 shape's edge names that shape; 5 nm beyond it, none."""
    from afslice.tech import layers as L
    ly = db.Layout()
    c = ly.create_cell("edge")
    c.shapes(ly.layer(*L.PR_BOUNDARY)).insert(db.Box(0, 0, 460, 2720))
    c.shapes(ly.layer(*L.LI1)).insert(db.Box(100, 1000, 300, 1200))
    c.shapes(ly.layer(*L.LI1_LABEL)).insert(db.Text("A", db.Trans(300 + dx, 1100)))
    gds = tmp_path / "edge.gds"
    ly.write(str(gds))
    if ok:
        text = lef.write_lef(gds, "edge", tmp_path / "edge.lef", {"A": "input"}).read_text()
        assert "RECT 0.100 1.000 0.300 1.200 ;" in _pin_block(text, "A")
    else:
        with pytest.raises(ToolError, match="label 'A' on li1 .* touches no li1 shape"):
            lef.write_lef(gds, "edge", tmp_path / "edge.lef", {"A": "input"})


def test_a_direction_lef_does_not_know_is_an_error(xor2, tmp_path):
    with pytest.raises(ToolError, match="pin X has unknown direction 'BIDIR'"):
        lef.write_lef(xor2, CELL, tmp_path / "x.lef", dict(DIRS, X="bidir"))


# ---- a double-height cell: the library's own site, and a VGND port per rail ---------------

DBL = [c for c, m in CELLS.items() if getattr(m, "ROWS", 1) == 2]
SITE_TEXT = "\n".join(lef.site_lines("afslice_dbl"))


def test_the_double_height_site_is_the_size_of_the_kits():
    """afslice_dbl: 0.46 x 5.44, CLASS CORE, SYMMETRY Y: the kit tech LEF's unithddbl (read
    from the kit's file here, by the tests' own reading)."""
    if not KIT.is_dir():
        pytest.skip("nokit")
    tlef = (KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef").read_text()
    kit_block = tlef.split("SITE unithddbl\n")[1].split("END unithddbl")[0]
    kit = {l.split()[0]: " ".join(l.replace(";", "").split()[1:]) for l in kit_block.strip().splitlines()}
    assert kit == {"SYMMETRY": "Y", "CLASS": "CORE", "SIZE": "0.46 BY 5.44"}
    assert SITE_TEXT == ("SITE afslice_dbl\n  CLASS CORE ;\n  SYMMETRY Y ;\n"
                         "  SIZE 0.460 BY 5.440 ;\nEND afslice_dbl")


@pytest.mark.parametrize("cell", DBL)
def test_double_height_macro_stands_on_the_librarys_site(cell):
    """The committed library LEF declares the site once, before the macros, and the
    double-height macro stands on it, 5.44 tall; VGND is one PORT per outer rail, VPWR one on
    the middle rail; the single-height macros stay on the kit's unithd."""
    from afslice import signoff
    text = store.LIBRARY_LEF.read_text()
    assert text.count("\nSITE ") == 1 and text.index(SITE_TEXT) < text.index("\nMACRO ")
    block = lef.macro_block(text, cell)
    w = CELLS[cell].width()
    assert "  SITE afslice_dbl ;" in block and f"  SIZE {w:.3f} BY 5.440 ;" in block
    vgnd = _pin_block(block + "\n", "VGND")
    ports = vgnd.split("    PORT\n")[1:]
    assert [_layer_rects(p, "met1") for p in ports] == [
        [f"        RECT 0.000 5.200 {w:.3f} 5.680 ;"], [f"        RECT 0.000 -0.240 {w:.3f} 0.240 ;"]]
    assert _layer_rects(_pin_block(block + "\n", "VPWR"), "met1") == [
        f"        RECT 0.000 2.480 {w:.3f} 2.960 ;"]
    for other in CELLS:
        if other not in DBL:
            assert "  SITE unithd ;" in lef.macro_block(text, other)


# the committed LEF's site declaration changed one way at a time: each is caught
SITE_EDITS = {
    "missing": ("", "no SITE afslice_dbl declared"),
    "taller": (SITE_TEXT.replace("BY 5.440", "BY 5.445"),
               "SITE afslice_dbl: SIZE (0.46, 5.44) vs (0.46, 5.445)"),
    "shorter": (SITE_TEXT.replace("BY 5.440", "BY 5.435"),
                "SITE afslice_dbl: SIZE (0.46, 5.44) vs (0.46, 5.435)"),
    "wider": (SITE_TEXT.replace("0.460 BY", "0.465 BY"),
              "SITE afslice_dbl: SIZE (0.46, 5.44) vs (0.465, 5.44)"),
    "narrower": (SITE_TEXT.replace("0.460 BY", "0.455 BY"),
                 "SITE afslice_dbl: SIZE (0.46, 5.44) vs (0.455, 5.44)"),
    "one row": (SITE_TEXT.replace("BY 5.440", "BY 2.720"),
                "SITE afslice_dbl: SIZE (0.46, 5.44) vs (0.46, 2.72)"),
    "symmetry": (SITE_TEXT.replace("SYMMETRY Y", "SYMMETRY X Y"),
                 "SITE afslice_dbl: SYMMETRY 'Y' vs 'X Y'"),
    "formatting": (SITE_TEXT.replace("  CLASS CORE ;", "  CLASS CORE  ;"),
                   "SITE afslice_dbl same content as the library's but formatting differs"),
}


@pytest.mark.parametrize("edit", sorted(SITE_EDITS))
@pytest.mark.parametrize("cell", DBL)
def test_a_site_missing_or_off_fails_lef_matches(drawn, tmp_path, cell, edit):
    """The committed library LEF with its afslice_dbl declaration removed, one grid step
    taller, shorter, wider or narrower, one row tall, of another symmetry or only formatted
    otherwise: lef_matches fails the double-height macro on the site alone; the single-height
    macros, on the kit's site, still match."""
    from afslice import signoff
    text = store.LIBRARY_LEF.read_text()
    new, said = SITE_EDITS[edit]
    bad = tmp_path / "afslice.lef"
    bad.write_text(text.replace(SITE_TEXT + ("\n" if not new else ""), new))
    assert bad.read_text() != text
    diffs = lef.lef_matches(drawn(cell), cell, bad, store.directions(cell))
    assert len(diffs) == 1 and said in diffs[0], diffs
    assert lef.lef_matches(drawn(cell), cell, store.LIBRARY_LEF, store.directions(cell)) == []
    for other in CELLS:
        if other not in DBL:
            assert lef.lef_matches(drawn(other), other, bad, store.directions(other)) == [], other


PIN_SITE_EDITS = {       # the site as the LEF declares it -> pin_on_shape's problem
    "missing": ("", "SITE afslice_dbl is declared neither in"),
    "one row": (SITE_TEXT.replace("BY 5.440", "BY 2.720"),
                "SIZE height 5.440 is not SITE afslice_dbl's 2.720"),
    "taller": (SITE_TEXT.replace("BY 5.440", "BY 5.445"),
               "SIZE height 5.440 is not SITE afslice_dbl's 5.445"),
    "wider": (SITE_TEXT.replace("0.460 BY", "0.465 BY"),
              "is not a whole number of SITE afslice_dbl's 0.465"),
}


@pytest.mark.parametrize("edit", sorted(PIN_SITE_EDITS))
@pytest.mark.parametrize("cell", DBL)
def test_pin_on_shape_needs_the_macros_site_declared_and_fitting(drawn, tmp_path, cell, edit):
    """pin_on_shape on the committed LEF with afslice_dbl undeclared, one row tall, one grid
    step taller or wider: the double-height macro is named, its pins still on their shapes;
    the committed LEF passes."""
    from afslice import signoff
    text = store.LIBRARY_LEF.read_text()
    assert lef.pin_on_shape(store.LIBRARY_LEF, drawn(cell), macros=[cell]) == []
    new, said = PIN_SITE_EDITS[edit]
    bad = tmp_path / "afslice.lef"
    bad.write_text(text.replace(SITE_TEXT + ("\n" if not new else ""), new))
    problems = lef.pin_on_shape(bad, drawn(cell), macros=[cell])
    assert len(problems) == 1 and problems[0].startswith(f"{cell}: ") and said in problems[0], problems


@pytest.mark.parametrize("cell", DBL)
def test_vgnd_in_one_port_fails_lef_matches(drawn, tmp_path, cell):
    """The two VGND rails written as one PORT (the same rectangles): lef_matches names the
    PORT count."""
    from afslice import signoff
    text = store.LIBRARY_LEF.read_text()
    block = lef.macro_block(text, cell)
    vgnd = _pin_block(block + "\n", "VGND")
    one = vgnd.replace("    END\n    PORT\n      LAYER met1 ;\n", "")
    assert one.count("PORT") == 1 and one != vgnd
    bad = tmp_path / "afslice.lef"
    bad.write_text(text.replace(block, block.replace(vgnd, one)))
    diffs = lef.lef_matches(drawn(cell), cell, bad, store.directions(cell))
    assert diffs == [f"{cell}: pin VGND PORTs 2 vs 1"], diffs


def _openroad_reads(lef_path, rundir):
    """What OpenROAD makes of the kit tech LEF then LEF_PATH: (its log, {macro: (site, width,
    height in dbu, VGND's pins)})."""
    from afslice import tools
    tlef = KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
    rundir.mkdir(parents=True, exist_ok=True)
    (rundir / "read.tcl").write_text(f"""read_lef {tlef}
read_lef {lef_path}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    set s [$m getSite]
    set site [expr {{$s eq "NULL" ? "none" : [$s getName]}}]
    puts "AFM [$m getName] $site [$m getWidth] [$m getHeight] [llength [[$m findMTerm VGND] getMPins]]"
  }}
}}
""")
    log = tools.run(["openroad", "-exit", "-no_init", "read.tcl"], rundir, "read.log")
    found = {}
    for line in log.splitlines():
        if line.startswith("AFM "):
            name, site, w, h, ports = line.split()[1:]
            found[name] = (site, int(w), int(h), int(ports))
    return log, found


def test_openroad_reads_the_library_lef_on_its_sites(kit, tmp_path):
    """OpenROAD reads the kit tech LEF and the committed library LEF without a warning: every
    macro on the site the LEF gives it at its SIZE, a double-height one's VGND two pins. The
    same LEF without the site's declaration makes OpenROAD warn that the macro's site is
    unknown (ODB-0186)."""
    from afslice import signoff
    log, found = _openroad_reads(store.LIBRARY_LEF, tmp_path / "good")
    assert "WARNING" not in log and "ERROR" not in log, log
    assert sorted(found) == sorted(CELLS)
    for cell, mod in CELLS.items():
        rows = getattr(mod, "ROWS", 1)
        assert found[cell] == (lef.SITES[rows], round(mod.width() * 1000), rows * 2720,
                               2 if rows == 2 else 1), cell
    bad = tmp_path / "nosite.lef"
    bad.write_text(store.LIBRARY_LEF.read_text().replace(SITE_TEXT + "\n", ""))
    log, found = _openroad_reads(bad, tmp_path / "bad")
    for cell in DBL:
        assert f"ODB-0186] macro {cell} references unknown site afslice_dbl" in log
        assert found[cell][0] == "none"
