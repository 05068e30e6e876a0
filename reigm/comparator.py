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
    "input_switch_width": 2.0,  # um, input transmission gate, both devices
    "short_width": 0.42,        # um, the four PMOS that short the preamplifier outputs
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

    We step the input capacitor up from the smallest that keeps its kT/C share, then
    the tail current, and take the least device area whose offset sigma meets the
    budget at every corner, keeping the first of those whose decision time and
    current also fit. A refusal names what the closest candidate misses.
    """
    open_table = Tables(folder)
    choices = requirement["choices"]
    capacitors = quiet_capacitors(requirement)
    unit = requirement["ibias"] / requirement["ibias_fingers"]
    share = requirement["budget"] / requirement["comparators"]
    tails = range(1, 1 + int(share / unit + 1e-9))
    if not tails:
        raise InfeasibleError(f"current budget: no preamplifier fits "
                              f"{share * 1e6:.2f} uA with a mirror unit of {unit * 1e6:.2f} uA")

    predicted, tried, refusals = [], [], []
    for cin in capacitors:
        for tail_fingers in tails:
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
                                predicted.append((worst, design))
                                if worst["offset_sigma"] <= (requirement["sigma"] *
                                                             choices["offset_margin"]) and \
                                        worst["least_gain"] >= choices["min_gain"]:
                                    candidates.append((area(design), design))
            for _, design in sorted(candidates, key=lambda item: item[0]):
                try:
                    predict_corners(design, open_table)
                except (InfeasibleError, lookup.RangeError) as error:
                    refusals.append(str(error))
                    continue
                tried.append(design)
                if not misses(design, share):
                    return design
    if not predicted:
        raise InfeasibleError(f"preamplifier: no candidate could be predicted ({refusals[-1]})")
    raise InfeasibleError(refusal(closest(predicted, tried, share, open_table), share))


def predict_corners(design, open_table):
    design["predictions"] = {corner: predict(design, corner, open_table)
                             for corner in kit.CORNERS}
    return design


def figures(design, share):
    """Each requirement of a design predicted at every corner as (requirement, ratio
    of its worst figure to the limit, text); a ratio above 1 is a miss."""
    requirement = design["requirement"]
    choices = requirement["choices"]
    predictions = design["predictions"].values()
    allowed = requirement["sigma"] * choices["offset_margin"]
    noisiest = max(predictions, key=lambda p: p["offset_sigma"])
    weakest = min(predictions, key=lambda p: p["preamp_gain"])
    slowest = max(predictions, key=lambda p: p["decision_time"])
    hungriest = max(predictions, key=lambda p: p["current"])
    return [
        ("offset sigma", noisiest["offset_sigma"] / allowed,
         f"offset sigma {noisiest['offset_sigma'] * 1e3:.2f} mV at {noisiest['corner']} "
         f"({allowed * 1e3:.2f} mV allowed, {choices['offset_margin']:g} of "
         f"{requirement['sigma'] * 1e3:.2f} mV)"),
        ("preamplifier gain", choices["min_gain"] / weakest["preamp_gain"],
         f"preamplifier gain {weakest['preamp_gain']:.2f} at {weakest['corner']} "
         f"({choices['min_gain']:g} or more required)"),
        ("decision time", slowest["decision_time"] / requirement["decision"],
         f"decision time {slowest['decision_time'] * 1e9:.2f} ns at {slowest['corner']} "
         f"({requirement['decision'] * 1e9:.2f} ns allowed)"),
        ("current budget", hungriest["current"] / share,
         f"current {hungriest['current'] * 1e6:.2f} uA at {hungriest['corner']} "
         f"({share * 1e6:.2f} uA allowed per comparator)"),
    ]


def misses(design, share):
    return [figure for figure in figures(design, share) if figure[1] > 1]


def closest(predicted, tried, share, open_table):
    """The candidate closest to meeting every requirement, the one whose largest ratio
    of a figure to its limit is least (ties go to the earlier in the search).

    Decision time and current are predicted only for the candidates that met the
    offset sigma and gain. When none did, the closest is picked on those two alone and
    then predicted in full, so that the refusal names its decision time and current too.
    """
    if tried:
        return min(tried, key=lambda design: max(ratio for _, ratio, _ in
                                                 figures(design, share)))
    choices = predicted[0][1]["requirement"]["choices"]
    allowed = predicted[0][1]["requirement"]["sigma"] * choices["offset_margin"]
    _, design = min(predicted, key=lambda item: max(item[0]["offset_sigma"] / allowed,
                                                    choices["min_gain"] / item[0]["least_gain"]))
    try:
        return predict_corners(design, open_table)
    except lookup.RangeError as error:
        raise InfeasibleError(f"latch: the closest comparator could not be predicted "
                              f"({error})") from None


def refusal(design, share):
    missed = misses(design, share)
    names = [name for name, _, _ in missed]
    texts = [text for _, _, text in missed]
    pair, resistor = design["devices"]["M1"], design["resistors"]["RL"]
    described = (f"{design['capacitors']['CIN']['capacitance'] * 1e15:.0f} fF, "
                 f"tail of {design['devices']['M5']['nf']} mirror units, "
                 f"input devices of {pair['nf']} fingers at L = {pair['l']:g} um, "
                 f"loads of {resistor['resistance'] / 1e3:.0f} kOhm")
    return f"{joined(names)}: the closest comparator ({described}) has {joined(texts)}"


def joined(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def area(design):
    """Gate area of the matched devices and the load resistors (um2)."""
    devices = design["devices"]
    gates = sum(2 * devices[name]["w"] * devices[name]["l"] for name in ("M1", "ML1", "ML2",
                                                                         "ML3"))
    resistor = design["resistors"]["RL"]
    return gates + 2 * resistor["segments"] * resistor["l"] * RESISTOR_WIDTH


def kt_noise(capacitance):
    """Sampled kT/C noise sigma of the differential input at the hottest corner."""
    hot = max(kit.CORNERS.values()) + 273.15
    return math.sqrt(2 * BOLTZMANN * hot / capacitance)


def quiet_capacitors(requirement):
    """Input capacitors from the smallest to the largest of the range in capacitor_step
    (the largest always included), less those whose kT/C noise exceeds its share of
    the random offset budget."""
    choices = requirement["choices"]
    smallest, largest = requirement["cin"], requirement["cin_max"]
    count = int((largest - smallest) / choices["capacitor_step"] + 1e-6)
    capacitors = [smallest + k * choices["capacitor_step"] for k in range(count + 1)]
    if largest - capacitors[-1] > 1e-6 * largest:
        capacitors.append(largest)
    allowed = choices["noise_share"] * requirement["sigma"]
    quiet = [capacitance for capacitance in capacitors if kt_noise(capacitance) <= allowed]
    if not quiet:
        span = (f"{largest * 1e15:.0f} fF" if len(capacitors) == 1 else
                f"{largest * 1e15:.0f} fF, the largest of {smallest * 1e15:.0f} to "
                f"{largest * 1e15:.0f} fF,")
        needed = 2 * BOLTZMANN * (max(kit.CORNERS.values()) + 273.15) / allowed ** 2
        raise InfeasibleError(f"input capacitor: kT/C noise {kt_noise(largest) * 1e3:.2f} mV "
                              f"with {span} is above {choices['noise_share']:g} of the offset "
                              f"budget ({allowed * 1e3:.2f} mV), which needs "
                              f"{math.ceil(needed * 1e15):.0f} fF or more")
    return quiet


def build(requirement, tail_fingers, latch_fingers, l1, fingers, load, latch_length, cin):
    choices = requirement["choices"]
    ls, lt = choices["switch_length"], choices["tail_length"]
    wi, wo = choices["input_switch_width"], choices["short_width"]
    devices = {
        "M1": device(NFET, fingers, l1, "preamplifier input"),
        "M5": device(NFET, tail_fingers, lt, "preamplifier tail"),
        "ML1": device(NFET, latch_fingers, choices["latch_input_length"], "latch input"),
        "ML2": device(NFET, latch_fingers, latch_length, "latch cross-coupled NMOS"),
        "ML3": device(PFET, latch_fingers, latch_length, "latch cross-coupled PMOS"),
        "ML5": device(NFET, latch_fingers, choices["strobe_length"], "latch tail, strobe"),
        "MR": device(PFET, 1, ls, "latch precharge"),
        "MEQ": device(PFET, 1, ls, "latch reset switch across the two sides"),
        "SI": device(NFET, 1, ls, "input switch", width=wi),
        "SP": device(PFET, 1, ls, "input switch PMOS", width=wi),
        "MSH": device(PFET, 1, ls, "preamplifier output short, from the fall of P1E until SW", width=wo),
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
def regeneration_point(folder, corner, vdd, out, l_input, w_input, l_n, w_n, l_p, w_p, l_tail,
                       w_tail):
    """The strobed latch balanced with both outputs at one level, each side carrying
    half the tail current through ML3, ML2 and ML1 in series, as it stands while the
    regeneration runs. Returns that level, the side current and each device's point."""
    nfet = tables.open_table(NFET, corner, folder)
    pfet = tables.open_table(PFET, corner, folder)

    def volts(table, value):
        return max(0.05, rail(table, value))

    def stack(level):
        p_point = lookup.at_vgs(pfet, l_p, volts(pfet, vdd - level), 0.0,
                                volts(pfet, vdd - level))
        current = w_p * p_point["id_w"]
        drain = 0.5
        for _ in range(6):
            n_point = lookup.corner(nfet, l_n, volts(nfet, level - drain), body(nfet, drain),
                                    current / w_n)
            drain = max(level - n_point["vgs"], 0.0)
        low, high = 0.0, drain
        for _ in range(16):
            node = (low + high) / 2
            i_point = lookup.at_vgs(nfet, l_input, volts(nfet, drain - node), body(nfet, node),
                                    volts(nfet, out - node))
            low, high = (node, high) if w_input * i_point["id_w"] > current else (low, node)
        tail = w_tail * lookup.at_vgs(nfet, l_tail, volts(nfet, node), 0.0,
                                      rail(nfet, vdd))["id_w"]
        return tail - 2 * current, {"level": level, "current": current, "drain": drain,
                                    "tail": node, "ML3": p_point, "ML2": n_point,
                                    "ML1": i_point}

    # The search starts from the highest level at which the stack's current is inside
    # the tables, where the tail has current to spare. Below it a lookup out of range
    # can only mean too much current.
    low, high = 0.3, vdd - 0.6
    while True:
        try:
            if stack(high)[0] > 0:
                break
        except lookup.RangeError:
            pass
        high -= 0.1
        if high <= low:
            raise InfeasibleError(f"latch: no balanced state of the strobed latch at {corner}")
    for _ in range(18):
        level = (low + high) / 2
        try:
            excess, _ = stack(level)
        except lookup.RangeError:
            excess = -1.0   # more current than the NMOS stack can carry this low
        low, high = (level, high) if excess < 0 else (low, level)
    return stack(high)[1]


