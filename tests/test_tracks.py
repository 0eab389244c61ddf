"""met1 tracks over a cell (afslice.qa.tracks): the kit's met1 numbers, synthetic cells with
boxes on each side of the spacing limit, the kit's xor2_1, and every cell against its report."""
import os
import re
from pathlib import Path

import klayout.db as db
import pytest

from afslice.cells import CELLS
from afslice.qa import tracks
from afslice.qa.tracks import Track, kit_met1, met1_tracks
from afslice.tech import layers as L
from afslice.tools import ToolError

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
TLEF = KIT / "techlef" / "sky130_fd_sc_hd__nom.tlef"
REPORT = Path(__file__).resolve().parents[1] / "reports" / "af_xnx2_1.md"
HEIGHT = 2.72          # the synthetic cells' row: prBoundary 0..W x 0..2.72
RAIL = 0.48            # met1 rails centred on y = 0 and y = HEIGHT
W = 4.6                # 10 sites
NM = 0.001


def tlef_met1(path=TLEF):
    """met1's PITCH, OFFSET, WIDTH and narrow-wire spacing read token by token from the
    tech LEF: a second reading, by other means than the code under test."""
    got, in_met1, in_table = {}, False, False
    for line in path.read_text().splitlines():
        toks = line.split("#")[0].split()
        if toks[:2] == ["LAYER", "met1"]:
            in_met1 = True
        elif toks[:2] == ["END", "met1"]:
            break
        elif in_met1 and toks:
            if toks[0] == "SPACINGTABLE":
                in_table = True
            elif in_table and toks[0] == "WIDTH" and "spacing" not in got:
                assert float(toks[1]) == 0
                got["spacing"] = float(toks[2])
            elif toks[0] in ("PITCH", "OFFSET", "WIDTH") and len(toks) == 3 and toks[2] == ";":
                got[toks[0].lower()] = float(toks[1])
    return got["pitch"], got["offset"], got["width"], got["spacing"]


@pytest.fixture(scope="module")
def m1(kit):
    return tlef_met1()


def track_y(m1, k):
    """Centre of the k-th track above the cell's bottom edge (k = 0: the VGND rail's)."""
    pitch, offset, _, _ = m1
    return offset + k * pitch


def synth(tmp_path, boxes, dx=0.0, dy=0.0, name="t", rows=1, height=None):
    """A synthetic cell: prBoundary 0..W x 0..ROWS x HEIGHT (or 0..HEIGHT um given), 0.48 um
    met1 rails on every row edge and the met1 BOXES (x1, y1, x2, y2 in um, cell
    coordinates), all moved by (dx, dy)."""
    ly = db.Layout()
    ly.dbu = NM
    c = ly.create_cell(name)
    met1 = ly.layer(*L.MET1)
    top = rows * HEIGHT if height is None else height
    c.shapes(ly.layer(*L.PR_BOUNDARY)).insert(db.DBox(dx, dy, dx + W, dy + top))
    for y in (k * HEIGHT for k in range(rows + 1)):
        c.shapes(met1).insert(db.DBox(dx, dy + y - RAIL / 2, dx + W, dy + y + RAIL / 2))
    for x1, y1, x2, y2 in boxes:
        c.shapes(met1).insert(db.DBox(dx + x1, dy + y1, dx + x2, dy + y2))
    out = tmp_path / f"{name}.gds"
    ly.write(str(out))
    return out


def blocked_by_track(gds, name="t"):
    found, width = met1_tracks(gds, name)
    assert width == pytest.approx(W, abs=1e-9)
    return {round(t.y, 3): t.blocked for t in found}


INNER = {1: range(1, 7), 2: [*range(1, 7), *range(9, 15)]}   # inner tracks of 1 and 2 rows


def expect(m1, rows=1, **blocked):
    """Inner tracks (1..6, and 9..14 on two rows) all free but those given as t<k>=length."""
    return {round(track_y(m1, k), 3): pytest.approx(blocked.get(f"t{k}", 0.0), abs=1e-6)
            for k in INNER[rows]}


