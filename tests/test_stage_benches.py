"""The stage benches' measurements, on stand-in stages of ideal sources whose phases, outputs,
codes and currents we place by hand."""
import re

import pytest

from reigm import spice
from test_benches import BENCHES, VDD, figures, pwl, stand_in_deck

# as the decks and signoff set them
PERIOD = 1e-6
FIRST = 50e-9
LONG = 5.5e-6
VCM = 1.65
VFS = 2.0
# P2 of the stand-in falls this long after the next rising edge of CLK
P2_DELAY = 6e-9
PORTS = "vdd vss inp inn outp outn refp refn vcm ibias clk d2 d1 d0 a b c d"


def levels(net, start, changes, edge=2e-9):
    """An ideal source on net from start, moving to each (time, value) of changes within edge."""
    value = start
    points = [f"0 {value}"]
    for time, new in changes:
        points += [f"{time:.6e} {value}", f"{time + edge:.6e} {new}"]
        value = new
    return f"vstand_{net} {net} 0 pwl({' '.join(points)})"


def held(edges, values, rests):
    """Changes that hold each conversion's value from 400 ns after its CLK edge until 3 ns after
    its P2 ends, and its rest value from then on."""
    changes = []
    for start, end, value, rest in zip(edges, edges[1:], values, rests):
        changes += [(start + 400e-9, value), (end + P2_DELAY + 3e-9, rest)]
    return changes


def amplify_phase(edges):
    """P2 of the conversions between successive CLK edges. It rises once CLK has fallen and falls
    P2_DELAY after the next rising edge, as the clock generator's does, so a conversion whose
    next edge never comes has a P2 that never ends."""
    toggles = []
    for start, end in zip(edges, edges[1:]):
        toggles += [start + 400e-9, end + 300e-9]
    # A matched line delays CLK exactly, where an RC would round its edge.
    return "\n".join([pwl("window", 0, toggles),
                      f"tstand_clk clk 0 clk_late 0 z0=50 td={P2_DELAY}",
                      "rstand_clk clk_late 0 50",
                      f"bstand_p2 p2 0 v = v(window)*({VDD} - v(clk_late))/{VDD}"])


def stage(body, edges, p2=True):
    """A stand-in stage cell: body, P2 over the conversions between edges, and the internal nets
    that the decks' .ic lines name."""
    phase = amplify_phase(edges) if p2 else "vstand_p2 p2 0 0"
    # the decks read VCMI and the OTA's VBREF from an operating point
    return "\n".join([".subckt standin_ota ground", "vstand_vbref vbref ground 0.95", ".ends",
                      f".subckt stage {PORTS}", phase, "xota 0 standin_ota",
                      "vstand_vcmi vcmi 0 1.3",
                      "rstand_sump sump 0 1meg", "rstand_sumn sumn 0 1meg",
                      "rstand_cmfb cmfb 0 1meg",
                      # phases that only stage_op's waveform file names
                      *[f"rstand_{net} {net} 0 1meg" for net in ("p1", "p1e", "la", "sw", "lbcd", "pr", "d2", "d1", "d0")],
                      body, ".ends"])


# stage_op: two warm-up conversions, then two judged ones from 2050 to 4050 ns

OP_EDGES = [FIRST + index * PERIOD for index in range(5)]


def op_body(common, residues):
    """Outputs at common +- residue/2 in each conversion, reset to VCM once its P2 ends, and known
    currents on every supply."""
    return "\n".join([
        levels("common", VCM, held(OP_EDGES, common, [VCM] * 4)),
        levels("residue", 0, held(OP_EDGES, residues, [0] * 4)),
        "bstand_outp outp 0 v = v(common) + v(residue)/2",
        "bstand_outn outn 0 v = v(common) - v(residue)/2",
        # 5 uA all the time, 20 uA more during the warm-up, 30 uA more after the judged
        # conversions
        "istand_vdd vdd vss 5u",
        "istand_vdd_warm_up vdd vss pwl(0 20u 1.9u 20u 1.91u 0)",
        "istand_vdd_late vdd vss pwl(0 0 4.07u 0 4.08u 30u)",
        "istand_refp refp vss 3u",
        "istand_refn vss refn 2u",
        "istand_vcm vcm vss 0.5u",
        "rstand_ibias ibias vss 100k"])


def run_op(tmp_path, common=(VCM, VCM, VCM, VCM), residues=(0, 0, 0.3, -0.4), p2=True):
    cell = stage(op_body(common, residues), OP_EDGES, p2)
    return figures(spice.run(stand_in_deck("stage_op", r"^$^", cell), tmp_path))


