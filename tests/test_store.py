"""The artefact store (afslice.store): an artefact is made once per key and served to
every later request, in this process or another; a changed input, parameter or source
makes it anew; a damaged or half-made copy is never served; an artefact made from a file
that is not the project's own (a damaged copy in a test's folder) is never stored."""
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from afslice import store
from afslice.tools import ToolError


@pytest.fixture
def own(tmp_path, monkeypatch):
    """A store in tmp_path, and a folder whose files count as the project's own (as the
    kit's do), so a test can change an input."""
    monkeypatch.setenv(store.STORE_ENV, str(tmp_path / "store"))
    mine = tmp_path / "mine"
    mine.mkdir()
    real = store._kit_roots
    monkeypatch.setattr(store, "_kit_roots", lambda: real() + [mine.resolve()])
    return mine


def maker(calls, text="made"):
    def make(folder):
        calls.append(folder)
        (folder / "out.txt").write_text(text)
        return {"n": len(calls)}
    return make


def test_second_request_served_from_the_first(own):
    calls = []
    a, va = store.artefact("k", "x", maker(calls), params={"p": 1})
    b, vb = store.artefact("k", "x", maker(calls), params={"p": 1})
    assert len(calls) == 1 and a == b and va == vb == {"n": 1}
    assert (b / "out.txt").read_text() == "made"


def test_another_process_is_served(own, tmp_path):
    """A second process asks for the key the first made: its MAKE never runs."""
    store.artefact("k", "x", maker([]))
    code = textwrap.dedent("""
        from afslice import store
        def make(folder):
            raise SystemExit("made again")
        f, v = store.artefact("k", "x", make)
        print(f)
    """)
    out = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                         env=dict(os.environ))
    assert out.returncode == 0, out.stderr
    assert Path(out.stdout.strip()).parent.parent == tmp_path / "store"


def test_two_processes_at_once_make_it_once(own, tmp_path):
    """Two processes ask for one key together: one makes it (a second's MAKE would log a
    second line), the other waits on its lock and is served."""
    log = tmp_path / "makes.log"
    code = textwrap.dedent(f"""
        import time
        from afslice import store
        def make(folder):
            with open({str(log)!r}, "a") as f:
                f.write("made\\n")
            time.sleep(1.0)
            (folder / "out.txt").write_text("x")
        store.artefact("k", "together", make)
    """)
    procs = [subprocess.Popen([sys.executable, "-c", code]) for _ in range(2)]
    assert [p.wait(timeout=60) for p in procs] == [0, 0]
    assert log.read_text().splitlines() == ["made"]


def test_changed_parameter_input_or_source_is_made_anew(own, monkeypatch):
    calls = []
    inp = own / "input.txt"
    inp.write_text("one")
    first, _ = store.artefact("k", "x", maker(calls), params={"p": 1}, inputs=[inp])
    store.artefact("k", "x", maker(calls), params={"p": 2}, inputs=[inp])
    assert len(calls) == 2
    inp.write_text("two")
    changed, _ = store.artefact("k", "x", maker(calls), params={"p": 1}, inputs=[inp])
    assert len(calls) == 3 and changed != first
    inp.write_text("one")                     # back as it was: served again
    again, _ = store.artefact("k", "x", maker(calls), params={"p": 1}, inputs=[inp])
    assert len(calls) == 3 and again == first
    monkeypatch.setattr(store, "source", lambda: "another source")
    store.artefact("k", "x", maker(calls), params={"p": 1}, inputs=[inp])
    assert len(calls) == 4


def test_an_input_made_by_the_store_counts_as_the_projects(own, tmp_path):
    """A file the store made (copied anywhere) may key another artefact; the same file
    with one byte changed may not."""
    folder, _ = store.artefact("k", "x", maker([], "abc"))
    copy = tmp_path / "copy.txt"
    copy.write_bytes((folder / "out.txt").read_bytes())
    got, _ = store.artefact("k2", "y", maker([]), inputs=[copy])
    assert got.parent.parent == tmp_path / "store"
    copy.write_text("abd")
    assert not store.trusted(copy)


def test_damaged_copy_is_never_served(own):
    """A stored file changed in place (same size), a file added, a file removed, the
    manifest lost (a half-made folder) or garbled: each time the artefact is made anew."""
    calls = []
    folder, _ = store.artefact("k", "x", maker(calls))
    for damage in (lambda: (folder / "out.txt").write_text("mide"),
                   lambda: (folder / "extra.txt").write_text("x"),
                   lambda: (folder / "out.txt").unlink(),
                   lambda: (folder / "manifest.json").unlink(),
                   lambda: (folder / "manifest.json").write_text('{"files": {')):
        n = len(calls)
        damage()
        again, _ = store.artefact("k", "x", maker(calls))
        assert len(calls) == n + 1 and again == folder
        assert (folder / "out.txt").read_text() == "made" and not (folder / "extra.txt").exists()


