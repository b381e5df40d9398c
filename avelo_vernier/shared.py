"""Shared-current delay cell: edges, code widths, mismatch and yield."""

import math
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp

from avelo_vernier import bias, sizing_file
from avelo_vernier.delay import Device, ModelError, Uniform2, bisect
from avelo_vernier.devices import DeviceTables

DEFAULT = Path(__file__).resolve().parent.parent / "sizing" / "shared_core.toml"

MOS_KEYS = {
    "cell": ["xor_n", "xor_p", "inv_n", "inv_p", "act_n", "act_p", "switch_n", "bridge_n", "precharge_p", "sense_p",
             "reset_n", "cap_n", "clock_n", "clock_p", "latch_n", "latch_p", "keeper_n", "keeper_p", "enable_p",
             "tap_n", "tap_p"],
    "ring_logic": ["nand_n", "nand_p", "nor_n", "nor_p", "cascode_n", "dump_n", "bridge_p", "bleed_n",
                   "bridge_cap_n", "filter_cap_n"],
    "slow": ["starve_n"],
    "fast": ["starve_n"],
    "bias": ["diode_n", "mult_n", "mirror_p", "out_p", "cascode_p", "cascode_diode_n",
             "startup_pull", "startup_sense", "startup_kick"],
}
RES_KEYS = {"bias": ["res"], "ring_logic": ["filter_vbn", "filter_vcn"]}
SECTIONS = {"s": "slow", "f": "fast"}

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Even laps take the tap from low to high, odd laps from high to low
EVEN, ODD = True, False

# Highest bias a table look-up is asked for; the supply is at most 1.26 V and nodes overshoot a little
TOP = 1.3
# Longest a logic stage may take to switch, in s
STAGE_SPAN = 3e-9
# Accuracy of the starved node's integration (ATOL in V) and its longest span in s
RTOL = 1e-6
ATOL = 1e-7
RAMP_SPAN = 20e-9


def load(path=DEFAULT):
    return sizing_file.load(path, MOS_KEYS, RES_KEYS)


class Parts:
    """The devices of one sizing at one corner and temperature, each built once.

    offsets maps a device to (threshold shift in V, current gain) of its
    mismatch. A device is named by its sizing key, and by key@role where one
    entry sizes several devices of the cell (cell.inv_n@axb).
    """

    def __init__(self, sizes, corner="tt", temp=27.0, tables=None, offsets=None):
        self.sizes = sizes
        self.corner, self.temp = corner, float(temp)
        self.tables = tables if tables is not None else DeviceTables()
        self.offsets = dict(offsets or {})
        self._built = {}

    def __call__(self, key, role=None):
        device = f"{key}@{role}" if role else key
        if device not in self._built:
            section, name = key.split(".")
            try:
                size = self.sizes[section][name]
            except KeyError:
                raise ModelError(f"the sizing has no {key}") from None
            model = PMOS if name.endswith("_p") or name == "startup_pull" else NMOS
            shift, gain = self.offsets.get(device, (0.0, 1.0))
            self._built[device] = Device(self.tables, model, size, self.corner, self.temp, shift, gain)
        return self._built[device]

    def mismatched(self, key, shift, gain):
        """A copy with one more device mismatched, sharing every other device."""
        other = Parts(self.sizes, self.corner, self.temp, self.tables, {**self.offsets, key: (shift, gain)})
        other._built = {name: device for name, device in self._built.items() if name != key}
        return other


# Device helpers, voltages from ground

def nmos_current(device, gate, drain, source):
    """Current from drain to source of an NMOS whose terminals may swap, bulk at ground."""
    gate, drain, source = (np.asarray(value, dtype=float) for value in (gate, drain, source))
    low, high = np.minimum(drain, source), np.maximum(drain, source)
    sign = np.where(drain >= source, 1.0, -1.0)
    lifted = np.maximum(low, 0.0)
    vgs = np.clip(gate - device.body_factor() * lifted - np.minimum(low, 0.0), 0.0, TOP)
    return sign * device.current(vgs, np.clip(high - low, 0.0, TOP))


def pmos_current(device, gate, drain, source, vdd):
    """Current from source to drain of a PMOS whose terminals may swap, bulk at vdd."""
    mirrored = [vdd - np.asarray(value, dtype=float) for value in (gate, drain, source)]
    return nmos_current(device, *mirrored)


def mean_gate(device, vdd):
    """Gate capacitance of a logic load averaged over a full swing.

    The load's own output swings against its gate, so its gate-drain part counts twice.
    """
    top = min(vdd, 1.2)
    return device.mean_capacitance("cgg", top, vdd / 2) + device.mean_capacitance("cgd", top, vdd / 2)


def junction(device, vdd):
    return float(device.junction(vdd / 2))


# Logic stages

class Ramp:
    """A linear edge through vdd / 2 at crossing, taking transition seconds from rail to rail."""

    def __init__(self, crossing, transition, rising, vdd):
        self.crossing, self.transition, self.rising, self.vdd = float(crossing), float(transition), rising, vdd

    def __call__(self, time):
        fraction = np.clip(0.5 + (np.asarray(time, dtype=float) - self.crossing) / self.transition, 0.0, 1.0)
        return self.vdd * (fraction if self.rising else 1.0 - fraction)

    @property
    def begin(self):
        return self.crossing - self.transition / 2


def settle(drive, load, rising, start, vdd):
    """The output edge of one stage, from drive(time, volts), the net current into its output node.

    The output starts at its old rail at start and is integrated until it has passed 80 % of its swing.
    """
    low, high = (0.2, 0.8) if rising else (0.8, 0.2)

    def derivative(time, state):
        return [float(drive(time, state[0])) / load]

    def passed(level):
        def event(_, state):
            return state[0] - level * vdd
        event.direction = 1 if rising else -1
        return event
    last = passed(high)
    last.terminal = True
    solution = solve_ivp(derivative, (start, start + STAGE_SPAN), [0.0 if rising else vdd],
                         events=(passed(low), passed(0.5), last), max_step=2e-12, rtol=1e-6, atol=1e-6)
    if solution.status != 1 or not all(len(times) for times in solution.t_events):
        raise ModelError(f"a logic stage did not switch within {STAGE_SPAN * 1e9:g} ns")
    first, middle, end = (float(times[0]) for times in solution.t_events)
    return Ramp(middle, (end - first) / 0.6, rising, vdd)


