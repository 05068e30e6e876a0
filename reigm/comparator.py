"""Comparator of the stage: switched-capacitor input, resistive-load preamplifier,
StrongARM latch with an equalising reset switch, and an SR latch that holds the decision."""
import functools
import itertools
import math
from pathlib import Path

from . import kit, lookup, tables
from .ota import (FINGER, NFET, PFET, RESISTANCE_PER_UM, RESISTOR_SEGMENT_UM, InfeasibleError,
                  RequirementError, Section, Tables, dummy_instances, finger_instances,
                  load_requirement_file, mirrored, number, plain, read_choices, resistor_chain,
                  solve_diode, write_files)

BOLTZMANN = 1.380649e-23

# cap_mim_m3_1 (the kit's sw_cap_mim_ca and sw_cap_mim_dw) and its mismatch (sw_mm_cmim)
MIM_DENSITY = 2e-15           # F/um2
MIM_EDGE = 0.15               # um added to each side
# res_xhigh_po: parasitic to substrate (crpf_precision, half at each end of a
# segment over its length plus 2.08 um), effective width and mismatch (sw_mm, per sqrt(um2))
RESISTOR_SUBSTRATE = 0.106e-15  # F/um2
RESISTOR_WIDTH = 0.69
RESISTOR_EFFECTIVE_WIDTH = 0.634
RESISTOR_MISMATCH = 0.0464

# Weight of each latch pair's threshold difference in the latch's input offset.
# The cross-coupled pairs act through the regeneration, which the tables do not
# describe, so these come from a threshold sensitivity probe of an earlier sizing
# of the stage's comparator with this latch (M1 of two fingers, 40 fF): delvto of
# plus and minus 5 mV on both fingers of one device, trip point by 14 bisection
# steps. The input pair moved the comparator's input by 0.320 mV per mV, the
# cross-coupled NMOS by 0.013 and the PMOS by 0.234. The same probe of the
# present sizing gave 0.571, 0.191 and -0.133, with plus and minus steps far from
# equal, so the weights are a rough model; the Monte Carlo is what we hold the
# offset prediction to.
LATCH_WEIGHTS = {"ML1": 1.0, "ML2": 0.04, "ML3": 0.73}

# design choices that a requirement file may override under [choices]
CHOICES = {
    "tail_length": 4.0,         # um, tail mirror, as the IBIAS diode it copies
    "switch_length": 0.5,       # um, switches, logic and latch precharge devices
    "strobe_length": 2.0,       # um, the latch's tail, which limits its current
    "latch_input_length": 0.5,  # um, latch input pair only; ML2 and ML3 take LATCH_LENGTHS
    "pair_min_length": 1.0,     # um, shortest preamplifier input device
    "pair_max_fingers": 8,      # fingers of one preamplifier input device
    "capacitor_step": 10e-15,   # F, input capacitors tried from [input] capacitor up
    "noise_share": 0.1,         # kT/C noise sigma over the random offset budget
    "offset_margin": 0.85,      # sizing aims at this fraction of the offset budget
    "min_gain": 3.0,            # preamplifier gain at every corner, so the latch counts little
    "output_wiring": 0.0,       # F of layout wiring on each preamplifier output
    "gate_wiring": 0.0,         # F of layout wiring on each preamplifier gate
}
VDD_OF_CORNER = {"tt": "typical", "ss": "low", "ff": "high"}

# resistor lengths tried for each load (um), and latch device lengths
LOAD_LENGTHS = (20, 30, 45, 60, 80, 100, 130, 160, 200, 250, 300)
# The latch is the one whose offset weights were probed (LATCH_WEIGHTS); a latch
# of other sizes regenerates differently and would need its own probe. A
# latch_input_length other than 0.5 um leaves that probed latch, and the weights
# are then a rough guide only (doc/reigm.md).
LATCH_LENGTHS = (0.5,)
LATCH_FINGERS = (2,)
# matched pairs take even finger counts, so that each is one ABBA row
PAIR_FINGERS = (2, 4, 6, 8)

PORTS = [("VDD", "inout"), ("VSS", "inout"), ("VBN", "in"), ("INP", "in"), ("INN", "in"),
         ("TH", "in"), ("TL", "in"), ("SEL", "in"), ("P1", "in"), ("P1E", "in"), ("SW", "in"),
         ("STROBE", "in"), ("OUT", "out"), ("OUTB", "out")]


