"""stage_ramp's bisection on stand-in stages that are ideal 3-bit flashes with thresholds we place."""
import re
import tomllib

import pytest

from reigm import spice
from test_benches import BENCHES, VDD, figures, stand_in_deck
from test_stage_benches import FIRST, PERIOD, VCM, VFS, stage

ROOT = BENCHES.parent
LSB = VFS / 8
NOMINAL = [(k - 4) * LSB for k in range(1, 8)]
# a warm-up conversion, four for each transition, and the edge that ends the last P2
EDGES = [FIRST + index * PERIOD for index in range(30)]
STEPS = [0.064 / 2 ** move for move in range(1, 5)]


def flash(errors, d0=True):
    """An ideal flash whose transition k lies errors[k] (V) from its nominal threshold, on the input
    delayed by 300 ns, so the code read late in P2 is that of the conversion's own input."""
    thresholds = [nominal + errors.get(k, 0) for k, nominal in enumerate(NOMINAL, start=1)]
    # An input at a threshold counts as above it. A tie would otherwise flip on rounding
    # while the offset moves.
    count = " + ".join(f"(v(late) > {threshold - 1e-6:.7f})" for threshold in thresholds)
    above = [f"(v(count) > {level - 0.5})" for level in range(1, 8)]
    lines = ["bstand_diff diff 0 v = v(inp) - v(inn)",
             "tstand_in diff 0 late 0 z0=50 td=300n",
             "rstand_in late 0 50",
             f"bstand_count count 0 v = {count}",
             f"bstand_d2 d2 0 v = {above[3]} * {VDD}",
             f"bstand_d1 d1 0 v = ({above[1]} - {above[3]} + {above[5]}) * {VDD}",
             f"vstand_outp outp 0 {VCM}",
             f"vstand_outn outn 0 {VCM}",
             "istand_vdd vdd vss 5u",
             "rstand_ibias ibias vss 100k"]
    if d0:
        lines.append(f"bstand_d0 d0 0 v = ({' - '.join(above[:2])} + {above[2]} - {above[3]}"
                     f" + {above[4]} - {above[5]} + {above[6]}) * {VDD}")
    return "\n".join(lines)


def run_ramp(tmp_path, errors, d0=True, d0_pin=True, p2=True):
    cell = stage(flash(errors, d0), EDGES, p2)
    if not d0_pin:
        cell = re.sub(r"(?m)^rstand_d0 .*\n", "", cell)
    deck = stand_in_deck("stage_ramp", r"^$^", f".param vfs={VFS}\n{cell}")
    return figures(spice.run(deck, tmp_path))


def bisection(errors):
    """(input, code) of each judged conversion and each transition's final offset, by hand."""
    conversions, offsets = [], []
    for k, nominal in enumerate(NOMINAL, start=1):
        offset = 0
        for step in STEPS:
            vin = nominal + offset
            code = sum(vin > threshold + errors.get(number, 0) - 1e-6
                       for number, threshold in enumerate(NOMINAL, start=1))
            conversions.append((vin, code))
            offset += -step if code >= k else step
        offsets.append(offset)
    return conversions, offsets


def row(name):
    rows = tomllib.loads((ROOT / "signoff" / "stage.toml").read_text())["spec"]
    return next(spec for spec in rows if spec["name"] == name)


@pytest.mark.parametrize("errors, worst", [
    ({7: 0.013, 3: -0.007}, 7),
    ({7: -0.007, 3: 0.013}, 3),
    ({7: 0.007, 3: -0.013}, 3),
    ({7: -0.013, 3: 0.007}, 7)])
def test_ramp_finds_each_placed_transition_and_the_worst_by_magnitude(tmp_path, errors, worst):
    found = run_ramp(tmp_path, errors)
    for k in range(1, 8):
        # within the bisection's last half interval of the placed error; an unplaced
        # transition sits on the first input and ends at -4 mV
        assert found[f"transition_{k}_mv"] == pytest.approx(errors.get(k, 0) * 1e3, abs=4.01), k
    assert found["threshold_mv"] == pytest.approx(found[f"transition_{worst}_mv"], abs=1e-3)
    assert found["threshold_mv"] == pytest.approx(errors[worst] * 1e3, abs=4.01)
    assert abs(found["threshold_mv"]) > abs(found[f"transition_{10 - worst}_mv"])


