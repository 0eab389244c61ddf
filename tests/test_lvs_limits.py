"""The LVS gate at its limits (tools/netgen.py): netgen's device property tolerance, just
inside and just past, up and down, on one device of ten; and verdict() on planted copies
of netgen's real report for af_xnx2_1, each term of the verdict alone: bad nets, bad
devices, property errors, pins, device and net counts, the failure lines and the unique
match line, in the top circuit or in one of the others. The devices' sizes, which netgen
holds only within that tolerance, compared exactly (netgen.size_differences): one device
of many one grid step wider, narrower, longer or shorter is named alone, through the
sign-off's LVS check too; the netlists' forms of a number read alike."""
import copy
import json
import re

import pytest

from afslice import signoff as so, store
from afslice.cells import CELLS, af_xnx2_1 as xnx
from afslice.tools import ToolError, magic, netgen, pdk_root

CELL = xnx.NAME


def kit_tolerance():
    """netgen's relative W and L tolerance for the kit's MOSFETs, from the kit's setup file
    (the block that lists sky130_fd_pr__nfet_01v8)."""
    text = (pdk_root() / "libs.tech/netgen/sky130A_setup.tcl").read_text()
    at = text.index("lappend devices sky130_fd_pr__nfet_01v8\n")
    m = re.compile(r"tolerance \{w ([0-9.]+)\} \{l ([0-9.]+)\}").search(text, at)
    return float(m.group(1)), float(m.group(2))


@pytest.fixture(scope="module")
def work(kit, tmp_path_factory):
    return tmp_path_factory.mktemp("lvs_limits")


@pytest.fixture(scope="module")
def layout(work):
    """af_xnx2_1 drawn and extracted once for the module."""
    return magic.extract(xnx.build().write(work / f"{CELL}.gds"), CELL, work / "ext")


@pytest.fixture(scope="module")
def good(work, layout):
    """The run folder of netgen's report on the intact cell against its hand schematic."""
    r = netgen.lvs(layout, CELL, store.paths(CELL)["schematic"], CELL, work / "good")
    assert r.match, r.problems
    return work / "good"


# ---- the property tolerance: real netgen runs, one device's W or L moved -----------------

DEVICE = {"w": ("XPI", 0.825), "l": ("XNF", 0.15)}


def schematic_with(cell, name, prop, change, out):
    """A copy of CELL's hand schematic at OUT in which device NAME's PROP (w or l), a plain
    number of um, reads CHANGE(that number); every other line as committed. Returns OUT and
    the number as committed."""
    text = store.paths(cell)["schematic"].read_text()
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    was = float(re.search(rf" {prop}=([0-9.]+)(?:\s|$)", line).group(1))
    new = re.sub(rf" {prop}=\S+", f" {prop}={change(was)}", line)
    assert new != line
    out.write_text(text.replace(line, new))
    return out, was


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("factor,ok", [(+0.9, True), (+1.1, False), (-0.9, True), (-1.1, False)])
def test_one_device_just_inside_or_past_the_tolerance(work, layout, prop, factor, ok):
    """XPI's W (0.825) or XNF's L (0.15) in a copy of the schematic, 0.9 or 1.1 times the
    kit's tolerance (1 %) above or below: inside matches, past fails on property errors
    alone. The nine other devices are untouched."""
    tol = dict(zip("wl", kit_tolerance()))[prop]
    assert tol == pytest.approx(0.01)
    name, nominal = DEVICE[prop]
    sch, was = schematic_with(CELL, name, prop, lambda v: f"{v * (1 + factor * tol):.6f}",
                              work / f"sch_{prop}_{factor}.spice")
    assert was == nominal
    r = netgen.lvs(layout, CELL, sch, CELL, work / f"lvs_{prop}_{factor}")
    assert r.match == ok, r.problems
    if not ok:
        assert r.problems == [f"{[CELL, CELL]}: property errors", "Property errors were found"]


# ---- verdict() on planted copies of the real report --------------------------------------

def planted(good, tmp_path, edit_json=None, edit_out=None):
    """A run folder holding netgen's good report, its JSON changed by EDIT_JSON(data) and its
    text by EDIT_OUT(text)."""
    data = json.loads((good / "lvs.json").read_text())
    text = (good / "lvs.out").read_text()
    if edit_json:
        data = copy.deepcopy(data)
        edit_json(data)
    if edit_out:
        text = edit_out(text)
    (tmp_path / "lvs.json").write_text(json.dumps(data))
    (tmp_path / "lvs.out").write_text(text)
    return netgen.verdict(tmp_path)