def growth_time(gm_n, gmb_n, gds_n, gm_p, gds_p, gds_input, c_out, c_source):
    """Time constant of the differential growth of a cross-coupled pair of inverters
    whose NMOS sources sit on the input devices' channels (gds_input), or None if
    it does not grow. The state is (output, NMOS source) of one half."""
    a = (gm_p + gm_n - gds_n - gds_p) / c_out
    b = (gm_n + gmb_n + gds_n) / c_out
    c = -(gm_n - gds_n) / c_source
    d = -(gm_n + gmb_n + gds_n + gds_input) / c_source
    discriminant = ((a - d) / 2) ** 2 + b * c
    if discriminant < 0:
        return None
    rate = (a + d) / 2 + math.sqrt(discriminant)
    return 1 / rate if rate > 0 else None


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
    inverter and both NORs of the SR latch follow, because a rising OUT waits for
    OUTB to fall.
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
    # The tail node first falls from where the reset left it, about a threshold
    # below the inputs; the tail current then builds up from zero, so over the
    # integration it carries about half its final value.
    c_tail = 2 * w("ML1") * n_input["cgs_w"] + w("ML5") * n_mid["cdd_w"]
    tail_start = max(out - vtn - node, 0.0)
    integration = (c_tail * tail_start + 2 * (c_drain * vtn + c_out * vtp)) / (current / 2)
    start = input_point["gm_id"] * requirement["input"] * gain_to_latch * vtp
    # Regeneration runs in the tail-limited stack, not at VDD/2, and the input devices
    # in triode degenerate the cross-coupled NMOS. The gate-drain capacitance of both
    # cross-coupled pairs sits between the outputs, so each output sees it twice more.
    balance = regeneration_point(folder, corner, vdd, round(out, 2), ll, w("ML1"),
                                 devices["ML2"]["l"], w("ML2"), devices["ML3"]["l"], w("ML3"),
                                 lt, w("ML5"))
    n_cross, p_cross = balance["ML2"], balance["ML3"]
    c_regeneration = c_out + 2 * (w("ML2") * n_cross["cgd_w"] + w("ML3") * p_cross["cgd_w"])
    c_source = c_drain + w("ML2") * n_cross["cgs_w"]
    tau_regeneration = growth_time(
        w("ML2") * n_cross["gm_w"], w("ML2") * n_cross["gmb_w"], w("ML2") * n_cross["gds_w"],
        w("ML3") * p_cross["gm_w"], w("ML3") * p_cross["gds_w"],
        w("ML1") * balance["ML1"]["gds_w"], c_regeneration, c_source)
    if tau_regeneration is None:
        raise InfeasibleError(f"latch: the cross-coupled pairs do not regenerate at {corner}")
    # The leading output reaches VDD/2 once the difference is twice the balance
    # level's height above VDD/2. A level at or below VDD/2 still counts one time
    # constant, which the output needs to pass the inverter's threshold.
    start = max(start, 1e-9)
    swing = max(2 * (balance["level"] - half), math.e * start)
    regeneration = tau_regeneration * math.log(swing / start)
    # inverter, then both NORs of the SR latch, each driving about two gates
    gate_load = 2 * (w("LN") * n_logic["cgg_w"] + w("LP") * p_logic["cgg_w"]) + \
        w("LN") * n_logic["cdd_w"] + w("LP") * p_logic["cdd_w"]
    drive = min(w("LN") * at_vgs(folder, NFET, corner, ls, half, 0.0, rail(nfet, vdd))["id_w"],
                w("LP") * at_vgs(folder, PFET, corner, ls, half, 0.0, rail(pfet, vdd))["id_w"] / 2)
    logic = 3 * gate_load * half / drive
    # the tail node recharges in reset, and the preamplifier outputs recover
    # through their loads from the kick of the latch inputs' Cgs
    charge = vdd * (c_out * (1 + vtp / vdd) + 2 * c_drain + 2 * gate_load) + \
        (c_tail + 2 * w("ML1") * n_input["cgs_w"]) * tail_start
    # phase logic: P1B, P1EB, SH and SHB (or SL and SLB) each charge once a conversion
    logic_charge = 4 * vdd * gate_load
    return {"decision_time": integration + regeneration + logic,
            "integration_time": integration, "regeneration_tau": tau_regeneration,
            "regeneration_time": regeneration, "logic_time": logic,
            "latch_tail_current": current, "regeneration_level": balance["level"],
            "regeneration_current": balance["current"], "latch_charge": charge,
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
        tap = name.startswith("ST")
        mos(f"{name}N", "ST" if tap else "SI", a, on, b)
        mos(f"{name}P", "LP" if tap else "SP", a, off, b)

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

    # preamplifier outputs shorted from the fall of P1E until the taps are selected
    # The plates float from the fall of P1 until SW, and their charge injection
    # would drive the preamplifier far past its threshold, from where it has not
    # recovered at the strobe. The short takes its gates from the cell's own P1EB
    # and tap selects, so it adds no load to the stage's phases. Only one of SH
    # and SL rises with SW, so the release lands a little unequally on PA and PB.
    gate("I7", "P1ES", "P1EB")
    mos("MSHA", "MSH", "PA", "P1ES", "SHORTA")
    mos("MSHH", "MSH", "SHORTA", "SH", "SHORTM")
    mos("MSHL", "MSH", "SHORTM", "SL", "SHORTB")
    mos("MSHB", "MSH", "SHORTB", "P1ES", "PB")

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
