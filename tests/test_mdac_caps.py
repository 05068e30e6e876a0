"""Extracted MDAC array against a hand calculation from the drawn sizes."""
import os
import re
from pathlib import Path

import pytest

from reigm import spice

ROOT = Path(__file__).resolve().parents[1]
EXTRACTED = ROOT / "build" / "extracted" / "mdac_caps.spice"
PORTS = ["SUMP", "SUMN", "BFP", "BAP", "BBP", "BCP", "BDP",
         "BFN", "BAN", "BBN", "BCN", "BDN", "VSS"]

# drawn half unit, and the kit's typical MIM area capacitance and edge growth
SIDE_UM = 5.44
AREA_F_PER_UM2 = 2e-15
EDGE_GROWTH_UM = 0.15
HALF_UNITS = {"F": 2, "A": 8, "B": 2, "C": 2, "D": 2}

# Magic adds about 3 fF of fringe between the plates of each half unit, so the
# extracted groups lie a few percent above the area term and never below it.
EXTRACTED_ABOVE_HAND = (1.0, 1.08)


def hand_capacitance(half_units):
    return half_units * AREA_F_PER_UM2 * (SIDE_UM + EDGE_GROWTH_UM) ** 2


def measure_groups(tmp_path):
    """C from each summing node to each bottom-plate group, by .ac at 1 MHz."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; run 'make extracted' first")
    lines = ["extracted MDAC array, group capacitances",
             f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice tt",
             f".include {EXTRACTED}"]
    groups = [g + side for side in "PN" for g in HALF_UNITS]
    for group in groups:
        nets = [f"{port.lower()}_{group}" if port in ("SUMP", "SUMN", "B" + group) else "0"
                for port in PORTS]
        lines.append(f"x{group} {' '.join(nets)} mdac_caps")
        lines.append(f"vsp_{group} sump_{group} 0 0")
        lines.append(f"vsn_{group} sumn_{group} 0 0")
        lines.append(f"vdrive_{group} b{group.lower()}_{group} 0 dc 0 ac 1")
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for group in groups:
        summing = "vsp" if group.endswith("P") else "vsn"
        lines.append(f"let c_{group} = imag(i({summing}_{group}))/(2*pi*1e6)")
        lines.append(f'echo "c_{group} = $&c_{group}"')
    lines += [".endc", ".end"]
    log = spice.run("\n".join(lines) + "\n", tmp_path, deck="groups.sp")
    values = dict(re.findall(r"^c_(\w+) = ([-+0-9.eE]+)$", log, re.M))
    if set(values) != set(groups):
        pytest.fail(f"ngspice gave {sorted(values)}; log:\n{log[-2000:]}")
    return {group: float(value) for group, value in values.items()}


@pytest.fixture(scope="module")
def groups(tmp_path_factory):
    return measure_groups(tmp_path_factory.mktemp("mdac"))


@pytest.mark.parametrize("side", "PN")
def test_cs_and_cf_against_hand_calculation(groups, side):
    cf = groups["F" + side]
    cs = sum(groups[g + side] for g in "ABCD")
    low, high = EXTRACTED_ABOVE_HAND
    assert low <= cf / hand_capacitance(2) <= high, cf
    assert low <= cs / hand_capacitance(14) <= high, cs


@pytest.mark.parametrize("side", "PN")
def test_group_ratios(groups, side):
    unit = groups["F" + side] / 2
    for group, halves in HALF_UNITS.items():
        assert groups[group + side] / (halves * unit) == pytest.approx(1.0, abs=0.005), group