def inverter(parts, n_key, p_key, source, load, vdd, role=None):
    """Output of an inverter driven by the ramp source."""
    nmos, pmos = parts(n_key, role), parts(p_key, role)

    def drive(time, out):
        gate = source(time)
        return pmos_current(pmos, gate, out, vdd, vdd) - nmos_current(nmos, gate, out, 0.0)
    return settle(drive, load, not source.rising, source.begin, vdd)


def series_nmos(upper, upper_gate, lower, lower_gate, top, bottom=0.0):
    """Current down a stack of two NMOS from top to bottom; the middle node is solved."""
    top, bottom = np.asarray(top, dtype=float), np.asarray(bottom, dtype=float)
    shape = np.broadcast(top, bottom, np.asarray(lower_gate, dtype=float)).shape

    def excess(middle):
        return nmos_current(upper, upper_gate, top, middle) - nmos_current(lower, lower_gate, middle, bottom)
    middle = bisect(lambda volts: -excess(volts), np.broadcast_to(bottom, shape), np.maximum(top, bottom), np.zeros(shape),
                    iterations=24)
    return nmos_current(lower, lower_gate, middle, bottom)


def series_pmos(upper, upper_gate, lower, lower_gate, bottom, vdd):
    """Current up through a stack of two PMOS from vdd to bottom; upper sits at vdd."""
    return series_nmos(upper, vdd - upper_gate, lower, vdd - np.asarray(lower_gate), vdd - np.asarray(bottom), 0.0)


def stack(kind, rail, output, vdd, held="rail", points=49):
    """A two-device stack from its rail to the output, tabled against the switching gate and the output.

    The device named by held ("rail" or "output") has its gate on; the other one switches.
    """
    gates = np.linspace(0.0, vdd, points)
    outs = np.linspace(-0.1, vdd + 0.1, points)
    gate, out = np.meshgrid(gates, outs, indexing="ij")
    on = vdd if kind == "n" else 0.0
    rail_gate, output_gate = (on, gate) if held == "rail" else (gate, on)
    if kind == "n":
        values = series_nmos(output, output_gate, rail, rail_gate, out)
    else:
        values = series_pmos(rail, rail_gate, output, output_gate, out, vdd)
    return Uniform2(gates, outs, values)


class Loads:
    """Node capacitances of the cell, in F."""

    def __init__(self, parts, vdd, reader=0.0):
        gate = lambda key: mean_gate(parts(key), vdd)  # noqa: E731
        drain = lambda key: junction(parts(key), vdd)  # noqa: E731
        self.inb = gate("cell.xor_p") + gate("cell.xor_n") + drain("cell.inv_n") + drain("cell.inv_p")
        self.ax = (gate("cell.inv_n") + gate("cell.inv_p") + gate("cell.precharge_p")
                   + 2 * drain("cell.xor_n") + 2 * drain("cell.xor_p"))
        self.axb = gate("cell.act_n") + gate("cell.act_p") + gate("cell.reset_n") + drain("cell.inv_n") \
            + drain("cell.inv_p")
        self.act = gate("cell.switch_n") + drain("cell.act_n") + drain("cell.act_p")
        self.dnb = (gate("cell.switch_n") + gate("cell.latch_p") + gate("cell.keeper_n") + gate("cell.clock_n")
                    + gate("cell.clock_p") + drain("cell.clock_n") + drain("cell.clock_p"))
        self.dn2 = (gate("cell.bridge_n") + gate("cell.latch_n") + gate("cell.keeper_p") + drain("cell.clock_n")
                    + drain("cell.clock_p"))
        self.tapb = (gate("cell.tap_n") + gate("cell.tap_p") + drain("cell.latch_n") + drain("cell.latch_p")
                     + drain("cell.keeper_n") + drain("cell.keeper_p") + drain("cell.enable_p"))
        # A tap drives the next cell's input, its own late copy and keepers, and the reader
        self.tap = (gate("cell.xor_n") + gate("cell.xor_p") + 2 * gate("cell.inv_n") + 2 * gate("cell.inv_p")
                    + gate("cell.latch_n") + gate("cell.latch_p") + gate("cell.keeper_n") + gate("cell.keeper_p")
                    + drain("cell.tap_n") + drain("cell.tap_p") + reader)
        self.tapc = gate("cell.inv_n") + gate("cell.inv_p") + gate("cell.xor_n") + gate("cell.xor_p") \
            + drain("cell.inv_n") + drain("cell.inv_p")


def front(parts, loads, polarity, vdd, source):
    """From the input edge to act rising: the ramps of inb (even laps), ax, axb and act."""
    ramps = {"in": source}
    if polarity == EVEN:
        # in rises; inb falls and opens the PMOS pass from tapc, which sits high
        inb = inverter(parts, "cell.inv_n", "cell.inv_p", source, loads.inb, vdd, "inb")
        ramps["inb"] = inb
        passing = stack("p", parts("cell.inv_p", "tapc"), parts("cell.xor_p", "inb"), vdd)
        assisting, opposing = parts("cell.xor_n", "in"), parts("cell.xor_n", "inb")

        def drive(time, out):
            up = passing(float(inb(time)), out)
            assist = nmos_current(assisting, source(time), vdd, out)
            return up + assist - nmos_current(opposing, inb(time), out, 0.0)
        start = min(source.begin, inb.begin)
    else:
        # in falls and opens the PMOS pass from tapd, which sits high
        passing = stack("p", parts("cell.inv_p", "tapd"), parts("cell.xor_p", "in"), vdd)
        opposing = parts("cell.xor_n", "in")

        def drive(time, out):
            up = passing(float(source(time)), out)
            return up - nmos_current(opposing, source(time), out, 0.0)
        start = source.begin
    ramps["ax"] = settle(drive, loads.ax, True, start, vdd)
    ramps["axb"] = inverter(parts, "cell.inv_n", "cell.inv_p", ramps["ax"], loads.axb, vdd, "axb")
    ramps["act"] = inverter(parts, "cell.act_n", "cell.act_p", ramps["axb"], loads.act, vdd)
    return ramps


