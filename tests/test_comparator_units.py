"""Fast checks of the comparator's sizing, its verification helpers and the fast model library."""
import copy
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import pytest

from conftest import ROOT, TABLES
from reigm import comparator, comparator_verify, kit, lookup, ota, schematic, spice, tables
from reigm.verify import printed

STAGE = ROOT / "sizing" / "comparator.toml"
REFUSED = ROOT / "tests" / "cases" / "comparator" / "infeasible"
SEARCH = ROOT / "tests" / "cases" / "comparator" / "search"
INFEASIBLE = {
    "budget_too_small": "current budget",
    "capacitor_too_small": "input capacitor",
    "decision_too_fast": "decision time",
    "offset_out_of_reach": "offset sigma",
}
NFET, PFET = "nfet_g5v0d10v5", "pfet_g5v0d10v5"
HOT = 85.0 + 273.15


@pytest.fixture(scope="module", autouse=True)
def refusals(tmp_path_factory):
    """The refused cases through the command line, started before the first test and
    read by the last ones, because decision_too_fast takes about 40 s."""
    folder = tmp_path_factory.mktemp("refused")
    runs = {name: (subprocess.Popen([sys.executable, "-m", "reigm", "size",
                                     str(REFUSED / f"{name}.toml"), "--tables", str(TABLES),
                                     "--out", str(folder / name)],
                                    cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                    text=True),
                   folder / name)
            for name in INFEASIBLE}
    yield runs
    for run, _ in runs.values():
        if run.poll() is None:
            run.kill()
            run.communicate()


@pytest.fixture(scope="module")
def design(table):
    table(NFET)
    return comparator.size(comparator.read_requirements(STAGE), TABLES)


@pytest.fixture(scope="module")
def fast(tmp_path_factory):
    return kit.fast_library(folder=tmp_path_factory.mktemp("models"))


# requirement files
def broken(tmp_path, text):
    path = tmp_path / "broken.toml"
    path.write_text(text)
    return path


def test_stage_requirement_reads():
    requirement = comparator.read_requirements(STAGE)
    assert requirement["comparators"] == 4
    assert requirement["cin"] == 80e-15
    assert requirement["choices"] == dict(comparator.CHOICES, latch_input_length=2.0,
                                          input_switch_width=0.42)


def test_latch_input_length_is_the_input_pair_only():
    requirement = comparator.read_requirements(STAGE)
    requirement["choices"]["latch_input_length"] = 1.0
    design = comparator.build(requirement, 2, 2, 1.0, 2, 40, 0.5, 80e-15)
    assert design["devices"]["ML1"]["l"] == 1.0
    assert design["devices"]["ML2"]["l"] == design["devices"]["ML3"]["l"] == 0.5


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("[offset]", "[offset"), r"garbled"),
    (lambda text: re.sub(r"\[bias\][^\[]*", "", text), r"\[bias\] is missing"),
    (lambda text: text.replace('name = "comparator"', 'name = "comparator"\nspeed = 3'),
     r"unknown keys speed"),
    (lambda text: text.replace("[bias]\n", "[bias]\nspeed = 3\n"),
     r"\[bias\] has unknown keys speed"),
    (lambda text: text.replace('block = "comparator"', 'block = "ota"'),
     r'block must be "comparator"'),
    (lambda text: text.replace("sigma = 7e-3", 'sigma = "7 mV"'),
     r"sigma = '7 mV' is not a number"),
    (lambda text: text.replace("current = 7.7e-6", "current = -7.7e-6"), r"must be above zero"),
    (lambda text: text.replace("capacitor_max = 80e-15", "capacitor_max = 30e-15"),
     r"capacitor_max is below capacitor"),
    (lambda text: text.replace("comparators = 4", "comparators = 2.5"),
     r"comparators must be a whole number"),
])
def test_broken_requirement_fails(tmp_path, edit, message):
    text = STAGE.read_text()
    assert edit(text) != text
    with pytest.raises(ota.RequirementError, match=message):
        comparator.read_requirements(broken(tmp_path, edit(text)))


def test_missing_requirement_file_fails(tmp_path):
    with pytest.raises(comparator.RequirementError, match="missing"):
        comparator.read_requirements(tmp_path / "none.toml")