# requirements
def read_requirements(path):
    path, raw = load_requirement_file(path)
    known = {"block": None, "name": None, "offset": {"sigma", "systematic"},
             "timing": {"plate_to_strobe", "decision", "input", "rate"},
             "input": {"capacitor", "capacitor_max", "vcm"},
             "supply": {"typical", "low", "high"},
             "budget": {"current", "comparators"}, "bias": {"current", "fingers"},
             "choices": set(CHOICES)}
    unknown = set(raw) - set(known)
    if unknown:
        raise RequirementError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    if raw.get("block") != "comparator":
        raise RequirementError(f"{path}: block must be \"comparator\"")
    name = raw.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise RequirementError(f"{path}: name must be a plain identifier")

    def section(key):
        if not isinstance(raw.get(key), dict):
            raise RequirementError(f"{path}: section [{key}] is missing")
        extra = set(raw[key]) - known[key]
        if extra:
            raise RequirementError(f"{path}: [{key}] has unknown keys {', '.join(sorted(extra))}")
        return Section(key, raw[key])

    offset, timing, network = section("offset"), section("timing"), section("input")
    supply, budget, bias = section("supply"), section("budget"), section("bias")
    requirement = {
        "name": name, "path": str(path),
        "sigma": number(offset, "sigma", path), "systematic": number(offset, "systematic", path),
        "plate_to_strobe": number(timing, "plate_to_strobe", path),
        "decision": number(timing, "decision", path), "input": number(timing, "input", path),
        "rate": number(timing, "rate", path),
        "cin": number(network, "capacitor", path),
        "cin_max": number(network, "capacitor_max", path), "vcm": number(network, "vcm", path),
        "vdd": {level: number(supply, level, path) for level in ("typical", "low", "high")},
        "budget": number(budget, "current", path),
        "comparators": number(budget, "comparators", path),
        "ibias": number(bias, "current", path), "ibias_fingers": number(bias, "fingers", path),
    }
    for key, whole in (("comparators", "budget"), ("ibias_fingers", "bias")):
        if requirement[key] != int(requirement[key]):
            raise RequirementError(f"{path}: [{whole}] {key} must be a whole number")
        requirement[key] = int(requirement[key])
    if requirement["cin_max"] < requirement["cin"]:
        raise RequirementError(f"{path}: [input] capacitor_max is below capacitor")
    if not requirement["vcm"] < requirement["vdd"]["low"]:
        raise RequirementError(f"{path}: [input] vcm must lie below the low supply")
    requirement["choices"] = read_choices(raw, CHOICES, path)
    return requirement


# passives
def mim_capacitance(side):
    return MIM_DENSITY * (side + MIM_EDGE) ** 2


def mim_side(capacitance):
    return round(math.sqrt(capacitance / MIM_DENSITY) - MIM_EDGE, 2)


def load_resistor(length):
    """Segments of a load of total length (um), with the resistance and the
    capacitance that the output node sees (each node's parasitic weighted by the
    square of its fraction of the resistance from VDD)."""
    count = max(1, math.ceil(length / RESISTOR_SEGMENT_UM - 1e-9))
    segment = round(length / count, 2)
    node = RESISTOR_SUBSTRATE * RESISTOR_EFFECTIVE_WIDTH * (segment + 2.08)
    effective = sum(node * (k / count) ** 2 for k in range(1, count)) + node / 2
    return {"segments": count, "l": segment, "resistance": count * segment * RESISTANCE_PER_UM,
            "output_capacitance": effective, "total_capacitance": count * node}


def device(model, count, length, role, width=FINGER):
    return {"model": model, "nf": int(count), "finger": width, "w": round(count * width, 3),
            "l": float(length), "role": role}


