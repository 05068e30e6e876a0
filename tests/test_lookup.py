"""Lookups against direct runs, the weak-inversion branch, the leakage limit and the grid edges."""
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import direct_op
from reigm import lookup, spice

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
AGREEMENT = {"id_w": 0.05, "gm_id": 0.05, "gm_w": 0.05, "gmb_w": 0.10, "gds_w": 0.15,
             "cgg_w": 0.05}

# the NMOS in weak inversion below its gm/ID peak
WEAK = {"l": 4.0, "vds": 1.95, "vsb": 0.6, "vgs": 0.75, "peak_vgs": 0.975}
# a bias whose grid nodes have gm/ID peaks from 18.3 to 19.8
PEAK_BIAS = (1.25, 0.875, 0.45)


def leakage_edge(swapped, l, vds, vsb):
    """Current density where the curve's current at VGS = 0 is LEAKAGE_SHARE of the current."""
    il, ib, jd = (int(np.argmin(np.abs(swapped.axes[axis] - value)))
                  for axis, value in (("l", l), ("vsb", vsb), ("vds", vds)))
    return swapped.data["id_w"][il, ib, jd, 0] / lookup.LEAKAGE_SHARE


def lookups(table):
    """Every point of this file that a direct run checks, by name and corner."""
    nfet, pfet = table(NFET), table(PFET)
    typical = lookup.design(table(NFET, "tt"), 1.0, 0.3, 0.0, 16.0)
    points = {
        "corner_between": ("tt", lookup.corner(nfet, 1.25, 1.225, 0.45, 3e-7)),
        "design_between": ("tt", lookup.design(pfet, 0.7, 0.825, 0.15, 12.0)),
        "weak_by_vgs": ("tt", lookup.at_vgs(nfet, WEAK["l"], WEAK["vds"], WEAK["vsb"],
                                            WEAK["vgs"])),
        "weak_peak": ("tt", lookup.at_vgs(nfet, WEAK["l"], WEAK["vds"], WEAK["vsb"],
                                          WEAK["peak_vgs"])),
        "slow": ("ss", lookup.corner(table(NFET, "ss"), 1.0, 0.3, 0.0, typical["id_w"])),
        "peak": ("tt", lookup.design(nfet, *PEAK_BIAS, 0.999 * lookup.peak(nfet, *PEAK_BIAS))),
    }
    for device, swapped in ((NFET, nfet), (PFET, pfet)):
        edge = leakage_edge(swapped, 1.0, 1.0, 0.0)
        points[f"edge_{device}"] = ("tt", lookup.corner(swapped, 1.0, 1.0, 0.0, 1.01 * edge))
    return points


