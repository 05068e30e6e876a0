"""The command line: help, lookups, progress, and all-or-nothing output."""
import argparse
import json
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from conftest import ROOT, TABLES
from reigm import cli, comparator, comparator_verify, kit, lookup, ota, schematic, spice, sweep

OTA_REQUIREMENT = ROOT / "sizing" / "ota.toml"
COMPARATOR_REQUIREMENT = ROOT / "sizing" / "comparator.toml"
OTA_PARAMS = ROOT / "sizing" / "ota.json"
COMPARATOR_PARAMS = ROOT / "sizing" / "comparator.json"
NFET = "nfet_g5v0d10v5"


def leftovers(folder):
    """Every file and folder under folder, hidden ones too."""
    return sorted(str(path.relative_to(folder)) for path in Path(folder).rglob("*"))


def run(capsys, *words):
    try:
        code = cli.main([str(word) for word in words])
    except SystemExit as stop:
        code = stop.code
    out, err = capsys.readouterr()
    return code, out, err


@pytest.fixture
def scratch(tmp_path, monkeypatch):
    """A folder of its own for the system's temporary files, which must end up empty."""
    folder = tmp_path / "scratch"
    folder.mkdir()
    monkeypatch.setattr(tempfile, "tempdir", str(folder))
    yield folder
    assert leftovers(folder) == []


@pytest.fixture
def no_sizing(monkeypatch):
    def refuse(*arguments):
        pytest.fail("sized before the request was checked")
    monkeypatch.setattr(ota, "size", refuse)
    monkeypatch.setattr(comparator, "size", refuse)


@pytest.fixture
def committed_ota(monkeypatch):
    """ota.size gives back the committed design instead of sizing, which takes seconds."""
    record = json.loads(OTA_PARAMS.read_text())

    def size(requirement, folder):
        design = json.loads(json.dumps(record))
        design["requirement"]["path"] = requirement["path"]
        return design
    monkeypatch.setattr(ota, "size", size)
    return record


# help
def test_every_option_has_help_with_default_and_every_command_an_example():
    top = cli.parser()
    commands = next(action for action in top._actions
                    if isinstance(action, argparse._SubParsersAction))
    assert set(commands.choices) == set(cli.COMMANDS)
    for name, command in commands.choices.items():
        text = command.format_help()
        assert f"example:\n  reigm {name} " in text, name
        for action in command._actions:
            if isinstance(action, argparse._HelpAction):
                continue
            assert action.help and "\n" not in action.help, (name, action.dest)
            if action.option_strings and not action.required:
                exclusive = any(action in group._group_actions
                                for group in command._mutually_exclusive_groups)
                assert exclusive or "default" in action.help, (name, action.dest)


def test_help_is_printed_with_its_example(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["lookup", "--help"])
    assert stop.value.code == 0
    out = capsys.readouterr().out
    assert "--vgs VGS" in out and "channel length, um" in out
    assert "\n  reigm lookup nfet_g5v0d10v5 tt --l 1 --vds 1 --gm-id 12\n" in out


@pytest.mark.parametrize("words, message", [
    (["sweep", "--jobs", "0"], "argument --jobs: 0 is not one or more"),
    (["verify", "a.json", "a.sch", "--samples", "1"], "argument --samples: 1 gives no sigma"),
    (["verify", "a.json", "a.sch", "--jobs", "two"], "argument --jobs: invalid"),
])
def test_counts_below_their_minimum_are_refused(capsys, words, message):
    code, _, err = run(capsys, *words)
    assert code == 2
    assert message in err


# lookup
def test_lookup_by_vgs_matches_the_python_lookup(capsys, table):
    point = lookup.at_vgs(table(NFET), 1.0, 1.0, 0.3, 0.95)
    code, out, _ = run(capsys, "lookup", NFET, "tt", "--tables", TABLES, "--l", 1,
                       "--vds", 1, "--vsb", 0.3, "--vgs", 0.95)
    assert code == 0
    printed = dict(line.split(" = ") for line in out.splitlines())
    assert float(printed["vgs"]) == pytest.approx(0.95)
    assert float(printed["id_w"]) == pytest.approx(point["id_w"], rel=1e-4)
    assert float(printed["gm_id"]) == pytest.approx(point["gm_id"], rel=1e-4)


def test_lookup_takes_one_target_only(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["lookup", NFET, "tt", "--l", "1", "--vds", "1", "--gm-id", "12",
                  "--vgs", "1"])
    assert stop.value.code == 2
    assert "not allowed with" in capsys.readouterr().err


