#!/usr/bin/env python3
"""Supply transfer of the bias lines."""

import argparse
import math
import resource
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from avelo_vernier import bias, spice, spice_netlist  # noqa: E402
import conversion  # noqa: E402

VDD = 1.2
TEMP = 27
LOW, HIGH = 1.14, 1.26
SWEEP = "ac dec 20 1k 1g"
LOW_FREQUENCY = 1e3
RIPPLE = 20e6

RELATIVE_BAR = 0.10
ABSOLUTE_BAR = 0.005

# The rings are held, so the real starving devices sit at VDS = 0 with no
# current. gm/Id comes from a copy of each one at VDS = VDD/2 instead, with
# its gate on a unity VCVS so that the copy does not load the bias line.
STARVING = {"n": ("sg13_lv_nmos", "vbn", "vssa"), "p": ("sg13_lv_pmos", "vbp", "vdda")}
STARVING_CELL = "xring_s.xc0."
PRIMITIVE = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
LEAST_CURRENT = 1e-9

LINES = ("vbn", "vsgp")
PRINTED = ("vbn_dc_gain", "vbn_20meg_gain", "vbn_20meg_phase_deg",
           "vsgp_dc_gain", "vsgp_20meg_gain", "vsgp_20meg_phase_deg",
           "vbn_dc_real", "vsgp_dc_real", "vbn_dc_slope", "vsgp_dc_slope",
           "gm_id_n", "gm_id_p", "s_n_dc", "s_n_20meg", "s_p_dc", "s_p_20meg")


class BenchError(Exception):
    """A bench that cannot be set up, run or read."""


def starving_devices(text):
    """The starving NMOS and PMOS of the slow ring's first cell, found by their connections."""
    try:
        _, devices = spice_netlist.flatten(text, conversion.CELL)
    except spice_netlist.NetlistFormatError as error:
        raise BenchError(f"netlist: {error}") from None
    found = {}
    for kind, (model, gate, source) in STARVING.items():
        matches = [device for device in devices
                   if device.path.lower().startswith(STARVING_CELL) and device.model == model
                   and device.pins["g"] == gate and device.pins["s"] == source]
        if len(matches) != 1:
            names = ", ".join(device.path for device in matches) or "none"
            raise BenchError(f"expected one {model} with gate {gate} and source {source} "
                             f"in {STARVING_CELL.rstrip('.')}, found {names}")
        found[kind] = matches[0]
    return found


def check_corner(corner):
    if corner not in bias.RESISTOR_CORNER:
        raise BenchError(f"corner {corner!r} is not one of {', '.join(bias.RESISTOR_CORNER)}")


def header(netlist, corner):
    check_corner(corner)
    return [*spice.corner_lines(corner, bias.RESISTOR_CORNER[corner]),
            f".include {netlist}",
            f".temp {TEMP}"]


def core_lines(supply):
    taps = " ".join(conversion.PORTS[3:-2])
    return [f"vdd vdda 0 {supply}",
            "venable enable 0 0",
            "vstart start 0 0",
            "vstop stop 0 0",
            f"xdut start stop enable {taps} vdda 0 {conversion.CELL}"]


def replica_lines(devices):
    lines = ["egate_n gate_n 0 xdut.vbn 0 1",
             "egate_p gate_p 0 xdut.vbp 0 1",
             f"vdrain_n drain_n 0 {VDD / 2:g}",
             f"vdrain_p drain_p 0 {VDD / 2:g}"]
    pins = {"n": "drain_n gate_n 0 0", "p": "drain_p gate_p vdda vdda"}
    for kind, device in devices.items():
        params = " ".join(f"{key}={value:g}" if isinstance(value, float) else f"{key}={value}"
                          for key, value in device.params.items() if key != "m")
        lines.append(f"xreplica_{kind} {pins[kind]} {device.model} {params}")
    return lines


def ac_deck(netlist, corner, devices):
    """Operating point and small-signal sweep from vdda, rings held."""
    measures = []
    for line, expression in (("vbn", "v(xdut.vbn)"), ("vsgp", "v(vdda) - v(xdut.vbp)")):
        measures += [f"let {line}_transfer = ({expression}) / v(vdda)",
                     f"let {line}_re = real({line}_transfer)",
                     f"let {line}_im = imag({line}_transfer)",
                     f"meas ac {line}_re_low find {line}_re at={LOW_FREQUENCY:g}",
                     f"meas ac {line}_im_low find {line}_im at={LOW_FREQUENCY:g}",
                     f"meas ac {line}_re_ripple find {line}_re at={RIPPLE:g}",
                     f"meas ac {line}_im_ripple find {line}_im at={RIPPLE:g}"]
    reads = []
    for kind, device in devices.items():
        instance = f"@n.xreplica_{kind}.{PRIMITIVE[device.model]}"
        reads += [f"let gm_{kind} = {instance}[gm]", f"let id_{kind} = {instance}[ids]",
                  f"print gm_{kind} id_{kind}"]
    return "\n".join([
        f"* {conversion.CELL} bias lines against vdda",
        *header(netlist, corner),
        "",
        *core_lines(f"dc {VDD:g} ac 1"),
        "",
        "* starving device copies at VDS = VDD/2",
        *replica_lines(devices),
        "",
        ".control",
        "set num_threads=1",
        "op",
        *reads,
        SWEEP,
        *measures,
        ".endc",
        ".end",
        "",
    ])


