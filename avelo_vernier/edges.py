"""Tap edges of the delay lines."""

import math
import re
import statistics

RINGS = ("s", "f")
TAPS = 8
CODES = 256

# Full laps measured; tap 0 also gets one more edge so that every tap has
# the same number of stages of each polarity.
LAPS = 4

# A stage further than this fraction from its ring's median delay means a
# glitch or a lost edge, never a real stage.
STAGE_TOLERANCE = 0.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# ngspice follows some measured values with the window or the point they came from
VALUE = re.compile(rf"({NUMBER})((?:\s+(?:from|to|at)=\s*{NUMBER})*)\s*")


class EdgeError(Exception):
    """Tap edges that are missing, garbled, failed or out of order."""


def edge_name(ring, tap, lap):
    return f"t_{ring}{tap}_l{lap}"


def check_laps(laps):
    if not isinstance(laps, int) or isinstance(laps, bool) or laps < 1:
        raise EdgeError(f"laps must be a whole number of at least 1, not {laps!r}")
    return laps


def edge_keys(laps=LAPS):
    """(ring, tap, lap) of every edge a conversion reads, in time order per ring."""
    check_laps(laps)
    keys = []
    for ring in RINGS:
        for lap in range(laps):
            keys += [(ring, tap, lap) for tap in range(TAPS)]
        keys.append((ring, 0, laps))
    return keys


def crossing(lap):
    """The ngspice crossing that marks a lap: taps rise in even laps and fall in odd ones."""
    direction = "rise" if lap % 2 == 0 else "fall"
    return direction, lap // 2 + 1


def read_values(text, names, source="log"):
    """Pick "name = number" lines; a missing, failed, repeated or garbled one raises."""
    wanted = {name.lower(): name for name in names}
    found = {}
    for line in text.splitlines():
        stripped = line.strip()
        match = re.match(r"([A-Za-z_][\w.]*)\s*=\s*(.*)$", stripped)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = wanted[match.group(1).lower()]
        value = VALUE.fullmatch(match.group(2))
        if not value:
            raise EdgeError(f"{source}: garbled line for {name}: {stripped}")
        if name in found:
            raise EdgeError(f"{source}: {name} printed twice")
        number = float(value.group(1))
        if not math.isfinite(number):
            raise EdgeError(f"{source}: {name} is not finite")
        found[name] = number

    for line in text.splitlines():
        low = line.lower()
        if "failed" in low or low.lstrip().startswith("error"):
            for key, name in wanted.items():
                if re.search(rf"\b{re.escape(key)}\b", low):
                    raise EdgeError(f"{source}: measurement {name} failed: {line.strip()}")

    missing = [name for name in names if name not in found]
    if missing:
        raise EdgeError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_edges(text, source="log", laps=LAPS):
    """Edge times in seconds, keyed (ring, tap, lap)."""
    names = {key: edge_name(*key) for key in edge_keys(laps)}
    values = read_values(text, list(names.values()), source)
    edges = {key: values[name] for key, name in names.items()}
    for key, time in edges.items():
        if time < 0:
            raise EdgeError(f"{source}: {names[key]} is negative")
    return edges


def stage_delays(edges, ring, laps=LAPS):
    """Delay of every ring stage after the launch stage, keyed (lap, tap), in time order."""
    check_laps(laps)
    order = [(lap, tap) for lap in range(laps) for tap in range(TAPS)] + [(laps, 0)]
    missing = [edge_name(ring, tap, lap) for lap, tap in order if (ring, tap, lap) not in edges]
    if missing:
        raise EdgeError(f"ring {ring}: no time for {', '.join(missing)}")
    times = [edges[(ring, tap, lap)] for lap, tap in order]
    delays = {}
    for (lap, tap), before, after in zip(order[1:], times, times[1:]):
        if after <= before:
            raise EdgeError(f"ring {ring}: edge of tap {tap} in lap {lap} is not after the one before it")
        delays[(lap, tap)] = after - before

    # check each stage against the ring's median
    median = statistics.median(delays.values())
    for (lap, tap), delay in delays.items():
        if abs(delay / median - 1) > STAGE_TOLERANCE:
            raise EdgeError(f"ring {ring}: stage of tap {tap} in lap {lap} takes "
                            f"{delay * 1e12:.1f} ps against a median of {median * 1e12:.1f} ps")
    return delays


def code_widths(edges, laps=LAPS):
    """Stage differences tau_s - tau_f keyed (lap, tap), in code order from code 1."""
    slow = stage_delays(edges, "s", laps)
    fast = stage_delays(edges, "f", laps)
    return {key: slow[key] - fast[key] for key in slow}


def figures(edges, laps=LAPS):
    """Conversion figures from the tap edges of both rings."""
    slow = stage_delays(edges, "s", laps)
    fast = stage_delays(edges, "f", laps)
    delta = code_widths(edges, laps)

    # group by tap and by polarity
    by_tap = [statistics.fmean(delta[(lap, tap)] for lap, t in delta if t == tap)
              for tap in range(TAPS)]
    even = statistics.fmean(value for (lap, _), value in delta.items() if lap % 2 == 0)
    odd = statistics.fmean(value for (lap, _), value in delta.items() if lap % 2 == 1)
    lsb = statistics.fmean(delta.values())

    result = {
        "lsb_ps": lsb * 1e12,
        "full_scale_ns": CODES * lsb * 1e9,
    }
    for tap, value in enumerate(by_tap):
        result[f"delta_tap{tap}_ps"] = value * 1e12
    result.update({
        "delta_even_ps": even * 1e12,
        "delta_odd_ps": odd * 1e12,
        "even_odd_ps": abs(even - odd) * 1e12,
        "tap_spread_ps": (max(by_tap) - min(by_tap)) * 1e12,
        "tau_s_ns": statistics.fmean(slow.values()) * 1e9,
        "tau_f_ns": statistics.fmean(fast.values()) * 1e9,
    })
    return result


def step_check(coarse_ps, fine_ps, bar_ps):
    """Movement of delta when the time step is halved, and whether it stays under the bar."""
    for value in (coarse_ps, fine_ps, bar_ps):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EdgeError(f"time-step check needs finite numbers, got {value!r}")
    moved = abs(fine_ps - coarse_ps)
    return moved, moved < bar_ps
