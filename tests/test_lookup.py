"""Lookups between grid points against direct runs, the leakage branch and the grid edges."""
import re
import subprocess

import numpy as np
import pytest

import direct_op
from reigm import lookup

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"
AGREEMENT = {"id_w": 0.05, "gm_id": 0.05, "gm_w": 0.05, "gmb_w": 0.10, "gds_w": 0.15,
             "cgg_w": 0.05}


def check_against_direct(folder, point, corner):
    measured = direct_op.measure(folder, point["device"], corner, point["l"], point["vgs"],
                                 point["vds"], point["vsb"])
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


# the leakage branch
def test_pmos_leakage_point_is_never_returned(table):
    pfet = table(PFET)
    il, ib, jd = 0, 0, int(np.argmin(np.abs(pfet.axes["vds"] - 0.15)))
    gm_id = pfet.data["gm_id"][il, ib, jd]
    id_w = pfet.data["id_w"][il, ib, jd]
    peak = lookup.weak_inversion_peak(gm_id)

    # a naive inversion takes the first VGS, from below, where gm/ID reaches the request
    def naive(target):
        return id_w[int(np.argmax(gm_id >= target))]

    assert naive(23.0) < 1e-11
    with pytest.raises(lookup.RangeError, match="above the weak-inversion peak"):
        lookup.design(pfet, 0.5, 0.15, 0.0, 23.0)

    answer = lookup.design(pfet, 0.5, 0.15, 0.0, 22.0)
    assert naive(22.0) < 1e-11
    assert answer["id_w"] >= id_w[peak]
    assert answer["id_w"] > 100 * naive(22.0)


# between grid points
def test_corner_lookup_between_grid_points(table, tmp_path):
    point = lookup.corner(table(NFET), 1.25, 1.225, 0.45, 3e-7)
    measured = check_against_direct(tmp_path, point, "tt")
    assert measured["id_w"] == pytest.approx(3e-7, rel=AGREEMENT["id_w"])


def test_design_lookup_between_grid_points(table, tmp_path):
    point = lookup.design(table(PFET), 0.7, 0.825, 0.15, 12.0)
    measured = check_against_direct(tmp_path, point, "tt")
    assert measured["gm_id"] == pytest.approx(12.0, rel=AGREEMENT["gm_id"])


def test_swapped_bias_axes_give_another_point(table):
    nfet = table(NFET)
    right = lookup.corner(nfet, 1.0, 0.3, 1.0, 3e-7)
    swapped = lookup.corner(nfet, 1.0, 1.0, 0.3, 3e-7)
    assert abs(swapped["vgs"] - right["vgs"]) > 0.1


# corners by current density (finding R7)
def test_slow_corner_at_the_typical_current_density(table, tmp_path):
    typical = lookup.design(table(NFET, "tt"), 1.0, 0.3, 0.0, 16.0)
    slow = lookup.corner(table(NFET, "ss"), 1.0, 0.3, 0.0, typical["id_w"])
    measured = check_against_direct(tmp_path, slow, "ss")
    assert measured["id_w"] == pytest.approx(typical["id_w"], rel=AGREEMENT["id_w"])
    assert slow["gm_id"] < 0.9 * 16.0
    with pytest.raises(lookup.RangeError, match="peak"):
        lookup.design(table(NFET, "ss"), 1.0, 0.3, 0.0, 16.0)


# cascode output resistance with the body effect (finding R5)
def cascode_resistance(folder, bottom, top, gate_top, output):
    deck = folder / "cascode.sp"
    deck.write_text("\n".join([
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
        ".endc", ".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    if run.returncode != 0 or {"up", "down"} - set(found):
        pytest.fail(f"ngspice gave {sorted(found)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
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
    il, ib, jd = 3, 1, int(np.argmin(np.abs(swept.axes["vds"] - 1.0)))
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

    lookup.corner(swept, 1.0, 1.0, 0.3, id_w[peak])
    lookup.corner(swept, 1.0, 1.0, 0.3, id_w[-1])
    for outside in (id_w[peak] * 0.99, id_w[-1] * 1.01, -1e-6):
        with pytest.raises(lookup.RangeError, match="^id_w = "):
            lookup.corner(swept, 1.0, 1.0, 0.3, outside)