@pytest.fixture(scope="module")
def direct(table, tmp_path_factory):
    """Lookup points and their direct runs, one ngspice run a corner."""
    points = lookups(table)

    def run(corner):
        names = [name for name, (at, _) in points.items() if at == corner]
        results = direct_op.measure_many(tmp_path_factory.mktemp(f"direct_{corner}"), corner,
                                         [points[name][1] for name in names])
        return dict(zip(names, results))

    measured = {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        for results in pool.map(run, ("tt", "ss")):
            measured.update(results)
    return {name: (point, measured[name]) for name, (_, point) in points.items()}


def check_against_direct(point, measured):
    for column, tolerance in AGREEMENT.items():
        assert point[column] == pytest.approx(measured[column], rel=tolerance), column
    return measured


# peak finder
@pytest.mark.parametrize("curve, peak", [
    ([1, 5, 3, 4, 2], 3),       # higher rise below the dip is skipped
    ([1, 4, 3, 5, 2], 3),       # the same with the higher maximum on the branch
    ([9, 8, 7, 6], 0),          # no dip: the branch runs to the lowest VGS
    ([1, 2, 3, 4], 3),          # rising to the top: the branch is one point
    ([1, 3, 3, 2], 2),          # a flat top stops the walk
])
def test_weak_inversion_peak(curve, peak):
    assert lookup.weak_inversion_peak(curve) == peak


def test_peak_finder_needs_a_curve():
    with pytest.raises(ValueError):
        lookup.weak_inversion_peak([3.0])


# the weak-inversion branch and the leakage limit
def test_pmos_leakage_point_is_never_returned(table):
    pfet = table(PFET)
    il, ib, jd = 0, 0, int(np.argmin(np.abs(pfet.axes["vds"] - 0.15)))
    gm_id = pfet.data["gm_id"][il, ib, jd]
    id_w = pfet.data["id_w"][il, ib, jd]
    peak = lookup.weak_inversion_peak(gm_id)

    # a naive inversion takes the first VGS, from below, where gm/ID reaches the request
    def naive(target):
        return id_w[int(np.argmax(gm_id >= target))]

    with pytest.raises(lookup.RangeError, match="above the weak-inversion peak"):
        lookup.design(pfet, 0.5, 0.15, 0.0, gm_id[peak] + 0.5)
    answer = lookup.design(pfet, 0.5, 0.15, 0.0, gm_id[peak] - 0.2)
    assert answer["id_w"] >= id_w[peak]
    assert answer["id_w"] > 3 * naive(gm_id[peak] - 0.2)

    # below the peak a current density has one answer until leakage takes over
    floor = id_w[0]
    assert lookup.corner(pfet, 0.5, 0.15, 0.0, 3 * floor)["vgs"] < pfet.axes["vgs"][peak]
    for leakage in (floor, 1.5 * floor):
        with pytest.raises(lookup.RangeError, match="^id_w = .* where leakage is 50%"):
            lookup.corner(pfet, 0.5, 0.15, 0.0, leakage)


def test_weak_inversion_below_the_peak_is_answered(table, direct):
    nfet = table(NFET)
    point, measured = direct["weak_by_vgs"]
    peak, _ = direct["weak_peak"]
    assert point["id_w"] == pytest.approx(measured["id_w"], rel=0.02)
    assert point["gm_id"] == pytest.approx(measured["gm_id"], rel=0.02)
    assert point["gm_id"] < peak["gm_id"] - 1.0
    assert measured["body_w"] < 0.01 * measured["id_w"]

    by_current = lookup.corner(nfet, WEAK["l"], WEAK["vds"], WEAK["vsb"], measured["id_w"])
    assert by_current["vgs"] == pytest.approx(WEAK["vgs"], abs=0.002)
    with pytest.raises(lookup.RangeError, match="above the weak-inversion peak"):
        lookup.design(nfet, WEAK["l"], WEAK["vds"], WEAK["vsb"], peak["gm_id"] + 0.1)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_leakage_limit_edges(table, direct, device):
    swapped = table(device)
    edge = leakage_edge(swapped, 1.0, 1.0, 0.0)
    inside, measured = direct[f"edge_{device}"]
    with pytest.raises(lookup.RangeError, match="^id_w = .* where leakage is 50%"):
        lookup.corner(swapped, 1.0, 1.0, 0.0, 0.99 * edge)

    # The drain junction's leakage leaves by the body. The current at VGS = 0 holds
    # some channel current too, so the rule errs to the safe side.
    assert measured["id_w"] == pytest.approx(inside["id_w"], rel=0.02)
    share = measured["body_w"] / measured["id_w"]
    print(f"{device}: body current {share:.3f} of the drain current at the limit")
    assert lookup.LEAKAGE_SHARE / 2 < share < lookup.LEAKAGE_SHARE

    lowest = lookup.corner(swapped, 1.0, 1.0, 0.0, edge)["vgs"]
    lookup.at_vgs(swapped, 1.0, 1.0, 0.0, lowest + 0.001)
    with pytest.raises(lookup.RangeError, match="^VGS = .* where leakage is at most 50%"):
        lookup.at_vgs(swapped, 1.0, 1.0, 0.0, lowest - 0.001)


def test_gm_id_request_against_the_interpolated_peak(table, direct):
    nfet = table(NFET)
    top = lookup.peak(nfet, *PEAK_BIAS)
    keys, _ = lookup.nodes(nfet, *PEAK_BIAS)
    stack, _, branch, _ = lookup.prepare(nfet, keys)
    assert lookup.linear(stack[:, lookup.GM_ID], branch).min() < 0.97 * top

    point, measured = direct["peak"]
    assert measured["gm_id"] == pytest.approx(point["gm_id"], rel=0.02)
    with pytest.raises(lookup.RangeError, match="above the weak-inversion peak"):
        lookup.design(nfet, *PEAK_BIAS, 1.001 * top)


# between grid points
def test_corner_lookup_between_grid_points(direct):
    point, measured = direct["corner_between"]
    check_against_direct(point, measured)
    assert measured["id_w"] == pytest.approx(3e-7, rel=AGREEMENT["id_w"])


def test_design_lookup_between_grid_points(direct):
    point, measured = direct["design_between"]
    check_against_direct(point, measured)
    assert measured["gm_id"] == pytest.approx(12.0, rel=AGREEMENT["gm_id"])


def test_swapped_bias_axes_give_another_point(table):
    nfet = table(NFET)
    right = lookup.corner(nfet, 1.0, 0.3, 1.0, 3e-7)
    swapped = lookup.corner(nfet, 1.0, 1.0, 0.3, 3e-7)
    assert abs(swapped["vgs"] - right["vgs"]) > 0.1


# corners by current density (finding R7)
def test_slow_corner_at_the_typical_current_density(table, direct):
    typical = lookup.design(table(NFET, "tt"), 1.0, 0.3, 0.0, 16.0)
    slow, measured = direct["slow"]
    check_against_direct(slow, measured)
    assert measured["id_w"] == pytest.approx(typical["id_w"], rel=AGREEMENT["id_w"])
    assert slow["gm_id"] < 0.9 * 16.0
    with pytest.raises(lookup.RangeError, match="peak"):
        lookup.design(table(NFET, "ss"), 1.0, 0.3, 0.0, 16.0)


# cascode output resistance with the body effect (finding R5)
def cascode_resistance(folder, bottom, top, gate_top, output):
    deck = "\n".join([
        "cascode output resistance",
        f".lib {direct_op.library()} tt",
        ".temp 27",
        f"vg1 g1 0 {bottom['vgs']}",
        f"vg2 g2 0 {gate_top}",
        f"vout out 0 {output}",
        f"xm1 x g1 0 0 sky130_fd_pr__{NFET} w=2 l={bottom['l']} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        f"xm2 out g2 x 0 sky130_fd_pr__{NFET} w=2 l={top['l']} nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        ".control", "set num_threads=1", "set numdgt=12",
        f"alter vout dc = {output + 0.02}", "op", "let up = abs(i(vout))", "print up",
        f"alter vout dc = {output - 0.02}", "op", "let down = abs(i(vout))", "print down",
        ".endc", ".end"]) + "\n"
    try:
        log = spice.run(deck, folder, deck="cascode.sp")
    except spice.SimulationError as error:
        pytest.fail(str(error))
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M))
    if {"up", "down"} - set(found):
        pytest.fail(f"ngspice printed {sorted(found)}:\n{log[-2000:]}")
    return 0.04 / (float(found["up"]) - float(found["down"]))


