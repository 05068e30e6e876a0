"""Sweep tables against single devices simulated apart from the sweep, and broken tables."""
import json
import math
import os
import shutil
import subprocess
import sys
import threading
import zipfile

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
    for column in kit.COLUMNS:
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


def break_sidecar_rows(path):
    sidecar = path.with_suffix(".json")
    meta = json.loads(sidecar.read_text())
    sidecar.write_text(json.dumps(dict(meta, rows=meta["rows"] + 1)))


def later(path):
    """Moves the modification time of a table and its sidecar one second on.

    The caches go by size and modification time, and a damage that keeps the
    size can fall within the clock tick of the cache it follows.
    """
    for file in (path, path.with_suffix(".json")):
        if file.exists():
            stamp = file.stat().st_mtime_ns + 1_000_000_000
            os.utime(file, ns=(stamp, stamp))


@pytest.mark.parametrize("cached", [False, True], ids=["fresh", "after_cache"])
@pytest.mark.parametrize("damage", [
    break_missing, break_empty, break_header_only, break_truncated, break_garbled_value,
    break_nan, break_column, break_duplicate_row, break_sidecar_missing, break_sidecar_garbled,
    break_sidecar_rows, break_binary])
def test_broken_table_fails_naming_the_file(tmp_path, damage, cached):
    path = small_table(tmp_path)
    if cached:
        tables.load(path)
        assert path.with_suffix(".npz").is_file()
    damage(path)
    later(path)
    with pytest.raises(tables.TableError) as error:
        tables.load(path)
    assert path.name in str(error.value) or path.with_suffix(".json").name in str(error.value)


# the .npz cache beside each table
def test_cache_gives_the_numbers_of_the_csv(tmp_path):
    path = small_table(tmp_path)
    parsed = tables.load(path)
    tables.clear()
    cached = tables.load(path)
    assert cached is not parsed
    assert cached.meta == parsed.meta
    for name in kit.COLUMNS:
        assert np.array_equal(cached.data[name], parsed.data[name]), name
    for axis in kit.AXES:
        assert np.array_equal(cached.axes[axis], parsed.axes[axis]), axis
    assert not list(tmp_path.glob("*.part*"))


def test_stale_cache_is_made_again(tmp_path):
    path = small_table(tmp_path)
    tables.load(path)
    frame = pd.read_csv(path)
    frame["id_w"] *= 2
    frame.to_csv(path, index=False)
    later(path)
    tables.clear()
    assert tables.load(path).data["id_w"][1, 0, 1, 2] == pytest.approx(2e-6 * 2.62)
    tables.clear()
    source = json.loads(str(np.load(path.with_suffix(".npz"))["source"]))
    assert source["csv"] == [path.stat().st_size, path.stat().st_mtime_ns]


def garble_flipped_byte(cache):
    data = bytearray(cache.read_bytes())
    with zipfile.ZipFile(cache) as archive:
        member = archive.getinfo("id_w.npy")
    middle = member.header_offset + 200
    data[middle] ^= 0x01
    cache.write_bytes(bytes(data))


def garble_truncated(cache):
    cache.write_bytes(cache.read_bytes()[:-100])


def garble_empty(cache):
    cache.write_bytes(b"")


def garble_text(cache):
    cache.write_text("not an archive\n")


def garble_other_grid(cache):
    with np.load(cache) as archive:
        arrays = {name: archive[name] for name in archive.files}
    arrays["axis_vgs"] = arrays["axis_vgs"][:2]
    for name in kit.COLUMNS:
        arrays[name] = arrays[name][..., :2]
    with open(cache, "wb") as handle:
        np.savez(handle, **arrays)


def garble_missing_column(cache):
    with np.load(cache) as archive:
        arrays = {name: archive[name] for name in archive.files if name != "vdsat"}
    with open(cache, "wb") as handle:
        np.savez(handle, **arrays)


@pytest.mark.parametrize("garble", [garble_flipped_byte, garble_truncated, garble_empty,
                                    garble_text, garble_other_grid, garble_missing_column])
def test_garbled_cache_fails_naming_it(tmp_path, garble):
    path = small_table(tmp_path)
    tables.load(path)
    tables.clear()
    garble(path.with_suffix(".npz"))
    with pytest.raises(tables.TableError, match=r"nfet_g5v0d10v5_tt\.npz"):
        tables.load(path)