# limits
def noise_limit(requirement):
    """Input capacitor whose kT/C sigma at 85 C is exactly its share of the offset budget."""
    allowed = requirement["choices"]["noise_share"] * requirement["sigma"]
    return 2 * comparator.BOLTZMANN * HOT / allowed ** 2


def test_noise_limit_by_hand():
    requirement = comparator.read_requirements(STAGE)
    limit = noise_limit(requirement)
    assert limit == pytest.approx(20.18e-15, rel=1e-3)

    requirement["cin"] = requirement["cin_max"] = 0.99 * limit
    with pytest.raises(ota.InfeasibleError, match="^input capacitor: kT/C noise 0.70 mV"):
        comparator.quiet_capacitors(requirement)
    requirement["cin"] = requirement["cin_max"] = 1.01 * limit
    assert comparator.quiet_capacitors(requirement) == [1.01 * limit]


def test_noisy_capacitors_are_skipped():
    requirement = comparator.read_requirements(SEARCH / "stepped_capacitor.toml")
    assert noise_limit(requirement) == pytest.approx(61.8e-15, rel=1e-3)
    assert comparator.quiet_capacitors(requirement) == pytest.approx([70e-15, 80e-15])

    # the largest of the range is tried even off the 10 fF steps
    requirement["cin_max"] = 65e-15
    assert comparator.quiet_capacitors(requirement) == pytest.approx([65e-15])


def test_search_steps_the_capacitor_up(table):
    table(NFET)
    design = comparator.size(comparator.read_requirements(SEARCH / "stepped_capacitor.toml"),
                             TABLES)
    assert design["capacitors"]["CIN"]["capacitance"] >= 69.5e-15
    assert max(p["offset_sigma"] for p in design["predictions"].values()) <= 0.85 * 4e-3


def test_range_without_a_quiet_capacitor_is_refused():
    requirement = comparator.read_requirements(SEARCH / "noisy_range.toml")
    with pytest.raises(ota.InfeasibleError,
                       match=r"^input capacitor: kT/C noise 0\.41 mV with 60 fF, the largest of "
                             r"40 to 60 fF, is above 0\.1 of the offset budget \(0\.40 mV\), "
                             r"which needs 62 fF or more$"):
        comparator.size(requirement, TABLES)


def test_refusal_names_every_miss(table):
    table(NFET)
    requirement = comparator.read_requirements(SEARCH / "offset_and_current.toml")
    with pytest.raises(ota.InfeasibleError) as refused:
        comparator.size(requirement, TABLES)
    message = str(refused.value)
    assert message.startswith("offset sigma and current budget: the closest comparator ("), message
    assert re.search(r"offset sigma \d\.\d\d mV at (tt|ss|ff) \(3\.40 mV allowed, 0\.85 of "
                     r"4\.00 mV\)", message), message
    assert re.search(r"current \d\.\d\d uA at (tt|ss|ff) \(1\.80 uA allowed per comparator\)",
                     message), message


def slowest(candidate):
    return max(p["decision_time"] for p in candidate["predictions"].values())


def largest_current(candidate):
    return max(p["current"] for p in candidate["predictions"].values())


def test_decision_just_past_the_stage(design):
    requirement = copy.deepcopy(design["requirement"])
    requirement["decision"] = 0.99 * slowest(design)
    try:
        tighter = comparator.size(requirement, TABLES)
    except ota.InfeasibleError as error:
        assert str(error).startswith("decision time"), error
        return
    assert slowest(tighter) <= requirement["decision"]


def test_current_just_past_the_stage(design):
    requirement = copy.deepcopy(design["requirement"])
    requirement["budget"] = 0.99 * largest_current(design) * requirement["comparators"]
    try:
        leaner = comparator.size(requirement, TABLES)
    except ota.InfeasibleError as error:
        assert str(error).startswith("current budget"), error
        return
    assert largest_current(leaner) <= requirement["budget"] / requirement["comparators"]


# worst picks
@pytest.mark.parametrize("sigmas, gains, worst, least", [
    ({"tt": 5e-3, "ss": 4e-3, "ff": 3e-3}, {"tt": 4.0, "ss": 3.5, "ff": 2.5}, "tt", 2.5),
    ({"tt": 3e-3, "ss": 4e-3, "ff": 5e-3}, {"tt": 2.5, "ss": 3.5, "ff": 4.0}, "ff", 2.5),
])
def test_worst_corner_picks_the_largest_offset(monkeypatch, sigmas, gains, worst, least):
    def made_up(design, corner, open_table, offset_only=False):
        return {"corner": corner, "offset_sigma": sigmas[corner], "preamp_gain": gains[corner]}

    monkeypatch.setattr(comparator, "predict", made_up)
    picked = comparator.worst_corner({}, None)
    assert picked["corner"] == worst
    assert picked["offset_sigma"] == sigmas[worst]
    assert picked["least_gain"] == least


