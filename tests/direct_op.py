"""Single devices in ngspice, apart from the sweep: small-signal values by finite differences and .ac."""
import math
import os
import re
import subprocess

import pytest

from reigm import kit

STEP = 0.005
FREQUENCY = 1e6


def library():
    return f"{os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice"


def measure(folder, device, corner, l, vgs, vds, vsb, width=kit.FINGER_WIDTH):
    """Terminal current, gm, gds, gmb, the body current's slope, Cgg and fT per um at one bias."""
    sign = kit.DEVICES[device]["sign"]
    junction = kit.junctions(width)
    lines = [f"direct operating point of {device}",
             f".lib {library()} {corner}",
             f".temp {kit.CORNERS[corner]}",
             f"vg g 0 dc {sign * vgs} ac 1",
             f"vd d 0 {sign * vds}",
             f"vb b 0 {-sign * vsb}",
             f"xm d g 0 b sky130_fd_pr__{device} w={width} l={l} nf=1 "
             f"ad={junction['ad']} as={junction['as']} pd={junction['pd']} ps={junction['ps']}",
             ".control", "set num_threads=1", "set numdgt=12", "op",
             "let i0 = abs(i(vd))", "print i0"]
    for source, value in (("vg", sign * vgs), ("vd", sign * vds), ("vb", -sign * vsb)):
        for label, offset in (("up", STEP), ("down", -STEP)):
            lines += [f"alter {source} dc = {value + sign * offset}", "op",
                      f"let {source}_{label} = abs(i(vd))", f"print {source}_{label}",
                      f"let body_{source}_{label} = abs(i(vb))", f"print body_{source}_{label}"]
        lines.append(f"alter {source} dc = {value}")
    lines += [f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              f"let cgg = abs(imag(i(vg)))/(2*pi*{FREQUENCY})",
              "print cgg", ".endc", ".end"]
    deck = folder / f"{device}_{corner}_op.sp"
    deck.write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                         text=True)
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)$", run.stdout, re.M))
    names = {"i0", "cgg"} | {f"{s}_{d}" for s in ("vg", "vd", "vb") for d in ("up", "down")}
    names |= {"body_vd_up", "body_vd_down"}
    if run.returncode != 0 or not names <= set(found):
        pytest.fail(f"ngspice gave {sorted(found)}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    value = {name: float(found[name]) for name in names}

    def slope(source):
        return (value[f"{source}_up"] - value[f"{source}_down"]) / (2 * STEP)

    # each "up" step raises VGS and VDS and lowers VSB, for either polarity
    gm, gds, gmb = slope("vg"), slope("vd"), slope("vb")
    body = slope("body_vd")
    # gds here is the slope of the drain terminal, so it holds the body current's slope too
    return {"id_w": value["i0"] / width, "gm_w": gm / width, "gds_w": gds / width,
            "gsub_w": body / width,
            "gmb_w": gmb / width, "cgg_w": value["cgg"] / width, "gm_id": gm / value["i0"],
            "ft": gm / (2 * math.pi * value["cgg"])}
