"""Reading the sweep tables back, with every way a table can be broken."""
import csv
import io
import json
import math
import mmap
import os
import threading
import zipfile
import zlib
from collections import OrderedDict
from pathlib import Path

import numpy as np

from . import kit
from .kit import AXES, COLUMNS, MISMATCH_COLUMNS

DEFAULT_FOLDER = Path("build/tables")

# tables held in memory by a process, about 55 MB each
CACHE_SIZE = 16
CACHE_FORMAT = 1

_cache = OrderedDict()
_mismatch_cache = {}
_lock = threading.Lock()


class TableError(RuntimeError):
    pass


class Table:
    """One device at one corner as arrays indexed [l, vsb, vds, vgs]."""

    def __init__(self, path, meta, axes, data):
        self.path = path
        self.meta = meta
        self.axes = axes
        self.data = data
        for array in list(axes.values()) + list(data.values()):
            array.flags.writeable = False

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]


def file_stamp(path):
    try:
        status = os.stat(path)
    except FileNotFoundError:
        return None
    return [status.st_size, status.st_mtime_ns]


def read_sidecar(path):
    sidecar = Path(path).with_suffix(".json")
    if not sidecar.is_file():
        raise TableError(f"table {path} has no sidecar {sidecar.name}")
    try:
        meta = json.loads(sidecar.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise TableError(f"sidecar {sidecar} is garbled: {error}") from None
    if not isinstance(meta, dict):
        raise TableError(f"sidecar {sidecar} is not an object")
    return meta


def read_frame(path, columns):
    # pandas only for a table CSV, so that a process working from the .npz
    # caches never imports it
    import pandas as pd

    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing; build it with 'reigm sweep'")
    try:
        frame = pd.read_csv(path)
    except pd.errors.EmptyDataError:
        raise TableError(f"table {path} is empty") from None
    except (pd.errors.ParserError, UnicodeDecodeError) as error:
        raise TableError(f"table {path} is garbled: {error}") from None
    if list(frame.columns) != list(columns):
        raise TableError(f"table {path} has columns {list(frame.columns)}, not {list(columns)}")
    if frame.empty:
        raise TableError(f"table {path} has no rows")
    try:
        frame = frame.apply(pd.to_numeric, errors="raise")
    except (ValueError, TypeError) as error:
        raise TableError(f"table {path} has a value that is not a number: {error}") from None
    if not np.isfinite(frame.to_numpy(dtype=float)).all():
        raise TableError(f"table {path} has missing or infinite values")
    return frame


def read_small(path, columns):
    """A small CSV of numbers as one array per column, with the checks of read_frame."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table {path} is missing; build it with 'reigm sweep'")
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.reader(handle) if row]
    except (UnicodeDecodeError, csv.Error) as error:
        raise TableError(f"table {path} is garbled: {error}") from None
    if not rows:
        raise TableError(f"table {path} is empty")
    if rows[0] != list(columns):
        raise TableError(f"table {path} has columns {rows[0]}, not {list(columns)}")
    if len(rows) == 1:
        raise TableError(f"table {path} has no rows")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(columns):
            raise TableError(f"table {path} is garbled: line {number} has {len(row)} fields")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError as error:
        raise TableError(f"table {path} has a value that is not a number: {error}") from None
    if not np.isfinite(values).all():
        raise TableError(f"table {path} has missing or infinite values")
    return {column: values[:, k] for k, column in enumerate(columns)}


def load(path):
    """A table by its CSV path, from memory, from its .npz cache or from the CSV.

    One lock covers the whole load, so threads that ask for the same table
    wait for one parse instead of each running their own.
    """
    path = Path(path)
    with _lock:
        source = stamps(path)
        key = (os.path.abspath(path), repr(source))
        if key in _cache:
            _cache.move_to_end(key)
            return _cache[key]
        table = _load(path, source)
        _cache[key] = table
        while len(_cache) > CACHE_SIZE:
            _cache.popitem(last=False)
        return table


def clear():
    """Empties the caches of this process; the .npz files stay."""
    with _lock:
        _cache.clear()
        _mismatch_cache.clear()


def check(path):
    """Checks a table as load does and writes its cache, without keeping it in memory."""
    with _lock:
        path = Path(path)
        _load(path, stamps(path), required=True)


def stamps(path):
    """Size and modification time of a CSV and its sidecar, which key the caches.

    They are taken before the files are read, so a file that changes meanwhile
    leaves a stale cache and never a wrong one.
    """
    return {"format": CACHE_FORMAT, "csv": file_stamp(path),
            "sidecar": file_stamp(path.with_suffix(".json"))}


def _load(path, source, required=False):
    if source["csv"] is None:
        raise TableError(f"table {path} is missing; build it with 'reigm sweep'")
    meta = read_sidecar(path)
    for key in ("device", "corner", "rows", "grid"):
        if key not in meta:
            raise TableError(f"sidecar of {path} has no {key}")

    cache = path.with_suffix(".npz")
    if cache.is_file():
        table = read_cache(cache, path, meta, source)
        if table is not None:
            return table
    table = parse(path, meta)
    write_cache(cache, table, source, required)
    return table


def parse(path, meta):
    frame = read_frame(path, AXES + COLUMNS)
    if len(frame) != meta["rows"]:
        raise TableError(f"table {path} has {len(frame)} rows, its sidecar says {meta['rows']} "
                         f"(truncated?)")

    axes = {}
    for axis in AXES:
        values = np.unique(frame[axis].to_numpy(dtype=float))
        if len(values) < 2:
            raise TableError(f"table {path} has a single {axis} value")
        axes[axis] = values
    shape = tuple(len(axes[axis]) for axis in AXES)
    if np.prod(shape) != len(frame):
        raise TableError(f"table {path} has {len(frame)} rows, not the full grid of "
                         f"{int(np.prod(shape))} (truncated?)")
    frame = frame.sort_values(list(AXES), ignore_index=True)
    for position, axis in enumerate(AXES):
        expected = np.broadcast_to(
            axes[axis].reshape([-1 if k == position else 1 for k in range(len(AXES))]), shape)
        if not np.allclose(frame[axis].to_numpy().reshape(shape), expected):
            raise TableError(f"table {path} does not hold a full grid along {axis}")
    data = {column: frame[column].to_numpy(dtype=float).reshape(shape) for column in COLUMNS}
    return Table(path, meta, axes, data)


# npz cache beside each CSV
def map_archive(cache):
    """Arrays of an uncompressed .npz as read-only views of the file mapped in memory.

    np.load would copy each array out of the zip, which takes three times as
    long. Every member is checked against its zip CRC here, so a damaged
    cache fails instead of giving other numbers.
    """
    arrays = {}
    with open(cache, "rb") as handle:
        mapped = mmap.mmap(handle.fileno(), 0, access=mmap.ACCESS_READ)
        members = zipfile.ZipFile(handle).infolist()
    view = memoryview(mapped)
    for member in members:
        header = mapped[member.header_offset:member.header_offset + 30]
        if member.compress_type != zipfile.ZIP_STORED or header[:4] != b"PK\x03\x04":
            raise zipfile.BadZipFile(f"member {member.filename} is compressed or has no header")
        name_length = int.from_bytes(header[26:28], "little")
        start = member.header_offset + 30
        if mapped[start:start + name_length] != member.filename.encode():
            raise zipfile.BadZipFile(f"member {member.filename} has another name in its header")
        start += name_length + int.from_bytes(header[28:30], "little")
        content = view[start:start + member.file_size]
        if len(content) != member.file_size or zlib.crc32(content) != member.CRC:
            raise zipfile.BadZipFile(f"member {member.filename} fails its CRC")

        stream = io.BytesIO(content[:4096])
        version = np.lib.format.read_magic(stream)
        read_header = np.lib.format.read_array_header_1_0 if version == (1, 0) else \
            np.lib.format.read_array_header_2_0
        shape, fortran, dtype = read_header(stream)
        if dtype.hasobject:
            raise ValueError(f"member {member.filename} holds objects")
        array = np.frombuffer(mapped, dtype, math.prod(shape), start + stream.tell())
        arrays[member.filename.removesuffix(".npy")] = \
            array.reshape(shape, order="F" if fortran else "C")
    return arrays


def read_cache(cache, path, meta, source):
    """The cached table, or None when the CSV or its sidecar changed after the cache."""
    try:
        arrays = map_archive(cache)
        if json.loads(str(arrays["source"])) != source:
            return None
        axes = {axis: arrays[f"axis_{axis}"] for axis in AXES}
        data = {column: arrays[column] for column in COLUMNS}
    except KeyError as error:
        raise TableError(f"table cache {cache} has no array {error}; delete it and it will "
                         f"be made again from {path.name}") from None
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"table cache {cache} is garbled ({error}); delete it and it will "
                         f"be made again from {path.name}") from None
    shape = tuple(len(axes[axis]) for axis in AXES)
    if any(values.ndim != 1 for values in axes.values()) or np.prod(shape) != meta["rows"] or \
            any(values.shape != shape or values.dtype != float for values in data.values()):
        raise TableError(f"table cache {cache} does not hold the grid of {meta['rows']} rows "
                         f"of its sidecar; delete it and it will be made again from {path.name}")
    return Table(path, meta, axes, data)


def write_cache(cache, table, source, required=False):
    """Writes the cache by an atomic rename. A folder we cannot write to goes
    without, unless the cache is required."""
    partial = cache.with_name(f"{cache.stem}.{os.getpid()}.{threading.get_ident()}.part")
    arrays = {f"axis_{axis}": values for axis, values in table.axes.items()}
    arrays.update(table.data)
    try:
        with open(partial, "wb") as handle:
            np.savez(handle, source=np.array(json.dumps(source)), **arrays)
        os.replace(partial, cache)
    except OSError as error:
        partial.unlink(missing_ok=True)
        if required:
            raise TableError(f"table cache {cache} cannot be written: {error}") from None


def table_path(device, corner, folder=DEFAULT_FOLDER):
    kit.device_check(device)
    kit.corner_check(corner)
    return Path(folder) / f"{device}_{corner}.csv"


def open_table(device, corner, folder=DEFAULT_FOLDER):
    table = load(table_path(device, corner, folder))
    if table.device != device or table.corner != corner:
        raise TableError(f"table {table.path} holds {table.device} at {table.corner}")
    return table


def read_mismatch(device, folder):
    kit.device_check(device)
    path = Path(folder) / f"{device}_mismatch.csv"
    with _lock:
        key = (os.path.abspath(path), repr(stamps(path)))
        if key not in _mismatch_cache:
            columns = read_small(path, MISMATCH_COLUMNS)
            meta = read_sidecar(path)
            if "a_vt_mv_um" not in meta:
                raise TableError(f"sidecar of {path} has no a_vt_mv_um")
            if (columns["a_vt_mv_um"] <= 0).any() or (np.diff(columns["l"]) < 0).any():
                raise TableError(f"table {path} has a coefficient below zero or unsorted "
                                 f"lengths")
            _mismatch_cache[key] = (path, columns, meta)
        return _mismatch_cache[key]


def mismatch(device, folder=DEFAULT_FOLDER):
    """Per-length Pelgrom coefficients (mV um) of a device, one array per column."""
    _, columns, meta = read_mismatch(device, folder)
    return {name: values.copy() for name, values in columns.items()}, dict(meta)


def pelgrom(device, length, folder=DEFAULT_FOLDER):
    _, columns, _ = read_mismatch(device, folder)
    lengths = columns["l"]
    if not lengths[0] <= length <= lengths[-1]:
        raise TableError(f"L = {length:g} um is outside the mismatch table's range "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")
    return float(np.interp(length, lengths, columns["a_vt_mv_um"]))