def made_up_design(sigmas, gains=None, decisions=None, currents=None):
    """A design predicted at tt and ss, with the stepped_capacitor limits: 3.4 mV of
    offset sigma, a gain of 3, 5 ns and 1.8 uA."""
    values = {"offset_sigma": sigmas, "preamp_gain": gains or (4.0, 4.0),
              "decision_time": decisions or (1e-9, 1e-9), "current": currents or (1e-6, 1e-6)}
    return {"requirement": {"sigma": 4e-3, "decision": 5e-9,
                            "choices": {"offset_margin": 0.85, "min_gain": 3.0}},
            "predictions": {corner: {"corner": corner,
                                     **{key: pair[index] for key, pair in values.items()}}
                            for index, corner in enumerate(("tt", "ss"))}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_misses_take_the_worst_corner(order):
    def ordered(pair):
        return tuple(pair[index] for index in order)

    design = made_up_design(ordered((3e-3, 4e-3)), ordered((3.5, 2.5)),
                            ordered((4e-9, 6e-9)), ordered((1.7e-6, 1.9e-6)))
    worst = "ss" if order == (0, 1) else "tt"
    missed = comparator.misses(design, 1.8e-6)
    assert [name for name, _, _ in missed] == ["offset sigma", "preamplifier gain",
                                               "decision time", "current budget"]
    assert [ratio for _, ratio, _ in missed] == pytest.approx([4 / 3.4, 3 / 2.5, 6 / 5, 1.9 / 1.8])
    assert all(f" at {worst} " in text for _, _, text in missed), missed


def test_misses_just_past_each_limit():
    inside = made_up_design((0.999 * 3.4e-3,) * 2, (1.001 * 3.0,) * 2, (0.999 * 5e-9,) * 2,
                            (0.999 * 1.8e-6,) * 2)
    assert comparator.misses(inside, 1.8e-6) == []
    outside = made_up_design((1.001 * 3.4e-3,) * 2, (0.999 * 3.0,) * 2, (1.001 * 5e-9,) * 2,
                             (1.001 * 1.8e-6,) * 2)
    assert len(comparator.misses(outside, 1.8e-6)) == 4


@pytest.mark.parametrize("first_closer", [True, False])
def test_closest_of_the_tried_has_the_least_largest_ratio(first_closer):
    # one misses the decision time by 10%, the other meets it but misses the current by 20%
    slow = made_up_design((3e-3, 3e-3), decisions=(5.5e-9, 5e-9))
    hungry = made_up_design((3e-3, 3e-3), currents=(2.16e-6, 1e-6))
    tried = [slow, hungry] if first_closer else [hungry, slow]
    assert comparator.closest([], tried, 1.8e-6, None) is slow
    assert comparator.refusal(dict(slow, **built_parts()), 1.8e-6).startswith(
        "decision time: the closest comparator (70 fF, tail of 2 mirror units, input devices "
        "of 2 fingers at L = 1 um, loads of 400 kOhm) has decision time 5.50 ns at tt "
        "(5.00 ns allowed)")


def built_parts():
    return {"capacitors": {"CIN": {"capacitance": 70.09e-15}},
            "devices": {"M1": {"nf": 2, "l": 1.0}, "M5": {"nf": 2}},
            "resistors": {"RL": {"resistance": 400e3}}}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_closest_without_a_tried_candidate(monkeypatch, order):
    # neither met the offset budget and gain: 3.74 mV with a gain of 3 against 3.57 mV
    # with a gain of 2.7, whose gain ratio of 1.11 is the larger
    monkeypatch.setattr(comparator, "predict_corners", lambda design, open_table: design)
    requirement = made_up_design((0, 0))["requirement"]
    first = ({"offset_sigma": 3.74e-3, "least_gain": 3.0}, {"requirement": requirement, "n": 1})
    second = ({"offset_sigma": 3.57e-3, "least_gain": 2.7}, {"requirement": requirement, "n": 2})
    predicted = [(first, second)[index] for index in order]
    assert comparator.closest(predicted, [], 1.8e-6, None)["n"] == 1


@pytest.mark.parametrize("figure, key, tolerance", [
    ("preamp_gain", "preamp_gain", 0.15),
    ("offset_sigma", "offset_sigma", 0.30),
])
@pytest.mark.parametrize("sign", [1, -1])
def test_compare_tolerance_edges(figure, key, tolerance, sign):
    predicted = 4.0
    design = {"predictions": {"tt": {key: predicted}}}
    for error, within in ((tolerance - 0.001, True), (tolerance + 0.001, False)):
        simulated = predicted / (1 + sign * error)
        rows = comparator_verify.compare(design, {figure: simulated}, "tt")
        assert [row["figure"] for row in rows] == [figure]
        assert rows[0]["error"] == pytest.approx(sign * error)
        assert rows[0]["within"] is within, (figure, sign * error)


def test_compare_refuses_a_zero_simulation():
    design = {"predictions": {"tt": {"preamp_gain": 4.0}}}
    with pytest.raises(spice.SimulationError, match="zero"):
        comparator_verify.compare(design, {"preamp_gain": 0.0}, "tt")


@pytest.mark.parametrize("offset, within", [(4.9e-3, True), (-4.9e-3, True),
                                            (5.1e-3, False), (-5.1e-3, False)])
def test_systematic_check(offset, within):
    design = {"requirement": {"systematic": 5e-3}}
    assert comparator_verify.systematic_check(design, {"systematic": offset})["within"] is within


# hand calculations on the sized stage
def test_input_capacitor_by_hand(design):
    # the search steps the capacitor by 10 fF from 40 fF
    capacitor = design["capacitors"]["CIN"]
    target = round(capacitor["capacitance"] / 10e-15) * 10e-15
    assert 40e-15 <= target <= 80e-15
    side = comparator.mim_side(target)
    assert comparator.mim_capacitance(side) == pytest.approx(target, rel=0.01)
    assert comparator.mim_capacitance(side) == pytest.approx(2e-15 * (side + 0.15) ** 2,
                                                             rel=1e-9)
    assert capacitor["w"] == capacitor["l"] == side
    assert capacitor["capacitance"] == pytest.approx(target, rel=0.01)


def test_pair_offset_by_hand(design):
    prediction = design["predictions"]["tt"]
    pair = design["devices"]["M1"]
    a_vt = tables.pelgrom(pair["model"], pair["l"], TABLES) * 1e-3
    expected = (a_vt / math.sqrt(pair["w"] * pair["l"]) / (1 + prediction["preamp_gain"])
                / prediction["settled_fraction"] / prediction["divider"])
    assert prediction["offset_terms"]["pair"] == pytest.approx(expected, rel=0.01)


def test_preamp_gain_by_hand(design, table):
    prediction = design["predictions"]["tt"]
    pair = design["devices"]["M1"]
    nodes = prediction["nodes"]
    resistance = design["resistors"]["RL"]["resistance"]

    # each load carries half the tail current
    assert nodes["out"] == pytest.approx(
        prediction["vdd"] - prediction["tail_current"] / 2 * resistance, rel=0.01)

    point = lookup.corner(table(NFET, "tt"), pair["l"], nodes["out"] - nodes["source"],
                          min(nodes["source"], 2.5), prediction["tail_current"] / 2 / pair["w"])
    gm = point["gm_w"] * pair["w"]
    ro = 1 / (point["gds_w"] * pair["w"])
    assert prediction["gm1"] == pytest.approx(gm, rel=0.02)
    assert prediction["preamp_gain"] == pytest.approx(gm * resistance * ro / (resistance + ro),
                                                      rel=0.02)


def test_growth_time_by_hand():
    # with the input devices' channel as a short, the outputs grow at (gm - gds) / C
    plain = comparator.growth_time(4e-4, 0.0, 1e-5, 2e-4, 1e-5, 1.0, 30e-15, 20e-15)
    assert plain == pytest.approx(30e-15 / (6e-4 - 2e-5), rel=0.01)
    degenerated = comparator.growth_time(4e-4, 5e-5, 1e-5, 2e-4, 1e-5, 3e-4, 30e-15, 20e-15)
    assert degenerated > 1.2 * plain
    assert comparator.growth_time(1e-6, 0.0, 1e-5, 1e-6, 1e-5, 1.0, 30e-15, 20e-15) is None


def test_regeneration_point_balances_the_stack(table):
    balance = comparator.regeneration_point(str(TABLES), "tt", 3.3, 3.09, 2.0, 4.0, 0.5, 4.0,
                                            0.5, 4.0, 2.0, 4.0)
    assert 1.0 < balance["level"] < 2.7
    tail = 4.0 * lookup.at_vgs(table(NFET), 2.0, max(balance["tail"], 0.05), 0.0, 3.3)["id_w"]
    assert tail == pytest.approx(2 * balance["current"], rel=0.02)
    assert 4.0 * balance["ML3"]["id_w"] == pytest.approx(balance["current"], rel=1e-6)
    assert 4.0 * balance["ML2"]["id_w"] == pytest.approx(balance["current"], rel=0.01)


def test_decision_time_counts_its_phases(design):
    for prediction in design["predictions"].values():
        assert prediction["decision_time"] == pytest.approx(
            prediction["integration_time"] + prediction["regeneration_time"] +
            prediction["logic_time"], rel=1e-9)
        assert prediction["regeneration_time"] >= prediction["regeneration_tau"]


def test_load_resistor_by_hand():
    load = comparator.load_resistor(100)
    assert load["segments"] == 3
    assert load["resistance"] == pytest.approx(100 * 3154.5, rel=1e-3)
    # a distributed line seen from its far end looks like a third of its capacitance
    assert load["total_capacitance"] / 6 < load["output_capacitance"] < \
        load["total_capacitance"] / 2


# fast model library
def mos_lines(model, sign, width, length, points, tag):
    junction = kit.junctions(width)
    lines, names = [], []
    for index, (vgs, vds) in enumerate(points):
        name = f"{tag}_{index}"
        lines += [f"vg{name} g{name} 0 {sign * vgs}",
                  f"vd{name} d{name} 0 {sign * vds}",
                  f"x{name} d{name} g{name} 0 0 {model} w={width} l={length} nf=1 "
                  f"ad={junction['ad']} as={junction['as']} pd={junction['pd']} "
                  f"ps={junction['ps']}"]
        names.append(name)
    return lines, names


BIAS = ((0.8, 0.5), (1.5, 1.0), (3.0, 3.3))


def operating_deck(library):
    """Drain currents, one resistor and one MIM capacitor at tt."""
    lines = [f"reigm fast library check, {library.name}", f".lib {library} tt", ".temp 27"]
    names = []
    for device in (NFET, PFET):
        sign = kit.DEVICES[device]["sign"]
        for length in (0.5, 4.0):
            tag = f"{device[0]}{str(length).replace('.', 'p')}"
            more, found = mos_lines(kit.model_name(device), sign, 2.0, length, BIAS, tag)
            lines += more
            names += found
    lines += ["vr r1 0 1", "xr r1 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=40",
              "vc c1 0 dc 0 ac 1", "xc c1 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5",
              ".control", "set num_threads=1", "set numdgt=12", "op"]
    for name in names:
        lines += [f"let id_{name} = abs(i(vd{name}))", f"print id_{name}"]
    lines += ["let resistance = 1/abs(i(vr))", "print resistance",
              "ac lin 1 1e6 1e6", "let capacitance = abs(imag(i(vc)))/(2*pi*1e6)",
              "print capacitance", ".endc", ".end"]
    return "\n".join(lines) + "\n", [f"id_{name}" for name in names] + ["resistance",
                                                                        "capacitance"]


def mismatch_deck(library, section):
    """Two diode-connected devices at 1 uA, drawn with seed 3."""
    lines = [f"reigm mismatch draw, {section}", f".lib {library} {section}",
             ".option seed=3", ".temp 27"]
    for side in ("a", "b"):
        lines += [f"i{side} 0 {side} 1u",
                  f"x{side} {side} {side} 0 0 {kit.model_name(NFET)} w=2 l=0.5 nf=1"]
    lines += [".control", "set num_threads=1", "set numdgt=12", "op",
              "let difference = v(a) - v(b)", "print difference", ".endc", ".end"]
    return "\n".join(lines) + "\n", ["difference"]


@pytest.fixture(scope="module")
def side_by_side(fast, tmp_path_factory):
    """Decks on the fast and the combined library, run at once because the combined one
    takes about 6 s to load."""
    folder = tmp_path_factory.mktemp("libraries")
    combined = kit.model_library()
    decks = {"fast": operating_deck(fast), "combined": operating_deck(combined),
             "fast_tt": mismatch_deck(fast, "tt"), "fast_mm": mismatch_deck(fast, "tt_mm"),
             "combined_mm": mismatch_deck(combined, "tt_mm")}
    with ThreadPoolExecutor(max_workers=3) as pool:
        logs = {label: pool.submit(spice.run, text, folder / label)
                for label, (text, _) in decks.items()}
        return {label: printed(logs[label].result(), decks[label][1]) for label in decks}


def test_fast_library_matches_combined(side_by_side):
    fast, combined = side_by_side["fast"], side_by_side["combined"]
    assert fast.keys() == combined.keys()
    assert len(fast) == 2 * 2 * len(BIAS) + 2
    for name in fast:
        assert fast[name] > 0, name
        assert fast[name] == pytest.approx(combined[name], rel=1e-6), name


def test_kit_passives_against_own_constants(side_by_side):
    values = side_by_side["combined"]
    assert values["capacitance"] == pytest.approx(comparator.mim_capacitance(5.0), rel=0.01)
    assert values["resistance"] == pytest.approx(40 * ota.RESISTANCE_PER_UM, rel=0.02)


def test_fast_library_draws_mismatch(side_by_side):
    assert abs(side_by_side["fast_tt"]["difference"]) < 1e-9
    drawn = side_by_side["fast_mm"]["difference"]
    assert abs(drawn) > 1e-4
    assert drawn == pytest.approx(side_by_side["combined_mm"]["difference"], rel=1e-6)


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="nokit"):
        kit.fast_library("nokit", folder=tmp_path / "models")
    assert not (tmp_path / "models").exists()


