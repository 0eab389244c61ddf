"""The library's Liberty files re-simulated by a bench written apart from the characteriser
(tests/indep_lib.py: its own Liberty reader, decks, .meas lines, event walk, step control
and Boolean evaluator).

(a) every file, every cell: nine points of every table of every arc (timing and internal
    power: the four corners, the centre and the four edge middles; both ends and the middle
    of an input pin's power table), every pin capacitance (every output at its middle load),
    every leakage state and their mean, each output's max_capacitance (its worst transition
    simulated there) and every max_transition (the kit's default_max_transition), against
    the file;
(b) damaged copies fail: a table point x2 and x0.5, cell_rise/cell_fall swapped in a group,
    a pin's positive/negative_unate labels swapped, a rise/fall_capacitance given as the min
    over side states, a leakage value x10, a max_capacitance x2 and x0.5, a max_transition
    or default_max_transition changed;
(c) the gate at its edges: just inside the tolerance passes, just outside fails, above and
    below, for every entry type (each timing and power table, the input pins' power, each
    capacitance, leakage and its mean, max_capacitance by both of its rules, max_transition),
    the entry at fault the only one reported;
    and a table damaged at one of the nine points alone (x2, 1.01 x the tolerance either
    way) is reported at that point and nowhere else, for every point and table type;
(d) af_xnx2_1's datasheet table of its pins' capacitance against the same simulation;
(e) the bench's reader: the committed files read to the same tables as afslice's parser,
    garbled files refused naming the file.
The simulation runs once per session; (b) and (c) judge edited copies of the parsed file.
"""
import copy
import re
import time
from pathlib import Path

import pytest

from afslice import store

import indep_lib as L

LIBDIR = Path(__file__).resolve().parents[1] / "views" / "lib"
EXPECTED = ["afslice__tt_025C_1v80.lib", "afslice__ss_100C_1v60.lib",
            "afslice__ff_n40C_1v95.lib"]
NAMES = EXPECTED + sorted(p.name for p in LIBDIR.glob("afslice__*.lib")
                          if p.name not in EXPECTED)
INSIDE, OUTSIDE = 0.99, 1.01     # fractions of the allowed difference in (c)


@pytest.fixture(scope="session")
def netlists(kit, tmp_path_factory):
    """Every cell of the Liberty drawn and extracted with parasitic C (the project's recipe)
    in a folder of this session's own: the registered cells but those whose NOT_YET lists
    the Liberty (test_every_cell_benched_or_not_in_the_liberty_yet)."""
    from afslice import signoff
    from afslice.tools import magic
    root = tmp_path_factory.mktemp("indep_pex")
    out = {}
    for cell in store.covered("liberty"):
        gds = store.build_gds(cell, out=root / cell / f"{cell}.gds")
        out[cell] = magic.extract(gds, cell, root / cell, parasitics=True)
    return out


@pytest.fixture(scope="session")
def benched(netlists, tmp_path_factory):
    """{file name: (parsed lib, corner, cells, results, deck walls, the kit's
    default_max_transition)} for every file present, all corners' decks in one pool."""
    root = tmp_path_factory.mktemp("indep_lib")
    runs, parsed, out = {}, {}, {}
    for name in NAMES:
        path = LIBDIR / name
        if not path.is_file():
            continue
        try:
            corner = L.corner_of(path)
            lib = L.read_liberty(path)
            cells, copies = L.plan(lib, corner, netlists)
            limit = L.kit_max_transition(L.kit_lib_of(name))
        except Exception as e:     # reported by this file's tests, the others go on
            out[name] = e
            continue
        parsed[name] = (lib, corner, cells, limit)
        runs[name] = (corner, copies, root / name.removesuffix(".lib"))
    t = time.monotonic()
    sims = L.simulate(runs)
    wall = time.monotonic() - t
    for name, (lib, corner, cells, limit) in parsed.items():
        r = sims[name]
        out[name] = r if isinstance(r, Exception) else (lib, corner, cells, r[0], r[1], limit)
    print(f"\nindependent bench: {wall:.1f} s wall for {len(parsed)} files; deck walls "
          + "; ".join(f"{n}: {sum(v[4].values()):.1f} s" for n, v in out.items()
                      if not isinstance(v, Exception)))
    return out


def _get(benched, name):
    if name not in benched:
        pytest.fail(f"{LIBDIR / name}: missing (afslice lib writes one file per corner)")
    r = benched[name]
    if isinstance(r, Exception):
        pytest.fail(f"{name}: the independent bench failed: {type(r).__name__}: {r}")
    return r


def test_every_cell_benched_or_not_in_the_liberty_yet(benched, netlists):
    """Each registered cell is benched against every file, or named not in the Liberty yet
    (its UNMET line, held by UNMET.md) and then in no file."""
    from afslice import signoff
    from afslice.cells import CELLS
    pending = {c.figure.split(":")[0]: c for c in signoff.not_covered("liberty")}
    assert not set(netlists) & set(pending) and set(netlists) | set(pending) == set(CELLS)
    assert all(c.ok and c.unmet for c in pending.values()), [c.line() for c in pending.values()]
    for name in NAMES:
        lib, _, cells, *_ = _get(benched, name)
        assert set(cells) == set(netlists) and all(cells.values()), name
        assert not {g.args[0] for g in lib.find("cell")} & set(pending), name


def _check(lib, corner, cells, results, limit, record=None):
    return L.compare(lib, corner, cells, results, limit, record)


# ---------------------------------------------------------------- (a)