def back(parts, loads, polarity, vdd, dn):
    """From dn rising to the tap: the ramps of dnb, dn2, tapb and the tap."""
    ramps = {"dn": dn}
    ramps["dnb"] = inverter(parts, "cell.clock_n", "cell.clock_p", dn, loads.dnb, vdd, "dnb")
    ramps["dn2"] = inverter(parts, "cell.clock_n", "cell.clock_p", ramps["dnb"], loads.dn2, vdd, "dn2")
    if polarity == EVEN:
        # in is high; dn2 opens the NMOS pair that pulls tapb down while the keeper's PMOS pair lets go
        clock, rising = ramps["dn2"], False
        pulling = stack("n", parts("cell.latch_n", "dn2"), parts("cell.latch_n", "in"), vdd, held="output")
        holding = stack("p", parts("cell.keeper_p", "dn2"), parts("cell.keeper_p", "tap"), vdd, held="output")
    else:
        # in is low; dnb opens the PMOS pair that pulls tapb up while the keeper's NMOS pair lets go
        clock, rising = ramps["dnb"], True
        pulling = stack("p", parts("cell.latch_p", "dnb"), parts("cell.latch_p", "in"), vdd, held="output")
        holding = stack("n", parts("cell.keeper_n", "dnb"), parts("cell.keeper_n", "tap"), vdd, held="output")

    def drive(time, out):
        gate = float(clock(time))
        flow = pulling(gate, out) - holding(gate, out)
        return flow if rising else -flow
    ramps["tapb"] = settle(drive, loads.tapb, rising, clock.begin, vdd)
    ramps["tap"] = inverter(parts, "cell.tap_n", "cell.tap_p", ramps["tapb"], loads.tap, vdd)
    return ramps


# Ring and bias

def cascode_line(parts, vdd, vbp):
    """vcn: the mirror of the reference into the cascode line's diode."""
    mirror, diode = parts("bias.cascode_p"), parts("bias.cascode_diode_n")

    def excess(vcn):
        return diode.current(vcn, vcn) - mirror.current(np.full_like(vcn, vdd - vbp), np.maximum(vdd - vcn, 0.0))
    return float(bisect(excess, 0.0, vdd, 0.0))


def operating_point(parts, vdd):
    """vbn, vbp and vcn of the shared bias."""
    point = bias.solve(parts, vdd, parts.temp, parts.corner)
    point["vcn"] = cascode_line(parts, vdd, point["vbp"])
    return point


class Ring:
    """One ring's starving current against the level of its current node tn, and its bridge node."""

    GRID = 241

    def __init__(self, parts, ring, point, vdd):
        self.vdd = vdd
        main, cascode = parts(f"{SECTIONS[ring]}.starve_n"), parts("ring_logic.cascode_n")
        vbn, vcn = point["vbn"], point["vcn"]
        self.levels = np.linspace(0.0, vdd, self.GRID)

        # Starving drain ns where the main device and its cascode pass one current
        def excess(ns):
            return main.current(np.full_like(ns, vbn), ns) - nmos_current(cascode, vcn, self.levels, ns)
        self.ns = bisect(excess, 0.0, self.levels, np.zeros_like(self.levels))
        self.currents = main.current(np.full_like(self.ns, vbn), self.ns)

        # Bridge node: the PMOS diode carries the bleed and the share of the ring current that it bridges
        self.diode, self.bleed = parts("ring_logic.bridge_p"), parts("ring_logic.bleed_n")
        self.vbn = vbn
        self.switch, self.bridge = parts("cell.switch_n"), parts("cell.bridge_n")

    def current(self, tn):
        return np.interp(tn, self.levels, self.currents)

    def bridge_level(self, carried):
        """db with the diode passing the bleed and carried A on average."""
        def excess(db):
            return (self.diode.current(np.maximum(self.vdd - db, 0.0), np.maximum(self.vdd - db, 0.0))
                    - self.bleed.current(np.full_like(db, self.vbn), db) - carried)
        return float(bisect(lambda db: -excess(db), 0.0, self.vdd, 0.0))

    def bridged(self, db):
        """Current from db through the bridge and the switch of the cell before, against tn."""
        levels = np.minimum(self.levels, db)
        flows = series_nmos(self.bridge, self.vdd, self.switch, self.vdd, db, levels)
        return lambda tn: np.interp(tn, levels, flows)


# Starved node

class Node:
    """Capacitances of the starved node sn, the switch node a, the ring node tn and the sensing output dn, in F."""

    def __init__(self, parts, vdd, cells):
        top = min(vdd, 1.2)
        switch, sense, cap = parts("cell.switch_n"), parts("cell.sense_p"), parts("cell.cap_n")
        drain = lambda key: junction(parts(key), vdd)  # noqa: E731

        def overlap(device, part):
            return float(device.capacitance(part, 0.0, vdd / 2))

        # sn swings from vdd to the trip, where the sensing PMOS comes on
        swing = np.linspace(0.45, top, 15)
        sensing_gate = float(np.mean(sense.capacitance("cgg", np.clip(vdd - swing, 0.0, top), vdd)))
        self.miller = float(np.mean(sense.capacitance("cgd", np.clip(vdd - swing, 0.0, top), vdd)))
        self.sn = (float(np.mean(cap.shorted_capacitance(swing))) + sensing_gate - self.miller
                   + drain("cell.switch_n") + overlap(switch, "cgd") + drain("cell.precharge_p")
                   + overlap(parts("cell.precharge_p"), "cgd"))
        self.a = (2 * drain("cell.switch_n") + drain("cell.bridge_n") + overlap(switch, "cgs")
                  + overlap(switch, "cgd") + overlap(parts("cell.bridge_n"), "cgd"))
        cascode, dump = parts("ring_logic.cascode_n"), parts("ring_logic.dump_n")
        self.tn = (cells * (drain("cell.switch_n") + overlap(switch, "cgs")) + drain("ring_logic.cascode_n")
                   + overlap(cascode, "cgd") + drain("ring_logic.dump_n") + overlap(dump, "cgs"))
        self.dn = (drain("cell.sense_p") + drain("cell.reset_n") + overlap(parts("cell.reset_n"), "cgd")
                   + mean_gate(parts("cell.clock_n"), vdd) + mean_gate(parts("cell.clock_p"), vdd))
        # Channel charge that the opening switch draws from a and tn
        gates = np.linspace(0.0, top, 25)
        self.channel = float(np.trapezoid(switch.capacitance("cgg", gates, 0.05), gates)) - overlap(switch, "cgg") * top
        self.reset_overlap = overlap(parts("cell.reset_n"), "cgd")


