"""The characteriser-vs-kit comparison: copies of the kit's own cells pass with ratio 1,
copies damaged just past each gate fail and copies damaged just inside pass."""
import copy
import re

import pytest

from afslice.qa import charvskit as cv
from afslice.tools import ToolError, pdk_root
from afslice.views import liberty

XOR, XNOR, MUX, FA = (f"sky130_fd_sc_hd__{c}" for c in ("xor2_1", "xnor2_1", "mux2_1", "fa_1"))
CELLS = [XOR, XNOR, MUX, FA]
EPS = 1e-6  # far above float rounding of the ratios (1e-16), far below any real deviation


@pytest.fixture(scope="module")
def kit_lib(kit):
    return pdk_root() / "libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"


@pytest.fixture(scope="module")
def small_kit(kit_lib, tmp_path_factory):
    """The kit's header and four cells cut out of its text (a 13 MB file read per test
    would make the suite slow); the damage tests compare against this cut."""
    out = tmp_path_factory.mktemp("kit") / "kit4.lib"
    out.write_text(liberty._cell_blocks(kit_lib.read_text(), kit_lib, CELLS))
    return out


@pytest.fixture(scope="module")
def kit_tree(small_kit):
    return liberty.parse_liberty(small_kit)


def dump(g, ind=""):
    """Liberty text of a parsed Group (every value quoted; the parser takes that)."""
    q = lambda v: '"' + v + '"'  # noqa: E731
    lines = [f"{ind}{g.kind} ({', '.join(q(a) for a in g.args)}) {{"]
    for k, v in g.attrs.items():
        lines.append(f"{ind}  {k}({', '.join(q(x) for x in v)});" if isinstance(v, list)
                     else f"{ind}  {k} : {q(v)};")
    for s in g.groups:
        lines += dump(s, ind + "  ")
    return lines + [ind + "}"]


def ours(tmp_path, tree, name="ours.lib"):
    out = tmp_path / name
    out.write_text("\n".join(dump(tree)) + "\n")
    return out


def cell_of(tree, cell):
    return tree.find("cell", cell)[0]


def group(tree, cell, pin, kind, related, sense=None):
    (g,) = [g for g in cell_of(tree, cell).find("pin", pin)[0].find(kind)
            if g.attrs.get("related_pin") == related
            and (sense is None or g.attrs.get("timing_sense") == sense)]
    return g


def scale(table, factor, points=None):
    """Multiply the table's values at POINTS [(i, j)] (all when None) by FACTOR."""
    rows = [liberty.numbers(r) for r in table.attrs["values"]]
    for i, r in enumerate(rows):
        for j, _ in enumerate(r):
            if points is None or (i, j) in points:
                r[j] *= factor
    table.attrs["values"] = [", ".join(repr(v) for v in r) for r in rows]


def damaged(kit_tree, edit):
    tree = copy.deepcopy(kit_tree)
    edit(tree)
    return tree


def run(tmp_path, small_kit, tree, cells=CELLS):
    return cv.compare(ours(tmp_path, tree), small_kit, cells)


# ---------------------------------------------------------------- identical copies

def test_text_copy_of_kit_passes_with_ratio_one(tmp_path, kit_lib, small_kit):
    c = cv.compare(small_kit, kit_lib, CELLS)
    assert c.ok, c.failures
    kinds = cv.TIMING + cv.POWER + ("capacitance", "leakage")
    assert [(r.cell, r.kind) for r in c.rows] == [(x, k) for x in CELLS for k in kinds]
    for r in c.rows:
        assert r.points and r.median == 1.0 and r.worst[0] == 1.0, (r.cell, r.kind)
        assert all(r.gates.values())
    assert c.row(XOR, "cell_rise").gates == {"point": True, "median": True}
    assert len(c.row(XOR, "cell_rise").points) == 4 * 49          # 2 pins x 2 senses
    assert len(c.row(XOR, "rise_power").points) == 2 * 7 * 4      # load index 3..6
    assert c.row(XOR, "rise_power").gates == {"power": True}
    assert c.row(FA, "rise_power").gates == {} and not c.row(FA, "rise_power").gated