@pytest.mark.parametrize("name", NAMES)
def test_file_matches_independent_bench(benched, name):
    lib, corner, cells, results, _, limit = _get(benched, name)
    record = {}
    bad = _check(lib, corner, cells, results, limit, record)
    for key, (kind, m, t, tol) in record.items():
        if key[0] == "maxcap" and t is not None:
            print(f"\n{name} {key[1]} {key[2]}: max_capacitance {m:.6g} pF, worst simulated "
                  f"transition there {t:.4f} ns, allowed +-{tol * 1e3:.1f} ps", end="")
    # the largest difference of each entry type, as a share of what its gate allows (the
    # note of a change quotes these lines)
    worst = {}
    for key, (kind, fv, sv, scale) in record.items():
        if kind in ("time", "cap", "power", "leak") and fv is not None and sv is not None:
            share = abs(fv - sv) / L.allowed(kind, sv, scale)
            if share > worst.get(_entry(key), (-1.0,))[0]:
                worst[_entry(key)] = (share, fv, sv, key)
    for entry, (share, fv, sv, key) in sorted(worst.items()):
        print(f"\n{name} largest {entry} difference: {share:.2f} of its allowance "
              f"(file {fv:.6g}, bench {sv:.6g}, {' '.join(map(str, key[1:]))})", end="")
    assert not bad, f"{name}: {len(bad)} of {len(record)} checks disagree:\n" + \
        "\n".join(map(str, bad))
    # every kind of figure was checked for every cell (no vacuous pass)
    assert cells
    for cell in cells:
        kinds = {k[0] for k in record if k[1] == cell}
        assert {"timing", "power", "cap", "leak", "maxcap", "maxtrans"} <= kinds, (cell, kinds)
        tables = {k[5] for k in record if k[0] == "timing" and k[1] == cell} | \
                 {k[4] for k in record if k[0] == "power" and k[1] == cell}
        assert tables == set(L.TIMING_TABLES + L.POWER_TABLES), (cell, tables)


# ---------------------------------------------------------------- (b)

def _passing(benched, name):
    """The file's checks that pass as written: key -> (kind, file, sim, scale)."""
    lib, corner, cells, results, _, limit = _get(benched, name)
    record = {}
    bad = {m.key for m in _check(lib, corner, cells, results, limit, record)}
    return {k: v for k, v in record.items() if k not in bad}


def _flagged(benched, name, edit):
    """Keys the checker reports on a deep copy of the parsed file changed by EDIT(lib)."""
    lib, corner, cells, results, _, limit = _get(benched, name)
    lib = lib.clone()
    edit(lib)
    return {m.key for m in _check(lib, corner, cells, results, limit)}


_CLEAN = {}


def _reported(benched, name, edit):
    """Keys the checker reports on a copy of the file changed by EDIT beyond those it
    reports on the file as written (none, test_file_matches_independent_bench holds)."""
    if name not in _CLEAN:
        _CLEAN[name] = _flagged(benched, name, lambda lib: None)
    return _flagged(benched, name, edit) - _CLEAN[name]


@pytest.mark.parametrize("name", NAMES)
def test_factor_two_fails(benched, name):
    """x2 and x0.5 of every checked table point and pin capacitance whose value is
    resolvable (for power: |value| above twice its floor, so that half of it is more than
    the floor), each reported at that point (leakage and the limits: their own tests)."""
    ok = _passing(benched, name)
    done, missed = set(), []
    mine = {key: fv for key, (kind, fv, sv, scale) in ok.items()
            if key[0] not in ("leak", "maxcap", "maxtrans")       # (their own tests below)
            and not (kind == "power" and abs(sv) <= 2 * L.POWER_FLOOR * scale)}
    # every such figure damaged in one copy for each factor: each is judged against its own
    # simulated value alone, so one copy with all of them shows each caught (one figure
    # damaged alone among the rest passing: test_one_point_damaged_alone_fails)
    for f in (2.0, 0.5):
        def edit(lib, f=f):
            for key, fv in mine.items():
                L.set_value(lib, key, fv * f)
        got = _flagged(benched, name, edit)
        missed += [(key, f) for key in mine if key not in got]
    for key in mine:
        done.add(key[0] if key[0] != "timing" else key[5])
        if key[0] == "power":
            done.add(key[4])
    assert not missed, f"x2 / x0.5 not caught: {missed}"
    assert set(L.TIMING_TABLES + L.POWER_TABLES) | {"cap"} <= done, done


SWAPS = [("timing", "cell_rise", "cell_fall"), ("timing", "rise_transition", "fall_transition"),
         ("power", "rise_power", "fall_power")]


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("what,rise,fall", SWAPS)
def test_rise_fall_swap_fails(benched, name, what, rise, fall):
    """RISE and FALL tables swapped in one group (each timing or internal_power group in
    turn): reported in that group."""
    n = 5 if what == "timing" else 4            # key prefix naming the group
    groups = sorted({k[:n] for k in _passing(benched, name) if k[0] == what})
    assert groups
    for grp in groups:
        def swap(lib):
            t = L.tables_of(lib, grp + (rise,))[0]
            u = L.tables_of(lib, grp + (fall,))[0]
            t.attrs["values"], u.attrs["values"] = u.attrs["values"], t.attrs["values"]
        hit = {k for k in _flagged(benched, name, swap) if k[:n] == grp}
        assert hit, f"{name}: {rise}/{fall} swap in {grp} passed"


@pytest.mark.parametrize("name", NAMES)
def test_flipped_sense_fails(benched, name):
    """The positive_unate and negative_unate labels of a pin's two groups swapped (each
    output and related pin that has both): reported."""
    lib, _, cells, _, _, _ = _get(benched, name)
    pairs = [(c, o, i) for c, cell in cells.items() if cell
             for (o, i), s in cell.arcs().items() if len(s) == 2]
    assert pairs, "no pin with both senses to flip"
    for c, o, i in pairs:
        def flip(lib):
            for t in L.pin_groups(L._cellg(lib, c))[o].find("timing"):
                if t.attrs.get("related_pin") == i:
                    t.attrs["timing_sense"] = {"positive_unate": "negative_unate",
                                               "negative_unate": "positive_unate"}[
                        t.attrs["timing_sense"]]
        hit = {k for k in _flagged(benched, name, flip) if k[0] == "timing" and k[1:4] == (c, o, i)}
        assert hit, f"{name}: flipped senses of {c} {o}<-{i} passed"


