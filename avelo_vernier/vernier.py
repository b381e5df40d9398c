"""Stage delays, LSB and budgets of the cyclic Vernier converter."""

import math

import numpy as np

from avelo_vernier import bias, delay
from avelo_vernier.devices import DeviceTables

LAP_BITS = 5
CODES = 8 * 2 ** LAP_BITS
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-20.0, 27.0, 85.0)
SUPPLY_STEP = 0.05


def lsb(tau_s, tau_f):
    """Code width: the STOP edge gains tau_s - tau_f on the START edge at every stage."""
    return tau_s - tau_f


def code_count(lap_bits=LAP_BITS, cells=8):
    """Codes of a ring of cells read over 2 ** lap_bits laps."""
    if isinstance(lap_bits, bool) or not isinstance(lap_bits, int) or lap_bits < 1:
        raise delay.ModelError(f"lap bits {lap_bits!r} is not a whole number of at least 1")
    return cells * 2 ** lap_bits


def full_scale(delta, codes=CODES):
    return codes * delta


def quantisation_noise(delta):
    return delta / math.sqrt(12)


def lap_margin(tau_s, delta, cells=8, codes=CODES):
    """START lap time over the full-scale range; the converter needs more than 1."""
    return cells * tau_s / (codes * delta)


def _edges(devices, vdd, temp, corner, proportional, waves=None, supply=False):
    """Bias and the four edges at one supply; each ring's edge starts from the last similar output."""
    reference = bias.solve(devices, vdd, temp, corner)
    extra = bias.proportional_current(vdd, proportional)
    waves = dict(waves or {})
    edges = {}
    for ring in ("s", "f"):
        for falling in (True, False):
            edges[(ring, falling)] = delay.edge(devices, ring, vdd, reference, falling, extra_current=extra,
                                                wave=waves.get(falling), supply=supply)
            waves[falling] = edges[(ring, falling)].wave
    return reference, edges


def _taus(edges):
    """Mean stage delay of each ring, and per tap edge (rising tap = falling starved node)."""
    result = {}
    for ring in ("s", "f"):
        rising, falling = edges[(ring, True)].delay, edges[(ring, False)].delay
        result[f"tau_{ring}"] = 0.5 * (rising + falling)
        result[f"tau_{ring}_rising"] = rising
        result[f"tau_{ring}_falling"] = falling
    return result


def _cycle_charge(devices, ring, vdd, edges):
    """Supply charge one cell draws over a full cycle of its starved node, in C.

    The starved node takes its whole charge from the supply once a cycle,
    whether a capacitor sits to ground or to the supply. The restoring
    inverter's share (output charge and crowbar current) comes from the
    edge integration; the tap buffer's nodes swing rail to rail.
    """
    volts, capacitance = edges[(ring, True)].capacitance_curve
    inside = (volts >= 0.0) & (volts <= vdd)
    starved = float(np.trapezoid(capacitance[inside], volts[inside]))
    restoring = edges[(ring, True)].supply_charge + edges[(ring, False)].supply_charge
    top = min(vdd, delay.TABLE_TOP)
    buffer = (devices("cell.buf2_n").mean_capacitance("cgg", top, vdd / 2)
              + devices("cell.buf2_p").mean_capacitance("cgg", top, vdd / 2)
              + sum(float(devices(key).junction(vdd / 2)) for key in
                    ("cell.buf1_n", "cell.buf1_p", "cell.buf2_n", "cell.buf2_p")))
    return starved + restoring + buffer * vdd


def converting_current(devices, vdd, reference, edges, taus):
    """Mean supply current while both rings run: reference plus both rings.

    Each cell goes through one full cycle every two laps, so a ring of N
    cells draws N cycles per 2 N stage delays.
    """
    rings = sum(_cycle_charge(devices, ring, vdd, edges) / (2 * taus[f"tau_{ring}"])
                for ring in ("s", "f"))
    return reference["supply"] + rings


def predict(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, proportional=0.0, supply=True,
            lap_bits=LAP_BITS):
    """Every predicted figure of one sizing at one corner, temperature and supply.

    corner is the MOS corner; the rppd corner follows it (tt with typ, ss
    with wcs, ff with bcs). proportional is a supply-proportional part of
    every starving current, in A per V of supply; the present reference
    has none. Times are in s, currents in A, voltages in V. supply=False
    leaves out the runs at VDD (1 +/- 5 %), and with them the sensitivity S.
    lap_bits sets the code count, and with it the range and the lap margin.
    """
    if corner not in CORNERS:
        raise delay.ModelError(f"corner {corner!r} is not one of {', '.join(CORNERS)}")
    tables = tables if tables is not None else DeviceTables()
    devices = delay.Devices(sizes, corner, temp, tables)
    cells = sizes["ring"]["cells"]
    codes = code_count(lap_bits, cells)

    reference, edges = _edges(devices, vdd, temp, corner, proportional, supply=True)
    taus = _taus(edges)
    tau_s, tau_f = taus["tau_s"], taus["tau_f"]
    delta = lsb(tau_s, tau_f)

    # Supply sensitivity from the whole model at VDD (1 +/- 5 %)
    sensitivity = change = None
    if supply:
        supplies = (vdd * (1 - SUPPLY_STEP), vdd * (1 + SUPPLY_STEP))
        deltas = []
        for shifted_vdd in supplies:
            _, shifted = _edges(devices, shifted_vdd, temp, corner, proportional,
                                {falling: edges[("s", falling)].wave for falling in (True, False)})
            shifted_taus = _taus(shifted)
            deltas.append(lsb(shifted_taus["tau_s"], shifted_taus["tau_f"]))
        sensitivity = bias.sensitivity(deltas[0], deltas[1], *supplies)
        change = max(abs(value / delta - 1) for value in deltas)

    figures = {
        "corner": corner, "temp": float(temp), "vdd": float(vdd),
        "tau_s": tau_s, "tau_f": tau_f, "delta": delta,
        "tau_s_rising": taus["tau_s_rising"], "tau_s_falling": taus["tau_s_falling"],
        "tau_f_rising": taus["tau_f_rising"], "tau_f_falling": taus["tau_f_falling"],
        "delta_rising": lsb(taus["tau_s_rising"], taus["tau_f_rising"]),
        "delta_falling": lsb(taus["tau_s_falling"], taus["tau_f_falling"]),
        "range": full_scale(delta, codes),
        "quantisation_noise": quantisation_noise(delta),
        "lap_margin": lap_margin(tau_s, delta, cells, codes),
        "current": converting_current(devices, vdd, reference, edges, taus),
        "sensitivity": sensitivity,
        "lsb_change": change,
        "vbn": reference["vbn"], "vbp": reference["vbp"], "reference_current": reference["reference"],
        "starved_capacitance": edges[("s", True)].capacitance,
        "node_load": edges[("s", True)].load,
    }
    for ring in ("s", "f"):
        currents = bias.starving_currents(devices, vdd, reference, ring)
        figures[f"starve_n_{ring}"] = currents["n"]
        figures[f"starve_p_{ring}"] = currents["p"]
    return figures


def predict_corners(sizes, vdd=1.2, tables=None, proportional=0.0, lap_bits=LAP_BITS):
    """predict() at the three corners and three temperatures."""
    tables = tables if tables is not None else DeviceTables()
    return {(corner, temp): predict(sizes, corner, temp, vdd, tables, proportional, lap_bits=lap_bits)
            for corner in CORNERS for temp in TEMPERATURES}