# sizing
def size(requirement, folder=tables.DEFAULT_FOLDER):
    """Sizes the comparator and returns its design with predictions at every corner.

    We take the smallest input capacitor, then the least tail current, then the
    least device area whose offset sigma meets the budget at every corner, and
    keep the first of those whose decision time and current also fit.
    """
    open_table = Tables(folder)
    choices = requirement["choices"]
    check_noise(requirement)
    unit = requirement["ibias"] / requirement["ibias_fingers"]
    share = requirement["budget"] / requirement["comparators"]
    capacitors = []
    cin = requirement["cin"]
    while cin <= requirement["cin_max"] * (1 + 1e-9):
        capacitors.append(cin)
        cin += choices["capacitor_step"]
    offsets, tried, refusals = [], [], []
    for cin in capacitors:
        for tail_fingers in range(1, 1 + int(share / unit + 1e-9)):
            candidates = []
            for latch_length in LATCH_LENGTHS:
                for latch_fingers in LATCH_FINGERS:
                    for l1 in (x for x in kit.LENGTHS if x >= choices["pair_min_length"]):
                        for fingers in PAIR_FINGERS:
                            if fingers > choices["pair_max_fingers"]:
                                continue
                            for load in LOAD_LENGTHS:
                                design = build(requirement, tail_fingers, latch_fingers, l1,
                                               fingers, load, latch_length, cin)
                                try:
                                    worst = worst_corner(design, open_table)
                                except (InfeasibleError, lookup.RangeError) as error:
                                    refusals.append(str(error))
                                    continue
                                offsets.append(worst["offset_sigma"])
                                if worst["offset_sigma"] <= (requirement["sigma"] *
                                                             choices["offset_margin"]) and \
                                        worst["least_gain"] >= choices["min_gain"]:
                                    candidates.append((area(design), design))
            for _, design in sorted(candidates, key=lambda item: item[0]):
                design["predictions"] = {corner: predict(design, corner, open_table)
                                         for corner in kit.CORNERS}
                slowest = max(p["decision_time"] for p in design["predictions"].values())
                current = max(p["current"] for p in design["predictions"].values())
                tried.append((slowest, current))
                if slowest <= requirement["decision"] and current <= share:
                    return design
    if not offsets and refusals:
        raise InfeasibleError(f"preamplifier: no candidate could be predicted ({refusals[-1]})")
    if not offsets:
        raise InfeasibleError(f"current budget: no preamplifier fits "
                              f"{share * 1e6:.2f} uA with a mirror unit of {unit * 1e6:.2f} uA")
    if not tried:
        raise InfeasibleError(f"offset sigma: the best comparator reaches "
                              f"{min(offsets) * 1e3:.2f} mV with at most "
                              f"{requirement['cin_max'] * 1e15:.0f} fF and {share * 1e6:.2f} uA, "
                              f"{requirement['sigma'] * 1e3:.2f} mV allowed and sized to "
                              f"{choices['offset_margin']:g} of it with a preamplifier gain of "
                              f"{choices['min_gain']:g} or more")
    in_time = [current for slowest, current in tried if slowest <= requirement["decision"]]
    in_budget = [slowest for slowest, current in tried if current <= share]
    if not in_time:
        raise InfeasibleError(f"decision time: the fastest comparator within the offset budget "
                              f"takes {min(slowest for slowest, _ in tried) * 1e9:.2f} ns, "
                              f"{requirement['decision'] * 1e9:.2f} ns allowed")
    if not in_budget:
        raise InfeasibleError(f"current budget: every comparator within the offset budget "
                              f"needs {min(current for _, current in tried) * 1e6:.2f} uA or "
                              f"more, {share * 1e6:.2f} uA allowed")
    raise InfeasibleError(f"decision time and current budget: the comparators that decide "
                          f"within {requirement['decision'] * 1e9:.2f} ns need "
                          f"{min(in_time) * 1e6:.2f} uA or more, {share * 1e6:.2f} uA allowed, "
                          f"and those within the budget take {min(in_budget) * 1e9:.2f} ns or more")


def area(design):
    """Gate area of the matched devices and the load resistors (um2)."""
    devices = design["devices"]
    gates = sum(2 * devices[name]["w"] * devices[name]["l"] for name in ("M1", "ML1", "ML2",
                                                                         "ML3"))
    resistor = design["resistors"]["RL"]
    return gates + 2 * resistor["segments"] * resistor["l"] * RESISTOR_WIDTH


def check_noise(requirement):
    """The smallest input capacitor against its kT/C share of the offset budget."""
    share = requirement["choices"]["noise_share"]
    hot = max(kit.CORNERS.values()) + 273.15
    noise = math.sqrt(2 * BOLTZMANN * hot / requirement["cin"])
    if noise > share * requirement["sigma"]:
        raise InfeasibleError(f"input capacitor: kT/C noise {noise * 1e3:.2f} mV with "
                              f"{requirement['cin'] * 1e15:.0f} fF is above {share:g} of the "
                              f"offset budget")


