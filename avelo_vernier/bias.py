"""Constant-gm reference and supply sensitivity."""

import math

import numpy as np

from avelo_vernier.delay import ModelError, bisect

# rppd sheet resistance of the kit's resistor corners, in ohm per square
SHEET = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RESISTOR_CORNER = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

# rppd subcircuit and r3_cmc model card of the kit (resistors_mod.lib)
WIDTH_OFFSET = 0.006
END_RESISTANCE = 35.0
BODY_TC1 = 170e-6
BODY_TC2 = 0.4e-6
END_TC1 = -950e-6
NOMINAL_TEMP = 27.0

SCAN_POINTS = 61
FINE_POINTS = 41


def rppd(w, l, corner="typ", temp=27.0):
    """Resistance in ohm of an rppd of w by l um (one segment, b = 0).

    The subcircuit widens w by 6 nm and the model card adds its own 6 nm,
    and each end carries 35 ohm um over w.
    """
    if corner not in SHEET:
        raise ModelError(f"resistor corner {corner!r} is not one of {', '.join(SHEET)}")
    if w <= 0 or l <= 0:
        raise ModelError(f"rppd {w}/{l} um: width and length must be positive")
    rise = temp - NOMINAL_TEMP
    body = SHEET[corner] * l / (w + 2 * WIDTH_OFFSET) * (1 + BODY_TC1 * rise + BODY_TC2 * rise**2)
    ends = 2 * END_RESISTANCE / w * (1 + END_TC1 * rise)
    return body + ends


def _loop(devices, vdd, resistance, vbn):
    """Branch currents and nodes of the beta multiplier for trial values of vbn.

    The diode MN1 sets the current in MP4, MP4 sets vbp, the PMOS diode MP3
    gives the current it demands, and MN2 over the resistor gives the
    current it can pass. The loop closes where the two agree.
    """
    diode, multiplied = devices("bias.diode_n"), devices("bias.mult_n")
    mirror, output = devices("bias.mirror_p"), devices("bias.out_p")
    first = diode.current(vbn, vbn)
    source_gate = bisect(lambda volts: output.current(volts, vdd - vbn), 0.0, vdd, first)
    vbp = vdd - source_gate
    demanded = mirror.current(source_gate, source_gate)
    nr = bisect(lambda volts: volts / resistance - multiplied.lifted_current(vbn, volts, vbp),
                0.0, vbn, np.zeros_like(vbn))
    passed = nr / resistance
    return {"vbn": vbn, "vbp": vbp, "nr": nr, "first": first, "demanded": demanded, "passed": passed}


def solve(devices, vdd, temp, corner):
    """Operating point of the reference: vbn, vbp and its branch currents.

    The loop also has a state with no current, which the start-up circuit
    leaves; the solution with the largest current is the one returned.
    """
    resistor = devices.sizes["bias"]["res"]
    resistance = rppd(resistor["w"], resistor["l"], RESISTOR_CORNER[corner], temp)
    vbn = np.linspace(0.05, vdd - 0.05, SCAN_POINTS)
    scan = _loop(devices, vdd, resistance, vbn)
    residual = scan["demanded"] - scan["passed"]
    crossings = np.nonzero(np.sign(residual[:-1]) * np.sign(residual[1:]) < 0)[0]
    if not len(crossings):
        raise ModelError(f"bias at {vdd:g} V: the constant-gm loop has no operating point")
    index = int(crossings[np.argmax(scan["first"][crossings])])

    # Scan again between the two points, then interpolate the root
    fine = np.linspace(vbn[index], vbn[index + 1], FINE_POINTS)
    scan = _loop(devices, vdd, resistance, fine)
    residual = scan["demanded"] - scan["passed"]
    step = np.nonzero(np.sign(residual[:-1]) * np.sign(residual[1:]) <= 0)[0]
    if not len(step):
        raise ModelError(f"bias at {vdd:g} V: the operating point was lost on the fine scan")
    k = int(step[0])
    weight = residual[k] / (residual[k] - residual[k + 1]) if residual[k] != residual[k + 1] else 0.0
    point = _loop(devices, vdd, resistance, np.array([fine[k] + weight * (fine[k + 1] - fine[k])]))
    point = {key: float(value[0]) for key, value in point.items()}

    pull = devices("bias.startup_pull")
    startup = float(pull.current(vdd, vdd))
    return {
        "vbn": point["vbn"], "vbp": point["vbp"], "nr": point["nr"],
        "resistance": resistance,
        "reference": point["passed"],
        "diode": point["first"],
        "supply": point["first"] + point["passed"] + startup,
        "startup": startup,
    }


def starving_currents(devices, vdd, bias, ring):
    """Currents of a ring's starving devices at half the supply across them."""
    section = "slow" if ring == "s" else "fast"
    return {
        "n": float(devices(f"{section}.starve_n").current(bias["vbn"], vdd / 2)),
        "p": float(devices(f"{section}.starve_p").current(vdd - bias["vbp"], vdd / 2)),
    }


def proportional_current(vdd, conductance=0.0):
    """Supply-proportional part of each starving current, in A.

    The present reference has none (conductance 0); it is added in parallel
    to every starving device, NMOS and PMOS alike.
    """
    return conductance * vdd


def sensitivity(delta_low, delta_high, vdd_low, vdd_high):
    """S = d ln(delta) / d ln(VDD) from two supply points."""
    if delta_low * delta_high <= 0 or min(vdd_low, vdd_high) <= 0 or vdd_low == vdd_high:
        raise ModelError(f"no supply sensitivity from delta {delta_low:g} and {delta_high:g} "
                         f"at {vdd_low:g} and {vdd_high:g} V")
    return math.log(delta_high / delta_low) / math.log(vdd_high / vdd_low)
