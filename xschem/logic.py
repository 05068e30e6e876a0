"""Thick-oxide CMOS logic cells, described once for their schematic, symbol and layout."""
import json
import math
import re
import sys
from pathlib import Path

from reigm.schematic import XSCHEM_HEADER, place, symbol_text

MODELS = {"nmos": "nfet_g5v0d10v5", "pmos": "pfet_g5v0d10v5"}
BODIES = {"nmos": "VSS", "pmos": "VDD"}
FINGER_WIDTH = 2.0
MIN_WIDTH = 0.42
MIN_LENGTH = 0.5
MIM_SIDES = (2.0, 30.0)

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}
SIDES = ("bottom", "top")

# symbol pin offsets, in the order of the kit symbols' B records
PINS = {
    "nmos": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pmos": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "mim": {"c0": (0, -30), "c1": (0, 30)},
}
SYMBOLS = {"nmos": "sky130_fd_pr/nfet_g5v0d10v5.sym", "pmos": "sky130_fd_pr/pfet_g5v0d10v5.sym",
           "mim": "sky130_fd_pr/cap_mim_m3_1.sym"}

# Magic keeps label text as it is only for these, and netgen compares them
# without folding case. A leading digit could read as the SPICE ground.
NET = re.compile(r"[A-Z][A-Z0-9_]*$")
CELL = re.compile(r"[a-z][a-z0-9_]*$")
GROUP = re.compile(r"[A-Za-z][A-Za-z0-9_]*$")

# schematic grid
PORT_ORIGIN = (-200, -300)
PORT_PITCH = 40
DEVICE_ORIGIN = (100, -200)
DEVICE_PITCH = 200
COLUMNS = 8
BLOCK_PITCH = 400

SYMBOL_FOLDER = Path(__file__).resolve().parent
PIN_BOX = re.compile(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\w+) dir=(in|out|inout)\}", re.MULTILINE)


class LogicError(ValueError):
    pass


def number(value):
    return f"{value:.12g}" if isinstance(value, float) else str(value)


def check_net(net, what):
    if not isinstance(net, str) or not NET.match(net):
        raise LogicError(f"{what} {net!r} must be upper-case letters, digits and underscores, "
                         f"starting with a letter")