def build(requirement, tail_fingers, latch_fingers, l1, fingers, load, latch_length, cin):
    choices = requirement["choices"]
    ls, lt = choices["switch_length"], choices["tail_length"]
    devices = {
        "M1": device(NFET, fingers, l1, "preamplifier input"),
        "M5": device(NFET, tail_fingers, lt, "preamplifier tail"),
        "ML1": device(NFET, latch_fingers, choices["latch_input_length"], "latch input"),
        "ML2": device(NFET, latch_fingers, latch_length, "latch cross-coupled NMOS"),
        "ML3": device(PFET, latch_fingers, latch_length, "latch cross-coupled PMOS"),
        "ML5": device(NFET, latch_fingers, choices["strobe_length"], "latch tail, strobe"),
        "MR": device(PFET, 1, ls, "latch precharge"),
        "MEQ": device(PFET, 1, ls, "latch reset switch across the two sides"),
        "SI": device(NFET, 1, ls, "input switch"),
        "SR": device(PFET, 1, ls, "offset storage switch, gate to output"),
        "ST": device(NFET, 1, ls, "tap switch"),
        "LN": device(NFET, 1, ls, "logic NMOS"),
        "LP": device(PFET, 1, ls, "logic PMOS"),
    }
    side = mim_side(cin)
    capacitors = {"CIN": {"w": side, "l": side, "capacitance": mim_capacitance(side),
                          "role": "input capacitor, one per side"}}
    resistor = load_resistor(load)
    resistor["role"] = "preamplifier load, one per side"
    return {"name": requirement["name"], "block": "comparator", "requirement": requirement,
            "devices": devices, "capacitors": capacitors, "resistors": {"RL": resistor},
            "dummies": {"M1": 2, "ML1": 2, "ML2": 2, "ML3": 2}}


def worst_corner(design, open_table):
    worst, gains = None, []
    for corner in kit.CORNERS:
        prediction = predict(design, corner, open_table, offset_only=True)
        gains.append(prediction["preamp_gain"])
        if worst is None or prediction["offset_sigma"] > worst["offset_sigma"]:
            worst = prediction
    return dict(worst, least_gain=min(gains))


def body(table, vsb):
    """VSB held to the table's range (2.5 V), which the pair's source stays below."""
    return min(vsb, float(table.axes["vsb"][-1]))


def rail(table, volts):
    """A gate or drain voltage held to the table's last point (3.3 V): at the high
    supply of 3.6 V the logic and latch currents come out about 10% low."""
    return min(volts, float(table.axes["vds"][-1]))


# cached lookups, keyed by the tables' folder and plain numbers
@functools.lru_cache(maxsize=None)
def pelgrom(folder, model, length):
    return tables.pelgrom(model, length, folder) * 1e-3


@functools.lru_cache(maxsize=None)
def off(folder, model, corner, length, vds, vsb):
    """Gate and drain capacitance per um of a device with VGS = 0, read from the
    tables' first VGS point (an off switch, or a latch input whose source has
    floated up to where it no longer conducts)."""
    table = tables.open_table(model, corner, folder)
    if table.axes["vgs"][0] != 0:
        raise tables.TableError(f"{table.path} does not start at VGS = 0")
    values = {"cgg_w": 0.0, "cdd_w": 0.0}
    for (il, wl), (ib, wb), (jd, wd) in itertools.product(
            lookup.bracket(table.axes["l"], length, "l"),
            lookup.bracket(table.axes["vsb"], body(table, vsb), "vsb"),
            lookup.bracket(table.axes["vds"], rail(table, vds), "vds")):
        for column in values:
            values[column] += wl * wb * wd * table.data[column][il, ib, jd, 0]
    return values


@functools.lru_cache(maxsize=None)
def bias_voltage(folder, corner, length, current, width):
    table = tables.open_table(NFET, corner, folder)
    return solve_diode(table, length, 0.0, current, width)["vgs"]


