"""Comparator sizing: predictions against ngspice over the case set."""
import json
from pathlib import Path

import pytest

from conftest import (JOBS, ROOT, TABLES, agreement_of, agreement_problems, listed_misses,
                      run_cases)
from reigm import comparator, comparator_verify, kit

CASES = sorted((ROOT / "tests" / "cases" / "comparator").glob("*.toml")) + \
    [ROOT / "sizing" / "comparator.toml"]
STAGE = ROOT / "sizing" / "comparator.toml"


def corners_of(path):
    return tuple(kit.CORNERS) if path == STAGE else ("tt",)


def size_and_verify(path, folder):
    """Sizes one case and compares it at its corners and over 30 mismatch samples.

    A case the tool refuses comes back as one row with the reason, so that the
    other cases are still compared.
    """
    folder = Path(folder)
    try:
        design = comparator.size(comparator.read_requirements(path), TABLES)
    except comparator.InfeasibleError as error:
        return [{"case": path.stem, "corner": "-", "figure": "sizing", "refused": str(error)}]
    params, sheet = comparator.write(design, folder / f"{design['name']}.json",
                                     folder / f"{design['name']}.sch")
    written = json.loads(params.read_text())
    rows = []
    for corner in corners_of(path):
        simulated = comparator_verify.simulate(written, sheet, corner, folder / corner, ROOT)
        rows += [dict(row, case=design["name"], corner=corner)
                 for row in comparator_verify.compare(written, simulated, corner)]
    monte = comparator_verify.monte_carlo(written, sheet, folder / "mc", jobs=JOBS, root=ROOT)
    rows += [dict(row, case=design["name"], corner="tt")
             for row in comparator_verify.compare(written, monte, "tt")]
    check = comparator_verify.systematic_check(written, monte)
    rows.append(dict(check, case=design["name"], corner="tt", unit="V", predicted=0.0,
                     error=check["simulated"], tolerance=check["limit"]))
    return rows


def run_agreement(folder):
    return run_cases(size_and_verify, CASES, folder)


@pytest.fixture(scope="session")
def agreement(table):
    table("nfet_g5v0d10v5")
    return agreement_of(__name__)


def tolerance_report(rows, listed):
    lines = [f"{'case':<26}{'corner':<7}{'figure':<19}{'predicted':>12}{'simulated':>12}"
             f"{'error':>9}{'allowed':>9}"]
    for row in rows:
        key = (row["case"], row["corner"], row["figure"])
        mark = "" if row["within"] else ("  listed miss" if key in listed else "  MISS")
        if row["figure"] == "systematic_offset":
            lines.append(f"{row['case']:<26}{row['corner']:<7}{row['figure']:<19}{'':>12}"
                         f"{row['simulated']:>12.4g}{'':>9}{row['limit']:>9.3g}{mark}")
            continue
        lines.append(f"{row['case']:<26}{row['corner']:<7}{row['figure']:<19}"
                     f"{row['predicted']:>12.4g}{row['simulated']:>12.4g}"
                     f"{row['error'] * 100:>8.1f}%{row['tolerance'] * 100:>8.0f}%{mark}")
    return "\n".join(lines)


def test_agreement_within_tolerance(agreement):
    rows, refused = agreement
    listed = listed_misses("comparator")
    print(tolerance_report(rows, listed))
    problems = agreement_problems(rows, refused, listed, tolerance_report,
                                  "figures outside their agreement tolerance")
    assert not problems, "\n".join(problems)


def test_every_case_and_figure_was_compared(agreement):
    rows, refused = agreement
    assert not refused
    names = {comparator.read_requirements(path)["name"] for path in CASES}
    assert len(names) >= 5
    compared = {(row["case"], row["corner"], row["figure"]) for row in rows}
    linear = set(comparator_verify.FIGURES) - {"offset_sigma"}
    expected = {(comparator.read_requirements(path)["name"], corner, figure)
                for path in CASES for corner in corners_of(path) for figure in linear}
    expected |= {(name, "tt", figure) for name in names
                 for figure in ("offset_sigma", "systematic_offset")}
    assert compared == expected


def test_listed_misses_still_miss(agreement):
    rows, _ = agreement
    missed = {(row["case"], row["corner"], row["figure"]) for row in rows if not row["within"]}
    assert listed_misses("comparator") <= missed, "a listed miss now agrees; drop its row from signoff/pending"


def test_committed_stage_outputs_are_current(tmp_path, table):
    table("nfet_g5v0d10v5")
    design = comparator.size(comparator.read_requirements(STAGE.relative_to(ROOT)), TABLES)
    comparator.write(design, tmp_path / "comparator.json", tmp_path / "comparator.sch")
    for name in ("comparator.json", "comparator.sch", "comparator.sym"):
        committed = ROOT / ("sizing" if name.endswith(".json") else "xschem") / name
        assert (tmp_path / name).read_text() == committed.read_text(), \
            f"{committed} is stale; run make sizing"