@pytest.mark.parametrize("name", NAMES)
def test_min_capacitance_for_max_fails(benched, name):
    """rise/fall_capacitance given as the min over side states instead of the max, on every
    pin and edge where the two differ by more than the tolerance (at least one must)."""
    lib, _, cells, results, _, _ = _get(benched, name)
    ok = _passing(benched, name)
    tried = 0
    for c, cell in ((c, x) for c, x in cells.items() if x):
        g = L._cellg(lib, c)
        mids = L.mid_loads(lib, cell, g)
        mid = L.mid_slew(lib, cell, g)
        for pin in cell.inputs:
            caps = L.sim_caps(results, cell, pin, mid, mids)
            for edge in ("rise", "fall"):
                key = ("cap", c, pin, f"{edge}_capacitance")
                lo, hi = min(caps[edge]), max(caps[edge])
                if key not in ok or hi - lo <= L.allowed("cap", hi):
                    continue
                tried += 1
                assert key in _flagged(benched, name, lambda lib: L.set_value(lib, key, lo)), \
                    f"{name}: {key} = min {lo:.5g} (max {hi:.5g}) passed"
    assert tried, f"{name}: no pin whose side states differ by more than the tolerance"


@pytest.mark.parametrize("name", NAMES)
def test_capacitance_benched_at_the_middle_loads(benched, name):
    """Pin capacitance is judged on the walk at the middle input transition with every
    output at the middle load of its own index_2 (docs/liberty.md), and on no other: each
    output's load there is the fourth of its table's seven, and with that walk (one a cell,
    every input's events in it) left out of the results, that cell's pins' capacitance
    figures have no simulated value, and nothing else does but, for a cell loaded together
    or with one output (whose tables' centre point is the same walk), its tables' centre
    entries."""
    lib, corner, cells, results, _, limit = _get(benched, name)
    tried = 0
    for c, cell in ((c, x) for c, x in cells.items() if x):
        g = L._cellg(lib, c)
        mids, mid = L.mid_loads(lib, cell, g), L.mid_slew(lib, cell, g)
        for o in cell.functions:
            i2 = L.out_index(lib, g, o)[1]
            assert len(i2) == 7 and mids[o] == i2[3] > L.min_loads(lib, cell, g)[o], (c, o)
        walk = ("walk", c, mid, tuple(sorted(mids.items())))
        assert walk in results, walk
        less = {k: v for k, v in results.items() if k != walk}
        got = {m.key for m in L.compare(lib, corner, cells, less, limit)}
        caps = {("cap", c, pin, a) for pin in cell.inputs
                for a in ("rise_capacitance", "fall_capacitance", "capacitance")}
        assert caps <= got, (c, caps - got)
        # a single-output cell's, or a cell loaded together's, tables take their centre
        # point from the same walk: those entries go with it, nothing else
        rest = got - caps
        assert all(k[0] in ("timing", "power") and k[1] == c and k[-2:] == (3, 3)
                   for k in rest), (c, rest)
        assert bool(rest) == (cell.together or len(cell.functions) == 1), (c, rest)
        tried += 1
    assert tried


DATASHEET = Path(__file__).resolve().parents[1] / "docs" / "af_xnx2_1.md"


def _datasheet_want(benched):
    """What af_xnx2_1's datasheet table must show, per corner file: the middle load of X and
    XN (the file's) and each pin's capacitance as this bench simulates it."""
    want = {}
    for name in NAMES:
        lib, corner, cells, results, _, _ = _get(benched, name)
        cell, g = cells["af_xnx2_1"], L._cellg(lib, "af_xnx2_1")
        mids = L.mid_loads(lib, cell, g)
        (load,) = set(mids.values())
        want[(corner[0], "load")] = load
        for pin in cell.inputs:
            caps = L.sim_caps(results, cell, pin, L.mid_slew(lib, cell, g), mids)
            r, f = max(caps["rise"]), max(caps["fall"])
            want.update({(corner[0], pin, "rise_capacitance"): r,
                         (corner[0], pin, "fall_capacitance"): f,
                         (corner[0], pin, "capacitance"): (r + f) / 2})
    return want


def test_datasheet_pin_capacitance(benched):
    """af_xnx2_1's datasheet table of A and B's capacitance: every figure of every corner
    within the capacitance gate (3 %) of this bench, each corner's middle load the file's
    within the printed 0.005 fF. Planted on the read table: each kind of figure
    (capacitance, rise, fall, the load) moved from the simulated value by 0.99 x its
    allowance, up and down, passes, by 1.01 x fails, that figure alone reported; a
    corner's row left out fails on each of its figures and only those."""
    want = _datasheet_want(benched)
    figs = L.datasheet_caps(DATASHEET.read_text(), DATASHEET)
    assert L.datasheet_mismatches(figs, want) == []
    assert len(figs) == len(want) == len(NAMES) * 7
    for attr in ("capacitance", "rise_capacitance", "fall_capacitance", "load"):
        key = next(k for k in want if k[-1] == attr)
        a = L.DS_ROUND if attr == "load" else L.allowed("cap", want[key])
        for sign in (1, -1):
            for frac, fails in ((INSIDE, False), (OUTSIDE, True)):
                got = L.datasheet_mismatches({**figs, key: want[key] + sign * frac * a}, want)
                assert got == ([key] if fails else []), (key, sign, frac, got)
    less = {k: v for k, v in figs.items() if k[0] != "ss"}
    assert L.datasheet_mismatches(less, want) == [k for k in want if k[0] == "ss"]


def test_datasheet_caps_refuses(tmp_path):
    """A datasheet without the table, or with a figure that does not read, is a one-line
    error naming it."""
    text = DATASHEET.read_text()
    with pytest.raises(ValueError, match="nowhere.md: no pin capacitance table"):
        L.datasheet_caps(text.replace("capacitance (rise / fall)", "C"), "nowhere.md")
    row = next(l for l in text.splitlines() if l.startswith("| tt ") and "fF (" in l)
    with pytest.raises(ValueError, match="nowhere.md: unreadable pin capacitance row"):
        L.datasheet_caps(text.replace(row, row.replace(" fF (", " pF (", 1)), "nowhere.md")


