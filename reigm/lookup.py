"""Design lookups by gm/ID and corner lookups by current density."""
import itertools
import math

import numpy as np

# interpolated on a log scale along VGS and between grid points
LOG_COLUMNS = ("id_w", "gds_w")
LINEAR_COLUMNS = ("gm_id", "gmb_gm", "gsub_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w", "vth",
                  "vdsat", "vgs")
AXIS_NAMES = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V")}
EDGE = 1e-9

# Between grid points we interpolate in 1/L and in sqrt(VSB + 0.9 V), the forms that
# the threshold and the output conductance follow. Plain L and VSB put the current
# 2 to 6% off in weak inversion.
BODY_POTENTIAL = 0.9
COORDINATES = {"l": lambda value: 1 / value,
               "vsb": lambda value: math.sqrt(value + BODY_POTENTIAL),
               "vds": lambda value: value}


class RangeError(ValueError):
    pass


def weak_inversion_peak(gm_id):
    """Index of the first gm/ID maximum met walking down from the highest VGS.

    Below that peak the sky130 models rise again at very low current (junction
    leakage), so the global maximum can be a leakage point.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    if gm_id.ndim != 1 or len(gm_id) < 2:
        raise ValueError("a gm/ID curve needs two or more points")
    k = len(gm_id) - 1
    while k > 0 and gm_id[k - 1] > gm_id[k]:
        k -= 1
    return k


def bracket(axis, value, name):
    label, unit = AXIS_NAMES[name]
    low, high = axis[0], axis[-1]
    if not (low - EDGE <= value <= high + EDGE):
        raise RangeError(f"{label} = {value:g} {unit} is outside the table's range "
                         f"{low:g} to {high:g} {unit}")
    k = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    coordinate = COORDINATES[name]
    value = min(max(value, low), high)
    t = (coordinate(value) - coordinate(axis[k])) / (coordinate(axis[k + 1]) - coordinate(axis[k]))
    if t <= EDGE:
        return [(k, 1.0)]
    if t >= 1 - EDGE:
        return [(k + 1, 1.0)]
    return [(k, 1 - t), (k + 1, t)]


def curve(table, il, ib, jd):
    columns = {name: table.data[name][il, ib, jd, :] for name in
               ("id_w", "gm_id", "gm_w", "gmb_w", "gds_w", "gsub_w", "cgg_w", "cgs_w",
                "cgd_w", "cdd_w", "vth", "vdsat")}
    columns["gmb_gm"] = columns["gmb_w"] / columns["gm_w"]
    columns["vgs"] = table.axes["vgs"]
    return columns


def describe(table, il, ib, jd):
    return (f"{table.device} {table.corner} at L = {table.axes['l'][il]:g} um, "
            f"VDS = {table.axes['vds'][jd]:g} V, VSB = {table.axes['vsb'][ib]:g} V")


def position(table, il, ib, jd, key, target):
    """Fractional VGS index of target on the branch above the weak-inversion peak."""
    columns = curve(table, il, ib, jd)
    peak = weak_inversion_peak(columns["gm_id"])
    vgs = columns["vgs"]
    if key == "vgs":
        if not (vgs[peak] - EDGE <= target <= vgs[-1] + EDGE):
            raise RangeError(f"VGS = {target:g} V is outside {vgs[peak]:g} to {vgs[-1]:g} V, the "
                             f"range from the weak-inversion peak up, of "
                             f"{describe(table, il, ib, jd)}")
        where = float(np.interp(target, vgs[peak:], np.arange(len(vgs) - peak)))
    elif key == "gm_id":
        branch = columns["gm_id"][peak:]
        if target > branch[0]:
            raise RangeError(f"gm/ID = {target:g} /V is above the weak-inversion peak "
                             f"{branch[0]:.4g} /V of {describe(table, il, ib, jd)}")
        if target < branch[-1]:
            raise RangeError(f"gm/ID = {target:g} /V is below {branch[-1]:.4g} /V, the table's "
                             f"value at VGS = {vgs[-1]:g} V, of {describe(table, il, ib, jd)}")
        where = np.interp(target, branch[::-1], np.arange(len(branch))[::-1], )
    else:
        branch = np.log(columns["id_w"][peak:])
        if np.any(np.diff(branch) <= 0):
            raise RangeError(f"the current of {describe(table, il, ib, jd)} does not rise "
                             f"with VGS above the weak-inversion peak")
        low, high = math.exp(branch[0]), math.exp(branch[-1])
        if target <= 0 or not (low * (1 - EDGE) <= target <= high * (1 + EDGE)):
            raise RangeError(f"id_w = {target:.4g} A/um is outside {low:.4g} to {high:.4g} "
                             f"A/um, the range from the weak-inversion peak to "
                             f"VGS = {vgs[-1]:g} V of {describe(table, il, ib, jd)}")
        where = np.interp(math.log(target), branch, np.arange(len(branch)))
    return columns, peak + float(where)


def at_position(columns, where):
    k = min(int(math.floor(where)), len(columns["vgs"]) - 2)
    t = where - k
    point = {}
    for name in LINEAR_COLUMNS:
        point[name] = (1 - t) * columns[name][k] + t * columns[name][k + 1]
    for name in LOG_COLUMNS:
        point[name] = math.exp((1 - t) * math.log(columns[name][k]) +
                               t * math.log(columns[name][k + 1]))
    return point


def blend(points):
    """Weighted sum of node results, the log columns as a geometric mean."""
    result = {}
    for name in LINEAR_COLUMNS:
        result[name] = sum(weight * point[name] for weight, point in points)
    for name in LOG_COLUMNS:
        result[name] = math.exp(sum(weight * math.log(point[name]) for weight, point in points))
    return result


def finish(result, table, l, vds, vsb):
    result["gm_w"] = result["gm_id"] * result["id_w"]
    result["gmb_w"] = result.pop("gmb_gm") * result["gm_w"]
    result["gm_gds"] = result["gm_w"] / result["gds_w"]
    result["ft"] = result["gm_w"] / (2 * math.pi * result["cgg_w"])
    result.update(l=l, vds=vds, vsb=vsb, device=table.device, corner=table.corner)
    return result


def lookup(table, l, vds, vsb, key, target):
    nodes = itertools.product(bracket(table.axes["l"], l, "l"),
                              bracket(table.axes["vsb"], vsb, "vsb"),
                              bracket(table.axes["vds"], vds, "vds"))
    points = []
    for (il, wl), (ib, wb), (jd, wd) in nodes:
        columns, where = position(table, il, ib, jd, key, target)
        point = at_position(columns, where)
        if key == "gm_id":
            point["gm_id"] = target
        points.append((wl * wb * wd, point))
    return finish(blend(points), table, l, vds, vsb)


def peak(table, l, vds, vsb):
    """Lowest weak-inversion peak of gm/ID over the grid points around a bias."""
    values = []
    for (il, _), (ib, _), (jd, _) in itertools.product(bracket(table.axes["l"], l, "l"),
                                                       bracket(table.axes["vsb"], vsb, "vsb"),
                                                       bracket(table.axes["vds"], vds, "vds")):
        gm_id = table.data["gm_id"][il, ib, jd, :]
        values.append(gm_id[weak_inversion_peak(gm_id)])
    return min(values)


def design(table, l, vds, vsb, gm_id):
    """Operating point at a gm/ID on the branch above the weak-inversion peak."""
    return lookup(table, l, vds, vsb, "gm_id", gm_id)


def corner(table, l, vds, vsb, id_w):
    """Operating point at a fixed current density (A/um), as a bias circuit holds it."""
    return lookup(table, l, vds, vsb, "id_w", id_w)


def at_vgs(table, l, vds, vsb, vgs):
    """Operating point at a gate voltage, as a current mirror sets it."""
    return lookup(table, l, vds, vsb, "vgs", vgs)
