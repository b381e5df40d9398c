"""Reading and flattening SPICE netlists of the core."""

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


def flatten(text, top):
    """Every primitive device of top, with nets named by hierarchical path."""
    subckts = parse(text)
    if top not in subckts:
        raise NetlistFormatError(f"no .subckt {top}")
    devices = []

    def expand(name, prefix, mapping, depth):
        if depth > 20:
            raise NetlistFormatError(f"hierarchy too deep at {prefix}")
        ports, body = subckts[name]
        for line in body:
            words = line.split()
            if words[0].startswith("."):
                continue
            if not words[0].lower().startswith("x"):
                raise NetlistFormatError(f"{name}: unexpected element {line}")
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            positional = [w for w in words[1:] if "=" not in w]
            if not positional:
                raise NetlistFormatError(f"{name}: instance without a cell: {line}")
            cell = positional[-1]
            nets = [mapping.get(n, prefix + n) for n in positional[:-1]]
            path = prefix + words[0]
            if cell in PRIMITIVES:
                pins = PRIMITIVES[cell]
                if len(nets) != len(pins):
                    raise NetlistFormatError(f"{path}: {len(nets)} nets for {cell}")
                devices.append(Device(path, cell, dict(zip(pins, nets)),
                                      {k.lower(): _value(v) for k, v in params.items()}))
            elif cell in subckts:
                child_ports = subckts[cell][0]
                if len(nets) != len(child_ports):
                    raise NetlistFormatError(f"{path}: {len(nets)} nets for {len(child_ports)} ports of {cell}")
                expand(cell, path + ".", dict(zip(child_ports, nets)), depth + 1)
            else:
                raise NetlistFormatError(f"{path}: unknown cell {cell}")

    top_ports = subckts[top][0]
    expand(top, "", {p: p for p in top_ports}, 0)
    return top_ports, devices


def read(path, top):
    path = Path(path)
    if not path.exists():
        raise NetlistFormatError(f"{path}: netlist not found")
    return flatten(path.read_text(), top)
