"""Written schematics netlisted by xschem against the own netlist, and the netlist parser."""
import dataclasses
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from reigm.netlist import NetlistError, compare, parse_subckt
from reigm.schematic import (DEVICES, PORT_SYMBOLS, Instance, spice_netlist, write_schematic,
                             write_symbol)

ROOT = Path(__file__).resolve().parents[1]
CELL = "ota5t"

# not in name or direction order, to show that the .sch order is kept
PORTS = [("VDD", "inout"), ("INP", "in"), ("INN", "in"), ("OUT", "out"),
         ("VBN", "in"), ("VSS", "inout")]


def nmos(name, drain, gate, source, width, length, fingers, mult=1):
    return Instance(name, "nfet_g5v0d10v5", {"D": drain, "G": gate, "S": source, "B": "VSS"},
                    {"W": width, "L": length, "nf": fingers, "mult": mult})


def pmos(name, drain, gate, source, width, length, fingers, mult=1):
    return Instance(name, "pfet_g5v0d10v5", {"D": drain, "G": gate, "S": source, "B": "VDD"},
                    {"W": width, "L": length, "nf": fingers, "mult": mult})


# five-transistor amplifier, load and compensation caps, two-segment feedback resistor
INSTANCES = [
    nmos("XM1", "N1", "INP", "TAIL", 8.0, 1.0, 2),
    nmos("XM2", "OUT", "INN", "TAIL", 8.0, 1.0, 2),
    pmos("XM3", "N1", "N1", "VDD", 4.5, 2.0, 1),
    pmos("XM4", "OUT", "N1", "VDD", 4.5, 2.0, 1),
    nmos("XM5", "TAIL", "VBN", "VSS", 2.0, 1.5, 1, 4),
    Instance("XC1", "cap_mim_m3_1", {"c0": "OUT", "c1": "VSS"}, {"W": 5.44, "L": 5.44, "MF": 2}),
    Instance("XC2", "cap_mim_m3_1", {"c0": "N1", "c1": "OUT"}, {"W": 10.0, "L": 7.5, "MF": 1}),
    Instance("XR1", "res_xhigh_po_0p69", {"P": "OUT", "M": "RMID", "B": "VSS"}, {"L": 12.5, "mult": 1}),
    Instance("XR2", "res_xhigh_po_0p69", {"P": "RMID", "M": "INN", "B": "VSS"}, {"L": 12.5, "mult": 2}),
]


def run_xschem(schematic, folder):
    """Netlists a schematic with the Makefile's command and returns the text."""
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not installed")
    Path.home().joinpath(".xschem").mkdir(exist_ok=True)
    netlist = Path(folder) / f"{schematic.stem}.spice"
    netlist.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", "xschem/xschemrc",
               "--tcl", "set lvs_netlist 1", "-o", str(folder), "-N", netlist.name, str(schematic)]

    # xschem prints its messages only when stdin is a pipe, so an empty one
    # is given. It exits with 10 on an ERC error but with 0 on a missing
    # symbol, which leaves a comment in the netlist instead.
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60, input="")
    log = run.stdout[-2000:] + run.stderr[-2000:]
    if run.returncode != 0 or not netlist.is_file():
        pytest.fail(f"xschem exited with {run.returncode} for {schematic.name}:\n{log}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        pytest.fail(f"xschem found no symbol for an instance of {schematic.name}:\n{text}")
    return text


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("schematic")
    write_schematic(folder / f"{CELL}.sch", CELL, PORTS, INSTANCES,
                    notes=["Test cell of reigm's schematic writer."])
    own = spice_netlist(CELL, PORTS, INSTANCES)
    (folder / f"{CELL}_own.spice").write_text(own)
    return own, run_xschem(folder / f"{CELL}.sch", folder)


def kit_pins(symbol):
    """Pin name and box centre of every B 5 record, in file order."""
    pins = {}
    for line in symbol.read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*?name=(\w+)", line)
        if match:
            x1, y1, x2, y2 = map(float, match.groups()[:4])
            pins[match.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


@pytest.mark.parametrize("device", DEVICES)
def test_pin_table_matches_kit_symbol(device):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    symbol = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "xschem" / DEVICES[device].symbol
    if not symbol.is_file():
        pytest.fail(f"{symbol} is missing")
    pins = kit_pins(symbol)
    assert list(pins) == list(DEVICES[device].pins)
    for pin, point in DEVICES[device].pins.items():
        assert pins[pin] == pytest.approx(point), pin


def test_xschem_netlist_matches_own(netlists):
    own_text, xschem_text = netlists
    own = parse_subckt(own_text, CELL)
    netlisted = parse_subckt(xschem_text, CELL)
    assert len(own.devices) == len(INSTANCES)
    assert own.ports == [name.lower() for name, _ in PORTS]
    assert compare(own, netlisted) == []


def test_symbol_pins_follow_the_subckt(tmp_path):
    write_schematic(tmp_path / f"{CELL}.sch", CELL, PORTS, INSTANCES)
    write_symbol(tmp_path / f"{CELL}.sym", CELL, PORTS)

    # A symbol next to the schematic is not on the library path, so the
    # parent names it by its full path. Its pins get ports of the parent
    # because xschem exits with 10 on an undriven input net.
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{tmp_path / CELL}.sym}} 0 0 0 0 {{name=x1}}"]
    left = [name for name, direction in PORTS if direction == "in"]
    right = [name for name, direction in PORTS if direction != "in"]
    rows = max(len(left), len(right))
    for index, (name, direction) in enumerate(PORTS):
        side, names = (-100, left) if direction == "in" else (100, right)
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {side} {-10 * rows + 20 * names.index(name)} "
                     f"0 0 {{name=p{index + 1} lab=top_{name}}}")
    (tmp_path / "parent.sch").write_text("\n".join(lines) + "\n")

    text = run_xschem(tmp_path / "parent.sch", tmp_path)
    parent = parse_subckt(text, "parent")
    assert parent.devices["x1"]["model"] == CELL
    assert parent.devices["x1"]["nets"] == [f"top_{name}".lower() for name, _ in PORTS]
    assert parent.devices["x1"]["params"] == {}
    assert parent.ports == [f"top_{name}".lower() for name, _ in PORTS]
    assert parse_subckt(text, CELL).ports == [name.lower() for name, _ in PORTS]