def test_stage_supply_counts_a_receiving_source_as_zero(tmp_path):
    found = run_op(tmp_path)
    # hand: each source's draw over the judged conversions, VBIAS the deck's ibias of 1 uA;
    # VREFN receives 2 uA
    delivered = {"vdd": 5.0, "vrefp": 3.0, "vrefn": -2.0, "vcm": 0.5, "vbias": 1.0}
    for source, current in delivered.items():
        assert found[f"supply_{source}_ua"] == pytest.approx(current, abs=1e-3), source
    # hand: 5 + 3 + 0 + 0.5 + 1; with the sign of VREFN kept it would be 7.5
    assert found["supply_ua"] == pytest.approx(9.5, abs=1e-3)


@pytest.mark.parametrize("judged, worst", [
    ((VCM + 0.010, VCM - 0.020), VCM - 0.020),
    ((VCM - 0.020, VCM + 0.010), VCM - 0.020),
    ((VCM + 0.020, VCM - 0.010), VCM + 0.020),
    ((VCM - 0.010, VCM + 0.020), VCM + 0.020)])
def test_stage_output_common_mode_is_the_judged_conversion_furthest_from_vcm(tmp_path, judged,
                                                                               worst):
    # the warm-up conversions sit 50 mV off and must not count
    found = run_op(tmp_path, common=(VCM + 0.05, VCM + 0.05) + judged)
    assert found["ocm_1"] == pytest.approx(judged[0], abs=1e-4)
    assert found["ocm_2"] == pytest.approx(judged[1], abs=1e-4)
    assert found["residue_1"] == pytest.approx(0.3, abs=1e-4)
    assert found["residue_2"] == pytest.approx(-0.4, abs=1e-4)
    assert found["ocm_v"] == pytest.approx(worst, abs=1e-4)


def test_stage_op_without_an_end_of_p2_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="p2_end"):
        run_op(tmp_path, p2=False)


def test_stage_op_without_the_stage_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(stand_in_deck("stage_op", r"^$^", "* no stage"), tmp_path)


# stage_residue: a warm-up conversion from 50 ns, twelve normal conversions, then four long ones

EDGES = ([FIRST + PERIOD + index * PERIOD for index in range(13)]
         + [FIRST + 13 * PERIOD + index * LONG for index in range(1, 5)])
# the deck's own inputs, vin1 to vin16
INPUTS = [float(value) for _, value in sorted(
    ((int(number), value) for number, value in
     re.findall(r"\bvin(\d+) = (-?[0-9.]+)", (BENCHES / "stage_residue.sp").read_text())))]
BINS = [1, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6, 0, 0, 7, 7]


def residue_body(gains, settling=(0, 0, 0, 0), margin=None):
    """Residues of slope gains[bin] through each bin's middle, reset once P2 ends. The code bits
    hold the bin and show its complement between conversions, at the rails or margin either side
    of VDD/2. Each long conversion's residue moves late in its P2 by settling percent of full
    scale, down for a positive error."""
    values = [gains[code] * (vin + 0.875 - 0.25 * code) for vin, code in zip(INPUTS, BINS)]
    residue = held(EDGES, values, [0] * 16)
    for error, value, end in zip(settling, values[12:], EDGES[13:]):
        residue.append((end - 300e-9, value - error / 100 * VFS))

    high, low = (VDD, 0) if margin is None else (VDD / 2 + margin, VDD / 2 - margin)
    bits = []
    for bit in (2, 1, 0):
        ones = [(code >> bit) & 1 for code in BINS]
        bits.append(levels(f"d{bit}", 0, held(EDGES, [high if one else low for one in ones],
                                               [low if one else high for one in ones])))

    return "\n".join([levels("residue", 0, sorted(residue)),
                      f"bstand_outp outp 0 v = {VCM} + v(residue)/2",
                      f"bstand_outn outn 0 v = {VCM} - v(residue)/2",
                      "istand_vdd vdd vss 5u",
                      "rstand_ibias ibias vss 100k"] + bits)


def run_residue(tmp_path, gains=(8,) * 8, settling=(0, 0, 0, 0), margin=None, p2=True):
    cell = stage(residue_body(gains, settling, margin), EDGES, p2)
    deck = stand_in_deck("stage_residue", r"^$^", f".param vfs={VFS}\n{cell}")
    return figures(spice.run(deck, tmp_path))