@pytest.mark.parametrize("name", NAMES)
def test_leakage_x10_fails(benched, name):
    ok = _passing(benched, name)
    keys = [k for k in ok if k[0] == "leak"]
    assert len(keys) >= 2
    for key in keys:
        fv = ok[key][1]
        assert key in _flagged(benched, name, lambda lib: L.set_value(lib, key, fv * 10)), key


def _limit_pins(benched, name):
    """[(cell, output, file's max_capacitance, simulated curve [(load, worst transition)],
    tolerance, the table's loads)] of every output whose max_capacitance passes."""
    lib, _, cells, results, _, _ = _get(benched, name)
    out = []
    for key, (_, m, _, tol) in _passing(benched, name).items():
        if key[0] == "maxcap":
            c, o = key[1:]
            g = L._cellg(lib, c)
            pts = L.limit_curve(results, cells[c], o, L.min_loads(lib, cells[c], g))
            out.append((c, o, m, pts, tol, L.out_index(lib, g, o)[1]))
    return out


@pytest.mark.parametrize("name", NAMES)
def test_max_capacitance_x2_fails(benched, name):
    """Each output's max_capacitance x2 and x0.5, or left out: reported. Judged on the curve
    the bench simulated (no new run): x0.5 puts the worst transition far below the limit,
    x2 far above it or past the table's largest load."""
    pins = _limit_pins(benched, name)
    assert pins
    for c, o, m, pts, tol, i2 in pins:
        key = ("maxcap", c, o)
        for f in (2.0, 0.5):
            assert key in _flagged(benched, name, lambda lib: L.set_value(lib, key, m * f)), \
                f"{name}: {key} x{f} ({m * f:.5g} pF) passed"
        assert key in _flagged(benched, name, lambda lib: L.pin_groups(L._cellg(lib, c))[o]
                               .attrs.pop("max_capacitance")), f"{name}: {key} removed passed"


@pytest.mark.parametrize("name", NAMES)
def test_max_transition_changed_fails(benched, name):
    """default_max_transition and every pin's max_transition, changed (x2, x0.5, +-0.1 ns):
    reported."""
    ok = _passing(benched, name)
    keys = [k for k in ok if k[0] == "maxtrans"]
    assert ("maxtrans", "library") in keys and len(keys) > 1, keys
    for key in keys:
        fv = ok[key][1]
        for val in (fv * 2, fv * 0.5, fv + 0.1, fv - 0.1):
            assert key in _flagged(benched, name, lambda lib: L.set_value(lib, key, val)), \
                (key, val)


# ---------------------------------------------------------------- (c)

def _regime(kind, sv, scale):
    """'rel' where the relative part of the tolerance decides, 'floor' where the floor does."""
    rel = {"time": L.REL_TIME, "power": L.REL_POWER, "cap": L.REL_CAP, "leak": L.REL_LEAK}
    return "rel" if L.allowed(kind, sv, scale) == rel[kind] * abs(sv) else "floor"


# Every entry type the files carry: the gate (its kind's tolerance) is the same for the
# types of a kind, the figures are not (a checker that skipped fall tables, or took the
# input pins' power for the outputs', would pass a test of one type per kind).
ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power",
           "fall_power", "input rise_power", "input fall_power", "rise_capacitance",
           "fall_capacitance", "capacitance", "leakage_power", "cell_leakage_power")


def _entry(key):
    """The Liberty entry type a checked figure's KEY names."""
    kind = key[0]
    if kind == "timing":
        return key[5]
    if kind == "power":
        return key[4]
    if kind == "inpower":
        return f"input {key[3]}"
    if kind == "cap":
        return key[3]
    if kind == "leak":
        return "cell_leakage_power" if key[2] == "mean" else "leakage_power"
    if kind == "maxtrans":
        return "default_max_transition" if key[1] == "library" else "max_transition"
    return "max_capacitance"


@pytest.mark.parametrize("entry", ENTRIES)
def test_tolerance_edges(benched, entry):
    """Each entry type, in every corner file and every cell that has it, in each regime
    of its tolerance (relative, floor) that the cell has: its first checked figure moved
    from the re-simulated value by 0.99 x the allowed difference passes, by 1.01 x fails
    (power, 5 %: 4.95 % passes, 5.05 % fails), above and below. Each file is judged on its
    own, so a fault in one figure of one cell of one corner is reported as that figure
    alone: the cell's other figures, the file's other cells and the other corners stay
    clean."""
    seen = set()
    for name in NAMES:
        first = {}
        for k, (kind, _, sv, scale) in _passing(benched, name).items():
            if _entry(k) == entry:
                first.setdefault((k[1], _regime(kind, sv, scale)), (k, kind, sv, scale))
        for (cell, regime), (key, kind, sv, scale) in first.items():
            a = L.allowed(kind, sv, scale)
            for sign in (1, -1):
                for frac, fails in ((INSIDE, False), (OUTSIDE, True)):
                    val = sv + sign * frac * a
                    got = _reported(benched, name, lambda lib: L.set_value(lib, key, val))
                    assert got == ({key} if fails else set()), (key, sv, val, a)
            seen.add((name, cell))
    # every file has the type (the input pins' power: the cells with an input event that
    # moves no output)
    assert {n for n, _ in seen} == set(NAMES), (entry, seen)


def _load_at(pts, t):
    """The load at which the piecewise-linear curve PTS reaches transition T (the inverse of
    L.curve_at on a rising curve)."""
    k = 1
    while k < len(pts) - 1 and pts[k][1] < t:
        k += 1
    (x0, y0), (x1, y1) = pts[k - 1], pts[k]
    return x0 + (x1 - x0) * (t - y0) / (y1 - y0)


