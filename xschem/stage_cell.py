#!/usr/bin/env python3
"""The 3-bit pipeline stage: the cells and every switch between them."""
from pathlib import Path

from logic import Cell

# switch fingers of 2 um for one capacitor unit of 125 fF (doc/stage.md, Switches)
SAMPLE_FINGERS = 1
DAC_FINGERS = 1
FLIP_FINGERS = 1
OUTPUT_RESET_FINGERS = 1

# The summing-node reset is one finger of the least width. When P1E falls it
# leaves its charge on VCMI, which feeds the OTA's VBREF replica, a few ns
# before the CMFB samples VBREF at the fall of P1. At 2 um it kicked VCMI by 0.25 V.
RESET_WIDTH = 0.42

# units of each bottom-plate group: Cf, then Cs split by the comparator that switches it
GROUPS = {"F": 1, "A": 4, "B": 1, "C": 1, "D": 1}
SIDES = {"P": ("INP", "OUTP"), "N": ("INN", "OUTN")}

# taps of each comparator when A is high, (TH, TL); A's taps are both T4
TAPS = {"A": ("T4", "T4"), "B": ("T5", "T3"), "C": ("T6", "T2"), "D": ("T7", "T1")}

cell = Cell("stage", ports=[("VDD", "inout"), ("VSS", "inout"), ("INP", "in"), ("INN", "in"),
                            ("OUTP", "out"), ("OUTN", "out"), ("REFP", "in"), ("REFN", "in"),
                            ("VCM", "in"), ("IBIAS", "in"), ("CLK", "in"),
                            ("D2", "out"), ("D1", "out"), ("D0", "out"),
                            ("A", "out"), ("B", "out"), ("C", "out"), ("D", "out")])


def gate(name, a, b, control, control_bar, fingers):
    """Transmission gate between a and b, on while control is high."""
    cell.nmos(f"{name}N", a, control, b, fingers=fingers)
    cell.pmos(f"{name}P", a, control_bar, b, fingers=fingers)


# cells; the P array's summing node feeds the OTA's INN, so Cf of the P side
# flips to OUTP and OUTP - OUTN = 8 (INP - INN) less the DAC
cell.block("XOTA", "ota", {"VDD": "VDD", "VSS": "VSS", "IBIAS": "IBIAS", "INP": "SUMN", "INN": "SUMP",
                           "P1": "P1", "P2": "P2", "VCM": "VCM", "CMFB": "CMFB", "VCMI": "VCMI",
                           "OUTP": "OUTP", "OUTN": "OUTN"}, open=["CMFB"])
cell.block("XARRAY", "mdac_caps", {"SUMP": "SUMP", "SUMN": "SUMN", "VSS": "VSS",
                                   **{f"B{group}{side}": f"B{group}{side}" for group in GROUPS for side in SIDES}})
cell.block("XLADDER", "ref_ladder", {"REFP": "REFP", "REFN": "REFN", "VSS": "VSS",
                                     **{f"T{tap}": f"T{tap}" for tap in range(1, 8)}})
cell.block("XCLOCK", "clock", {"VDD": "VDD", "VSS": "VSS", "CLK": "CLK", "VBN": "IBIAS",
                               **{phase: phase for phase in ("P1", "P1B", "P1E", "PR", "PRB", "LA", "SW",
                                                             "LBCD", "P2", "P2B")}})
cell.block("XENCODER", "encoder", {"VDD": "VDD", "VSS": "VSS", "A": "A", "B": "B", "C": "C", "D": "D",
                                   "D2": "D2", "D1": "D1", "D0": "D0"})

# A decides on LA with its plates on T4 as soon as P1 falls; B, C and D take
# the taps that A selects at SW and decide on LBCD
for name, (high, low) in TAPS.items():
    first = name == "A"
    cell.block(f"XCMP{name}", "comparator", {
        "VDD": "VDD", "VSS": "VSS", "VBN": "IBIAS", "INP": "INP", "INN": "INN", "TH": high, "TL": low,
        "SEL": "VDD" if first else "A", "P1": "P1", "P1E": "P1E", "SW": "P1B" if first else "SW",
        "STROBE": "LA" if first else "LBCD", "OUT": name, "OUTB": f"{name}B"})

# input sampling onto every bottom plate in P1
cell.group("sample")
for side, (source, _) in SIDES.items():
    for group, units in GROUPS.items():
        gate(f"SS{group}{side}", source, f"B{group}{side}", "P1", "P1B", SAMPLE_FINGERS * units)

# summing nodes held at VCMI until P1E falls, before P1
cell.group("reset")
for side in SIDES:
    cell.nmos(f"SR{side}", f"SUM{side}", "P1E", "VCMI", w=RESET_WIDTH)

# Cf flips to its output in P2
cell.group("flip")
for side, (_, output) in SIDES.items():
    gate(f"SF{side}", f"BF{side}", output, "P2", "P2B", FLIP_FINGERS)

# outputs shorted until PR falls
cell.group("output_reset")
gate("SO", "OUTP", "OUTN", "PR", "PRB", OUTPUT_RESET_FINGERS)

# DAC: in P2 a group's P plate goes to REFP and its N plate to REFN when its
# comparator is high, the other way round when it is low
cell.group("dac_drivers")
for name in TAPS:
    for level, decision in (("H", name), ("L", f"{name}B")):
        cell.nand(f"GD{name}{level}", ["P2", decision], f"D{name}{level}B")
        cell.inverter(f"ID{name}{level}", f"D{name}{level}B", f"D{name}{level}")

cell.group("dac")
for name in TAPS:
    units = GROUPS[name]
    for side, high_reference, low_reference in (("P", "REFP", "REFN"), ("N", "REFN", "REFP")):
        gate(f"SD{name}{side}H", f"B{name}{side}", high_reference, f"D{name}H", f"D{name}HB",
             DAC_FINGERS * units)
        gate(f"SD{name}{side}L", f"B{name}{side}", low_reference, f"D{name}L", f"D{name}LB",
             DAC_FINGERS * units)

if __name__ == "__main__":
    cell.write(Path(__file__).resolve().parents[1])
