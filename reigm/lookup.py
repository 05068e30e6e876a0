"""Design lookups by gm/ID, corner lookups by current density and lookups by VGS."""
import bisect
import functools
import math

import numpy as np

# interpolated on a log scale along VGS and between grid points
LOG_COLUMNS = ("id_w", "gds_w", "gsub_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w")
LINEAR_COLUMNS = ("gm_id", "gmb_gm", "vth", "vdsat")
COLUMNS = LOG_COLUMNS + LINEAR_COLUMNS
ID, GM_ID, GMB_GM = (COLUMNS.index(name) for name in ("id_w", "gm_id", "gmb_gm"))
LOGS = slice(0, len(LOG_COLUMNS))
AXIS_NAMES = {"l": ("L", "um"), "vsb": ("VSB", "V"), "vds": ("VDS", "V")}
EDGE = 1e-9

# The kit bins both devices' models in L (W of 1 to 3 um) at these lengths, and
# the slope of every figure with L jumps at each edge. So we interpolate inside
# one bin only, on a line where it holds two grid lengths and on a parabola
# through three where it holds more.
LENGTH_BINS = (0.5, 0.6, 0.8, 1.0, 2.0, 4.0, 8.0)

# Across L we interpolate in 1/L and across VSB in sqrt(VSB + 0.9 V), the forms
# that the threshold and the output conductance roughly follow. VSB takes four
# points and VDS three, because a straight line put gm 6% off across the wide
# VSB steps and gds 11% off in triode.
BODY_POTENTIAL = 0.9
COORDINATES = {"l": lambda value: 1 / value,
               "vsb": lambda value: math.sqrt(value + BODY_POTENTIAL),
               "vds": lambda value: value}
ORDERS = {"l": 2, "vsb": 3, "vds": 2}

# A point is refused where more than this share of its terminal current is
# leakage, taken as the curve's own current at VGS = 0 (the drain junction).
LEAKAGE_SHARE = 0.5


class RangeError(ValueError):
    pass


def peaks(gm_id):
    """Index of the first gm/ID maximum of each row, walking down from the highest VGS."""
    rising = gm_id[:, 1:] >= gm_id[:, :-1]
    last = rising.shape[1] - np.argmax(rising[:, ::-1], axis=1)
    return np.where(rising.any(axis=1), last, 0)


def weak_inversion_peak(gm_id):
    """Index of the first gm/ID maximum met walking down from the highest VGS.

    Below that peak the gm/ID curve falls towards the leakage floor, and in the
    sky130 models it can rise again there, so the global maximum can be a leakage point.
    """
    gm_id = np.asarray(gm_id, dtype=float)
    if gm_id.ndim != 1 or len(gm_id) < 2:
        raise ValueError("a gm/ID curve needs two or more points")
    return int(peaks(gm_id[np.newaxis])[0])


def leakage_limit(log_id):
    """Fractional VGS index of each row where leakage falls to LEAKAGE_SHARE of the current."""
    limit = log_id[:, 0] - math.log(LEAKAGE_SHARE)
    short = log_id < limit[:, np.newaxis]
    count = log_id.shape[1]
    start = np.where(short.any(axis=1), count - np.argmax(short[:, ::-1], axis=1), 0)
    rows = np.arange(len(start))
    k = np.clip(start, 1, count - 1)
    t = (log_id[rows, k] - limit) / (log_id[rows, k] - log_id[rows, k - 1])
    return np.where((start > 0) & (start < count), k - t, start.astype(float))


def bracket(axis, value, name):
    """(index, weight) of the grid points that interpolate one axis at value."""
    axis = axis.tolist() if isinstance(axis, np.ndarray) else list(axis)
    label, unit = AXIS_NAMES[name]
    low, high = axis[0], axis[-1]
    if not (low - EDGE <= value <= high + EDGE):
        raise RangeError(f"{label} = {value:g} {unit} is outside the table's range "
                         f"{low:g} to {high:g} {unit}")
    value = min(max(value, low), high)
    k = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    for j in (k, k + 1):
        if abs(value - axis[j]) <= EDGE * max(1.0, abs(value)):
            return [(j, 1.0)]

    first, last = 0, len(axis) - 1
    if name == "l":
        for edge in LENGTH_BINS:
            if edge <= axis[k] + EDGE:
                first = max(first, bisect.bisect_left(axis, edge - EDGE))
            elif edge >= axis[k + 1] - EDGE:
                last = min(last, bisect.bisect_right(axis, edge + EDGE) - 1)
    chosen = [k, k + 1]
    while len(chosen) < ORDERS[name] + 1:
        options = [j for j in (chosen[0] - 1, chosen[-1] + 1) if first <= j <= last]
        if not options:
            break
        chosen = sorted(chosen + [min(options, key=lambda j: abs(axis[j] - value))])

    # Lagrange weights in the axis' own coordinate
    coordinate = COORDINATES[name]
    x = coordinate(value)
    nodes = [coordinate(axis[j]) for j in chosen]
    weights = []
    for j, node in enumerate(nodes):
        weight = 1.0
        for m, other in enumerate(nodes):
            if m != j:
                weight *= (x - other) / (node - other)
        weights.append(weight)
    return list(zip(chosen, weights))