def idle_level(parts, node, vdd, start, idle):
    """Level of a after idle seconds, charged through the switch from sn at vdd."""
    switch = parts("cell.switch_n", "sn")

    def derivative(_, state):
        return [float(nmos_current(switch, vdd, vdd, state[0])) / node.a]
    solution = solve_ivp(derivative, (0.0, idle), [start], method="LSODA", rtol=1e-6, atol=1e-6)
    return float(solution.y[0][-1])


def ramp(parts, ring, node, vdd, a_start, tn_start, handover, bridged):
    """The starved node from act rising (time 0) until dn passes vdd / 2.

    Returns the trip time and dn's edge. tn is fed from the bridge of the
    cell before until handover seconds after act has risen.
    """
    sense = parts("cell.sense_p")
    levels = np.linspace(-0.3, vdd + 0.25, 111)
    high, low = np.meshgrid(levels, levels, indexing="ij")
    upper = Uniform2(levels, levels, nmos_current(parts("cell.switch_n", "sn"), vdd, high, low))
    lower = Uniform2(levels, levels, nmos_current(parts("cell.switch_n", "act"), vdd, high, low))
    outs = np.linspace(-0.6, vdd + 0.1, 71)
    sn_grid, dn_grid = np.meshgrid(levels, outs, indexing="ij")
    sensing = Uniform2(levels, outs, pmos_current(sense, sn_grid, np.minimum(dn_grid, vdd), vdd, vdd))
    c_sn, c_dn, c_m = node.sn, node.dn, node.miller
    determinant = (c_sn + c_m) * (c_dn + c_m) - c_m * c_m

    def derivative(time, state):
        sn, a, tn, dn = state
        through = upper(sn, a)
        opened = lower(a, tn)
        fed = bridged(tn) * float(np.clip((handover - time) / 20e-12 + 0.5, 0.0, 1.0))
        into_sn = -through
        into_dn = sensing(sn, dn)
        rate_sn = ((c_dn + c_m) * into_sn + c_m * into_dn) / determinant
        rate_dn = (c_m * into_sn + (c_sn + c_m) * into_dn) / determinant
        return [rate_sn, (through - opened) / node.a, (opened + fed - float(ring.current(tn))) / node.tn, rate_dn]

    def passed(level):
        def event(_, state):
            return state[3] - level * vdd
        event.direction = 1
        return event
    last = passed(0.8)
    last.terminal = True

    # The opening switch draws its channel's electrons from a and tn, which lifts both, and the reset lets go of dn
    a0 = a_start + 0.5 * node.channel / node.a
    tn0 = tn_start + 0.5 * node.channel / node.tn
    dn0 = -node.reset_overlap * vdd / (c_dn + c_m)
    solution = solve_ivp(derivative, (0.0, RAMP_SPAN), [vdd, a0, tn0, dn0], method="LSODA",
                         events=(passed(0.2), passed(0.5), last), rtol=RTOL, atol=ATOL, max_step=5e-12)
    if solution.status != 1 or not all(len(times) for times in solution.t_events):
        raise ModelError(f"the sensing PMOS did not trip within {RAMP_SPAN * 1e9:g} ns")
    first, middle, end = (float(times[0]) for times in solution.t_events)
    return middle, Ramp(middle, (end - first) / 0.6, True, vdd), solution


# Edges

INPUT_TRANSITION = 60e-12
PASSES = 3


class Edge:
    """One edge of a cell, times in s from its input crossing vdd / 2."""

    def __init__(self, ramps, trip, delay, current, a_start, tn_start, tn_trip):
        self.ramps, self.trip, self.delay = ramps, trip, delay
        self.current, self.a_start, self.tn_start, self.tn_trip = current, a_start, tn_start, tn_trip


def edge(parts, ring, point, vdd, polarity, cells=8, tau=None, reader=0.0):
    """One edge of a cell of the ring, its input a like cell's output.

    tau, the stage delay, sets how long a sits idle between edges; without it
    the edge is worked out again from its own result until it settles.
    """
    loads = Loads(parts, vdd, reader)
    node = Node(parts, vdd, cells)
    line = Ring(parts, ring, point, vdd)
    transition = INPUT_TRANSITION
    guess = tau if tau is not None else 3e-9
    result = None
    for _ in range(1 if tau is not None else PASSES):
        ramps = front(parts, loads, polarity, vdd, Ramp(0.0, transition, polarity == EVEN, vdd))
        act = ramps["act"]

        # The cell before hands its current over one copy-inverter delay after this act has risen
        copy = inverter(parts, "cell.inv_n", "cell.inv_p", Ramp(0.0, transition, True, vdd), loads.tapc, vdd, "tapc")
        handover = copy.crossing
        flowing = float(line.current(0.5))
        db = line.bridge_level(0.0)
        for _ in range(2):
            bridge = line.bridged(db)
            tn_start = float(bisect(lambda tn: line.current(tn) - bridge(tn), 0.0, db, 0.0))
            a_start = idle_level(parts, node, vdd, db, (cells - 1) * guess)
            trip, dn, solution = ramp(parts, line, node, vdd, a_start, tn_start, handover, bridge)
            # The bridge carries the ring's current from the trip until the next cell's act has risen
            after = back(parts, loads, polarity, vdd, dn)
            bridged_for = after["tap"].crossing - dn.crossing + act.crossing + handover
            db = line.bridge_level(flowing * bridged_for / guess)

        # Put every ramp on the time base of the input crossing
        shifted = {name: Ramp(value.crossing + act.crossing + trip - dn.crossing if name not in ramps else
                              value.crossing, value.transition, value.rising, vdd)
                   for name, value in {**after, **ramps}.items()}
        delay = act.crossing + trip + after["tap"].crossing - dn.crossing
        transition = after["tap"].transition
        tn_trip = float(np.interp(trip, solution.t, solution.y[2]))
        result = Edge(shifted, act.crossing + trip, delay, flowing, a_start, tn_start, tn_trip)
        guess = delay
    return result


# Bias kick

KICK_LIMIT = 0.05e-3


