"""docs/gates.md names real tests: every `file::function` it cites is a test function in
tests/, and every row of its tables names at least one."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "docs" / "gates.md"
CITE = re.compile(r"\b(test_\w+\.py)::(test_\w+)")


def cited(text):
    return CITE.findall(text)


def missing(text, tests=ROOT / "tests"):
    """Cited tests that are not defined: (file, function)."""
    return [(f, fn) for f, fn in cited(text)
            if not (tests / f).is_file() or not re.search(rf"^def {fn}\(", (tests / f).read_text(), re.M)]


def rows_without_tests(text):
    rows = [l for l in text.splitlines() if l.startswith("| ") and not l.startswith("| Gate ")]
    return [r.split("|")[1].strip() for r in rows if not cited(r)]


def test_every_cited_test_exists_and_every_row_cites_one():
    text = DOC.read_text()
    assert len(cited(text)) > 50
    assert missing(text) == []
    assert rows_without_tests(text) == []


def test_a_wrong_citation_is_caught():
    assert missing("test_drawing.py::test_no_such_test") == [("test_drawing.py", "test_no_such_test")]
    assert missing("test_nowhere.py::test_drawn_clean_at_every_maximum") != []
    assert rows_without_tests("| Gate | x |\n| A gate | none |\n") == ["A gate"]