def test_rewritten_copy_passes(tmp_path, small_kit, kit_tree):
    # the writer the damage tests use changes nothing by itself
    assert run(tmp_path, small_kit, kit_tree).ok


# ---------------------------------------------------------------- the point gate

# ours = kit x FACTOR, so ours/kit = FACTOR and the reported kit/ours = 1/FACTOR.
POINT_CASES = [(1.30, True), (1.30 - EPS, True), (1.30 + EPS, False),
               (0.70, True), (0.70 + EPS, True), (0.70 - EPS, False),
               # kit/ours just past 1.30 is ours/kit = 0.769: inside the gate
               (1 / (1.30 + EPS), True),
               # kit/ours just inside 0.70 is ours/kit = 1.43: outside it
               (1 / (0.70 + EPS), False)]


@pytest.mark.parametrize("table", cv.TIMING)
@pytest.mark.parametrize("factor,passes", POINT_CASES)
def test_point_gate(tmp_path, small_kit, kit_tree, table, factor, passes):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, MUX, "X", "timing", "S", "negative_unate").find(table)[0], factor, [(2, 5)]))
    c = run(tmp_path, small_kit, tree, [MUX])
    row = c.row(MUX, table)
    assert row.worst == (pytest.approx(1 / factor), "S->X negative_unate [2][5]")
    assert row.gates["median"]
    assert row.gates["point"] is passes and c.ok is passes
    if not passes:
        (msg,) = c.failures
        assert all(w in msg for w in (MUX, table, "S->X negative_unate", "[2][5]"))


def test_worst_is_farthest_as_the_gate_measures(tmp_path, small_kit, kit_tree):
    # ours/kit 0.76 is kit/ours 1.316 (farther from 1 in kit/ours) but only 0.24 out;
    # ours/kit 1.28 is kit/ours 0.781 and 0.28 out: the worst
    def edit(t):
        tab = group(t, XOR, "X", "timing", "A", "positive_unate").find("cell_rise")[0]
        scale(tab, 0.76, [(1, 1)])
        scale(tab, 1.28, [(4, 2)])
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [XOR])
    assert c.ok
    assert c.row(XOR, "cell_rise").worst == (pytest.approx(1 / 1.28),
                                             "A->X positive_unate [4][2]")


def test_point_of_opposite_sign_fails(tmp_path, small_kit, kit_tree):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, XOR, "X", "timing", "A", "positive_unate").find("cell_fall")[0], -1, [(0, 0)]))
    assert not run(tmp_path, small_kit, tree, [XOR]).row(XOR, "cell_fall").gates["point"]


# ---------------------------------------------------------------- the median gate

# The whole 7x7 table moves: every point stays inside the point gate, the median decides.
# One table of one cell, each timing table type in turn, all four cells compared.
@pytest.mark.parametrize("factor,passes", [(1.25 - EPS, True), (1.25 + EPS, False),
                                           (0.75 + EPS, True), (0.75 - EPS, False)])
@pytest.mark.parametrize("table", cv.TIMING)
def test_median_gate(tmp_path, small_kit, kit_tree, table, factor, passes):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, XOR, "X", "timing", "B", "negative_unate").find(table)[0], factor))
    c = run(tmp_path, small_kit, tree)
    row = c.row(XOR, table)
    assert row.gates["point"]
    assert row.gates["median"] is passes and c.ok is passes
    if not passes:
        (msg,) = c.failures
        assert msg.startswith(f"{XOR} {table} B->X negative_unate: median")


def _first_group(tree, cell, table):
    """(output, related pin, sense or None) of CELL's first output group holding TABLE."""
    for pin in cell_of(tree, cell).find("pin"):
        if pin.attrs.get("direction") != "output":
            continue
        for kind in ("timing", "internal_power"):
            for g in pin.find(kind):
                if g.find(table):
                    return pin.args[0], g.attrs["related_pin"], g.attrs.get("timing_sense")
    raise AssertionError((cell, table))