def mos_capacitor(parts, key, vgs):
    """Gate capacitance of a MOS capacitor, in F.

    The tables stop at L = 10 um, where the gate capacitance per area no
    longer depends on L or W, so a longer capacitor is scaled by gate area
    from one finger of 10 by 10 um.
    """
    device = parts(key)
    if device.l <= 10.0:
        return float(device.shorted_capacitance(vgs))
    unit = Device(parts.tables, device.model, {"w": 10.0, "l": 10.0, "nf": 1}, parts.corner, parts.temp)
    return float(unit.shorted_capacitance(vgs)) * device.w * device.l / 100.0


def line_capacitance(parts, point, rings, vdd):
    """Capacitance of vbn and vcn at the bias, and on each ring's own side of its filters, in F."""
    vbn, vcn = point["vbn"], point["vcn"]
    common = {
        "vbn": (float(parts("bias.diode_n").capacitance("cgg", vbn, vbn))
                + float(parts("bias.mult_n").capacitance("cgg", vbn - point["nr"], point["vbp"] - point["nr"]))
                + float(parts("bias.startup_sense").capacitance("cgg", vbn, vdd / 2))),
        "vcn": float(parts("bias.cascode_diode_n").capacitance("cgg", vcn, vcn)) + junction(parts("bias.cascode_p"), vdd),
    }
    cascode = parts("ring_logic.cascode_n")
    own = {}
    for ring, line in rings.items():
        ns = float(np.interp(0.5, line.levels, line.ns))
        own[ring] = {
            "vbn": (float(parts(f"{SECTIONS[ring]}.starve_n").capacitance("cgg", vbn, ns))
                    + float(parts("ring_logic.bleed_n").capacitance("cgg", vbn, line.bridge_level(0.0)))),
            "vcn": (float(cascode.capacitance("cgg", vcn - ns, 0.5 - ns))
                    + mos_capacitor(parts, "ring_logic.filter_cap_n", vcn)),
        }
    return common, own


def kicks(parts, point, vdd, edges, cells=8):
    """Step of vbn and vcn at one handover of each ring, in V.

    At a handover tn returns from its level at the trip to the new cell's
    starting level. The cascode's gate takes that step through its
    gate-drain capacitance and the step of ns through its gate-source one,
    and the starving device passes the step of ns to vbn through its own
    gate-drain capacitance. The charge lands on the ring's own side of its
    filter, and the other ring's side follows the whole line's share of it
    through its own filter, so within one of its stages it takes only the
    part 1 - exp(-stage / RC).
    """
    rings = {ring: Ring(parts, ring, point, vdd) for ring in RINGS}
    common, own = line_capacitance(parts, point, rings, vdd)
    whole = {name: common[name] + sum(own[ring][name] for ring in RINGS) for name in common}
    node = Node(parts, vdd, cells)
    cascode = parts("ring_logic.cascode_n")
    found = {}
    for ring, line in rings.items():
        main = parts(f"{SECTIONS[ring]}.starve_n")
        step = edges[(ring, EVEN)]
        start = step.tn_start + 0.5 * node.channel / node.tn
        ns_start, ns_trip = (float(np.interp(level, line.levels, line.ns)) for level in (start, step.tn_trip))
        ns = (ns_start + ns_trip) / 2
        tn = (start + step.tn_trip) / 2
        charge = {
            "vcn": (float(cascode.capacitance("cgd", point["vcn"] - ns, tn - ns)) * (start - step.tn_trip)
                    + float(cascode.capacitance("cgs", point["vcn"] - ns, tn - ns)) * (ns_start - ns_trip)),
            "vbn": float(main.capacitance("cgd", point["vbn"], ns)) * (ns_start - ns_trip),
        }
        found[ring] = {"tn_step": start - step.tn_trip, "ns_step": ns_start - ns_trip}
        other = "f" if ring == "s" else "s"
        stage = edges[(other, EVEN)].delay
        for name in ("vbn", "vcn"):
            filter_size = parts.sizes["ring_logic"][f"filter_{name}"]
            resistance = bias.rppd(filter_size["w"], filter_size["l"], bias.RESISTOR_CORNER[parts.corner], parts.temp)
            settling = resistance * own[other][name]
            found[ring][name] = charge[name] / own[ring][name]
            found[ring][f"{name}_other"] = charge[name] / whole[name] * (1 - math.exp(-stage / settling))
            found[ring][f"{name}_filter"] = settling
    return found, {"common": common, "own": own, "whole": whole}


def kick_text(found, lines):
    rows = ["| bias line | own side of each ring pF | whole line pF | filter RC ns | step on its own side, slow and "
            "fast ring mV | step reaching the other ring within one stage mV | limit mV |",
            "|---|---|---|---|---|---|---|"]
    for name in ("vbn", "vcn"):
        own = lines["own"]
        passed = max(abs(found[ring][f"{name}_other"]) for ring in RINGS)
        rows.append(f"| {name} | {own['s'][name] * 1e12:.2f}, {own['f'][name] * 1e12:.2f} | "
                    f"{lines['whole'][name] * 1e12:.2f} | {found['s'][f'{name}_filter'] * 1e9:.1f} | "
                    f"{found['s'][name] * 1e3:.4f}, {found['f'][name] * 1e3:.4f} | {passed * 1e3:.4f} | "
                    f"{KICK_LIMIT * 1e3:g} |")
    steps = ", ".join(f"{SECTIONS[ring]} ring tn {found[ring]['tn_step'] * 1e3:.1f} mV and ns "
                      f"{found[ring]['ns_step'] * 1e3:.2f} mV" for ring in RINGS)
    return ("Step of each bias line at one handover, from the change of tn and ns between the end of one "
            "cell's ramp and the start of the next.\n\n" + "\n".join(rows) + f"\n\nSteps at a handover: {steps}.\n")


# Mismatch

RINGS = ("s", "f")
POLARITIES = (EVEN, ODD)
CELL_KEYS = tuple(f"cell.{name}" for name in MOS_KEYS["cell"])
# Entries that size several devices of a cell, each device named by the signal on its gate
ROLES = {"xor_n": ("in", "inb"), "xor_p": ("inb", "in"), "inv_n": ("inb", "axb", "tapc", "tapd"),
         "inv_p": ("inb", "axb", "tapc", "tapd"), "switch_n": ("sn", "act"), "clock_n": ("dnb", "dn2"),
         "clock_p": ("dnb", "dn2"), "latch_n": ("in", "dn2"), "latch_p": ("in", "dnb"), "keeper_n": ("tap", "dnb"),
         "keeper_p": ("tap", "dn2")}
