"""ngspice runs of a sized comparator against its predictions: preamplifier gain and
time constant (.op and .ac), decision time and charge (transient), offset (Monte Carlo)."""
import math
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import comparator, kit, spice
from .verify import printed, xschem_netlist

# figure: (prediction key, unit, tolerance). The linear figures are held to 15%;
# decision time and charge come from a large-signal model and are held to 30%,
# and so is the offset sigma, because a 30-sample estimate scatters by about 13%.
FIGURES = {
    "preamp_gain": ("preamp_gain", "V/V", 0.15),
    "preamp_tau": ("preamp_tau", "s", 0.15),
    "divider_gain": ("divider", "V/V", 0.15),
    "tail_current": ("tail_current", "A", 0.15),
    "decision_time": ("decision_time", "s", 0.30),
    "conversion_charge": ("conversion_charge", "C", 0.30),
    "offset_sigma": ("offset_sigma", "V", 0.30),
}
SAMPLES = 30
FIRST_SEED = 1
STEPS = 10
SPAN = 0.06        # V, the bisection starts from plus and minus this input
PERIOD = 40        # ns, one conversion of the bench
P1E_FALLS = 8      # ns
P1_FALLS = 10      # ns
PLATES_MOVE = 11   # ns
DECISION_LEAD = 160  # ns


def deck(design, netlist, corner, mode, section=None, seed=None, extracted=False, center=0.0,
         steady=False):
    # The decision run holds the offset storage 160 ns longer in each conversion,
    # because the first decision kicks the preamplifier outputs and an 8 ns P1E
    # leaves part of that kick, a millivolt or more, on the second. A steady trip
    # point decides in the second of two such conversions, after a first one 60 mV
    # below, as the decision run does: the second conversion keeps a millivolt or
    # more of the first (the latch's tail node floats up slowly in reset), so a trip
    # point found from the operating point can lie on the wrong side of 1 mV.
    lead = DECISION_LEAD if mode == "decision" or steady else 0
    requirement = design["requirement"]
    prediction = design["predictions"][corner]
    delay = requirement["plate_to_strobe"] * 1e9
    conversions = 2 if steady else 1

    # A bisection step ends twice the decision budget after its last strobe, not
    # at the end of the period: OUT is held by then and the rest is reset.
    strobe = PLATES_MOVE + lead + delay
    finish = min(conversions * (PERIOD + lead),
                 math.ceil((conversions - 1) * (PERIOD + lead) + strobe +
                           2 * requirement["decision"] * 1e9 + 2))
    return spice.render(
        "comparator_verify.sp.j2", cell=design["name"], mode=mode, corner=corner,
        section=section or corner, seed=seed, temperature=kit.CORNERS[corner],
        vdd=prediction["vdd"], vcm=requirement["vcm"], ibias=requirement["ibias"],
        bias_fingers=requirement["ibias_fingers"], bias_length=design["devices"]["M5"]["l"],
        finger=design["devices"]["M5"]["finger"], nmos=kit.model_name(comparator.NFET),
        tail_fingers=design["devices"]["M5"]["nf"],
        tail=None if extracted else ("xm5_1" if design["devices"]["M5"]["nf"] > 1 else "xm5"),
        library=kit.fast_library(), netlist=netlist, input=requirement["input"],
        period=PERIOD + lead, p1e=P1E_FALLS + lead, p1=P1_FALLS + lead, sw=PLATES_MOVE + lead,
        strobe=round(strobe, 3), delay=round(delay, 3), span=SPAN, steps=STEPS,
        center=center, conversions=conversions, finish=finish)


def netlist_of(schematic, folder, root="."):
    return xschem_netlist(schematic, Path(folder) / "netlist", root)


def simulate(design, schematic, corner, folder, root="."):
    """Linear figures from .op and .ac, decision time and charge from a transient."""
    folder = Path(folder)
    netlist = netlist_of(schematic, folder, root)
    log = spice.run(deck(design, netlist, corner, "ac"), folder / "ac")
    values = printed(log, ["tail", "preamp_out", "tail_current", "preamp_gain", "divider_gain",
                           "preamp_tau"])
    center = trip_point(design, netlist, corner, folder / "trip", corner, steady=True)
    log = spice.run(deck(design, netlist, corner, "decision", center=center),
                    folder / "decision")
    values.update(printed(log, ["decision_time", "conversion_charge"]))
    return values


