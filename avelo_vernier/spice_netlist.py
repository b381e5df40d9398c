"""Reading and flattening SPICE netlists of the core."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

PRIMITIVES = {"sg13_lv_nmos": ("d", "g", "s", "b"),
              "sg13_lv_pmos": ("d", "g", "s", "b"),
              "rppd": ("p", "m", "bn")}


class NetlistFormatError(Exception):
    """A netlist line that cannot be read."""


@dataclass
class Device:
    path: str
    model: str
    pins: dict
    params: dict
    # instance path and m of every own subcircuit instance above with an m other than 1
    instance_m: tuple = ()


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistFormatError(f"continuation with nothing before it: {line}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        return text
    number = float(match.group(1))
    return number * scale[match.group(2)] if match.group(2) else number


def parse(text):
    """Subcircuit name to (ports, body lines) and the lines outside any subcircuit."""
    subckts = {}
    current = None
    for line in _logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistFormatError(f".subckt inside .subckt {current}: {line}")
            if len(words) < 2:
                raise NetlistFormatError(f"unnamed .subckt: {line}")
            current = words[1]
            ports = [w for w in words[2:] if "=" not in w]
            subckts[current] = (ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistFormatError(".ends outside a .subckt")
            current = None
        elif current is not None:
            subckts[current][1].append(line)
    if current is not None:
        raise NetlistFormatError(f".subckt {current} has no .ends")
    return subckts


def _parameters(words, path):
    params = {}
    for word in words:
        if "=" not in word:
            continue
        key, value = word.split("=", 1)
        key = key.lower()
        if key in params:
            raise NetlistFormatError(f"{path}: parameter {key} given twice")
        params[key] = value
    return params


def _multiplier(params, path):
    text = params.get("m", "1")
    value = _value(text)
    if not isinstance(value, float) or not math.isfinite(value) or value <= 0:
        raise NetlistFormatError(f"{path}: m={text} is not a positive number")
    return value


def flatten(text, top):
    """Every primitive device of top, with nets named by hierarchical path.

    A device's params["m"] is its own m times the m of every subcircuit
    instance above it.
    """
    subckts = parse(text)
    if top not in subckts:
        raise NetlistFormatError(f"no .subckt {top}")
    devices = []

    def expand(name, prefix, mapping, depth, multiplier, instance_m):
        if depth > 20:
            raise NetlistFormatError(f"hierarchy too deep at {prefix}")
        ports, body = subckts[name]
        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            if not words[0].lower().startswith("x"):
                raise NetlistFormatError(f"{name}: unexpected element {line}")
            path = prefix + words[0]
            params = _parameters(words[1:], path)
            positional = [w for w in words[1:] if "=" not in w]
            if not positional:
                raise NetlistFormatError(f"{name}: instance without a cell: {line}")
            cell = positional[-1]
            nets = [mapping.get(n, prefix + n) for n in positional[:-1]]
            m = _multiplier(params, path)
            if cell in PRIMITIVES:
                pins = PRIMITIVES[cell]
                if len(nets) != len(pins):
                    raise NetlistFormatError(f"{path}: {len(nets)} nets for {cell}")
                values = {key: _value(value) for key, value in params.items()}
                values["m"] = m * multiplier
                devices.append(Device(path, cell, dict(zip(pins, nets)), values, instance_m))
            elif cell in subckts:
                child_ports = subckts[cell][0]
                if len(nets) != len(child_ports):
                    raise NetlistFormatError(f"{path}: {len(nets)} nets for {len(child_ports)} ports of {cell}")
                # refuse instance parameters other than m, which xschem never writes for own cells
                others = sorted(set(params) - {"m"})
                if others:
                    raise NetlistFormatError(f"{path}: parameters {others} on an instance of {cell}, "
                                             "only m is read")
                below = instance_m + ((path, m),) if m != 1 else instance_m
                expand(cell, path + ".", dict(zip(child_ports, nets)), depth + 1, multiplier * m, below)
            else:
                raise NetlistFormatError(f"{path}: unknown cell {cell}")

    top_ports = subckts[top][0]
    expand(top, "", {p: p for p in top_ports}, 0, 1.0, ())
    return top_ports, devices


def read(path, top):
    path = Path(path)
    if not path.exists():
        raise NetlistFormatError(f"{path}: netlist not found")
    return flatten(path.read_text(), top)