# ---- the kit's met1 numbers --------------------------------------------------------------

def test_kit_met1_read_from_tech_lef(m1):
    assert kit_met1() == m1
    pitch, offset, width, spacing = m1
    # the second reading found each of the four, and the LEF's met1 rules make sense together
    assert 0 < width < pitch and 0 < spacing < pitch and width + spacing <= pitch
    assert offset < pitch


BAD_LEFS = {
    "binary": b"\x00\xff\xfe LAYER met1\n\x81\x82",
    "no_met1": b"LAYER met2\n  PITCH 0.46 ;\nEND met2\n",
    "no_pitch": b"LAYER met1\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n  SPACINGTABLE\n"
                b"    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14 ;\nEND met1\n",
    "pitch_commented": b"LAYER met1\n  # PITCH 0.34 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n"
                       b"  SPACINGTABLE\n    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14 ;\nEND met1\n",
    "pitch_zero": b"LAYER met1\n  PITCH 0 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n  SPACINGTABLE\n"
                  b"    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14 ;\nEND met1\n",
    "pitch_garbled": b"LAYER met1\n  PITCH 0.3.4 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n"
                     b"  SPACINGTABLE\n    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14 ;\nEND met1\n",
    "no_spacingtable": b"LAYER met1\n  PITCH 0.34 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n"
                       b"  # SPACING 0.14 ;\nEND met1\n",
    "truncated": b"LAYER met1\n  PITCH 0.34 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n  SPACINGTABLE\n",
}
BAD_CAUSE = {
    "binary": "unreadable kit tech LEF", "no_met1": "no LAYER met1", "no_pitch": "no PITCH",
    "pitch_commented": "no PITCH", "pitch_zero": "PITCH 0 is not positive",
    "pitch_garbled": "no PITCH", "no_spacingtable": "no SPACINGTABLE", "truncated": "no LAYER met1",
}
GOOD_LEF = (b"LAYER met1\n  PITCH 0.34 ;\n  OFFSET 0.17 ;\n  WIDTH 0.14 ;\n  SPACINGTABLE\n"
            b"    PARALLELRUNLENGTH 0\n    WIDTH 0 0.14\n    WIDTH 3 0.28 ;\nEND met1\n")


def fake_kit(tmp_path, monkeypatch, content):
    tlef = tmp_path / "libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef"
    if content is not None:
        tlef.parent.mkdir(parents=True)
        tlef.write_bytes(content)
    monkeypatch.setattr(tracks, "pdk_root", lambda: tmp_path)
    return tlef


def one_line_naming(err, path, cause):
    msg = str(err.value)
    assert "\n" not in msg and msg.startswith(f"{path}: ") and cause in msg, msg


def test_kit_met1_missing_tech_lef(tmp_path, monkeypatch):
    tlef = fake_kit(tmp_path, monkeypatch, None)
    with pytest.raises(ToolError) as err:
        kit_met1()
    one_line_naming(err, tlef, "kit tech LEF not found")


@pytest.mark.parametrize("case", sorted(BAD_LEFS))
def test_kit_met1_garbled_tech_lef(tmp_path, monkeypatch, case):
    tlef = fake_kit(tmp_path, monkeypatch, BAD_LEFS[case])
    with pytest.raises(ToolError) as err:
        kit_met1()
    one_line_naming(err, tlef, BAD_CAUSE[case])


def test_kit_met1_fake_good_lef_passes(tmp_path, monkeypatch):
    # the same fake kit with a well-formed met1 reads back (the failures above are the content)
    tlef = fake_kit(tmp_path, monkeypatch, GOOD_LEF)
    assert kit_met1() == tlef_met1(tlef)


def test_met1_tracks_broken_tech_lef(tmp_path, monkeypatch):
    gds = synth(tmp_path, [])
    tlef = fake_kit(tmp_path / "kit", monkeypatch, BAD_LEFS["no_spacingtable"])
    with pytest.raises(ToolError) as err:
        met1_tracks(gds, "t")
    one_line_naming(err, tlef, "no SPACINGTABLE")


