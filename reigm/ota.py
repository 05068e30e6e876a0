"""Fully differential telescopic cascode OTA with switched-capacitor CMFB."""
import json
import math
import tomllib
from pathlib import Path

import numpy as np

from . import kit, lookup, tables

NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
FINGER = kit.FINGER_WIDTH

# res_xhigh_po_0p69 at every corner, measured once on the kit's model (126.2 kOhm at L = 40 um)
RESISTANCE_PER_UM = 3154.5
RESISTOR_SEGMENT_UM = 40.0

# design choices that a requirement file may override under [choices]
CHOICES = {
    "tail_vds": 0.3,          # V across both parts of the split tail
    "input_vds": 0.4,         # V across the input device
    "load_vsd": 0.35,         # V across the PMOS load
    "cascode_gm_id": 14.0,    # NMOS cascode
    "pcascode_gm_id": 12.0,   # PMOS cascode
    "load_gm_id": 10.0,       # PMOS load
    "ibias_fingers": 2,       # fingers of the IBIAS diode, so one mirror finger is half of IBIAS
    "sense_gm_id": 8.0,       # CMFB sense device
    "tail_length": 4.0,       # um, tail, IBIAS mirror and bias sinks
    "pole_ratio": 3.0,        # non-dominant pole over the loop crossover
    "gain_margin_db": 1.0,    # sizing aims this far above the gain row
    "saturation_margin": 0.05,  # V above vdsat at the swing ends
    "switch_length": 0.5,
    "switch_width": 0.42,     # um, the kit's least width, for the CMFB switches
    "vcmi_cap": 0.25e-12,     # F, MIM from VCMI to VSS
}
VDD_OF_CORNER = {"tt": "typical", "ss": "low", "ff": "high"}

# output common-mode sigma budget (V) where a requirement gives none: 3 sigma
# of it leaves 20 mV of the 50 mV window to the SC CMFB's systematic offset
OCM_SIGMA = 0.010

# OTA over VBREF replica current, tried from the smallest replica up
REPLICA_RATIOS = (12, 8, 6, 4, 3, 2, 1)

# rows of matched devices: the input pair, cascodes, loads, and the tail with the CMFB sense
DUMMY_GROUPS = ("M1", "M2", "M3", "M4", "M5")


class RequirementError(ValueError):
    pass


class InfeasibleError(ValueError):
    """A requirement that no OTA of this topology meets; the message names it."""