# trip point readout
def canned(log):
    def run(deck_text, folder, deck="deck.sp", expect=()):
        return log
    return run


@pytest.mark.parametrize("offset_mv", [59.95, -59.95])
def test_trip_point_at_the_edge_fails(monkeypatch, design, tmp_path, offset_mv):
    monkeypatch.setattr(spice, "run", canned(f"offset_mv = {offset_mv}\nspan_mv = 60\n"))
    with pytest.raises(spice.SimulationError, match="edge"):
        comparator_verify.trip_point(design, tmp_path / "netlist.spice", "tt", tmp_path, "tt")


def test_trip_point_inside_the_search(monkeypatch, design, tmp_path):
    monkeypatch.setattr(spice, "run", canned("offset_mv = 12.5\nspan_mv = 60\n"))
    offset = comparator_verify.trip_point(design, tmp_path / "netlist.spice", "tt", tmp_path,
                                          "tt_mm", seed=3)
    assert offset == pytest.approx(12.5e-3)


def test_trip_point_without_a_result_fails(monkeypatch, design, tmp_path):
    monkeypatch.setattr(spice, "run", canned("span_mv = 60\n"))
    with pytest.raises(spice.SimulationError, match="offset_mv"):
        comparator_verify.trip_point(design, tmp_path / "netlist.spice", "tt", tmp_path, "tt")