def test_met1_tracks_bad_gds(tmp_path):
    with pytest.raises(ToolError) as err:
        met1_tracks(tmp_path / "none.gds", "t")
    one_line_naming(err, tmp_path / "none.gds", "GDS not found")
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds file at all")
    with pytest.raises(ToolError) as err:
        met1_tracks(bad, "t")
    one_line_naming(err, bad, "unreadable GDS")
    gds = synth(tmp_path, [])
    with pytest.raises(ToolError) as err:
        met1_tracks(gds, "other")
    one_line_naming(err, gds, "no cell 'other'")


# ---- synthetic cells ---------------------------------------------------------------------

def test_empty_cell_all_inner_tracks_free(tmp_path, m1):
    found, width = met1_tracks(synth(tmp_path, []), "t")
    assert width == pytest.approx(W, abs=1e-9)
    assert all(isinstance(t, Track) and t.free() and t.blocked == 0 for t in found)
    ys = [t.y for t in found]
    # the six inner tracks, 0.51 .. 2.21 on the kit's grid; the rails' tracks (k = 0 and 7)
    # are not listed
    assert ys == [pytest.approx(track_y(m1, k), abs=1e-9) for k in range(1, 7)]
    assert (ys[0], ys[-1]) == (pytest.approx(0.51), pytest.approx(2.21))
    assert track_y(m1, 0) < RAIL / 2 < ys[0] and ys[-1] < HEIGHT - RAIL / 2 < track_y(m1, 7)
    assert track_y(m1, 8) > HEIGHT


# gap between the box's edge and track 3's wire, in nm from the kit's spacing:
# +5 and 0 keep the track free, 1 nm or 5 nm nearer block it.
GAPS = [(5, False), (0, False), (-1, True), (-5, True)]


@pytest.mark.parametrize("delta,blocks", GAPS)
def test_box_above_a_track(tmp_path, m1, delta, blocks):
    _, _, width, space = m1
    y3 = track_y(m1, 3)
    bottom = y3 + width / 2 + space + delta * NM
    # 0.1 um tall: it runs over track 4's wire itself
    got = blocked_by_track(synth(tmp_path, [(1.0, bottom, 1.5, bottom + 0.1)]))
    length = 0.5 + 2 * space
    assert got == expect(m1, t3=length if blocks else 0, t4=length)


@pytest.mark.parametrize("delta,blocks", GAPS)
def test_box_below_a_track(tmp_path, m1, delta, blocks):
    _, _, width, space = m1
    y3 = track_y(m1, 3)
    top = y3 - width / 2 - space - delta * NM
    got = blocked_by_track(synth(tmp_path, [(2.0, top - 0.1, 2.7, top)]))
    length = 0.7 + 2 * space
    assert got == expect(m1, t3=length if blocks else 0, t2=length)


def both_sides(m1, x_above, x_below):
    """Two 0.1 um tall boxes 5 nm nearer than the spacing to track 3's wire, one above it
    (over x_above = (x1, x2)) and one below it (over x_below); they run over tracks 4 and 2."""
    _, _, width, space = m1
    y3 = track_y(m1, 3)
    above = y3 + width / 2 + space - 5 * NM
    below = y3 - width / 2 - space + 5 * NM
    (a1, a2), (b1, b2) = x_above, x_below
    return [(a1, above, a2, above + 0.1), (b1, below - 0.1, b2, below)]


def test_boxes_above_and_below_over_the_same_x(tmp_path, m1):
    # above 1.0..1.5 and below 1.2..2.0, both 5 nm nearer than the spacing to track 3:
    # it is blocked once over their union (1.0..2.0 grown by the spacing), not twice
    space = m1[3]
    got = blocked_by_track(synth(tmp_path, both_sides(m1, (1.0, 1.5), (1.2, 2.0))))
    assert got == expect(m1, t3=1.0 + 2 * space, t4=0.5 + 2 * space, t2=0.8 + 2 * space)