@functools.lru_cache(maxsize=None)
def preamp(folder, corner, vdd, vbn, l5, w5, l1, w1, resistance):
    """Tail current and pair operating point with each gate on its own output, as the
    offset storage holds them: out = VDD - I R / 2 and the source one VGS below."""
    nfet = tables.open_table(NFET, corner, folder)
    source, out = 1.5, vdd - 0.3
    for _ in range(12):
        current, _ = mirrored(nfet, l5, source, 0.0, vbn, w5)
        out = vdd - current / 2 * resistance
        pair = lookup.corner(nfet, l1, out - source, body(nfet, source), current / 2 / w1)
        moved = out - pair["vgs"]
        if abs(moved - source) < 1e-5:
            break
        source = moved
    if source < 0.1:
        raise InfeasibleError(f"preamplifier headroom: the tail has {source:.2f} V at {corner}")
    return current, out, source, pair


@functools.lru_cache(maxsize=None)
def switch_resistance(folder, corner, length, vdd, level):
    """On resistance of a one-finger transmission gate at a signal level."""
    nfet = tables.open_table(NFET, corner, folder)
    pfet = tables.open_table(PFET, corner, folder)
    conductance = 0.0
    if vdd - level > 0.05:
        conductance += lookup.at_vgs(nfet, length, 0.05, body(nfet, level),
                                     rail(nfet, vdd - level))["gds_w"]
    if level > 0.05:
        conductance += lookup.at_vgs(pfet, length, 0.05, 0.0, min(level, 3.3))["gds_w"]
    return 1 / (conductance * FINGER)


@functools.lru_cache(maxsize=None)
def storage_switch(folder, corner, length, vdd, level):
    """Gate capacitance of the PMOS storage switch when on (its channel charge per
    volt) and drain capacitance when off, at the stored level."""
    pfet = tables.open_table(PFET, corner, folder)
    on = lookup.at_vgs(pfet, length, 0.05, vdd - level, rail(pfet, level))
    return on["cgg_w"], off(folder, PFET, corner, length, 0.05, vdd - level)["cdd_w"]


@functools.lru_cache(maxsize=None)
def latch_input(folder, corner, vdd, out, l_input, w_input, l_tail, w_tail):
    """Tail node, tail current and input operating point of the StrongARM just
    after the strobe, where the two input devices carry what the tail switch sinks."""
    nfet = tables.open_table(NFET, corner, folder)

    def point(node):
        return lookup.at_vgs(nfet, l_input, rail(nfet, vdd - node), body(nfet, node),
                             max(out - node, 0.0))

    def excess(node):
        try:
            inputs = 2 * w_input * point(node)["id_w"]
        except lookup.RangeError:
            return -1.0     # the inputs are off this close to their gate
        return inputs - w_tail * lookup.at_vgs(nfet, l_tail, node, 0.0, rail(nfet, vdd))["id_w"]

    low, high = 0.05, max(0.1, out - 0.2)
    for _ in range(30):
        node = (low + high) / 2
        low, high = (node, high) if excess(node) > 0 else (low, node)
    strobed = point(node)
    return node, 2 * w_input * strobed["id_w"], strobed


@functools.lru_cache(maxsize=None)
def at_vgs(folder, model, corner, length, vds, vsb, vgs):
    return lookup.at_vgs(tables.open_table(model, corner, folder), length, vds, vsb, vgs)


def settled(t, tau, tau_switch):
    """Step response of the preamplifier (tau) behind the plate's switch (tau_switch)."""
    if abs(tau - tau_switch) < 1e-15:
        tau_switch *= 0.999
    return 1 - (tau * math.exp(-t / tau) - tau_switch * math.exp(-t / tau_switch)) / \
        (tau - tau_switch)