@pytest.mark.parametrize("low_bin, high_bin", [(2, 6), (6, 2)])
def test_stage_gain_is_the_bin_furthest_from_8_in_both_orders(tmp_path, low_bin, high_bin):
    gains = [8.0] * 8
    gains[low_bin] = 7.9
    gains[high_bin] = 8.05
    found = run_residue(tmp_path, gains)
    for index, (vin, code) in enumerate(zip(INPUTS, BINS), start=1):
        # hand: the slope through the bin's middle, read before the reset
        assert found[f"residue_{index}"] == pytest.approx(
            gains[code] * (vin + 0.875 - 0.25 * code), abs=1e-5), index
        assert found[f"code_{index}"] == code, index
    for code, gain in enumerate(gains):
        assert found[f"gain_bin{code}"] == pytest.approx(gain, abs=1e-4), code
    assert found["gain"] == pytest.approx(7.9, abs=1e-4)


@pytest.mark.parametrize("settling, worst", [
    ((0.10, 0.02, -0.05, -0.15), -0.15),
    ((-0.15, -0.05, 0.02, 0.10), -0.15),
    ((0.15, 0.02, -0.05, -0.10), 0.15)])
def test_stage_settling_is_the_signed_largest_error_in_both_orders(tmp_path, settling, worst):
    found = run_residue(tmp_path, settling=settling)
    for number, error in zip(range(13, 17), settling):
        # hand: the residue moves by the error after the normal end of P2 and before the long
        # P2 ends, so only a final value read at the end of the long P2 sees it
        assert found[f"settle_pct_{number}"] == pytest.approx(error, abs=1e-4), number
    assert found["settle_pct"] == pytest.approx(worst, abs=1e-4)
    # the gain of the outer bins takes the residue at the normal end, before the move
    assert found["gain_bin0"] == pytest.approx(8, abs=1e-4)
    assert found["gain_bin7"] == pytest.approx(8, abs=1e-4)


def test_stage_code_bits_just_either_side_of_half_the_supply(tmp_path):
    # every bit at VDD/2 + 10 mV reads 1 and at VDD/2 - 10 mV reads 0, in every code
    found = run_residue(tmp_path, margin=0.01)
    assert [found[f"code_{index}"] for index in range(1, 17)] == BINS


def test_stage_residue_without_an_end_of_p2_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="p2_first"):
        run_residue(tmp_path, p2=False)


def test_stage_residue_without_the_stage_cell_fails(tmp_path):
    deck = stand_in_deck("stage_residue", r"^$^", f".param vfs={VFS}\n* no stage")
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        spice.run(deck, tmp_path)


# The gate_loads and sampling_switch decks draw the stage's switches as stand-ins of kit
# devices, so their sizes must follow xschem/stage.sch.

ROOT = BENCHES.parent


def stage_switches():
    """{device: (count, W, L)} of the stage's switch transistors, fingers counted."""
    found = {}
    for name, width, length in re.findall(r"\{name=(S[A-Z]+)(?:_\d+)? model=\w+ W=([\d.]+) L=([\d.]+)",
                                          (ROOT / "xschem" / "stage.sch").read_text()):
        count = found.get(name, (0,))[0]
        found[name] = (count + 1, float(width), float(length))
    return found


def test_gate_loads_switches_are_the_stages():
    stand_ins = {}
    for line in (BENCHES / "gate_loads.sp").read_text().splitlines():
        match = re.match(r"x(?:s([fabcd])([pn])_([np])\d*|r([pn])|f([pn])_([np])|o_([np])) .* "
                         r"w=([\d.]+) l=([\d.]+)$", line)
        if not match:
            continue
        group, side, kind, reset, flip_side, flip_kind, output, width, length = match.groups()
        if group:
            name = f"SS{group}{side}{kind}".upper()
        elif reset:
            name = f"SR{reset}".upper()
        elif flip_side:
            name = f"SF{flip_side}{flip_kind}".upper()
        else:
            name = f"SO{output}".upper()
        count = stand_ins.get(name, (0,))[0]
        stand_ins[name] = (count + 1, float(width), float(length))
    stage = stage_switches()
    compared = [name for name in stage if name.startswith(("SS", "SR", "SF", "SO"))]
    assert len(compared) == 20 + 2 + 4 + 2
    assert {name: stand_ins.get(name) for name in compared} == {name: stage[name] for name in compared}


def test_sampling_switch_gates_are_the_stages():
    text = (BENCHES / "sampling_switch.sp").read_text()
    gate = {kind: (float(width), float(length))
            for kind, width, length in re.findall(r"^x([np]) .* w=([\d.]+) l=([\d.]+)", text, re.M)}
    counts = {}
    for group in re.findall(r"^xs([fabcd])\d* in b\1 ", text, re.M):
        counts[group] = counts.get(group, 0) + 1
    stage = stage_switches()
    for group in "fabcd":
        for kind in "np":
            assert (counts.get(group), *gate[kind]) == stage[f"SS{group}P{kind}".upper()], (group, kind)