@pytest.mark.parametrize("table", cv.TIMING + cv.POWER)
@pytest.mark.parametrize("cell", CELLS)
def test_one_point_past_its_gate_among_all_cells(tmp_path, small_kit, kit_tree, cell, table):
    """All four cells compared, one point ([2][5]: gated for power too) of one table of one
    cell just past its gate, 1.30 + 1e-6 and 0.70 - 1e-6 x the kit's: that point alone
    fails, every other point of every cell passes; fa_1's internal power (two outputs) is
    reported, not gated."""
    o, rel, sense = _first_group(kit_tree, cell, table)
    kind = "timing" if table in cv.TIMING else "internal_power"
    for factor in (1.30 + EPS, 0.70 - EPS):
        tree = damaged(kit_tree, lambda t: scale(group(t, cell, o, kind, rel, sense).find(table)[0],
                                                 factor, [(2, 5)]))
        c = run(tmp_path, small_kit, tree)
        if table in cv.POWER and cell == FA:
            assert c.ok, c.failures
            continue
        (msg,) = c.failures
        assert msg.startswith(f"{cell} {table} {rel}->{o}") and "[2][5]" in msg, msg


# ---------------------------------------------------------------- the power gate

@pytest.mark.parametrize("i,j,factor,passes", [
    (2, 3, 1.30 - EPS, True), (2, 3, 1.30 + EPS, False),
    (2, 3, 0.70 + EPS, True), (2, 3, 0.70 - EPS, False),
    (5, 6, 1.30 + EPS, False), (5, 6, 0.70 - EPS, False),
    # below the middle load power is not gated, however far off
    (2, 2, 1.30 + EPS, True), (2, 2, 0.70 - EPS, True), (6, 0, 5.0, True)])
@pytest.mark.parametrize("kind", cv.POWER)
def test_power_gate(tmp_path, small_kit, kit_tree, i, j, factor, passes, kind):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, XOR, "X", "internal_power", "B").find(kind)[0], factor, [(i, j)]))
    c = run(tmp_path, small_kit, tree, [XOR])
    assert c.row(XOR, kind).gates["power"] is passes and c.ok is passes
    if not passes:
        (msg,) = c.failures
        assert all(w in msg for w in (XOR, kind, "B->X", f"[{i}][{j}]"))


def test_power_of_two_output_cell_is_reported_not_gated(tmp_path, small_kit, kit_tree):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, FA, "SUM", "internal_power", "CIN").find("rise_power")[0], 2.0, [(3, 4)]))
    c = run(tmp_path, small_kit, tree, [FA])
    assert c.ok, c.failures
    assert c.row(FA, "rise_power").worst == (pytest.approx(0.5), "CIN->SUM [3][4]")


# ---------------------------------------------------------------- structure

def test_missing_arc_fails(tmp_path, small_kit, kit_tree):
    def edit(t):
        x = cell_of(t, MUX).find("pin", "X")[0]
        x.groups.remove(group(t, MUX, "X", "timing", "S", "negative_unate"))
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX])
    assert c.failures == [f"{MUX}: arc X/S/negative_unate only in kit"]


def test_flipped_sense_fails(tmp_path, small_kit, kit_tree):
    def edit(t):
        g = group(t, MUX, "X", "timing", "A0", "positive_unate")
        g.attrs["timing_sense"] = "negative_unate"
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX])
    assert sorted(c.failures) == [f"{MUX}: arc X/A0/negative_unate only in ours",
                                  f"{MUX}: arc X/A0/positive_unate only in kit"]


def test_pins_must_match(tmp_path, small_kit, kit_tree):
    def edit(t):
        c = cell_of(t, MUX)
        c.groups.remove(c.find("pin", "A1")[0])
        x2 = copy.deepcopy(c.find("pin", "X")[0])
        x2.args = ["X2"]
        c.groups.append(x2)
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX])
    assert f"{MUX}: inputs ['A0', 'S'], kit ['A0', 'A1', 'S']" in c.failures
    assert f"{MUX}: outputs ['X', 'X2'], kit ['X']" in c.failures
    assert "no state A0&A1&S in ours" in c.row(MUX, "leakage").note