def describe(table, l, vds, vsb):
    return f"{table.device} {table.corner} at L = {l:g} um, VDS = {vds:g} V, VSB = {vsb:g} V"


def prepare(table, keys):
    """Transformed curves, leakage limit and branch top of grid nodes, kept on the table."""
    cache = table.__dict__.setdefault("lookup_curves", {})
    missing = [key for key in keys if key not in cache]
    if missing:
        index = tuple(np.array(axis) for axis in zip(*missing))
        stack = np.stack([table.data[name if name != "gmb_gm" else "gmb_w"][index]
                          for name in COLUMNS], axis=1)
        with np.errstate(divide="ignore", invalid="ignore"):
            stack[:, GMB_GM] /= table.data["gm_w"][index]
            stack[:, LOGS] = np.log(np.maximum(stack[:, LOGS], np.finfo(float).tiny))
        floor = leakage_limit(stack[:, ID])
        top = np.maximum(peaks(stack[:, GM_ID]), floor)
        steps = np.arange(1, stack.shape[2])
        rising = ~np.any((steps > floor[:, np.newaxis]) & (np.diff(stack[:, ID], axis=1) <= 0),
                         axis=1)
        for k, key in enumerate(missing):
            cache[key] = (stack[k], floor[k], top[k], rising[k])
    entries = [cache[key] for key in keys]
    return (np.stack([entry[0] for entry in entries]),
            *(np.array([entry[n] for entry in entries]) for n in (1, 2, 3)))


def nodes(table, l, vds, vsb):
    """Grid nodes (il, ib, jd) and weights that interpolate a bias."""
    axes = [bracket(table.axes[name], value, name)
            for name, value in (("l", l), ("vsb", vsb), ("vds", vds))]
    keys, weights = [], []
    for il, wl in axes[0]:
        for ib, wb in axes[1]:
            for jd, wd in axes[2]:
                keys.append((il, ib, jd))
                weights.append(wl * wb * wd)
    return keys, np.array(weights)


def ends(values, where):
    """Each node's values at the grid points below and above its fractional VGS index."""
    k = np.minimum(where.astype(int), values.shape[-1] - 2)
    rows = np.arange(len(where))
    return where - k, values[rows, ..., k], values[rows, ..., k + 1]


def linear(values, where):
    """Each node's row of values at its fractional VGS index (values: node, [column,] VGS)."""
    t, low, high = ends(values, where)
    if values.ndim == 3:
        t = t[:, np.newaxis]
    return low + t * (high - low)


def hermite(t, low, high, step):
    """log id_w between two VGS points on the cubic whose slopes are the table's own gm/ID."""
    a, b = low[:, ID], high[:, ID]
    slope_a, slope_b = step * low[:, GM_ID], step * high[:, GM_ID]
    s = t - 1
    return a + t * t * (3 - 2 * t) * (b - a) + t * s * (s * slope_a + t * slope_b)


def crossing(values, target, start):
    """Fractional index where each rising row first reaches target at or above start."""
    ahead = np.arange(values.shape[1] - 1) >= np.floor(start)[:, np.newaxis]
    low, high = values[:, :-1], values[:, 1:]
    k = np.argmax(ahead & (low <= target) & (target <= high), axis=1)
    rows = np.arange(len(start))
    span = high[rows, k] - low[rows, k]
    t = (target - low[rows, k]) / np.where(span > 0, span, 1.0)
    return np.maximum(k + np.clip(t, 0.0, 1.0), start)


