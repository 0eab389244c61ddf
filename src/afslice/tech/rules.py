"""The relaxed-rule table: kit minimum + recorded margin = drawn value.

rules.csv is the single source of every dimension the layout code draws. Each row names
the kit rule it answers (periphery.csv naming: poly.2, licon.11a ...). tests/test_tech.py
checks every minimum against the kit's own table and that drawn = min + margin.
"""
import csv
from dataclasses import dataclass
from pathlib import Path

TABLE = Path(__file__).with_name("rules.csv")
GRID = 0.005  # x.1b: manufacturing grid for everything but a few mask layers


@dataclass(frozen=True)
class Rule:
    key: str
    rule: str
    what: str
    min: float
    margin: float
    drawn: float


def load(path=TABLE):
    with open(path, newline="") as f:
        rows = [Rule(r["key"], r["rule"], r["what"], float(r["min"]), float(r["margin"]),
                     float(r["drawn"])) for r in csv.DictReader(f)]
    return {r.key: r for r in rows}


RULES = load()


def d(key):
    """Drawn value of a rule, in um."""
    return RULES[key].drawn


def kit_minima(periphery_csv):
    """Read the kit's periphery.csv into {rule name: minimum in um}.

    Sections open with a row such as '(poly.-),Poly' or '(n/ psd.-),...'; rows below
    give the rule number in column 0 and the value in column 3. Where a number repeats
    (Al and Cu flows), the first row (the Al flow this kit uses) wins.
    """
    out = {}
    prefixes = []
    with open(periphery_csv, newline="", encoding="utf-8", errors="replace") as f:
        for row in csv.reader(f):
            if not row:
                continue
            head = row[0].strip()
            if head.startswith("(") and ".-" in head:
                name = head[1:head.index(".-")]
                prefixes = ["nsd", "psd"] if name.replace(" ", "") == "n/psd" else [name]
                continue
            if not prefixes or len(row) < 4 or not head:
                continue
            try:
                value = float(row[3])
            except ValueError:
                continue
            for p in prefixes:
                out.setdefault(f"{p}.{head}", value)
    return out
