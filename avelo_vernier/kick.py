"""Kick of one cell transition on the shared bias lines."""

import numpy as np

from avelo_vernier import bias, delay

# Largest move of a bias line from one transition
LIMIT = 0.05e-3
# Room over the limit in the capacitance that would hold a kick
MARGIN = 1.25
LINES = ("vbn", "vbp")

GATES = {
    "vbn": (("slow.starve_n", "ring"), ("fast.starve_n", "ring"), ("bias.diode_n", 1), ("bias.mult_n", 1),
            ("bias.startup_sense", 1)),
    "vbp": (("slow.starve_p", "ring"), ("fast.starve_p", "ring"), ("bias.mirror_p", 1), ("bias.out_p", 1)),
}
DECAPS = {"vbn": "bias.decap_n", "vbp": "bias.decap_p"}
DIODES = {"vbn": "bias.diode_n", "vbp": "bias.mirror_p"}
STARVING = {("vbn", "s"): "slow.starve_n", ("vbn", "f"): "fast.starve_n",
            ("vbp", "s"): "slow.starve_p", ("vbp", "f"): "fast.starve_p"}


def gate_voltage(line, reference, vdd):
    """Gate drive of the line's devices, as a magnitude from their source rail."""
    return reference["vbn"] if line == "vbn" else vdd - reference["vbp"]


def line_capacitance(devices, line, reference, vdd):
    """Capacitance of a bias line to the rails, without and with its decoupling device, in F.

    Idle starving devices sit with their drain on their source, so their
    whole gate capacitance hangs on the line.
    """
    cells = devices.sizes["ring"]["cells"]
    gate = gate_voltage(line, reference, vdd)
    low = delay.TABLE_VDS_LOW
    gates = sum((cells if count == "ring" else count) * float(devices(key).capacitance("cgg", gate, low))
                for key, count in GATES[line])
    decap = float(devices(DECAPS[line]).shorted_capacitance(np.array(gate)))
    return gates, gates + decap


def drain_step(devices, ring, line, reference, vdd):
    """Charge that one starving device pushes onto its gate as its drain rises from the rail at switch-on.

    The drain starts at its source rail while the cell is idle and jumps to
    the level that the conducting stack sets, so the gate-drain capacitance
    carries that step onto the line.
    """
    falling = line == "vbn"
    stack = delay.Stack(devices, ring, vdd, reference, falling)
    level = float(np.asarray(stack.internal_at(np.array([vdd]))[0]).ravel()[0])
    device = devices(STARVING[(line, ring)])
    gate = gate_voltage(line, reference, vdd)
    volts = np.linspace(delay.TABLE_VDS_LOW, max(level, 2 * delay.TABLE_VDS_LOW), 41)
    charge = float(np.trapezoid(device.capacitance("cgd", np.full_like(volts, gate), volts), volts))
    return level, charge


def settling(devices, line, capacitance, reference, vdd):
    """Time constant of a line: its capacitance over the transconductance of the diode that drives it."""
    diode = devices(DIODES[line])
    gate = gate_voltage(line, reference, vdd)
    step = 1e-3
    conductance = float(diode.current(gate + step, gate + step) - diode.current(gate - step, gate - step)) / (2 * step)
    if not conductance > 0:
        raise delay.ModelError(f"{line}: the bias diode conducts nothing")
    return capacitance / conductance


def kicks(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None):
    """Kick of one transition of each ring on each line, the line capacitance and its time constant."""
    devices = delay.Devices(sizes, corner, temp, tables)
    reference = bias.solve(devices, vdd, temp, corner)
    result = {}
    for line in LINES:
        gates, total = line_capacitance(devices, line, reference, vdd)
        entry = {"gates": gates, "capacitance": total, "tau": settling(devices, line, total, reference, vdd)}
        for ring in ("s", "f"):
            level, charge = drain_step(devices, ring, line, reference, vdd)
            entry[ring] = {"level": level, "charge": charge, "kick": charge / total}
        entry["kick"] = max(entry[ring]["kick"] for ring in ("s", "f"))
        entry["needed"] = max(entry[ring]["charge"] for ring in ("s", "f")) * MARGIN / LIMIT
        result[line] = entry
    return result
