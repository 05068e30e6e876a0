"""Reading the sweep tables back, with every way a table can be broken."""
import json
from functools import lru_cache
from pathlib import Path

import numpy as np
import pandas as pd

from . import kit
from .sweep import AXES, COLUMNS

DEFAULT_FOLDER = Path("build/tables")


class TableError(RuntimeError):
    pass


class Table:
    """One device at one corner as arrays indexed [l, vsb, vds, vgs]."""

    def __init__(self, path, meta, axes, data):
        self.path = path
        self.meta = meta
        self.axes = axes
        self.data = data

    @property
    def device(self):
        return self.meta["device"]

    @property
    def corner(self):
        return self.meta["corner"]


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


def load(path):
    path = Path(path)
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    return _load(str(path), stamp)


@lru_cache(maxsize=16)
def _load(path, stamp):
    path = Path(path)
    frame = read_frame(path, AXES + COLUMNS)
    meta = read_sidecar(path)
    for key in ("device", "corner", "rows", "grid"):
        if key not in meta:
            raise TableError(f"sidecar of {path} has no {key}")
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


def table_path(device, corner, folder=DEFAULT_FOLDER):
    kit.device_check(device)
    kit.corner_check(corner)
    return Path(folder) / f"{device}_{corner}.csv"


def open_table(device, corner, folder=DEFAULT_FOLDER):
    table = load(table_path(device, corner, folder))
    if table.device != device or table.corner != corner:
        raise TableError(f"table {table.path} holds {table.device} at {table.corner}")
    return table


def mismatch(device, folder=DEFAULT_FOLDER):
    """Per-length Pelgrom coefficients (mV um) of a device."""
    kit.device_check(device)
    path = Path(folder) / f"{device}_mismatch.csv"
    frame = read_frame(path, ("l", "pairs", "sigma_mv", "a_vt_mv_um"))
    meta = read_sidecar(path)
    if "a_vt_mv_um" not in meta:
        raise TableError(f"sidecar of {path} has no a_vt_mv_um")
    if (frame["a_vt_mv_um"] <= 0).any() or not frame["l"].is_monotonic_increasing:
        raise TableError(f"table {path} has a coefficient below zero or unsorted lengths")
    return frame, meta


def pelgrom(device, length, folder=DEFAULT_FOLDER):
    frame, _ = mismatch(device, folder)
    lengths = frame["l"].to_numpy()
    if not lengths[0] <= length <= lengths[-1]:
        raise TableError(f"L = {length:g} um is outside the mismatch table's range "
                         f"{lengths[0]:g} to {lengths[-1]:g} um")
    return float(np.interp(length, lengths, frame["a_vt_mv_um"].to_numpy()))