def test_extracted_decision_runs_about_the_trip_point(monkeypatch, design, tmp_path):
    decks = []

    def run(deck_text, folder, deck="deck.sp", expect=()):
        decks.append(deck_text)
        return "offset_mv = -3.5\nspan_mv = 60\n" if len(decks) == 1 else "decision_time = 1.2e-09\n"
    monkeypatch.setattr(spice, "run", run)
    trip, decision = comparator_verify.decision_time(design, tmp_path / "x.spice", "tt", tmp_path)
    assert trip == pytest.approx(-3.5e-3) and decision == pytest.approx(1.2e-9)
    # the trip point decides in the second of two conversions of the decision run,
    # read after that conversion's strobe and decision budget
    finish = int(re.search(r"tran 0\.1n (\d+)n", decks[0]).group(1))
    strobe = 200 + 11 + 160 + design["requirement"]["plate_to_strobe"] * 1e9
    assert strobe + design["requirement"]["decision"] * 1e9 < finish <= 400
    assert f"at={finish - 1}n" in decks[0]
    assert "pwl(0 -0.06 201n -0.06 201.1n 0)" in decks[0]
    # 60 mV below the trip point, then 1 mV above it, and no read of a renumbered device
    assert "pwl(0 -0.0635 " in decks[1] and " -0.0025)" in decks[1]
    assert "@m.xdut" not in decks[1]