CELL_DEVICES = tuple(f"{key}@{role}" if key.split(".")[1] in ROLES else key
                     for key in CELL_KEYS for role in ROLES.get(key.split(".")[1], (None,)))
# Devices of which each ring has its own, so that they move every edge of that ring alike
RING_KEYS = ("starve_n", "ring_logic.cascode_n", "ring_logic.dump_n", "ring_logic.bridge_p", "ring_logic.bleed_n")
BIAS_KEYS = ("bias.diode_n", "bias.mult_n", "bias.mirror_p", "bias.out_p", "bias.cascode_p", "bias.cascode_diode_n")
VT_STEP = 5e-3
BETA_STEP = 0.02


def ring_key(key, ring):
    return f"{SECTIONS[ring]}.{key}" if key == "starve_n" else key


def device_sigmas(parts, key):
    """One device's sigma of threshold in V and of the current factor, from the tables' pair coefficients."""
    device = parts(key.split("@")[0])
    record = parts.tables.mismatch(device.model)
    root = math.sqrt(2 * device.w * device.l)
    return record["a_vt_mv_um"] * 1e-3 / root, record["a_beta_pct_um"] * 1e-2 / root


def central(moved):
    """Slopes of moved(shift, gain) against the threshold in s/V and the log of the current factor in s."""
    per_vt = (moved(VT_STEP, 1.0) - moved(-VT_STEP, 1.0)) / (2 * VT_STEP)
    per_beta = (moved(0.0, math.exp(BETA_STEP)) - moved(0.0, math.exp(-BETA_STEP))) / (2 * BETA_STEP)
    return per_vt, per_beta


class Model:
    """Nominal edges of one sizing at one point, and the same edges with one device mismatched."""

    def __init__(self, sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, cells=8):
        self.sizes, self.corner, self.temp, self.vdd, self.cells = sizes, corner, float(temp), float(vdd), cells
        self.parts = Parts(sizes, corner, temp, tables)
        self.point = operating_point(self.parts, vdd)
        self.edges = {(ring, polarity): edge(self.parts, ring, self.point, vdd, polarity, cells)
                      for ring in RINGS for polarity in POLARITIES}
        self.taus = {key: value.delay for key, value in self.edges.items()}
        self.widths = {polarity: self.taus[("s", polarity)] - self.taus[("f", polarity)] for polarity in POLARITIES}

    def delay(self, parts, ring, polarity, point=None):
        return edge(parts, ring, point or self.point, self.vdd, polarity, self.cells,
                    tau=self.taus[(ring, polarity)]).delay

    def cell_slopes(self, key, ring, polarity):
        """Slopes of one edge against one device of its own cell."""
        return central(lambda shift, gain: self.delay(self.parts.mismatched(key, shift, gain), ring, polarity))

    def ring_slopes(self, key, ring, polarity):
        """Slopes of every edge of a ring against one of that ring's own devices."""
        name = ring_key(key, ring)
        return central(lambda shift, gain: self.delay(self.parts.mismatched(name, shift, gain), ring, polarity))

    def bias_slopes(self, key, polarity):
        """Slopes of the code width against one device of the shared bias."""
        def moved(shift, gain):
            parts = self.parts.mismatched(key, shift, gain)
            point = operating_point(parts, self.vdd)
            return self.delay(parts, "s", polarity, point) - self.delay(parts, "f", polarity, point)
        return central(moved)


def _worker_model(arguments):
    global _MODEL
    _MODEL = Model(*arguments)


def _worker_task(task):
    kind, key, ring, polarity = task
    if kind == "cell":
        slopes = _MODEL.cell_slopes(key, ring, polarity)
    elif kind == "ring":
        slopes = _MODEL.ring_slopes(key, ring, polarity)
    else:
        slopes = _MODEL.bias_slopes(key, polarity)
    return task, slopes


def tasks():
    found = [("cell", key, ring, polarity) for key in CELL_DEVICES for ring in RINGS for polarity in POLARITIES]
    found += [("ring", key, ring, polarity) for key in RING_KEYS for ring in RINGS for polarity in POLARITIES]
    found += [("bias", key, None, polarity) for key in BIAS_KEYS for polarity in POLARITIES]
    return found


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def budget(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, jobs=1, cells=8):
    """Every device's share of the edge, width and LSB spreads, in s, one sigma."""
    from concurrent.futures import ProcessPoolExecutor

    arguments = (sizes, corner, temp, vdd, tables, cells)
    _worker_model(arguments)
    model = _MODEL
    work = tasks()
    if jobs > 1:
        with ProcessPoolExecutor(max_workers=jobs, initializer=_worker_model, initargs=(arguments,)) as pool:
            slopes = dict(pool.map(_worker_task, work))
    else:
        slopes = dict(map(_worker_task, work))

    terms = {"cell": {}, "ring": {}, "bias": {}}
    for (kind, key, ring, polarity), (per_vt, per_beta) in slopes.items():
        sigma_vt, sigma_beta = device_sigmas(model.parts, ring_key(key, ring or "s"))
        terms[kind][(key, ring, polarity)] = math.hypot(per_vt * sigma_vt, per_beta * sigma_beta)
    return model, terms


def combine(model, terms, cells=8):
    """Edge, width and LSB spreads from the device terms.

    A code width holds one edge of each ring. Each ring's own devices move
    all its edges alike, as does the bias, so they spread the LSB and leave
    the code widths of a chip in proportion.
    """
    edge_sigma = {(ring, polarity): quadrature(value for (key, r, p), value in terms["cell"].items()
                                               if r == ring and p == polarity)
                  for ring in RINGS for polarity in POLARITIES}
    width_sigma = {polarity: math.hypot(edge_sigma[("s", polarity)], edge_sigma[("f", polarity)])
                   for polarity in POLARITIES}
    ring_part = quadrature(value for value in (
        sum(terms["ring"][(key, ring, polarity)] for polarity in POLARITIES) / 2
        for key in RING_KEYS for ring in RINGS))
    bias_part = quadrature(sum(terms["bias"][(key, None, polarity)] for polarity in POLARITIES) / 2
                           for key in BIAS_KEYS)
    cells_part = math.sqrt(cells * sum(value ** 2 for value in edge_sigma.values())) / (2 * cells)
    lsb = sum(model.widths.values()) / 2
    return {"sigma_edge": edge_sigma, "sigma_width": width_sigma, "sigma_lsb_cells": cells_part,
            "sigma_lsb_rings": ring_part, "sigma_lsb_bias": bias_part,
            "sigma_lsb": quadrature((cells_part, ring_part, bias_part)), "lsb": lsb,
            "mean_widths": dict(model.widths),
            "sigma_tap": {(ring, polarity): 0.0 for ring in RINGS for polarity in POLARITIES}}


