import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from reigm import kit, spice, tables

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "tables"
PENDING = ROOT / "signoff" / "pending"

# one ngspice run at a time for each core this process may use
JOBS = len(os.sched_getaffinity(0))
STARTED = {}


@pytest.fixture(scope="session", autouse=True)
def agreements_in_background(request, tmp_path_factory):
    """Starts the agreement run of every selected module that has one, before the
    first test, so its simulations go on while the other tests run.

    The threads share JOBS ngspice slots; a module's agreement fixture waits for
    its own run with agreement_of.
    """
    spice.share(JOBS)
    modules = {item.module for item in request.session.items
               if "agreement" in item.fixturenames}
    # The threads' model cut goes to the temporary folder, which some tests move
    # for a while, so it is made here before any of them runs.
    if modules:
        kit.fast_library()
    with ThreadPoolExecutor(max_workers=max(1, len(modules))) as pool:
        for module in sorted(modules, key=lambda module: module.__name__):
            folder = tmp_path_factory.mktemp(f"{module.__name__}_agreement")
            STARTED[module.__name__] = pool.submit(module.run_agreement, folder)
        yield
        for future in STARTED.values():
            future.cancel()


def agreement_of(module):
    """The rows and refusals of a module's agreement run, started at the session's start."""
    if module not in STARTED:
        pytest.fail(f"no agreement run was started for {module}")
    return STARTED[module].result()


def run_cases(function, cases, folder):
    """function(case, folder) of every case in threads; rows split into compared and refused."""
    with ThreadPoolExecutor(max_workers=len(cases)) as pool:
        futures = [pool.submit(function, path, Path(folder) / path.stem) for path in cases]
        rows = [row for future in futures for row in future.result()]
    return [row for row in rows if "refused" not in row], \
        [row for row in rows if "refused" in row]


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