def test_missing_tables_fail(tmp_path, small_kit, kit_tree):
    def edit(t):
        x = cell_of(t, XOR).find("pin", "X")[0]
        g = group(t, XOR, "X", "timing", "B", "positive_unate")
        g.groups.remove(g.find("fall_transition")[0])
        x.groups = [g for g in x.groups if g.kind != "timing" or g.attrs["related_pin"] == "B"]
        x.groups.remove(group(t, XOR, "X", "internal_power", "B"))
        x.groups.remove(group(t, XOR, "X", "internal_power", "A"))
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [XOR])
    assert f"{XOR} B->X positive_unate: no fall_transition table in ours" in c.failures
    assert f"{XOR} rise_power: no point compared" in c.failures
    assert c.row(XOR, "cell_rise").ok and not c.row(XOR, "fall_transition").ok


def test_missing_internal_power_fails(tmp_path, small_kit, kit_tree):
    def edit(t):
        x = cell_of(t, XOR).find("pin", "X")[0]
        x.groups.remove(group(t, XOR, "X", "internal_power", "A"))
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [XOR])
    assert c.failures == [f"{XOR}: internal_power X/A only in kit"]


@pytest.mark.parametrize("function,passes", [
    ("(!A&!B) | (A&B)", True), ("(A^B)'", True), ("A' B' + A B", True), ("!(A^B)", True),
    ("(A&!B) | (!A&B)", False), ("A&B", False), ("!A", False)])
def test_function_by_truth_table(tmp_path, small_kit, kit_tree, function, passes):
    # xnor2_1's Y spelt other ways passes; xor2's function swapped in fails
    tree = damaged(kit_tree, lambda t: cell_of(t, XNOR).find("pin", "Y")[0].attrs.update(
        function=function))
    c = run(tmp_path, small_kit, tree, [XNOR])
    assert c.ok is passes, c.failures
    if not passes:
        assert c.failures == [f"{XNOR} Y: function {function!r} is not the kit's "
                              "'(!A&!B) | (A&B)'"]


def test_truth_precedence():
    ins = ["A", "B", "C"]
    t = lambda e: cv.truth(e, ins, "f")  # noqa: E731
    assert t("A^B&C") == t("(A^B)&C") != t("A^(B&C)")   # Liberty: ^ before &
    assert t("A&B|C") == t("(A&B)|C") != t("A&(B|C)")
    assert t("A'B") == t("!A&B") and t("A B") == t("A*B") and t("A+B") == t("A|B")
    assert t("!!A") == t("A") and t("1") == (1,) * 8 and t("0") == (0,) * 8
    for bad in ("A&", "A&D", "(A", "A)", "A$B", ""):
        with pytest.raises(ToolError, match="^f: "):
            t(bad)


@pytest.mark.parametrize("rel,passes", [(0.5e-5, True), (2e-5, False), (0.5, False)])
def test_index_gate(tmp_path, small_kit, kit_tree, rel, passes):
    def edit(t):
        tab = group(t, MUX, "X", "timing", "A1", "positive_unate").find("cell_fall")[0]
        idx = liberty.numbers(tab.attrs["index_2"][0])
        idx[4] *= 1 + rel
        tab.attrs["index_2"] = [", ".join(repr(v) for v in idx)]
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX])
    assert c.ok is passes
    if not passes:
        (msg,) = c.failures
        assert "cell_fall A1->X positive_unate: indices differ" in msg


def test_kit_rounding_of_its_own_index_passes(tmp_path, small_kit, kit_tree):
    # ours may write the timing index (0.1224740) in power tables (kit: 0.1224745)
    def edit(t):
        tim = group(t, MUX, "X", "timing", "S", "positive_unate").find("cell_rise")[0]
        pw = group(t, MUX, "X", "internal_power", "S").find("rise_power")[0]
        assert pw.attrs["index_1"] != tim.attrs["index_1"]
        pw.attrs.update(index_1=tim.attrs["index_1"], index_2=tim.attrs["index_2"])
    assert run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX]).ok


def test_three_point_table_fails(tmp_path, small_kit, kit_tree):
    def edit(t):
        tab = group(t, XOR, "X", "timing", "A", "negative_unate").find("cell_rise")[0]
        for k in ("index_1", "index_2"):
            tab.attrs[k] = [", ".join(tab.attrs[k][0].split(", ")[::3])]
        tab.attrs["values"] = [", ".join(r.split(", ")[::3]) for r in tab.attrs["values"][::3]]
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [XOR])
    assert not c.ok and "indices differ" in c.failures[0]


