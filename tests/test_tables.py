"""Sweep tables against single devices simulated apart from the sweep, and broken tables."""
import json
import math
import shutil
import subprocess
import sys

import numpy as np
import pandas as pd
import pytest

import direct_op
from conftest import TABLES
from reigm import kit, sweep, tables

# figure: allowed relative difference from the direct run
TOLERANCE = {"id_w": 0.005, "gm_w": 0.02, "gds_w": 0.05, "gmb_w": 0.03,
             "cgg_w": 0.03, "ft": 0.03}


def grid_value(table, column, l, vsb, vds, vgs):
    index = [int(np.argmin(np.abs(table.axes[axis] - value)))
             for axis, value in (("l", l), ("vsb", vsb), ("vds", vds), ("vgs", vgs))]
    for axis, k, value in zip(("l", "vsb", "vds", "vgs"), index, (l, vsb, vds, vgs)):
        assert table.axes[axis][k] == pytest.approx(value), axis
    return table.data[column][tuple(index)]


@pytest.mark.parametrize("device, vgs", [("nfet_g5v0d10v5", 1.0), ("pfet_g5v0d10v5", 1.2)])
def test_grid_point_against_direct_op(table, tmp_path, device, vgs):
    measured = direct_op.measure(tmp_path, device, "tt", l=1.0, vgs=vgs, vds=1.5, vsb=0.3)
    swept = table(device)
    for column, tolerance in TOLERANCE.items():
        value = grid_value(swept, column, 1.0, 0.3, 1.5, vgs)
        if column == "gds_w":
            value += grid_value(swept, "gsub_w", 1.0, 0.3, 1.5, vgs)
        assert value == pytest.approx(measured[column], rel=tolerance), column


def test_impact_ionisation_slope_against_direct_op(table, tmp_path):
    # a short PMOS at high VSD, where the body current's slope is half of the output conductance
    measured = direct_op.measure(tmp_path, "pfet_g5v0d10v5", "tt", l=0.5, vgs=1.2, vds=3.0, vsb=0.0)
    swept = table("pfet_g5v0d10v5")
    gsub = grid_value(swept, "gsub_w", 0.5, 0.0, 3.0, 1.2)
    gds = grid_value(swept, "gds_w", 0.5, 0.0, 3.0, 1.2)
    assert gsub == pytest.approx(measured["gsub_w"], rel=0.05)
    assert gsub + gds == pytest.approx(measured["gds_w"], rel=0.05)
    assert gsub > 0.3 * measured["gds_w"]


def test_other_corners_are_swept_at_their_temperatures(table):
    for corner, temperature in kit.CORNERS.items():
        for device in kit.DEVICES:
            swept = table(device, corner)
            assert swept.meta["temperature"] == temperature
            assert swept.meta["ngspice"].startswith("ngspice-")
            assert swept.meta["finger_width_um"] == kit.FINGER_WIDTH


def test_slow_corner_against_direct_op(table, tmp_path):
    measured = direct_op.measure(tmp_path, "nfet_g5v0d10v5", "ss", l=2.0, vgs=1.1, vds=0.5,
                                 vsb=0.6)
    value = grid_value(table("nfet_g5v0d10v5", "ss"), "id_w", 2.0, 0.6, 0.5, 1.1)
    assert value == pytest.approx(measured["id_w"], rel=TOLERANCE["id_w"])


def test_pelgrom_against_kit_parameters(table):
    # The kit draws each device's threshold shift with sigma sw_mm_vth0 / sqrt(W L),
    # 8.2 mV um for the NMOS and 12 mV um for the PMOS. A pair differs by sqrt(2) more.
    hand = {"nfet_g5v0d10v5": math.sqrt(2) * 8.2, "pfet_g5v0d10v5": math.sqrt(2) * 12.0}
    for device, expected in hand.items():
        frame, meta = tables.mismatch(device, TABLES)
        assert list(frame["l"]) == list(kit.LENGTHS)
        assert meta["a_vt_mv_um"] == pytest.approx(expected, rel=0.10), device
        assert tables.pelgrom(device, 1.25, TABLES) > 0


def test_pelgrom_outside_lengths_fails(table):
    with pytest.raises(tables.TableError, match="L = 4.1 um"):
        tables.pelgrom("nfet_g5v0d10v5", 4.1, TABLES)
    with pytest.raises(tables.TableError, match="L = 0.45 um"):
        tables.pelgrom("pfet_g5v0d10v5", 0.45, TABLES)


