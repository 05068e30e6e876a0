"""cmp_offset's timing figures and trip points, on an ideal clock, ladder and comparators."""
import re

import pytest

from reigm import spice
from test_benches import BENCHES, VDD, figures, pwl, stand_in_deck

PERIOD = 1e-6
FIRST = 50e-9
CONVERSIONS = 8
# the bisection's last step, in mV
RESOLUTION = 0.75

# 50% points of the rise and fall after each CLK edge; LA, SW and LBCD fall just after the
# next edge
PHASES = {
    "p1": (15e-9, 360e-9),
    "p1e": (15e-9, 350e-9),
    "la": (375e-9, 1003e-9),
    "sw": (395e-9, 1004e-9),
    "lbcd": (422e-9, 1005e-9),
}
EDGE = 2e-9


def clock_stand_in(skipped=()):
    """A clock cell of ideal sources, repeating every period from FIRST whatever CLK does.
    P1B is the complement of P1, and the conversions in skipped get no LBCD pulse."""
    lines = [".subckt clock vdd vss clk vbn p1 p1b p1e pr prb la sw lbcd p2 p2b",
             "rstand_vbn vbn vss 1meg"]
    for net, (rise, fall) in PHASES.items():
        toggles = []
        for index in range(CONVERSIONS):
            if net == "lbcd" and index in skipped:
                continue
            edge = FIRST + index * PERIOD
            toggles += [edge + rise - EDGE / 2, edge + fall - EDGE / 2]
        lines.append(pwl(net, 0, toggles, EDGE))
        if net == "p1":
            lines.append(pwl("p1b", 1, toggles, EDGE))
    lines += ["vstand_pr pr 0 0", f"vstand_prb prb 0 {VDD}",
              "vstand_p2 p2 0 0", f"vstand_p2b p2b 0 {VDD}", ".ends"]
    return "\n".join(lines)


# The decision is sampled for 5 ns after each rising strobe and held until the next, because
# the bench moves the input late in P2 and reads the decision made before the move.
COMPARATOR = f"""\
.subckt comparator vdd vss vbn inp inn th tl sel p1 p1e sw strobe out outb params: offset=0
rstand_vbn vbn vss 1meg
bstand_margin margin 0 v = v(inp) - v(inn) - {{offset}}
+ - (v(sel) > {VDD / 2} ? v(th) - v(tl) : v(tl) - v(th))
bstand_decision decision 0 v = v(margin) > 0 ? 1 : -1
tstand_strobe strobe 0 strobe_late 0 z0=50 td=5n
rstand_strobe strobe_late 0 50
bstand_sample sample 0 v = (v(strobe) > {VDD / 2}) * (v(strobe_late) < {VDD / 2})
bstand_hold held 0 i = 1m*(v(held) - v(decision))*v(sample)
cstand_hold held 0 1p
rstand_hold held 0 1e12
bstand_out out 0 v = v(held) > 0 ? {VDD} : 0
bstand_outb outb 0 v = v(held) > 0 ? 0 : {VDD}
.ends"""

TAPS = ["refn"] + [f"t{tap}" for tap in range(1, 8)] + ["refp"]
LADDER = "\n".join([".subckt ref_ladder refp refn t1 t2 t3 t4 t5 t6 t7 vss"]
                   + [f"rstand_{index} {low} {high} 1k"
                      for index, (low, high) in enumerate(zip(TAPS, TAPS[1:]))]
                   + [".ends"])


def bench_text(offset_a, offset_d):
    """The deck with comparator A of bank A and comparator D of bank D given their offsets."""
    text = (BENCHES / "cmp_offset.sp").read_text()
    for instance, offset in (("xcmp_a", offset_a), ("xd", offset_d)):
        text, count = re.subn(rf"^({instance} .* comparator)$", rf"\1 offset={offset}m", text,
                              flags=re.M)
        assert count == 1, instance
    return text


def run_offset(tmp_path, offset_a=0, offset_d=0, clock=None, cells=None):
    if cells is None:
        cells = "\n".join([clock or clock_stand_in(), COMPARATOR, LADDER])
    # the kit's bias diodes go, and each stand-in cell ties its own VBN down
    deck = stand_in_deck("cmp_offset", r"^(vbias|ibias|xbias)", cells,
                         bench_text(offset_a, offset_d))
    return figures(spice.run(deck, tmp_path))


def test_timing_figures_are_the_placed_edges(tmp_path):
    found = run_offset(tmp_path, 5, -9)
    # hand: SW rises 395 ns after CLK and P1 falls at 360 ns; LBCD rises at 422 ns
    assert found["window_ns"] == pytest.approx(35, abs=0.1)
    assert found["strobe_ns"] == pytest.approx(27, abs=0.1)


@pytest.mark.parametrize("offset_a, offset_d", [(5, -9), (-9, 5)])
def test_offsets_are_the_placed_trip_points_in_both_orders(tmp_path, offset_a, offset_d):
    found = run_offset(tmp_path, offset_a, offset_d)
    assert found["offset_a_mv"] == pytest.approx(offset_a, abs=RESOLUTION)
    assert found["offset_d_mv"] == pytest.approx(offset_d, abs=RESOLUTION)
    larger = "offset_a_mv" if abs(offset_a) > abs(offset_d) else "offset_d_mv"
    assert found["offset_mv"] == found[larger]


@pytest.mark.parametrize("offset_d, above", [(31, True), (29, False)])
def test_offset_just_either_side_of_the_row(tmp_path, offset_d, above):
    # hand: the bisection ends at 30.75 mV for 31 mV and at 29.25 mV for 29 mV
    found = run_offset(tmp_path, 5, offset_d)
    assert (found["offset_mv"] > 30) == above
    assert found["offset_mv"] == pytest.approx(offset_d, abs=RESOLUTION)


@pytest.mark.parametrize("offset_d, printed", [(60, 48), (-60, -48)])
def test_offset_beyond_the_range_is_its_edge(tmp_path, offset_d, printed):
    found = run_offset(tmp_path, 5, offset_d)
    assert found["offset_d_mv"] == printed
    assert found["offset_mv"] == printed


def test_clock_without_a_strobe_in_the_judged_conversion_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="lbcd_rise_at"):
        run_offset(tmp_path, clock=clock_stand_in(skipped={1}))
    assert "offset_mv" not in (tmp_path / "run.log").read_text()


def test_offset_without_the_comparator_cell_fails(tmp_path):
    cells = "\n".join([clock_stand_in(), LADDER])
    with pytest.raises(spice.SimulationError, match="unknown subckt"):
        run_offset(tmp_path, cells=cells)
    assert "offset_mv" not in (tmp_path / "run.log").read_text()
