"""Mismatch of the delay cells, device by device, and the share of chips it costs."""

import argparse
import math
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from avelo_vernier import bias, delay, vernier
from avelo_vernier.devices import DeviceTables
from avelo_vernier.race import CELLS, CODES, DNL_LIMIT, INL_LIMIT
from avelo_vernier.sizing_file import DEFAULT, SizingError, load

RINGS = ("s", "f")
SECTIONS = {"s": "slow", "f": "fast"}
POLARITIES = (True, False)

# Devices of a cell that move its edge, besides the ring's own starving pair
CELL_KEYS = ("cell.inv_n", "cell.inv_p", "cell.gate_n", "cell.gate_p", "cell.cap_n", "cell.cap_p",
             "cell.rest_n", "cell.rest_p")
BIAS_KEYS = ("bias.diode_n", "bias.mult_n", "bias.mirror_p", "bias.out_p")
TAP_KEYS = ("cell.buf1_n", "cell.buf1_p")

# Central-difference steps: threshold in V, log of the current factor
VT_STEP = 5e-3
BETA_STEP = 0.02
# Edge integration for the differences. At the sizing's own accuracy the
# step sequence of the solver leaves 10 to 200 fs of noise in a 3 ns edge,
# which is the whole of a small device's difference.
RTOL = 1e-10
ATOL = 1e-12

# Chips drawn for the yield figure, and the share of them that may miss DNL or INL
CHIPS = 20000
SEED = 1
YIELD_BUDGET = 0.01


class MismatchError(Exception):
    """A sizing whose mismatch the model cannot work out."""


def device_sigmas(tables, model, size):
    """Single-device sigma of the threshold in V and of the current factor, from the kit's pair coefficients."""
    record = tables.mismatch(model)
    area = float(size["w"]) * float(size["l"])
    if not area > 0:
        raise MismatchError(f"{model} {size}: no gate area")
    root = math.sqrt(2 * area)
    return record["a_vt_mv_um"] * 1e-3 / root, record["a_beta_pct_um"] * 1e-2 / root


def size_of(sizes, key):
    section, name = key.split(".")
    try:
        return sizes[section][name]
    except (KeyError, TypeError):
        raise MismatchError(f"the sizing has no {key}") from None


class Model:
    """Nominal edges of one sizing at one point, and edges with one device mismatched."""

    def __init__(self, sizes, corner="tt", temp=27.0, vdd=1.2, tables=None):
        self.sizes = sizes
        self.corner, self.temp, self.vdd = corner, float(temp), float(vdd)
        self.tables = tables if tables is not None else DeviceTables()
        devices = delay.Devices(sizes, corner, temp, self.tables)
        self.reference, edges = vernier._edges(devices, vdd, temp, corner, 0.0)
        self.waves = {key: edge.wave for key, edge in edges.items()}
        self.devices = devices

        # Baseline: one pass on a like cell's output, as every mismatched edge is run
        self.nominal = {key: self.edge(devices, self.reference, *key) for key in edges}
        self.mean_widths = {falling: self.nominal[("s", falling)].delay - self.nominal[("f", falling)].delay
                            for falling in POLARITIES}

    def edge(self, devices, reference, ring, falling):
        # The cell before is a like cell without mismatch, so its edge is the input
        source = self.waves[(ring, falling)]
        return delay.edge(devices, ring, self.vdd, reference, falling, wave=source, fixed_input=True,
                          rtol=RTOL, atol=ATOL)

    def shifted(self, key, shift, gain):
        return self.devices.mismatched(key, shift, gain)

    def slopes(self, key, ring, falling):
        """d t / d VT in s/V and d t / d ln(beta) in s of one edge, for one device of its cell."""
        def moved(shift, gain):
            return self.edge(self.shifted(key, shift, gain), self.reference, ring, falling).delay
        return central(moved)

    def bias_slopes(self, key):
        """d LSB / d VT and d LSB / d ln(beta) of one bias device, every edge of both rings moved."""
        def moved(shift, gain):
            devices = self.shifted(key, shift, gain)
            reference = bias.solve(devices, self.vdd, self.temp, self.corner)
            delays = {(ring, falling): self.edge(devices, reference, ring, falling).delay
                      for ring in RINGS for falling in POLARITIES}
            return sum(delays[("s", falling)] - delays[("f", falling)] for falling in POLARITIES) / 2
        return central(moved)


