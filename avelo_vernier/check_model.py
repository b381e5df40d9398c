"""Sizing tool against ngspice over ten pinned sizings."""

import argparse
import hashlib
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

from avelo_vernier import bias, circuit, devices, edges, netlist, schematic, spice, spice_netlist, vernier
from avelo_vernier.delay import ModelError
from avelo_vernier.sizing_file import DEFAULT, SizingError, load, write_atomic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "check_model"
EXTRACTED = (ROOT / "build" / "signoff" / "vernier_tdc" / "netlists" / "vernier_core.spice",
             ROOT / "build" / "extracted" / "vernier_core.spice")
# signoff's conversion run on the extracted core at the typical corner and 27 C
BENCH_OUTPUT = ROOT / "build" / "signoff" / "vernier_tdc" / "spec" / "conversion" / "tt_temp_27" / "command.log"
BENCH_FIGURES = {"tau_s": "tau_s_ns", "tau_f": "tau_f_ns", "delta": "lsb_ps"}
BENCH_SCALE = {"tau_s_ns": 1e-9, "tau_f_ns": 1e-9, "lsb_ps": 1e-12}
PENDING = ROOT / "signoff" / "pending"
CASE_PATTERN = "model_sizing_*.toml"
CASE_COUNT = 10

CORNER = "tt"
TEMP = 27.0
NOMINAL = 1.2
LOW = 1.14
HIGH = 1.26
SUPPLIES = (NOMINAL, LOW, HIGH)

# Bench timing. The bias of these sizings settles within about 30 ns of
# the supply ramp, which every run checks before the launch. Lap 0 gives
# the rising taps and lap 1 the falling ones; the run stops on its own
# once START tap 7 has fallen in lap 1.
RAMP = 2e-9
ENABLE = 35e-9
LAUNCH = 40e-9
EDGE = 50e-12
GUARD = 400e-9
# No maximum step: the step follows the truncation error, which is cheap
# while the bias settles. With reltol = 1e-5, delta lands within about
# 1.5 % and S within about 0.02 of runs with a 5 ps maximum step or a
# tenfold tighter reltol, at half their cost.
RELTOL = 1e-5
SETTLED = 0.2e-3

CELLS = 8
RINGS = ("s", "f")
EDGES = {"rising": "r", "falling": "f"}

# Even-odd figure |delta_rising - delta_falling| at the nominal supply and
# 27 C of each corner, limited in ps because it can be near zero. The tool
# is allowed 1 ps, 15 % of the 7 ps polarity bound as delta is allowed 15 %
# of itself, and ngspice's own figure 0.9 ps more. At this reltol that figure
# lay up to 0.88 ps (rms 0.45 ps) from runs with a hundredfold tighter
# reltol over the ten sizings at the three corners (--reltol 1e-7), and
# runs at 1e-6 within 0.1 ps of those. A tool figure three times too high
# fails from 1 ps up.
EVEN_ODD_CORNERS = ("tt", "ss", "ff")
EVEN_ODD_LIMIT = 2e-12

LIMITS = {"tau_s": 0.15, "tau_f": 0.15, "delta": 0.15, "sensitivity": 0.1}
RELATIVE = ("tau_s", "tau_f", "delta")
EVEN_ODD = tuple(f"even_odd_{corner}" for corner in EVEN_ODD_CORNERS)
LIMITS.update({figure: EVEN_ODD_LIMIT for figure in EVEN_ODD})
AIM = 0.05
FIGURES = ("tau_s", "tau_f", "delta", "sensitivity", *EVEN_ODD)

# Runs of each sizing, as (corner, supply), and the one of the extracted core
RUNS = (*((CORNER, vdd) for vdd in SUPPLIES), *((corner, NOMINAL) for corner in EVEN_ODD_CORNERS if corner != CORNER))
EXTRACTED_RUN = ("extracted", CORNER, NOMINAL)

# The extracted core must carry the chosen sizing's gate area and resistor squares
GATE_AREA_MATCH = 0.02
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")

# Kit files that a run reads besides the MOS models of devices.kit_digest
KIT_RUN_FILES = ("models/cornerRES.lib", "models/resistors_mod.lib", ".spiceinit",
                 "osdi/psp103.osdi", "osdi/psp103_nqs.osdi", "osdi/r3_cmc.osdi", "osdi/mosvar.osdi")
VERSION_LINE = re.compile(r"\bngspice-\S+")


class CheckError(Exception):
    """A case that could not be built, simulated or read."""


# Cases and netlists

def case_files(folder=CASES):
    files = sorted(Path(folder).glob(CASE_PATTERN))
    expected = [Path(folder) / f"model_sizing_{index:02d}.toml" for index in range(1, CASE_COUNT + 1)]
    missing = [path.name for path in expected if path not in files]
    if missing or len(files) != CASE_COUNT:
        raise CheckError(f"{folder}: expected model_sizing_01 to _{CASE_COUNT:02d}.toml, "
                         f"missing {missing or 'none'}, found {len(files)}")
    return expected


