"""Delay of the current-starved cell."""

import math
from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.interpolate import RectBivariateSpline

from avelo_vernier import circuit
from avelo_vernier.devices import DeviceTables

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"

# Sampling grid laid over the device tables
TABLE_TOP = 1.2
TABLE_VDS_LOW = 0.05
GRID_VGS = np.linspace(0.0, TABLE_TOP, 49)
GRID_VDS = np.linspace(TABLE_VDS_LOW, TABLE_TOP, 24)
# Capacitances need less resolution than currents
COARSE_VGS = np.linspace(0.0, TABLE_TOP, 25)
COARSE_VDS = np.linspace(TABLE_VDS_LOW, TABLE_TOP, 24)
# The tables stop at 1.2 V while the 5 % supply point reaches 1.26 V, so
# biases up to this far beyond the top are extended linearly.
EXTENSION = 0.1
# Working grids reach this far past the rails, for kicks from the input edge
OVERSHOOT = 0.04
CURRENT_FLOOR = 1e-15

# Devices behind the cached restoring-inverter tables
RESTORING_KEYS = ("cell.rest_n", "cell.rest_p")

NODE_POINTS = 121
SHARING_PASSES = 4
# Largest switch-on step, as a share of the swing to the restoring threshold. The
# ten pinned sizings of the proof reach 2 to 4 %; study sizings at 46 to 51 % ran
# 35 to 55 % slower in ngspice than the model gave.
SHARE_LIMIT = 0.25
BISECTIONS = 32

# Passes of the edge integration, each fed with the last one's output
MAX_PASSES = 8
CONVERGED = 0.005e-12
# The delay moves by well under 1 % of any change in the shape of its
# input edge, so a pass that moves it by less than this has settled.
SETTLING_STEP = 2e-12
RAMP = 100e-12
SAMPLE = 0.25e-12
RTOL = 1e-8
ATOL = 1e-9
FINISHED = 0.995


class ModelError(Exception):
    """A cell or bias that the model cannot solve."""


def bisect(function, low, high, target, iterations=BISECTIONS):
    """Solve function(x) = target for x in [low, high], element by element.

    The function must rise with x. A target outside the bracket gives the
    nearer end of the bracket.
    """
    target = np.asarray(target, dtype=float)
    low = np.array(np.broadcast_to(low, target.shape), dtype=float)
    high = np.array(np.broadcast_to(high, target.shape), dtype=float)
    for _ in range(iterations):
        middle = 0.5 * (low + high)
        above = function(middle) > target
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return 0.5 * (low + high)


def _weights(fraction):
    """Catmull-Rom weights of the four points around a fraction of the middle interval."""
    f2 = fraction * fraction
    f3 = f2 * fraction
    return (-0.5 * f3 + f2 - 0.5 * fraction,
            1.5 * f3 - 2.5 * f2 + 1.0,
            -1.5 * f3 + 2.0 * f2 + 0.5 * fraction,
            0.5 * f3 - 0.5 * f2)


class Uniform:
    """Cubic interpolation on a uniform grid, cheap for one point at a time.

    The curve is continuous in slope, which keeps an adaptive integrator
    from stalling on kinks. Outside the grid it holds the end values.
    """

    def __init__(self, start, step, values):
        self.start = float(start)
        self.step = float(step)
        values = [float(value) for value in values]
        self.values = [values[0]] + values + [values[-1]]
        self.last = len(values) - 1

    def __call__(self, x):
        position = (x - self.start) / self.step
        if position <= 0.0:
            return self.values[1]
        if position >= self.last:
            return self.values[-2]
        index = int(position)
        w0, w1, w2, w3 = _weights(position - index)
        v = self.values
        return w0 * v[index] + w1 * v[index + 1] + w2 * v[index + 2] + w3 * v[index + 3]


