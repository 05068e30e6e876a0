"""Lookups at random biases between grid points against direct runs of the same bias."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

import direct_op
from conftest import PENDING
from reigm import kit, lookup

SEED = 5
CORNERS = ("tt", "ss")
LOOKUPS = {"gm_id": lookup.design, "id_w": lookup.corner, "vgs": lookup.at_vgs}
POINTS = 6          # a device, corner and key
ATTEMPTS = 200      # draws to find one that the lookup answers
TOLERANCE = 0.02
COLUMNS = ("id_w", "gm_w", "gds_w", "gmb_w", "gsub_w", "cgg_w", "cgs_w", "cgd_w", "cdd_w",
           "gm_id", "gm_gds", "ft", "vth", "vdsat")


def between(rng, axis):
    """A value inside a random interval of a grid axis, clear of both ends."""
    k = int(rng.integers(0, len(axis) - 1))
    return float(axis[k] + (axis[k + 1] - axis[k]) * rng.uniform(0.2, 0.8))


def request(rng, key):
    if key == "gm_id":
        return rng.uniform(3.0, 24.0)
    if key == "id_w":
        return 10 ** rng.uniform(-11.0, -4.0)
    return rng.uniform(0.3, 2.5)


def draw(rng, table, key, name):
    for _ in range(ATTEMPTS):
        l, vsb = between(rng, table.axes["l"]), between(rng, table.axes["vsb"])
        vds = between(rng, table.axes["vds"][1:-1])
        target = request(rng, key)
        try:
            point = LOOKUPS[key](table, l, vds, vsb, target)
        except lookup.RangeError:
            continue
        return dict(point, name=name, key=key, target=target)
    pytest.fail(f"{name}: no bias of {ATTEMPTS} draws was inside the table")


def errors(point, measured):
    """Relative error of each column against the direct run.

    The tables hold the channel's gm, gmb and gds and the drain terminal's
    current, so the body current's slopes come off the terminal's. gsub is
    held against the whole drain conductance, since it is often near zero.
    """
    gm = measured["gm_w"] - measured["body_gm_w"]
    gds = measured["gds_w"] - measured["gsub_w"]
    direct = dict(measured, gm_w=gm, gds_w=gds, gmb_w=measured["gmb_w"] - measured["body_gmb_w"],
                  gm_id=gm / measured["id_w"], gm_gds=gm / gds,
                  ft=gm / (2 * math.pi * measured["cgg_w"]))
    result = {column: point[column] / direct[column] - 1 for column in COLUMNS}
    result["gsub_w"] = (point["gsub_w"] - measured["gsub_w"]) / measured["gds_w"]
    return result


def worst(rows, column):
    """The row with the largest error magnitude in a column."""
    if not rows:
        raise ValueError("no rows to pick the worst of")
    return max(rows, key=lambda row: abs(row["errors"][column]))


def report(row):
    point = row["point"]
    return (f"{point['name']} (L = {point['l']:.3f} um, VDS = {point['vds']:.3f} V, "
            f"VSB = {point['vsb']:.3f} V, VGS = {point['vgs']:.3f} V, "
            f"id_w = {point['id_w']:.3g} A/um): " +
            ", ".join(f"{column} {100 * error:+.1f}%" for column, error in row["errors"].items()
                      if abs(error) > TOLERANCE))


@pytest.fixture(scope="module")
def compared(table, tmp_path_factory):
    rng = np.random.default_rng(SEED)
    batches = {}
    for corner in CORNERS:
        batches[corner] = [
            draw(rng, table(device, corner), key, f"{device}:{corner}:{key}:{n}")
            for device in kit.DEVICES for key in LOOKUPS for n in range(POINTS)]

    def run(corner):
        folder = tmp_path_factory.mktemp(f"offgrid_{corner}")
        return direct_op.measure_many(folder, corner, batches[corner])

    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        measured = dict(zip(CORNERS, pool.map(run, CORNERS)))
    return [{"point": point, "errors": errors(point, direct)}
            for corner in CORNERS for point, direct in zip(batches[corner], measured[corner])]


def test_every_device_corner_and_key_was_drawn(compared):
    drawn = {tuple(row["point"]["name"].split(":")[:3]) for row in compared}
    assert drawn == {(device, corner, key) for device in kit.DEVICES
                     for corner in CORNERS for key in LOOKUPS}
    assert len(compared) == len(kit.DEVICES) * len(CORNERS) * len(LOOKUPS) * POINTS
    for row in compared:
        point = row["point"]
        assert all(np.isfinite(list(row["errors"].values()))), point["name"]
        assert point[point["key"]] == point["target"]


def listed_points():
    """Points of the miss:offgrid:POINT rows of signoff/pending."""
    return set(re.findall(r"^miss:offgrid:(\S+)\s", PENDING.read_text(), re.M))


def outside(rows):
    return [row for row in rows
            if any(abs(error) > TOLERANCE for error in row["errors"].values())]


def test_lookups_between_grid_points_agree_with_direct_runs(compared):
    summary = []
    for column in COLUMNS:
        row = worst(compared, column)
        summary.append(f"{column} {100 * row['errors'][column]:+.2f}% ({row['point']['name']})")
    print(f"\nworst of {len(compared)} points: " + "; ".join(summary))
    missed = outside(compared)
    print(f"{len(missed)} of {len(compared)} points outside {TOLERANCE:.0%}:\n" +
          "\n".join(report(row) for row in missed))
    unlisted = [report(row) for row in missed if row["point"]["name"] not in listed_points()]
    assert not unlisted, (f"{len(unlisted)} points outside {TOLERANCE:.0%} and not listed:\n" +
                          "\n".join(unlisted))


def test_listed_points_still_miss(compared):
    missed = {row["point"]["name"] for row in outside(compared)}
    drawn = {row["point"]["name"] for row in compared}
    assert listed_points() <= drawn, "a listed point is no longer drawn"
    assert listed_points() <= missed, "a listed point now agrees; drop its row from signoff/pending"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_magnitude(order):
    rows = [{"errors": {"id_w": 0.01}}, {"errors": {"id_w": -0.03}}, {"errors": {"id_w": 0.02}}]
    assert worst(rows[::order], "id_w")["errors"]["id_w"] == -0.03
    with pytest.raises(ValueError):
        worst([], "id_w")