def expected_devices(sizes):
    """Hierarchical path of every primitive of vernier_core, with its circuit device."""
    subckts = {sub.name: sub for sub in circuit.core(sizes)}
    found = {}

    def walk(name, prefix):
        sub = subckts[name]
        for device in sub.devices:
            found[f"{prefix}X{device.name}"] = device
        for instance in sub.instances:
            walk(instance.cell, f"{prefix}{instance.name}.")
    walk(circuit.TOP, "")
    return found


def device_model(device):
    return device.model if isinstance(device, circuit.Mos) else "rppd"


def verify_sizes(text, sizes, source):
    """Refuse a netlist whose devices do not carry the sizes of the case."""
    try:
        _, found = spice_netlist.flatten(text, circuit.TOP)
    except spice_netlist.NetlistFormatError as error:
        raise CheckError(f"{source}: {error}") from None
    expected = expected_devices(sizes)
    seen = {device.path: device for device in found}
    if set(seen) != set(expected):
        extra = sorted(set(seen) - set(expected))[:3]
        absent = sorted(set(expected) - set(seen))[:3]
        raise CheckError(f"{source}: devices differ from the sizing (extra {extra}, missing {absent})")
    for path, device in expected.items():
        size = device.size
        params = seen[path].params
        if seen[path].model != device_model(device):
            raise CheckError(f"{source}: {path} is a {seen[path].model}, the sizing gives {device_model(device)}")
        for key in ("w", "l"):
            value = params.get(key)
            if not isinstance(value, float) or abs(value * 1e6 - size[key]) > 1e-6 * max(1.0, size[key]):
                raise CheckError(f"{source}: {path} has {key}={value}, the sizing gives {size[key]} um")
        if "nf" in size and params.get("ng") != size["nf"]:
            raise CheckError(f"{source}: {path} has ng={params.get('ng')}, the sizing gives {size['nf']} fingers")

        # flatten multiplies m through the instances above the device
        count = params.get("m", 1.0)
        if not isinstance(count, (int, float)) or count != 1:
            raise CheckError(f"{source}: {path} has an effective m={count}, the sizing gives one device")


def build_netlist(sizing, folder):
    """Schematics and xschem netlist of one case in its own build folder."""
    folder = Path(folder)
    sizes = load(sizing)
    schematic.write(sizing, folder)
    path = netlist.write(folder / "vernier_core.sch", folder / "vernier_core.spice")
    text = path.read_text()
    verify_sizes(text, sizes, path)
    return text


# Deck and log

def tap_names():
    return [f"tap_{ring}{index}_{edge}" for ring in RINGS for edge in EDGES.values()
            for index in range(CELLS)]


def measure_names():
    return tap_names() + ["supply", "vbn_enable", "vbp_enable", "vbn_launch", "vbp_launch"]


def bias_nets(netlist_text):
    """Nodes of vbn and vbp inside vernier_core, named as ngspice sees them from the bench.

    An extracted netlist splits a net into pieces named after it (vbn__a_148_248t7);
    any one piece serves as the probe.
    """
    try:
        subckts = spice_netlist.parse(netlist_text)
    except spice_netlist.NetlistFormatError as error:
        raise CheckError(f"cannot read the netlist for its bias nets: {error}") from None
    if circuit.TOP not in subckts:
        raise CheckError(f"no .subckt {circuit.TOP} in the netlist")
    words = [word for line in subckts[circuit.TOP][1] for word in line.split()[1:]]
    found = {}
    for name in ("vbn", "vbp"):
        pieces = [word for word in words if re.fullmatch(rf"{name}(?:__\S+)?", word, re.IGNORECASE)]
        if not pieces:
            raise CheckError(f"no {name} net in {circuit.TOP}")
        found[name] = f"xcore.{pieces[0]}"
    return found