def predict(design, corner, open_table, offset_only=False):
    """Operating point, gains, time constants and offset sigma at a corner.

    In P1E each top plate is tied to its own side's output, so the input pair's
    and loads' offset is stored on the capacitors and only 1/(1 + A) of it
    remains; the latch offset is divided by the gain reached at the strobe.
    """
    requirement = design["requirement"]
    devices = design["devices"]
    folder = str(open_table.folder)
    nfet = open_table(NFET, corner)
    vdd = requirement["vdd"][VDD_OF_CORNER[corner]]
    resistor = design["resistors"]["RL"]
    r = resistor["resistance"]
    cin = design["capacitors"]["CIN"]["capacitance"]

    def w(name):
        return devices[name]["w"]

    def l(name):
        return devices[name]["l"]

    vbn = bias_voltage(folder, corner, l("M5"), requirement["ibias"],
                       requirement["ibias_fingers"] * FINGER)
    current, out, source, pair = preamp(folder, corner, vdd, vbn, l("M5"), w("M5"), l("M1"),
                                        w("M1"), r)
    gm1 = pair["gm_w"] * w("M1")
    rout = 1 / (1 / r + pair["gds_w"] * w("M1"))
    gain = gm1 * rout

    # latch input in reset: its source floats up until the device is off
    reset_input = off(folder, NFET, corner, l("ML1"), round(vdd - out + 1.0, 2),
                      round(out - 1.0, 2))
    channel, switch_off = storage_switch(folder, corner, l("SR"), vdd, round(out, 2))
    c_out = (w("M1") * pair["cdd_w"] + resistor["output_capacitance"] +
             w("ML1") * reset_input["cgg_w"] + w("SR") * switch_off +
             requirement["choices"]["output_wiring"])
    tau = rout * c_out

    # input divider: the pair's gate with the Miller part of Cgd, and the storage switch
    c_gate = (w("M1") * (pair["cgg_w"] + pair["cgd_w"] * gain) + w("SR") * switch_off +
              requirement["choices"]["gate_wiring"])
    divider = cin / (cin + c_gate)
    series = cin * c_gate / (cin + c_gate)
    tau_switch = switch_resistance(folder, corner, l("ST"), vdd, requirement["vcm"]) * series
    fraction = settled(requirement["plate_to_strobe"], tau, tau_switch)

    # offsets at the gates: stored ones divided by 1 + A, the latch's by the gain
    # reached at the strobe; the storage switch's channel charge moves the gate by
    # half its threshold difference times its gate capacitance
    sigma_pair = pelgrom(folder, NFET, l("M1")) / math.sqrt(w("M1") * l("M1"))
    segment_area = RESISTOR_WIDTH * resistor["l"]
    sigma_r = math.sqrt(2) * RESISTOR_MISMATCH / math.sqrt(segment_area * resistor["segments"])
    sigma_load = sigma_r / pair["gm_id"]
    sigma_injection = (w("SR") * channel * pelgrom(folder, PFET, l("SR")) /
                       math.sqrt(w("SR") * l("SR")) / (2 * (cin + c_gate)))
    # the latch's own offset at its input, each pair weighted as LATCH_WEIGHTS says
    sigma_latch = math.sqrt(sum(
        (weight * pelgrom(folder, devices[name]["model"], l(name))) ** 2 / (w(name) * l(name))
        for name, weight in LATCH_WEIGHTS.items()))
    effective = gain * fraction
    terms = {"pair": sigma_pair / (1 + gain), "load": sigma_load / (1 + gain),
             "injection": sigma_injection, "latch": sigma_latch / gain}
    terms = {name: value / fraction / divider for name, value in terms.items()}
    result = {
        "corner": corner, "vdd": vdd,
        "offset_sigma": math.sqrt(sum(value ** 2 for value in terms.values())),
        "offset_terms": terms, "preamp_gain": gain, "preamp_tau": tau,
        "settled_fraction": fraction, "effective_gain": effective, "divider": divider,
        "tail_current": current,
    }
    if offset_only:
        return result
    result.update(latch(design, corner, open_table, vdd, out, effective * divider))
    result.update({
        "gm1": gm1, "gm_id1": pair["gm_id"], "switch_tau": tau_switch,
        "output_capacitance": c_out, "gate_capacitance": c_gate,
        "current": current + result["latch_current"],
        "nodes": {"vbn": vbn, "source": source, "out": out},
        "saturation": {"M1": pair["vgs"] - pair["vdsat"]},
    })
    return result


