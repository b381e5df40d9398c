"""Mismatch model against Monte Carlo."""

import argparse
import hashlib
import importlib
import math
import os
import resource
import statistics
import sys
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from avelo_vernier import bias, check_model, edges, netlist, race, spice, spice_netlist
from avelo_vernier.check_model import CheckError, shown
from avelo_vernier.sizing_file import DEFAULT, SizingError, load, write_atomic

BUILD = check_model.ROOT / "build" / "check_mismatch"
SAMPLES = 40
CORNER = "tt"
TEMP = 27.0
VDD = 1.2

CELLS = 8
RINGS = ("s", "f")
# Every tap over laps 0 to 2, then tap 0 of lap 3, in time order
EDGES = [(lap, tap) for lap in range(3) for tap in range(CELLS)] + [(3, 0)]
EVEN_LAP = 2
ODD_LAP = 1
POLARITY_LAP = {True: EVEN_LAP, False: ODD_LAP}
POLARITY_NAME = {True: "even lap, NMOS-timed", False: "odd lap, PMOS-timed"}

BOUND = 0.25
# The even-to-odd ratio is gated as well, because a swap of the two polarities
# leaves each sigma within the bound when they differ by less than it.
RATIO = "width_ratio"
FIGURES = (("sigma(delta_i) even lap", "sigma_width", True),
           ("sigma(delta_i) odd lap", "sigma_width", False),
           ("sigma(LSB)", "sigma_lsb", None),
           ("sigma(delta_i) even / odd", RATIO, None))
NAMES = {label: name for label, name, _ in FIGURES}

# The MOS mismatch files are in the kit digest of check_model already
MISMATCH_FILES = ("models/resistors_mod_mismatch.lib",)


# Deck and log

def measure_names():
    names = [edges.edge_name(ring, tap, lap) for ring in RINGS for lap, tap in EDGES]
    return names + ["vbn_enable", "vbp_enable", "vbn_launch", "vbp_launch"]