# requirements
def number(section, key, path, positive=True):
    if key not in section:
        raise RequirementError(f"{path}: [{section.name}] has no {key}")
    value = section[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RequirementError(f"{path}: [{section.name}] {key} = {value!r} is not a number")
    if positive and value <= 0:
        raise RequirementError(f"{path}: [{section.name}] {key} = {value!r} must be above zero")
    return float(value)


class Section(dict):
    def __init__(self, name, values):
        super().__init__(values)
        self.name = name


def read_choices(raw, defaults, path):
    """The design choices of a requirement file's [choices] table over their defaults."""
    choices = dict(defaults)
    for key in raw.get("choices", {}):
        if key not in defaults:
            raise RequirementError(f"{path}: [choices] {key} is not a design choice")
        choices[key] = number(Section("choices", raw["choices"]), key, path)
    return choices


def load_requirement_file(path):
    path = Path(path)
    if not path.is_file():
        raise RequirementError(f"requirement file {path} is missing")
    try:
        return path, tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise RequirementError(f"{path} is garbled: {error}") from None


def read_requirements(path):
    path, raw = load_requirement_file(path)

    def section(name):
        if not isinstance(raw.get(name), dict):
            raise RequirementError(f"{path}: section [{name}] is missing")
        return Section(name, raw[name])

    known = {"name": None, "sizing_corner": None, "load": {"cl"},
             "feedback": {"cs", "cf", "beta"}, "settling": {"time", "error", "step"},
             "output": {"vcm", "low", "high"}, "supply": {"typical", "low", "high"},
             "budget": {"current", "ibias"}, "gain": {"min_db"},
             "cmfb": {"sense", "refresh", "ocm_sigma"},
             "choices": set(CHOICES)}
    unknown = set(raw) - set(known)
    if unknown:
        raise RequirementError(f"{path}: unknown keys {', '.join(sorted(unknown))}")
    for name, keys in known.items():
        if keys and name != "choices" and isinstance(raw.get(name), dict):
            extra = set(raw[name]) - keys
            if extra:
                raise RequirementError(f"{path}: [{name}] has unknown keys "
                                       f"{', '.join(sorted(extra))}")
    name = raw.get("name")
    if not isinstance(name, str) or not name.isidentifier():
        raise RequirementError(f"{path}: name must be a plain identifier")
    corner = raw.get("sizing_corner", "tt")
    if corner not in kit.CORNERS:
        raise RequirementError(f"{path}: sizing_corner {corner!r} is not one of "
                               f"{', '.join(kit.CORNERS)}")

    feedback = section("feedback")
    requirement = {"name": name, "sizing_corner": corner, "path": str(path)}
    requirement["cl"] = number(section("load"), "cl", path)
    requirement["cf"] = number(feedback, "cf", path)
    if "beta" in feedback:
        beta = number(feedback, "beta", path)
        if beta >= 1:
            raise RequirementError(f"{path}: [feedback] beta = {beta} must be below 1")
        requirement["beta"] = beta
    else:
        requirement["cs"] = number(feedback, "cs", path)
    settling = section("settling")
    requirement["settling_time"] = number(settling, "time", path)
    requirement["settling_error"] = number(settling, "error", path)
    requirement["step"] = number(settling, "step", path)
    output = section("output")
    requirement["vcm"] = number(output, "vcm", path)
    requirement["swing_low"] = number(output, "low", path)
    requirement["swing_high"] = number(output, "high", path)
    if not requirement["swing_low"] < requirement["vcm"] < requirement["swing_high"]:
        raise RequirementError(f"{path}: [output] needs low < vcm < high")
    supply = section("supply")
    requirement["vdd"] = {level: number(supply, level, path) for level in ("typical", "low", "high")}
    budget = section("budget")
    requirement["budget"] = number(budget, "current", path)
    requirement["ibias"] = number(budget, "ibias", path)
    requirement["gain_db"] = number(section("gain"), "min_db", path)
    cmfb = section("cmfb")
    requirement["sense_cap"] = number(cmfb, "sense", path)
    requirement["refresh_cap"] = number(cmfb, "refresh", path)
    requirement["ocm_sigma"] = number(cmfb, "ocm_sigma", path) if "ocm_sigma" in cmfb \
        else OCM_SIGMA
    requirement["choices"] = read_choices(raw, CHOICES, path)
    return requirement


# device helpers
def matched_branch(density, unit, limit=8):
    """Feed fingers and diode fingers for a replica diode at a given current density.

    The feed delivers whole mirror units, so we take the least current whose
    density lies within 50% of the device it copies, or else the closest one.
    The branch's resistor takes up the VGS difference at the sizing corner, so
    only its drift over the corners remains.
    """
    best = None
    for feed in range(1, limit + 1):
        diode = max(1, round(feed * unit / (FINGER * density)))
        error = abs(feed * unit / (diode * FINGER * density) - 1)
        if error <= 0.5:
            return feed, diode
        if best is None or error < best[0]:
            best = (error, feed, diode)
    return best[1], best[2]


def fingers(width):
    return max(1, int(round(width / FINGER)))


def even(count):
    """The even finger count at or above count, at least two."""
    return max(2, 2 * math.ceil(count / 2 - 1e-6))


def solve_diode(table, l, vsb, current, width, start=1.0):
    """VGS of a diode-connected device (VDS = VGS) carrying current."""
    vgs = start
    for _ in range(8):
        point = lookup.corner(table, l, min(max(vgs, 0.05), 3.3), vsb, current / width)
        if abs(point["vgs"] - vgs) < 1e-4:
            break
        vgs = point["vgs"]
    return point


def mirrored(table, l, vds, vsb, vgs, width):
    """Current and operating point of a device whose gate a mirror sets."""
    point = lookup.at_vgs(table, l, min(max(vds, 0.05), 3.3), vsb, vgs)
    return point["id_w"] * width, point


def resistor_segments(resistance):
    length = resistance / RESISTANCE_PER_UM
    count = max(1, math.ceil(length / RESISTOR_SEGMENT_UM - 1e-9))
    return count, round(length / count, 2)


# sizing
class Tables:
    """The tables of one sizing run, each opened once, so every step of the run
    sees the same table even if the files are rebuilt meanwhile."""

    def __init__(self, folder):
        self.folder = folder
        self.opened = {}

    def __call__(self, device, corner):
        if (device, corner) not in self.opened:
            self.opened[device, corner] = tables.open_table(device, corner, self.folder)
        return self.opened[device, corner]


def feedback_factor(requirement, cin):
    if "beta" in requirement:
        return requirement["beta"], requirement["cf"] * (1 - requirement["beta"])
    total = requirement["cs"] + requirement["cf"] + cin
    beta = requirement["cf"] / total
    return beta, requirement["cf"] * (1 - beta)


def time_constant(requirement, gm_id1, beta, tail_current, cl_eff):
    """Loop time constant left for linear settling after slewing."""
    step = requirement["step"]
    linear_range = 2 / gm_id1 / beta
    slew_rate = tail_current / cl_eff
    slewing = max(0.0, step - linear_range) / slew_rate if tail_current > 0 else 0.0
    remaining = requirement["settling_time"] - slewing
    if remaining <= 0:
        return None, slewing
    settled = min(step, linear_range)
    if settled <= requirement["settling_error"]:
        return requirement["settling_time"], slewing
    return remaining / math.log(settled / requirement["settling_error"]), slewing


def design_point(requirement, open_table):
    """Tables and node voltages of the sizing corner: tail, cascode node, load node."""
    corner = requirement["sizing_corner"]
    choices = requirement["choices"]
    vdd = requirement["vdd"][VDD_OF_CORNER[corner]]
    tail = choices["tail_vds"]
    return (choices, open_table(NFET, corner), open_table(PFET, corner), vdd, tail,
            tail + choices["input_vds"], vdd - choices["load_vsd"], requirement["vcm"])


def size_core(requirement, open_table):
    """Input pair gm/ID and length for the least current that settles in time."""
    choices, nfet, pfet, vdd, tail, x1, y, vcm = design_point(requirement, open_table)
    if y - vcm <= 0.1 or vcm - x1 <= 0.1:
        raise InfeasibleError(f"output swing: VCM = {vcm} V leaves no room for the cascodes "
                              f"between {x1:.2f} V and {y:.2f} V at VDD = {vdd} V")

    cascode = lookup.design(nfet, 1.0, vcm - x1, x1, choices["cascode_gm_id"])
    pcascode = lookup.design(pfet, 1.0, y - vcm, vdd - y, choices["pcascode_gm_id"])
    best = None
    reasons = []
    for l1 in kit.LENGTHS:
        top = lookup.peak(nfet, l1, choices["input_vds"], tail)
        for gm_id1 in np.arange(6.0, top - 0.3, 0.5):
            try:
                input_point = lookup.design(nfet, l1, choices["input_vds"], tail, gm_id1)
            except lookup.RangeError:
                continue
            current, cin, cl_eff = 1e-6, 0.0, requirement["cl"]
            for _ in range(6):
                width1 = current / input_point["id_w"]
                cin = width1 * input_point["cgg_w"]
                beta, network = feedback_factor(requirement, cin)
                width2 = current / cascode["id_w"]
                width3 = current / pcascode["id_w"]
                cl_eff = (requirement["cl"] + network + requirement["sense_cap"] +
                          requirement["refresh_cap"] + width2 * cascode["cdd_w"] +
                          width3 * pcascode["cdd_w"])
                tau, slewing = time_constant(requirement, gm_id1, beta, 2 * current, cl_eff)
                if tau is None:
                    break
                current = cl_eff / (beta * tau) / gm_id1
            if tau is None:
                reasons.append(f"slewing takes {slewing * 1e9:.0f} ns")
                continue
            gm1 = current * gm_id1
            crossover = beta * gm1 / cl_eff
            cx = width1 * input_point["cdd_w"] + width2 * (cascode["cgs_w"] + cascode["cdd_w"] -
                                                           cascode["cgd_w"])
            pole = width2 * (cascode["gm_w"] + cascode["gmb_w"]) / cx
            if pole < choices["pole_ratio"] * crossover:
                reasons.append(f"non-dominant pole {pole / crossover:.1f} times the crossover "
                               f"at L = {l1:g} um, gm/ID {gm_id1:g}")
                continue
            total = 2 * current + bias_estimate(current, requirement)
            candidate = {"l1": l1, "gm_id1": float(gm_id1), "current": current, "total": total,
                         "beta": beta, "cl_eff": cl_eff, "tau": tau, "slewing": slewing}
            if best is None or total < best["total"]:
                best = candidate
    if best is None:
        slewing = [reason for reason in reasons if reason.startswith("slewing")]
        if slewing:
            raise InfeasibleError(f"settling time: {requirement['settling_time'] * 1e9:.0f} ns "
                                  f"is too short, {slewing[0]}")
        raise InfeasibleError("settling time: no input pair keeps the non-dominant pole above "
                              f"{choices['pole_ratio']:g} times the crossover "
                              f"({reasons[-1] if reasons else 'no gm/ID on the grid'})")
    if best["total"] > requirement["budget"]:
        raise InfeasibleError(f"current budget: the OTA needs at least "
                              f"{best['total'] * 1e6:.1f} uA for its settling, the budget is "
                              f"{requirement['budget'] * 1e6:.1f} uA")
    return best


def bias_estimate(current, requirement):
    """Feed, VCMI, VCN and VCP branches at about one mirror unit each, and a replica of
    a quarter of the OTA."""
    unit = requirement["ibias"] / requirement["choices"]["ibias_fingers"]
    return 4 * unit + current / 2


def size(requirement, folder=tables.DEFAULT_FOLDER):
    """Sizes the OTA and returns its design: devices, bias, passives and predictions."""
    open_table = Tables(folder)
    core = size_core(requirement, open_table)
    design = build(requirement, core, open_table)
    design["lengths"] = choose_lengths(requirement, design, open_table)
    design = build(requirement, core, open_table, design["lengths"])
    design["predictions"] = {corner: predict(design, corner, open_table)
                             for corner in kit.CORNERS}
    check(design)
    return design


def device(model, width_or_fingers, length, role, fingers_given=False, finger=FINGER):
    count = width_or_fingers if fingers_given else fingers(width_or_fingers)
    return {"model": model, "nf": int(count), "finger": finger, "w": round(count * finger, 3),
            "l": float(length), "role": role}


def build(requirement, core, open_table, lengths=None):
    """Widths of every device at the sizing corner for the given lengths."""
    choices, nfet, pfet, vdd, tail, x1, y, vcm = design_point(requirement, open_table)
    lengths = lengths or {"l2": 1.0, "l3": 1.0, "l4": 1.0}
    l1, l2, l3, l4 = core["l1"], lengths["l2"], lengths["l3"], lengths["l4"]
    lt = choices["tail_length"]
    current = core["current"]
    devices = {}

    # core
    input_point = lookup.design(nfet, l1, choices["input_vds"], tail, core["gm_id1"])
    cascode = lookup.design(nfet, l2, vcm - x1, x1, choices["cascode_gm_id"])
    pcascode = lookup.design(pfet, l3, y - vcm, vdd - y, choices["pcascode_gm_id"])
    load = lookup.design(pfet, l4, choices["load_vsd"], 0.0, choices["load_gm_id"])

    # Mirror units: IBIAS splits over the fingers of its diode, and every NMOS
    # mirror finger carries one unit. The VBP diode is one finger fed by enough
    # NMOS fingers to run the PMOS load at its design current density.
    unit = requirement["ibias"] / choices["ibias_fingers"]
    devices["MB1"] = device(NFET, int(choices["ibias_fingers"]), lt, "IBIAS diode", True)
    feed_fingers = max(1, round(FINGER * load["id_w"] / unit))
    devices["MB2"] = device(NFET, feed_fingers, lt, "VBP feed", True)
    devices["MB3"] = device(PFET, 1, l4, "VBP diode", True)
    punit = feed_fingers * unit
    # matched pairs take even finger counts, so that one ABBA row is common centroid
    devices["M4"] = device(PFET, even(current / punit), l4, "PMOS load", True)
    current = devices["M4"]["nf"] * punit
    devices["M1"] = device(NFET, even(current / input_point["id_w"] / FINGER), l1, "input pair",
                           True)
    devices["M2"] = device(NFET, even(current / cascode["id_w"] / FINGER), l2, "NMOS cascode",
                           True)
    devices["M3"] = device(PFET, even(current / pcascode["id_w"] / FINGER), l3, "PMOS cascode",
                           True)

    # split tail: the fixed part mirrors IBIAS, the CMFB sense device takes the rest
    sense = sense_point(nfet, lt, tail, choices)
    sense_fingers = max(1, (2 * current - round(current / unit) * unit) / sense["id_w"] / FINGER)

    # VCMI: a replica input device on a resistor that holds the tail voltage
    feed, diode = matched_branch(current / devices["M1"]["w"], punit)
    devices["MV1"] = device(PFET, feed, l4, "VCMI feed", True)
    devices["MV2"] = device(NFET, diode, l1, "VCMI replica input", True)
    vcmi_current = feed * punit

    # VCN: a cascode replica diode on a resistor that holds the cascode node
    feed, diode = matched_branch(current / devices["M2"]["w"], punit)
    devices["MN1"] = device(PFET, feed, l4, "VCN feed", True)
    devices["MN2"] = device(NFET, diode, l2, "VCN diode", True)
    vcn_current = feed * punit

    # VCP: a PMOS cascode replica diode under a resistor from VDD
    feed, diode = matched_branch(current / devices["M3"]["w"], unit)
    devices["MP1"] = device(NFET, feed, lt, "VCP sink", True)
    devices["MP2"] = device(PFET, diode, l3, "VCP diode", True)
    vcp_current = feed * unit
    feed_current = punit

    # The VBREF half circuit is the OTA scaled by 1/ratio in every branch, so that
    # IBIAS and VBP errors move VBREF and the needed sense voltage alike. We take
    # the largest ratio whose predicted output common-mode sigma meets its budget.
    options = []
    for ratio in REPLICA_RATIOS:
        if (2 * devices["M4"]["nf"]) % ratio or current / unit < ratio / 2:
            continue
        trial = dict(devices)
        trial["M5"] = device(NFET, ratio * max(1, round(current / unit / ratio)), lt, "fixed tail",
                             True)
        trial["M6"] = device(NFET, ratio * max(1, round(sense_fingers / ratio)), lt, "CMFB sense",
                             True)
        counts = {"M4R": 2 * devices["M4"]["nf"] // ratio, "M5R": trial["M5"]["nf"] // ratio,
                  "M6R": trial["M6"]["nf"] // ratio}
        for name in ("M1", "M2", "M3"):
            counts[name + "R"] = max(1, round(2 * devices[name]["nf"] / ratio))
        roles = {"M1R": "input", "M2R": "NMOS cascode", "M3R": "PMOS cascode",
                 "M4R": "PMOS load", "M5R": "fixed tail", "M6R": "sense"}
        for name, count in counts.items():
            trial[name] = device(trial[name[:-1]]["model"], count, trial[name[:-1]]["l"],
                                 f"VBREF replica {roles[name]}", True)
        sigma = ocm_sigma(trial, current, unit, tail, nfet, pfet, choices, open_table.folder)
        options.append((sigma, ratio, trial))
        if sigma <= requirement["ocm_sigma"]:
            break
    if not options:
        raise InfeasibleError("output common mode: no replica ratio divides the load fingers")
    # the loop stops at the first ratio within budget; failing that, the least sigma
    met = [option for option in options if option[0] <= requirement["ocm_sigma"]]
    sigma, ratio, devices = met[0] if met else min(options, key=lambda option: option[0])
    replica_current = 2 * current / ratio
    mismatch = {"ocm_sigma": sigma, "replica_ratio": ratio,
                "options": {option[1]: option[0] for option in options}}

    # CMFB switches and clock inverters. Each switch is one finger of the least
    # width, because the charge it leaves on Cr reaches the output common mode
    # one to one, and a few kOhm are plenty for 50 fF.
    ls, ws = choices["switch_length"], choices["switch_width"]
    for name, role in (("S1T", "P1 switch to VCM"), ("S2T", "P2 switch to the output")):
        devices[name + "N"] = device(NFET, 1, ls, role + ", NMOS", True, ws)
        devices[name + "P"] = device(PFET, 1, ls, role + ", PMOS", True, ws)
    devices["S1B"] = device(NFET, 1, ls, "P1 switch to VBREF", True, ws)
    devices["S2B"] = device(NFET, 1, ls, "P2 switch to the CMFB node", True, ws)
    devices["I1N"] = device(NFET, 1, ls, "P1 inverter", True)
    devices["I1P"] = device(PFET, 1, ls, "P1 inverter", True)
    devices["I2N"] = device(NFET, 1, ls, "P2 inverter", True)
    devices["I2P"] = device(PFET, 1, ls, "P2 inverter", True)

    # The replica diodes run a little off the density of the devices they copy,
    # because both sides are whole fingers, so each resistor also takes up the
    # VGS difference at the sizing corner.
    replica_vgs = solve_diode(nfet, l1, tail, vcmi_current, devices["MV2"]["w"])["vgs"]
    vcn_vgs = solve_diode(nfet, l2, x1, vcn_current, devices["MN2"]["w"])["vgs"]
    vcp_vsg = solve_diode(pfet, l3, choices["load_vsd"], vcp_current, devices["MP2"]["w"])["vgs"]
    input_vgs = lookup.corner(nfet, l1, choices["input_vds"], tail,
                              current / devices["M1"]["w"])["vgs"]
    cascode_vgs = lookup.corner(nfet, l2, vcm - x1, x1, current / devices["M2"]["w"])["vgs"]
    pcascode_vsg = lookup.corner(pfet, l3, y - vcm, vdd - y, current / devices["M3"]["w"])["vgs"]
    resistors = {
        "RT": {"resistance": (tail + input_vgs - replica_vgs) / vcmi_current,
               "role": "VCMI replica tail"},
        "RN": {"resistance": (x1 + cascode_vgs - vcn_vgs) / vcn_current,
               "role": "VCN cascode node"},
        "RP": {"resistance": (choices["load_vsd"] + pcascode_vsg - vcp_vsg) / vcp_current,
               "role": "VCP load drop"},
    }
    for resistor in resistors.values():
        resistor["segments"], resistor["l"] = resistor_segments(resistor["resistance"])
        resistor["resistance"] = resistor["segments"] * resistor["l"] * RESISTANCE_PER_UM

    # VCMI feeds the VBREF replica, and the stage's summing-node reset leaves its
    # charge there a few ns before the CMFB samples VBREF, so VCMI gets a capacitor.
    capacitors = {"CC": mim(requirement["sense_cap"], "CMFB sense"),
                  "CR": mim(requirement["refresh_cap"], "CMFB refresh"),
                  "CV": mim(choices["vcmi_cap"], "VCMI hold")}
    # one dummy finger at each end of the rows of matched devices, tied to its rail
    dummies = {group: 2 for group in DUMMY_GROUPS}
    return {"name": requirement["name"], "requirement": requirement, "core": core,
            "lengths": lengths, "devices": devices, "resistors": resistors,
            "capacitors": capacitors, "dummies": dummies, "mismatch": mismatch,
            "bias_currents": {"vbp_feed": feed_current, "vcmi": vcmi_current,
                              "vcn": vcn_current, "vcp": vcp_current, "replica": replica_current}}


def ocm_terms(devices, current, unit, tail, nfet, pfet, choices, folder):
    """Weight (V/V) and threshold sigma (V) of each device in the output common mode.

    The sense devices pass their threshold to the output one to one. The fixed
    tails and the loads pass theirs through gm over the gm of the sense device
    of their own half: the OTA's for M5, M4A and M4B, the replica's for M5R and
    M4R. The replica is the OTA scaled down, so its gm ratios are the OTA's, and
    its one load carries the whole of its tail.
    """
    def sigma_vth(name):
        spec = devices[name]
        coefficient = tables.pelgrom(spec["model"], spec["l"], folder) / math.sqrt(2)
        return coefficient * 1e-3 / math.sqrt(spec["w"] * spec["l"])

    def gm(table, name, vds, device_current):
        spec = devices[name]
        return lookup.corner(table, spec["l"], vds, 0.0, device_current / spec["w"])["gm_w"] \
            * spec["w"]

    fixed = devices["M5"]["nf"] * unit
    gm6 = gm(nfet, "M6", tail, 2 * current - fixed)
    gm5 = gm(nfet, "M5", tail, fixed)
    gm4 = gm(pfet, "M4", choices["load_vsd"], current)
    weights = {"M6": 1.0, "M5": gm5 / gm6, "M4A": gm4 / gm6, "M4B": gm4 / gm6,
               "M6R": 1.0, "M5R": gm5 / gm6, "M4R": 2 * gm4 / gm6}
    return {name: (weight, sigma_vth(name[:2] if name in ("M4A", "M4B") else name))
            for name, weight in weights.items()}


def ocm_sigma(*arguments):
    """Output common-mode sigma (V) from the threshold mismatch of the CMFB path."""
    terms = ocm_terms(*arguments)
    return math.sqrt(sum((weight * sigma) ** 2 for weight, sigma in terms.values()))


def sense_point(nfet, length, tail, choices):
    """The CMFB sense device at its gm/ID, or higher where its vdsat would crowd the tail.

    The sense device runs at low gm/ID for matching, but its vdsat must leave twice
    the saturation margin under the tail voltage, because the other corners move it.
    """
    gm_id = choices["sense_gm_id"]
    top = lookup.peak(nfet, length, tail, 0.0)
    while True:
        point = lookup.design(nfet, length, tail, 0.0, gm_id)
        if point["vdsat"] <= tail - 2 * choices["saturation_margin"] or gm_id + 1 > top:
            return point
        gm_id += 1


def mim(capacitance, role):
    """A square cap_mim_m3_1 of the given capacitance (2 fF/um2 and 0.15 um of edge)."""
    side = math.sqrt(capacitance / 2e-15) - 0.15
    return {"w": round(max(side, 2.0), 2), "l": round(max(side, 2.0), 2),
            "capacitance": capacitance, "role": role}


def mirror_unit(requirement, pfet, l4):
    """Current of one PMOS load finger: NMOS mirror fingers into a one-finger VBP diode."""
    choices = requirement["choices"]
    unit = requirement["ibias"] / choices["ibias_fingers"]
    load = lookup.design(pfet, l4, choices["load_vsd"], 0.0, choices["load_gm_id"])
    return max(1, round(FINGER * load["id_w"] / unit)) * unit


def choose_lengths(requirement, design, open_table):
    """Cascode and load lengths that meet the gain row at every corner.

    The load length sets the current of one load finger, so we try the options
    in the order of the current they round up to, then of total length.
    """
    target = requirement["gain_db"] + requirement["choices"]["gain_margin_db"]
    pfet = open_table(PFET, requirement["sizing_corner"])
    current = design["core"]["current"]
    rounded = {}
    for l4 in kit.LENGTHS:
        try:
            unit = mirror_unit(requirement, pfet, l4)
        except lookup.RangeError:
            continue
        # both halves, and about four branches of one load finger each
        rounded[l4] = round(2 * even(current / unit) * unit + 4 * unit, 12)
    options = [(l2, l3, l4) for l2 in kit.LENGTHS for l3 in kit.LENGTHS for l4 in rounded]
    options.sort(key=lambda option: (rounded[option[2]], sum(option), option))
    longest = max(kit.LENGTHS)
    options.insert(0, (longest, longest, longest))
    worst_seen = -math.inf
    for l2, l3, l4 in options:
        lengths = {"l2": l2, "l3": l3, "l4": l4}
        try:
            trial = build(requirement, design["core"], open_table, lengths)
            gains = [predict(trial, corner, open_table, small_signal_only=True)["dc_gain_db"]
                     for corner in kit.CORNERS]
        except lookup.RangeError:
            continue
        worst = min(gains)
        worst_seen = max(worst_seen, worst)
        if (l2, l3, l4) == (longest, longest, longest) and worst < target:
            break
        if worst >= target and (l2, l3, l4) != (longest, longest, longest):
            return lengths
    raise InfeasibleError(f"DC gain: at most {worst_seen:.1f} dB at the worst corner with every "
                          f"length on the grid, {requirement['gain_db']:g} dB and a sizing "
                          f"margin of {requirement['choices']['gain_margin_db']:g} dB needed")


def predict(design, corner, open_table, small_signal_only=False):
    """Operating point and small-signal figures at a corner, from the fixed sizes."""
    requirement = design["requirement"]
    choices = requirement["choices"]
    devices = design["devices"]
    nfet, pfet = open_table(NFET, corner), open_table(PFET, corner)
    vdd = requirement["vdd"][VDD_OF_CORNER[corner]]
    vcm = requirement["vcm"]
    r = {name: resistor["resistance"] for name, resistor in design["resistors"].items()}

    def w(name):
        return devices[name]["w"]

    def l(name):
        return devices[name]["l"]

    # mirrors from IBIAS
    vbn = solve_diode(nfet, l("MB1"), 0.0, requirement["ibias"], w("MB1"))["vgs"]
    vbp = 1.0
    for _ in range(6):
        feed_current, _ = mirrored(nfet, l("MB2"), vdd - vbp, 0.0, vbn, w("MB2"))
        vbp = solve_diode(pfet, l("MB3"), 0.0, feed_current, w("MB3"), vbp)["vgs"]

    # bias branches
    vcmi, vcn, vcp = 1.3, 1.6, vdd - 1.4
    for _ in range(6):
        vcmi_current, _ = mirrored(pfet, l("MV1"), vdd - vcmi, 0.0, vbp, w("MV1"))
        tail_v = vcmi_current * r["RT"]
        vcmi = tail_v + solve_diode(nfet, l("MV2"), tail_v, vcmi_current, w("MV2"), vcmi - tail_v)["vgs"]
        vcn_current, _ = mirrored(pfet, l("MN1"), vdd - vcn, 0.0, vbp, w("MN1"))
        node = vcn_current * r["RN"]
        vcn = node + solve_diode(nfet, l("MN2"), node, vcn_current, w("MN2"), vcn - node)["vgs"]
        vcp_current, _ = mirrored(nfet, l("MP1"), vcp, 0.0, vbn, w("MP1"))
        drop = vcp_current * r["RP"]
        vcp = vdd - drop - solve_diode(pfet, l("MP2"), drop, vcp_current, w("MP2"),
                                       vdd - drop - vcp)["vgs"]

    # core: the loads set the current, the CMFB trims the sense device to match
    x1, y, tail = choices["tail_vds"] + choices["input_vds"], vdd - choices["load_vsd"], 0.3
    for _ in range(8):
        current, m4 = mirrored(pfet, l("M4"), vdd - y, 0.0, vbp, w("M4"))
        m1 = lookup.corner(nfet, l("M1"), x1 - tail, tail, current / w("M1"))
        tail = vcmi - m1["vgs"]
        m2 = lookup.corner(nfet, l("M2"), vcm - x1, x1, current / w("M2"))
        x1 = vcn - m2["vgs"]
        m3 = lookup.corner(pfet, l("M3"), y - vcm, vdd - y, current / w("M3"))
        y = vcp + m3["vgs"]
    fixed_current, m5 = mirrored(nfet, l("M5"), tail, 0.0, vbn, w("M5"))
    sense_current = 2 * current - fixed_current
    if sense_current <= 0:
        raise InfeasibleError(f"CMFB: at {corner} the fixed tail carries "
                              f"{fixed_current * 1e6:.2f} uA, more than the loads' "
                              f"{2 * current * 1e6:.2f} uA")
    m6 = lookup.corner(nfet, l("M6"), tail, 0.0, sense_current / w("M6"))

    # VBREF replica half circuit, whose error reaches the output common mode one to one
    ry, vbref, rtail = y, m6["vgs"], tail
    for _ in range(8):
        replica_current, _ = mirrored(pfet, l("M4R"), vdd - ry, 0.0, vbp, w("M4R"))
        ry = vcp + lookup.corner(pfet, l("M3R"), ry - vbref, vdd - ry,
                                 replica_current / w("M3R"))["vgs"]
        rtail = vcmi - lookup.corner(nfet, l("M1R"), 0.4, rtail,
                                     replica_current / w("M1R"))["vgs"]
        replica_fixed, _ = mirrored(nfet, l("M5R"), rtail, 0.0, vbn, w("M5R"))
        if replica_current <= replica_fixed:
            raise InfeasibleError(f"CMFB: at {corner} the replica's fixed tail carries all of "
                                  f"its {replica_current * 1e6:.2f} uA")
        vbref = lookup.corner(nfet, l("M6R"), rtail, 0.0,
                              (replica_current - replica_fixed) / w("M6R"))["vgs"]

    # small signal
    gm1 = m1["gm_w"] * w("M1")
    ro = {name: 1 / (point["gds_w"] * w(name)) for name, point in
          (("M1", m1), ("M2", m2), ("M3", m3), ("M4", m4))}
    rn = ro["M1"] + ro["M2"] + (m2["gm_w"] + m2["gmb_w"]) * w("M2") * ro["M1"] * ro["M2"]
    rp = ro["M4"] + ro["M3"] + (m3["gm_w"] + m3["gmb_w"]) * w("M3") * ro["M3"] * ro["M4"]
    impact = m2["gsub_w"] * w("M2") + m3["gsub_w"] * w("M3")
    rout = 1 / (1 / rn + 1 / rp + impact)
    gain = gm1 * rout
    result = {"corner": corner, "vdd": vdd, "gm1": gm1, "dc_gain": gain,
              "dc_gain_db": 20 * math.log10(gain)}
    if small_signal_only:
        return result

    cin = w("M1") * m1["cgg_w"]
    beta, network = feedback_factor(requirement, cin)
    cout = w("M2") * m2["cdd_w"] + w("M3") * m3["cdd_w"]
    cl_eff = (requirement["cl"] + network + requirement["sense_cap"] +
              requirement["refresh_cap"] + cout)
    gbw = gm1 / (2 * math.pi * cl_eff)
    cx = w("M1") * m1["cdd_w"] + w("M2") * (m2["cgs_w"] + m2["cdd_w"] - m2["cgd_w"])
    p1 = 1 / (rout * cl_eff)
    p2 = (m2["gm_w"] + m2["gmb_w"]) * w("M2") / cx

    def loop(omega):
        return beta * gain / math.sqrt((1 + (omega / p1) ** 2) * (1 + (omega / p2) ** 2))

    low, high = p1, 100 * p2
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if loop(middle) > 1 else (low, middle)
    crossover = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(crossover / p1) + math.atan(crossover / p2))

    result.update({
        "gbw_hz": gbw, "phase_margin_deg": margin, "beta": beta, "cin": cin,
        "cl_eff": cl_eff, "p2_hz": p2 / (2 * math.pi), "crossover_hz": crossover / (2 * math.pi),
        "current": current, "tail_current": 2 * current, "fixed_tail": fixed_current,
        "sense_tail": sense_current,
        "bias_current": feed_current + vcmi_current + vcn_current + vcp_current,
        "replica_current": replica_current,
        "ocm_v": vcm + m6["vgs"] - vbref,
        "nodes": {"vbn": vbn, "vbp": vdd - vbp, "vcmi": vcmi, "vcn": vcn, "vcp": vcp,
                  "tail": tail, "x1": x1, "y": y, "vctrl": m6["vgs"], "vbref": vbref,
                  "replica_tail": rtail},
        "saturation": {
            "M1": x1 - tail - m1["vdsat"], "M2": requirement["swing_low"] - x1 - m2["vdsat"],
            "M3": y - requirement["swing_high"] - m3["vdsat"], "M4": vdd - y - m4["vdsat"],
            "M5": tail - m5["vdsat"], "M6": tail - m6["vdsat"]},
    })
    result["total_current"] = (result["tail_current"] + result["bias_current"] +
                               result["replica_current"])
    return result


def check(design):
    """Stops a design whose devices leave saturation at a swing end or that misses its rows."""
    requirement = design["requirement"]
    margin = requirement["choices"]["saturation_margin"]
    for corner, prediction in design["predictions"].items():
        for name, headroom in prediction["saturation"].items():
            if headroom < margin:
                raise InfeasibleError(f"output swing: {name} ({design['devices'][name]['role']}) "
                                      f"has {headroom * 1e3:.0f} mV above vdsat at {corner}, "
                                      f"{margin * 1e3:.0f} mV needed")
        if prediction["dc_gain_db"] < requirement["gain_db"]:
            raise InfeasibleError(f"DC gain: {prediction['dc_gain_db']:.1f} dB at {corner}, "
                                  f"{requirement['gain_db']:g} dB needed")
    sizing = design["predictions"][requirement["sizing_corner"]]
    if sizing["total_current"] > requirement["budget"]:
        raise InfeasibleError(f"current budget: {sizing['total_current'] * 1e6:.1f} uA at "
                              f"{requirement['sizing_corner']}, the budget is "
                              f"{requirement['budget'] * 1e6:.1f} uA")


# circuit
PORTS = [("VDD", "inout"), ("VSS", "inout"), ("IBIAS", "in"), ("INP", "in"), ("INN", "in"),
         ("P1", "in"), ("P2", "in"), ("VCM", "in"), ("CMFB", "inout"), ("VCMI", "out"),
         ("OUTP", "out"), ("OUTN", "out")]


def circuit(design):
    """Instances of the OTA cell, each device as one kit instance with its fingers."""
    from .schematic import Instance

    devices = design["devices"]
    instances = []

    def mos(name, kind, drain, gate, source, body=None):
        instances.extend(finger_instances(name, devices[kind], drain, gate, source, body))

    # core: side A carries INP and drives OUTN, side B carries INN and drives OUTP
    for side, gate, output in (("A", "INP", "OUTN"), ("B", "INN", "OUTP")):
        mos(f"M1{side}", "M1", f"X{side}", gate, "TAIL")
        mos(f"M2{side}", "M2", output, "VCN", f"X{side}")
        mos(f"M3{side}", "M3", output, "VCP", f"Y{side}")
        mos(f"M4{side}", "M4", f"Y{side}", "VBP", "VDD")
    mos("M5", "M5", "TAIL", "IBIAS", "VSS")
    mos("M6", "M6", "TAIL", "CMFB", "VSS")

    # bias
    mos("MB1", "MB1", "IBIAS", "IBIAS", "VSS")
    mos("MB2", "MB2", "VBP", "IBIAS", "VSS")
    mos("MB3", "MB3", "VBP", "VBP", "VDD")
    mos("MV1", "MV1", "VCMI", "VBP", "VDD")
    mos("MV2", "MV2", "VCMI", "VCMI", "NRT")
    mos("MN1", "MN1", "VCN", "VBP", "VDD")
    mos("MN2", "MN2", "VCN", "VCN", "NRN")
    mos("MP1", "MP1", "VCP", "IBIAS", "VSS")
    mos("MP2", "MP2", "VCP", "VCP", "NRP")
    for name, top, bottom in (("RT", "NRT", "VSS"), ("RN", "NRN", "VSS"), ("RP", "VDD", "NRP")):
        instances.extend(resistor_chain(f"X{name}", design["resistors"][name], top, bottom, name))

    # VBREF replica half circuit
    mos("M4R", "M4R", "RY", "VBP", "VDD")
    mos("M3R", "M3R", "VBREF", "VCP", "RY")
    mos("M2R", "M2R", "VBREF", "VCN", "RX")
    mos("M1R", "M1R", "RX", "VCMI", "RTAIL")
    mos("M5R", "M5R", "RTAIL", "IBIAS", "VSS")
    mos("M6R", "M6R", "RTAIL", "VBREF", "VSS")

    # VCMI hold capacitor
    cap = design["capacitors"]["CV"]
    instances.append(Instance("XCV", "cap_mim_m3_1", {"c0": "VCMI", "c1": "VSS"},
                              {"W": cap["w"], "L": cap["l"], "MF": 1}))

    # switched-capacitor CMFB: Cr sits between VCM and VBREF in P1 and beside Cc in P2
    for side, output in (("A", "OUTN"), ("B", "OUTP")):
        for name, key in (("CC", "CC"), ("CR", "CR")):
            cap = design["capacitors"][key]
            top = "CMFB" if name == "CC" else f"CR{side}_B"
            bottom = output if name == "CC" else f"CR{side}_T"
            instances.append(Instance(f"X{name}{side}", "cap_mim_m3_1", {"c0": top, "c1": bottom},
                                      {"W": cap["w"], "L": cap["l"], "MF": 1}))
        mos(f"S1TN{side}", "S1TN", f"CR{side}_T", "P1", "VCM")
        mos(f"S1TP{side}", "S1TP", f"CR{side}_T", "P1B", "VCM")
        mos(f"S1B{side}", "S1B", f"CR{side}_B", "P1", "VBREF")
        mos(f"S2TN{side}", "S2TN", f"CR{side}_T", "P2", output)
        mos(f"S2TP{side}", "S2TP", f"CR{side}_T", "P2B", output)
        mos(f"S2B{side}", "S2B", f"CR{side}_B", "P2", "CMFB")
    mos("I1N", "I1N", "P1B", "P1", "VSS")
    mos("I1P", "I1P", "P1B", "P1", "VDD")
    mos("I2N", "I2N", "P2B", "P2", "VSS")
    mos("I2P", "I2P", "P2B", "P2", "VDD")

    return instances + dummy_instances(design)


def finger_instances(name, spec, drain, gate, source, body=None):
    """One kit instance per finger of a device."""
    from .schematic import Instance

    body = body or ("VSS" if spec["model"] == NFET else "VDD")
    # The kit bins its models by the whole W of an instance, so each finger is
    # its own instance of the 2 um device that the tables were swept at. The
    # kit's m= would do for the currents, but its mismatch then draws one
    # threshold for all fingers (the LVS netlist passes no mult), where the
    # layout's fingers each get their own.
    return [Instance(f"X{name}_{finger + 1}" if spec["nf"] > 1 else f"X{name}", spec["model"],
                     {"D": drain, "G": gate, "S": source, "B": body},
                     {"W": spec["finger"], "L": spec["l"], "nf": 1, "mult": 1})
            for finger in range(spec["nf"])]


def resistor_chain(label, resistor, top, bottom, inner):
    """res_xhigh_po_0p69 segments in series from top to bottom, inner nodes INNER_k."""
    from .schematic import Instance

    nets = [top] + [f"{inner}_{k}" for k in range(1, resistor["segments"])] + [bottom]
    return [Instance(f"{label}{k + 1}", "res_xhigh_po_0p69",
                     {"P": nets[k], "M": nets[k + 1], "B": "VSS"},
                     {"L": resistor["l"], "mult": 1})
            for k in range(resistor["segments"])]


def dummy_instances(design):
    """Dummy fingers of the matched rows, every terminal on the rail."""
    from .schematic import Instance

    instances = []
    for group, count in design["dummies"].items():
        spec = design["devices"][group]
        rail = "VSS" if spec["model"] == NFET else "VDD"
        for k in range(count):
            instances.append(Instance(f"XD{group}_{k + 1}", spec["model"],
                                      {"D": rail, "G": rail, "S": rail, "B": rail},
                                      {"W": spec["finger"], "L": spec["l"], "nf": 1, "mult": 1}))
    return instances


# outputs
def plain(value):
    if isinstance(value, dict):
        return {key: plain(item) for key, item in value.items()}
    if isinstance(value, (list, tuple)):
        return [plain(item) for item in value]
    if isinstance(value, (np.floating, float)):
        return float(f"{float(value):.6g}")
    if isinstance(value, np.integer):
        return int(value)
    return value


def parameters(design):
    requirement = dict(design["requirement"])
    return plain({
        "generator": f"reigm size {requirement.pop('path')}",
        "name": design["name"], "sizing_corner": requirement["sizing_corner"],
        "requirement": requirement, "core": design["core"], "lengths": design["lengths"],
        "devices": design["devices"], "resistors": design["resistors"],
        "capacitors": design["capacitors"], "dummies": design["dummies"],
        "mismatch": design["mismatch"], "bias_currents": design["bias_currents"],
        "predictions": design["predictions"],
    })


def write(design, params_path, schematic_path):
    """Writes the parameter file, then the schematic and its symbol from it."""
    return write_files(parameters(design), params_path, schematic_path, write_schematic)


def write_files(record, params_path, schematic_path, schematic_writer):
    """Writes the parameter file, schematic and symbol together, or none of them."""
    import tempfile

    from . import schematic

    params_path, schematic_path = Path(params_path), Path(schematic_path)
    symbol_path = schematic_path.with_suffix(".sym")
    outputs = (params_path, schematic_path, symbol_path)
    schematic.check_outputs(record["name"], schematic_path, params_path)
    schematic.check_writable(outputs)

    # The schematic writer reads its parameter file, so all three files are drawn
    # under their own names in a scratch folder first and placed from there. The
    # folder sits beside the outputs, not in the process's temporary folder, which
    # threads share and a test may move.
    folder = schematic_path.parent
    while not folder.exists() and folder != folder.parent:
        folder = folder.parent
    with tempfile.TemporaryDirectory(prefix=".reigm-", dir=folder) as scratch:
        scratch = Path(scratch)
        (scratch / params_path.name).write_text(json.dumps(record, indent=1) + "\n")
        schematic_writer(scratch / params_path.name, scratch / schematic_path.name)
        schematic.place({path: (scratch / path.name).read_text() for path in outputs})
    return params_path, schematic_path


def write_schematic(params_path, schematic_path):
    """The schematic and symbol of a parameter file, the one source of schematic and layout."""
    from . import schematic

    return schematic.write_cell(params_path, schematic_path, PORTS, circuit, RequirementError)