class Uniform2:
    """Bicubic interpolation on a uniform grid, cheap for one point at a time."""

    def __init__(self, xs, ys, values):
        self.x0, self.dx = float(xs[0]), float(xs[1] - xs[0])
        self.y0, self.dy = float(ys[0]), float(ys[1] - ys[0])
        self.nx, self.ny = len(xs) - 1, len(ys) - 1
        padded = np.pad(np.asarray(values, dtype=float), 1, mode="edge")
        self.values = [list(row) for row in padded]

    def __call__(self, x, y):
        px = min(max((x - self.x0) / self.dx, 0.0), self.nx - 1e-9)
        py = min(max((y - self.y0) / self.dy, 0.0), self.ny - 1e-9)
        i, j = int(px), int(py)
        wx = _weights(px - i)
        wy = _weights(py - j)
        total = 0.0
        for a in range(4):
            row = self.values[i + a]
            total += wx[a] * (wy[0] * row[j] + wy[1] * row[j + 1] + wy[2] * row[j + 2] + wy[3] * row[j + 3])
        return total


class Device:
    """One sized transistor at one corner and temperature.

    Biases are magnitudes referred to the source, as in the device tables.
    The tables are sampled once onto a grid and splined, because a direct
    table query is far too slow inside the delay integration.
    """

    def __init__(self, tables, model, size, corner, temp, shift=0.0, gain=1.0):
        self.tables = tables
        self.model = model
        self.w = float(size["w"])
        self.l = float(size["l"])
        self.nf = int(size["nf"])
        self.corner = corner
        self.temp = float(temp)
        # Mismatch of this one device: threshold magnitude raised by shift in V, current scaled by gain
        self.shift = float(shift)
        self.gain = float(gain)
        self._splines = {}
        self._body = None

    def __repr__(self):
        return f"{self.model} {self.w:g}/{self.l:g} um nf={self.nf}"

    def _spline(self, quantity):
        if quantity not in self._splines:
            gates, drains = (GRID_VGS, GRID_VDS) if quantity == "id" else (COARSE_VGS, COARSE_VDS)
            vgs, vds = np.meshgrid(gates, drains, indexing="ij")
            values = self.tables.lookup(quantity, self.model, self.corner, self.temp,
                                        vgs, vds, self.l, self.w, self.nf)
            if quantity == "id":
                values = np.arcsinh(values / CURRENT_FLOOR)
            self._splines[quantity] = RectBivariateSpline(gates, drains, values, kx=3, ky=3)
        return self._splines[quantity]

    def _sample(self, quantity, vgs, vds):
        value = self._spline(quantity)(vgs, vds, grid=False)
        if quantity == "id":
            value = CURRENT_FLOOR * np.sinh(value)
        return value

    def current(self, vgs, vds):
        """Drain current in A; a plain conductance below the table's lowest VDS."""
        vgs = np.asarray(vgs, dtype=float)
        vds = np.asarray(vds, dtype=float)
        if np.any(vgs < -1e-6) or np.any(vds < -1e-6):
            raise ModelError(f"{self}: negative bias (vgs {np.min(vgs):.3f} V, vds {np.min(vds):.3f} V)")
        if np.any(vgs > TABLE_TOP + EXTENSION) or np.any(vds > TABLE_TOP + EXTENSION):
            raise ModelError(f"{self}: bias beyond {TABLE_TOP + EXTENSION:g} V "
                             f"(vgs {np.max(vgs):.3f} V, vds {np.max(vds):.3f} V)")
        vgs = np.maximum(vgs - self.shift, 0.0)
        vgs_in = np.clip(vgs, 0.0, TABLE_TOP)
        vds_in = np.clip(vds, TABLE_VDS_LOW, TABLE_TOP)
        value = self._sample("id", vgs_in, vds_in) * self.gain

        # Extend past the top of the table with the local slopes
        over_gate = np.maximum(vgs - TABLE_TOP, 0.0)
        over_drain = np.maximum(vds - TABLE_TOP, 0.0)
        if np.any(over_gate > 0) or np.any(over_drain > 0):
            step = 0.02
            gate_slope = (value - self._sample("id", vgs_in - step, vds_in) * self.gain) / step
            drain_slope = (value - self._sample("id", vgs_in, vds_in - step) * self.gain) / step
            value = value + gate_slope * over_gate + drain_slope * over_drain

        return np.where(vds < TABLE_VDS_LOW, value * np.maximum(vds, 0.0) / TABLE_VDS_LOW, value)

    def capacitance(self, quantity, vgs, vds):
        """cgg, cgs or cgd in F; a bias outside the table takes its nearest edge."""
        vgs = np.clip(np.asarray(vgs, dtype=float) - self.shift, 0.0, TABLE_TOP)
        vds = np.clip(np.asarray(vds, dtype=float), TABLE_VDS_LOW, TABLE_TOP)
        return self._sample(quantity, vgs, vds)

    def shorted_capacitance(self, vgs):
        """Gate capacitance with drain and source together, as in a MOS capacitor.

        The tables start at 50 mV of VDS, where the channel is already thinner
        at the drain, so the value is carried on to 0 V along the first two
        table points.
        """
        vgs = np.asarray(vgs, dtype=float)
        low = self.capacitance("cgg", vgs, np.full_like(vgs, TABLE_VDS_LOW))
        next_up = self.capacitance("cgg", vgs, np.full_like(vgs, 2 * TABLE_VDS_LOW))
        return 2 * low - next_up

    def mean_capacitance(self, quantity, vgs_high, vds, points=25):
        """Gate capacitance averaged over a gate swing from 0 V, as charge over voltage."""
        vgs = np.linspace(0.0, vgs_high, points)
        return float(np.mean(self.capacitance(quantity, vgs, np.full(points, vds))))

    def junction(self, reverse):
        """Drain junction capacitance in F at a reverse bias in V."""
        reverse = np.clip(np.asarray(reverse, dtype=float), TABLE_VDS_LOW, TABLE_TOP)
        return self.tables.cdb(self.model, self.corner, self.temp, reverse, self.w, self.nf)

    def body_factor(self):
        """1 + dVT / dVSB, from the gate capacitance divider at the onset of inversion.

        The tables hold the source tied to the bulk only. Below inversion the
        gate sees the oxide in series with the depletion layer, and the same
        ratio Cdep / Cox sets how far the threshold moves with the source.
        """
        if self._body is None:
            # Sample the device without its mismatch shift, because the onset is picked on a
            # 10 mV grid and a shifted copy would jump from one grid point to the next
            vgs = np.linspace(0.0, TABLE_TOP, 121)
            vds = np.full_like(vgs, TABLE_VDS_LOW)
            total = self._sample("cgg", vgs, vds)
            channel = self._sample("cgs", vgs, vds) + self._sample("cgd", vgs, vds)
            overlap = channel[0]
            oxide = total[-1] - overlap
            onset = np.nonzero(channel - overlap >= 0.05 * oxide)[0]
            if not len(onset) or oxide <= 0:
                raise ModelError(f"{self}: no inversion in the gate capacitance table")
            depletion = total[onset[0]] - channel[onset[0]]
            self._body = 1.0 + depletion / (oxide - depletion)
        return self._body

    def lifted_current(self, gate, source, drain):
        """Current with the source lifted above the bulk, all voltages from the bulk.

        Raising the source by vs acts like lowering the gate by n * vs, with
        n the body factor.
        """
        gate, source, drain = (np.asarray(value, dtype=float) for value in (gate, source, drain))
        vgs = np.maximum(gate - self.body_factor() * source, 0.0)
        return self.current(vgs, np.maximum(drain - source, 0.0))