def test_cascode_resistance_needs_gmb(table, tmp_path):
    nfet = table(NFET)
    bottom = lookup.design(nfet, 1.0, 0.4, 0.0, 14.0)
    top = lookup.corner(nfet, 1.0, 1.2, 0.4, bottom["id_w"])
    simulated = cascode_resistance(tmp_path, bottom, top, 0.4 + top["vgs"], 1.6)

    width = 2.0
    ro1, ro2 = 1 / (bottom["gds_w"] * width), 1 / (top["gds_w"] * width)
    with_body = ro1 + ro2 + (top["gm_w"] + top["gmb_w"]) * width * ro1 * ro2
    without_body = ro1 + ro2 + top["gm_w"] * width * ro1 * ro2
    assert with_body == pytest.approx(simulated, rel=0.15)
    assert abs(without_body / simulated - 1) > abs(with_body / simulated - 1)


# grid edges
EDGES = [
    ("l", 0.5, -1), ("l", 4.0, 1), ("vds", 0.05, -1), ("vds", 3.3, 1),
    ("vsb", 0.0, -1), ("vsb", 2.5, 1),
]
LABELS = {"l": "L", "vds": "VDS", "vsb": "VSB"}


@pytest.mark.parametrize("axis, edge, side", EDGES)
@pytest.mark.parametrize("device", [NFET, PFET])
def test_request_just_past_an_edge_fails(table, device, axis, edge, side):
    swept = table(device)
    bias = {"l": 1.0, "vds": 1.0, "vsb": 0.3}
    bias[axis] = edge
    lookup.design(swept, bias["l"], bias["vds"], bias["vsb"], 10.0)
    bias[axis] = edge + side * 1e-3
    with pytest.raises(lookup.RangeError, match=f"^{LABELS[axis]} = "):
        lookup.design(swept, bias["l"], bias["vds"], bias["vsb"], 10.0)
    with pytest.raises(lookup.RangeError, match=f"^{LABELS[axis]} = "):
        lookup.corner(swept, bias["l"], bias["vds"], bias["vsb"], 1e-7)


@pytest.mark.parametrize("device", [NFET, PFET])
def test_gm_id_and_current_just_past_the_branch_fail(table, device):
    swept = table(device)
    il, ib, jd = (int(np.argmin(np.abs(swept.axes[axis] - value)))
                  for axis, value in (("l", 1.0), ("vsb", 0.3), ("vds", 1.0)))
    gm_id = swept.data["gm_id"][il, ib, jd]
    id_w = swept.data["id_w"][il, ib, jd]
    peak = lookup.weak_inversion_peak(gm_id)
    top, bottom = gm_id[peak], gm_id[-1]

    assert lookup.design(swept, 1.0, 1.0, 0.3, top)["vgs"] == pytest.approx(swept.axes["vgs"][peak])
    assert lookup.design(swept, 1.0, 1.0, 0.3, bottom)["vgs"] == pytest.approx(3.3)
    with pytest.raises(lookup.RangeError, match="above the weak-inversion peak"):
        lookup.design(swept, 1.0, 1.0, 0.3, top * 1.001)
    with pytest.raises(lookup.RangeError, match="below"):
        lookup.design(swept, 1.0, 1.0, 0.3, bottom * 0.999)

    # a current density below the peak is answered down to the leakage limit
    edge = id_w[0] / lookup.LEAKAGE_SHARE
    assert edge < id_w[peak] / 10
    lookup.corner(swept, 1.0, 1.0, 0.3, id_w[peak] * 0.99)
    lookup.corner(swept, 1.0, 1.0, 0.3, edge)
    lookup.corner(swept, 1.0, 1.0, 0.3, id_w[-1])
    for outside in (edge * 0.99, id_w[-1] * 1.01, -1e-6):
        with pytest.raises(lookup.RangeError, match="^id_w = "):
            lookup.corner(swept, 1.0, 1.0, 0.3, outside)