def decision_time(design, netlist, corner, folder):
    """Trip point and decision time of an extracted netlist, whose devices are
    renumbered, so the charge (which reads the tail device) is left out."""
    folder = Path(folder)
    center = trip_point(design, netlist, corner, folder / "trip", corner, steady=True)
    log = spice.run(deck(design, netlist, corner, "decision", extracted=True, center=center),
                    folder / "decision")
    return center, printed(log, ["decision_time"])["decision_time"]


def trip_point(design, netlist, corner, folder, section, seed=None, steady=False):
    """Input at which the decision flips, by a fixed number of bisection steps in one run;
    steady decides in the second of two conversions of the decision run's timing."""
    log = spice.run(deck(design, netlist, corner, "offset", section, seed, steady=steady),
                    folder)
    offset = printed(log, ["offset_mv"])["offset_mv"] * 1e-3
    resolution = 2 * SPAN / 2 ** STEPS
    if abs(offset) > SPAN - resolution:
        raise spice.SimulationError(f"the trip point in {folder} lies at the edge of the "
                                    f"search, {SPAN * 1e3:.0f} mV")
    return offset


def monte_carlo(design, schematic, folder, samples=SAMPLES, jobs=1, root=".", corner="tt",
                progress=None):
    """Trip points of fixed-seed mismatch samples at a corner (its _mm section, temperature
    and supply), and the trip point without mismatch; progress(done, total) follows the runs."""
    kit.corner_check(corner)
    if corner not in design["predictions"]:
        raise kit.KitError(f"{design['name']} has no predictions at {corner}")
    folder = Path(folder)
    netlist = netlist_of(schematic, folder, root)
    seeds = list(range(FIRST_SEED, FIRST_SEED + samples))
    runs = [(corner, folder / "nominal", corner, None)] + \
        [(corner, folder / f"seed{seed}", f"{corner}_mm", seed) for seed in seeds]
    results = [None] * len(runs)
    if jobs == 1:
        for index, run in enumerate(runs):
            results[index] = trip_point(design, netlist, *run)
            if progress:
                progress(index + 1, len(runs))
    else:
        from concurrent.futures import as_completed

        # threads are enough: each run waits on its own ngspice process
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {pool.submit(trip_point, design, netlist, *run): index
                       for index, run in enumerate(runs)}
            for done, future in enumerate(as_completed(futures), 1):
                results[futures[future]] = future.result()
                if progress:
                    progress(done, len(runs))
    systematic, offsets = results[0], results[1:]
    return {"offsets": offsets, "seeds": seeds, "systematic": systematic,
            "offset_mean": statistics.fmean(offsets),
            "offset_sigma": statistics.stdev(offsets)}


def predicted(design, corner, figure):
    prediction = design["predictions"][corner]
    if figure == "conversion_charge":
        return prediction["latch_charge"] + prediction["logic_charge"]
    return prediction[FIGURES[figure][0]]


def compare(design, simulated, corner):
    """Prediction, simulation and relative error of each figure that was simulated."""
    rows = []
    for figure, (_, unit, tolerance) in FIGURES.items():
        if figure not in simulated:
            continue
        expected, measured = predicted(design, corner, figure), simulated[figure]
        if measured == 0:
            raise spice.SimulationError(f"{figure} came out as zero")
        error = expected / measured - 1
        rows.append({"figure": figure, "unit": unit, "predicted": expected,
                     "simulated": measured, "error": error, "tolerance": tolerance,
                     "within": abs(error) <= tolerance})
    return rows


def systematic_check(design, monte):
    """The trip point without mismatch against the systematic offset budget."""
    limit = design["requirement"]["systematic"]
    return {"figure": "systematic_offset", "simulated": monte["systematic"], "limit": limit,
            "within": abs(monte["systematic"]) <= limit}


def report(name, corner, rows, systematic=None):
    lines = [f"{name} at {corner}:",
             f"  {'figure':<20}{'predicted':>13}{'simulated':>13}{'error':>9}{'allowed':>9}"]
    for row in rows:
        mark = "" if row["within"] else "  outside"
        lines.append(f"  {row['figure']:<20}{row['predicted']:>13.5g}{row['simulated']:>13.5g}"
                     f"{row['error'] * 100:>8.1f}%{row['tolerance'] * 100:>8.0f}%{mark}")
    if systematic:
        mark = "" if systematic["within"] else "  outside"
        lines.append(f"  {'systematic_offset':<20}{'':>13}{systematic['simulated']:>13.5g}"
                     f"{'':>9}{systematic['limit']:>9.3g}{mark}")
    return "\n".join(lines)