def slope_deck(netlist, corner):
    """Two operating points either side of the nominal supply."""
    points = []
    for label, supply in (("low", LOW), ("high", HIGH)):
        points += [f"alter vdd dc={supply:g}",
                   "op",
                   f"let vdda_{label} = v(vdda)",
                   f"let vbn_{label} = v(xdut.vbn)",
                   f"let vsgp_{label} = v(vdda) - v(xdut.vbp)",
                   f"print vdda_{label} vbn_{label} vsgp_{label}"]
    return "\n".join([
        f"* {conversion.CELL} bias lines at two supplies",
        *header(netlist, corner),
        "",
        *core_lines(f"dc {VDD:g}"),
        "",
        ".control",
        "set num_threads=1",
        *points,
        ".endc",
        ".end",
        "",
    ])


def figures(ac_log, slope_log, source="ngspice"):
    """The printed figures from the two logs."""
    names = [f"{line}_{part}_{point}" for line in LINES for part in ("re", "im")
             for point in ("low", "ripple")]
    ac = spice.figures(ac_log, names + ["gm_n", "id_n", "gm_p", "id_p"], f"{source} ac")
    names = [f"{name}_{label}" for label in ("low", "high") for name in ("vdda", *LINES)]
    slope = spice.figures(slope_log, names, f"{source} slope")

    # check the supply step and the copies
    step = slope["vdda_high"] - slope["vdda_low"]
    if abs(step - (HIGH - LOW)) > 1e-6:
        raise BenchError(f"{source} slope: supply moved {step:g} V, expected {HIGH - LOW:g} V")
    for kind in STARVING:
        if abs(ac[f"id_{kind}"]) < LEAST_CURRENT or ac[f"gm_{kind}"] <= 0:
            raise BenchError(f"{source} ac: starving copy {kind} has gm {ac[f'gm_{kind}']:g} S "
                             f"at {ac[f'id_{kind}']:g} A, no usable gm/Id")

    result = {"gm_id_n": ac["gm_n"] / abs(ac["id_n"]), "gm_id_p": ac["gm_p"] / abs(ac["id_p"])}
    for line, kind in zip(LINES, ("n", "p")):
        low = complex(ac[f"{line}_re_low"], ac[f"{line}_im_low"])
        ripple = complex(ac[f"{line}_re_ripple"], ac[f"{line}_im_ripple"])
        result[f"{line}_dc_gain"] = abs(low)
        result[f"{line}_20meg_gain"] = abs(ripple)
        result[f"{line}_20meg_phase_deg"] = math.degrees(math.atan2(ripple.imag, ripple.real))
        result[f"{line}_dc_real"] = low.real
        result[f"{line}_dc_slope"] = (slope[f"{line}_high"] - slope[f"{line}_low"]) / step
        result[f"s_{kind}_dc"] = result[f"gm_id_{kind}"] * VDD * low.real
        result[f"s_{kind}_20meg"] = result[f"gm_id_{kind}"] * VDD * ripple.real
    return result


def agrees(gain, slope):
    return abs(gain - slope) <= max(RELATIVE_BAR * abs(slope), ABSOLUTE_BAR)


def cross_check(result):
    """Lines whose 1 kHz gain does not match the finite-difference slope."""
    failures = []
    for line in LINES:
        gain, slope = result[f"{line}_dc_real"], result[f"{line}_dc_slope"]
        if not agrees(gain, slope):
            failures.append(f"{line}: 1 kHz gain {gain:.5f} against DC slope {slope:.5f}")
    return failures


def read_printed(text, source="supply_ac"):
    """The bench's own "name = number" lines; a missing or garbled one raises."""
    try:
        found = spice.figures(text, PRINTED, source)
    except spice.SimulationError as error:
        raise BenchError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise BenchError(f"{source}: {name} is not finite")
    return found


def measure(netlist, corner, work):
    check_corner(corner)
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    try:
        conversion.check_ports(netlist)
    except conversion.BenchError as error:
        raise BenchError(str(error)) from None
    devices = starving_devices(netlist.read_text(errors="replace"))

    # run the sweep, then the two supply points
    work = Path(work).resolve()
    print(f"supply_ac: AC sweep from vdda in {work / 'ac'}", file=sys.stderr)
    ac_log = spice.run(ac_deck(netlist, corner, devices), work / "ac", name="supply_ac")
    print(f"supply_ac: operating points at {LOW:g} and {HIGH:g} V in {work / 'slope'}", file=sys.stderr)
    slope_log = spice.run(slope_deck(netlist, corner), work / "slope", name="supply_slope")
    return figures(ac_log, slope_log, str(work))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(ROOT / "build" / "xschem" / "vernier_core.spice"),
                        help="netlist holding .subckt vernier_core")
    parser.add_argument("--corner", default="tt", help="MOS corner (tt, ss or ff)")
    parser.add_argument("--work", default=str(ROOT / "build" / "supply_ac"), help="run folder")
    args = parser.parse_args(argv)

    start = time.monotonic()
    print(f"supply_ac: {args.netlist} at {args.corner}, {TEMP} C, {VDD:g} V", file=sys.stderr)
    try:
        result = measure(args.netlist, args.corner, args.work)
        text = "\n".join(f"{name} = {result[name]:.6g}" for name in PRINTED)
        read_printed(text)
    except (BenchError, spice.SimulationError, OSError) as error:
        print(f"supply_ac: {error}", file=sys.stderr)
        return 1
    print(text)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"supply_ac: {time.monotonic() - start:.1f} s wall, "
          f"ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    failures = cross_check(result)
    if failures:
        print(f"supply_ac: cross-check failed, {'; '.join(failures)}", file=sys.stderr)
        return 1
    print("supply_ac: 1 kHz gains match the DC slopes", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