@pytest.mark.parametrize("attr,value", [("slew_lower_threshold_pct_rise", "10.0"),
                                        ("output_threshold_pct_fall", "40.0"),
                                        ("time_unit", "1ps"),
                                        ("capacitive_load_unit", ["1.0", "ff"])])
def test_library_conventions(tmp_path, small_kit, kit_tree, attr, value):
    c = run(tmp_path, small_kit, damaged(kit_tree, lambda t: t.attrs.update({attr: value})))
    assert c.failures == [f"library {attr}: ours {value!r}, kit {kit_tree.attrs[attr]!r}"]


# ---------------------------------------------------------------- reported, not gated

def test_leakage_and_capacitance_reported_not_gated(tmp_path, small_kit, kit_tree):
    def edit(t):
        c = cell_of(t, MUX)
        for lp in c.find("leakage_power"):   # x10, and `when` spelt in another order
            lp.attrs["value"] = repr(float(lp.attrs["value"]) * 10)
            lp.attrs["when"] = " & ".join(reversed(lp.attrs["when"].split("&")))
        c.attrs["cell_leakage_power"] = repr(float(c.attrs["cell_leakage_power"]) * 10)
        c.find("pin", "S")[0].attrs["rise_capacitance"] = "0.0070400000"
    c = run(tmp_path, small_kit, damaged(kit_tree, edit), [MUX])
    assert c.ok, c.failures
    leak = c.row(MUX, "leakage")
    assert len(leak.points) == 8 and leak.median == pytest.approx(0.1)
    assert "cell_leakage_power kit/ours 0.1" in leak.note
    assert c.row(MUX, "capacitance").worst == (pytest.approx(0.5), "S rise")


# ---------------------------------------------------------------- report

def test_report_rows(tmp_path, small_kit, kit_tree):
    tree = damaged(kit_tree, lambda t: scale(
        group(t, XOR, "X", "timing", "A", "positive_unate").find("cell_rise")[0], 2.0, [(1, 1)]))
    c = run(tmp_path, small_kit, tree)
    out = cv.write_report(c, tmp_path / "reports/characteriser_vs_kit.md", ["Run: test."])
    text = out.read_text()
    assert "Run: test." in text and "**Verdict: FAIL** (1 failures)" in text
    for cell in CELLS:
        for kind in cv.TIMING + cv.POWER + ("capacitance", "leakage"):
            assert len(re.findall(rf"^\| {cell} \| {kind} \|", text, re.M)) == 1, (cell, kind)
    assert re.search(rf"^\| {XOR} \| cell_rise \| 196 \| 1.000 \| 0.500 \(A->X positive_unate "
                     r"\[1\]\[1\]\) \| .* \| point FAIL, median pass \| FAIL \|$", text, re.M)
    assert f"- {c.failures[0]}" in text
    assert not list(out.parent.glob("*.tmp"))


# ---------------------------------------------------------------- bad input

def test_missing_cell_in_ours_names_file(tmp_path, small_kit, kit_tree):
    tree = damaged(kit_tree, lambda t: t.groups.remove(cell_of(t, FA)))
    path = ours(tmp_path, tree)
    with pytest.raises(ToolError, match=rf"^{re.escape(str(path))}: no cell {FA}"):
        cv.compare(path, small_kit, CELLS)


def test_missing_cell_in_kit_names_file(tmp_path, kit_lib, kit_tree):
    tree = damaged(kit_tree, lambda t: cell_of(t, XOR).args.__setitem__(0, "nokit__xor2_1"))
    with pytest.raises(ToolError, match=rf"^{re.escape(str(kit_lib))}: no cell nokit__xor2_1"):
        cv.compare(ours(tmp_path, tree), kit_lib, ["nokit__xor2_1"])


@pytest.mark.parametrize("how", ["truncated", "bad number", "bad function", "no values",
                                 "ragged table", "two arcs"])