def central(moved):
    """Slopes of moved(shift, gain) against the threshold and the log of the current factor, by central differences."""
    per_vt = (moved(VT_STEP, 1.0) - moved(-VT_STEP, 1.0)) / (2 * VT_STEP)
    per_beta = (moved(0.0, math.exp(BETA_STEP)) - moved(0.0, math.exp(-BETA_STEP))) / (2 * BETA_STEP)
    return per_vt, per_beta


def threshold_slopes(devices, vdd, keys):
    """Switching threshold of an inverter and its movement with each device's threshold and current factor."""
    n_key, p_key = keys

    def threshold(offsets):
        shifted = delay.Devices(devices.sizes, devices.corner, devices.temp, devices.tables, offsets)
        nmos, pmos = shifted(n_key), shifted(p_key)
        half = vdd / 2

        def difference(sn):
            return (nmos.current(sn, np.full_like(sn, half))
                    - pmos.current(np.clip(vdd - sn, 0.0, None), np.full_like(sn, half)))
        return float(delay.bisect(difference, 0.0, vdd, 0.0))

    base = threshold({})
    slopes = {key: central(lambda shift, gain, key=key: threshold({key: (shift, gain)})) for key in keys}
    return base, slopes


def budget(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, jobs=1):
    """Every device's share of every edge's spread, in s, with the totals.

    Returns a dict:
      terms: {(ring, falling): [(key, sigma of the edge from that device)]}
      tap_terms: {(ring, falling): [(key, sigma)]} of the tap buffer's input threshold
      bias_terms: [(key, sigma of the LSB)]
      sigma_edge, sigma_tap: {(ring, falling): s}
      sigma_width: {falling: s}, sigma_lsb, lsb, mean_widths
    falling is True for the starved node falling (tap rising, NMOS-timed, even laps).
    jobs > 1 works the differences out in that many processes, with the same result.
    """
    model = Model(sizes, corner, temp, vdd, tables)
    cells = [(key, ring, falling) for ring in RINGS for falling in POLARITIES
             for key in (f"{SECTIONS[ring]}.starve_n", f"{SECTIONS[ring]}.starve_p") + CELL_KEYS]
    found = all_slopes(model, cells + list(BIAS_KEYS), jobs)

    terms, tap_terms = {}, {}
    for ring in RINGS:
        for falling in POLARITIES:
            entries = []
            for key, edge_ring, edge_falling in cells:
                if (edge_ring, edge_falling) != (ring, falling):
                    continue
                sigma_vt, sigma_beta = device_sigmas(model.tables, model.devices.models[key], size_of(sizes, key))
                per_vt, per_beta = found[(key, ring, falling)]
                entries.append((key, math.hypot(per_vt * sigma_vt, per_beta * sigma_beta)))
            terms[(ring, falling)] = entries

            # Tap buffer: its input threshold against the restoring output's slew
            _, slopes = threshold_slopes(model.devices, vdd, TAP_KEYS)
            slew = abs(float(model.nominal[(ring, falling)].wave.rate(0.0)))
            if not slew > 0:
                raise MismatchError(f"ring {ring}: the cell output has no slew at its crossing")
            tap = []
            for key in TAP_KEYS:
                sigma_vt, sigma_beta = device_sigmas(model.tables, model.devices.models[key], size_of(sizes, key))
                per_vt, per_beta = slopes[key]
                tap.append((key, math.hypot(per_vt * sigma_vt, per_beta * sigma_beta) / slew))
            tap_terms[(ring, falling)] = tap

    bias_terms = []
    for key in BIAS_KEYS:
        sigma_vt, sigma_beta = device_sigmas(model.tables, model.devices.models[key], size_of(sizes, key))
        per_vt, per_beta = found[key]
        bias_terms.append((key, math.hypot(per_vt * sigma_vt, per_beta * sigma_beta)))

    result = combine(terms, tap_terms, bias_terms, model.mean_widths)
    result.update(terms=terms, tap_terms=tap_terms, bias_terms=bias_terms)
    return result


def slopes_of(model, task):
    """A cell device's slopes on one edge for (key, ring, falling), a bias device's on the LSB for its key."""
    if isinstance(task, str):
        return model.bias_slopes(task)
    return model.slopes(*task)


_worker_model = None


def _start_worker(sizes, corner, temp, vdd, tables):
    global _worker_model
    _worker_model = Model(sizes, corner, temp, vdd, tables)


def _worker_slopes(task):
    return slopes_of(_worker_model, task)