def test_boxes_above_and_below_apart(tmp_path, m1):
    space = m1[3]
    got = blocked_by_track(synth(tmp_path, both_sides(m1, (1.0, 1.5), (3.0, 3.4))))
    assert got == expect(m1, t3=0.5 + 0.4 + 4 * space, t4=0.5 + 2 * space, t2=0.4 + 2 * space)


def test_boxes_at_the_cell_ends(tmp_path, m1):
    # a box on the left edge and one on the right edge over track 2's wire: each blocks its
    # width plus the spacing on the inner side only (the wire stops at the cell's edges)
    space = m1[3]
    y2 = track_y(m1, 2)
    got = blocked_by_track(synth(tmp_path, [(0.0, y2 - 0.1, 0.3, y2 + 0.1),
                                            (W - 0.2, y2 - 0.1, W, y2 + 0.1)]))
    assert got == expect(m1, t2=0.3 + space + 0.2 + space)
    # 0.1 um in from each edge: the spacing beyond the box still reaches the edge
    got = blocked_by_track(synth(tmp_path, [(0.1, y2 - 0.1, 0.4, y2 + 0.1),
                                            (W - 0.3, y2 - 0.1, W - 0.1, y2 + 0.1)]))
    assert got == expect(m1, t2=0.4 + space + 0.3 + space)


def test_box_blocking_two_tracks(tmp_path, m1):
    # from track 2's centre to track 3's centre: both blocked, tracks 1 and 4 clear
    space = m1[3]
    got = blocked_by_track(synth(tmp_path, [(2.0, track_y(m1, 2), 2.4, track_y(m1, 3))]))
    assert got == expect(m1, t2=0.4 + 2 * space, t3=0.4 + 2 * space)


def test_cell_away_from_the_origin(tmp_path, m1):
    # the same boxes with the whole cell moved: tracks count from the prBoundary's corner
    space = m1[3]
    boxes = both_sides(m1, (1.0, 1.5), (1.2, 2.0)) + [(0.0, track_y(m1, 5) - 0.1, 0.3,
                                                      track_y(m1, 5) + 0.1)]
    want = expect(m1, t3=1.0 + 2 * space, t4=0.5 + 2 * space, t2=0.8 + 2 * space,
                  t5=0.3 + space)
    assert blocked_by_track(synth(tmp_path, boxes)) == want
    for dx, dy in ((12.345, -7.005), (-3.22, 0.1), (0.0, 5.44)):
        got = blocked_by_track(synth(tmp_path, boxes, dx, dy, name="moved"), "moved")
        assert got == want, (dx, dy)


# ---- a double-height cell: a rail on every row edge, the middle VPWR too -----------------

def test_double_height_empty_cell_twelve_inner_tracks(tmp_path, m1):
    """Two rows (rails at 0, 2.72 and 5.44): each row's six inner tracks, the top row's
    measured from the cell's bottom edge; the tracks of the outer rails (k = 0, 15) and
    both of the middle rail's (k = 7 and 8, each 0.17 from it) are not listed."""
    found, _ = met1_tracks(synth(tmp_path, [], rows=2), "t")
    ys = [t.y for t in found]
    assert ys == [pytest.approx(track_y(m1, k), abs=1e-9) for k in INNER[2]]
    assert all(t.free() for t in found)
    assert (ys[5], ys[6]) == (pytest.approx(2.21), pytest.approx(3.23))
    assert track_y(m1, 7) < HEIGHT < track_y(m1, 8) and track_y(m1, 15) < 2 * HEIGHT < track_y(m1, 16)


@pytest.mark.parametrize("delta,blocks", GAPS)
def test_double_height_box_above_a_top_row_track(tmp_path, m1, delta, blocks):
    """Track 9 (3.23, the top row's first) with a box above it at the spacing, 5 nm farther,
    1 or 5 nm nearer: blocked only when nearer; the box runs over track 10; the bottom row's
    tracks and the rest of the top row's stay free."""
    _, _, width, space = m1
    bottom = track_y(m1, 9) + width / 2 + space + delta * NM
    got = blocked_by_track(synth(tmp_path, [(1.0, bottom, 1.5, bottom + 0.1)], rows=2))
    length = 0.5 + 2 * space
    assert got == expect(m1, rows=2, t9=length if blocks else 0, t10=length)


