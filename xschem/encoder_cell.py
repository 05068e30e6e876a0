#!/usr/bin/env python3
"""Encoder of the stage: D2 = A, D1 = MAJ(B, C, D), D0 = B xor C xor D."""
from pathlib import Path

from logic import Cell

cell = Cell("encoder", ports=[("VDD", "inout"), ("VSS", "inout"), ("A", "in"), ("B", "in"), ("C", "in"),
                              ("D", "in"), ("D2", "out"), ("D1", "out"), ("D0", "out")])

# Mirror full adder on B, C and D. Its carry and sum come out inverted.
cell.group("carry")
cell.nmos("MCN1", "CARRY_B", "B", "CN1")
cell.nmos("MCN2", "CN1", "C", "VSS")
cell.nmos("MCN3", "CARRY_B", "D", "CN2")
cell.nmos("MCN4", "CN2", "B", "VSS")
cell.nmos("MCN5", "CN2", "C", "VSS")
cell.pmos("MCP1", "CARRY_B", "B", "CP1")
cell.pmos("MCP2", "CP1", "C", "VDD")
cell.pmos("MCP3", "CARRY_B", "D", "CP2")
cell.pmos("MCP4", "CP2", "B", "VDD")
cell.pmos("MCP5", "CP2", "C", "VDD")

cell.group("sum")
cell.nmos("MSN1", "SUM_B", "CARRY_B", "SN1")
cell.nmos("MSN2", "SN1", "B", "VSS")
cell.nmos("MSN3", "SN1", "C", "VSS")
cell.nmos("MSN4", "SN1", "D", "VSS")
cell.nmos("MSN5", "SUM_B", "B", "SN2")
cell.nmos("MSN6", "SN2", "C", "SN3")
cell.nmos("MSN7", "SN3", "D", "VSS")
cell.pmos("MSP1", "SUM_B", "CARRY_B", "SP1")
cell.pmos("MSP2", "SP1", "B", "VDD")
cell.pmos("MSP3", "SP1", "C", "VDD")
cell.pmos("MSP4", "SP1", "D", "VDD")
cell.pmos("MSP5", "SUM_B", "B", "SP2")
cell.pmos("MSP6", "SP2", "C", "SP3")
cell.pmos("MSP7", "SP3", "D", "VDD")

# Output drivers, and A through two of them
cell.group("outputs")
cell.inverter("ID1", "CARRY_B", "D1")
cell.inverter("ID0", "SUM_B", "D0")
cell.inverter("IA", "A", "A_B")
cell.inverter("ID2", "A_B", "D2")

if __name__ == "__main__":
    cell.write(Path(__file__).resolve().parents[1])