def all_slopes(model, tasks, jobs=1):
    """Slopes of every task, keyed by task; each process builds the same model once."""
    if jobs <= 1:
        return {task: slopes_of(model, task) for task in tasks}
    arguments = (model.sizes, model.corner, model.temp, model.vdd, model.tables)
    with ProcessPoolExecutor(max_workers=jobs, initializer=_start_worker, initargs=arguments) as pool:
        return dict(zip(tasks, pool.map(_worker_slopes, tasks)))


def quadrature(values):
    return math.sqrt(sum(value * value for value in values))


def combine(terms, tap_terms, bias_terms, mean_widths, cells=CELLS):
    """Edge, width and LSB spreads from the device terms.

    A stage read between two taps carries its cell's edge and the
    difference of two tap-buffer offsets, so a code width holds both
    rings' edges and four offsets. The mean code width sums every cell's
    two edges over both rings once, the offsets cancel along the ring,
    and the bias moves every width alike.
    """
    sigma_edge = {key: quadrature(sigma for _, sigma in entries) for key, entries in terms.items()}
    sigma_tap = {key: quadrature(sigma for _, sigma in entries) for key, entries in tap_terms.items()}
    sigma_width = {}
    for falling in POLARITIES:
        sigma_width[falling] = math.sqrt(sum(sigma_edge[(ring, falling)] ** 2 + 2 * sigma_tap[(ring, falling)] ** 2
                                             for ring in RINGS))
    cells_part = math.sqrt(cells * sum(value ** 2 for value in sigma_edge.values())) / (2 * cells)
    sigma_bias = quadrature(sigma for _, sigma in bias_terms)
    lsb = sum(mean_widths.values()) / 2
    return {"sigma_edge": sigma_edge, "sigma_tap": sigma_tap, "sigma_width": sigma_width,
            "sigma_lsb_cells": cells_part, "sigma_lsb_bias": sigma_bias,
            "sigma_lsb": math.hypot(cells_part, sigma_bias), "lsb": lsb, "mean_widths": dict(mean_widths)}


def chip_widths(figures, chips=CHIPS, seed=SEED, cells=CELLS, codes=CODES):
    """Code widths of drawn chips, one row a chip, codes 1 to codes - 1.

    Lap L runs with the starved node falling when L is even. A chip's cell
    errors and tap offsets are fixed, so its widths repeat every two laps.
    A stage runs from the tap before it, which for cell 0 is tap 7 of the
    lap before, read on the other polarity.
    """
    if isinstance(codes, bool) or not isinstance(codes, int) or codes % cells or codes < 2 * cells:
        raise MismatchError(f"{codes!r} codes are not a whole number of at least two laps of {cells} cells")
    random = np.random.default_rng(seed)
    laps = codes // cells
    widths = {}
    offsets = {}
    for falling in POLARITIES:
        widths[falling] = np.full((chips, cells), figures["mean_widths"][falling])
        for ring in RINGS:
            sign = 1 if ring == "s" else -1
            widths[falling] = widths[falling] + sign * random.normal(0.0, figures["sigma_edge"][(ring, falling)],
                                                                     (chips, cells))
            offsets[(ring, falling)] = random.normal(0.0, figures["sigma_tap"][(ring, falling)], (chips, cells))
    for falling in POLARITIES:
        for ring in RINGS:
            sign = 1 if ring == "s" else -1
            own = offsets[(ring, falling)]
            before = np.concatenate([offsets[(ring, not falling)][:, -1:], own[:, :-1]], axis=1)
            widths[falling] = widths[falling] + sign * (own - before)
    sequence = np.concatenate([widths[lap % 2 == 0] for lap in range(laps)], axis=1)
    return sequence[:, 1:]


