import re
from pathlib import Path

import pytest

from reigm import tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
PENDING = ROOT / "signoff" / "pending"


@pytest.fixture(scope="session")
def table():
    """Opens a built table; a missing one fails the test, since 'make unit' builds them first."""
    def open_one(device, corner="tt"):
        try:
            return tables.open_table(device, corner, TABLES)
        except tables.TableError as error:
            pytest.fail(f"{error} (run 'make tables')")
    return open_one


def listed_misses(block):
    """(case, corner, figure) of the miss:BLOCK-agreement:CASE:CORNER:FIGURE rows of signoff/pending."""
    keys = set()
    for line in PENDING.read_text().splitlines():
        match = re.match(rf"miss:{block}-agreement:(\w+):(\w+):(\w+)\s", line + " ")
        if match:
            keys.add(match.groups())
    return keys


def unlisted_misses(rows, listed):
    return [row for row in rows if not row["within"] and
            (row["case"], row["corner"], row["figure"]) not in listed]


def agreement_problems(rows, refused, listed, report, what):
    """Unlisted misses and refused cases of an agreement run, as messages."""
    unlisted = unlisted_misses(rows, listed)
    problems = []
    if unlisted:
        problems.append(f"{len(unlisted)} {what}:\n" + report(unlisted, listed))
    for row in refused:
        problems.append(f"{row['case']} was not sized: {row['refused']}")
    return problems
