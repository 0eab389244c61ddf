"""The LVS gate at its limits (tools/netgen.py): netgen's device property tolerance, just
inside and just past, up and down, on one device of ten; and verdict() on planted copies
of netgen's real report for af_xnx2_1, each term of the verdict alone: bad nets, bad
devices, property errors, pins, device and net counts, the failure lines and the unique
match line, in the top circuit or in one of the others."""
import copy
import json
import re

import pytest

from afslice import signoff as so
from afslice.cells import af_xnx2_1 as xnx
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
    r = netgen.lvs(layout, CELL, so.paths(CELL)["schematic"], CELL, work / "good")
    assert r.match, r.problems
    return work / "good"


# ---- the property tolerance: real netgen runs, one device's W or L moved -----------------

DEVICE = {"w": ("XPI", 0.825), "l": ("XNF", 0.15)}


@pytest.mark.parametrize("prop", ["w", "l"])
@pytest.mark.parametrize("factor,ok", [(+0.9, True), (+1.1, False), (-0.9, True), (-1.1, False)])
def test_one_device_just_inside_or_past_the_tolerance(work, layout, prop, factor, ok):
    """XPI's W (0.825) or XNF's L (0.15) in a copy of the schematic, 0.9 or 1.1 times the
    kit's tolerance (1 %) above or below: inside matches, past fails on property errors
    alone. The nine other devices are untouched."""
    tol = dict(zip("wl", kit_tolerance()))[prop]
    assert tol == pytest.approx(0.01)
    name, nominal = DEVICE[prop]
    value = nominal * (1 + factor * tol)
    text = so.paths(CELL)["schematic"].read_text()
    line = next(l for l in text.splitlines() if l.startswith(name + " "))
    assert f" {prop}={nominal:g}" in line
    sch = work / f"sch_{prop}_{factor}.spice"
    sch.write_text(text.replace(line, line.replace(f" {prop}={nominal:g}", f" {prop}={value:.6f}")))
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
