"""Faults CI must catch: each test damages a copy of af_xnx2_1's GDS in one way and shows the
real check failing on it, while the same check passes on the intact cell (the control, one
run per check shared by the module)."""
from pathlib import Path

import pytest

from afslice import store

from afslice.bench.transitions import run_bench
from afslice.cells import af_xnx2_1 as xnx
from afslice.cells.row import R
from afslice.qa import damage
from afslice.qa.contacts import single_contacts
from afslice.tech import layers as L
from afslice.tools import magic, netgen

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "views/spice/af_xnx2_1.spice"
CELL = xnx.NAME
XNX = {"X": lambda a, b: a ^ b, "XN": lambda a, b: 1 - (a ^ b)}
SWING = 0.1          # swing limit, fraction of VDD, as test_bench.py
X, _, _ = xnx._geometry()
BAND_Y = sum(R.pad_licon) / 2


@pytest.fixture(scope="module")
def work(kit, tmp_path_factory):
    return tmp_path_factory.mktemp("faults")


@pytest.fixture(scope="module")
def intact(work):
    gds = work / "intact.gds"
    xnx.build().write(gds)
    return gds


def lvs(gds, rundir):
    net = magic.extract(gds, CELL, rundir)
    return netgen.lvs(net, CELL, SCHEMATIC, CELL, rundir)


def bench(gds, rundir):
    """Extract with parasitic C and run the tt bench. The netlist gets `.option rshunt=1e12`
    (1 Tohm from every node to ground): a gate cut off its contact is a node with capacitors
    only, which ngspice's operating point cannot solve (singular matrix; it falls back to a
    pseudo-transient start). The shunt sets such a node to 0 V, an uncharged gate, and
    changes nothing else: its RC with ~0.1 fF is 100 us against 2 ns states, and its 1.8 pA
    is far below the transistors' leakage. The control runs with it too."""
    net = magic.extract(gds, CELL, rundir, parasitics=True)
    deck = rundir / "dut_rshunt.spice"
    deck.write_text(".option rshunt=1e12\n" + net.read_text())
    return run_bench(deck, CELL, "tt", rundir / "bench", XNX)


@pytest.fixture(scope="module")
def intact_lvs(work, intact):
    return lvs(intact, work / "intact_lvs")


def test_feedback_gate_cut_fails_swing_at_00(work, intact):
    # MNF's gate (G1, net XN) runs up from the n row to its pad in the band and to its arm:
    # cut the poly just above its diffusion, leaving the n-row gate on its own
    top = R.n_diff[0] + xnx.WIDTHS["XNF"]
    damaged = damage.erase(intact, work / "f_mnf.gds", CELL, L.POLY,
                           (X["G1"] - 0.1, top + 0.01, X["G1"] + 0.1, top + 0.09))
    good = bench(intact, work / "mnf_intact")
    limit = SWING * good.vdd
    assert good.functional and not good.swing_failures(limit)
    bad = bench(damaged, work / "mnf_cut")
    fails = bad.swing_failures(limit)
    assert fails, "the cut feedback gate passed the swing check"
    # only AB=00 loses swing: X is held low there by MN0/MP1 alone (weak low)
    assert {(s.inputs["A"], s.inputs["B"]) for s in fails} == {(0, 0)}
    assert len(fails) == sum(1 for s in bad.states if s.inputs == {"A": 0, "B": 0})
    assert all(abs(s.volts["X"]) > limit and s.volts["XN"] > good.vdd - limit for s in fails)


def test_only_contact_removed_fails_lvs(work, intact, intact_lvs):
    # G5's poly contact (net B, MP2 and MN2's gate) is a single licon in the band
    cy = BAND_Y
    assert ("B", "licon", X["G5"], round(cy, 3)) in single_contacts(intact, CELL)
    damaged = damage.erase(intact, work / "f_licon.gds", CELL, L.LICON1,
                           (X["G5"] - 0.1, cy - 0.1, X["G5"] + 0.1, cy + 0.1))
    assert intact_lvs.match, intact_lvs.problems
    r = lvs(damaged, work / "licon_lvs")
    # the gate piece left without its contact is one net more than the schematic has
    assert not r.match and any("badnets" in p for p in r.problems), r.problems


def test_pin_on_inner_node_fails_lvs(work, intact, intact_lvs):
    # put the A pin (label and pin square) on BN's n strip S2
    damaged = damage.move_pin(intact, work / "f_pin.gds", CELL, "A", L.LI1_PIN, L.LI1_LABEL,
                              X["S2"], sum(R.n_licon[0]) / 2)
    assert intact_lvs.match, intact_lvs.problems
    r = lvs(damaged, work / "pin_lvs")
    # the devices still match; the ports do not
    assert not r.match and "failed pin matching" in r.problems, r.problems


def test_inner_net_cut_fails_lvs(work, intact, intact_lvs):
    # BN crosses between the rows in li1 on S2: cut it in the pad band
    damaged = damage.erase(intact, work / "f_bn.gds", CELL, L.LI1,
                           (X["S2"] - 0.1, BAND_Y - 0.1, X["S2"] + 0.1, BAND_Y + 0.1))
    assert intact_lvs.match, intact_lvs.problems
    r = lvs(damaged, work / "bn_lvs")
    assert not r.match and any("badnets" in p for p in r.problems), r.problems