def check_positive(value, what, whole=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value <= 0 or (whole and value != int(value)):
        raise LogicError(f"{what} {value!r} must be a positive {'whole ' if whole else ''}number")


class Cell:
    def __init__(self, name, ports, source=None):
        if not isinstance(name, str) or not CELL.match(name):
            raise LogicError(f"cell name {name!r} must be lower-case letters, digits and underscores")
        self.name = name
        self.ports = []
        seen = set()
        for port in ports:
            if len(port) not in (2, 3):
                raise LogicError(f"port {port!r} must be (name, direction) or (name, direction, side)")
            net, direction, *side = port
            check_net(net, "port")
            if direction not in PORT_SYMBOLS:
                raise LogicError(f"port {net} has direction {direction!r}, not one of {', '.join(PORT_SYMBOLS)}")
            if side and side[0] not in SIDES:
                raise LogicError(f"port {net} has side {side[0]!r}, not one of {', '.join(SIDES)}")
            if net in seen:
                raise LogicError(f"port {net} is listed twice")
            seen.add(net)
            self.ports.append((net, direction, side[0] if side else None))
        for rail in BODIES.values():
            if (rail, "inout") not in [(net, direction) for net, direction, _ in self.ports]:
                raise LogicError(f"the bodies sit on {rail}, so it must be an inout port")
        self.source = source or script_name()
        self.devices = {}
        self.blocks = {}
        self.capacitors = []
        self.groups = []
        self.instances = set()
        self.group(name)

    # devices
    def group(self, name, new_row=False):
        if not isinstance(name, str) or not GROUP.match(name):
            raise LogicError(f"group name {name!r} must be letters, digits and underscores")
        if any(group["name"] == name for group in self.groups):
            raise LogicError(f"group {name} is opened twice")
        self.groups.append({"name": name, "new_row": bool(new_row), "nmos": [], "pmos": []})
        return name

    def nmos(self, name, drain, gate, source, l=MIN_LENGTH, fingers=1, w=FINGER_WIDTH):
        self.transistor("nmos", name, drain, gate, source, l, fingers, w)

    def pmos(self, name, drain, gate, source, l=MIN_LENGTH, fingers=1, w=FINGER_WIDTH):
        self.transistor("pmos", name, drain, gate, source, l, fingers, w)

    def transistor(self, kind, name, drain, gate, source, l, fingers, w=FINGER_WIDTH):
        check_net(name, "device")
        for role, net in (("drain", drain), ("gate", gate), ("source", source)):
            check_net(net, f"{name} {role}")
        check_positive(l, f"{name} length")
        if l < MIN_LENGTH:
            raise LogicError(f"{name} length {l} is under the {MIN_LENGTH} um of the thick-oxide devices")
        check_positive(w, f"{name} width")
        if w < MIN_WIDTH:
            raise LogicError(f"{name} width {w} is under the {MIN_WIDTH} um of the thick-oxide devices")
        check_positive(fingers, f"{name} fingers", whole=True)
        if name in self.devices:
            raise LogicError(f"device {name} is added twice")
        instances = [name] if fingers == 1 else [f"{name}_{index}" for index in range(1, fingers + 1)]
        self.claim(instances)
        self.devices[name] = {"kind": kind, "drain": drain, "gate": gate, "source": source,
                              "l": float(l), "w": float(w), "fingers": int(fingers),
                              "instances": instances}
        for instance in instances:
            self.groups[-1][kind].append([instance, name, drain, gate, source])

    def mim(self, name, top, bottom, w, l):
        check_net(name, "capacitor")
        check_net(top, f"{name} top plate")
        check_net(bottom, f"{name} bottom plate")
        for side, value in (("w", w), ("l", l)):
            check_positive(value, f"{name} {side}")
            if not MIM_SIDES[0] <= value <= MIM_SIDES[1]:
                raise LogicError(f"{name} {side}={value} um is outside the kit's "
                                 f"{MIM_SIDES[0]:g} to {MIM_SIDES[1]:g} um")
        if name in self.devices:
            raise LogicError(f"device {name} is added twice")
        self.claim([name])
        self.devices[name] = {"kind": "mim", "top": top, "bottom": bottom, "w": float(w), "l": float(l)}
        self.capacitors.append(name)

    def block(self, name, cell, pins, open=()):
        """An instance of another of the project's cells, from its symbol
        xschem/CELL.sym; pins maps each of its ports to a net, and open names
        the ports whose nets may reach nothing else."""
        check_net(name, "block")
        if not isinstance(cell, str) or not CELL.match(cell):
            raise LogicError(f"{name}: cell name {cell!r} must be lower-case letters, digits and underscores")
        directions = {port: direction for port, _, direction in symbol_pins(cell)}
        ports = list(directions)
        if not isinstance(pins, dict) or set(pins) != set(ports):
            given = ", ".join(sorted(pins)) if isinstance(pins, dict) else repr(pins)
            raise LogicError(f"{name}: pins {given} should be the ports of {cell}, {', '.join(ports)}")
        for port, net in pins.items():
            check_net(net, f"{name} pin {port}")
        for port in open:
            if port not in pins:
                raise LogicError(f"{name}: open pin {port} is not a port of {cell}")
        if name in self.devices or name in self.blocks:
            raise LogicError(f"device {name} is added twice")
        self.claim([name])
        self.blocks[name] = {"cell": cell, "pins": dict(pins), "directions": directions,
                             "open": {pins[port] for port in open}}

    def claim(self, instances):
        for instance in instances:
            if instance in self.instances:
                raise LogicError(f"instance {instance} is used twice")
        self.instances.update(instances)

    # gates
    def inverter(self, name, a, y, n=1, p=1, l=MIN_LENGTH):
        self.nmos(f"{name}N", y, a, "VSS", l, n)
        self.pmos(f"{name}P", y, a, "VDD", l, p)
        return y

    def nand(self, name, inputs, y, n=1, p=1, l=MIN_LENGTH):
        self.stack("nmos", "pmos", name, inputs, y, n, p, l)
        return y

    def nor(self, name, inputs, y, n=1, p=1, l=MIN_LENGTH):
        self.stack("pmos", "nmos", name, inputs, y, p, n, l)
        return y

    # The first input is nearest the output in the series stack
    def stack(self, series, parallel, name, inputs, y, series_fingers, parallel_fingers, l):
        if len(inputs) < 2:
            raise LogicError(f"{name} needs two inputs or more")
        letter = {"nmos": "N", "pmos": "P"}
        add = {"nmos": self.nmos, "pmos": self.pmos}
        upper = y
        for index, net in enumerate(inputs, 1):
            lower = BODIES[series] if index == len(inputs) else f"{name}_X{index}"
            add[series](f"{name}{letter[series]}{index}", upper, net, lower, l, series_fingers)
            upper = lower
        for index, net in enumerate(inputs, 1):
            add[parallel](f"{name}{letter[parallel]}{index}", y, net, BODIES[parallel], l, parallel_fingers)

    # checks
    def terminals(self):
        """(net, role) for every device terminal, bodies included."""
        result = []
        for device in self.devices.values():
            if device["kind"] == "mim":
                result += [(device["top"], "plate"), (device["bottom"], "plate")]
            else:
                copies = device["fingers"]
                result += [(device["drain"], "channel")] * copies + [(device["source"], "channel")] * copies
                result += [(device["gate"], "gate")] * copies + [(BODIES[device["kind"]], "body")] * copies
        # a block's output or inout pin may drive its net; its input only loads it
        for block in self.blocks.values():
            result += [(net, "gate" if block["directions"][port] == "in" else "block")
                       for port, net in block["pins"].items()]
        return result

    def check(self):
        ports = {net: direction for net, direction, _ in self.ports}
        roles = {}
        for net, role in self.terminals():
            roles.setdefault(net, []).append(role)
        for net in ports:
            if net not in roles:
                raise LogicError(f"port {net} connects to no device")
        for net, found in roles.items():
            if net in ports:
                if ports[net] == "out" and not {"channel", "plate", "block"} & set(found):
                    raise LogicError(f"output {net} is driven by no device")
                continue
            if len(found) < 2 and not any(net in block["open"] for block in self.blocks.values()):
                raise LogicError(f"net {net} has a single terminal")
            if not {"channel", "plate", "block"} & set(found):
                raise LogicError(f"net {net} only reaches gates, so nothing drives it")
        for net, _, side in self.ports:
            if side == "top" and self.capacitors:
                raise LogicError(f"port {net} can't reach the top edge past the capacitor row")
        for group in self.groups:
            if group["name"] != self.name and not group["nmos"] and not group["pmos"]:
                raise LogicError(f"group {group['name']} holds no transistor")
        if not any(group["nmos"] or group["pmos"] for group in self.groups):
            raise LogicError(f"cell {self.name} has no transistor")

    # output
    def note(self):
        return f"Generated by {self.source} with xschem/logic.py; do not edit."

    def side_of(self, net, direction, side):
        if side:
            return side
        if self.capacitors or net == "VSS" or direction == "in":
            return "bottom"
        return "top"

    def schematic(self):
        lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]
        x, y = PORT_ORIGIN
        for index, (net, direction, _) in enumerate(self.ports):
            lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {x} {y + PORT_PITCH * index} 0 0 "
                         f"{{name=p{index + 1} lab={net}}}")

        # Devices go on a grid with no wires; each pin end gets a net label
        slot = 0
        labels = 0
        for name, device in self.devices.items():
            kind = device["kind"]
            if kind == "mim":
                copies = [(name, {"c0": device["top"], "c1": device["bottom"]},
                           f"model=cap_mim_m3_1 W={number(device['w'])} L={number(device['l'])} MF=1")]
            else:
                nets = {"D": device["drain"], "G": device["gate"], "S": device["source"], "B": BODIES[kind]}
                copies = [(instance, nets, f"model={MODELS[kind]} W={number(device['w'])} "
                                           f"L={number(device['l'])} nf=1 mult=1")
                          for instance in device["instances"]]
            for instance, nets, values in copies:
                x = DEVICE_ORIGIN[0] + DEVICE_PITCH * (slot % COLUMNS)
                y = DEVICE_ORIGIN[1] + DEVICE_PITCH * (slot // COLUMNS)
                slot += 1
                # spiceprefix=X puts the subcircuit X in front of the name
                lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{name={instance} {values} spiceprefix=X}}")
                for pin, (dx, dy) in PINS[kind].items():
                    labels += 1
                    flip = 1 if dx > 0 else 0
                    lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                                 f"{{name=l{labels} sig_type=std_logic lab={nets[pin]}}}")

        # blocks in a row of their own below the devices, one wide slot each
        rows = max(1, math.ceil(slot / COLUMNS))
        y = DEVICE_ORIGIN[1] + DEVICE_PITCH * (rows - 1) + 150
        for index, (name, block) in enumerate(self.blocks.items()):
            x = DEVICE_ORIGIN[0] + BLOCK_PITCH * index
            lines.append(f"C {{{block['cell']}.sym}} {x} {y + BLOCK_PITCH // 2} 0 0 {{name={name}}}")
            for port, (dx, dy), _ in symbol_pins(block["cell"]):
                labels += 1
                flip = 1 if dx > 0 else 0
                lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + BLOCK_PITCH // 2 + dy} 0 {flip} "
                             f"{{name=l{labels} sig_type=std_logic lab={block['pins'][port]}}}")
        if self.blocks:
            y += BLOCK_PITCH
        lines.append(f"T {{{self.note()}}} {DEVICE_ORIGIN[0]} {y} 0 0 0.3 0.3 {{}}")
        return "\n".join(lines) + "\n"

    def symbol(self):
        text = symbol_text(self.name, [(net, direction) for net, direction, _ in self.ports])
        # the version block may hold comment lines, as the kit's symbols do
        return text.replace(XSCHEM_HEADER, f"{XSCHEM_HEADER[:-1]}\n* {self.note()}\n}}", 1)

    def layout(self):
        devices = {}
        for name, device in self.devices.items():
            if device["kind"] != "mim":
                devices[name] = {"model": MODELS[device["kind"]], "finger": device["w"], "l": device["l"],
                                 "nf": 1, "fingers": device["fingers"]}
        record = {
            "cell": self.name,
            "ports": [{"name": net, "direction": direction, "side": self.side_of(net, direction, side)}
                      for net, direction, side in self.ports],
            "devices": devices,
            "groups": [group for group in self.groups if group["nmos"] or group["pmos"]],
            "capacitors": [{"name": name, "top": self.devices[name]["top"],
                            "bottom": self.devices[name]["bottom"],
                            "w": self.devices[name]["w"], "l": self.devices[name]["l"]}
                           for name in self.capacitors],
        }
        body = json.dumps(record, indent=1)
        # the note goes on the first line, as a key that the generator ignores
        return "{" + f'"generated": {json.dumps(self.note())},' + body[1:] + "\n"

    def write(self, folder):
        """Writes xschem/NAME.sch, xschem/NAME.sym and layout/NAME.json under
        folder, all of them or none. A cell of blocks gets no layout record,
        since layout/logic.tcl places transistors only."""
        self.check()
        folder = Path(folder)
        texts = {folder / "xschem" / f"{self.name}.sch": self.schematic(),
                 folder / "xschem" / f"{self.name}.sym": self.symbol()}
        if not self.blocks:
            texts[folder / "layout" / f"{self.name}.json"] = self.layout()
        place(texts)
        return list(texts)


def symbol_pins(cell):
    """(port, offset, direction) of each pin box of xschem/CELL.sym, in the symbol's order."""
    path = SYMBOL_FOLDER / f"{cell}.sym"
    try:
        text = path.read_text()
    except OSError as problem:
        raise LogicError(f"cell {cell} has no symbol {path}: {problem.strerror}") from None
    pins = []
    for match in PIN_BOX.finditer(text):
        left, top, right, bottom, name, direction = match.groups()
        pins.append((name, (round((float(left) + float(right)) / 2), round((float(top) + float(bottom)) / 2)),
                     direction))
    if not pins:
        raise LogicError(f"symbol {path} has no pin")
    return pins


def script_name():
    """The description script as a path from the project root, for the note."""
    script = Path(sys.argv[0]).resolve()
    root = Path(__file__).resolve().parents[1]
    try:
        return str(script.relative_to(root))
    except ValueError:
        return script.name
