"""xschem schematics, symbols and SPICE subcircuits for cells of kit devices."""
import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from reigm.kit import model_name

XSCHEM_HEADER = "v {xschem version=3.4.7 file_version=1.2}"


class SchematicError(ValueError):
    pass


class OutputError(RuntimeError):
    """A file that cannot be written where it was asked for."""


@dataclass
class Instance:
    name: str
    device: str
    pins: dict
    params: dict


@dataclass(frozen=True)
class Device:
    symbol: str
    pins: dict
    params: tuple
    fixed: dict
    fields: tuple
    integers: tuple = ()


# Pins are listed in the order of the B records of each kit symbol, which is
# the order xschem writes them in. The resistor symbol lists M before P, so
# its netlist line reads M P B.
# Fields follow the symbol's lvs_format (format for the resistor, which has no
# lvs_format) as (netlist key, attribute) pairs.
DEVICES = {
    "nfet_g5v0d10v5": Device(
        symbol="sky130_fd_pr/nfet_g5v0d10v5.sym",
        pins={"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
        params=("W", "L", "nf", "mult"), fixed={},
        fields=(("L", "L"), ("W", "W"), ("nf", "nf"), ("m", "mult")),
        integers=("nf", "mult")),
    "pfet_g5v0d10v5": Device(
        symbol="sky130_fd_pr/pfet_g5v0d10v5.sym",
        pins={"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
        params=("W", "L", "nf", "mult"), fixed={},
        fields=(("L", "L"), ("W", "W"), ("nf", "nf"), ("m", "mult")),
        integers=("nf", "mult")),
    "cap_mim_m3_1": Device(
        symbol="sky130_fd_pr/cap_mim_m3_1.sym",
        pins={"c0": (0, -30), "c1": (0, 30)},
        params=("W", "L", "MF"), fixed={},
        fields=(("W", "W"), ("L", "L"), ("m", "MF")),
        integers=("MF",)),
    "res_xhigh_po_0p69": Device(
        symbol="sky130_fd_pr/res_xhigh_po_0p69.sym",
        pins={"M": (0, 30), "P": (0, -30), "B": (-20, 0)},
        params=("L", "mult"), fixed={},
        fields=(("L", "L"), ("mult", "mult"), ("m", "mult")),
        integers=("mult",)),
}

PORT_SYMBOLS = {"in": "devices/ipin.sym", "out": "devices/opin.sym", "inout": "devices/iopin.sym"}

# schematic grid
PORT_ORIGIN = (-200, -300)
PORT_PITCH = 40
DEVICE_ORIGIN = (100, -200)
DEVICE_PITCH = 200
COLUMNS = 6

# xschem reads brackets as bus ranges and some other characters as attribute
# syntax, so names are kept to letters, digits and underscores.
NAME = re.compile(r"[A-Za-z0-9_]+$")


def number(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.12g}"


def check_name(kind, name):
    if not isinstance(name, str) or not NAME.match(name):
        raise SchematicError(f"{kind} name {name!r} must contain only letters, digits and underscores")


def check_ports(cell, ports):
    check_name("cell", cell)
    seen = set()
    for name, direction in ports:
        check_name("port", name)
        if direction not in PORT_SYMBOLS:
            raise SchematicError(f"port {name} has direction {direction!r}, "
                                 f"not one of {', '.join(PORT_SYMBOLS)}")
        if name.lower() in seen:
            raise SchematicError(f"port {name} is listed twice")
        seen.add(name.lower())


def check_instances(instances):
    seen = set()
    for instance in instances:
        check_name("instance", instance.name)
        if not instance.name.upper().startswith("X") or len(instance.name) < 2:
            raise SchematicError(f"instance {instance.name} must be X followed by the schematic name")
        if instance.name.lower() in seen:
            raise SchematicError(f"instance {instance.name} is listed twice")
        seen.add(instance.name.lower())
        if instance.device not in DEVICES:
            raise SchematicError(f"{instance.name}: device {instance.device} is not one of "
                                 f"{', '.join(DEVICES)}")
        device = DEVICES[instance.device]

        if set(instance.pins) != set(device.pins):
            raise SchematicError(f"{instance.name}: pins {', '.join(sorted(instance.pins))} "
                                 f"should be {', '.join(device.pins)}")
        for net in instance.pins.values():
            check_name(f"{instance.name} net", net)

        if set(instance.params) != set(device.params):
            raise SchematicError(f"{instance.name}: parameters {', '.join(sorted(instance.params))} "
                                 f"should be {', '.join(device.params)}")
        for key, value in instance.params.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) \
                    or not math.isfinite(value) or value <= 0:
                raise SchematicError(f"{instance.name}: {key}={value!r} must be a positive number")
            if key in device.integers and value != int(value):
                raise SchematicError(f"{instance.name}: {key}={value!r} must be a whole number")


def values(instance):
    device = DEVICES[instance.device]
    merged = {key: int(value) if key in device.integers else value
              for key, value in instance.params.items()}
    return merged | device.fixed


def escape(text):
    return re.sub(r"([\\{}])", r"\\\1", text)


def schematic_text(cell, ports, instances, notes=()):
    check_ports(cell, ports)
    check_instances(instances)
    lines = [XSCHEM_HEADER, "G {}", "K {}", "V {}", "S {}", "E {}"]

    # ports, in the order of the .subckt line
    x, y = PORT_ORIGIN
    for index, (name, direction) in enumerate(ports):
        lines.append(f"C {{{PORT_SYMBOLS[direction]}}} {x} {y + PORT_PITCH * index} 0 0 "
                     f"{{name=p{index + 1} lab={name}}}")

    # Devices go on a grid with no wires. Every pin end gets a net label,
    # which xschem joins to the pin it sits on.
    labels = 0
    for index, instance in enumerate(instances):
        device = DEVICES[instance.device]
        x = DEVICE_ORIGIN[0] + DEVICE_PITCH * (index % COLUMNS)
        y = DEVICE_ORIGIN[1] + DEVICE_PITCH * (index // COLUMNS)
        # spiceprefix=X puts the X back in front of the name in the netlist
        attributes = [f"name={instance.name[1:]}", f"model={instance.device}"]
        attributes += [f"{key}={number(value)}" for key, value in values(instance).items()]
        attributes.append("spiceprefix=X")
        lines.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{{' '.join(attributes)}}}")
        for pin, (dx, dy) in device.pins.items():
            labels += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{labels} sig_type=std_logic lab={instance.pins[pin]}}}")

    rows = max(1, math.ceil(len(instances) / COLUMNS))
    y = DEVICE_ORIGIN[1] + DEVICE_PITCH * (rows - 1) + 150
    for index, note in enumerate(notes):
        lines.append(f"T {{{escape(note)}}} {DEVICE_ORIGIN[0]} {y + 40 * index} 0 0 0.3 0.3 {{}}")

    return "\n".join(lines) + "\n"