def changed(name, pins=None, params=None, remove=False):
    instances = []
    for instance in INSTANCES:
        if instance.name != name:
            instances.append(instance)
        elif not remove:
            instances.append(dataclasses.replace(instance, pins=instance.pins | (pins or {}),
                                                 params=instance.params | (params or {})))
    return instances


@pytest.mark.parametrize("instances, ports, expected", [
    (changed("XM1", pins={"D": "TAIL", "S": "N1"}), PORTS, "xm1: nets"),
    (changed("XM5", params={"W": 16.5}), PORTS, "xm5: w="),
    (changed("XM2", params={"nf": 1}), PORTS, "xm2: nf="),
    (changed("XC1", params={"MF": 3}), PORTS, "xc1: m="),
    (changed("XR2", params={"mult": 1}), PORTS, "xr2: mult="),
    (changed("XR1", pins={"P": "RMID", "M": "OUT"}), PORTS, "xr1: nets"),
    (changed("XC2", remove=True), PORTS, "xc2 is missing"),
    (INSTANCES, PORTS[1:] + PORTS[:1], "ports"),
])
def test_changed_device_is_reported(netlists, instances, ports, expected):
    netlisted = parse_subckt(netlists[1], CELL)
    differences = compare(parse_subckt(spice_netlist(CELL, ports, instances), CELL), netlisted)
    assert len(differences) >= 1
    assert any(line.startswith(expected) for line in differences), differences


def test_continuations_and_expressions():
    text = """** sch_path: cell.sch
.subckt cell d g s
XM1 d g s s sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' sa=0 mult=1 m=1
XC1 D S sky130_fd_pr__cap_mim_m3_1 W=5.44u L={5.44u} m=2
.ends
"""
    cell = parse_subckt(text, "CELL")
    assert cell.ports == ["d", "g", "s"]
    assert cell.devices["xm1"]["params"] == {"l": 1.0, "w": 4.0, "nf": 2.0,
                                             "ad": "int((nf+1)/2) * W/nf * 0.29",
                                             "nrd": "0.29 / W", "sa": 0.0, "mult": 1.0, "m": 1.0}
    assert cell.devices["xc1"]["nets"] == ["d", "s"]
    assert cell.devices["xc1"]["params"]["w"] == pytest.approx(5.44e-6)
    assert cell.devices["xc1"]["params"]["l"] == "5.44u"


@pytest.mark.parametrize("line", [
    "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W= nf=2",
    "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W=4 nf=2 m",
    "XM9 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=1 W='4 nf=2",
    "XM9 sky130_fd_pr__nfet_g5v0d10v5 L=1",
    "M9 a b c d nfet L=1 W=4",
    ".param w=4",
])
def test_garbled_line_raises(netlists, line):
    own = netlists[0].replace(".ends", f"{line}\n.ends")
    with pytest.raises(NetlistError, match="line 11"):
        parse_subckt(own, CELL)


def test_missing_subckt_raises(netlists):
    with pytest.raises(NetlistError, match="no .subckt ota5 "):
        parse_subckt(netlists[1], "ota5")


def test_duplicate_device_raises(netlists):
    own = netlists[0].replace(".ends", "XC1 OUT VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1\n.ends")
    with pytest.raises(NetlistError, match="device xc1 is defined twice"):
        parse_subckt(own, CELL)


def test_missing_ends_raises(netlists):
    with pytest.raises(NetlistError, match="has no .ends"):
        parse_subckt(netlists[0].replace(".ends", ""), CELL)
