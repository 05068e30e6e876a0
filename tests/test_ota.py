"""OTA sizing: predictions against ngspice over the case set, infeasible requests, bad files."""
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import ROOT, TABLES, agreement_of, agreement_problems, listed_misses, run_cases
from reigm import lookup, netlist, ota, schematic, verify

CASES = sorted((ROOT / "tests" / "cases" / "ota").glob("*.toml")) + [ROOT / "sizing" / "ota.toml"]
STAGE = ROOT / "sizing" / "ota.toml"
INFEASIBLE = {
    "budget_too_small": "current budget",
    "settling_too_fast": "settling time",
    "gain_out_of_reach": "DC gain",
    "swing_too_wide": "output swing",
}


def corners_of(path):
    return ("tt", "ss", "ff") if path == STAGE else ("tt",)


def size_and_verify(path, folder):
    """Sizes one case, writes it and simulates it at its corners; returns its table rows.

    A case the tool refuses comes back as one row with the reason, so that the
    other cases are still compared.
    """
    folder = Path(folder)
    name = path.stem if path != STAGE else "ota"
    try:
        design = ota.size(ota.read_requirements(path), TABLES)
    except (ota.InfeasibleError, lookup.RangeError) as error:
        return [{"case": name, "corner": "-", "figure": "sizing", "refused": str(error)}]
    params, sheet = ota.write(design, folder / f"{design['name']}.json",
                              folder / f"{design['name']}.sch")
    written = json.loads(params.read_text())
    rows = []
    for corner in corners_of(path):
        simulated = verify.simulate(written, sheet, corner, folder / corner, ROOT)
        for row in verify.compare(written, simulated, corner):
            rows.append(dict(row, case=design["name"], corner=corner))
    return rows


def run_agreement(folder):
    return run_cases(size_and_verify, CASES, folder)


@pytest.fixture(scope="session")
def agreement(table):
    table("nfet_g5v0d10v5")
    return agreement_of(__name__)


def tolerance_report(rows, listed):
    lines = [f"{'case':<26}{'corner':<7}{'figure':<18}{'predicted':>12}{'simulated':>12}{'error':>8}"]
    for row in rows:
        key = (row["case"], row["corner"], row["figure"])
        mark = "" if row["within"] else ("  listed miss" if key in listed else "  MISS")
        lines.append(f"{row['case']:<26}{row['corner']:<7}{row['figure']:<18}"
                     f"{row['predicted']:>12.4g}{row['simulated']:>12.4g}"
                     f"{row['error'] * 100:>7.1f}%{mark}")
    return "\n".join(lines)


def test_agreement_within_tolerance(agreement):
    rows, refused = agreement
    listed = listed_misses("ota")
    print(tolerance_report(rows, listed))
    problems = agreement_problems(rows, refused, listed, tolerance_report,
                                  "predictions outside the 15% agreement tolerance")
    assert not problems, "\n".join(problems)


def test_every_case_and_figure_was_compared(agreement):
    rows, refused = agreement
    assert not refused
    names = {ota.read_requirements(path)["name"] for path in CASES}
    assert len(names) >= 9
    compared = {(row["case"], row["corner"], row["figure"]) for row in rows}
    expected = {(ota.read_requirements(path)["name"], corner, figure)
                for path in CASES for corner in corners_of(path) for figure in verify.FIGURES}
    assert compared == expected


def test_listed_misses_still_miss(agreement):
    rows, _ = agreement
    missed = {(row["case"], row["corner"], row["figure"]) for row in rows if not row["within"]}
    assert listed_misses("ota") <= missed, "a listed miss now agrees; drop its row from signoff/pending"


# infeasible requests
@pytest.mark.parametrize("name, requirement", sorted(INFEASIBLE.items()))
def test_infeasible_request_names_its_requirement(tmp_path, table, name, requirement):
    table("nfet_g5v0d10v5")
    path = ROOT / "tests" / "cases" / "ota" / "infeasible" / f"{name}.toml"
    run = subprocess.run([sys.executable, "-m", "reigm", "size", str(path), "--tables",
                          str(TABLES), "--out", str(tmp_path / "out")],
                         capture_output=True, text=True, cwd=ROOT)
    assert run.returncode != 0
    assert run.stderr.startswith(f"reigm: {requirement}:"), run.stderr
    assert not (tmp_path / "out").exists()


def test_every_infeasible_case_has_an_expectation():
    files = {path.stem for path in (ROOT / "tests" / "cases" / "ota" / "infeasible").glob("*.toml")}
    assert files == set(INFEASIBLE)


# requirement files
def write_requirement(tmp_path, text):
    path = tmp_path / "broken.toml"
    path.write_text(text)
    return path