def test_lookup_below_the_weak_inversion_peak_fails(capsys, table):
    table(NFET)
    code, _, err = run(capsys, "lookup", NFET, "tt", "--tables", TABLES, "--l", 1,
                       "--vds", 1, "--vgs", 0.05)
    assert code == 2
    assert err.startswith("reigm: VGS = 0.05 V is outside")


def test_lookup_imports_only_what_it_needs(table):
    table(NFET)
    probe = ("import sys\nfrom reigm.cli import main\n"
             f"code = main(['lookup', '{NFET}', 'tt', '--tables', '{TABLES}', '--l', '1', "
             "'--vds', '1', '--gm-id', '12'])\n"
             "print(code, ' '.join(sorted(sys.modules)))")
    done = subprocess.run([sys.executable, "-c", probe], capture_output=True, text=True,
                          cwd=ROOT, timeout=60)
    assert done.returncode == 0, done.stderr
    code, modules = done.stdout.splitlines()[-1].split(" ", 1)
    modules = set(modules.split())
    assert code == "0"
    assert {module for module in modules if module.startswith("reigm.")} == \
        {"reigm.cli", "reigm.kit", "reigm.tables", "reigm.lookup"}
    assert not modules & {"pandas", "scipy", "matplotlib", "jinja2", "spicelib"}


# errors
def test_error_of_a_module_imported_late_exits_2(capsys):
    code, _, err = run(capsys, "lookup", "nfet_nothing", "tt", "--l", 1, "--vds", 1,
                       "--gm-id", 12)
    assert code == 2
    assert err == "reigm: device nfet_nothing is not one of nfet_g5v0d10v5, pfet_g5v0d10v5\n"


def test_every_listed_error_class_exists():
    import importlib

    for module, names in cli.ERRORS.items():
        for name in names:
            assert issubclass(getattr(importlib.import_module(module), name), Exception)


def test_other_errors_are_not_caught(monkeypatch):
    def crash(arguments):
        raise ZeroDivisionError("not the project's")
    monkeypatch.setitem(cli.COMMANDS, "plot", cli.COMMANDS["plot"][:3] + (crash,))
    with pytest.raises(ZeroDivisionError):
        cli.main(["plot"])


# size
@pytest.mark.parametrize("requirement, params, sheet, named", [
    (OTA_REQUIREMENT, "x/p.json", "x/p.sch", "schematic x/p.sch cannot hold cell ota"),
    (OTA_REQUIREMENT, "x/p.json", "x/ota.sch", "parameter file x/p.json cannot hold cell ota"),
    (OTA_REQUIREMENT, "x/ota.json", "x/ota.sym", "schematic x/ota.sym cannot hold cell ota"),
    (COMPARATOR_REQUIREMENT, "x/comparator.json", "x/ota.sch",
     "schematic x/ota.sch cannot hold cell comparator"),
])
def test_size_with_a_wrong_file_name_writes_nothing(capsys, tmp_path, monkeypatch, scratch,
                                                    no_sizing, requirement, params, sheet, named):
    monkeypatch.chdir(tmp_path)
    code, out, err = run(capsys, "size", requirement, "--params", params, "--schematic", sheet)
    assert code == 2
    assert named in err and out == ""
    assert leftovers(tmp_path) == ["scratch"]


@pytest.mark.parametrize("where", ["out", "file"])
def test_size_into_an_unwritable_folder_writes_nothing(capsys, tmp_path, scratch, no_sizing,
                                                       where):
    blocker = tmp_path / "blocker"
    blocker.write_text("a file, not a folder\n")
    words = ["--out", blocker / "out"] if where == "out" else \
        ["--out", tmp_path / "out", "--params", blocker / "ota.json"]
    code, _, err = run(capsys, "size", OTA_REQUIREMENT, *words)
    assert code == 2
    assert f"{blocker} is not a folder" in err
    assert leftovers(tmp_path) == ["blocker", "scratch"]


def test_size_into_a_folder_named_like_its_schematic_writes_nothing(capsys, tmp_path, scratch,
                                                                    no_sizing):
    (tmp_path / "out" / "ota.sch").mkdir(parents=True)
    code, _, err = run(capsys, "size", OTA_REQUIREMENT, "--out", tmp_path / "out")
    assert code == 2
    assert "ota.sch is a folder" in err
    assert leftovers(tmp_path) == ["out", "out/ota.sch", "scratch"]