def test_extracted_decision_without_a_result_fails(monkeypatch, design, tmp_path):
    logs = iter(["offset_mv = 0.5\nspan_mv = 60\n", "out_edge = 1e-9\n"])
    monkeypatch.setattr(spice, "run", lambda *arguments, **keywords: next(logs))
    with pytest.raises(spice.SimulationError, match="decision_time"):
        comparator_verify.decision_time(design, tmp_path / "x.spice", "tt", tmp_path)


# schematic
def fingers_of(instances, name):
    return [instance for instance in instances if re.fullmatch(rf"X{name}(_\d+)?", instance.name)]


@pytest.mark.parametrize("pair_fingers", [None, 3])
def test_one_instance_per_finger(design, pair_fingers):
    drawn = copy.deepcopy(design)
    if pair_fingers:
        drawn["devices"]["M1"].update(nf=pair_fingers, w=pair_fingers * 2.0)
    instances = comparator.circuit(drawn)
    for name, group in (("M1A", "M1"), ("M1B", "M1"), ("ML1A", "ML1"), ("M5", "M5")):
        assert len(fingers_of(instances, name)) == drawn["devices"][group]["nf"], name

    for instance in instances:
        if instance.device in (NFET, PFET):
            assert instance.params["nf"] == 1 and instance.params["mult"] == 1, instance.name
        for key in ("mult", "MF", "m"):
            assert instance.params.get(key, 1) == 1, instance.name

    nets = {net for instance in instances for net in instance.pins.values()}
    assert {port for port, _ in comparator.PORTS} <= nets


