"""The CI cost benchmark's bookkeeping (afslice.qa.cicost): the ledger lines summed per
test file and per step, the costliest listed first whichever order they came in, a
report section replaced alone, and a garbled ledger or kept run refused naming the file.
(The benchmark itself runs the suite: `make bench-ci`, never a test.)"""
import json

import pytest

from afslice.qa import cicost

RUN = {"cores": 2, "cpus": "0,1", "commit": "abc", "date": "2026-12-18", "command": "pytest",
       "exit": 0, "wall": 100.0, "cpu": 150.0, "other": 0.5, "machine_cores": 8}


def rows(order):
    """Two files, the second the costlier in core-seconds but not in wall time, and two
    steps, given in ORDER."""
    r = [{"kind": "test", "name": "tests/test_a.py::t1|setup", "wall": 30.0, "cpu": 10.0, "ok": True},
         {"kind": "test", "name": "tests/test_a.py::t1|call", "wall": 5.0, "cpu": 5.0, "ok": True},
         {"kind": "test", "name": "tests/test_b.py::t2|call", "wall": 20.0, "cpu": 90.0, "ok": True},
         {"kind": "step", "name": "pex af_x", "wall": 2.0, "cpu": 2.0, "ok": True},
         {"kind": "step", "name": "block cmp16", "wall": 60.0, "cpu": 120.0, "ok": True},
         {"kind": "step", "name": "pex af_x", "wall": 3.0, "cpu": 3.0, "ok": True}]
    return r if order else r[::-1]


def _lines(text, head):
    """The rows of the table whose header line starts with HEAD."""
    lines = text.splitlines()
    i = next(k for k, l in enumerate(lines) if l.startswith(head))
    out = []
    for l in lines[i + 2:]:
        if not l.startswith("| "):
            break
        out.append(l)
    return out


@pytest.mark.parametrize("order", [True, False])
def test_files_and_steps_summed_costliest_first(order):
    text = cicost.table(rows(order), RUN)
    files = _lines(text, "| test file |")
    assert files[0] == "| tests/test_b.py | 1 | 20 | 90 |"
    assert files[1] == "| tests/test_a.py | 1 | 35 | 15 |"
    phases = _lines(text, "| test | phase |")
    assert phases[0].startswith("| tests/test_b.py::t2 | call | 20 | 90 |")
    assert phases[1].startswith("| tests/test_a.py::t1 | setup | 30 | 10 |")
    steps = _lines(text, "| step | made |")
    assert steps == ["| block cmp16 | 1 | 60 | 120 |", "| pex af_x | 2 | 5 | 5 |"]
    assert "exit 0, 100 s wall, 150 core-s (1.50 cores busy" in text


def test_section_replaced_alone(tmp_path):
    rep = tmp_path / "ci_cost.md"
    cicost.write_section(rep, "2 cores", "two, first")
    cicost.write_section(rep, "8 cores", "eight")
    cicost.write_section(rep, "2 cores", "two, second")
    text = rep.read_text()
    assert text.startswith("# What CI costs")
    assert "two, first" not in text and text.count("## 2 cores") == 1
    assert text.index("## 2 cores\n\ntwo, second") < text.index("## 8 cores\n\neight")


def test_garbled_ledger_names_the_file(tmp_path):
    (tmp_path / "1.jsonl").write_text(json.dumps(rows(True)[0]) + "\n{not json\n")
    with pytest.raises(SystemExit, match=r"1\.jsonl:2: not a JSON line"):
        cicost._read(tmp_path)


def test_garbled_kept_run_names_the_file_and_writes_nothing(tmp_path):
    kept = tmp_path / "run.json"
    kept.write_text('{"run": {}}')
    rep = tmp_path / "ci_cost.md"
    with pytest.raises(SystemExit, match="run.json: not a run kept by --json"):
        cicost.main(["--from-json", str(kept), "--report", str(rep)])
    assert not rep.exists()


def test_a_failed_suite_leaves_the_report(tmp_path):
    kept = tmp_path / "run.json"
    kept.write_text(json.dumps({"run": dict(RUN, exit=1), "rows": rows(True)}))
    rep = tmp_path / "ci_cost.md"
    rep.write_text("as it was\n")
    assert cicost.main(["--from-json", str(kept), "--report", str(rep)]) == 1
    assert rep.read_text() == "as it was\n"


def test_the_ledger_records_a_step(tmp_path, monkeypatch):
    monkeypatch.setenv(cicost.ENV, str(tmp_path))
    with cicost.measured("step", "pex af_x"):
        sum(range(1000))
    (line,) = [json.loads(l) for f in tmp_path.glob("*.jsonl") for l in f.read_text().splitlines()]
    assert line["kind"] == "step" and line["name"] == "pex af_x" and line["ok"]
    assert line["wall"] >= 0 and line["cpu"] >= 0