class Devices:
    """The devices of one sizing at one corner and temperature, built once."""

    def __init__(self, sizes, corner, temp, tables=None, offsets=None):
        self.sizes = sizes
        self.corner = corner
        self.temp = float(temp)
        self.tables = tables if tables is not None else DeviceTables()
        # key: (threshold shift in V, current gain) of a mismatched device
        self.offsets = dict(offsets or {})
        self.models = {device.key: device.model for sub in circuit.core(sizes)
                       for device in sub.devices if isinstance(device, circuit.Mos)}
        self._built = {}
        self.cache = {}

    def mismatched(self, key, shift, gain):
        """A copy with one more device mismatched, sharing every device and table that it leaves alone."""
        other = Devices(self.sizes, self.corner, self.temp, self.tables, {**self.offsets, key: (shift, gain)})
        other.models = self.models
        other._built = {name: device for name, device in self._built.items() if name != key}
        if key not in RESTORING_KEYS:
            other.cache = self.cache
        return other

    def __call__(self, key):
        if key not in self._built:
            section, name = key.split(".")
            if key not in self.models:
                raise ModelError(f"{key} is not a transistor of the core")
            shift, gain = self.offsets.get(key, (0.0, 1.0))
            self._built[key] = Device(self.tables, self.models[key], self.sizes[section][name], self.corner,
                                      self.temp, shift, gain)
        return self._built[key]