def _end_table_at(lib, c, o, load):
    """Every table of output O of cell C made to end at LOAD (its last index_2 entry)."""
    p = L.pin_groups(L._cellg(lib, c))[o]
    for grp in p.find("timing") + p.find("internal_power"):
        for tab in grp.groups:
            if "index_2" in tab.attrs:
                i2 = L.numbers(tab.attrs["index_2"][0])
                tab.attrs["index_2"] = [", ".join(repr(x) for x in i2[:-1] + [load])]


def test_max_capacitance_edges(benched):
    """The max_capacitance gate at its edges, on each file's outputs, at loads inside the
    simulated curve (found on it, no new run). Below the table's largest load: where the
    worst transition is the limit +- 0.99 x the tolerance passes, +- 1.01 x fails. At the
    largest load (the output's tables edited to end at that max_capacitance): limit +
    0.99 x tol passes, + 1.01 x fails, and limit - 1.01 x tol passes (the rule is one-sided
    there). Each regime and side is met in some file; the output at fault is the only
    figure reported (the cell's other output, the other cell, the other corners clean)."""
    seen = set()
    for name in NAMES:
        lib, *_, limit = _get(benched, name)
        for c, o, m, pts, tol, i2 in _limit_pins(benched, name):
            assert all(a[1] < b[1] for a, b in zip(pts, pts[1:])), (name, o, pts)
            key = ("maxcap", c, o)
            for sign in (1, -1):
                for frac, outside in ((INSIDE, False), (OUTSIDE, True)):
                    m2 = _load_at(pts, limit + sign * frac * tol)
                    if not pts[0][0] < m2 < pts[-1][0]:
                        continue                 # off the simulated curve
                    if m2 < i2[-1] - L.SAME_LOAD:
                        got = _reported(benched, name, lambda lib: L.set_value(lib, key, m2))
                        assert got == ({key} if outside else set()), (name, key, m2, sign, frac)
                        seen.add(("below largest", sign))
                    if m2 > i2[-2] + L.SAME_LOAD:   # the edited index still rises

                        def edit(lib):
                            _end_table_at(lib, c, o, m2)
                            L.set_value(lib, key, m2)
                        # the edited tables' last column now lies at a load no walk ran at:
                        # those entries (o's; every output's of a cell loaded together,
                        # whose points load all outputs by position) have no simulated value
                        together = _get(benched, name)[2][c].together
                        got = {k for k in _reported(benched, name, edit)
                               if not (k[0] in ("timing", "power") and k[1] == c
                                       and (together or k[2] == o) and k[-1] == len(i2) - 1)}
                        assert got == ({key} if outside and sign > 0 else set()), \
                            (name, key, m2, sign, frac)
                        seen.add(("largest", sign))
    assert seen == {(r, s) for r in ("below largest", "largest") for s in (1, -1)}, seen


def test_largest_load_edges(benched):
    """'max_capacitance is the table's largest load' holds within SAME_LOAD (the files' 10
    decimals): on an output whose curve stays below the limit there, largest +- 0.99 x
    SAME_LOAD passes; largest + 1.01 x fails (past the table), largest - 1.01 x fails (now
    it must be where the transition reaches the limit, which it is not); that output
    alone is reported."""
    tried = 0
    for name in NAMES:
        lib, *_, limit = _get(benched, name)
        for c, o, m, pts, tol, i2 in _limit_pins(benched, name):
            if not (L.at_largest(m, i2) and pts[-1][1] < limit - tol):
                continue
            key = ("maxcap", c, o)
            for sign in (1, -1):
                for frac, fails in ((INSIDE, False), (OUTSIDE, True)):
                    val = i2[-1] + sign * frac * L.SAME_LOAD
                    got = _reported(benched, name, lambda lib: L.set_value(lib, key, val))
                    assert got == ({key} if fails else set()), (name, key, val)
            tried += 1
    assert tried, "no output whose max_capacitance is the table's largest load"


@pytest.mark.parametrize("largest", [False, True])
def test_limit_gate_edges(largest):
    """L.limit_ok in both regimes: below the largest load, the limit +- 0.99 x tol passes and
    +- 1.01 x fails; at it, only above the limit fails (1.01 x), anything below passes."""
    lim, tol = 1.5, 0.05
    for sign in (1, -1):
        assert L.limit_ok(lim + sign * INSIDE * tol, lim, largest, tol)
        assert L.limit_ok(lim + sign * OUTSIDE * tol, lim, largest, tol) == \
            (largest and sign < 0)
    assert L.limit_ok(0.2, lim, largest, tol) == largest
    assert not L.limit_ok(float("nan"), lim, largest, tol)


def test_bend_gate_edges():
    """The curvature the tolerance absorbs (T at max_capacitance against the line through
    its neighbours) is capped at MAX_BEND x limit: just inside passes, just outside fails,
    bending either way; the tolerance is allowed('time', limit) + |curvature|; two points
    (max_capacitance at the table's end) bend by nothing."""
    lim = 1.5
    cap = L.MAX_BEND * lim
    for sign in (1, -1):
        for frac, ok in ((INSIDE, True), (OUTSIDE, False)):
            d = sign * frac * cap
            pts = [(0.01, 1.0), (0.03, 1.5 + d), (0.04, 1.75)]    # the line gives 1.5 at 0.03
            assert L.curvature(pts) == pytest.approx(d, abs=1e-12)
            assert L.bend_ok(pts, lim) == ok
            assert L.limit_allowed(lim, pts) == pytest.approx(L.allowed("time", lim) + abs(d))
    assert L.curvature([(0.01, 1.0), (0.02, 1.6)]) == 0.0


@pytest.mark.parametrize("name", NAMES)
def test_max_transition_edges(benched, name):
    """max_transition is the kit's value as written: +- 0.99 x SAME_LIMIT passes, +- 1.01 x
    fails, on the library default and on each pin, that one alone reported."""
    ok = _passing(benched, name)
    for key in [k for k in ok if k[0] == "maxtrans"]:
        fv = ok[key][1]
        for sign in (1, -1):
            for frac, fails in ((INSIDE, False), (OUTSIDE, True)):
                val = fv + sign * frac * L.SAME_LIMIT
                got = _reported(benched, name, lambda lib: L.set_value(lib, key, val))
                assert got == ({key} if fails else set()), (key, val)