def deck(netlist_text, vdd, title, corner=CORNER, reltol=RELTOL):
    """Both rings from a 0 V supply: settle, enable, launch together, run to the end of the second lap."""
    taps = [f"tap_{ring}{index}" for ring in RINGS for index in range(CELLS)]
    probes = bias_nets(netlist_text)

    # xschem's comments hold absolute paths; without them a copy of the project
    # (as under a fault) finds its runs in the cache
    netlist_text = "\n".join(line for line in netlist_text.splitlines() if not line.lstrip().startswith("*"))
    half = vdd / 2
    lines = [f"* {title} at {corner}, {vdd:g} V",
             *spice.corner_lines(corner, bias.RESISTOR_CORNER[corner]),
             f".temp {TEMP:g}",
             f".option reltol={reltol:g}",
             netlist_text.strip(),
             f"vdd vdda 0 pwl(0 0 {RAMP:g} {vdd:g})",
             "vss vssa 0 0",
             f"ven enable 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:g} {vdd:g})",
             f"vstart start 0 pwl(0 0 {LAUNCH:g} 0 {LAUNCH + EDGE:g} {vdd:g})",
             f"vstop stop 0 pwl(0 0 {LAUNCH:g} 0 {LAUNCH + EDGE:g} {vdd:g})",
             "xcore start stop enable " + " ".join(taps) + " vdda vssa vernier_core",
             "* Stop flag: set by START tap 7 after the launch, so the run ends in the second lap",
             f"varm arm 0 pwl(0 0 {LAUNCH:g} 0 {LAUNCH + EDGE:g} 1)",
             "sflag flag arm tap_s7 0 flagswitch",
             f".model flagswitch sw vt={half:g} vh={vdd / 10:g} ron=1k roff=1e12",
             "cflag flag 0 100f",
             ".control",
             "set num_threads=1",
             "save " + " ".join(f"v({tap})" for tap in taps) + " v(flag) i(vdd) "
             + " ".join(f"v({net})" for net in probes.values()),
             f"stop when v(flag) > 0.5 when v(tap_s{CELLS - 1}) < {vdd / 4:g}",
             f"tran 1n {GUARD:g}"]
    for name in tap_names():
        tap, edge = name.rsplit("_", 1)
        direction = "rise" if edge == "r" else "fall"
        lines.append(f"meas tran {name} when v({tap})={half:g} {direction}=1 td={LAUNCH:g}")
    lines.append(f"meas tran supply avg i(vdd) from={LAUNCH:g}")
    for node, net in probes.items():
        lines.append(f"meas tran {node}_enable find v({net}) at={ENABLE:g}")
        lines.append(f"meas tran {node}_launch find v({net}) at={LAUNCH:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# The lines that spice.run also treats as a failed run; warnings such as a
# failed gmin step that ngspice then recovers from are not failures.
ERROR_LINE = re.compile(r"^\s*error\b|fatal error|simulation\(s\) aborted", re.IGNORECASE)


def parse_log(text, source="log"):
    """Tap times and probes of one run; every name must appear once, as a number."""
    if not text or not text.strip():
        raise CheckError(f"{source}: empty ngspice log")
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise CheckError(f"{source}: {line.strip()}")
    try:
        return edges.read_values(text, measure_names(), source)
    except edges.EdgeError as error:
        raise CheckError(str(error)) from None


def stage_figures(found, source="log"):
    """tau and delta from tap times, per edge polarity.

    Every tap rises in lap 0 and falls in lap 1. A polarity's stage delay
    is the mean over the seven cell-to-cell stages of its lap, tap 0 to
    tap 7; the closing stage carries the ring's inverter and is left out.
    delta compares stages of the same polarity only.
    """
    result = {}
    for ring in RINGS:
        for edge, suffix in EDGES.items():
            times = [found[f"tap_{ring}{index}_{suffix}"] for index in range(CELLS)]
            if any(later <= earlier for earlier, later in zip(times, times[1:])):
                raise CheckError(f"{source}: ring {ring} {edge} tap times are out of order")
            result[f"tau_{ring}_{edge}"] = (times[-1] - times[0]) / (CELLS - 1)
        if found[f"tap_{ring}0_f"] <= found[f"tap_{ring}{CELLS - 1}_r"]:
            raise CheckError(f"{source}: ring {ring} starts its second lap before it ends the first")
        result[f"tau_{ring}"] = 0.5 * (result[f"tau_{ring}_rising"] + result[f"tau_{ring}_falling"])
    for edge in EDGES:
        result[f"delta_{edge}"] = result[f"tau_s_{edge}"] - result[f"tau_f_{edge}"]
    result["delta"] = result["tau_s"] - result["tau_f"]
    if result["delta"] <= 0:
        raise CheckError(f"{source}: the STOP ring is not faster than the START ring")
    result["current"] = -found["supply"]
    return result


def even_odd_figures(figures, corner):
    """delta of each polarity and |delta_rising - delta_falling|, in s, named after the corner."""
    rising, falling = figures["delta_rising"], figures["delta_falling"]
    return {f"delta_rising_{corner}": rising, f"delta_falling_{corner}": falling,
            f"even_odd_{corner}": abs(rising - falling)}


def bias_settled(found, source="log"):
    for node in ("vbn", "vbp"):
        move = abs(found[f"{node}_launch"] - found[f"{node}_enable"])
        if move > SETTLED:
            raise CheckError(f"{source}: {node} still moves by {move * 1e3:.2f} mV over the "
                             f"{(LAUNCH - ENABLE) * 1e9:g} ns before the launch")


def measured_sensitivity(delta_low, delta_high):
    try:
        return bias.sensitivity(delta_low, delta_high, LOW, HIGH)
    except ModelError as error:
        raise CheckError(str(error)) from None


# Simulation with a cache

def ngspice_version():
    """The version line of the ngspice that spicelib runs."""
    executable = spice.NGspiceSimulator.spice_exe
    if not executable:
        raise CheckError("ngspice is not installed (spicelib finds no executable)")
    for flag in ("-v", "--version"):
        try:
            result = subprocess.run([*executable, flag], capture_output=True, text=True,
                                    stdin=subprocess.DEVNULL, timeout=60)
        except FileNotFoundError:
            raise CheckError(f"ngspice is not installed ({executable[0]} not found)") from None
        except (OSError, subprocess.TimeoutExpired) as error:
            raise CheckError(f"ngspice {flag} failed: {error}") from None

        # The first lines are a row of asterisks, so take the one that names the version
        for line in (result.stdout + "\n" + result.stderr).splitlines():
            if VERSION_LINE.search(line):
                return line.strip(" *")
    raise CheckError(f"{executable[0]} -v and --version print no ngspice version")


def run_files_digest(names=KIT_RUN_FILES, what="simulation files"):
    digest = hashlib.sha256()
    try:
        folder = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice"
        for name in names:
            digest.update(name.encode())
            digest.update((folder / name).read_bytes())
    except (OSError, spice.SimulationError) as error:
        raise CheckError(f"cannot read the kit's {what}: {error}") from None
    return digest.hexdigest()


@lru_cache(maxsize=None)
def environment():
    """Kit models and ngspice version that every cached log depends on, read once a process."""
    try:
        kit = devices.kit_digest()
    except (OSError, spice.SimulationError) as error:
        raise CheckError(f"cannot read the kit's MOS models: {error}") from None
    version = ngspice_version()
    if not kit or not version:
        raise CheckError(f"empty kit digest ({kit!r}) or ngspice version ({version!r})")
    return f"kit {kit}\nrun files {run_files_digest()}\nngspice {version}\n"


def deck_key(text):
    return hashlib.sha256((environment() + text).encode()).hexdigest()


def cached_log(cache, text):
    """The cached log of a deck, or None when it is missing or unreadable."""
    path = Path(cache) / f"{deck_key(text)}.log"
    try:
        log = path.read_text()
        parse_log(log, str(path))
    except (OSError, UnicodeDecodeError, CheckError):
        return None
    return log


def store_log(cache, text, log):
    write_atomic(Path(cache) / f"{deck_key(text)}.log", log)


def simulate(job):
    """Worker: one ngspice run in its own folder, with the CPU time it took."""
    text, run_dir = job
    start = time.process_time()
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        log = spice.run(text, run_dir)
        error = None
    except spice.SimulationError as failure:
        log, error = None, str(failure)
    except Exception as failure:
        log, error = None, f"{type(failure).__name__}: {failure}"
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (time.process_time() - start + after.ru_utime - children.ru_utime
           + after.ru_stime - children.ru_stime)
    return log, error, cpu


def model(sizing, corners=EVEN_ODD_CORNERS):
    """Worker: the tool's prediction of one sizing at the check's corner, and its even-odd figure at corners.

    Any exception counts as a failed prediction, so that a crash in the
    tool is reported as a failure of its sizing rather than lost.
    """
    try:
        sizes = load(sizing)
        figures = vernier.predict(sizes, CORNER, TEMP, NOMINAL)

        # Other corners need neither S nor the runs at the shifted supplies
        for corner in corners:
            at_corner = figures if corner == CORNER else vernier.predict(sizes, corner, TEMP, NOMINAL, supply=False)
            figures.update(even_odd_figures(at_corner, corner))
        return figures, None
    except (ModelError, SizingError) as failure:
        return None, str(failure)
    except Exception as failure:
        return None, f"{type(failure).__name__}: {failure}"


# Comparison

def errors(predicted, measured):
    """Relative error of tau_s, tau_f and delta, absolute error of S and of the even-odd figures."""
    result = {}
    for figure in FIGURES:
        if figure not in predicted or figure not in measured:
            raise CheckError(f"no {figure} from the {'tool' if figure not in predicted else 'ngspice runs'}")
        if figure in RELATIVE:
            result[figure] = (predicted[figure] - measured[figure]) / measured[figure]
        else:
            result[figure] = predicted[figure] - measured[figure]
    return result


def failures(case_errors):
    """Figures of one case outside their limits, as (figure, error)."""
    return [(figure, value) for figure, value in case_errors.items()
            if not math.isfinite(value) or abs(value) > LIMITS[figure]]


def worst(table, figure):
    """(case, error) with the largest magnitude of one figure's error."""
    if not table:
        raise CheckError("no cases to compare")
    return max(table.items(), key=lambda item: abs(item[1][figure]) if math.isfinite(item[1][figure]) else math.inf)


def worst_failure(table):
    """The failing figure furthest past its limit, as (figure, case, error), or None."""
    candidates = []
    for case, case_errors in table.items():
        for figure, value in failures(case_errors):
            excess = abs(value) / LIMITS[figure] if math.isfinite(value) else math.inf
            candidates.append((excess, figure, case, value))
    if not candidates:
        return None
    _, figure, case, value = max(candidates, key=lambda item: item[0])
    return figure, case, value


def describe(figure, value):
    if figure in RELATIVE:
        return f"{value * 100:+.1f} %"
    if figure in EVEN_ODD:
        return f"{value * 1e12:+.2f} ps"
    return f"{value:+.3f}"


def limit_text(figure):
    if figure in RELATIVE:
        return f"{LIMITS[figure] * 100:.0f} %"
    if figure in EVEN_ODD:
        return f"{LIMITS[figure] * 1e12:g} ps"
    return f"{LIMITS[figure]:g}"


def measured_run(name, corner, vdd, logs):
    source = f"sizing {name} at {corner}, {vdd:g} V"
    if (name, corner, vdd) not in logs:
        raise CheckError(f"{source}: no ngspice log")
    found = parse_log(logs[(name, corner, vdd)], source)
    bias_settled(found, source)
    return stage_figures(found, source)


def measure(name, logs):
    """Measured figures of one sizing at the nominal supply, with S from the other two."""
    measured = {vdd: measured_run(name, CORNER, vdd, logs) for vdd in SUPPLIES}
    nominal = dict(measured[NOMINAL])
    nominal["sensitivity"] = measured_sensitivity(measured[LOW]["delta"], measured[HIGH]["delta"])
    return nominal


def measure_even_odd(name, logs):
    """delta of each polarity and the even-odd figure from the nominal-supply run of every corner."""
    result = {}
    for corner in EVEN_ODD_CORNERS:
        result.update(even_odd_figures(measured_run(name, corner, NOMINAL, logs), corner))
    return result


def listed_misses(path=PENDING):
    """(sizing, figure) of every miss of the tool that the pending list holds, from rows model:FIGURE:SIZING."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the pending list {path}: {error}") from None
    listed = set()
    for line in text.splitlines():
        key = line.split(maxsplit=1)[0] if line.strip() else ""
        if not key.startswith("model:"):
            continue
        parts = key.split(":")
        if len(parts) != 3 or parts[1] not in FIGURES or not re.fullmatch(r"\d\d", parts[2]) \
                or not 1 <= int(parts[2]) <= CASE_COUNT or len(line.split(maxsplit=1)) < 2:
            raise CheckError(f"{path}: row {key!r} is not model:FIGURE:SIZING with a reason")
        listed.add((parts[2], parts[1]))
    return listed


def verdict(table, failed, count=CASE_COUNT, listed=frozenset()):
    """Exit status and closing lines: every sizing compared and every figure within its limit.

    A miss in listed, as (sizing, figure), is printed and does not fail.
    """
    lines = [f"check_model: FAILED: {line}" for line in failed]
    notes = []
    gated = {}
    for case in sorted(table):
        gated[case] = {}
        for figure, value in table[case].items():
            # A figure that could not be worked out is never a listed miss
            if (case, figure) not in listed or not math.isfinite(value):
                gated[case][figure] = value
            elif abs(value) > LIMITS[figure]:
                notes.append(f"check_model: listed miss: {figure} at sizing {case}, error {describe(figure, value)} "
                             f"(limit {limit_text(figure)})")
            else:
                notes.append(f"check_model: listed miss now within its limit, its pending row can go: {figure} at "
                             f"sizing {case}, error {describe(figure, value)}")
        for figure, value in failures(gated[case]):
            lines.append(f"check_model: FAILED: {figure} at sizing {case}, error {describe(figure, value)} "
                         f"(limit {limit_text(figure)})")
    lines = notes + lines
    worst_case = worst_failure(gated)
    if worst_case is not None:
        figure, case, value = worst_case
        lines.append(f"check_model: FAILED, worst failing figure: {figure} at sizing {case}, "
                     f"error {describe(figure, value)} (limit {limit_text(figure)})")
    if len(table) < count:
        lines.append(f"check_model: FAILED, {len(table)} of {count} sizings compared")
    if len(lines) > len(notes):
        return 1, lines
    if notes:
        return 0, notes + [f"check_model: passed, all {count} sizings within the limits but for {len(notes)} "
                           f"listed misses"]
    return 0, [f"check_model: passed, all {count} sizings within the limits"]


# Extracted core

def flat_devices(text):
    """(model, w, l, m) with w and l in um of every MOS and rppd line of a flat netlist."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw)
    found = []
    for line in lines:
        words = line.split()
        if not words[0].lower().startswith("x"):
            continue
        models = [word for word in words[1:] if word in spice_netlist.PRIMITIVES]
        if not models:
            continue
        params = {key.lower(): value for key, _, value in (word.partition("=") for word in words if "=" in word)}
        try:
            w, l = (spice_netlist._value(params[key]) for key in ("w", "l"))
        except KeyError as missing:
            raise CheckError(f"device without {missing}: {line.strip()}") from None
        count = spice_netlist._value(params.get("m", "1"))
        if not all(isinstance(value, float) and math.isfinite(value) and value > 0 for value in (w, l, count)):
            raise CheckError(f"unreadable size: {line.strip()}")
        found.append((models[0], w * 1e6, l * 1e6, count))
    return found


def sizing_devices(sizes):
    """(model, w, l, m) in um of every device of the flattened core of a sizing."""
    return [(device_model(device), device.size["w"], device.size["l"], 1.0)
            for device in expected_devices(sizes).values()]


def area_summary(found):
    """Gate area in um2 by model and by (model, gate length), and the squares of every rppd."""
    total = {model: 0.0 for model in MOS_MODELS}
    by_length = {}
    squares = []
    for model, w, l, count in found:
        if model == "rppd":
            squares.append(l / (w * count))
            continue
        total[model] += count * w * l
        key = (model, round(l, 4))
        by_length[key] = by_length.get(key, 0.0) + count * w * l
    return total, by_length, sorted(squares)


def gate_area(text):
    """Total NMOS and PMOS gate area in um2 of a flat netlist, such as the extracted core."""
    return area_summary(flat_devices(text))[0]


def expected_gate_area(sizes):
    """NMOS and PMOS gate area in um2 of the sizing, over every device of the flattened core."""
    return area_summary(sizing_devices(sizes))[0]


def percent(value):
    # adding 0.0 turns a rounded -0.0 into 0.0
    return f"{round(value * 100, 2) + 0.0:+.2f} %"


def area_text(offsets):
    return ", ".join(f"{percent(offsets[model])} {model[-4:].upper()}" for model in MOS_MODELS)


def check_extracted(path, sizes):
    """Text of an extracted netlist and its NMOS and PMOS gate-area offsets from the sizing.

    Raises CheckError when the file is missing or garbled, or when it is more
    than GATE_AREA_MATCH off the sizing in the gate area of either model, in
    the gate area of any one gate length, or in the squares of any rppd.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{shown(path)}: cannot read the extracted netlist ({error})") from None
    try:
        total, by_length, squares = area_summary(flat_devices(text))
    except CheckError as error:
        raise CheckError(f"{shown(path)}: {error}") from None
    wanted_total, wanted_by_length, wanted_squares = area_summary(sizing_devices(sizes))
    if not all(wanted_total[model] > 0 for model in MOS_MODELS):
        raise CheckError(f"the sizing gives no gate area ({wanted_total})")

    # Compare gate area by model, then by gate length
    offsets = {model: total[model] / wanted_total[model] - 1 for model in MOS_MODELS}
    problems = []
    if any(abs(value) > GATE_AREA_MATCH for value in offsets.values()):
        problems.append(f"gate area {area_text(offsets)}")
    for model, length in sorted(set(by_length) | set(wanted_by_length)):
        found, wanted = by_length.get((model, length), 0.0), wanted_by_length.get((model, length), 0.0)
        if wanted == 0:
            problems.append(f"{model} at L = {length:g} um has {found:.3f} um2 of gate, the sizing none")
        elif abs(found / wanted - 1) > GATE_AREA_MATCH:
            problems.append(f"{model} gate area at L = {length:g} um {percent(found / wanted - 1)}")

    # Compare the resistors in squares
    if len(squares) != len(wanted_squares):
        problems.append(f"{len(squares)} rppd resistors, the sizing {len(wanted_squares)}")
    else:
        for found, wanted in zip(squares, wanted_squares):
            if abs(found / wanted - 1) > GATE_AREA_MATCH:
                problems.append(f"rppd of {found:.4g} squares, the sizing {wanted:.4g} ({percent(found / wanted - 1)})")
    if problems:
        raise CheckError(f"{shown(path)} does not carry the sizing: " + "; ".join(problems)
                         + f" (limit {GATE_AREA_MATCH * 100:g} %)")
    return text, offsets


def extracted_input(path, chosen):
    """Text and gate-area offsets of the extracted netlist that --simulate-extracted runs."""
    if path is None:
        raise CheckError("no extracted netlist (looked for "
                         + " and ".join(str(shown(candidate)) for candidate in EXTRACTED) + ")")
    try:
        sizes = load(chosen)
    except SizingError as error:
        raise CheckError(str(error)) from None
    return check_extracted(path, sizes)


def shown(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def extracted_netlist():
    present = [path for path in EXTRACTED if path.is_file()]
    return max(present, key=lambda path: path.stat().st_mtime) if present else None


# Report

def fmt_ps(value):
    return f"{value * 1e12:9.2f}"


def print_case(name, predicted, measured, case_errors):
    print(f"\n{name}")
    print(f"  {'figure':<20}{'tool':>12}{'ngspice':>12}{'error':>11}")
    for figure in FIGURES:
        if figure in RELATIVE or figure in EVEN_ODD:
            print(f"  {figure + ' (ps)':<20}{fmt_ps(predicted[figure]):>12}{fmt_ps(measured[figure]):>12}"
                  f"{describe(figure, case_errors[figure]):>11}")
        else:
            print(f"  {figure:<20}{predicted[figure]:>12.3f}{measured[figure]:>12.3f}"
                  f"{describe(figure, case_errors[figure]):>11}")
    for corner in EVEN_ODD_CORNERS:
        for edge in EDGES:
            label = f"delta {edge} {corner} (ps)"
            print(f"  {label:<20}{fmt_ps(predicted[f'delta_{edge}_{corner}']):>12}"
                  f"{fmt_ps(measured[f'delta_{edge}_{corner}']):>12}")
    print(f"  {'current (mA)':<20}{predicted['current'] * 1e3:>12.3f}{measured['current'] * 1e3:>12.3f}")


def run(jobs=2, cases_folder=CASES, build=BUILD, log=print, extracted_run=True, chosen=DEFAULT, reltol=RELTOL):
    """The whole comparison; returns the exit status."""
    start_wall = time.time()
    start_cpu = time.process_time()
    children_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = Path(build)
    cache = build / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    ngspice_cpu = 0.0
    failed = []

    if reltol != RELTOL:
        log(f"check_model: reltol {reltol:g} instead of {RELTOL:g}, for which the limits were set")

    # Read the kit and ngspice version that key the cache
    try:
        environment()
    except CheckError as error:
        log(f"check_model: FAILED: {error}")
        return 1

    # Load the cases and write their netlists
    try:
        files = case_files(cases_folder)
    except CheckError as error:
        log(f"check_model: FAILED: {error}")
        return 1
    decks = {}
    for index, path in enumerate(files, start=1):
        name = f"{index:02d}"
        try:
            text = build_netlist(path, build / name)
            for corner, vdd in RUNS:
                decks[(name, corner, vdd)] = deck(text, vdd, f"model check, sizing {name}", corner, reltol)
        except (CheckError, SizingError, netlist.NetlistError, spice_netlist.NetlistFormatError) as error:
            log(f"check_model: FAILED: sizing {name}: {error}")
            return 1
        log(f"check_model: sizing {name} netlisted from {shown(path)}")

    # Extracted core at the chosen sizing
    extracted = extracted_netlist()
    extracted_note = None
    if extracted_run == "bench":
        extracted_note = "from the conversion bench"
    elif not extracted_run:
        extracted_note = "skipped on request (--skip-extracted), so the extracted core was not compared"
    else:
        try:
            text, offsets = extracted_input(extracted, chosen)
            decks[EXTRACTED_RUN] = deck(text, NOMINAL, "model check, extracted core", reltol=reltol)
            log(f"check_model: {shown(extracted)} carries {shown(chosen)}, gate area {area_text(offsets)}")
        except CheckError as error:
            failed.append(f"extracted core: {error}")
            extracted_note = f"not compared: {error}"
            log(f"check_model: extracted core not compared: {error}")

    # Simulate what the cache does not hold, and predict every case
    logs = {}
    pending = {}
    for key, text in decks.items():
        cached = cached_log(cache, text)
        if cached is None:
            pending[key] = text
        else:
            logs[key] = cached
    log(f"check_model: {len(decks) - len(pending)} runs from the cache, {len(pending)} to simulate, {jobs} at once")
    sizings = {f"{index:02d}": (path, EVEN_ODD_CORNERS) for index, path in enumerate(files, start=1)}
    if EXTRACTED_RUN in decks:
        sizings["extracted"] = (chosen, ())
    predictions = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        # Start the extracted core and the slow corner first, as they run longest
        order = sorted(pending, key=lambda key: (key[0] != "extracted", key[1] != "ss"))
        simulations = {key: pool.submit(simulate, (pending[key], build / key[0] / f"run_{key[1]}_{key[2]:g}V"))
                       for key in order}
        models = {name: pool.submit(model, *arguments) for name, arguments in sizings.items()}
        for key, future in simulations.items():
            text, error, cpu = future.result()
            ngspice_cpu += cpu
            where = f"{key[0]} at {key[1]}, {key[2]:g} V"
            if error is not None:
                failed.append(f"{where}: {error}")
                log(f"check_model: simulation failed, {where}: {error.splitlines()[0]}")
                continue
            store_log(cache, pending[key], text)
            logs[key] = text
            log(f"check_model: simulated {where} in {cpu:.0f} s")
        for name, future in models.items():
            figures, error = future.result()
            if error is not None:
                failed.append(f"tool, sizing {name}: {error}")
                log(f"check_model: the tool failed on sizing {name}: {error}")
                continue
            predictions[name] = figures

    # Compare the ten sizings
    table = {}
    for name in (f"{index:02d}" for index in range(1, CASE_COUNT + 1)):
        try:
            measured = measure(name, logs)
            measured.update(measure_even_odd(name, logs))
            if name not in predictions:
                raise CheckError(f"sizing {name}: no prediction from the tool")
            table[name] = errors(predictions[name], measured)
        except CheckError as error:
            failed.append(str(error))
            log(f"check_model: not compared: {error}")
            continue
        print_case(f"sizing {name} ({files[int(name) - 1].name})", predictions[name], measured, table[name])

    # Extracted comparison; its figures are not gated, its netlist and run are
    print(f"\nextracted core at the chosen sizing, {shown(chosen)} (figures not gated)")
    if extracted_run == "bench":
        compare_bench(chosen, failed=failed)
    elif extracted_note is not None:
        print(f"  {extracted_note}")
    else:
        try:
            if EXTRACTED_RUN not in logs:
                raise CheckError("the extracted run failed")
            if "extracted" not in predictions:
                raise CheckError("the tool failed on the chosen sizing")
            found = parse_log(logs[EXTRACTED_RUN], "extracted core")
            bias_settled(found, "extracted core")
            measured = stage_figures(found, "extracted core")
            predicted = predictions["extracted"]
            print(f"  netlist {shown(extracted)}")
            print(f"  {'figure':<14}{'tool':>12}{'extracted':>12}{'error':>10}")
            for figure in RELATIVE:
                value = (predicted[figure] - measured[figure]) / measured[figure]
                print(f"  {figure + ' (ps)':<14}{fmt_ps(predicted[figure]):>12}{fmt_ps(measured[figure]):>12}"
                      f"{describe(figure, value):>10}")
        except CheckError as error:
            failed.append(f"extracted core: {error}")
            print(f"  not compared: {error}")

    # Worst errors against the gate and the aim
    print("\nworst error of each figure over the sizings")
    for figure in FIGURES:
        if not table:
            break
        case, case_errors = worst(table, figure)
        aim = f"aim {AIM * 100:.0f} %" if figure in RELATIVE else "no aim set"
        print(f"  {figure:<12} {describe(figure, case_errors[figure]):>10} at sizing {case}"
              f"   limit {limit_text(figure)}, {aim}")

    # The workers have been reaped, so their CPU time and their ngspice runs count as children
    child_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = (time.process_time() - start_cpu + child_end.ru_utime - children_start.ru_utime
             + child_end.ru_stime - children_start.ru_stime)
    print(f"\ncheck_model: {total / 60:.1f} core-minutes ({len(pending)} ngspice runs, "
          f"{ngspice_cpu / 60:.1f} of them in ngspice, {time.time() - start_wall:.0f} s wall)")

    try:
        listed = listed_misses()
    except CheckError as error:
        failed.append(str(error))
        listed = set()
    status, lines = verdict(table, failed, listed=listed)
    for line in lines:
        print(line)
    return status


def bench_figures(path=BENCH_OUTPUT):
    """tau_s, tau_f and delta in s from the conversion bench's printed figures."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no conversion bench output at {shown(path)}; run signoff first")
    text = path.read_text(errors="replace")
    try:
        values = spice.figures(text, list(BENCH_SCALE), shown(path))
    except spice.SimulationError as error:
        raise CheckError(str(error)) from None
    return {figure: values[name] * BENCH_SCALE[name] for figure, name in BENCH_FIGURES.items()}


def compare_bench(chosen, path=None, extracted=None, failed=None):
    """Print the tool's prediction beside signoff's conversion run on the extracted core.

    Returns the relative errors, or None when nothing was compared. signoff's
    extracted netlist is first checked against the chosen sizing, because the
    bench figures belong to whatever sizes it carries. Every failure except a
    missing bench output is also added to failed.
    """
    path = Path(BENCH_OUTPUT if path is None else path)
    extracted = Path(EXTRACTED[0] if extracted is None else extracted)

    # Check the extracted netlist against the sizing
    if extracted.is_file():
        try:
            _, offsets = extracted_input(extracted, chosen)
        except CheckError as error:
            print(f"  FAILED: {error}")
            if failed is not None:
                failed.append(f"extracted core: {error}")
            return None
        print(f"  netlist {shown(extracted)} carries {shown(chosen)}: gate area {area_text(offsets)}")
    elif path.is_file():
        error = f"no extracted netlist at {shown(extracted)} to check the bench's sizes against"
        print(f"  FAILED: {error}")
        if failed is not None:
            failed.append(f"extracted core: {error}")
        return None

    # Read the bench and predict
    if not path.is_file():
        print(f"  not compared: no conversion bench output at {shown(path)}; run signoff first")
        return None
    try:
        measured = bench_figures(path)
        predicted = vernier.predict(load(chosen), "tt", 27.0, NOMINAL, supply=False)
    except (CheckError, SizingError, ModelError) as error:
        print(f"  FAILED: {error}")
        if failed is not None:
            failed.append(f"extracted core: {error}")
        return None
    print(f"  measured by signoff's conversion bench at tt, 27 C: {shown(path)}")
    print(f"  {'figure':<14}{'tool':>12}{'extracted':>12}{'error':>10}")
    errors_found = {}
    for figure in BENCH_FIGURES:
        value = (predicted[figure] - measured[figure]) / measured[figure]
        errors_found[figure] = value
        print(f"  {figure + ' (ps)':<14}{fmt_ps(predicted[figure]):>12}{fmt_ps(measured[figure]):>12}"
              f"{describe(figure, value):>10}")
    return errors_found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avelo_vernier.check_model")
    parser.add_argument("--jobs", type=int, default=2, help="parallel worker processes (default 2)")
    parser.add_argument("--cases", type=Path, default=CASES)
    parser.add_argument("--build", type=Path, default=BUILD)
    parser.add_argument("--skip-extracted", action="store_true",
                        help="leave out the comparison with the extracted core")
    parser.add_argument("--extracted-only", action="store_true",
                        help="only print the tool beside signoff's conversion run on the extracted core")
    parser.add_argument("--simulate-extracted", action="store_true",
                        help="simulate the extracted core here instead of reading signoff's conversion run")
    parser.add_argument("--reltol", type=float, default=RELTOL,
                        help=f"ngspice reltol of every run (default {RELTOL:g}, for which the limits were set)")
    parser.add_argument("--chosen", type=Path, default=DEFAULT,
                        help="sizing file of the extracted core (default: the project's sizing file)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if not (math.isfinite(arguments.reltol) and 0 < arguments.reltol < 1):
        parser.error("--reltol must lie between 0 and 1")
    os.environ["PDK"] = spice.KIT
    if arguments.extracted_only:
        print(f"extracted core at the chosen sizing, {shown(arguments.chosen)} (figures not gated)")
        return 0 if compare_bench(arguments.chosen) is not None else 1
    if arguments.skip_extracted:
        extracted = False
    elif arguments.simulate_extracted:
        extracted = True
    else:
        extracted = "bench"
    return run(arguments.jobs, arguments.cases, arguments.build, extracted_run=extracted, chosen=arguments.chosen,
               reltol=arguments.reltol)


if __name__ == "__main__":
    sys.exit(main())