def symbol_text(cell, ports):
    check_ports(cell, ports)
    left = [name for name, direction in ports if direction == "in"]
    right = [name for name, direction in ports if direction != "in"]
    rows = max(len(left), len(right), 1)
    half = 10 * rows + 20
    lines = [XSCHEM_HEADER, "G {}",
             "K {type=subcircuit", 'format="@name @pinlist @symname"', 'template="name=x1"', "}",
             "V {}", "S {}", "E {}",
             f"L 4 -80 {-half} 80 {-half} {{}}", f"L 4 80 {-half} 80 {half} {{}}",
             f"L 4 80 {half} -80 {half} {{}}", f"L 4 -80 {half} -80 {-half} {{}}"]

    # Pin boxes go out in port order whatever their side, because xschem
    # takes the pin order of an instance line from the order of these records.
    pins, texts = [], []
    for name, direction in ports:
        side = -1 if direction == "in" else 1
        row = (left if side < 0 else right).index(name)
        y = -half + 20 + 20 * row
        lines.append(f"L 7 {100 * side} {y} {80 * side} {y} {{}}")
        pins.append(f"B 5 {100 * side - 2.5} {y - 2.5} {100 * side + 2.5} {y + 2.5} "
                    f"{{name={name} dir={direction}}}")
        texts.append(f"T {{{name}}} {75 * side} {y - 6} 0 {1 if side > 0 else 0} 0.2 0.2 {{}}")
    lines += pins + texts
    lines += [f"T {{@symname}} -40 {half - 18} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} -40 {-half - 20} 0 0 0.25 0.25 {{}}"]

    return "\n".join(lines) + "\n"


def write_schematic(path, cell, ports, instances, notes=()):
    check_outputs(cell, path)
    return place({Path(path): schematic_text(cell, ports, instances, notes)})[0]