@pytest.mark.parametrize("kind,sim,scale,limit", [
    # relative part
    ("time", 0.2, 0, 0.2 * L.REL_TIME), ("cap", 0.01, 0, 0.01 * L.REL_CAP),
    ("power", 0.04, 0.01, 0.04 * L.REL_POWER), ("leak", 0.01, 0, 0.01 * L.REL_LEAK),
    # floors
    ("time", 0.001, 0, L.ABS_TIME), ("power", -0.0001, 0.01, 0.01 * L.POWER_FLOOR),
    ("leak", 1e-5, 0, L.ABS_LEAK),
])
def test_gate_edges(kind, sim, scale, limit):
    """The gate itself in both regimes (relative and floor), each side, just in and out."""
    for sign in (1, -1):
        assert L.agree(kind, sim + sign * INSIDE * limit, sim, scale)
        assert not L.agree(kind, sim + sign * OUTSIDE * limit, sim, scale)
    assert not L.agree(kind, float("nan"), sim, scale)


# ---------------------------------------------------------------- the file's frame

@pytest.mark.parametrize("name", NAMES)
def test_structure_damage_fails(benched, name):
    """A cell, a timing group or an internal_power group removed, an extra one, a corner
    whose voltage or temperature is not the file name's: each reported."""
    lib, _, cells, _, _, _ = _get(benched, name)
    c = next(c for c, x in cells.items() if x)
    o = next(iter(cells[c].functions))

    def drop(kind):
        def edit(lib):
            p = L.pin_groups(L._cellg(lib, c))[o]
            p.groups.remove(p.find(kind)[0])
        return edit

    def extra(lib):
        p = L.pin_groups(L._cellg(lib, c))[o]
        p.groups.append(copy.deepcopy(p.find("internal_power")[0]))
        p.groups[-1].attrs["related_pin"] = o          # an output is no related pin
    assert ("cell", c) in _flagged(benched, name, lambda lib: lib.groups.remove(L._cellg(lib, c)))
    assert any(k[0] == "arcs" for k in _flagged(benched, name, drop("timing")))
    assert any(k[0] == "power" for k in _flagged(benched, name, drop("internal_power")))
    assert any(k[0] == "power" for k in _flagged(benched, name, extra))

    def corner(attr, delta, where="oc"):
        def edit(lib):
            g = lib.find("operating_conditions")[0] if where == "oc" else lib
            g.attrs[attr] = repr(float(g.attrs[attr]) + delta)
        return edit
    for attr, where in (("voltage", "oc"), ("temperature", "oc"), ("nom_voltage", "lib"),
                        ("nom_temperature", "lib")):
        assert ("corner", attr) in _flagged(benched, name, corner(attr, 0.05, where)), attr


@pytest.mark.parametrize("name,corner", [
    ("afslice__tt_025C_1v80.lib", ("tt", 25.0, 1.80)),
    ("afslice__ss_100C_1v60.lib", ("ss", 100.0, 1.60)),
    ("afslice__ff_n40C_1v95.lib", ("ff", -40.0, 1.95)),
])
def test_corner_from_name(name, corner):
    assert L.corner_of(name) == corner


def test_corner_name_refused():
    with pytest.raises(ValueError, match="nokit_025C_1v80"):
        L.corner_of("afslice__nokit_025C_1v80.lib")


@pytest.mark.parametrize("expr,truth", [
    # truth: f over (A, B, S) = 000, 001, 010, ..., 111 (A the high bit)
    ("(A&!B) | (!A&B)", "00111100"),
    ("(!A&!B) | (A&B)", "11000011"),
    ("(A&!S) | (B&S)", "00011011"),          # a mux2 as the kit writes it
    ("A B' + S", "01011101"),                # implicit AND, postfix not, +
    ("A^B", "00111100"),
    ("!(A|B)*!S", "10000000"),
    ("A&(B|0)|1&S&!1", "00000011"),
])
def test_boolean(expr, truth):
    f, names = L.boolean(expr)
    assert names <= {"A", "B", "S"}
    got = "".join(str(f(dict(A=a, B=b, S=s))) for a in (0, 1) for b in (0, 1) for s in (0, 1))
    assert got == truth


@pytest.mark.parametrize("expr", ["A &", "(A | B", "A | | B", "A $ B"])
def test_boolean_refuses(expr):
    with pytest.raises(ValueError, match="bad Boolean"):
        L.boolean(expr)


def test_settle_gate():
    """An event whose output ends within SETTLED of its rail is read; just past it, the
    copy is reported unsettled (and simulate() doubles its slot), on each rail."""
    xor = L.boolean("(A&!B) | (!A&B)")[0]
    cell = L.Cell("t", ["A", "B"], {"X": xor}, ports=["VGND", "VPWR", "A", "B", "X"],
                  pg={"VGND": 0.0, "VPWR": 1.8})
    c = L.Copy(cell, 0.1, {"X": 0.001}, slot=2e-9)
    _, want = L.copy_lines(0, c, 1.8)
    slots = c.timeline()
    base = {}
    for w in want:
        j, what = int(w.split("_")[1]), w.split("_", 2)[2]
        t0, pin, edge, side, _ = slots[j]
        if what.startswith("end"):
            base[w] = 1.8 * xor(dict(side, **{pin: int(edge == "rise")}))
        else:
            base[w] = {"t20": 1e-10, "t50": 2e-10, "t80": 3e-10}.get(what, -1e-15)
    assert L.read_copy(0, c, base, 1.8) is not None
    for w in [w for w in want if "_end_" in w][:4]:
        toward = -1 if base[w] > 0.9 else 1          # away from the rail it should reach
        for frac, settled in ((INSIDE, True), (OUTSIDE, False)):
            got = dict(base, **{w: base[w] + toward * frac * L.SETTLED * 1.8})
            assert (L.read_copy(0, c, got, 1.8) is not None) == settled, (w, frac)