@dataclass
class Edge:
    """One transition of the starved node, in seconds, amperes, farads and coulombs.

    delay runs from the input crossing VDD / 2 to the output crossing it,
    ramp from the input crossing to the starved node passing the restoring
    inverter's threshold.
    """

    delay: float
    ramp: float
    restore: float
    current: float
    capacitance: float
    load: float
    supply_charge: float
    passes: int
    wave: object = field(default=None, repr=False)
    capacitance_curve: tuple = field(default=None, repr=False)


def node_load(devices, vdd, rising, extra=0.0):
    """Capacitance on a ring node: next cell's input pair, tap buffer, restoring drains.

    The next cell's starved node still sits at its old level while this
    node moves, which sets the drain bias of its input pair.
    """
    top = min(vdd, TABLE_TOP)
    swing = np.linspace(0.0, top, 25)
    inv_n, inv_p = devices("cell.inv_n"), devices("cell.inv_p")
    if rising:
        next_cell = inv_n.mean_capacitance("cgg", top, top) + float(np.mean(inv_p.shorted_capacitance(swing)))
    else:
        next_cell = float(np.mean(inv_n.shorted_capacitance(swing))) + inv_p.mean_capacitance("cgg", top, top)

    # The buffer output swings against its input, so its gate-drain part counts twice
    buffer = sum(devices(key).mean_capacitance("cgg", top, vdd / 2) + devices(key).mean_capacitance("cgd", top, vdd / 2)
                 for key in ("cell.buf1_n", "cell.buf1_p"))
    drains = float(devices("cell.rest_n").junction(vdd / 2) + devices("cell.rest_p").junction(vdd / 2))
    return next_cell + buffer + drains + extra


class Stack:
    """The conducting stack of one edge, solved for its current.

    Voltages are counted from the starting rail: from ground for the
    falling edge (MNS, MNG, MNI) and down from the supply for the rising
    edge (MPS, MPI; MPG is off). In both frames the starved node then
    falls from about VDD while the input rises from 0.
    """

    def __init__(self, devices, ring, vdd, bias, falling, extra_current=0.0, scale=1.0):
        section = "slow" if ring == "s" else "fast"
        if falling:
            self.starve = devices(f"{section}.starve_n")
            self.middle = devices("cell.gate_n")
            self.opening = devices("cell.inv_n")
            self.gate = bias["vbn"]
        else:
            self.starve = devices(f"{section}.starve_p")
            self.middle = None
            self.opening = devices("cell.inv_p")
            self.gate = vdd - bias["vbp"]
        self.vdd = vdd
        self.scale = scale
        self.extra = extra_current
        top = vdd + OVERSHOOT

        # Node above the starving device, against the starving device's drain voltage
        self.bottom = np.linspace(0.0, top, 1201)
        current = self.starving(self.bottom)
        if self.middle is None:
            self.above = self.bottom.copy()
        else:
            drop = bisect(lambda volts: self.middle.lifted_current(vdd, self.bottom, self.bottom + volts),
                          0.0, vdd, current)
            self.above = self.bottom + drop

        # Starved node against input level: the starving drain voltage where the input device agrees
        self.positions = np.linspace(-OVERSHOOT, top, 141)
        self.inputs = np.linspace(0.0, vdd, 25)
        node, gate = np.meshgrid(np.maximum(self.positions, 0.0), self.inputs, indexing="ij")

        def excess(volts):
            above = np.interp(volts, self.bottom, self.above)
            return np.interp(volts, self.bottom, current) - self.opening.lifted_current(gate, above, np.maximum(node, above))
        drain = bisect(excess, 0.0, np.maximum(node, 1e-12), np.zeros_like(node))
        table = np.where(node > 0, self.starving(drain), 0.0)
        self.drain_on = drain[:, -1]
        self.table = Uniform2(self.positions, self.inputs, table)

    def starving(self, volts):
        volts = np.asarray(volts, dtype=float)
        return self.starve.current(np.full_like(volts, self.gate), volts) * self.scale + self.extra

    def current(self, volts, gate):
        return self.table(volts, gate)

    def internal_at(self, volts):
        """Internal node voltages with the input fully on, at starved-node voltages."""
        drain = np.interp(volts, self.positions, self.drain_on)
        if self.middle is None:
            return [drain]
        return [drain, np.interp(drain, self.bottom, self.above)]