# Figures and sizing

CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (-20.0, 27.0, 85.0)
CODES = 256
GRID = sizing_file.GRID
SEARCH_STEPS = 8
TOLERANCE = 0.002
HEADER = "# Generated by python3 -m avelo_vernier.shared size; do not edit by hand."


def switching_charge(parts, vdd, cells):
    """Charge drawn from vdda by one edge of a cell's logic, in C.

    ax, axb, act, dn, dnb and dn2 pulse on every edge, so each is charged once;
    the input, the tap and their copies toggle, so each is charged every other edge.
    """
    loads, node = Loads(parts, vdd), Node(parts, vdd, cells)
    pulsing = loads.ax + loads.axb + loads.act + node.dn + loads.dnb + loads.dn2
    toggling = loads.inb + loads.tapb + loads.tap + 2 * loads.tapc
    return vdd * (pulsing + toggling / 2)


def supply_current(parts, point, vdd, rings, taus=None, cells=8):
    """Current from vdda: the reference, the cascode line, both rings' currents and bleeds, and the logic, in A."""
    mirror = parts("bias.cascode_p")
    line = float(mirror.current(vdd - point["vbp"], vdd - point["vcn"]))
    bleed = parts("ring_logic.bleed_n")
    total = point["supply"] + line
    for ring in rings.values():
        db = ring.bridge_level(0.0)
        total += float(ring.current(0.5)) + float(bleed.current(point["vbn"], db))
    if taus:
        charge = switching_charge(parts, vdd, cells)
        total += sum(charge / tau for tau in taus.values())
    return total


def figures(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, cells=8):
    """tau_s, tau_f, the code widths of both lap polarities, the LSB, the current and the lap margin."""
    parts = Parts(sizes, corner, temp, tables)
    point = operating_point(parts, vdd)
    taus = {(ring, polarity): edge(parts, ring, point, vdd, polarity, cells).delay
            for ring in RINGS for polarity in POLARITIES}
    widths = {polarity: taus[("s", polarity)] - taus[("f", polarity)] for polarity in POLARITIES}
    lsb = sum(widths.values()) / 2
    tau_s = sum(taus[("s", polarity)] for polarity in POLARITIES) / 2
    tau_f = sum(taus[("f", polarity)] for polarity in POLARITIES) / 2
    rings = {ring: Ring(parts, ring, point, vdd) for ring in RINGS}
    return {"tau_s": tau_s, "tau_f": tau_f, "taus": taus, "widths": widths, "lsb": lsb,
            "even_odd": widths[EVEN] - widths[ODD],
            "current": supply_current(parts, point, vdd, rings, {ring: (taus[(ring, EVEN)] + taus[(ring, ODD)]) / 2
                                                                  for ring in RINGS}, cells),
            "lap_margin": cells * tau_s / (CODES * lsb), "point": point}


def on_grid(value, least=0.13):
    return max(round(value / GRID) * GRID, least)


def secant(function, start, target, least, log, name):
    """Solve function(x) = target on the sizing grid, from start and a 5 % step.

    A start that already meets the target within TOLERANCE is kept, so that the
    search run again on its own result leaves it alone.
    """
    points = [(start, function(start))]
    log(f"  {name} {start:g} um: {points[0][1] * 1e12:.2f} ps")
    if abs(points[0][1] - target) <= TOLERANCE * target:
        return start
    x = on_grid(start * 1.05, least)
    for _ in range(SEARCH_STEPS):
        value = function(x)
        log(f"  {name} {x:g} um: {value * 1e12:.2f} ps")
        points.append((x, value))
        (x0, y0), (x1, y1) = points[-2], points[-1]
        if abs(y1 - target) <= TOLERANCE * target:
            return x1
        if y1 == y0:
            raise ModelError(f"{name}: the figure does not move with the size")
        step = on_grid(x1 + (target - y1) * (x1 - x0) / (y1 - y0), least)
        if step == x1:
            return x1
        x = step
    raise ModelError(f"{name}: no size within {SEARCH_STEPS} steps")


def search(base, tau_s, lsb, corner="tt", temp=27.0, vdd=1.2, tables=None, log=print):
    """The load capacitor's length for tau_s, then the fast ring's starving width for the LSB."""
    import copy
    sizes = copy.deepcopy(base)

    def with_cap(length):
        sizes["cell"]["cap_n"] = {**sizes["cell"]["cap_n"], "l": length}
        return figures(sizes, corner, temp, vdd, tables)["tau_s"]

    def with_fast(width):
        sizes["fast"]["starve_n"] = {**sizes["fast"]["starve_n"], "w": width}
        return figures(sizes, corner, temp, vdd, tables)["lsb"]

    log(f"shared: load capacitor length for tau_s = {tau_s * 1e9:g} ns at {corner}, {temp:g} C")
    sizes["cell"]["cap_n"]["l"] = secant(with_cap, base["cell"]["cap_n"]["l"], tau_s, 0.13, log, "cell.cap_n l")
    log(f"shared: fast ring's starving width for an LSB of {lsb * 1e12:g} ps")
    sizes["fast"]["starve_n"]["w"] = secant(with_fast, base["fast"]["starve_n"]["w"], lsb,
                                            base["slow"]["starve_n"]["w"], log, "fast.starve_n w")
    return sizes


def _value(value):
    return repr(round(value, 6)) if isinstance(value, float) else str(value)