@pytest.mark.parametrize("delta,blocks", GAPS)
def test_double_height_box_next_to_the_middle_rail(tmp_path, m1, delta, blocks):
    """A box standing on the middle VPWR rail, reaching up towards track 9 (3.23) from below:
    at the spacing or 5 nm farther, every inner track is free (the rail and what stands on
    it are counted only as near as they come); 1 or 5 nm nearer, track 9 alone is blocked."""
    _, _, width, space = m1
    top = track_y(m1, 9) - width / 2 - space - delta * NM
    got = blocked_by_track(synth(tmp_path, [(2.0, HEIGHT, 2.7, top)], rows=2))
    assert got == expect(m1, rows=2, t9=0.7 + 2 * space if blocks else 0)


@pytest.mark.parametrize("height", [2 * HEIGHT + 0.005, 2 * HEIGHT - 0.005])
def test_a_boundary_off_whole_rows_is_an_error(tmp_path, height):
    """A boundary one grid step off two rows: which rails it has is not known, so no tracks,
    a one-line error naming the cell."""
    gds = synth(tmp_path, [], rows=2, height=height)
    with pytest.raises(ToolError) as err:
        met1_tracks(gds, "t")
    msg = str(err.value)
    assert "\n" not in msg and msg.startswith(f"t: boundary {height:.3f} um tall is not a whole "
                                               "number of 2.72 um rows"), msg


# ---- real cells --------------------------------------------------------------------------

def test_kit_xor2_1_all_tracks_free(kit, m1):
    found, width = met1_tracks(KIT / "gds" / "sky130_fd_sc_hd.gds", "sky130_fd_sc_hd__xor2_1")
    assert [t.y for t in found] == [pytest.approx(track_y(m1, k), abs=1e-9) for k in range(1, 7)]
    assert all(t.free() for t in found)
    # the width is the kit LEF's SIZE of the cell
    macro = re.search(r"^MACRO sky130_fd_sc_hd__xor2_1\b.*?^\s*SIZE\s+(\S+)\s+BY",
                      (KIT / "lef" / "sky130_fd_sc_hd.lef").read_text(), re.M | re.S)
    assert width == pytest.approx(float(macro.group(1)), abs=1e-9)


def report_tracks(text):
    """(free, total, [(y, blocked um or 0)]) from the report's met1 tracks row."""
    row = re.search(r"^\| met1 tracks free over the cell \| (\d+) of (\d+) inner tracks "
                    r"\(y in um: (.*)\) \|$", text, re.M)
    assert row, f"{REPORT}: no 'met1 tracks free over the cell' row"
    items = []
    for item in row.group(3).split(", "):
        m = re.fullmatch(r"(\d+\.\d\d) (?:free|blocked over (\d+\.\d\d) um)", item)
        assert m, f"{REPORT}: cannot read track {item!r}"
        items.append((float(m.group(1)), float(m.group(2) or 0)))
    return int(row.group(1)), int(row.group(2)), items


def test_report_tracks_parser():
    free, total, items = report_tracks(
        "| met1 tracks free over the cell | 1 of 2 inner tracks "
        "(y in um: 0.51 blocked over 4.09 um, 2.21 free) |\n")
    assert (free, total, items) == (1, 2, [(0.51, 4.09), (2.21, 0.0)])
    with pytest.raises(AssertionError, match="no 'met1 tracks"):
        report_tracks("| Area | 13.76 um² |\n")