def _internal_capacitance(devices, vdd, falling, conducting, volts):
    """Capacitance of each internal stack node and of the on input device to the starved node."""
    starve, gate = conducting.starve, conducting.gate
    nodes = conducting.internal_at(volts)
    if falling:
        gate_n, inv_n = conducting.middle, conducting.opening
        ns, nm = nodes
        c_ns = (starve.junction(ns) + starve.capacitance("cgd", gate, ns)
                + gate_n.junction(ns) + gate_n.capacitance("cgs", vdd - ns, nm - ns))
        c_nm = (gate_n.junction(nm) + gate_n.capacitance("cgd", vdd - ns, nm - ns)
                + inv_n.junction(nm) + inv_n.capacitance("cgs", vdd - nm, volts - nm))
        on_input = inv_n.capacitance("cgd", vdd - nm, volts - nm)
        return [(ns, c_ns), (nm, c_nm)], on_input
    inv_p = conducting.opening
    gate_p = devices("cell.gate_p")
    (ps,) = nodes
    c_ps = (starve.junction(ps) + starve.capacitance("cgd", gate, ps)
            + inv_p.junction(ps) + inv_p.capacitance("cgs", vdd - ps, volts - ps)
            + gate_p.junction(ps) + gate_p.capacitance("cgs", 0.0, volts - ps))
    on_input = inv_p.capacitance("cgd", vdd - ps, volts - ps)
    return [(ps, c_ps)], on_input


def _fixed_capacitance(devices, vdd, falling, volts):
    """Capacitance from the starved node to fixed nodes, at working-frame voltages.

    Leaves out the restoring inverter's gate-drain part, which couples to
    the output and is returned apart.
    """
    sn = volts if falling else vdd - volts
    half = vdd / 2
    cap_n, cap_p = devices("cell.cap_n"), devices("cell.cap_p")
    rest_n, rest_p = devices("cell.rest_n"), devices("cell.rest_p")
    inv_n, inv_p, gate_p = devices("cell.inv_n"), devices("cell.inv_p"), devices("cell.gate_p")
    total = (cap_n.shorted_capacitance(sn) + cap_p.shorted_capacitance(vdd - sn)
             + rest_n.capacitance("cgg", sn, half) - rest_n.capacitance("cgd", sn, half)
             + rest_p.capacitance("cgg", vdd - sn, half) - rest_p.capacitance("cgd", vdd - sn, half)
             + inv_n.junction(sn) + inv_p.junction(vdd - sn) + gate_p.junction(vdd - sn))

    # Overlaps of the input devices that are off during this edge
    if falling:
        total = total + inv_p.capacitance("cgd", 0.0, vdd - sn) + gate_p.capacitance("cgd", 0.0, vdd - sn)
    else:
        total = total + inv_n.capacitance("cgd", 0.0, sn) + gate_p.capacitance("cgd", 0.0, TABLE_VDS_LOW)
    miller = float(rest_n.capacitance("cgd", half, half) + rest_p.capacitance("cgd", half, half))
    return total, miller


def _node_capacitance(devices, vdd, falling, conducting, volts):
    fixed, miller = _fixed_capacitance(devices, vdd, falling, np.clip(volts, 0.0, vdd))
    internal, on_input = _internal_capacitance(devices, vdd, falling, conducting, volts)
    total = fixed + on_input
    for voltage, capacitance in internal:
        total = total + capacitance * np.gradient(voltage, volts)
    return total, miller, internal


def _restoring_tables(devices, vdd, falling):
    """Output drive and supply current of the restoring inverter, in the working frame."""
    key = ("restoring", vdd, falling)
    if key not in devices.cache:
        devices.cache[key] = _restoring(devices, vdd, falling)
    return devices.cache[key]


def _restoring(devices, vdd, falling):
    rest_n, rest_p = devices("cell.rest_n"), devices("cell.rest_p")
    volts = np.linspace(-OVERSHOOT, vdd + OVERSHOOT, 121)
    outs = np.linspace(-OVERSHOOT, vdd + OVERSHOOT, 121)
    node, out = np.meshgrid(volts, outs, indexing="ij")
    sn = node if falling else vdd - node
    output = out if falling else vdd - out
    pull_up = rest_p.current(np.clip(vdd - sn, 0.0, vdd), np.clip(vdd - output, 0.0, vdd))
    pull_down = rest_n.current(np.clip(sn, 0.0, vdd), np.clip(output, 0.0, vdd))
    drive = pull_up - pull_down if falling else pull_down - pull_up
    return Uniform2(volts, outs, drive), Uniform2(volts, outs, pull_up)