def test_corrupt_ours_names_file(tmp_path, small_kit, kit_tree, how):
    def edit(t):
        tab = group(t, XOR, "X", "timing", "A", "positive_unate").find("cell_rise")[0]
        if how == "bad number":
            tab.attrs["values"][2] = tab.attrs["values"][2].replace("0.", "O.", 1)
        elif how == "bad function":
            cell_of(t, XOR).find("pin", "X")[0].attrs["function"] = "(A&!B | C"
        elif how == "no values":
            del tab.attrs["values"]
        elif how == "ragged table":
            tab.attrs["values"][3] += ", 0.5"
        elif how == "two arcs":
            group(t, XOR, "X", "timing", "A", "negative_unate").attrs["timing_sense"] = \
                "positive_unate"
    path = ours(tmp_path, damaged(kit_tree, edit))
    if how == "truncated":
        path.write_text(path.read_text()[: len(path.read_text()) // 2])
    with pytest.raises(ToolError, match=rf"^{re.escape(str(path))}: "):
        cv.compare(path, small_kit, CELLS)


# ---------------------------------------------------------------- the real run (slow)

ROOT = cv.ROOT


@pytest.fixture(scope="module")
def kit_run(kit, tmp_path_factory):
    """The four kit cells extracted and characterised at tt, as `afslice kitchar` does
    (about 75 s on 8 cores), compared with the kit's Liberty, the report in tmp."""
    d = tmp_path_factory.mktemp("kitchar")
    return cv.run(d, out=d / "report.md"), d / "report.md"


def test_kit_cells_same_arcs_senses_conventions_and_timing(kit_run):
    """Everything but internal power: the library conventions, pins, functions, arcs and
    senses, the kit's indices, every delay and transition within 30 % and every table's
    median within 25 %."""
    c, _ = kit_run
    in_rows = {f for r in c.rows for f in r.failures}
    assert not [f for f in c.failures if f not in in_rows]
    bad = [r for r in c.rows if r.kind in cv.TIMING and not r.ok]
    assert not bad, [f for r in bad for f in r.failures][:10]


def _unmet_power(text):
    """{(cell, table): (failing, points)} as the kit-power row of UNMET.md's TEXT states
    them, and its total (failing, points)."""
    row = next((l for l in text.splitlines() if "characteriser_vs_kit" in l), "")
    tables = {(c, t): (int(a), int(b)) for c, t, a, b in
              re.findall(r"(\w+_\d) (rise_power|fall_power) (\d+)/(\d+)", row)}
    total = re.search(r"(\d+) of (\d+) points outside", row)
    return tables, tuple(map(int, total.groups())) if total else None


def kit_power_listing(rows, unmet):
    """What UNMET.md's text UNMET states otherwise than the comparison's ROWS: each gated
    internal-power table that fails, with its count of failing points of all (none that
    passes), and the total."""
    gated = [r for r in rows if r.kind in cv.POWER and r.gated]
    failing = {(r.cell.removeprefix("sky130_fd_sc_hd__"), r.kind): (len(r.failures), len(r.points))
               for r in gated if not r.ok}
    tables, total = _unmet_power(unmet)
    out = [f"{k}: the run {failing.get(k)}, UNMET.md {tables.get(k)}"
           for k in sorted(failing.keys() | tables.keys()) if failing.get(k) != tables.get(k)]
    want = (sum(len(r.failures) for r in gated), sum(len(r.points) for r in gated))
    if failing and total != want:
        out.append(f"total: the run {want}, UNMET.md {total}")
    return out


def test_kit_internal_power_gate_or_listed_unmet(kit_run):
    """A single-output kit cell's internal power table that fails the 30 % gate is named
    in UNMET.md's row for it with its count of failing points, UNMET.md names no table
    that passes, and its total is the run's."""
    c, _ = kit_run
    assert not kit_power_listing(c.rows, (ROOT / "UNMET.md").read_text())


def test_kit_power_listing_one_table_off():
    """The listing's one-of-many: three gated tables, two failing and listed as they are;
    one count one off, a failing table left out, a passing one listed or the total one
    off is that one problem."""
    def row(cell, kind, failing, points=56):
        return cv.Row(f"sky130_fd_sc_hd__{cell}", kind, True, points=[None] * points,
                      failures=["f"] * failing)
    rows = [row("xor2_1", "fall_power", 28), row("xnor2_1", "rise_power", 13),
            row("mux2_1", "rise_power", 0, 84), row("fa_1", "rise_power", 0)]
    rows[-1].gated = False
    line = ("| Kit cells' internal power (reports/characteriser_vs_kit.md) | 30 % | {} of 196 "
            "points outside: {} | 6 |")
    ok = line.format(41, "xor2_1 fall_power 28/56, xnor2_1 rise_power 13/56")
    assert kit_power_listing(rows, ok) == []
    for bad in (line.format(41, "xor2_1 fall_power 27/56, xnor2_1 rise_power 13/56"),
                line.format(41, "xor2_1 fall_power 28/56"),
                line.format(41, "xor2_1 fall_power 28/56, xnor2_1 rise_power 13/56, "
                                "mux2_1 rise_power 0/84"),
                line.format(42, "xor2_1 fall_power 28/56, xnor2_1 rise_power 13/56")):
        assert len(kit_power_listing(rows, bad)) == 1, bad


def _rows(path):
    return [l.split("|")[1:-1] for l in path.read_text().splitlines() if l.startswith("| sky130")]


NUM, WHERE = re.compile(r"-?\d+\.\d+"), re.compile(r"\([^)]*\)")


def report_differences(a, b):
    """What the report rows A (a new run's) do not share with B (the committed ones):
    every word, every verdict and the shape of each row the same, every ratio within 1 %
    or 0.001 (where the worst point sits may move between points of equal ratio: its
    place is not compared)."""
    if len(a) != len(b) or not a:
        return [f"{len(a)} rows against {len(b)}"]
    out = []
    for ra, rb in zip(a, b):
        ra, rb = "|".join(WHERE.sub("", x) for x in ra), "|".join(WHERE.sub("", x) for x in rb)
        if NUM.sub("#", ra) != NUM.sub("#", rb):
            out.append(f"{ra} against {rb}")
            continue
        out += [f"{x} against {y} in {rb}" for x, y in zip(NUM.findall(ra), NUM.findall(rb))
                if abs(float(x) - float(y)) > max(0.01 * abs(float(y)), 0.001)]
    return out


def test_committed_report_regenerates(kit_run):
    """Every ratio of reports/characteriser_vs_kit.md within 1 % (or 0.001) of the run's,
    every word the same."""
    _, new = kit_run
    bad = report_differences(_rows(new), _rows(cv.REPORT))
    assert not bad, bad[:10]


def test_report_comparison_limits():
    """report_differences at its edges on the committed report: one ratio of one row off by
    0.99 % passes and 1.01 % fails, up and down; one under 0.1 (where 0.001 is more than
    1 %) off by 0.00099 passes and 0.00101 fails; a verdict turned, a row lost, and a
    worst point that moved (only its place) are what they are. That ratio alone is named."""
    rows = _rows(cv.REPORT)

    def moved(base, new):
        """BASE with its first ratio column's first number set to NEW(its value)."""
        out = [list(r) for r in base]
        k, c = next((k, c) for k, r in enumerate(out) for c, x in enumerate(r)
                    if NUM.fullmatch(x.strip()))
        out[k][c] = f" {new(float(out[k][c])):.6f} "
        return out, out[k][c].strip()
    assert report_differences(rows, rows) == []
    # the report's ratios are all over 0.1: the 0.001 regime on a row made to hold 0.05
    small, _ = moved(rows, lambda v: 0.05)
    for base, steps in ((rows, lambda v: (0.0099 * abs(v), 0.0101 * abs(v))),
                        (small, lambda v: (0.00099, 0.00101))):
        for sign in (1, -1):
            for n, fails in ((0, False), (1, True)):
                new, text = moved(base, lambda v: v + sign * steps(v)[n])
                bad = report_differences(new, base)
                assert len(bad) == fails and all(b.startswith(text) for b in bad), (text, bad)
    turned = [[x.replace(" pass ", " FAIL ") if c == len(r) - 1 else x for c, x in enumerate(r)]
              if k == 0 else r for k, r in enumerate(rows)]
    assert len(report_differences(turned, rows)) == 1
    assert report_differences(rows[:-1], rows)
    where = [[re.sub(r"\[\d\]\[\d\]", "[0][0]", x) for x in r] for r in rows]
    assert report_differences(where, rows) == []