def deck(netlist_text, seed, vdd=VDD, held_supply=False):
    """Both rings with the kit's mismatch drawn from seed, from tap 0 of lap 0 to tap 0 of lap 3.

    held_supply starts from the operating point at the full supply instead
    of a supply ramp, for a bias that takes microseconds to start.
    """
    taps = [f"tap_{ring}{index}" for ring in RINGS for index in range(CELLS)]
    probes = check_model.bias_nets(netlist_text)
    netlist_text = "\n".join(line for line in netlist_text.splitlines() if not line.lstrip().startswith("*"))
    half = vdd / 2
    launch, edge = check_model.LAUNCH, check_model.EDGE
    lines = [f"* mismatch check, sample {seed}, {CORNER} {TEMP:g} C {vdd:g} V",
             *spice.corner_lines(CORNER, bias.RESISTOR_CORNER[CORNER], mismatch=True),
             f".option seed={seed}",
             f".temp {TEMP:g}",
             f".option reltol={check_model.RELTOL:g}",
             netlist_text.strip(),
             f"vdd vdda 0 {vdd:g}" if held_supply else f"vdd vdda 0 pwl(0 0 {check_model.RAMP:g} {vdd:g})",
             "vss vssa 0 0",
             f"ven enable 0 pwl(0 0 {check_model.ENABLE:g} 0 {check_model.ENABLE + edge:g} {vdd:g})",
             f"vstart start 0 pwl(0 0 {launch:g} 0 {launch + edge:g} {vdd:g})",
             f"vstop stop 0 pwl(0 0 {launch:g} 0 {launch + edge:g} {vdd:g})",
             "xcore start stop enable " + " ".join(taps) + " vdda vssa vernier_core",
             "* Lap flags: each edge of tap 0 passes the flag of the lap before on, so the run",
             "* stops once tap 0 of both rings has fallen in lap 3",
             f"varm arm 0 pwl(0 0 {launch:g} 0 {launch + edge:g} 1)",
             f"vhalf half 0 {half:g}",
             f".model lapswitch sw vt=0 vh={vdd / 10:g} ron=1k roff=1e12"]
    for ring in RINGS:
        source = "arm"
        for lap in range(4):
            flag = f"lap_{ring}{lap}"
            control = f"tap_{ring}0 half" if lap % 2 == 0 else f"half tap_{ring}0"
            lines += [f"s{flag} {flag} {source} {control} lapswitch",
                      f"c{flag} {flag} 0 100f",
                      f"e{flag} {flag}_held 0 {flag} 0 1"]
            source = f"{flag}_held"
    lines += [".control",
              "set num_threads=1",
              "save " + " ".join(f"v({tap})" for tap in taps) + " v(lap_s3) v(lap_f3) "
              + " ".join(f"v({net})" for net in probes.values()),
              "stop when v(lap_s3) > 0.5 when v(lap_f3) > 0.5",
              f"tran 1n {check_model.GUARD:g}"]
    for ring in RINGS:
        for lap, tap in EDGES:
            direction, count = edges.crossing(lap)
            lines.append(f"meas tran {edges.edge_name(ring, tap, lap)} when v(tap_{ring}{tap})={half:g} "
                         f"{direction}={count} td={launch:g}")
    for node, net in probes.items():
        lines.append(f"meas tran {node}_enable find v({net}) at={check_model.ENABLE:g}")
        lines.append(f"meas tran {node}_launch find v({net}) at={launch:g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_log(text, source="log"):
    """Edge times of one run, keyed (ring, tap, lap), once the bias had settled before the launch."""
    if not text or not text.strip():
        raise CheckError(f"{source}: empty ngspice log")
    for line in text.splitlines():
        if check_model.ERROR_LINE.search(line):
            raise CheckError(f"{source}: {line.strip()}")
    try:
        found = edges.read_values(text, measure_names(), source)
    except edges.EdgeError as error:
        raise CheckError(str(error)) from None
    check_model.bias_settled(found, source)
    return {(ring, tap, lap): found[edges.edge_name(ring, tap, lap)] for ring in RINGS for lap, tap in EDGES}


# Figures of one sample

def sample_figures(times, source="log"):
    """Stage delays, code widths, LSB and worst DNL and INL of one sample.

    The stage of cell 0 starts at tap 7 of the lap before, so it carries the
    ring's closing inverter, as its code width does in the converter.
    """
    for ring in RINGS:
        ordered = [times[(ring, tap, lap)] for lap, tap in EDGES]
        for (lap, tap), before, after in zip(EDGES[1:], ordered, ordered[1:]):
            if after <= before:
                raise CheckError(f"{source}: ring {ring}, tap {tap} of lap {lap} is not after the edge before it")

    # Take the stage delays of laps 1 and 2
    stages = {}
    for ring in RINGS:
        for lap in (ODD_LAP, EVEN_LAP):
            previous = [times[(ring, CELLS - 1, lap - 1)]] + [times[(ring, tap, lap)] for tap in range(CELLS - 1)]
            stages[(ring, lap)] = [times[(ring, tap, lap)] - before for tap, before in zip(range(CELLS), previous)]

    # Build the code widths, then the 256-code transfer from even and odd laps in turn
    widths = {lap: [slow - fast for slow, fast in zip(stages[("s", lap)], stages[("f", lap)])]
              for lap in (EVEN_LAP, ODD_LAP)}
    pair = widths[EVEN_LAP] + widths[ODD_LAP]
    try:
        linearity = race.linearity(pair * (race.CODES // len(pair)), first_code=0)
    except race.RaceError as error:
        raise CheckError(f"{source}: {error}") from None
    return {"stages": stages, "widths": widths, "lsb": linearity["lsb"],
            "dnl": float(max(abs(linearity["dnl"]))), "inl": float(max(abs(linearity["inl"])))}


# Statistics over the samples

def pooled_sigma(rows, cell_to_cell=False):
    """Sample sigma of per-cell values (one row per sample) about each cell's own mean.

    cell_to_cell also takes out each sample's own mean, which holds the
    shift of a whole ring by the shared bias; both rings share that shift,
    so it leaves the code widths.
    """
    count = len(rows)
    cells = len(rows[0]) if rows else 0
    if count < 2 or cells < 1 + cell_to_cell or any(len(row) != cells for row in rows):
        raise CheckError(f"pooled sigma needs at least two samples of equal length, got {count}")
    means = [statistics.fmean(row[cell] for row in rows) for cell in range(cells)]
    grand = statistics.fmean(means)
    shifts = [statistics.fmean(row) - grand if cell_to_cell else 0.0 for row in rows]
    square = sum((row[cell] - means[cell] - shift) ** 2 for row, shift in zip(rows, shifts) for cell in range(cells))
    freedom = (cells - 1) * (count - 1) if cell_to_cell else cells * (count - 1)
    return math.sqrt(square / freedom)


def worst(samples, key):
    """(seed, value) of the sample with the greatest value of key."""
    if not samples:
        raise CheckError("no samples")
    seed = max(samples, key=lambda name: samples[name][key])
    return seed, samples[seed][key]


def summary(samples):
    """Sigmas, mean LSB, worst DNL and INL and failing chips over samples keyed by seed."""
    lsb = [figures["lsb"] for figures in samples.values()]
    if len(lsb) < 2:
        raise CheckError(f"{len(lsb)} samples, at least two are needed")
    result = {
        "sigma_width": {falling: pooled_sigma([figures["widths"][lap] for figures in samples.values()])
                        for falling, lap in POLARITY_LAP.items()},
        "sigma_edge": {(ring, falling): pooled_sigma([figures["stages"][(ring, lap)] for figures in samples.values()],
                                                     cell_to_cell=True)
                       for ring in RINGS for falling, lap in POLARITY_LAP.items()},
        "sigma_lsb": statistics.stdev(lsb),
        "lsb": statistics.fmean(lsb),
        "dnl": worst(samples, "dnl"),
        "inl": worst(samples, "inl"),
        "failing": sum(1 for figures in samples.values()
                       if figures["dnl"] > race.DNL_LIMIT or figures["inl"] > race.INL_LIMIT),
        "count": len(samples),
    }
    return result


# Comparison

def tool_figures(tool):
    """The tool's figures that the check reads, refused when one is missing or not a number."""
    keys = [("sigma_width", True), ("sigma_width", False), ("sigma_lsb",), ("lsb",), ("fail_share",)]
    keys += [("sigma_edge", (ring, falling)) for ring in RINGS for falling in (True, False)]
    for key in keys:
        value = tool
        try:
            for part in key:
                value = value[part]
        except (KeyError, TypeError, IndexError):
            raise CheckError(f"the tool gives no {'/'.join(map(str, key))}") from None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CheckError(f"the tool's {'/'.join(map(str, key))} is not a finite number: {value!r}")
    return tool


def pick(figures, name, polarity):
    if name == RATIO:
        even, odd = figures["sigma_width"][True], figures["sigma_width"][False]
        return even / odd if odd > 0 else math.inf
    return figures[name] if polarity is None else figures[name][polarity]


def compare(tool, measured):
    """(figure, tool, samples, ratio, passed) of every gated figure."""
    rows = []
    for label, name, polarity in FIGURES:
        predicted, found = pick(tool, name, polarity), pick(measured, name, polarity)
        ratio = predicted / found if found > 0 else math.inf
        rows.append((label, predicted, found, ratio, math.isfinite(ratio) and abs(ratio - 1) <= BOUND))
    return rows


# Report

def ps(value):
    return f"{value * 1e12:.2f}"


def shown_figure(name, value):
    """A gated figure in ps, or the bare even-to-odd ratio."""
    return f"{value:.3f}" if name == RATIO else f"{ps(value)} ps"


def print_samples(samples):
    print(f"\n  {'seed':>4} {'LSB ps':>8} {'even ps':>8} {'odd ps':>8} {'least ps':>9} {'max|DNL|':>9} {'max|INL|':>9}")
    for seed, figures in sorted(samples.items()):
        widths = figures["widths"]
        print(f"  {seed:>4} {ps(figures['lsb']):>8} {ps(statistics.fmean(widths[EVEN_LAP])):>8} "
              f"{ps(statistics.fmean(widths[ODD_LAP])):>8} {ps(min(widths[EVEN_LAP] + widths[ODD_LAP])):>9} "
              f"{figures['dnl']:>9.2f} {figures['inl']:>9.2f}")


def write_samples(samples, path):
    """Every stage delay and code width of every sample in ps, one line each."""
    lines = ["seed\tfigure\tlap\t" + "\t".join(f"cell {cell}" for cell in range(CELLS))]
    for seed, figures in sorted(samples.items()):
        for (ring, lap), values in sorted(figures["stages"].items()):
            lines.append(f"{seed}\tstage {ring}\t{lap}\t" + "\t".join(ps(value) for value in values))
        for lap, values in sorted(figures["widths"].items()):
            lines.append(f"{seed}\twidth\t{lap}\t" + "\t".join(ps(value) for value in values))
    write_atomic(path, "\n".join(lines) + "\n")


def print_summary(measured):
    print(f"\nover {measured['count']} samples")
    for falling, name in POLARITY_NAME.items():
        print(f"  {'sigma(delta_i), ' + name:<44}{ps(measured['sigma_width'][falling]):>8} ps")
    for ring in RINGS:
        for falling, name in POLARITY_NAME.items():
            print(f"  {f'sigma(stage), cell to cell, ring {ring}, ' + name:<44}{ps(measured['sigma_edge'][(ring, falling)]):>8} ps")
    print(f"  {'sigma(LSB)':<44}{ps(measured['sigma_lsb']):>8} ps")
    print(f"  {'mean LSB':<44}{ps(measured['lsb']):>8} ps")
    for name in ("dnl", "inl"):
        seed, value = measured[name]
        print(f"  worst max|{name.upper()}| {value:.2f} LSB (seed {seed})")
    print(f"  {measured['failing']} of {measured['count']} samples have max|DNL| > {race.DNL_LIMIT:g} "
          f"or max|INL| > {race.INL_LIMIT:g} LSB")


def print_comparison(tool, measured, rows):
    print(f"\n  {'figure':<30}{'tool':>12}{'samples':>12}{'ratio':>8}{'bound':>8}  result")
    for label, predicted, found, ratio, passed in rows:
        name = NAMES[label]
        print(f"  {label:<30}{shown_figure(name, predicted):>12}{shown_figure(name, found):>12}{ratio:>8.3f}"
              f"{f'{BOUND * 100:g} %':>8}  {'pass' if passed else 'FAIL'}")
    print("\n  stage sigma cell to cell (bias shift of the whole ring taken out), not gated")
    for ring in RINGS:
        for falling, name in POLARITY_NAME.items():
            predicted, found = tool["sigma_edge"][(ring, falling)], measured["sigma_edge"][(ring, falling)]
            print(f"  {f'ring {ring}, ' + name:<30}{ps(predicted) + ' ps':>12}{ps(found) + ' ps':>12}")
    print(f"\n  mean LSB: tool {ps(tool['lsb'])} ps, samples {ps(measured['lsb'])} ps")
    print(f"  failing chips: tool {tool['fail_share'] * measured['count']:.1f} of {measured['count']}, "
          f"samples {measured['failing']} (worst max|DNL| {measured['dnl'][1]:.2f}, "
          f"worst max|INL| {measured['inl'][1]:.2f} LSB)")


# Simulation with a cache

def environment():
    digest = check_model.run_files_digest(MISMATCH_FILES, "mismatch files")
    return check_model.environment() + f"mismatch files {digest}\n"


def cached_log(cache, key):
    """The cached log, or None when it is missing or does not parse."""
    path = Path(cache) / f"{key}.log"
    try:
        log = path.read_text()
        sample_figures(parse_log(log, str(path)), str(path))
    except (OSError, UnicodeDecodeError, CheckError):
        return None
    return log


def cpu_used(start_cpu, children_start):
    end = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (time.process_time() - start_cpu + end.ru_utime - children_start.ru_utime
            + end.ru_stime - children_start.ru_stime)


def simulate_samples(text, seeds, jobs, build, log, held_supply=False):
    """Logs keyed by seed, the failures, and the ngspice CPU time of the runs that were simulated."""
    environment_text = environment()
    cache = build / "cache"
    cache.mkdir(parents=True, exist_ok=True)
    decks = {seed: deck(text, seed, held_supply=held_supply) for seed in seeds}
    keys = {seed: hashlib.sha256((environment_text + decks[seed]).encode()).hexdigest() for seed in seeds}
    logs, failed, cpu = {}, [], []
    for seed in seeds:
        cached = cached_log(cache, keys[seed])
        if cached is not None:
            logs[seed] = cached
    pending = [seed for seed in seeds if seed not in logs]
    log(f"check_mismatch: {len(logs)} samples from the cache, {len(pending)} to simulate, {jobs} at once")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(check_model.simulate, (decks[seed], build / f"sample_{seed:02d}")): seed
                   for seed in pending}
        for done, future in enumerate(as_completed(futures), start=1):
            seed = futures[future]
            result, error, seconds = future.result()
            cpu.append(seconds)
            if error is not None:
                failed.append(f"sample {seed}: {error}")
                log(f"check_mismatch: sample {seed} failed ({done} of {len(pending)}): {error.splitlines()[0]}")
                continue
            write_atomic(cache / f"{keys[seed]}.log", result)
            logs[seed] = result
            log(f"check_mismatch: sample {seed} simulated in {seconds:.0f} s CPU ({done} of {len(pending)})")
    return logs, failed, cpu


def read_netlist(path):
    """A netlist of vernier_core written by hand, as for a study of another cell."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"cannot read the netlist {path}: {error}") from None
    check_model.bias_nets(text)
    return text


def run(jobs=3, samples=SAMPLES, sizing=DEFAULT, build=BUILD, samples_only=False, log=print, netlist_file=None,
        held_supply=False):
    """Monte Carlo run and comparison; returns the exit status.

    netlist_file runs the samples on that netlist instead of the sizing's,
    and then the tool is not compared. held_supply is passed to deck().
    """
    start_wall = time.time()
    start_cpu = time.process_time()
    children_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    build = Path(build)
    seeds = list(range(1, samples + 1))
    if netlist_file is not None:
        samples_only = True

    # Netlist the sizing and simulate every sample
    try:
        if netlist_file is None:
            text = check_model.build_netlist(sizing, build / "netlist")
            log(f"check_mismatch: {shown(sizing)} netlisted into {shown(build / 'netlist')}")
        else:
            text = read_netlist(netlist_file)
            log(f"check_mismatch: samples of {shown(netlist_file)}")
        logs, failed, cpu = simulate_samples(text, seeds, jobs, build, log, held_supply)
    except (CheckError, SizingError, netlist.NetlistError, spice_netlist.NetlistFormatError) as error:
        log(f"check_mismatch: FAILED: {error}")
        return 1

    # Read every log, cached or not
    found = {}
    for seed in seeds:
        if seed not in logs:
            continue
        source = f"sample {seed}"
        try:
            found[seed] = sample_figures(parse_log(logs[seed], source), source)
        except CheckError as error:
            failed.append(str(error))

    def print_cpu():
        per_run = f", {statistics.fmean(cpu):.0f} s CPU per simulated sample" if cpu else ""
        print(f"\ncheck_mismatch: {cpu_used(start_cpu, children_start):.1f} s CPU in all ({len(cpu)} ngspice "
              f"runs{per_run}), {time.time() - start_wall:.0f} s wall")

    if failed:
        print_cpu()
        for line in failed:
            print(f"check_mismatch: FAILED: {line}")
        return 1

    # Print every sample and the statistics
    start = "the operating point at full supply" if held_supply else "a supply ramp"
    print(f"\n{shown(netlist_file if netlist_file is not None else sizing)} at {CORNER}, {TEMP:g} C, {VDD:g} V, "
          f"seeds 1 to {samples}, from {start}")
    print_samples(found)
    write_samples(found, build / "samples.tsv")
    measured = summary(found)
    print_summary(measured)
    if samples_only:
        print_cpu()
        print(f"check_mismatch: {samples} samples read, tool not compared (--samples-only)")
        return 0

    # Compare the tool with the samples
    try:
        mismatch = importlib.import_module("avelo_vernier.mismatch")
        tool = tool_figures(mismatch.predict(load(sizing), corner=CORNER, temp=TEMP, vdd=VDD, jobs=jobs))
    except Exception as error:
        print_cpu()
        print(f"check_mismatch: FAILED: no prediction from the tool: {type(error).__name__}: {error}")
        return 1
    rows = compare(tool, measured)
    print_comparison(tool, measured, rows)
    print_cpu()
    misses = [row for row in rows if not row[4]]
    for label, predicted, found_value, ratio, _ in misses:
        print(f"check_mismatch: FAILED: {label}: tool {shown_figure(NAMES[label], predicted)}, "
              f"samples {shown_figure(NAMES[label], found_value)}, "
              f"ratio {ratio:.3f} outside {1 - BOUND:g} to {1 + BOUND:g}")
    if misses:
        return 1
    print(f"check_mismatch: passed, every gated figure within {BOUND * 100:g} % of the samples")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avelo_vernier.check_mismatch")
    parser.add_argument("--jobs", type=int, default=3, help="parallel ngspice runs (default 3)")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"seeds 1 to N (default {SAMPLES})")
    parser.add_argument("--sizing", type=Path, default=DEFAULT)
    parser.add_argument("--samples-only", action="store_true",
                        help="print the statistics of the samples without the tool's figures")
    parser.add_argument("--netlist", type=Path,
                        help="sample this netlist of vernier_core instead of the sizing's (implies --samples-only)")
    parser.add_argument("--held-supply", action="store_true",
                        help="start from the operating point at the full supply instead of a supply ramp")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    if arguments.samples < 2:
        parser.error("--samples must be at least 2")
    os.environ["PDK"] = spice.KIT
    build = BUILD if arguments.netlist is None else BUILD.parent / f"check_mismatch_{arguments.netlist.stem}"
    return run(arguments.jobs, arguments.samples, arguments.sizing, build, samples_only=arguments.samples_only,
               netlist_file=arguments.netlist, held_supply=arguments.held_supply)


if __name__ == "__main__":
    sys.exit(main())