def switching_threshold(devices, vdd):
    """Starved-node voltage at which the restoring inverter holds its output at VDD / 2."""
    rest_n, rest_p = devices("cell.rest_n"), devices("cell.rest_p")
    half = vdd / 2

    def difference(sn):
        return rest_n.current(sn, np.full_like(sn, half)) - rest_p.current(np.clip(vdd - sn, 0.0, None), np.full_like(sn, half))
    return float(bisect(difference, 0.0, vdd, 0.0))


class InputEdge:
    """Input of a cell: the output edge of a like cell, shifted to cross VDD / 2 at time 0.

    Without a solution it is a linear ramp of RAMP seconds. The edge is
    sampled once on a uniform grid and runs onto the rail over one more
    RAMP after its last sample.
    """

    def __init__(self, vdd, solution=None, crossing=0.0, levels=None, begin=None):
        self.vdd = vdd
        if levels is not None:
            self.levels, self.begin = levels, begin
        else:
            if solution is None:
                times = np.arange(-RAMP / 2, RAMP / 2 + SAMPLE / 2, SAMPLE)
                levels = vdd * np.clip((times + RAMP / 2) / RAMP, 0.0, 1.0)
            else:
                coarse = np.linspace(solution.t_min, solution.t_max, 4000)
                moving = np.nonzero(solution(coarse)[1] > 0.005 * vdd)[0]
                first = coarse[max(moving[0] - 1, 0)] if len(moving) else solution.t_min
                times = np.arange(first, solution.t_max, SAMPLE)
                levels = solution(times)[1]
                times = times - crossing
            tail = np.arange(1, int(round(RAMP / SAMPLE)) + 1) * SAMPLE
            self.levels = np.concatenate([levels, levels[-1] + (vdd - levels[-1]) * tail / RAMP])
            self.begin = float(times[0])
        rates = np.gradient(self.levels, SAMPLE)
        rates[0] = rates[-1] = 0.0
        self.level = Uniform(self.begin, SAMPLE, self.levels)
        self.rate = Uniform(self.begin, SAMPLE, rates)

    def rescaled(self, vdd):
        return InputEdge(vdd, levels=self.levels * vdd / self.vdd, begin=self.begin)