def test_same_size_same_mtime_damage_is_found(own):
    """The check reads every byte again: a change that keeps size and mtime is found."""
    calls = []
    folder, _ = store.artefact("k", "x", maker(calls))
    f = folder / "out.txt"
    st = f.stat()
    f.write_text("mide")
    os.utime(f, ns=(st.st_atime_ns, st.st_mtime_ns))
    store.artefact("k", "x", maker(calls))
    assert len(calls) == 2


def test_damaged_input_is_never_written_into_the_store(own, tmp_path):
    """An input that is neither the project's nor the store's (a test's damaged copy):
    MAKE runs in the caller's folder and the store gains nothing; without a folder of the
    caller's it is a one-line error."""
    bad = tmp_path / "damaged.gds"
    bad.write_text("not the drawing")
    before = sorted((tmp_path / "store").rglob("*")) if (tmp_path / "store").exists() else []
    calls = []
    folder, _ = store.artefact("pex", "c", maker(calls), inputs=[bad], here=tmp_path / "here")
    assert folder == tmp_path / "here" and len(calls) == 1
    after = sorted((tmp_path / "store").rglob("*")) if (tmp_path / "store").exists() else []
    assert after == before
    with pytest.raises(ToolError, match="not the project's own"):
        store.artefact("pex", "c", maker(calls), inputs=[bad])


def test_a_failed_make_stores_nothing(own):
    def broken(folder):
        (folder / "half.txt").write_text("x")
        raise ToolError("the tool failed")
    with pytest.raises(ToolError):
        store.artefact("k", "x", broken)
    calls = []
    folder, _ = store.artefact("k", "x", maker(calls))
    assert len(calls) == 1 and not (folder / "half.txt").exists()


def test_missing_input_is_one_line(own, tmp_path):
    with pytest.raises(ToolError, match="input not found"):
        store.artefact("k", "x", maker([]), inputs=[tmp_path / "none.gds"])


def test_cell_drawing_and_extraction_served(kit, tmp_path, monkeypatch):
    """The real artefacts: a cell's drawing and its extraction come from one store folder
    each time; the extraction of a damaged copy of the drawing is made in the cell's build
    folder, not stored."""
    monkeypatch.setenv(store.STORE_ENV, str(tmp_path / "store"))
    g1 = store.gds("af_xnx2_1")
    g2 = store.gds("af_xnx2_1")
    assert g1 == g2 and g1.is_relative_to(tmp_path / "store")
    built = store.build_gds("af_xnx2_1", tmp_path / "copy.gds")
    e1 = store.extracted("af_xnx2_1", built)
    assert e1.is_relative_to(tmp_path / "store") and store.extracted("af_xnx2_1", g1) == e1
    bad = tmp_path / "bad.gds"
    data = bytearray(built.read_bytes())
    data[-20] ^= 1
    bad.write_bytes(bytes(data))
    kinds = sorted(p.name for p in (tmp_path / "store").iterdir())
    try:
        e2 = store.extracted("af_xnx2_1", bad)
    except ToolError:
        e2 = None                     # Magic may refuse the damaged file: still not stored
    assert e2 is None or not e2.is_relative_to(tmp_path / "store")
    assert sorted(p.name for p in (tmp_path / "store").iterdir()) == kinds
    assert len(list((tmp_path / "store" / "ext").glob("*/manifest.json"))) == 1


def test_a_planted_fault_shuts_the_store(monkeypatch):
    """A patch of the project (the fixture's or a context's) shuts the store while it
    holds; the environment's does not; undone, the store opens again."""
    from afslice.bench import transitions as tb
    assert not store.patched()
    monkeypatch.setenv("AFSLICE_SOME_SETTING", "1")
    assert not store.patched()
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(tb, "CHUNK", 3)
        assert store.patched()
    assert not store.patched()
    monkeypatch.setattr(tb, "CHUNK", 3)
    assert store.patched()


def test_a_drawing_with_a_planted_fault_is_not_stored(kit, tmp_path, monkeypatch):
    """A cell's drawing made while a test has replaced its build() is made in the cell's
    build folder; the store's drawing, asked for afterwards, is the real one."""
    from afslice import cells
    monkeypatch.setenv(store.STORE_ENV, str(tmp_path / "store"))
    mod = cells.CELLS["af_xnx2_1"]
    real = store.gds("af_xnx2_1").read_bytes()
    calls = []

    def planted():
        calls.append(1)
        return cells.CELLS["af_mux2_1"].build()
    with pytest.MonkeyPatch.context() as mp:
        mp.setattr(mod, "build", planted)
        fake = store.gds("af_xnx2_1")
        assert calls and not fake.is_relative_to(tmp_path / "store")
        assert fake.read_bytes() != real
    assert store.gds("af_xnx2_1").read_bytes() == real