def sizing_text(sizes):
    lines = [HEADER, "# Lengths and widths in um. w is the total width over nf fingers.", "", "[ring]",
             f"cells = {sizes['ring']['cells']}"]
    for section, names in MOS_KEYS.items():
        lines += ["", f"[{section}]"]
        for name in names + RES_KEYS.get(section, []):
            entry = sizes[section][name]
            fields = ", ".join(f"{key} = {_value(entry[key])}" for key in ("w", "l", "nf") if key in entry)
            lines.append(f"{name} = {{ {fields} }}")
    return "\n".join(lines) + "\n"


# Reports

def ps(value):
    return f"{value * 1e12:.2f}"


def predicted_text(rows, source):
    lines = ["# Predicted figures of the shared-current core", "",
             f"Generated by python3 -m avelo_vernier.shared from {source}; do not edit by hand.", "",
             "| corner | temp C | tau_s ns | tau_f ns | LSB ps | delta_even ps | delta_odd ps | current mA "
             "| lap margin |", "|---|---|---|---|---|---|---|---|---|"]
    for (corner, temp), found in rows.items():
        lines.append(f"| {corner} | {temp:g} | {found['tau_s'] * 1e9:.3f} | {found['tau_f'] * 1e9:.3f} | "
                     f"{ps(found['lsb'])} | {ps(found['widths'][EVEN])} | {ps(found['widths'][ODD])} | "
                     f"{found['current'] * 1e3:.3f} | {found['lap_margin']:.3f} |")
    return "\n".join(lines) + "\n"


def budget_text(terms, combined, share, source):
    lines = ["# Mismatch of the shared-current core", "",
             f"Generated by python3 -m avelo_vernier.shared from {source}; do not edit by hand.", "",
             "Edge spread by device of the cell at tt, 27 C (ps, one sigma). Even laps take the tap from low to "
             "high. Where one entry of the sizing file sizes several devices, each is named by the signal on its "
             "gate (@tapc, the tap's first late copy; @tapd, the second).", "",
             "| device | slow, even | slow, odd | fast, even | fast, odd |", "|---|---|---|---|---|"]
    for key in CELL_DEVICES:
        values = [terms["cell"][(key, ring, polarity)] for ring in RINGS for polarity in POLARITIES]
        lines.append(f"| {key} | " + " | ".join(ps(value) for value in values) + " |")
    edge_sigma = combined["sigma_edge"]
    lines.append("| edge | " + " | ".join(ps(edge_sigma[(ring, polarity)]) for ring in RINGS
                                          for polarity in POLARITIES) + " |")
    lines += ["", "Every edge of a ring moved by one of the ring's own devices (ps, one sigma).", "",
              "| device | slow, even | slow, odd | fast, even | fast, odd |", "|---|---|---|---|---|"]
    for key in RING_KEYS:
        values = [terms["ring"][(key, ring, polarity)] for ring in RINGS for polarity in POLARITIES]
        lines.append(f"| {key} | " + " | ".join(ps(value) for value in values) + " |")
    lines += ["", "| figure | value |", "|---|---|",
              f"| sigma of a code width from cell to cell, even laps | {ps(combined['sigma_width'][EVEN])} ps |",
              f"| sigma of a code width from cell to cell, odd laps | {ps(combined['sigma_width'][ODD])} ps |",
              f"| sigma of the LSB from the cells | {ps(combined['sigma_lsb_cells'])} ps |",
              f"| sigma of the LSB from the rings' own devices | {ps(combined['sigma_lsb_rings'])} ps |",
              f"| sigma of the LSB from the bias | {ps(combined['sigma_lsb_bias'])} ps |",
              f"| sigma of the LSB | {ps(combined['sigma_lsb'])} ps over {ps(combined['lsb'])} ps |",
              f"| chips beyond 0.5 LSB DNL | {share['dnl']:.2%} |",
              f"| chips beyond 1.0 LSB INL | {share['inl']:.2%} |",
              f"| chips beyond either | {share['either']:.2%} (budget 1%) |"]
    return "\n".join(lines) + "\n"


def nine_points(sizes, jobs=1, tables=None):
    """figures() at every corner and temperature."""
    from concurrent.futures import ProcessPoolExecutor
    points = [(corner, temp) for corner in CORNERS for temp in TEMPERATURES]
    with ProcessPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = list(pool.map(_point_figures, [(sizes, corner, temp) for corner, temp in points]))
    return dict(zip(points, found))


def _point_figures(arguments):
    sizes, corner, temp = arguments
    return figures(sizes, corner, temp)


def main(argv=None):
    import argparse
    import sys

    from avelo_vernier import mismatch

    parser = argparse.ArgumentParser(prog="python3 -m avelo_vernier.shared",
                                     description="Size the shared-current core and write its figures.")
    parser.add_argument("command", choices=("size", "report"),
                        help="size: search the load capacitor and the fast ring's width, then write the sizing "
                             "file and its tables; report: write the tables of the sizing file as it stands")
    parser.add_argument("--sizing", type=Path, default=DEFAULT)
    parser.add_argument("--tau-s", type=float, default=3.3, help="tau_s target in ns at tt, 27 C (default 3.3)")
    parser.add_argument("--lsb", type=float, default=70.0, help="LSB target in ps at tt, 27 C (default 70)")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        sizes = load(arguments.sizing)
        if arguments.command == "size":
            sizes = search(sizes, arguments.tau_s * 1e-9, arguments.lsb * 1e-12)
            sizing_file.write_atomic(arguments.sizing, sizing_text(sizes))
            print(f"shared: wrote {arguments.sizing}")
        rows = nine_points(sizes, arguments.jobs)
        model, terms = budget(sizes, jobs=arguments.jobs)
        combined = combine(model, terms)
        share = mismatch.fail_share(combined)
        steps, lines = kicks(model.parts, model.point, model.vdd, model.edges)
    except (sizing_file.SizingError, ModelError) as error:
        print(f"shared: {error}", file=sys.stderr)
        return 1
    stem = arguments.sizing.with_suffix("")
    source = arguments.sizing.name
    for path, text in ((stem.with_suffix(".predicted.md"), predicted_text(rows, source)),
                       (stem.with_suffix(".mismatch.md"),
                        budget_text(terms, combined, share, source) + "\n" + kick_text(steps, lines))):
        sizing_file.write_atomic(path, text)
        print(f"shared: wrote {path}")
    print(budget_text(terms, combined, share, source) + "\n" + kick_text(steps, lines))
    return 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