def edge(devices, ring, vdd, bias, falling, extra_current=0.0, extra_load=0.0, current_scale=1.0, wave=None,
         supply=False, fixed_input=False, rtol=RTOL, atol=ATOL):
    """One edge of the cell, timed from its input crossing VDD / 2.

    falling is True for the starved node falling through the NMOS starving
    device (tap rising) and False for it rising through the PMOS one. The
    input is the output edge of an identical cell, so the integration is
    repeated with its own output as the next input until the delay settles.
    wave, the output edge of a like cell (an InputEdge), gives a first input
    that settles in fewer passes. supply adds the charge that the restoring
    inverter draws from the supply over the whole edge. fixed_input runs
    one pass on wave as it stands, for a cell that differs from the one
    before it. rtol and atol (in V) set the integration's accuracy.
    """
    if fixed_input and wave is None:
        raise ModelError("a fixed input needs the edge of the cell before")
    conducting = Stack(devices, ring, vdd, bias, falling, extra_current, current_scale)
    half = vdd / 2
    grid = np.linspace(-OVERSHOOT, vdd + OVERSHOOT, NODE_POINTS)
    capacitance_grid, miller, internal = _node_capacitance(devices, vdd, falling, conducting, grid)
    load = node_load(devices, vdd, rising=falling, extra=extra_load)
    drive_table, supply_table = _restoring_tables(devices, vdd, falling)
    top = min(vdd, TABLE_TOP)
    coupling = (devices("cell.inv_n").mean_capacitance("cgd", top, half)
                + devices("cell.inv_p").mean_capacitance("cgd", top, half))

    # Stack nodes start at the starting rail and take their charge from the starved node
    start = vdd
    for _ in range(SHARING_PASSES):
        shared = 0.0
        for voltage, capacitance in internal:
            level = float(np.interp(start, grid, voltage))
            points = np.linspace(0.0, level, 21)
            order = np.argsort(voltage)
            shared += float(np.trapezoid(np.interp(points, voltage[order], capacitance[order]), points))
        start = vdd - shared / float(np.interp(vdd, grid, capacitance_grid))

    # The model puts the whole switch-on step at the start of the edge, while
    # in the circuit it follows the input edge; a large step makes the delay
    # untrustworthy, so it is refused rather than reported.
    threshold = switching_threshold(devices, vdd)
    swing = vdd - (threshold if falling else vdd - threshold)
    share = (vdd - start) / swing
    if share > SHARE_LIMIT:
        raise ModelError(f"ring {ring}, {'falling' if falling else 'rising'} starved node at {vdd:g} V: the "
                         f"switch-on step takes {share:.1%} of the swing to the restoring threshold, "
                         f"more than the {SHARE_LIMIT:.0%} that the edge model holds")

    node_cap = Uniform(grid[0], grid[1] - grid[0], capacitance_grid)
    source = wave.rescaled(vdd) if wave is not None else InputEdge(vdd)
    guess = float(np.interp(half, grid, capacitance_grid)) * vdd / max(conducting.current(half, vdd), 1e-12)
    previous = None

    def crossed(_, state):
        return state[1] - half
    crossed.direction = 1

    def finished(_, state):
        return state[1] - FINISHED * vdd
    finished.terminal = True
    finished.direction = 1

    for passes in range(1, MAX_PASSES + 1):
        def derivative(time, state, source=source):
            volts, out = state[0], state[1]
            c_node = node_cap(volts)
            into_node = coupling * source.rate(time) - conducting.current(volts, source.level(time))
            into_out = drive_table(volts, out)

            # Starved node and output, coupled through the restoring gate-drain capacitance
            determinant = (c_node + miller) * (load + miller) - miller**2
            rate_node = ((load + miller) * into_node + miller * into_out) / determinant
            rate_out = (miller * into_node + (c_node + miller) * into_out) / determinant
            return [rate_node, rate_out]

        span = (source.begin, source.begin + 30 * guess)
        solution = solve_ivp(derivative, span, [start, 0.0], events=(crossed, finished), dense_output=True,
                             rtol=rtol, atol=atol, max_step=guess / 50)
        if solution.status != 1 or not len(solution.t_events[0]):
            raise ModelError(f"ring {ring}, {'falling' if falling else 'rising'} starved node at {vdd:g} V: "
                             f"the restoring inverter did not switch ({solution.message})")
        crossing = float(solution.t_events[0][0])
        change = abs(crossing - previous) if previous is not None else math.inf
        previous = crossing
        used = source
        if fixed_input or change < CONVERGED or (passes > 1 and change < SETTLING_STEP):
            break
        source = InputEdge(vdd, solution.sol, crossing)
    else:
        raise ModelError(f"ring {ring}: the edge did not settle over {MAX_PASSES} passes")

    # Carry on past the crossing until the restoring inverter stops drawing current
    charge = 0.0
    if supply:
        def settled(_, state):
            return state[0] - 0.1 * vdd
        settled.terminal = True
        settled.direction = -1

        def drawn(time, state):
            return [*derivative(time, state[:2], used), supply_table(state[0], state[1])]
        tolerances = {"rtol": 1e-6, "atol": [1e-6, 1e-6, 1e-20], "max_step": guess / 20}
        ahead = solve_ivp(drawn, (used.begin, crossing), [start, 0.0, 0.0], **tolerances)
        rest = solve_ivp(drawn, (crossing, crossing + 30 * guess), ahead.y[:, -1], events=settled, **tolerances)
        charge = float(rest.y[2][-1])

    threshold = threshold if falling else vdd - threshold
    times = np.linspace(used.begin, crossing, 2000)
    passed = np.nonzero(solution.sol(times)[0] <= threshold)[0]
    ramp = float(times[passed[0]]) if len(passed) else crossing
    return Edge(delay=crossing, ramp=ramp, restore=crossing - ramp,
                current=conducting.current(half, vdd), capacitance=float(np.interp(half, grid, capacitance_grid)),
                load=load, supply_charge=charge, passes=passes,
                wave=InputEdge(vdd, solution.sol, crossing), capacitance_curve=(grid, capacitance_grid))