def position(table, bias, key, target, weight, stack, floor, top, rising):
    """Fractional VGS index of target on every node curve."""
    vgs = table.axes["vgs"]
    last = len(vgs) - 1.0
    log_id, gm_id = stack[:, ID], stack[:, GM_ID]
    if key == "vgs":
        where = (target - vgs[0]) / (vgs[1] - vgs[0])
        lowest = vgs[0] + float(floor.max()) * (vgs[1] - vgs[0])
        if not (lowest - EDGE <= target <= vgs[-1] + EDGE):
            raise RangeError(f"VGS = {target:g} V is outside {lowest:.4g} to {vgs[-1]:g} V, "
                             f"the range where leakage is at most {LEAKAGE_SHARE:.0%} of the "
                             f"current, of {describe(table, *bias)}")
        return np.clip(np.full(len(weight), where), floor, last)

    if key == "gm_id":
        tops = linear(gm_id, top)
        highest, bottom = float(weight @ tops), float(weight @ gm_id[:, -1])
        if target > highest * (1 + EDGE):
            raise RangeError(f"gm/ID = {target:g} /V is above the weak-inversion peak "
                             f"{highest:.4g} /V of {describe(table, *bias)}")
        if target < bottom * (1 - EDGE):
            raise RangeError(f"gm/ID = {target:g} /V is below {bottom:.4g} /V, the table's "
                             f"value at VGS = {vgs[-1]:g} V, of {describe(table, *bias)}")
        # A node whose own peak lies under the request sits at its peak, and one
        # whose curve ends above it at the top of the curve.
        where = crossing(-gm_id, -target, top)
        where = np.where(tops >= target, where, top)
        return np.where(gm_id[:, -1] > target, last, where)

    if not rising.all():
        raise RangeError(f"the current of {describe(table, *bias)} does not rise with VGS "
                         f"above its leakage limit")
    low = math.exp(float(linear(log_id, floor).max()))
    high = math.exp(float(log_id[:, -1].min()))
    if not (target > 0 and low * (1 - EDGE) <= target <= high * (1 + EDGE)):
        raise RangeError(f"id_w = {target:.4g} A/um is outside {low:.4g} to {high:.4g} A/um, "
                         f"the range from where leakage is {LEAKAGE_SHARE:.0%} of the current "
                         f"to VGS = {vgs[-1]:g} V, of {describe(table, *bias)}")
    goal = math.log(min(max(target, low), high))
    where = crossing(log_id, goal, floor)

    # one Newton step from the straight line onto the cubic along VGS
    t, below, above = ends(stack, where)
    error = hermite(t, below, above, vgs[1] - vgs[0]) - goal
    slope = (1 - t) * below[:, GM_ID] + t * above[:, GM_ID]
    return np.clip(where - error / np.maximum(slope * (vgs[1] - vgs[0]), 1e-3), floor, last)


def lookup(table, l, vds, vsb, key, target):
    return dict(answer(table, l, vds, vsb, key, target))


# a sizing asks for the same bias again and again (the OTA half of its lookups)
@functools.lru_cache(maxsize=65536)
def answer(table, l, vds, vsb, key, target):
    keys, weight = nodes(table, l, vds, vsb)
    stack, floor, top, rising = prepare(table, keys)
    where = position(table, (l, vds, vsb), key, target, weight, stack, floor, top, rising)
    vgs = table.axes["vgs"]
    step = vgs[1] - vgs[0]

    t, below, above = ends(stack, where)
    values = below + t[:, np.newaxis] * (above - below)
    values[:, ID] = hermite(t, below, above, step)
    blended = weight @ values
    blended[LOGS] = np.exp(blended[LOGS])
    result = dict(zip(COLUMNS, blended.tolist()))
    result["vgs"] = float(vgs[0] + step * (weight @ where))
    result[key] = target
    return finish(result, table, l, vds, vsb)


def finish(result, table, l, vds, vsb):
    result["gm_w"] = result["gm_id"] * result["id_w"]
    result["gmb_w"] = result.pop("gmb_gm") * result["gm_w"]
    result["gm_gds"] = result["gm_w"] / result["gds_w"]
    result["ft"] = result["gm_w"] / (2 * math.pi * result["cgg_w"])
    result.update(l=l, vds=vds, vsb=vsb, device=table.device, corner=table.corner)
    return result


def peak(table, l, vds, vsb):
    """Weak-inversion peak of gm/ID at a bias, interpolated between grid points."""
    keys, weight = nodes(table, l, vds, vsb)
    stack, _, top, _ = prepare(table, keys)
    return float(weight @ linear(stack[:, GM_ID], top))


def design(table, l, vds, vsb, gm_id):
    """Operating point at a gm/ID on the branch above the weak-inversion peak."""
    return lookup(table, l, vds, vsb, "gm_id", gm_id)


def corner(table, l, vds, vsb, id_w):
    """Operating point at a fixed current density (A/um), as a bias circuit holds it."""
    return lookup(table, l, vds, vsb, "id_w", id_w)


def at_vgs(table, l, vds, vsb, vgs):
    """Operating point at a gate voltage, as a current mirror sets it."""
    return lookup(table, l, vds, vsb, "vgs", vgs)