def report_problems(found, text):
    """Where the report TEXT's met1 tracks row disagrees with the tracks FOUND over the cell:
    the count, the free count, a track's height or blocked length (beyond the report's
    rounding to 0.01 um) or whether it is free."""
    free, total, items = report_tracks(text)
    bad = []
    if total != len(found):
        bad.append("total")
    if free != sum(t.free() for t in found):
        bad.append("free")
    for (y, blocked), t in zip(items, found):
        if y != round(t.y, 2):
            bad.append(f"{y} height")
        elif (blocked == 0) != t.free():
            bad.append(f"{y} free")
        elif abs(blocked - t.blocked) > 0.005 + 1e-9:
            bad.append(f"{y} blocked")
    return bad


def track_rows(cell, root=REPORT.parents[1]):
    """[(path, text)] of the cell's report (reports/CELL.md, written by `afslice report`) and
    datasheet (docs/CELL.md) that state its met1 tracks row: a cell whose report is its
    circuit's comparison states them in its datasheet."""
    found = []
    for path in (root / "reports" / f"{cell}.md", root / "docs" / f"{cell}.md"):
        if path.is_file() and "| met1 tracks free over the cell |" in path.read_text():
            found.append((path, path.read_text()))
    return found


@pytest.mark.parametrize("cell", list(CELLS))
def test_cell_tracks_match_report(drawn, cell):
    """Every place that states the cell's free met1 tracks (at least one) states them as
    found over its drawing, both rows of a double-height cell included."""
    found, _ = met1_tracks(drawn(cell), cell)
    rows = track_rows(cell)
    assert rows, f"{cell}: neither its report nor its datasheet states its met1 tracks"
    for path, text in rows:
        assert report_problems(found, text) == [], path


def test_track_rows_are_read_from_report_and_datasheet(tmp_path):
    """The row is looked for in the report and in the datasheet; a file without it is not
    a place that states it, and a cell stating it nowhere has none."""
    (tmp_path / "reports").mkdir()
    (tmp_path / "docs").mkdir()
    row = _row([(0.51, 0.0)])
    (tmp_path / "reports" / "af_a_1.md").write_text("# report\n" + row)
    (tmp_path / "docs" / "af_a_1.md").write_text("# datasheet\n")
    (tmp_path / "reports" / "af_b_1.md").write_text("# a circuit's comparison\n")
    (tmp_path / "docs" / "af_b_1.md").write_text("# datasheet\n" + row)
    assert [p.parent.name for p, _ in track_rows("af_a_1", tmp_path)] == ["reports"]
    assert [p.parent.name for p, _ in track_rows("af_b_1", tmp_path)] == ["docs"]
    (tmp_path / "docs" / "af_b_1.md").write_text("# datasheet\n")
    assert track_rows("af_b_1", tmp_path) == []


def _row(items, free=None):
    listed = ", ".join(f"{y:.2f} free" if b == 0 else f"{y:.2f} blocked over {b:.2f} um" for y, b in items)
    free = sum(b == 0 for _, b in items) if free is None else free
    return f"| met1 tracks free over the cell | {free} of {len(items)} inner tracks (y in um: {listed}) |\n"


def test_report_row_one_track_off_is_caught():
    """A report row (lengths printed to 0.01 um) against tracks found: each length within
    half a printed digit passes, 4.665 printed either way being the limit itself; the next
    printed value out, a height 0.01 off, a free track listed blocked, or the free count
    one off is caught, that one alone named."""
    found = [Track(0.51, 4.665), Track(0.85, 0.0), Track(1.19, 1.744)]

    def problems(b051=4.67, y085=0.85, b085=0.0, b119=1.74, free=None):
        return report_problems(found, _row([(0.51, b051), (y085, b085), (1.19, b119)], free))
    assert problems() == [] and problems(b051=4.66) == []
    assert problems(b051=4.68) == ["0.51 blocked"] and problems(b051=4.65) == ["0.51 blocked"]
    assert problems(b119=1.75) == ["1.19 blocked"] and problems(b119=1.73) == ["1.19 blocked"]
    assert problems(y085=0.86) == ["0.86 height"]
    assert problems(b085=0.01) == ["free", "0.85 free"]
    assert problems(free=2) == ["free"]