def test_threads_parse_a_table_once(tmp_path, monkeypatch):
    path = small_table(tmp_path)
    parses = []
    parse = tables.parse
    monkeypatch.setattr(tables, "parse", lambda *values: parses.append(1) or parse(*values))
    loaded = []
    threads = [threading.Thread(target=lambda: loaded.append(tables.load(path)))
               for _ in range(6)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(parses) == 1
    assert len(loaded) == 6 and all(table is loaded[0] for table in loaded)


def test_mismatch_table_is_read_once(tmp_path, monkeypatch):
    for name in ("nfet_g5v0d10v5_mismatch.csv", "nfet_g5v0d10v5_mismatch.json"):
        shutil.copy(TABLES / name, tmp_path / name)
    reads = []
    read_small = tables.read_small
    monkeypatch.setattr(tables, "read_small", lambda *values: reads.append(1) or
                        read_small(*values))
    first = [tables.pelgrom("nfet_g5v0d10v5", length, tmp_path) for length in (0.7, 1.2, 3.5)]
    assert [tables.pelgrom("nfet_g5v0d10v5", length, tmp_path)
            for length in (0.7, 1.2, 3.5)] == first
    assert len(reads) == 1

    # a rebuilt table is read again
    path = tmp_path / "nfet_g5v0d10v5_mismatch.csv"
    lines = path.read_text().splitlines()
    cells = lines[-1].split(",")
    cells[-1] = str(2 * float(cells[-1]))
    path.write_text("\n".join(lines[:-1] + [",".join(cells)]) + "\n")
    later(path)
    assert tables.pelgrom("nfet_g5v0d10v5", 4.0, tmp_path) == pytest.approx(float(cells[-1]))
    assert len(reads) == 2


def test_cached_table_needs_numpy_only(table):
    path = table("nfet_g5v0d10v5").path
    assert path.with_suffix(".npz").is_file()
    script = ("import sys\n"
              "from reigm import lookup, tables\n"
              f"table = tables.load({str(path)!r})\n"
              "lookup.design(table, 1.0, 1.0, 0.0, 12.0)\n"
              "print(' '.join(sorted(name for name in ('pandas', 'scipy', 'matplotlib', "
              "'spicelib') if name in sys.modules)))\n")
    run = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert run.stdout.strip() == ""


def test_sweep_writes_all_files_or_none(tmp_path):
    source = small_table(tmp_path)
    frame = pd.read_csv(source)
    meta = json.loads(source.with_suffix(".json").read_text())
    out = tmp_path / "out"
    path = out / "nfet_g5v0d10v5_tt.csv"
    with pytest.raises(tables.TableError, match="rows"):
        sweep.publish(path, frame, "%.7g", dict(meta, rows=len(frame) - 1), cache=True)
    assert not list(out.iterdir())
    sweep.publish(path, frame, "%.7g", meta, cache=True)
    assert sorted(file.name for file in out.iterdir()) == [
        "nfet_g5v0d10v5_tt.csv", "nfet_g5v0d10v5_tt.json", "nfet_g5v0d10v5_tt.npz"]
    tables.clear()
    assert tables.load(path).data["id_w"].shape == (2, 2, 2, 3)


@pytest.mark.parametrize("content", [
    "", "l,pairs,sigma_mv,a_vt_mv_um\n", "l,pairs,sigma_mv\n0.5,50,2.1\n",
    "l,pairs,sigma_mv,a_vt_mv_um\n0.5,50,2.1\n1.0,50\n",
    "l,pairs,sigma_mv,a_vt_mv_um\n0.5,50,nan,1.5\n",
    "l,pairs,sigma_mv,a_vt_mv_um\n1.0,50,2.1,3.0\n0.5,50,2.1,1.5\n",
    "l,pairs,sigma_mv,a_vt_mv_um\n0.5,50,2.1,-1.5\n"],
    ids=["empty", "header_only", "column", "short_row", "nan", "unsorted", "negative"])
def test_small_mismatch_table_faults(tmp_path, content):
    path = tmp_path / "nfet_g5v0d10v5_mismatch.csv"
    path.write_text(content)
    path.with_suffix(".json").write_text(json.dumps({"a_vt_mv_um": 10.0}))
    with pytest.raises(tables.TableError, match="nfet_g5v0d10v5_mismatch.csv"):
        tables.mismatch("nfet_g5v0d10v5", tmp_path)
    path.write_bytes(b"\xff\xfe\x00\x81" * 50)
    later(path)
    with pytest.raises(tables.TableError, match="garbled"):
        tables.mismatch("nfet_g5v0d10v5", tmp_path)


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


def test_csv_writer_gives_the_text_of_pandas(tmp_path):
    frame = pd.DataFrame({"l": [0.5, 1.0, 4.0], "id_w": [1.234567891e-25, 3.3e-06, 0.0],
                          "ft": [8.8341e+08, 1234567.891, -2.5e-3]})
    sweep.write_csv(tmp_path / "fast.csv", frame, "%.7g")
    frame.to_csv(tmp_path / "pandas.csv", index=False, float_format="%.7g")
    assert (tmp_path / "fast.csv").read_text() == (tmp_path / "pandas.csv").read_text()

    # a column of integers goes through pandas, which writes them without the float format
    frame["pairs"] = [50, 1234567, 3]
    sweep.write_csv(tmp_path / "mixed.csv", frame, "%.5g")
    assert "1234567" in (tmp_path / "mixed.csv").read_text()
