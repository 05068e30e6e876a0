from pathlib import Path

import pytest

from reigm import tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"


@pytest.fixture(scope="session")
def table():
    """Opens a built table; a missing one fails the test, since 'make unit' builds them first."""
    def open_one(device, corner="tt"):
        try:
            return tables.open_table(device, corner, TABLES)
        except tables.TableError as error:
            pytest.fail(f"{error} (run 'make tables')")
    return open_one
