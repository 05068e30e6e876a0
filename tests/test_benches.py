"""Our own benches' measurements, on stand-ins whose edges, codes and charges we place by hand."""
import re
from pathlib import Path

import pytest

from reigm import spice

BENCHES = Path(__file__).resolve().parents[1] / "benches"
VDD = 3.3
# what signoff supplies to every deck
PARAMS = f".param vdd={VDD} fs=1e6 ibias=1u vrefp=2.15 vrefn=1.15 vcm=1.65 cload=0.5p\n"


def stand_in_deck(bench, drop, stand_in, text=None):
    """The bench (or text) with the lines that drop matches taken out and the stand-in put
    before .control."""
    lines = (text or (BENCHES / f"{bench}.sp").read_text()).splitlines()
    kept = [line for line in lines if not re.match(drop, line)]
    control = kept.index(".control")
    return "\n".join(kept[:1] + [PARAMS] + kept[1:control] + [stand_in] + kept[control:]) + "\n"


def figures(log):
    """name = number lines of a log; a name printed twice keeps its last value."""
    return {match.group(1): float(match.group(2))
            for match in re.finditer(r"^(\w+) = ([-+0-9.eE]+)$", log, re.M)}


def pwl(net, start, toggles, edge=2e-9):
    """An ideal source on net from start (0 or 1), toggling at each time with an edge of edge."""
    level = start
    points = [f"0 {level * VDD}"]
    for time in toggles:
        points.append(f"{time:.4e} {level * VDD}")
        level = 1 - level
        points.append(f"{time + edge:.4e} {level * VDD}")
    return f"vstand_{net} {net} 0 pwl({' '.join(points)})"


# clock_phases: one conversion from 1051 ns (the edge of CLK that the bench judges from) to 2051 ns

def clock_edges(p1b_fall_skew=0.3e-9, p1b_rise_skew=0.7e-9, p2_falls=True):
    n = 1e-9
    edges = {
        # net: (level before 1051 ns, toggle times)
        "la": (1, [1052 * n, 1415 * n, 2052 * n]),
        "sw": (1, [1052 * n, 1430 * n, 2052 * n]),
        "lbcd": (1, [1052 * n, 1450 * n, 2052 * n]),
        "p2": (1, [1053 * n, 1475 * n] + ([2055 * n] if p2_falls else [])),
        "p2b": (0, [1053.2 * n, 1475.2 * n] + ([2055.2 * n] if p2_falls else [])),
        "p1": (0, [1060 * n, 1405 * n, 2062 * n]),
        "p1b": (1, [1060 * n, 1405 * n + p1b_fall_skew, 2062 * n + p1b_rise_skew]),
        "p1e": (0, [1060 * n, 1400 * n, 2062 * n]),
        "pr": (0, [1060 * n, 1448 * n, 2062 * n]),
        "prb": (1, [1060.5 * n, 1448.5 * n, 2062.5 * n]),
    }
    sources = [pwl(net, start, toggles) for net, (start, toggles) in edges.items()]
    # a known supply current: 5 uA from vdd all the time
    return "\n".join(sources + ["istand_supply vdd 0 5u"])


def run_clock(tmp_path, **edges):
    deck = stand_in_deck("clock_phases", r"^(vbias|ibias|xbias\d|xdut) ", clock_edges(**edges))
    return figures(spice.run(deck, tmp_path))


def test_clock_gaps_and_lengths_are_the_placed_edges(tmp_path):
    found = run_clock(tmp_path)
    expected = {"gap_p1e_p1_ns": 5, "gap_p1_la_ns": 10, "gap_la_sw_ns": 15, "gap_sw_lbcd_ns": 20,
                "gap_lbcd_p2_ns": 25, "gap_pr_p2_ns": 27, "gap_p2_p1_ns": 7, "gap_sw_p1_ns": 10,
                # P1 falls 355 ns after the judged edge of CLK; P2 lasts from 1475 to 2055 ns
                "p1_ns": 355, "p2_ns": 580}
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, abs=0.01), name


def test_clock_supply_is_the_average_current(tmp_path):
    # hand: 5 uA drawn for the whole conversion averages to 5 uA
    assert run_clock(tmp_path)["supply_ua"] == pytest.approx(5.0, rel=1e-3)


@pytest.mark.parametrize("fall, rise", [(0.3e-9, 0.7e-9), (0.7e-9, 0.3e-9)])
def test_clock_skew_is_the_larger_edge_in_both_orders(tmp_path, fall, rise):
    found = run_clock(tmp_path, p1b_fall_skew=fall, p1b_rise_skew=rise)
    assert found["skew_p1_ns"] == pytest.approx(0.7, abs=0.01)
    assert found["skew_pr_ns"] == pytest.approx(0.5, abs=0.01)
    assert found["skew_p2_ns"] == pytest.approx(0.2, abs=0.01)


def test_clock_without_the_end_of_p2_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_clock(tmp_path, p2_falls=False)


# encoder_truth: stand-in encoders of behavioural sources

