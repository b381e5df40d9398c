"""Sizing file of the converter analog core."""

import math
import tomllib
from pathlib import Path

DEFAULT = Path(__file__).resolve().parent.parent / "sizing" / "vernier_core.toml"

# MOS entries take w, l and nf; resistor entries take w and l
MOS_KEYS = {
    "cell": ["inv_n", "inv_p", "gate_n", "gate_p", "cap_n", "cap_p",
             "rest_n", "rest_p", "buf1_n", "buf1_p", "buf2_n", "buf2_p"],
    "ring_logic": ["nand_n", "nand_p", "and_inv_n", "and_inv_p"],
    "slow": ["starve_n", "starve_p"],
    "fast": ["starve_n", "starve_p"],
    "bias": ["diode_n", "mult_n", "mirror_p", "out_p", "startup_pull",
             "startup_sense", "startup_kick", "decap_n", "decap_p"],
}
RES_KEYS = {"bias": ["res"]}

# Kit bounds for sg13_lv devices and rppd, in um
MIN_L = 0.13
MIN_FINGER_W = 0.15
MIN_RES_W = 0.5
GRID = 0.005


class SizingError(Exception):
    """A sizing file that is missing, incomplete or garbled."""


def _number(path, key, value, minimum):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{path}: key {key}: {value!r} is not a number")
    if not math.isfinite(value) or value < minimum:
        raise SizingError(f"{path}: key {key}: {value!r} is below {minimum}")
    return float(value)


def _on_grid(path, key, value):
    steps = value / GRID
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{path}: key {key}: {value} is off the {GRID} um grid")


def _entry(data, path, section, name):
    key = f"{section}.{name}"
    table = data.get(section)
    if not isinstance(table, dict):
        raise SizingError(f"{path}: key {section}: section missing")
    if name not in table:
        raise SizingError(f"{path}: key {key}: missing")
    entry = table[name]
    if not isinstance(entry, dict):
        raise SizingError(f"{path}: key {key}: {entry!r} is not a table")
    return key, entry


def _mos(data, path, section, name):
    key, entry = _entry(data, path, section, name)
    for field in ("w", "l", "nf"):
        if field not in entry:
            raise SizingError(f"{path}: key {key}.{field}: missing")
    nf = entry["nf"]
    if isinstance(nf, bool) or not isinstance(nf, int) or nf < 1:
        raise SizingError(f"{path}: key {key}.nf: {nf!r} is not a whole number of fingers")
    w = _number(path, f"{key}.w", entry["w"], MIN_FINGER_W * nf)
    l = _number(path, f"{key}.l", entry["l"], MIN_L)
    _on_grid(path, f"{key}.w", w)
    _on_grid(path, f"{key}.l", l)
    return {"w": w, "l": l, "nf": nf}


def _res(data, path, section, name):
    key, entry = _entry(data, path, section, name)
    for field in ("w", "l"):
        if field not in entry:
            raise SizingError(f"{path}: key {key}.{field}: missing")
    w = _number(path, f"{key}.w", entry["w"], MIN_RES_W)
    l = _number(path, f"{key}.l", entry["l"], MIN_RES_W)
    _on_grid(path, f"{key}.w", w)
    _on_grid(path, f"{key}.l", l)
    return {"w": w, "l": l}


def load(path=DEFAULT, mos_keys=MOS_KEYS, res_keys=RES_KEYS):
    """Read and check a sizing file; every fault names the file and the key."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path}: sizing file not found") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizing file ({error.strerror})") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None

    sizes = {}
    ring = data.get("ring")
    if not isinstance(ring, dict) or "cells" not in ring:
        raise SizingError(f"{path}: key ring.cells: missing")
    cells = ring["cells"]
    if isinstance(cells, bool) or not isinstance(cells, int) or cells < 2:
        raise SizingError(f"{path}: key ring.cells: {cells!r} is not a whole number of at least 2")
    sizes["ring"] = {"cells": cells}
    for section, names in mos_keys.items():
        sizes.setdefault(section, {})
        for name in names:
            sizes[section][name] = _mos(data, path, section, name)
    for section, names in res_keys.items():
        for name in names:
            sizes[section][name] = _res(data, path, section, name)
    return sizes


def write_atomic(path, text):
    """Write a file through a temporary name, so a failed writer leaves nothing behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(text)
    temporary.replace(path)