def test_kit_max_transition_header():
    """The kit's default_max_transition is read from the library header: the first one
    before any cell; one found only inside a cell is refused, naming the file."""
    head = ['library ("k") {', "    default_max_transition : 1.2500000000;", '    cell ("c") {',
            "        default_max_transition : 9.0;", "    }", "}"]
    assert L.header_max_transition(head, "k.lib") == 1.25
    late = [head[0]] + head[2:4] + ["    }", head[1], "}"]
    with pytest.raises(ValueError, match="k.lib: no default_max_transition"):
        L.header_max_transition(late, "k.lib")


def test_kit_lib_of(kit):
    """Each file's kit Liberty is the kit's file of the same corner name; a made-up corner
    names no kit file, and reading it fails naming the file."""
    for name in EXPECTED:
        path = L.kit_lib_of(name)
        assert path.is_file() and path.name.endswith(name.removeprefix("afslice_"))
        assert L.kit_max_transition(path) > 0
    with pytest.raises(FileNotFoundError, match="nokit_025C_1v80"):
        L.kit_max_transition(L.kit_lib_of("afslice__nokit_025C_1v80.lib"))


# ---------------------------------------------------------------- the nine points

def test_points_of_a_table():
    """A 7 x 7 table is checked at its four corners, its centre and the middles of its four
    edges; an input pin's 7-entry power table at both ends and the middle."""
    assert L.POINTS(7, 7) == sorted([(0, 0), (0, 6), (6, 0), (6, 6), (3, 3),
                                     (0, 3), (3, 0), (6, 3), (3, 6)])
    assert L.POINTS_1D(7) == [0, 3, 6]


@pytest.mark.parametrize("n", [1, 2, 3, 5])
def test_euler_walk(n):
    """The walk every copy plays: each input rises and falls once from every state of the
    others, one input moving at a time, starting and ending with every input low."""
    inputs = [f"I{k}" for k in range(n)]
    cell = L.Cell("t", inputs, {"Y": lambda e: sum(e.values()) % 2})
    walk = cell.walk()
    seen = {(pin, edge, tuple(sorted(side.items()))) for pin, edge, side, _ in walk}
    assert len(walk) == len(seen) == n * 2 ** n
    level = dict.fromkeys(inputs, 0)
    for pin, edge, side, sw in walk:
        assert side == {p: v for p, v in level.items() if p != pin}
        assert level[pin] == (edge == "fall")
        level[pin] = int(edge == "rise")
        assert sw == {"Y": "rise" if sum(level.values()) % 2 else "fall"}
    assert not any(level.values())


# Every entry type a table point can be: the output tables and the input pins' power.
TABLE_ENTRIES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                 "rise_power", "fall_power", "input rise_power", "input fall_power")


def _position(key):
    """(row, column) of a checked table point's KEY; an input pin's power: (column,)."""
    return key[-1:] if key[0] == "inpower" else key[-2:]


@pytest.mark.parametrize("entry", TABLE_ENTRIES)
def test_one_point_damaged_alone_fails(benched, entry):
    """Each table type at each of its checked positions (nine in a table, three in an
    input pin's): one entry at that position, in one cell of one corner file, doubled, or
    moved from the re-simulated value by 1.01 x the allowed difference up or down, is
    reported and nothing else is; moved by 0.99 x, up or down, nothing is reported. The
    doubled entry is one whose double is past the tolerance (a power above its floor),
    where the file has one at that position."""
    want = set(L.POINTS_1D(7)) if entry.startswith("input") else set(L.POINTS(7, 7))
    want = {(p,) if isinstance(p, int) else p for p in want}
    tried, doubled = set(), set()
    for name in NAMES:
        first, big = {}, {}
        for k, (kind, fv, sv, scale) in _passing(benched, name).items():
            if k[0] in ("timing", "power", "inpower") and _entry(k) == entry:
                first.setdefault(_position(k), (k, fv, sv, scale, kind))
                if abs(fv) > 2 * L.allowed(kind, sv, scale):
                    big.setdefault(_position(k), (k, fv))
        for pos, (key, fv, sv, scale, kind) in first.items():
            a = L.allowed(kind, sv, scale)
            for sign in (1, -1):
                for frac, fails in ((INSIDE, False), (OUTSIDE, True)):
                    val = sv + sign * frac * a
                    got = _reported(benched, name, lambda lib: L.set_value(lib, key, val))
                    assert got == ({key} if fails else set()), (name, key, sv, val, a)
            tried.add(pos)
        for pos, (key, fv) in big.items():
            got = _reported(benched, name, lambda lib: L.set_value(lib, key, 2 * fv))
            assert got == {key}, (name, key, fv)
            doubled.add(pos)
    assert tried == want, (entry, sorted(tried))
    print(f"\n{entry}: doubled at {sorted(doubled)}", end="")


@pytest.mark.parametrize("name", NAMES)
def test_every_point_of_every_table_checked(benched, name):
    """The file's every timing and internal_power table of every arc, output and input
    pin, of every cell, is judged at each of its nine (three) points."""
    lib, corner, cells, results, _, limit = _get(benched, name)
    record = {}
    _check(lib, corner, cells, results, limit, record)
    judged = {}
    for k in record:
        if k[0] in ("timing", "power", "inpower"):
            judged.setdefault(k[:-1] if k[0] == "inpower" else k[:-2], set()).add(_position(k))
    n = 0
    for c, cell in cells.items():
        pins = L.pin_groups(L._cellg(lib, c))
        for p in list(cell.functions) + cell.inputs:
            for grp in pins[p].find("timing") + pins[p].find("internal_power"):
                for tab in grp.groups:
                    if tab.kind not in L.TIMING_TABLES + L.POWER_TABLES:
                        continue
                    pin = grp.attrs.get("related_pin")
                    if p in cell.inputs:
                        key, pts = ("inpower", c, p, tab.kind), {(i,) for i in L.POINTS_1D(7)}
                    elif grp.kind == "timing":
                        key = ("timing", c, p, pin, grp.attrs["timing_sense"], tab.kind)
                        pts = set(L.POINTS(7, 7))
                    else:
                        key, pts = ("power", c, p, pin, tab.kind), set(L.POINTS(7, 7))
                    assert judged.get(key) == pts, (key, judged.get(key))
                    n += 1
    assert n and n == len(judged), (n, len(judged))