def write_symbol(path, cell, ports):
    return place({Path(path): symbol_text(cell, ports)})[0]


def device_line(instance):
    device = DEVICES[instance.device]
    merged = values(instance)
    nets = [instance.pins[pin] for pin in device.pins]
    fields = [f"{key}={number(merged[attribute])}" for key, attribute in device.fields]
    return " ".join([instance.name, *nets, model_name(instance.device), *fields])


def spice_netlist(cell, ports, instances):
    check_ports(cell, ports)
    check_instances(instances)
    lines = [f".subckt {cell} {' '.join(name for name, _ in ports)}"]
    lines += [device_line(instance) for instance in instances]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


# output files
def check_outputs(cell, schematic_path, params_path=None):
    """The names a cell's files must have: xschem names the subcircuit after the
    schematic, and the layout generators read sizing/CELL.json."""
    schematic_path = Path(schematic_path)
    if schematic_path.stem != cell or schematic_path.suffix != ".sch":
        raise SchematicError(f"xschem names the subcircuit after the file, so schematic "
                             f"{schematic_path} cannot hold cell {cell}; name it {cell}.sch")
    if params_path is not None:
        params_path = Path(params_path)
        if params_path.stem != cell or params_path.suffix != ".json":
            raise SchematicError(f"parameter file {params_path} cannot hold cell {cell}; the "
                                 f"layout generators read it as {cell}.json")


def check_writable(paths):
    """Every path can be written: not a folder, and its nearest existing folder writable."""
    for path in map(Path, paths):
        if path.is_dir():
            raise OutputError(f"{path} is a folder")
        folder = path.parent
        while not folder.exists() and folder != folder.parent:
            folder = folder.parent
        if not folder.is_dir():
            raise OutputError(f"{path} cannot be written: {folder} is not a folder")
        if not os.access(folder, os.W_OK | os.X_OK):
            raise OutputError(f"{path} cannot be written: {folder} is not writable")


def make_folders(paths, created):
    """Creates the missing parents of paths, listing each in created as it is made."""
    for path in paths:
        missing = [folder for folder in (path.parent, *path.parent.parents)
                   if not folder.exists()]
        for folder in reversed(missing):
            folder.mkdir()
            created.append(folder)


def remove_folders(created):
    for folder in reversed(created):
        try:
            folder.rmdir()
        except OSError:
            pass


def place(files):
    """Writes {path: text} to temporary names beside each path, then renames them all;
    a failure before the renames leaves no file and no new folder behind."""
    files = {Path(path): content for path, content in files.items()}
    check_writable(files)
    created, partials = [], []
    target = None
    try:
        make_folders(files, created)
        for path, content in files.items():
            target = path
            partial = path.with_name(f".{path.name}.{os.getpid()}-{os.urandom(4).hex()}.part")
            with open(partial, "x") as handle:
                partials.append(partial)
                handle.write(content)
        for partial, path in zip(partials, files):
            target = path
            os.replace(partial, path)
    except BaseException as error:
        for partial in partials:
            partial.unlink(missing_ok=True)
        remove_folders(created)
        if isinstance(error, OSError):
            raise OutputError(f"{target or error.filename} cannot be written: "
                              f"{error.strerror or error}") from None
        raise
    return list(files)


def write_cell(params_path, schematic_path, ports, circuit, error):
    """The schematic and symbol of a parameter file, the one source of schematic and
    layout; error is the exception a parameter file that cannot be read raises."""
    import json

    params_path, schematic_path = Path(params_path), Path(schematic_path)
    try:
        design = json.loads(params_path.read_text())
        for key in ("name", "generator", "devices", "resistors", "capacitors", "dummies"):
            design[key]
    except (OSError, json.JSONDecodeError, KeyError, TypeError, UnicodeDecodeError) as problem:
        raise error(f"parameter file {params_path} cannot be read: {problem}") from None
    check_outputs(design["name"], schematic_path, params_path)
    try:
        instances = circuit(design)
    except (KeyError, TypeError, IndexError) as problem:
        raise error(f"parameter file {params_path} cannot be read: "
                    f"{type(problem).__name__} {problem}") from None
    notes = [f"Written by reigm schematic from {params_path.name}, which {design['generator']} "
             f"wrote; do not edit."]
    place({schematic_path: schematic_text(design["name"], ports, instances, notes),
           schematic_path.with_suffix(".sym"): symbol_text(design["name"], ports)})
    return schematic_path