def top(data):
    """The top circuit's entry (the one naming the cell); netgen lists subcircuits first."""
    return next(c for c in data if c.get("name") == [CELL, CELL])


def test_real_report_has_several_circuits(good):
    data = json.loads((good / "lvs.json").read_text())
    assert isinstance(data, list) and len(data) >= 2
    t = top(data)
    assert t["badnets"] == [] and t["badelements"] == [] and "properties" not in t
    assert t["nets"][0] == t["nets"][1] and t["devices"][0] == t["devices"][1]


def test_the_good_report_and_its_pins_reordered_match(good, tmp_path):
    assert netgen.verdict(good).match
    r = planted(good, tmp_path, lambda d: top(d)["pins"][1].reverse())
    assert r.match and r.problems == []


def _second_side_device(d, delta):
    top(d)["devices"][1][0][1] += delta


# each term alone, with the words its problem line carries
TERMS = {
    "one bad net": (lambda d: top(d)["badnets"].append(
        [[["XN", [["sky130_fd_pr__nfet_01v8", "1|3", 1]]]], [["(no matching net)", [["", "", 0]]]]]),
        None, "1 badnets"),
    "one bad device": (lambda d: top(d)["badelements"].append(
        [[["sky130_fd_pr__nfet_01v8:8", [["1", 5]]]], [["(no matching instance)", [["", 0]]]]]),
        None, "1 badelements"),
    "one property error": (lambda d: top(d).__setitem__("properties", [
        [["sky130_fd_pr__pfet_01v8_hvt:7", [["w", "0.825"]]],
         ["sky130_fd_pr__pfet_01v8_hvt:PI", [["w", "0.834"]]]]]), None, "property errors"),
    "one pin renamed": (lambda d: top(d)["pins"][1].__setitem__(0, "(no matching pin)"),
                        None, "pins differ"),
    "one pin missing": (lambda d: top(d)["pins"][1].pop(), None, "pins differ"),
    "one device more": (lambda d: _second_side_device(d, +1), None, "devices differ"),
    "one device fewer": (lambda d: _second_side_device(d, -1), None, "devices differ"),
    "one net more": (lambda d: top(d)["nets"].__setitem__(1, top(d)["nets"][0] + 1), None, "nets differ"),
    "one net fewer": (lambda d: top(d)["nets"].__setitem__(1, top(d)["nets"][0] - 1), None, "nets differ"),
    "netlists do not match": (None, lambda t: t + "\nNetlists do not match.\n", "Netlists do not match"),
    "property errors line": (None, lambda t: t + "\nProperty errors were found.\n",
                             "Property errors were found"),
    "failed pin matching": (None, lambda t: t.replace(
        "Final result: Circuits match uniquely.",
        "Final result: Top level cell failed pin matching."), "failed pin matching"),
    "no unique match": (None, lambda t: t.replace("Circuits match uniquely.", "Circuits match."),
                        "no unique match reported"),
    "a subcircuit's pins differ": (lambda d: d[0]["pins"][1].__setitem__(0, "9"), None, "pins differ"),
}


@pytest.mark.parametrize("term", sorted(TERMS))
def test_each_term_alone_fails(good, tmp_path, term):
    edit_json, edit_out, words = TERMS[term]
    r = planted(good, tmp_path, edit_json, edit_out)
    assert not r.match
    assert len(r.problems) == 1 and words in r.problems[0], r.problems


@pytest.mark.parametrize("missing", ["lvs.json", "lvs.out"])
def test_a_missing_report_is_an_error(good, tmp_path, missing):
    planted(good, tmp_path)
    (tmp_path / missing).unlink()
    with pytest.raises(ToolError, match=re.escape(f"{tmp_path / 'lvs.json'}: netgen wrote no report")):
        netgen.verdict(tmp_path)


def test_an_unreadable_json_report_is_a_one_line_error(good, tmp_path):
    planted(good, tmp_path)
    (tmp_path / "lvs.json").write_text('[{"pins": [["1", "2"')
    with pytest.raises(ToolError) as e:
        netgen.verdict(tmp_path)
    assert str(e.value) == f"{tmp_path / 'lvs.json'}: unreadable netgen report (JSONDecodeError)"


def test_a_missing_netlist_is_an_error(layout, tmp_path):
    with pytest.raises(ToolError, match=re.escape(f"{tmp_path / 'none.spice'}: netlist not found")):
        netgen.lvs(layout, CELL, tmp_path / "none.spice", CELL, tmp_path / "lvs")


# ---- the devices' sizes, exactly (netgen.size_differences) -------------------------------

STEP = 0.005        # one grid step (x.1b), um