def test_subckt_line_lists_ports_in_order(design):
    text = schematic.spice_netlist("comparator", comparator.PORTS, comparator.circuit(design))
    lines = text.splitlines()
    assert lines[0] == ".subckt comparator " + " ".join(port for port, _ in comparator.PORTS)
    assert lines[-1] == ".ends"
    assert not [line for line in lines if re.search(r"\bm=(?!1\b)", line)]


# infeasible cases
def test_every_infeasible_case_has_an_expectation():
    assert {path.stem for path in REFUSED.glob("*.toml")} == set(INFEASIBLE)


@pytest.mark.parametrize("name, requirement", sorted(INFEASIBLE.items()))
def test_refused_case_writes_nothing(refusals, name, requirement):
    run, out = refusals[name]
    _, stderr = run.communicate()
    assert run.returncode == 2, stderr
    assert stderr.startswith("reigm: "), stderr
    assert requirement in named_requirements(stderr.removeprefix("reigm: ")), stderr
    assert not list(out.glob("*.json"))


def named_requirements(message):
    """The requirements that a refusal names ahead of its first colon."""
    return re.split(r", | and ", message.split(":")[0])


def test_named_requirements():
    assert named_requirements("offset sigma and current budget: 3.94 mV") == [
        "offset sigma", "current budget"]
    assert named_requirements("offset sigma, decision time and current budget: x") == [
        "offset sigma", "decision time", "current budget"]
    assert named_requirements("input capacitor: kT/C noise") == ["input capacitor"]


@pytest.mark.parametrize("name", ["budget_too_small", "capacitor_too_small"])
def test_refused_case_raises_in_process(table, name):
    table(NFET)
    requirement = comparator.read_requirements(REFUSED / f"{name}.toml")
    with pytest.raises(ota.InfeasibleError, match=f"^{INFEASIBLE[name]}"):
        comparator.size(requirement, TABLES)


def test_wiring_loads_the_preamplifier(design):
    wired = copy.deepcopy(design)
    wired["requirement"]["choices"].update(output_wiring=10e-15, gate_wiring=5e-15)
    tables_of = ota.Tables(TABLES)
    plain_point = comparator.predict(design, "tt", tables_of)
    loaded = comparator.predict(wired, "tt", tables_of)
    rout = plain_point["preamp_tau"] / plain_point["output_capacitance"]
    assert loaded["preamp_tau"] - plain_point["preamp_tau"] == pytest.approx(rout * 10e-15,
                                                                             rel=0.01)
    assert loaded["gate_capacitance"] - plain_point["gate_capacitance"] == pytest.approx(
        5e-15, rel=0.01)
    assert loaded["offset_sigma"] > plain_point["offset_sigma"]