def test_ramp_prints_every_conversion_as_the_bisection_runs(tmp_path):
    errors = {7: 0.013, 3: -0.007}
    found = run_ramp(tmp_path, errors)
    conversions, offsets = bisection(errors)
    # the warm-up conversion at the first nominal threshold, which counts as above it
    assert found["vin_0"] == pytest.approx(-0.75, abs=1e-6)
    assert found["code_0"] == 1
    for number, (vin, code) in enumerate(conversions, start=1):
        assert found[f"vin_{number}"] == pytest.approx(vin, abs=1e-5), number
        assert found[f"code_{number}"] == code, number
    for k, offset in enumerate(offsets, start=1):
        assert found[f"transition_{k}_mv"] == pytest.approx(offset * 1e3, abs=0.01), k


@pytest.mark.parametrize("error, passes", [(0.033, False), (0.027, True),
                                           (-0.033, False), (-0.027, True)])
def test_ramp_transition_just_either_side_of_30_mv(tmp_path, error, passes):
    found = run_ramp(tmp_path, {2: error})
    spec = row("cmp_offset_samples_stage")
    assert spec["figure"] == "stage_ramp.threshold_mv"
    # hand: 33 mV ends at 36 mV, the middle of 32 to 40 mV, and 27 mV at 28 mV, of 24 to 32 mV
    assert found["threshold_mv"] == pytest.approx(error * 1e3, abs=4.01)
    assert (spec["min"] <= found["threshold_mv"] <= spec["max"]) == passes


@pytest.mark.parametrize("k, error, bound", [(5, 0.090, 64), (2, -0.090, -64)])
def test_ramp_transition_beyond_the_range_is_its_bound(tmp_path, k, error, bound):
    found = run_ramp(tmp_path, {k: error})
    assert found[f"transition_{k}_mv"] == bound
    assert found["threshold_mv"] == bound
    # hand: 64 mV over the 250 mV LSB
    assert found["transition_lsb"] == pytest.approx(bound / 250, abs=1e-6)
    assert abs(found["transition_lsb"]) == pytest.approx(0.256, abs=1e-6)


def test_ramp_transition_lsb_is_threshold_over_the_lsb(tmp_path):
    found = run_ramp(tmp_path, {7: 0.013, 3: -0.007})
    # hand: 13 mV ends at the middle of 8 to 16 mV, 12 mV, and 12/250
    assert found["threshold_mv"] == pytest.approx(12, abs=0.01)
    assert found["transition_lsb"] == pytest.approx(0.048, abs=1e-4)
    assert found["transition_lsb"] == pytest.approx(found["threshold_mv"] / 250, rel=1e-6)


def test_ramp_with_d0_stuck_low_puts_the_odd_transitions_at_the_bound(tmp_path):
    # codes 1, 3, 5 and 7 read one lower, so those transitions never see their code
    found = run_ramp(tmp_path, {}, d0=False)
    for k in (1, 3, 5, 7):
        assert found[f"transition_{k}_mv"] == 64, k
    for k in (2, 4, 6):
        assert abs(found[f"transition_{k}_mv"]) <= 4.01, k
    assert found["threshold_mv"] == 64


def test_ramp_without_d0_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_ramp(tmp_path, {}, d0=False, d0_pin=False)
    # nor does a failed measure leave a figure behind, an old value or a zero
    assert figures((tmp_path / "run.log").read_text()) == {}


def test_ramp_without_the_stage_cell_fails(tmp_path):
    deck = stand_in_deck("stage_ramp", r"^$^", f".param vfs={VFS}\n* no stage")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(deck, tmp_path)


def test_ramp_with_updates_outside_p2_is_not_judged(tmp_path):
    found = run_ramp(tmp_path, {7: 0.013}, p2=False)
    assert "threshold_mv" not in found
    assert "transition_lsb" not in found
