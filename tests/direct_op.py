"""Devices in ngspice apart from the sweep: small-signal values by finite differences and .ac."""
import math
from pathlib import Path

import numpy as np
import pytest

from reigm import kit, spice
from reigm.sweep import traces

STEP = 0.002
FREQUENCY = 1e6
TERMINALS = ("gate", "drain", "body")


def library():
    return kit.model_library()


def deck(corner, points, width):
    """One deck of independent devices, each on its own sources.

    Every device's gate, drain and body source sits on a shared step source per
    polarity, so one .op per step and one .ac per terminal measure all of them.
    """
    junction = kit.junctions(width)
    lines = [f"direct operating points at {corner}",
             f".lib {library()} {corner}",
             f".temp {kit.CORNERS[corner]}"]
    for polarity in "np":
        for terminal in TERMINALS:
            lines.append(f"v{terminal}_{polarity} {terminal}_{polarity} 0 dc 0 ac 0")
    saves = []
    for k, point in enumerate(points):
        polarity = kit.device_check(point["device"])
        sign, side = polarity["sign"], polarity["polarity"]
        model = kit.model_name(point["device"])
        lines += [f"vg{k} g{k} gate_{side} {sign * point['vgs']:.9g}",
                  f"vd{k} d{k} drain_{side} {sign * point['vds']:.9g}",
                  f"vb{k} b{k} body_{side} {-sign * point['vsb']:.9g}",
                  f"xm{k} d{k} g{k} 0 b{k} {model} w={width} l={point['l']:.9g} nf=1 "
                  f"ad={junction['ad']} as={junction['as']} pd={junction['pd']} ps={junction['ps']}"]
        saves.append(f".save i(vg{k}) i(vd{k}) i(vb{k}) @m.xm{k}.m{model}[vth] "
                     f"@m.xm{k}.m{model}[vdsat]")
    lines += saves
    lines += [".control", "set num_threads=1", "set filetype=binary", "op", "write nominal.raw"]

    # each "up" step raises VGS and VDS and lowers VSB, for either polarity
    for terminal in TERMINALS:
        for label, step in (("up", STEP), ("down", -STEP)):
            lines += [f"alter v{terminal}_n dc = {step}", f"alter v{terminal}_p dc = {-step}",
                      "op", f"write {terminal}_{label}.raw"]
        lines += [f"alter v{terminal}_n dc = 0", f"alter v{terminal}_p dc = 0"]
    for terminal in TERMINALS:
        lines += [f"alter v{terminal}_n acmag = 1", f"alter v{terminal}_p acmag = 1",
                  f"ac lin 1 {FREQUENCY} {FREQUENCY}", f"write ac_{terminal}.raw",
                  f"alter v{terminal}_n acmag = 0", f"alter v{terminal}_p acmag = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_many(folder, corner, points, width=kit.FINGER_WIDTH):
    """Measures every point (device, l, vgs, vds, vsb) of one corner in one ngspice run."""
    folder = Path(folder)
    runs = ["nominal"] + [f"{t}_{d}" for t in TERMINALS for d in ("up", "down")]
    runs += [f"ac_{t}" for t in TERMINALS]
    try:
        spice.run(deck(corner, points, width), folder, deck=f"direct_{corner}.sp",
                  expect=[f"{name}.raw" for name in runs])
        vectors = {name: traces(folder / f"{name}.raw") for name in runs}
    except spice.SimulationError as error:
        pytest.fail(f"direct run at {corner}: {error}")
    omega = 2 * math.pi * FREQUENCY

    def read(run, name):
        if name not in vectors[run]:
            pytest.fail(f"direct run at {corner}: {run}.raw has no {name}")
        return vectors[run][name][0]

    results = []
    for k, point in enumerate(points):
        sign = kit.DEVICES[point["device"]]["sign"]
        model = kit.model_name(point["device"])

        def current(run):
            return abs(float(np.real(read(run, f"i(vd{k})"))))

        def body(run):
            return sign * float(np.real(read(run, f"i(vb{k})")))

        def slope(terminal, of=current):
            return (of(f"{terminal}_up") - of(f"{terminal}_down")) / (2 * STEP)

        def capacitance(run, source):
            return abs(float(np.imag(read(run, f"i({source}{k})")))) / omega

        drain = current("nominal")
        gm, gds, gmb = slope("gate"), slope("drain"), slope("body")
        gsub = slope("drain", body)
        # the body current's slopes, for the channel's own gm and gmb
        body_gm, body_gmb = slope("gate", body), slope("body", body)
        cgg = capacitance("ac_gate", "vg")
        cgd = capacitance("ac_drain", "vg")
        cgb = capacitance("ac_body", "vg")
        # gds here is the slope of the drain terminal, so it holds the body current's slope too
        results.append({
            "id_w": drain / width, "gm_w": gm / width, "gds_w": gds / width,
            "gsub_w": gsub / width, "gmb_w": gmb / width, "gm_id": gm / drain,
            "gm_gds": gm / (gds - gsub), "cgg_w": cgg / width, "cgd_w": cgd / width,
            "cgs_w": (cgg - cgd - cgb) / width,
            "cdd_w": capacitance("ac_drain", "vd") / width,
            "ft": gm / (2 * math.pi * cgg),
            "body_w": abs(body("nominal")) / width, "body_gm_w": body_gm / width,
            "body_gmb_w": body_gmb / width,
            "vth": abs(float(np.real(read("nominal", f"@m.xm{k}.m{model}[vth]")))),
            "vdsat": abs(float(np.real(read("nominal", f"@m.xm{k}.m{model}[vdsat]")))),
        })
    return results


def measure(folder, device, corner, l, vgs, vds, vsb, width=kit.FINGER_WIDTH):
    """Terminal current, conductances, capacitances and fT per um at one bias."""
    point = {"device": device, "l": l, "vgs": vgs, "vds": vds, "vsb": vsb}
    return measure_many(folder, corner, [point], width)[0]