def stage_text():
    return STAGE.read_text()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[load]\ncl = 0.5e-12\n", ""), r"\[load\] is missing"),
    (lambda text: text.replace("cl = 0.5e-12", "cl = -0.5e-12"), r"cl = -5e-13 must be above zero"),
    (lambda text: text.replace("cl = 0.5e-12", 'cl = "half"'), r"cl = 'half' is not a number"),
    (lambda text: text.replace("cs = 0.875e-12", "beta = 1.2"), r"beta = 1.2 must be below 1"),
    (lambda text: text + "\nspeed = 3\n", r"unknown keys speed"),
    (lambda text: text.replace('sizing_corner = "ss"', 'sizing_corner = "nokit"'),
     r"sizing_corner 'nokit'"),
    (lambda text: text.replace("[gain]", "[gain"), r"garbled"),
    (lambda text: text.replace("low = 1.15", "low = 1.95"), r"low < vcm < high"),
    (lambda text: text + "\n[choices]\nwidth = 3\n", r"width is not a design choice"),
])
def test_broken_requirement_fails(tmp_path, edit, message):
    path = write_requirement(tmp_path, edit(stage_text()))
    with pytest.raises(ota.RequirementError, match=message):
        ota.read_requirements(path)


def test_missing_requirement_file_fails(tmp_path):
    with pytest.raises(ota.RequirementError, match="missing"):
        ota.read_requirements(tmp_path / "none.toml")


# the schematic's second path
def test_xschem_netlist_matches_own_netlist(tmp_path, table):
    table("nfet_g5v0d10v5")
    design = ota.size(ota.read_requirements(STAGE), TABLES)
    _, sheet = ota.write(design, tmp_path / "ota.json", tmp_path / "ota.sch")
    own = schematic.spice_netlist(design["name"], ota.PORTS, ota.circuit(design))
    drawn = verify.xschem_netlist(sheet, tmp_path / "netlist", ROOT, lvs=True).read_text()
    differences = netlist.compare(netlist.parse_subckt(own, "ota"),
                                  netlist.parse_subckt(drawn, "ota"))
    assert not differences, "\n".join(differences)


def test_committed_stage_outputs_are_current(tmp_path, table):
    table("nfet_g5v0d10v5")
    design = ota.size(ota.read_requirements(STAGE.relative_to(ROOT)), TABLES)
    ota.write(design, tmp_path / "ota.json", tmp_path / "ota.sch")
    for built, committed in ((tmp_path / "ota.json", ROOT / "sizing" / "ota.json"),
                             (tmp_path / "ota.sch", ROOT / "xschem" / "ota.sch"),
                             (tmp_path / "ota.sym", ROOT / "xschem" / "ota.sym")):
        assert built.read_text() == committed.read_text(), f"{committed} is stale; run make sizing"


# measurement helpers
def test_figures_of_a_one_pole_response():
    import numpy as np

    frequency = np.logspace(0, 10, 501)
    gain = 1000 / (1 + 1j * frequency / 1e4) / (1 + 1j * frequency / 1e9)
    result = verify.figures(frequency, gain, beta=0.1)
    assert result["dc_gain"] == pytest.approx(1000, rel=1e-3)
    assert result["gbw_hz"] == pytest.approx(1e7, rel=0.01)
    # crossover at 1 MHz: 180 less atan(100) of the first pole and atan(0.001) of the second
    expected = 180 - math.degrees(math.atan(100)) - math.degrees(math.atan(1e-3))
    assert result["phase_margin_deg"] == pytest.approx(expected, abs=0.05)


def test_figures_need_a_crossing():
    import numpy as np

    frequency = np.logspace(0, 3, 31)
    with pytest.raises(verify.spice.SimulationError):
        verify.figures(frequency, np.full(31, 1000.0 + 0j), beta=0.1)


# output common-mode mismatch budget
def test_ocm_budget_weights_against_simulation(tmp_path, table):
    design = json.loads((ROOT / "sizing" / "ota.json").read_text())
    devices, choices = design["devices"], design["requirement"]["choices"]
    unit = design["requirement"]["ibias"] / choices["ibias_fingers"]
    current = devices["M4"]["nf"] * devices["MB2"]["nf"] * unit
    terms = ota.ocm_terms(devices, current, unit, choices["tail_vds"],
                          table("nfet_g5v0d10v5"), table("pfet_g5v0d10v5"), choices, TABLES)
    fingers = {"M6": "M6_1", "M5": "M5_1", "M4A": "M4A_1",
               "M6R": "M6R_1", "M5R": "M5R_1", "M4R": "M4R_1"}
    shifts = verify.ocm_sensitivity(design, ROOT / "xschem" / "ota.sch", "tt", tmp_path,
                                    list(fingers.values()), ROOT)
    for name, finger in fingers.items():
        count = devices[name[:2] if name == "M4A" else name]["nf"]
        measured = shifts[finger] * count
        # the OTA's own devices raise the output common mode, the replica's lower it
        assert (measured > 0) == (not name.endswith("R")), name
        assert abs(measured) == pytest.approx(terms[name][0], rel=0.10), name
    assert design["mismatch"]["ocm_sigma"] <= design["requirement"]["ocm_sigma"]


def test_schematic_of_a_broken_parameter_file_fails(tmp_path):
    params = tmp_path / "ota.json"
    params.write_text('{"name": "ota", "devices": {}')
    with pytest.raises(ota.RequirementError, match="ota.json"):
        ota.write_schematic(params, tmp_path / "ota.sch")
    params.write_text('{"name": "ota", "generator": "x", "devices": {}}')
    with pytest.raises(ota.RequirementError, match="resistors"):
        ota.write_schematic(params, tmp_path / "ota.sch")
    assert not (tmp_path / "ota.sch").exists()
