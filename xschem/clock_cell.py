#!/usr/bin/env python3
"""Clock generator of the stage: the phases of one conversion from the rising edge of CLK."""
from pathlib import Path

from logic import Cell

TIMER_LENGTH = 4.0  # the sample timer's starve devices, as long as the VBN diode's

cell = Cell("clock", ports=[("VDD", "inout"), ("VSS", "inout"), ("CLK", "in"), ("VBN", "in"),
                            ("P1", "out"), ("P1B", "out"), ("P1E", "out"), ("PR", "out"), ("PRB", "out"),
                            ("LA", "out"), ("SW", "out"), ("LBCD", "out"), ("P2", "out"), ("P2B", "out")])


def delay(name, inputs, reset, x, y, length, fingers=1, series=1, side=None, hold=0, new_row=False):
    """Current-starved gate into a detector that snaps back. X falls at the
    VBN current once every input is high and is pulled up at once when one
    falls. Y rises when X has fallen about a PMOS threshold and then pulls X
    down the rest of the way, so the slow ramp never meets an unstarved gate.
    RESET pulls Y down once X is back up, so the two never fight. The first
    input is the one that ends the delay."""
    cell.group(name.lower(), new_row)

    # ramp; the starve sits above the inputs, so X shares no charge with the
    # stack when the inputs rise
    for index, net in enumerate(inputs, 1):
        cell.pmos(f"{name}P{index}", x, net, "VDD")
    upper = x
    for index in range(1, series + 1):
        cell.nmos(f"{name}NS{index}", upper, "VBN", f"{name}_S{index}", length, fingers)
        upper = f"{name}_S{index}"
    for index, net in enumerate(inputs, 1):
        lower = "VSS" if index == len(inputs) else f"{name}_I{index}"
        cell.nmos(f"{name}N{index}", upper, net, lower)
        upper = lower
    if side:
        cell.mim(f"{name}C", x, "VSS", side, side)

    # detector, with a starved pull-down that holds Y low through a long ramp
    cell.pmos(f"{name}PD", y, x, "VDD")
    if hold:
        cell.nmos(f"{name}ND", y, x, f"{name}_D1")
        for index in range(1, hold + 1):
            lower = "VSS" if index == hold else f"{name}_D{index + 1}"
            cell.nmos(f"{name}NB{index}", f"{name}_D{index}", "VBN", lower, length)

    # snap and reset
    cell.nmos(f"{name}NF", x, y, f"{name}_F")
    cell.nmos(f"{name}NE", f"{name}_F", inputs[0], "VSS")
    cell.nmos(f"{name}NZ", y, x, f"{name}_Z")
    cell.nmos(f"{name}NR", f"{name}_Z", reset, "VSS")


# rising-edge detector and RUN: the edge sets RUN once a CLK period, the end
# of the sample time clears it
cell.group("edge")
cell.mim("CVBN", "VBN", "VSS", 20, 20)  # VBN decoupling: the delay cells' edges must not kick the shared bias
cell.inverter("ICK", "CLK", "CKB", l=1.0)  # long, so the CLK edges draw less crowbar
cell.nor("GAR", ["RUN", "ARMB"], "ARM")
cell.nor("GAB", ["CKB", "ARM"], "ARMB")

# RUNB = not (RUN or (CLK and ARM))
cell.group("run")
cell.nmos("GRBN1", "RUNB", "RUN", "VSS")
cell.nmos("GRBN2", "RUNB", "CLK", "GRB_X1")
cell.nmos("GRBN3", "GRB_X1", "ARM", "VSS")
cell.pmos("GRBP1", "GRB_X2", "RUN", "VDD")
cell.pmos("GRBP2", "RUNB", "CLK", "GRB_X2")
cell.pmos("GRBP3", "RUNB", "ARM", "GRB_X2")
cell.nor("GRN", ["END", "RUNB"], "RUN")

# sample time and the P1E to P1 gap
delay("DT", ["RUN"], "RUNB", "XT", "TRIP", TIMER_LENGTH, series=2, side=3.5, hold=3)
delay("D0", ["TRIP"], "XT", "X0", "END", 0.75)

# sample family: P1 rises a non-overlap delay after P2 falls, P1E falls at
# the trip and P1 one delay later
delay("D6", ["RUN", "P2B"], "RUNB", "X6", "Y6", 0.5, new_row=True)
cell.group("sample_out")
cell.inverter("IP1", "X6", "P1")
cell.inverter("IP1B", "P1", "P1B")
cell.nor("GP1E", ["X6", "TRIP"], "P1E")

# amplify family after P1 falls, reset in a ripple from the CLK edge
delay("D1", ["RUNB", "P1B"], "RUN", "X1", "LA", 1.0, fingers=2, new_row=True)
delay("D2", ["LA"], "X1", "X2", "SW", 1.0)
delay("D3", ["SW"], "X2", "X3", "LBCD", 1.25)
delay("D4", ["LBCD"], "X3", "X4", "Y4", 1.0)

cell.group("amplify_out")
cell.inverter("IP2", "X4", "P2")
cell.inverter("IP2B", "P2", "P2B")

# PR: set with P1, cleared with LBCD
cell.group("reset_out")
cell.nor("GPR", ["LBCD", "PRB"], "PR")
cell.nor("GPRB", ["Y6", "PR"], "PRB")

if __name__ == "__main__":
    cell.write(Path(__file__).resolve().parents[1])