def test_refused_requirement_writes_nothing(capsys, tmp_path, scratch, monkeypatch):
    def refuse(requirement, folder):
        raise ota.InfeasibleError("settling time: 10 ns is out of reach")
    monkeypatch.setattr(ota, "size", refuse)
    code, _, err = run(capsys, "size", OTA_REQUIREMENT, "--out", tmp_path / "out")
    assert code == 2
    assert err == "reigm: settling time: 10 ns is out of reach\n"
    assert leftovers(tmp_path) == ["scratch"]


@pytest.mark.parametrize("text, message", [
    ("name = \"ota\"\n[load\n", "garbled"),
    ("name = \"ota\"\n", "section [feedback] is missing"),
    (None, "is missing"),
])
def test_broken_requirement_file_writes_nothing(capsys, tmp_path, scratch, no_sizing, text,
                                                message):
    path = tmp_path / "in" / "broken.toml"
    if text is not None:
        path.parent.mkdir()
        path.write_text(text)
    before = leftovers(tmp_path)
    code, _, err = run(capsys, "size", path, "--out", tmp_path / "out")
    assert code == 2
    assert message in err
    assert leftovers(tmp_path) == before


def test_size_writes_its_three_files_and_nothing_else(capsys, tmp_path, scratch, committed_ota):
    code, out, _ = run(capsys, "size", OTA_REQUIREMENT, "--out", tmp_path / "out")
    assert code == 0
    assert out.splitlines()[-1] == f"wrote {tmp_path / 'out' / 'ota.json'} and " \
                                   f"{tmp_path / 'out' / 'ota.sch'}"
    assert leftovers(tmp_path) == ["out", "out/ota.json", "out/ota.sch", "out/ota.sym",
                                   "scratch"]
    written = json.loads((tmp_path / "out" / "ota.json").read_text())
    assert written["devices"] == committed_ota["devices"]
    assert "from ota.json, which reigm size" in (tmp_path / "out" / "ota.sch").read_text()


def test_write_that_fails_part_way_leaves_nothing(capsys, tmp_path, scratch, committed_ota,
                                                  monkeypatch):
    def failing_open(path, mode="r"):
        if Path(path).parent == tmp_path / "out" and Path(path).name.startswith(".ota.sym."):
            raise OSError(28, "No space left on device", str(path))
        return open(path, mode)
    monkeypatch.setattr(schematic, "open", failing_open, raising=False)
    code, _, err = run(capsys, "size", OTA_REQUIREMENT, "--out", tmp_path / "out")
    assert code == 2
    assert err == f"reigm: {tmp_path / 'out' / 'ota.sym'} cannot be written: " \
                  f"No space left on device\n"
    assert leftovers(tmp_path) == ["scratch"]


def test_python_write_with_a_wrong_name_writes_nothing(tmp_path, scratch):
    record = json.loads(OTA_PARAMS.read_text())
    with pytest.raises(schematic.SchematicError, match="p.sch cannot hold cell ota"):
        ota.write_files(record, tmp_path / "out" / "ota.json", tmp_path / "out" / "p.sch",
                        ota.write_schematic)
    assert leftovers(tmp_path) == ["scratch"]


# schematic
def broken_params(folder, name, content):
    path = Path(folder) / name
    if isinstance(content, bytes):
        path.write_bytes(content)
    else:
        path.write_text(content)
    return path


@pytest.mark.parametrize("make, sheet, message", [
    (lambda folder: folder / "ota.json", "ota.sch", "cannot be read"),
    (lambda folder: broken_params(folder, "ota.json", '{"name": "ota", '), "ota.sch",
     "cannot be read"),
    (lambda folder: broken_params(folder, "ota.json", b"\xff\xfe{"), "ota.sch",
     "cannot be read"),
    (lambda folder: broken_params(folder, "ota.json", json.dumps(
        {**json.loads(OTA_PARAMS.read_text()), "devices": {}})), "ota.sch",
     "cannot be read: KeyError"),
    (lambda folder: OTA_PARAMS, "p.sch", "cannot hold cell ota"),
    (lambda folder: broken_params(folder, "p.json", OTA_PARAMS.read_text()), "ota.sch",
     "parameter file"),
    (lambda folder: COMPARATOR_PARAMS, "blocker/comparator.sch", "blocker is not a folder"),
])
def test_schematic_failure_writes_nothing(capsys, tmp_path, scratch, make, sheet, message):
    source = tmp_path / "in"
    source.mkdir()
    (tmp_path / "blocker").write_text("a file, not a folder\n")
    params = make(source)
    before = leftovers(tmp_path)
    code, _, err = run(capsys, "schematic", params, tmp_path / sheet)
    assert code == 2
    assert message in err
    assert leftovers(tmp_path) == before