def encoder_stand_in(d1="maj", d0_low_at_zero=0.0):
    """D2 = A, D1 = MAJ(B, C, D) or C alone, D0 the parity, or d0_low_at_zero times VDD when all
    four inputs are low."""
    half = VDD / 2
    ones = f"((v(b) > {half}) + (v(c) > {half}) + (v(d) > {half}))"
    majority = f"({ones} >= 2)" if d1 == "maj" else f"(v(c) > {half})"
    parity = f"(({ones} == 1) + ({ones} == 3))"
    all_low = f"((v(a) < {half}) * ({ones} == 0))"
    return "\n".join([
        ".subckt encoder vdd vss a b c d d2 d1 d0",
        f"bd2 d2 0 v = (v(a) > {half}) * {VDD}",
        f"bd1 d1 0 v = {majority} * {VDD}",
        f"bd0 d0 0 v = {all_low} ? {d0_low_at_zero * VDD} : {parity} * {VDD}",
        ".ends"])


def run_encoder(tmp_path, stand_in):
    deck = stand_in_deck("encoder_truth", r"^$^", stand_in)
    return figures(spice.run(deck, tmp_path))


def test_encoder_rule_gives_no_mismatch(tmp_path):
    assert run_encoder(tmp_path, encoder_stand_in())["mismatches"] == 0


def test_thermometer_only_encoder_misses_the_bubbles(tmp_path):
    # D1 = C is right on every thermometer code; MAJ differs from C for B D without C
    # and for C alone, with A low and with A high: four patterns
    assert run_encoder(tmp_path, encoder_stand_in(d1="c"))["mismatches"] == 4


@pytest.mark.parametrize("level, count", [(0.09, 0), (0.11, 1)])
def test_encoder_output_just_inside_and_outside_the_rail_band(tmp_path, level, count):
    # an output must lie in the outer 10% of the supply at each end
    assert run_encoder(tmp_path, encoder_stand_in(d0_low_at_zero=level))["mismatches"] == count


def test_encoder_without_a_cell_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        run_encoder(tmp_path, "* no encoder")


# gate_loads: each phase drives 40 fF to ground and 30 fF to a node that moves the other way at
# one of the phase's two edges, so that edge sees 40 + 2 x 30 = 100 fF and the other 70 fF

FIRST_EDGE = {"p1e": "fall", "p1": "fall", "p1b": "rise", "la": "rise", "sw": "rise",
              "lbcd": "rise", "pr": "fall", "prb": "rise", "p2": "rise", "p2b": "fall"}
OTHER = {"rise": "fall", "fall": "rise"}


def loads_stand_in(doubled):
    """doubled is "first" or "second": the edge of each phase at which its coupled node moves."""
    lines = []
    for net, first in FIRST_EDGE.items():
        edge = first if doubled == "first" else OTHER[first]
        start, end = (0, VDD) if edge == "fall" else (VDD, 0)
        moment = f"{net}_{edge}"
        lines += [f"cstand_{net} {net} 0 40f",
                  f"cstand_{net}_coupled {net} {net}_coupled 30f",
                  f"vstand_{net}_coupled {net}_coupled 0 "
                  f"pwl(0 {start} {{{moment}}} {start} {{{moment} + edge}} {end})"]
    return "\n".join(lines)


def run_loads(tmp_path, stand_in):
    """gate_loads with its cells, switches, drivers and bias taken out and the stand-in in."""
    text = (BENCHES / "gate_loads.sp").read_text()
    text = re.sub(r"\.subckt and2.*?\.ends\n", "", text, flags=re.S)
    # the charge meters (xq_) stay
    drop = r"(x(?!q_)|s[a-d][pn]_|\.model dacswitch|ibias_|cload|\.ic )"
    return figures(spice.run(stand_in_deck("gate_loads", drop, stand_in, text), tmp_path))


@pytest.mark.parametrize("doubled", ["first", "second"])
def test_gate_load_is_the_larger_edge_in_both_orders(tmp_path, doubled):
    found = run_loads(tmp_path, loads_stand_in(doubled))
    for net, first in FIRST_EDGE.items():
        larger = first if doubled == "first" else OTHER[first]
        # hand: the charge over VDD is 40 fF plus 30 fF once, or twice where the coupled node
        # moves the other way
        assert found[f"c_{net}_{larger}_ff"] == pytest.approx(100, rel=0.01), net
        assert found[f"c_{net}_{OTHER[larger]}_ff"] == pytest.approx(70, rel=0.01), net
        assert found[f"c_{net}_ff"] == pytest.approx(100, rel=0.01), net


def test_gate_loads_without_the_cells_fails(tmp_path):
    # signoff supplies the comparator, the OTA and the array; without them the deck can't run
    lines = (BENCHES / "gate_loads.sp").read_text().splitlines()
    with pytest.raises(spice.SimulationError):
        spice.run("\n".join(lines[:1] + [PARAMS] + lines[1:]) + "\n", tmp_path)