def test_lef_pin_moved_off_its_shape_fails(work, intact):
    """A copy of the committed LEF with the first li1 rectangle of pin X moved 0.3 um left,
    onto the gap beside it: the regeneration compare and the pin-on-shape check both fail;
    the committed LEF itself passes both (the control)."""
    from afslice.views import lef
    from afslice import signoff
    committed = store.LIBRARY_LEF
    dirs = store.directions(CELL)
    assert lef.lef_matches(intact, CELL, committed, dirs) == []
    assert lef.pin_on_shape(committed, intact, macros=[CELL]) == []
    text = committed.read_text()
    pin_x = text.index("  PIN X\n")
    at = text.index("        RECT ", text.index("LAYER li1", pin_x))
    old = text[at:text.index("\n", at) + 1]
    x0, y0, x1, y1 = (float(v) for v in old.split()[1:5])
    new = f"        RECT {x0 - 0.3:.3f} {y0:.3f} {x1 - 0.3:.3f} {y1:.3f} ;\n"
    bad = work / "moved.lef"
    bad.write_text(text[:at] + new + text[at + len(old):])
    diffs = lef.lef_matches(intact, CELL, bad, dirs)
    assert any("pin X li1 geometry differs" in m for m in diffs), diffs
    off = lef.pin_on_shape(bad, intact, macros=[CELL])
    assert len(off) == 1 and "pin X li1 leaves its net's shapes" in off[0], off


# --- af_mux2_1: select and a data input swapped (the mission's fault) --------------------

MUX_SCHEMATIC = ROOT / "views/spice/af_mux2_1.spice"


def _mux_model():
    """af_mux2_1's inputs and output functions from its Verilog model."""
    from afslice import signoff as so
    ins, outs = store.bench_outputs("af_mux2_1")
    return tuple(ins), outs


@pytest.fixture(scope="module")
def mux_intact(work):
    from afslice.cells import af_mux2_1
    gds = work / "mux_intact.gds"
    af_mux2_1.build().write(gds)
    return gds


def _swap_nets(text, a, b):
    """The schematic with nets A and B exchanged on every device line (the port list kept):
    the select wired where the data input belongs and back."""
    out = []
    for line in text.splitlines():
        t = line.split()
        if t and t[0].upper().startswith("X"):
            line = " ".join({a: b, b: a}.get(w, w) for w in t)
        out.append(line)
    return "\n".join(out) + "\n"


def test_mux_select_and_data_swapped_in_layout_fails_lvs_and_bench(work, mux_intact):
    """The S and A0 pin labels exchanged on a copy of the drawn cell: LVS against the hand
    schematic and the bench against the Verilog model both fail; the intact cell passes
    both (the control)."""
    cell = "af_mux2_1"
    ins, outs = _mux_model()
    damaged = damage.swap_labels(mux_intact, work / "f_mux_swap.gds", cell, "S", "A0", L.LI1_LABEL)
    for gds, good in ((mux_intact, True), (damaged, False)):
        tag = "intact" if good else "swapped"
        net = magic.extract(gds, cell, work / f"mux_{tag}_ext")
        r = netgen.lvs(net, cell, MUX_SCHEMATIC, cell, work / f"mux_{tag}_lvs")
        assert r.match == good, r.problems
        pex = magic.extract(gds, cell, work / f"mux_{tag}_pex", parasitics=True)
        b = run_bench(pex, cell, "tt", work / f"mux_{tag}_bench", outs, inputs=ins)
        assert b.functional == good
    # the damaged cell is wrong in the states where S and A0 differ, not only in one
    wrong = {tuple(s.inputs.values()) for s in b.states if not s.ok}
    assert len(wrong) >= 2


def test_mux_select_and_data_swapped_in_schematic_fails_lvs_and_bench(work, mux_intact):
    """A copy of the hand schematic with S and A0 exchanged on its devices: LVS of the
    drawn cell against it fails, and the bench of that schematic against the Verilog model
    fails where the intact schematic passes."""
    cell = "af_mux2_1"
    ins, outs = _mux_model()
    bad = work / "mux_swapped.spice"
    bad.write_text(_swap_nets(MUX_SCHEMATIC.read_text(), "S", "A0"))
    assert bad.read_text() != MUX_SCHEMATIC.read_text()
    net = magic.extract(mux_intact, cell, work / "mux_sch_ext")
    assert netgen.lvs(net, cell, MUX_SCHEMATIC, cell, work / "mux_sch_lvs_good").match
    r = netgen.lvs(net, cell, bad, cell, work / "mux_sch_lvs_bad")
    assert not r.match and r.problems
    good = run_bench(MUX_SCHEMATIC, cell, "tt", work / "mux_sch_bench_good", outs, inputs=ins)
    assert good.functional
    swapped = run_bench(bad, cell, "tt", work / "mux_sch_bench_bad", outs, inputs=ins)
    assert not swapped.functional