def test_schematic_writes_schematic_and_symbol(capsys, tmp_path, scratch):
    code, out, _ = run(capsys, "schematic", COMPARATOR_PARAMS, tmp_path / "new" / "comparator.sch")
    assert code == 0
    assert out == f"wrote {tmp_path / 'new' / 'comparator.sch'}\n"
    assert leftovers(tmp_path) == ["new", "new/comparator.sch", "new/comparator.sym", "scratch"]


# sweep
@pytest.mark.parametrize("words, message", [
    (["--device", "nfet_nothing"], "device nfet_nothing is not one of"),
    (["--corner", "tt", "sf"], "corner sf is not one of"),
    (["--kit", "nokit"], "kit nokit has no sky130.lib.spice"),
])
def test_sweep_request_that_cannot_run_writes_nothing(capsys, tmp_path, scratch, monkeypatch,
                                                      words, message):
    def never(*arguments):
        pytest.fail("a run started before the request was checked")
    monkeypatch.setattr(sweep, "sweep_one", never)
    monkeypatch.setattr(sweep, "mismatch_one", never)
    code, out, err = run(capsys, "sweep", "--out", tmp_path / "tables", *words)
    assert code == 2
    assert message in err and out == ""
    assert leftovers(tmp_path) == ["scratch"]


def test_sweep_into_an_unwritable_folder_writes_nothing(capsys, tmp_path, scratch, monkeypatch):
    monkeypatch.setattr(sweep, "sweep_one", lambda *arguments: pytest.fail("ran"))
    (tmp_path / "blocker").write_text("a file, not a folder\n")
    code, _, err = run(capsys, "sweep", "--out", tmp_path / "blocker" / "tables",
                       "--no-mismatch")
    assert code == 2
    assert "blocker is not a folder" in err
    assert leftovers(tmp_path) == ["blocker", "scratch"]


def fake_sweep(fail_at=None):
    """A stand-in for sweep.sweep_one that writes a table and its sidecar where it is told."""
    calls = []

    def sweep_one(device, corner, out, kit_name, runs):
        calls.append((device, corner))
        if corner == fail_at:
            raise spice.SimulationError(f"ngspice failed at {corner}")
        path = Path(out) / f"{device}_{corner}.csv"
        path.write_text("new\n")
        path.with_suffix(".json").write_text("{}\n")
        return path, 0.5
    return sweep_one, calls


def test_failing_sweep_run_leaves_the_old_tables(capsys, tmp_path, scratch, monkeypatch):
    out = tmp_path / "tables"
    out.mkdir()
    (out / f"{NFET}_tt.csv").write_text("old\n")
    sweep_one, calls = fake_sweep(fail_at="ss")
    monkeypatch.setattr(sweep, "sweep_one", sweep_one)
    code, _, err = run(capsys, "sweep", "--out", out, "--device", NFET, "--corner", "tt", "ss",
                       "--no-mismatch")
    assert code == 2
    assert calls == [(NFET, "tt"), (NFET, "ss")]
    assert "ngspice failed at ss" in err
    assert leftovers(tmp_path) == ["scratch", "tables", f"tables/{NFET}_tt.csv"]
    assert (out / f"{NFET}_tt.csv").read_text() == "old\n"


def test_sweep_moves_its_tables_in_and_reports_progress(capsys, tmp_path, scratch, monkeypatch):
    out = tmp_path / "build" / "tables"
    sweep_one, _ = fake_sweep()
    monkeypatch.setattr(sweep, "sweep_one", sweep_one)
    code, stdout, err = run(capsys, "sweep", "--out", out, "--device", NFET, "--corner", "tt",
                            "ff", "--no-mismatch")
    assert code == 0
    lines = stdout.splitlines()
    assert lines[0] == f"{NFET} tt (27 C): 0.5 s, {out / (NFET + '_tt.csv')}"
    assert lines[1] == f"{NFET} ff (-40 C): 0.5 s, {out / (NFET + '_ff.csv')}"
    assert lines[2].startswith("sweep: 2 runs in ")
    progress = err.splitlines()
    assert [line.split(",")[0] for line in progress] == ["reigm sweep: 1 of 2",
                                                        "reigm sweep: 2 of 2"]
    assert all(line.endswith(" s") for line in progress)
    assert leftovers(tmp_path) == ["build", "build/tables", f"build/tables/{NFET}_ff.csv",
                                   f"build/tables/{NFET}_ff.json", f"build/tables/{NFET}_tt.csv",
                                   f"build/tables/{NFET}_tt.json", "scratch"]