def latch(design, corner, open_table, vdd, out, gain_to_latch):
    """Decision time with the test input and charge per decision of the StrongARM latch.

    The tail discharges the input pair's drains by one NMOS threshold and the
    outputs by one PMOS threshold; the input difference unbalances that
    discharge, and the cross-coupled inverters then regenerate it to VDD/2. An
    inverter and the NOR of the SR latch follow.
    """
    requirement = design["requirement"]
    devices = design["devices"]
    folder = str(open_table.folder)
    nfet, pfet = open_table(NFET, corner), open_table(PFET, corner)

    def w(name):
        return devices[name]["w"]

    ll, lt, ls = devices["ML1"]["l"], devices["ML5"]["l"], devices["LN"]["l"]
    half = vdd / 2

    node, current, input_point = latch_input(str(open_table.folder), corner, vdd, round(out, 2),
                                             ll, w("ML1"), lt, w("ML5"))
    n_input = at_vgs(folder, NFET, corner, ll, half, 0.0, half)
    n_mid = at_vgs(folder, NFET, corner, devices["ML2"]["l"], half, 0.0, half)
    p_mid = at_vgs(folder, PFET, corner, devices["ML3"]["l"], half, 0.0, half)
    n_logic = at_vgs(folder, NFET, corner, ls, half, 0.0, half)
    p_logic = at_vgs(folder, PFET, corner, ls, half, 0.0, half)
    p_high = at_vgs(folder, PFET, corner, ls, 0.05, 0.0, rail(pfet, vdd))
    vtn, vtp = n_mid["vth"], p_mid["vth"]
    c_drain = (w("ML1") * n_input["cdd_w"] + w("ML2") * n_mid["cdd_w"] + w("MR") * p_high["cdd_w"])
    c_out = (w("ML2") * (n_mid["cdd_w"] + n_mid["cgg_w"]) +
             w("ML3") * (p_mid["cdd_w"] + p_mid["cgg_w"]) +
             w("MR") * p_high["cdd_w"] + w("MEQ") * p_high["cdd_w"] +
             w("LN") * n_logic["cgg_w"] + w("LP") * p_logic["cgg_w"])
    # the tail current builds up from zero as the strobe turns the tail on and the
    # tail node falls, so over the integration it carries about half its final value
    # The tail node first falls from where the reset left it, about a threshold
    # below the inputs; the tail current then builds up from zero, so over the
    # integration it carries about half its final value.
    c_tail = 2 * w("ML1") * n_input["cgs_w"] + w("ML5") * n_mid["cdd_w"]
    tail_start = max(out - vtn - node, 0.0)
    integration = (c_tail * tail_start + 2 * (c_drain * vtn + c_out * vtp)) / (current / 2)
    start = input_point["gm_id"] * requirement["input"] * gain_to_latch * vtp
    tau_regeneration = c_out / (w("ML2") * n_mid["gm_w"] + w("ML3") * p_mid["gm_w"])
    regeneration = tau_regeneration * math.log(half / max(start, 1e-9))
    # inverter, then the NOR of the SR latch, each driving about two gates
    gate_load = 2 * (w("LN") * n_logic["cgg_w"] + w("LP") * p_logic["cgg_w"]) + \
        w("LN") * n_logic["cdd_w"] + w("LP") * p_logic["cdd_w"]
    drive = min(w("LN") * at_vgs(folder, NFET, corner, ls, half, 0.0, rail(nfet, vdd))["id_w"],
                w("LP") * at_vgs(folder, PFET, corner, ls, half, 0.0, rail(pfet, vdd))["id_w"] / 2)
    logic = 2 * gate_load * half / drive
    # the tail node recharges in reset, and the preamplifier outputs recover
    # through their loads from the kick of the latch inputs' Cgs
    charge = vdd * (c_out * (1 + vtp / vdd) + 2 * c_drain + 2 * gate_load) + \
        (c_tail + 2 * w("ML1") * n_input["cgs_w"]) * tail_start
    # phase logic: P1B, P1EB, SH and SHB (or SL and SLB) each charge once a conversion
    logic_charge = 4 * vdd * gate_load
    return {"decision_time": integration + regeneration + logic,
            "integration_time": integration, "regeneration_tau": tau_regeneration,
            "regeneration_time": regeneration, "logic_time": logic,
            "latch_tail_current": current, "latch_charge": charge,
            "logic_charge": logic_charge,
            "latch_current": (charge + logic_charge) * requirement["rate"]}