# ---------------------------------------------------------------- a cell without body pins

def test_cell_without_body_pins(tmp_path):
    """A cell whose wells are tied to the rails inside it (af_cmp42_1: no VNB or VPB pin,
    its Liberty's pg pins VPWR and VGND alone) is wired with VPWR on the supply and VGND on
    ground; a netlist whose ports are not the Liberty's pins, or a cell without a ground,
    is refused naming it."""
    net = tmp_path / "t.spice"
    net.write_text(".subckt t VGND VPWR A X\n.ends\n")
    g = L.Group("cell", ["t"], groups=[
        L.Group("pg_pin", ["VPWR"], {"pg_type": "primary_power"}),
        L.Group("pg_pin", ["VGND"], {"pg_type": "primary_ground"})])
    cell = L.Cell("t", ["A"], {"X": lambda e: e["A"]})
    L.attach_netlist(cell, net, g, 1.8)
    assert cell.pg == {"VPWR": 1.8, "VGND": 0.0} and cell.ports == ["VGND", "VPWR", "A", "X"]
    lines, _ = L.copy_lines(0, L.Copy(cell, 0.1, {"X": 0.001}, slot=1e-9), 1.8)
    assert "xc0 0 c0_vdd c0_A c0_X t" in lines
    net.write_text(".subckt t VGND VPWR VNB VPB A X\n.ends\n")
    with pytest.raises(ValueError, match=r"t\.spice: \.subckt t ports"):
        L.attach_netlist(L.Cell("t", ["A"], {"X": lambda e: e["A"]}), net, g, 1.8)
    net.write_text(".subckt t VPWR A X\n.ends\n")
    with pytest.raises(ValueError, match="t: no primary power and ground"):
        L.attach_netlist(L.Cell("t", ["A"], {"X": lambda e: e["A"]}), net,
                         L.Group("cell", ["t"], groups=g.groups[:1]), 1.8)


# ---------------------------------------------------------------- (e) the bench's reader

def _tree(g):
    return (g.kind, g.args, g.attrs, [_tree(x) for x in g.groups])


@pytest.mark.parametrize("name", EXPECTED)
def test_reader_reads_what_afslice_reads(name):
    """The bench's own reader and afslice's parser read each committed file to the same
    groups, attributes and tables (the one place the two meet)."""
    from afslice.views.liberty import parse_liberty
    mine, theirs = L.read_liberty(LIBDIR / name), parse_liberty(LIBDIR / name)
    assert _tree(mine) == _tree(theirs)
    tables = [t for c in mine.find("cell") for p in c.find("pin")
              for grp in p.find("timing") + p.find("internal_power") for t in grp.groups]
    assert len(tables) > 50 and all(L.table(mine, t)[2] for t in tables)


GARBLED = [
    ("unclosed group", lambda t: t[:t.rindex("}")], r":\d+: group library .* is not closed"),
    ("cut file", lambda t: t[:t.index("values(") + 7], r":\d+: file ends inside values"),
    ("cut inside a string", lambda t: t[:t.index("values(") + 30],
     r":\d+: unreadable Liberty: an unclosed comment or string"),
    ("non-number in a table", lambda t: re.sub(r'(values\(")([-0-9.]+)', r"\1x\2", t, count=1),
     r":\d+: values: not a list of numbers"),
    ("stray closing brace", lambda t: t.replace("    }\n", "    }\n}\n", 1),
     r":\d+: '}' closes no group"),
    ("attribute without value", lambda t: t.replace("area : ", "area : ;", 1), r":\d+: attribute area has no value"),
    ("unclosed comment", lambda t: t + "/* no end", r":\d+: unreadable Liberty: an unclosed comment"),
]


@pytest.mark.parametrize("what,damage,cause", GARBLED, ids=[g[0] for g in GARBLED])
def test_reader_refuses_garbled(tmp_path, what, damage, cause):
    """A garbled copy of a committed file is refused with a one-line error naming the file,
    its line and the cause."""
    bad = tmp_path / "garbled.lib"
    bad.write_text(damage((LIBDIR / EXPECTED[0]).read_text()))
    with pytest.raises(L.LibertyError) as e:
        L.read_liberty(bad)
    msg = str(e.value)
    assert "\n" not in msg and msg.startswith(str(bad)), msg
    assert re.search(cause, msg), msg


def test_model_lines_give_the_whole_sections_figures(netlists, tmp_path):
    """The bench loads its corner's section of the kit's model lib without the legacy
    discrete block (L.model_lines): a copy of af_xnx2_1 (its every event at tt) gives every
    measure to the printed digit as with the whole section loaded by .lib."""
    lib = L.read_liberty(LIBDIR / EXPECTED[0])
    corner = L.corner_of(EXPECTED[0])
    _, copies = L.plan(lib, corner, {"af_xnx2_1": netlists["af_xnx2_1"]})
    c = min((c for c in copies if c.state is None and c.out is None),
            key=lambda c: (c.slew, sum(c.loads.values())))
    c.slot = c.slot_guess()
    whole, part = (L.run_deck([c], *corner, tmp_path / str(w), whole_section=w)[0]
                   for w in (True, False))
    assert len(whole) == 10 * len(c.cell.walk()) and whole == part
    lines = L.model_lines(corner[0])
    assert any("continuous/models_fet" in x for x in lines)
    assert not [x for x in lines if "corners/" in x or "rescap/" in x]
    with pytest.raises(ValueError, match=r"sky130\.lib\.spice: no \.lib nokit section"):
        L.model_lines("nokit")