def test_jobs_on_worker_processes_report_each_result_and_stop_at_a_failure():
    results = {}
    cli.run_jobs([(divmod, (7, 2), "a"), (divmod, (9, 4), "b")], 2, results.__setitem__)
    assert results == {"a": (3, 1), "b": (2, 1)}
    with pytest.raises(ZeroDivisionError):
        cli.run_jobs([(divmod, (7, 0), "a"), (divmod, (9, 4), "b")], 2, results.__setitem__)


# verify
@pytest.fixture
def fake_trip_points(monkeypatch):
    """trip_point without ngspice: it records its runs and gives unequal offsets."""
    runs = []

    def trip_point(design, netlist, corner, folder, section, seed=None, steady=False):
        runs.append((corner, Path(folder).name, section, seed))
        return 0.0 if seed is None else 1e-3 * (seed - 2) * (-1) ** seed
    monkeypatch.setattr(comparator_verify, "netlist_of", lambda *arguments: "netlist.spice")
    monkeypatch.setattr(comparator_verify, "trip_point", trip_point)
    return runs


def test_monte_carlo_keeps_tt_by_default(tmp_path, fake_trip_points):
    design = json.loads(COMPARATOR_PARAMS.read_text())
    monte = comparator_verify.monte_carlo(design, "comparator.sch", tmp_path, samples=3)
    assert fake_trip_points == [("tt", "nominal", "tt", None), ("tt", "seed1", "tt_mm", 1),
                                ("tt", "seed2", "tt_mm", 2), ("tt", "seed3", "tt_mm", 3)]
    assert monte["offsets"] == [pytest.approx(1e-3), 0.0, pytest.approx(-1e-3)]


@pytest.mark.parametrize("jobs", [1, 2])
def test_monte_carlo_at_a_corner_uses_its_mismatch_section(tmp_path, fake_trip_points, jobs):
    design = json.loads(COMPARATOR_PARAMS.read_text())
    seen = []
    monte = comparator_verify.monte_carlo(design, "comparator.sch", tmp_path, samples=2,
                                          jobs=jobs, corner="ss",
                                          progress=lambda done, total: seen.append((done, total)))
    assert sorted(fake_trip_points, key=str) == [("ss", "nominal", "ss", None),
                                                 ("ss", "seed1", "ss_mm", 1),
                                                 ("ss", "seed2", "ss_mm", 2)]
    assert seen == [(1, 3), (2, 3), (3, 3)]
    assert monte["offsets"] == [pytest.approx(1e-3), 0.0]


@pytest.mark.parametrize("corner, message", [("sf", "corner sf is not one of"),
                                             ("ff", "has no predictions at ff")])
def test_monte_carlo_at_an_unknown_corner_fails(tmp_path, fake_trip_points, corner, message):
    design = json.loads(COMPARATOR_PARAMS.read_text())
    design["predictions"].pop("ff")
    with pytest.raises(kit.KitError, match=message):
        comparator_verify.monte_carlo(design, "comparator.sch", tmp_path, corner=corner)
    assert fake_trip_points == []


def test_verify_runs_its_monte_carlo_at_every_corner(capsys, tmp_path, monkeypatch,
                                                     fake_trip_points):
    monkeypatch.setattr(comparator_verify, "simulate", lambda *arguments: {})
    code, out, err = run(capsys, "verify", COMPARATOR_PARAMS, "comparator.sch", "--corner",
                         "tt", "ss", "ff", "--samples", 2, "--runs", tmp_path)
    assert {run[0] for run in fake_trip_points} == {"tt", "ss", "ff"}
    for corner in ("tt", "ss", "ff"):
        assert f"comparator at {corner}, 2 samples:" in out
        assert f"reigm verify {corner} Monte Carlo: 3 of 3," in err
    assert out.count("offset mean") == 3

    # 1 mV of sigma from the stand-in against about 4 mV predicted, at each corner
    assert out.endswith("3 figures outside their agreement tolerance\n")
    assert code == 1


def test_verify_at_a_corner_without_predictions_runs_nothing(capsys, tmp_path, monkeypatch):
    monkeypatch.setattr(comparator_verify, "simulate", lambda *arguments: pytest.fail("ran"))
    code, _, err = run(capsys, "verify", COMPARATOR_PARAMS, "comparator.sch", "--corner",
                       "tt", "sf", "--runs", tmp_path)
    assert code == 2
    assert "has no predictions at sf" in err
    assert leftovers(tmp_path) == []
