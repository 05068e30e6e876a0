"""ngspice .op and .ac of a sized OTA against its predictions."""
import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import kit, ota, spice
from .sweep import traces

FIGURES = {"gm1": "S", "dc_gain": "V/V", "gbw_hz": "Hz", "phase_margin_deg": "deg"}
TOLERANCE = 0.15
XSCHEM = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc"]


def xschem_netlist(schematic, folder, root=".", lvs=False):
    """Netlists a schematic, for simulation with the kit symbols' junction formulas or for LVS."""
    schematic, folder = Path(schematic).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    name = schematic.stem + ".spice"
    (folder / name).unlink(missing_ok=True)
    home = Path.home() / ".xschem"
    home.mkdir(parents=True, exist_ok=True)
    try:
        mode = ["--tcl", "set lvs_netlist 1"] if lvs else []
        run = subprocess.run(XSCHEM + mode + ["-o", str(folder), "-N", name, str(schematic)],
                             cwd=root,
                             capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise spice.SimulationError("xschem is not installed") from None
    path = folder / name
    if run.returncode != 0 or not path.is_file():
        raise spice.SimulationError(f"xschem wrote no netlist of {schematic}:\n"
                                    f"{run.stdout[-1500:]}{run.stderr[-1500:]}")
    return path


def printed(log, names):
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.M))
    missing = [name for name in names if name not in found]
    if missing:
        raise spice.SimulationError(f"ngspice printed no {', '.join(missing)}")
    return {name: float(found[name]) for name in names}


def response(raw_path):
    vectors = traces(raw_path)
    frequency = np.real(vectors["frequency"])
    gain = (vectors["v(outp)"] - vectors["v(outn)"]) / (vectors["v(inp)"] - vectors["v(inn)"])
    return frequency, gain


def figures(frequency, gain, beta):
    """DC gain, gain-bandwidth product and the loop's phase margin from A(f)."""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    dc_gain = magnitude[0]
    below = np.nonzero(magnitude < dc_gain / math.sqrt(2))[0]
    if len(below) == 0:
        raise spice.SimulationError("the gain never falls 3 dB below its DC value")
    corner = frequency[below[0]]
    product_at = 100 * corner
    if product_at > frequency[-1]:
        raise spice.SimulationError("the sweep ends before 100 times the -3 dB frequency")
    gbw = float(np.interp(math.log(product_at), np.log(frequency), magnitude)) * product_at
    loop = beta * magnitude
    crossing = np.nonzero(loop < 1)[0]
    if len(crossing) == 0 or crossing[0] == 0:
        raise spice.SimulationError("the loop gain never crosses unity")
    k = crossing[0]
    weight = (math.log(loop[k - 1])) / (math.log(loop[k - 1]) - math.log(loop[k]))
    margin = 180 + phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return {"dc_gain": float(dc_gain), "gbw_hz": float(gbw), "phase_margin_deg": float(margin)}


def bench(design, schematic, corner, folder, root="."):
    """The verify deck of a sized OTA at a corner, around xschem's netlist of it."""
    requirement = design["requirement"]
    prediction = design["predictions"][corner]
    netlist = xschem_netlist(schematic, Path(folder) / "netlist", root)
    cs = requirement["cf"] / prediction["beta"] - requirement["cf"] - prediction["cin"]
    return spice.render(
        "ota_verify.sp.j2", cell=design["name"], corner=corner,
        temperature=kit.CORNERS[corner], vdd=prediction["vdd"], vcm=requirement["vcm"],
        ibias=requirement["ibias"], library=kit.model_library(), netlist=netlist,
        cl=requirement["cl"], cf=requirement["cf"], cs=cs, input="m1a_1",
        fingers=design["devices"]["M1"]["nf"], nmos=kit.model_name(ota.NFET), raw="ac.raw")


def simulate(design, schematic, corner, folder, root="."):
    prediction = design["predictions"][corner]
    folder = Path(folder)
    deck = bench(design, schematic, corner, folder, root)
    log = spice.run(deck, folder, expect=["ac.raw"])
    values = printed(log, ["gm1", "id1", "supply", "tail", "vcmi_v", "vbref", "ocm", "xa", "ya",
                           "vcn", "vcp"])
    frequency, gain = response(folder / "ac.raw")
    values.update(figures(frequency, gain, prediction["beta"]))
    return values


def ocm_sensitivity(design, schematic, corner, folder, names, root="."):
    """Output common-mode shift per volt of threshold shift of each named finger.

    Runs the .op of the verify bench once as drawn and once with each finger's
    delvto raised by 1 mV, so the weights of the mismatch budget can be checked.
    """
    folder = Path(folder)
    deck = bench(design, schematic, corner, folder, root)
    steps = ["set numdgt=10", "op", "let base = (v(outp) + v(outn))/2"]
    for name in names:
        key = name.split("_")[0]
        key = key if key in design["devices"] else key[:-1]
        model = kit.model_name(design["devices"][key]["model"])
        device = f"m.xdut.x{name.lower()}.m{model}"
        steps += [f"alter {device} delvto=0.001", "op",
                  f"let shift_{name.lower()} = ((v(outp) + v(outn))/2 - op1.base)*1000",
                  f"print shift_{name.lower()}", f"alter {device} delvto=0"]
    deck = deck[:deck.index("\nop\n") + 1] + "\n".join(steps) + "\n.endc\n.end\n"
    log = spice.run(deck, folder)
    values = printed(log, [f"shift_{name.lower()}" for name in names])
    return {name: values[f"shift_{name.lower()}"] for name in names}


def compare(design, simulated, corner):
    """Prediction, simulation and relative error of each linear figure."""
    prediction = design["predictions"][corner]
    rows = []
    for figure, unit in FIGURES.items():
        predicted, measured = prediction[figure], simulated[figure]
        error = predicted / measured - 1
        rows.append({"figure": figure, "unit": unit, "predicted": predicted,
                     "simulated": measured, "error": error,
                     "within": abs(error) <= TOLERANCE})
    return rows


def report(name, corner, rows):
    lines = [f"{name} at {corner}:",
             f"  {'figure':<18}{'predicted':>14}{'simulated':>14}{'error':>9}"]
    for row in rows:
        mark = "" if row["within"] else "  outside 15%"
        lines.append(f"  {row['figure']:<18}{row['predicted']:>14.5g}{row['simulated']:>14.5g}"
                     f"{row['error'] * 100:>8.1f}%{mark}")
    return "\n".join(lines)