def test_nokit_sweep_fails_clearly(tmp_path):
    run = subprocess.run([sys.executable, "-m", "reigm", "sweep", "--kit", "nokit",
                          "--out", str(tmp_path)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "kit nokit has no sky130.lib.spice" in run.stderr
    assert not list(tmp_path.iterdir())
    with pytest.raises(kit.KitError, match="nokit"):
        sweep.sweep_one("nfet_g5v0d10v5", "tt", tmp_path, kit_name="nokit")


def test_unknown_device_and_corner_fail(tmp_path):
    with pytest.raises(kit.KitError, match="nfet_nothing"):
        sweep.sweep_one("nfet_nothing", "tt", tmp_path)
    with pytest.raises(kit.KitError, match="corner sf"):
        sweep.sweep_one("nfet_g5v0d10v5", "sf", tmp_path)


# small hand-made tables for the ways a file can be broken
def small_table(folder):
    axes = {"l": [1.0, 2.0], "vsb": [0.0, 0.3], "vds": [0.5, 1.0], "vgs": [0.5, 1.0, 1.5]}
    grid = pd.MultiIndex.from_product(list(axes.values()), names=list(axes)).to_frame(index=False)
    for column in sweep.COLUMNS:
        grid[column] = 1e-6 * (1 + grid["vgs"] + grid["vds"] / 10 + grid["l"] / 100)
    path = folder / "nfet_g5v0d10v5_tt.csv"
    grid.to_csv(path, index=False)
    path.with_suffix(".json").write_text(json.dumps(
        {"device": "nfet_g5v0d10v5", "corner": "tt", "rows": len(grid), "grid": axes}))
    return path


def test_small_table_loads(tmp_path):
    loaded = tables.load(small_table(tmp_path))
    assert loaded.data["id_w"].shape == (2, 2, 2, 3)
    assert loaded.data["id_w"][1, 0, 1, 2] == pytest.approx(1e-6 * (1 + 1.5 + 0.1 + 0.02))


def break_missing(path):
    path.unlink()


def break_empty(path):
    path.write_text("")


def break_header_only(path):
    path.write_text(path.read_text().splitlines()[0] + "\n")


def break_truncated(path):
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-3]) + "\n")


def break_garbled_value(path):
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace(",", ",abc", 1)
    path.write_text("\n".join(lines) + "\n")


def break_nan(path):
    lines = path.read_text().splitlines()
    cells = lines[4].split(",")
    cells[6] = "nan"
    lines[4] = ",".join(cells)
    path.write_text("\n".join(lines) + "\n")


def break_column(path):
    text = path.read_text()
    path.write_text(text.replace("gm_id", "gm_over_id", 1))


def break_duplicate_row(path):
    lines = path.read_text().splitlines()
    lines[-1] = lines[1]
    path.write_text("\n".join(lines) + "\n")


def break_sidecar_missing(path):
    path.with_suffix(".json").unlink()


def break_sidecar_garbled(path):
    path.with_suffix(".json").write_text("{device: ")


def break_binary(path):
    path.write_bytes(b"\xff\xfe\x00\x81" * 50)


@pytest.mark.parametrize("damage", [
    break_missing, break_empty, break_header_only, break_truncated, break_garbled_value,
    break_nan, break_column, break_duplicate_row, break_sidecar_missing, break_sidecar_garbled,
    break_binary])
def test_broken_table_fails_naming_the_file(tmp_path, damage):
    path = small_table(tmp_path)
    damage(path)
    with pytest.raises(tables.TableError) as error:
        tables.load(path)
    assert path.name in str(error.value) or path.with_suffix(".json").name in str(error.value)


def test_broken_mismatch_table_fails(tmp_path):
    for name in ("nfet_g5v0d10v5_mismatch.csv", "nfet_g5v0d10v5_mismatch.json"):
        shutil.copy(TABLES / name, tmp_path / name)
    tables.mismatch("nfet_g5v0d10v5", tmp_path)
    path = tmp_path / "nfet_g5v0d10v5_mismatch.csv"
    lines = path.read_text().splitlines()
    lines[2] = lines[2].replace(",", ",x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(tables.TableError, match="nfet_g5v0d10v5_mismatch.csv"):
        tables.mismatch("nfet_g5v0d10v5", tmp_path)
    path.unlink()
    with pytest.raises(tables.TableError, match="missing"):
        tables.mismatch("nfet_g5v0d10v5", tmp_path)