CELLS, BLOCKS = ["af_a_1", "af_b_1", "af_d_1"], ["blk1", "blk2"]


def owned_rows():
    return [
        {"kind": "test", "name": "tests/t.py::test_x[af_a_1]|call", "wall": 1, "cpu": 10.0, "ok": True},
        {"kind": "test", "name": "tests/t.py::test_x[af_b_1]|call", "wall": 1, "cpu": 30.0, "ok": True},
        {"kind": "test", "name": "tests/t.py::test_x[af_d_1]|call", "wall": 1, "cpu": 100.0, "ok": True},
        {"kind": "test", "name": "tests/b.py::test_y[blk1-af_a_1]|call", "wall": 1, "cpu": 40.0, "ok": True},
        {"kind": "test", "name": "tests/e.py::test_z|call", "wall": 1, "cpu": 20.0, "ok": True},
        {"kind": "test", "name": "tests/d.py::test_w|call", "wall": 1, "cpu": 7.0, "ok": True},
        {"kind": "test", "name": "tests/all.py::test_every_cell|call", "wall": 1, "cpu": 200.0, "ok": True},
        {"kind": "step", "name": "char af_b_1 tt", "wall": 1, "cpu": 50.0, "ok": True,
         "test": "tests/all.py::test_every_cell"},
        {"kind": "step", "name": "pex af_a_1", "wall": 1, "cpu": 5.0, "ok": True,
         "test": "tests/t.py::test_x[af_a_1]"},
    ]


@pytest.mark.parametrize("order", [True, False])
def test_costs_split_by_owner(order):
    """A block's test of a cell is the block's; a file mapped to a block or a cell is its; a step
    named after a cell inside a test of every cell moves to that cell; one inside the
    cell's own test is not counted twice; the rest is what no one owns."""
    rows = owned_rows() if order else owned_rows()[::-1]
    cells, blocks, rest = cicost.split_costs(rows, CELLS, BLOCKS, {"tests/e.py": "blk2",
                                                                   "tests/d.py": "af_d_1"})
    assert cells == {"af_a_1": 10.0, "af_b_1": 80.0, "af_d_1": 107.0}
    assert blocks == {"blk1": 40.0, "blk2": 20.0}
    assert rest == 150.0


def test_projection_of_the_release():
    """single = mean of the single-height cells, double = the double-height one, block =
    the mean block; the release's core-seconds at the run's use of its cores."""
    run = dict(RUN, cores=2, wall=100.0, cpu=160.0)          # 80 % of 2 cores
    text = "\n".join(cicost.projection(owned_rows(), run, CELLS, BLOCKS, double=["af_d_1"],
                                       uses={"tests/e.py": "blk2", "tests/d.py": "af_d_1"},
                                       release=(13, 2, 4)))
    # single (10 + 80) / 2 = 45, double 107, block (40 + 20) / 2 = 30, rest 150
    total = 150 + 13 * 45 + 2 * 107 + 4 * 30
    assert "An added single-height cell: about 45 core-s" in text
    assert "a double-height one about 107; an added block about 30" in text
    assert f": {total} core-s, at this run's use of its 2 cores (80%) about {total / 1.6 / 60:.0f} minutes" in text


def test_a_step_counts_its_own_tool_runs(tmp_path, monkeypatch):
    """Two steps side by side in one process, one running one tool process and the other
    three on a tools.Pool: each is charged its own runs' core-seconds (0.5 s of CPU each,
    burnt by the process itself), not the other's."""
    import sys
    import threading
    from afslice import tools
    monkeypatch.setenv(cicost.ENV, str(tmp_path))
    burn = [sys.executable, "-c",
            "import time\nt = time.process_time()\nwhile time.process_time() - t < 0.5: pass"]

    def step(name, n):
        with cicost.measured("step", name):
            with tools.Pool(3) as pool:
                list(pool.map(lambda k: tools.run(burn, tmp_path / f"{name}{k}", "b.log"), range(n)))
    ts = [threading.Thread(target=step, args=a) for a in (("one", 1), ("three", 3))]
    for t in ts:
        t.start()
    for t in ts:
        t.join()
    got = {json.loads(l)["name"]: json.loads(l)["cpu"] for f in tmp_path.glob("*.jsonl")
           for l in f.read_text().splitlines()}
    assert 0.5 <= got["one"] < 1.0, got
    assert 1.5 <= got["three"] < 2.5, got