def linearity(widths):
    """Largest |DNL| and |INL| of each chip, in LSB, end-point fit as race.linearity."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 2 or widths.shape[1] < 2 or not np.all(np.isfinite(widths)):
        raise MismatchError("code widths must be a finite table, one row a chip")
    lsb = widths.mean(axis=1, keepdims=True)

    # A chip without a positive mean width has no transfer; it counts as beyond every limit
    working = lsb[:, 0] > 0
    dnl = widths / np.where(lsb > 0, lsb, 1.0) - 1
    inl = np.concatenate([np.zeros((widths.shape[0], 1)), np.cumsum(dnl, axis=1)[:, :-1]], axis=1)
    return (np.where(working, np.abs(dnl).max(axis=1), np.inf),
            np.where(working, np.abs(inl).max(axis=1), np.inf))


def fail_share(figures, chips=CHIPS, seed=SEED, codes=CODES):
    """Shares of drawn chips beyond the DNL limit, the INL limit and either."""
    dnl, inl = linearity(chip_widths(figures, chips, seed, codes=codes))
    beyond_dnl, beyond_inl = dnl > DNL_LIMIT, inl > INL_LIMIT
    return {"dnl": float(beyond_dnl.mean()), "inl": float(beyond_inl.mean()),
            "either": float((beyond_dnl | beyond_inl).mean())}


def yield_problems(figures, budget=YIELD_BUDGET):
    """The yield row: the share of chips beyond the DNL or INL limit must stay within the budget."""
    share = figures.get("fail_share")
    if not isinstance(share, float) or not 0.0 <= share <= 1.0:
        return [f"no share of failing chips to judge (got {share!r})"]
    if share > budget:
        return [f"{share:.2%} of chips miss {DNL_LIMIT} LSB DNL or {INL_LIMIT} LSB INL, "
                f"more than the {budget:.0%} budget"]
    return []


def predict(sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, chips=CHIPS, seed=SEED, codes=CODES, jobs=1):
    """The budget with the shares of failing chips added."""
    figures = budget(sizes, corner, temp, vdd, tables, jobs)
    shares = fail_share(figures, chips, seed, codes)
    figures["fail_share"] = shares["either"]
    figures["fail_dnl"], figures["fail_inl"] = shares["dnl"], shares["inl"]
    return figures


def ps(value):
    return f"{value * 1e12:.2f}"


def report(figures):
    """The budget as text, device by device."""
    lines = ["Edge spread by device at tt, 27 C (ps, one sigma)", "",
             "| device | slow, node falling | slow, node rising | fast, node falling | fast, node rising |",
             "|---|---|---|---|---|"]
    order = [(ring, falling) for ring in RINGS for falling in POLARITIES]
    names = {}
    for key in order:
        for name, sigma in figures["terms"][key]:
            names.setdefault(name.replace("slow.", "").replace("fast.", ""), {})[key] = sigma
    for name, values in names.items():
        lines.append(f"| {name} | " + " | ".join(ps(values[key]) for key in order) + " |")
    for name in TAP_KEYS:
        values = {key: dict(figures["tap_terms"][key])[name] for key in order}
        lines.append(f"| {name} (tap offset) | " + " | ".join(ps(values[key]) for key in order) + " |")
    lines.append("| edge | " + " | ".join(ps(figures["sigma_edge"][key]) for key in order) + " |")
    lines.append("| tap offset | " + " | ".join(ps(figures["sigma_tap"][key]) for key in order) + " |")
    lines += ["", "| figure | value |", "|---|---|",
              f"| sigma of a code width, even laps (node falling) | {ps(figures['sigma_width'][True])} ps |",
              f"| sigma of a code width, odd laps (node rising) | {ps(figures['sigma_width'][False])} ps |",
              f"| sigma of the LSB from the cells | {ps(figures['sigma_lsb_cells'])} ps |",
              f"| sigma of the LSB from the bias | {ps(figures['sigma_lsb_bias'])} ps |",
              f"| sigma of the LSB | {ps(figures['sigma_lsb'])} ps over {ps(figures['lsb'])} ps |"]
    if "fail_share" in figures:
        lines += [f"| chips beyond {DNL_LIMIT} LSB DNL | {figures['fail_dnl']:.2%} |",
                  f"| chips beyond {INL_LIMIT} LSB INL | {figures['fail_inl']:.2%} |",
                  f"| chips beyond either | {figures['fail_share']:.2%} (budget {YIELD_BUDGET:.0%}) |"]
    for key, sigma in figures["bias_terms"]:
        lines.append(f"| LSB spread from {key} | {ps(sigma)} ps |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="avelo-vernier mismatch",
                                     description="Mismatch budget of the delay cells, device by device.")
    parser.add_argument("--sizing", default=str(DEFAULT))
    parser.add_argument("--jobs", type=int, default=1, help="processes for the differences (default 1)")
    arguments = parser.parse_args(argv)
    try:
        figures = predict(load(arguments.sizing), jobs=max(arguments.jobs, 1))
    except (SizingError, MismatchError, delay.ModelError) as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print(report(figures), end="")
    problems = yield_problems(figures)
    for problem in problems:
        print(f"mismatch: yield not met: {problem}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
