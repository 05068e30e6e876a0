"""Device sweeps into per-um tables, and the Pelgrom coefficient."""
import json
import math
import os
import time
from pathlib import Path

import numpy as np
import pandas as pd
from spicelib import RawRead

from . import kit, spice, tables
from .kit import AXES, COLUMNS

PARAMETERS = ("gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd",
              "cgso", "cgdo", "capbd", "vth", "vdsat", "isub")
UNITS = {"l": "um", "vsb": "V", "vds": "V", "vgs": "V", "id_w": "A/um", "gm_id": "1/V",
         "gm_gds": "", "ft": "Hz", "gm_w": "S/um", "gmb_w": "S/um", "gds_w": "S/um",
         "gsub_w": "S/um",
         "cgg_w": "F/um", "cgs_w": "F/um", "cgd_w": "F/um", "cdd_w": "F/um",
         "vth": "V", "vdsat": "V"}

MISMATCH_PAIRS = 50
MISMATCH_SEED = 1
MISMATCH_CURRENT = 1e-6


def traces(raw_path):
    """Vectors of a raw file by plain name: v(@m.x[vth]) loses its wrapper."""
    raw = RawRead(str(raw_path), traces_to_read="*", verbose=False)
    vectors = {}
    for name in raw.get_trace_names():
        plain = name.lower()
        if plain[:2] in ("i(", "v(") and plain.startswith(("i(@", "v(@")):
            plain = plain[2:-1]
        wave = np.asarray(raw.get_trace(name).get_wave())
        vectors[plain] = wave if np.iscomplexobj(wave) else wave.astype(float)
    return vectors


def grid_index(values, axis, name):
    index = np.rint((values - axis[0]) / (axis[1] - axis[0])).astype(int)
    if index.min() < 0 or index.max() >= len(axis) or \
            np.max(np.abs(axis[np.clip(index, 0, len(axis) - 1)] - values)) > 1e-6:
        raise spice.SimulationError(f"the raw file's {name} values are off the grid")
    return index


def table_frame(vectors, device, instances):
    """One row per grid point from the swept vectors."""
    grid = kit.grid()
    model = kit.model_name(device)
    vgs = np.abs(vectors["v(gate)"])
    vds = np.abs(vectors["v(drain)"])
    vgs_index = grid_index(vgs, grid["vgs"], "VGS")
    vds_index = grid_index(vds, grid["vds"], "VDS")
    points = len(grid["vgs"]) * len(grid["vds"])
    if len(set(zip(vgs_index, vds_index))) != points or len(vgs) != points:
        raise spice.SimulationError(f"the sweep gave {len(vgs)} points, not {points}")

    frames = []
    for instance in instances:
        terminal = f"i(v{instance['name']})"
        if terminal not in vectors:
            raise spice.SimulationError(f"the raw file has no {terminal}")
        values = {"id": vectors[terminal]}
        for parameter in PARAMETERS:
            key = f"@m.x{instance['name']}.m{model}[{parameter}]"
            if key not in vectors:
                raise spice.SimulationError(f"the raw file has no {key}")
            values[parameter] = vectors[key]
        width = kit.FINGER_WIDTH
        current = np.abs(values["id"])

        # Impact ionisation current leaves the drain for the body, so its slope
        # with VDS shunts a cascode's output rather than adding to its gds.
        impact = np.zeros((len(grid["vds"]), len(grid["vgs"])))
        impact[vds_index, vgs_index] = np.abs(values["isub"])
        slope = np.gradient(impact, grid["vds"], axis=0)[vds_index, vgs_index]
        cgg = values["cgg"] + values["cgso"] + values["cgdo"]
        frame = pd.DataFrame({
            "l": instance["l"], "vsb": instance["vsb"], "vds": grid["vds"][vds_index],
            "vgs": grid["vgs"][vgs_index],
            "id_w": current / width,
            "gm_id": values["gm"] / current,
            "gm_gds": values["gm"] / values["gds"],
            "ft": values["gm"] / (2 * math.pi * cgg),
            "gm_w": values["gm"] / width,
            "gmb_w": values["gmbs"] / width,
            "gds_w": values["gds"] / width,
            "gsub_w": slope / width,
            "cgg_w": cgg / width,
            "cgs_w": (-values["cgs"] + values["cgso"]) / width,
            "cgd_w": (-values["cgd"] + values["cgdo"]) / width,
            "cdd_w": (values["cdd"] + values["cgdo"] + values["capbd"]) / width,
            "vth": np.abs(values["vth"]),
            "vdsat": np.abs(values["vdsat"]),
        })
        frames.append(frame)
    table = pd.concat(frames, ignore_index=True)
    return table.sort_values(list(AXES), ignore_index=True)


def write_csv(path, frame, float_format):
    # pandas formats a float column value by value in Python, 11 s for a table.
    # One format string per row gives the same text in 3 s.
    if not all(dtype.kind == "f" for dtype in frame.dtypes):
        frame.to_csv(path, index=False, float_format=float_format)
        return
    row = ",".join([float_format] * len(frame.columns)) + "\n"
    with open(path, "w") as handle:
        handle.write(",".join(frame.columns) + "\n")
        handle.writelines(row % values for values in frame.itertuples(index=False, name=None))