# circuit
def circuit(design):
    """Instances of the comparator cell, each finger its own kit instance."""
    from .schematic import Instance

    devices = design["devices"]
    instances = []

    def mos(name, kind, drain, gate, source):
        instances.extend(finger_instances(name, devices[kind], drain, gate, source))

    def gate(name, output, a, b=None, kind="inverter"):
        if kind == "inverter":
            mos(f"{name}N", "LN", output, a, "VSS")
            mos(f"{name}P", "LP", output, a, "VDD")
        elif kind == "nand":
            mos(f"{name}NA", "LN", output, a, f"{name}_X")
            mos(f"{name}NB", "LN", f"{name}_X", b, "VSS")
            mos(f"{name}PA", "LP", output, a, "VDD")
            mos(f"{name}PB", "LP", output, b, "VDD")
        else:
            mos(f"{name}NA", "LN", output, a, "VSS")
            mos(f"{name}NB", "LN", output, b, "VSS")
            mos(f"{name}PA", "LP", output, a, f"{name}_X")
            mos(f"{name}PB", "LP", f"{name}_X", b, "VDD")

    def transmission(name, a, b, on, off):
        mos(f"{name}N", "ST" if name.startswith("ST") else "SI", a, on, b)
        mos(f"{name}P", "LP", a, off, b)

    # input network: each bottom plate follows its input in P1 and then goes to a
    # tap; in P1E each top plate is tied to its own side's preamplifier output,
    # which stores the preamplifier's offset on the capacitor
    cap = design["capacitors"]["CIN"]
    for side, signal in (("P", "INP"), ("N", "INN")):
        transmission(f"SI{side}", f"B{side}", signal, "P1", "P1B")
        instances.append(Instance(f"XCIN{side}", "cap_mim_m3_1",
                                  {"c0": f"G{side}", "c1": f"B{side}"},
                                  {"W": cap["w"], "L": cap["l"], "MF": 1}))
        mos(f"SR{side}", "SR", f"G{side}", "P1EB", "PA" if side == "P" else "PB")
    # SEL high puts the P plate on TH and the N plate on TL, SEL low the other way
    transmission("STPH", "BP", "TH", "SH", "SHB")
    transmission("STPL", "BP", "TL", "SL", "SLB")
    transmission("STNH", "BN", "TL", "SH", "SHB")
    transmission("STNL", "BN", "TH", "SL", "SLB")
    gate("I0", "P1EB", "P1E")
    gate("I1", "P1B", "P1")
    gate("I2", "SELB", "SEL")
    gate("G1", "SHB", "SW", "SEL", "nand")
    gate("I3", "SH", "SHB")
    gate("G2", "SLB", "SW", "SELB", "nand")
    gate("I4", "SL", "SLB")

    # preamplifier: the P plate drives side A, so PA rises when INP - INN is above TH - TL
    mos("M1A", "M1", "PA", "GP", "TAIL")
    mos("M1B", "M1", "PB", "GN", "TAIL")
    mos("M5", "M5", "TAIL", "VBN", "VSS")
    resistor = design["resistors"]["RL"]
    for side, output in (("A", "PA"), ("B", "PB")):
        instances.extend(resistor_chain(f"XRL{side}", resistor, "VDD", output, f"R{side}"))

    # StrongARM latch: XA falls first when PA is above PB
    mos("ML1A", "ML1", "DA", "PA", "LT")
    mos("ML1B", "ML1", "DB", "PB", "LT")
    mos("ML5", "ML5", "LT", "STROBE", "VSS")
    mos("ML2A", "ML2", "XA", "XB", "DA")
    mos("ML2B", "ML2", "XB", "XA", "DB")
    mos("ML3A", "ML3", "XA", "XB", "VDD")
    mos("ML3B", "ML3", "XB", "XA", "VDD")
    for node in ("XA", "XB", "DA", "DB"):
        mos(f"MR{node}", "MR", node, "STROBE", "VDD")
    mos("MEQ", "MEQ", "XA", "STROBE", "XB")

    # equal loads on both latch outputs, then the SR latch that holds the decision
    gate("I5", "YA", "XA")
    gate("I6", "YB", "XB")
    gate("G3", "OUT", "YB", "OUTB", "nor")
    gate("G4", "OUTB", "YA", "OUT", "nor")

    return instances + dummy_instances(design)


# outputs
def parameters(design):
    requirement = dict(design["requirement"])
    return plain({
        "generator": f"reigm size {requirement.pop('path')}", "block": "comparator",
        "name": design["name"], "requirement": requirement, "devices": design["devices"],
        "resistors": design["resistors"], "capacitors": design["capacitors"],
        "dummies": design["dummies"], "predictions": design["predictions"],
    })


def write(design, params_path, schematic_path):
    return write_files(parameters(design), params_path, schematic_path, write_schematic)


def write_schematic(params_path, schematic_path):
    """The schematic and symbol of a parameter file, the one source of schematic and layout."""
    from . import schematic

    return schematic.write_cell(params_path, schematic_path, PORTS, circuit, RequirementError)