def schematic_device(cell, name):
    """Model, W and L of device NAME as the hand schematic's line writes them (plain um)."""
    line = next(l for l in store.paths(cell)["schematic"].read_text().splitlines()
                if l.startswith(name + " "))
    w, l = (float(re.search(rf" {p}=([0-9.]+)", line).group(1)) for p in "wl")
    return line.split()[5], w, l


def named(side, model, w, l):
    other = "layout" if side == "schematic" else "schematic"
    return f"{side} {model} W={w:g} L={l:g} not in the {other}"


def moved(cell, name, prop, step):
    """The size-difference lines for device NAME's PROP moved by STEP in the schematic."""
    model, w, l = schematic_device(cell, name)
    w2, l2 = (w + step, l) if prop == "w" else (w, l + step)
    return [named("schematic", model, round(w2, 6), round(l2, 6)), named("layout", model, w, l)]


@pytest.fixture(scope="module")
def extractions(drawn, work):
    """Each cell's LVS extraction, once for the module."""
    return {c: magic.extract(drawn(c), c, work / f"ext_{c}") for c in CELLS}


@pytest.mark.parametrize("cell", list(CELLS))
@pytest.mark.parametrize("prop,step", [("w", +STEP), ("w", -STEP), ("l", +STEP), ("l", -STEP)])
def test_one_device_of_many_one_step_off_is_named_alone(extractions, tmp_path, cell, prop, step):
    """Each device of each cell in turn, its W or L one grid step up or down in a copy of the
    schematic, every other device as committed: the comparison names that device's size in
    the schematic and the layout's as drawn, nothing else. The committed schematic is equal."""
    sch = store.paths(cell)["schematic"]
    assert netgen.size_differences(extractions[cell], sch, cell) == []
    names = [l.split()[0] for l in sch.read_text().splitlines() if re.match(r"X\w+ ", l)]
    assert len(names) == sum(netgen.device_sizes(sch, cell).values()) > 0
    for name in names:
        bad, _ = schematic_with(cell, name, prop, lambda v: f"{v + step:.3f}", tmp_path / f"{name}.spice")
        assert netgen.size_differences(extractions[cell], bad, cell) == moved(cell, name, prop, step), name


SIGNOFF_EDITS = {"W 0.005 wider": ("XPI", "w", +STEP), "W 0.005 narrower": ("XPI", "w", -STEP),
                 "L 0.005 longer": ("XNF", "l", +STEP), "L 0.005 shorter": ("XNF", "l", -STEP)}


@pytest.mark.parametrize("edit", sorted(SIGNOFF_EDITS))
def test_signoff_lvs_fails_on_one_device_one_step_off(drawn, monkeypatch, tmp_path, edit):
    """The sign-off's LVS check (netgen and the exact sizes) on af_xnx2_1 against a copy of
    its schematic with XPI's W (0.825) or XNF's L (0.15) one grid step up or down: it fails
    naming that device's sizes. A W 0.6 % off is inside netgen's 1 %: netgen alone matches
    it, so the sizes are all the check reports; an L 3.3 % off netgen also reports."""
    name, prop, step = SIGNOFF_EDITS[edit]
    sch, _ = schematic_with(CELL, name, prop, lambda v: f"{v + step:.3f}", tmp_path / "sch.spice")
    sizes, gds, real = "; ".join(moved(CELL, name, prop, step)), drawn(CELL), store.paths
    monkeypatch.setattr(store, "paths", lambda cell: {**real(cell), "schematic": sch,
                                                    "build": tmp_path / "build"})
    [c] = so.check_lvs(CELL, gds)
    assert not c.ok
    if prop == "w":
        assert c.figure == sizes
    else:
        assert c.figure == f"{[CELL, CELL]}: property errors; Property errors were found; {sizes}"[:200]
        assert sizes.split("; ")[0] in c.figure


def test_the_same_sizes_in_the_kits_form_are_equal(extractions, tmp_path):
    """The schematic with every W and L written as the kit's netlists write them (650000u,
    1e+06u: with the models' scale of 1u, microns after the suffix): no difference."""
    def kit_form(m):
        return f" {m.group(1)}={float(m.group(2)) * 1e6:g}u"
    text = re.sub(r" ([wl])=([0-9.]+)", kit_form, store.paths(CELL)["schematic"].read_text())
    assert "w=825000u" in text and "l=150000u" in text
    (tmp_path / "kit_form.spice").write_text(text)
    assert netgen.size_differences(extractions[CELL], tmp_path / "kit_form.spice", CELL) == []