def publish(path, frame, float_format, sidecar, cache=False):
    """Writes a CSV, its sidecar and optionally its .npz cache under part names,
    checks them as a reader would and only then renames them into place.

    A rename keeps size and modification time, which are what the cache is
    keyed by, so the cache made from the part files holds for the final ones.
    """
    path.parent.mkdir(parents=True, exist_ok=True)
    part = path.with_name(f"{path.stem}.{os.getpid()}.part.csv")
    suffixes = (".csv", ".json", ".npz") if cache else (".csv", ".json")
    try:
        write_csv(part, frame, float_format)
        part.with_suffix(".json").write_text(json.dumps(sidecar, indent=1) + "\n")
        if cache:
            tables.check(part)
        for suffix in suffixes:
            part.with_suffix(suffix).replace(path.with_suffix(suffix))
    finally:
        for suffix in suffixes:
            part.with_suffix(suffix).unlink(missing_ok=True)


def sweep_one(device, corner, out, kit_name=kit.DEFAULT_KIT, runs=None):
    """Sweeps one device at one corner and writes its CSV and JSON sidecar."""
    polarity = kit.device_check(device)
    temperature = kit.corner_check(corner)
    library = kit.model_library(kit_name)
    out = Path(out)
    runs = Path(runs) if runs else out / "runs"
    folder = runs / f"{device}_{corner}"
    start = time.monotonic()

    instances = [{"name": f"m_{i}_{j}", "l": length, "vsb": vsb, "body": j}
                 for i, length in enumerate(kit.SWEEP_LENGTHS) for j, vsb in enumerate(kit.VSB)]
    deck = spice.render("sweep.sp.j2", model=kit.model_name(device), corner=corner,
                        temperature=temperature, library=library, sign=polarity["sign"],
                        vgs=kit.VGS, vds=kit.VDS, bodies=kit.VSB, instances=instances,
                        width=kit.FINGER_WIDTH, junction=kit.junctions(kit.FINGER_WIDTH),
                        parameters=PARAMETERS, raw="sweep.raw")
    spice.run(deck, folder, expect=["sweep.raw"], kit_name=kit_name)
    table = table_frame(traces(folder / "sweep.raw"), device, instances)
    (folder / "sweep.raw").unlink()

    path = out / f"{device}_{corner}.csv"
    sidecar = {
        "generator": "reigm sweep", "device": device, "model": kit.model_name(device),
        "kit": kit_name, "model_library": str(library), "corner": corner,
        "temperature": temperature, "ngspice": spice.version(),
        "finger_width_um": kit.FINGER_WIDTH, "junction": kit.junctions(kit.FINGER_WIDTH),
        "grid": {"l": list(kit.SWEEP_LENGTHS), "vsb": list(kit.VSB),
                 "vds": list(kit.VDS), "vgs": list(kit.VGS)},
        "axes": list(AXES), "columns": list(COLUMNS), "units": UNITS,
        "rows": len(table), "magnitudes": polarity["polarity"] == "p",
        "seconds": round(time.monotonic() - start, 1),
    }
    publish(path, table, "%.7g", sidecar, cache=True)
    return path, sidecar["seconds"]


def mismatch_one(device, out, kit_name=kit.DEFAULT_KIT, runs=None,
                 pairs=MISMATCH_PAIRS, seed=MISMATCH_SEED):
    """Pelgrom coefficient per length from fixed-seed pairs at tt with mismatch."""
    polarity = kit.device_check(device)
    library = kit.model_library(kit_name)
    out = Path(out)
    folder = (Path(runs) if runs else out / "runs") / f"{device}_mismatch"
    start = time.monotonic()

    instances = [{"name": f"{side}_{i}_{k}", "l": length}
                 for i, length in enumerate(kit.LENGTHS) for k in range(pairs) for side in "ab"]
    deck = spice.render("mismatch.sp.j2", model=kit.model_name(device), library=library,
                        seed=seed, temperature=kit.CORNERS["tt"], sign=polarity["sign"],
                        instances=instances, current=MISMATCH_CURRENT,
                        width=kit.FINGER_WIDTH, junction=kit.junctions(kit.FINGER_WIDTH),
                        raw="mismatch.raw")
    spice.run(deck, folder, expect=["mismatch.raw"], kit_name=kit_name)
    vectors = traces(folder / "mismatch.raw")
    (folder / "mismatch.raw").unlink()

    rows = []
    for i, length in enumerate(kit.LENGTHS):
        try:
            offsets = np.array([vectors[f"v(a_{i}_{k})"] - vectors[f"v(b_{i}_{k})"]
                                for k in range(pairs)]).ravel()
        except KeyError as missing:
            raise spice.SimulationError(f"the mismatch raw file has no {missing}") from None
        sigma = float(np.std(offsets, ddof=1))
        rows.append({"l": length, "pairs": pairs, "sigma_mv": sigma * 1e3,
                     "a_vt_mv_um": sigma * 1e3 * math.sqrt(kit.FINGER_WIDTH * length)})
    table = pd.DataFrame(rows)
    path = out / f"{device}_mismatch.csv"
    sidecar = {"generator": "reigm sweep", "device": device, "kit": kit_name,
               "model_library": str(library), "library_section": "tt_mm",
               "temperature": kit.CORNERS["tt"], "seed": seed, "pairs": pairs,
               "current_a": MISMATCH_CURRENT, "finger_width_um": kit.FINGER_WIDTH,
               "ngspice": spice.version(),
               "a_vt_mv_um": round(float(np.sqrt(np.mean(table["a_vt_mv_um"] ** 2))), 3),
               "definition": "sigma of the VGS difference of a diode-connected pair "
                             "at equal current, times sqrt(W L)",
               "seconds": round(time.monotonic() - start, 1)}
    publish(path, table, "%.5g", sidecar)
    return path, sidecar["seconds"]
