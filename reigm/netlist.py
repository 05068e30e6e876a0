"""Devices of one SPICE subcircuit, and the differences between two of them."""
import math
import re
from typing import NamedTuple


class NetlistError(ValueError):
    pass


class Subcircuit(NamedTuple):
    ports: list
    devices: dict


TOKEN = re.compile(r"""
    (?P<key>[^\s='"{}]+)\s*=\s*(?P<value>'[^']*'|"[^"]*"|\{[^{}]*\}|[^\s='"{}]+)
  | (?P<word>[^\s='"{}]+)
  | (?P<junk>\S)
""", re.X)

NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
SCALE = {None: 1.0, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def value_of(text):
    if text[0] in "'\"{":
        return text[1:-1].strip()
    match = NUMBER.match(text)
    if match:
        return float(match.group(1)) * SCALE[match.group(2) and match.group(2).lower()]
    return text


def tokens(number, line):
    """Positional words and key=value pairs of one logical line."""
    words, params = [], {}
    for match in TOKEN.finditer(line):
        if match.group("junk"):
            raise NetlistError(f"line {number}: cannot read {match.group('junk')!r} in: {line}")
        if match.group("word"):
            if params:
                raise NetlistError(f"line {number}: {match.group('word')!r} follows the parameters in: {line}")
            words.append(match.group("word").lower())
            continue
        key = match.group("key").lower()
        if key in params:
            raise NetlistError(f"line {number}: {key} is given twice in: {line}")
        params[key] = value_of(match.group("value"))
    return words, params


def logical_lines(text):
    """Lines with their + continuations joined, comments and blank lines dropped."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise NetlistError(f"line {number}: continuation with no line before it")
            joined[-1][1] += " " + line[1:]
            continue
        joined.append([number, line])
    return joined


def parse_subckt(text, cell):
    """Ports and devices of .subckt cell.

    SPICE ignores case, so every name, net, model and parameter key comes
    back in lower case. Numbers become floats and quoted or braced
    expressions stay strings.
    """
    lines = logical_lines(text)
    starts = [index for index, (number, line) in enumerate(lines)
              if line.split()[0].lower() == ".subckt" and len(line.split()) > 1
              and line.split()[1].lower() == cell.lower()]
    if not starts:
        raise NetlistError(f"no .subckt {cell} in the netlist")
    if len(starts) > 1:
        raise NetlistError(f".subckt {cell} is defined {len(starts)} times, "
                           f"at lines {', '.join(str(lines[i][0]) for i in starts)}")

    number, header = lines[starts[0]]
    words, params = tokens(number, header)
    if params:
        raise NetlistError(f"line {number}: parameters on the .subckt line are not supported: {header}")
    ports = words[2:]
    if len(set(ports)) != len(ports):
        raise NetlistError(f"line {number}: a port of {cell} is listed twice: {header}")

    devices = {}
    for number, line in lines[starts[0] + 1:]:
        words, params = tokens(number, line)
        if not words:
            raise NetlistError(f"line {number}: no element name in: {line}")
        name = words[0]
        if name == ".ends":
            if len(words) > 1 and words[1] != cell.lower():
                raise NetlistError(f"line {number}: .ends {words[1]} closes .subckt {cell}")
            return Subcircuit(ports, devices)
        if name.startswith("."):
            raise NetlistError(f"line {number}: {words[0]} inside .subckt {cell} is not supported")
        if not name.startswith("x"):
            raise NetlistError(f"line {number}: element {name} is not a subcircuit instance: {line}")
        if len(words) < 3:
            raise NetlistError(f"line {number}: {name} has no nets or no model: {line}")
        if name in devices:
            raise NetlistError(f"line {number}: device {name} is defined twice in .subckt {cell}")
        devices[name] = {"model": words[-1], "nets": words[1:-1], "params": params}
    raise NetlistError(f".subckt {cell} has no .ends")


def same(one, other):
    if isinstance(one, float) and isinstance(other, float):
        return math.isclose(one, other, rel_tol=1e-9, abs_tol=1e-21)
    if isinstance(one, str) and isinstance(other, str):
        return one.replace(" ", "").lower() == other.replace(" ", "").lower()
    return False


def shown(value):
    return f"{value:.12g}" if isinstance(value, float) else repr(value)


def compare(own, other):
    """Differences between two parsed subcircuits, as text; empty when they agree."""
    differences = []
    if own.ports != other.ports:
        differences.append(f"ports {' '.join(own.ports)} against {' '.join(other.ports)}")

    for name in sorted(set(own.devices) | set(other.devices)):
        if name not in other.devices:
            differences.append(f"{name} is missing from the other netlist")
            continue
        if name not in own.devices:
            differences.append(f"{name} is missing from the own netlist")
            continue
        mine, theirs = own.devices[name], other.devices[name]
        if mine["model"] != theirs["model"]:
            differences.append(f"{name}: model {mine['model']} against {theirs['model']}")
        if mine["nets"] != theirs["nets"]:
            differences.append(f"{name}: nets {' '.join(mine['nets'])} against {' '.join(theirs['nets'])}")
        for key in sorted(set(mine["params"]) | set(theirs["params"])):
            if key not in theirs["params"]:
                differences.append(f"{name}: {key} is missing from the other netlist")
            elif key not in mine["params"]:
                differences.append(f"{name}: {key} is missing from the own netlist")
            elif not same(mine["params"][key], theirs["params"][key]):
                differences.append(f"{name}: {key}={shown(mine['params'][key])} "
                                   f"against {shown(theirs['params'][key])}")
    return differences