def test_a_kit_cells_netlist_equals_its_extraction(kit, tmp_path):
    """The kit's xor2_1 netlist (w=1e+06u, 650000u) against Magic's extraction of the kit's
    own drawing (plain microns, parasitic C lines among the devices): equal."""
    from afslice.bench.kitcells import extract_kit_cell
    from afslice.tools import kit_view
    cell = "sky130_fd_sc_hd__xor2_1"
    ext = extract_kit_cell(cell, tmp_path)
    assert sum(netgen.device_sizes(ext, cell).values()) == 10
    assert netgen.size_differences(ext, kit_view("spice"), cell) == []


LAYOUT = """* two nfet fingers and two pfets, as Magic extracts them
.subckt c A Y VGND VPWR VNB VPB
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X1 VGND A Y VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.5 l=0.15
X2 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
C0 Y VGND 0.5f
.ends
"""
FORMS = {
    "nf=2, m=2": """.subckt c A Y VGND VPWR VNB VPB
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 nf=2
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2 mult=2
.ends c
""",
    "M lines, upper case, spaces, continuation, comments, suffixes": """.SUBCKT c A Y VGND VPWR VNB VPB
* a comment line
MN1 Y A VGND VNB SKY130_FD_PR__NFET_01V8 W = 500000u L=0.15 $ inline comment
MN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=5e+05U
+ l=150000u
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=4.2E-1 l=.15 m=2
.ENDS
.subckt other A Y
XO Y A VGND VNB sky130_fd_pr__nfet_01v8 w=9 l=9
.ends
""",    "pins named as devices are (X1 on the .subckt line)": """.subckt c X1 Y VGND VPWR VNB VPB
XN Y X1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=2
XP Y X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 m=2
.ends
""",
}


@pytest.mark.parametrize("form", sorted(FORMS))
def test_netlist_forms_read_as_their_devices(tmp_path, form):
    """A device of nf=N is N fingers of W/N, one of m=K K devices (mult ignored, as netgen's
    setup deletes it); SPICE's forms of a line and of a number read alike; other circuits
    and non-transistor lines are not counted. Each form equals Magic's four devices; one
    copy or one finger fewer, or one finger's width changed, does not."""
    lay, sch = tmp_path / "lay.spice", tmp_path / "sch.spice"
    lay.write_text(LAYOUT)
    sch.write_text(FORMS[form])
    assert netgen.device_sizes(lay, "c") == {("sky130_fd_pr__nfet_01v8", 0.5, 0.15): 2,
                                            ("sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15): 2}
    assert netgen.size_differences(lay, sch, "c") == []
    lay.write_text(LAYOUT.replace("X3 ", "* X3 "))
    assert netgen.size_differences(lay, sch, "c") == [
        named("schematic", "sky130_fd_pr__pfet_01v8_hvt", 0.42, 0.15)]
    lay.write_text(LAYOUT.replace("w=0.5 l=0.15\nX1", "w=0.505 l=0.15\nX1"))
    assert netgen.size_differences(lay, sch, "c") == [
        named("schematic", "sky130_fd_pr__nfet_01v8", 0.5, 0.15),
        named("layout", "sky130_fd_pr__nfet_01v8", 0.505, 0.15)]


BAD = {
    "no subckt": (".subckt d A\n.ends\n", "no .subckt c"),
    "no w": (".subckt c A\nX1 A A A A sky130_fd_pr__nfet_01v8 l=0.15\n.ends\n",
             "X1 has no w= and l="),
    "a subcircuit instance": (".subckt c A\nX1 A sub\n.ends\n", "X1 has no w= and l="),
    "an expression": (".subckt c A\nX1 A A A A sky130_fd_pr__nfet_01v8 w={2*0.42} l=0.15\n.ends\n",
                      "X1: '{2*0.42}' is not a number"),
    "half a finger": (".subckt c A\nX1 A A A A sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1.5\n.ends\n",
                      "X1: m=1 nf=1.5 not whole counts"),
}


@pytest.mark.parametrize("bad", sorted(BAD))
def test_unreadable_device_sizes_are_one_line_errors(tmp_path, bad):
    text, why = BAD[bad]
    f = tmp_path / "bad.spice"
    f.write_text(text)
    with pytest.raises(ToolError) as e:
        netgen.device_sizes(f, "c")
    assert str(e.value).startswith(f"{f}: ") and why in str(e.value) and "\n" not in str(e.value)
    with pytest.raises(ToolError, match=re.escape(f"{tmp_path / 'none.spice'}: netlist not found")):
        netgen.device_sizes(tmp_path / "none.spice", "c")
