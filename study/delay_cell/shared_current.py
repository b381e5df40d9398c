"""Shared-current delay cell study."""

import argparse
import copy
import re
import statistics
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from avelo_vernier import bias, check_mismatch, check_model, circuit, shared

HERE = Path(__file__).resolve().parent
NETLIST = HERE / "shared_current.spice"
SIZING = shared.DEFAULT
BUILD = check_model.ROOT / "build" / "study_shared_current"

# Device groups of the breakdown, by instance name in the cell or the ring
GROUPS = {
    "main": ("XMNS",),
    "cascode": ("XMNK",),
    "xor": ("XMNX1", "XMPX1", "XMNX2", "XMPX2", "XMNV", "XMPV", "XMNA1", "XMPA1", "XMNA2", "XMPA2",
            "XMNC1", "XMPC1", "XMNC2", "XMPC2"),
    "steering": ("XMNI1", "XMNI2", "XMPP", "XMNBR"),
    "sensing": ("XMPR", "XMNZ"),
    "capacitor": ("XMCS",),
    "latch": ("XMND", "XMPD", "XMNE", "XMPE2", "XMNL1", "XMNL2", "XMPL1", "XMPL2", "XMNK1", "XMNK2", "XMPK1",
              "XMPK2"),
    "tap inverter": ("XMNB", "XMPB"),
}

LINES = ("vbn", "vbp", "vcn")
RING_NODES = ("tn", "ns")
WINDOW = 70e-9


# Netlist

def device_text(entry):
    """Instance parameters of one sizing entry."""
    if "nf" in entry:
        return f"w={entry['w']:g}u l={entry['l']:g}u ng={entry['nf']} m=1"
    return f"w={entry['w']:g}u l={entry['l']:g}u m=1 b=0"


def netlist(sizes):
    """The study netlist of the core that avelo_vernier.circuit builds from the sizes, top first."""
    try:
        subckts = circuit.shared_core(sizes)
    except KeyError as missing:
        raise ValueError(f"no size for {missing.args[0]}") from None
    lines = ["* Shared-current delay cell: study netlist of vernier_core",
             f"* written by study/delay_cell/shared_current.py from {SIZING.name}"]
    for sub in reversed(subckts):
        lines += ["", f".subckt {sub.name} {' '.join(sub.ports)}"]
        for device in sub.devices:
            if isinstance(device, circuit.Mos):
                nets = f"{device.d} {device.g} {device.s} {device.b} {device.model}"
            else:
                nets = f"{device.p} {device.m} {device.body} rppd"
            lines.append(f"X{device.name} {nets} {device_text(device.size)}")
        lines += [f"{instance.name} {' '.join(instance.nets)} {instance.cell}" for instance in sub.instances]
        lines.append(".ends")
    return "\n".join(lines) + "\n"


def changed(sizes, item):
    """Apply one --size item of the form section.name=w/l/nf to the sizes."""
    key, _, value = item.partition("=")
    section, _, name = key.partition(".")
    if name not in sizes.get(section, {}) or "nf" not in sizes[section][name]:
        raise ValueError(f"--size takes a MOS entry of the sizing file, not {key!r}")
    try:
        w, l, nf = value.split("/")
        sizes[section][name] = {"w": float(w), "l": float(l), "nf": int(nf)}
    except ValueError:
        raise ValueError(f"--size {item!r}: the value must be w/l/nf in um") from None


def gate_area(text):
    """MOS gate area in um2 of each subcircuit, and of the core with its 16 cells."""
    units = {"u": 1.0, "n": 1e-3}
    areas, current = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = words[1]
            areas[current] = 0.0
        elif words[0].upper().startswith("XM"):
            size = dict(word.split("=", 1) for word in words if "=" in word)
            width, length = (float(size[key][:-1]) * units[size[key][-1]] for key in ("w", "l"))
            areas[current] += width * length
    total = areas["vdl_bias"] + areas["vdl_ring_s"] + areas["vdl_ring_f"] + 16 * areas["vdl_cell"]
    return areas, total


def keep_mismatch(text, group):
    """The netlist with the kit's mismatch switched off on every MOS outside the group."""
    names = GROUPS[group]
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].upper().startswith("XM") and words[0] not in names:
            line += " mm_ok=0"
        lines.append(line)
    return "\n".join(lines) + "\n"


# Decks

def nominal_deck(text, corner="tt", temp=27.0, vdd=check_mismatch.VDD, stop_delay=0.0):
    """check_mismatch's deck without mismatch, at a corner, with STOP launched stop_delay after START."""
    deck = check_mismatch.deck(text, 1, vdd=vdd, held_supply=True)
    launch, edge = check_model.LAUNCH, check_model.EDGE

    # Move the STOP edge
    if stop_delay:
        old = f"vstop stop 0 pwl(0 0 {launch:g} 0 {launch + edge:g} {vdd:g})"
        if old not in deck:
            raise RuntimeError("no STOP source in the deck")
        start = launch + stop_delay
        deck = deck.replace(old, f"vstop stop 0 pwl(0 0 {start:g} 0 {start + edge:g} {vdd:g})")

    # Take the corner without mismatch, the resistor at the specification's corner for the process
    for old, new in (("mos_tt_mismatch", f"mos_{corner}"), ("res_typ_mismatch", f"res_{bias.RESISTOR_CORNER[corner]}")):
        if old not in deck:
            raise RuntimeError(f"no {old} in the deck")
        deck = deck.replace(old, new)
    deck = re.sub(r"^\.temp .*$", f".temp {temp:g}", deck, flags=re.MULTILINE)

    # Add the supply current and the ranges of the bias lines and ring nodes
    window = f"from={launch + 1e-9:g} to={launch + WINDOW:g}"
    extra = [f"meas tran supply_a avg i(vdd) {window}"]
    nets = {line: f"xcore.{line}" for line in LINES}
    nets.update({f"{node}{ring}": f"xcore.xring_{ring}.{node}" for ring in ("s", "f") for node in RING_NODES})
    for name, net in nets.items():
        extra += [f"meas tran {name}_max max v({net}) {window}", f"meas tran {name}_min min v({net}) {window}"]
    saves = " ".join(f"v({net})" for net in nets.values())
    deck = deck.replace("\nstop when", f"\nsave {saves} i(vdd)\nstop when", 1)
    return deck.replace("\n.endc", "\n" + "\n".join(extra) + "\n.endc", 1)


def probe_names():
    names = ["supply_a"] + [f"{line}_{end}" for line in LINES for end in ("max", "min")]
    return names + [f"{node}{ring}_{end}" for ring in ("s", "f") for node in RING_NODES for end in ("max", "min")]


def values(log, names):
    """The named measurements of a log; a missing one raises."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)(?:\s|$)", log, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise RuntimeError(f"no {name} in the log")
        found[name] = float(match.group(1))
    return found


# Runs

def run_point(arguments):
    text, corner, temp, folder, stop_delay = arguments
    log, error, seconds = check_model.simulate((nominal_deck(text, corner, temp, stop_delay=stop_delay), folder))
    if error is not None:
        return corner, temp, None, error
    figures = check_mismatch.sample_figures(check_mismatch.parse_log(log, str(folder)), str(folder))
    figures["probes"] = values(log, probe_names())
    figures["seconds"] = seconds
    return corner, temp, figures, None


def monte_carlo(text, samples, jobs, build):
    """check_mismatch's summary of samples of the netlist from the held supply."""
    seeds = list(range(1, samples + 1))
    logs, failed, cpu = check_mismatch.simulate_samples(text, seeds, jobs, build, lambda message: None, True)
    if failed:
        raise RuntimeError("; ".join(failed))
    figures = {seed: check_mismatch.sample_figures(check_mismatch.parse_log(logs[seed], str(seed)), str(seed))
               for seed in seeds}
    return check_mismatch.summary(figures), figures


def inspect(nodes, sizes, corner="tt", temp=27.0, folder=None):
    """Waveforms of the given nets, as arrays keyed by net."""
    import numpy
    folder = folder or BUILD / "inspect"
    deck = nominal_deck(netlist(sizes), corner, temp)
    names = " ".join(f"v({node})" for node in nodes)
    deck = deck.replace("\nstop when", f"\nsave {names}\nstop when", 1)
    deck = deck.replace("\n.endc", f"\nwrdata {folder}/waves.txt {names}\n.endc", 1)
    log, error, seconds = check_model.simulate((deck, folder))
    if error is not None:
        raise RuntimeError(error)
    data = numpy.loadtxt(folder / "waves.txt")
    return data[:, 0], {node: data[:, 2 * index + 1] for index, node in enumerate(nodes)}


# Reports

def report(corner, temp, figures):
    widths, stages = figures["widths"], figures["stages"]
    even, odd = widths[check_mismatch.EVEN_LAP], widths[check_mismatch.ODD_LAP]
    tau = {key: statistics.fmean(value) for key, value in stages.items()}
    probes = figures["probes"]
    print(f"\n{corner}, {temp:g} C ({figures['seconds']:.0f} s CPU)")
    print(f"  tau_s even/odd {tau[('s', 2)] * 1e9:.3f}/{tau[('s', 1)] * 1e9:.3f} ns, "
          f"tau_f {tau[('f', 2)] * 1e9:.3f}/{tau[('f', 1)] * 1e9:.3f} ns")
    print(f"  LSB {figures['lsb'] * 1e12:.2f} ps, delta_even {statistics.fmean(even) * 1e12:.2f} ps, "
          f"delta_odd {statistics.fmean(odd) * 1e12:.2f} ps")
    print("  widths even " + " ".join(f"{value * 1e12:.1f}" for value in even))
    print("  widths odd  " + " ".join(f"{value * 1e12:.1f}" for value in odd))
    for key in sorted(stages):
        print(f"  stages {key[0]} lap {key[1]} " + " ".join(f"{value * 1e12:.0f}" for value in stages[key]))
    print(f"  max|DNL| {figures['dnl']:.3f}, max|INL| {figures['inl']:.3f} LSB")
    print(f"  supply current {-probes['supply_a'] * 1e3:.3f} mA")
    for line in LINES:
        print(f"  {line} {probes[f'{line}_min']:.4f} to {probes[f'{line}_max']:.4f} V, "
              f"moves {(probes[f'{line}_max'] - probes[f'{line}_min']) * 1e3:.3f} mV")
    for ring in ("s", "f"):
        for node in RING_NODES:
            print(f"  ring {ring} {node} {probes[f'{node}{ring}_min']:.3f} to {probes[f'{node}{ring}_max']:.3f} V")


def breakdown(text, samples, jobs):
    print(f"\nmismatch kept on one group at a time, {samples} samples each (ps)")
    print(f"  {'group':<14}{'even width':>11}{'odd width':>11}{'LSB':>8}{'even-odd':>10}")
    for group in GROUPS:
        result, figures = monte_carlo(keep_mismatch(text, group), samples, jobs, BUILD / f"group_{group}")
        split = [statistics.fmean(item["widths"][check_mismatch.EVEN_LAP])
                 - statistics.fmean(item["widths"][check_mismatch.ODD_LAP]) for item in figures.values()]
        print(f"  {group:<14}{result['sigma_width'][True] * 1e12:>11.2f}{result['sigma_width'][False] * 1e12:>11.2f}"
              f"{result['sigma_lsb'] * 1e12:>8.2f}{statistics.stdev(split) * 1e12:>10.2f}")


def stop_delays(text, delays, jobs):
    """Code widths of every tap with STOP launched later than START, and their spread."""
    work = [(text, "tt", 27.0, BUILD / f"stop_{delay * 1e12:.0f}ps", delay) for delay in delays]
    collected = {check_mismatch.EVEN_LAP: [], check_mismatch.ODD_LAP: []}
    print("\ncode widths with STOP launched later than START, tt, 27 C (ps)")
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for (corner, temp, figures, error), delay in zip(pool.map(run_point, work), delays):
            if error is not None:
                raise RuntimeError(f"STOP delay {delay * 1e9:g} ns: {error}")
            for lap, widths in figures["widths"].items():
                collected[lap] += widths
                print(f"  STOP {delay * 1e9:4.1f} ns, lap {lap}: " + " ".join(f"{value * 1e12:.1f}" for value in widths))
    for lap, name in ((check_mismatch.EVEN_LAP, "even"), (check_mismatch.ODD_LAP, "odd")):
        print(f"  spread over taps and STOP delays, {name} laps: {spread(collected[lap]) * 1e12:.2f} ps")


def spread(widths):
    """Greatest less least of the code widths."""
    if not widths:
        raise RuntimeError("no code widths")
    return max(widths) - min(widths)


def edge_times(times, wave, threshold, after):
    """Times at which wave crosses threshold, later than after."""
    import numpy
    high = numpy.asarray(wave) > threshold
    crossings = numpy.nonzero(high[1:] != high[:-1])[0]
    return [times[index] for index in crossings if times[index] > after]


def largest_step(times, wave, edges, window):
    """Largest change of wave from window[0] before to window[1] after any of the edges."""
    import numpy
    if not edges:
        raise RuntimeError("no tap edges in the waveforms")
    before, after = window
    return max(abs(numpy.interp(edge + after, times, wave) - numpy.interp(edge - before, times, wave))
               for edge in edges)


def steps(sizes, window=(0.2e-9, 0.5e-9)):
    """Largest change of each bias line from just before to just after a tap edge of the slow ring."""
    lines = ["xcore.vbn", "xcore.vbp", "xcore.vcn", "xcore.xring_s.vbnr", "xcore.xring_s.vcnr", "xcore.xring_f.vbnr",
             "xcore.xring_f.vcnr", "xcore.xring_s.db", "xcore.xring_f.db"]
    taps = [f"tap_s{index}" for index in range(8)]
    times, waves = inspect(lines + taps, sizes)

    # Take the slow ring's tap edges after the first lap has started
    edges = [edge for tap in taps
             for edge in edge_times(times, waves[tap], check_mismatch.VDD / 2, check_model.LAUNCH + 5e-9)]

    before, after = window
    print(f"\nlargest change of a line from {before * 1e9:g} ns before to {after * 1e9:g} ns after a slow-ring "
          f"tap edge ({len(edges)} edges), tt, 27 C")
    found = {}
    for line in lines:
        name = line.replace("xcore.", "")
        found[name] = largest_step(times, waves[line], edges, window)
        print(f"  {name:<12} {found[name] * 1e3:.3f} mV")
    return found


def record_text(points, carlo, sizing_digest, handover=None):
    """The ngspice figures of the nine points and of the Monte Carlo run, as a TOML table."""
    lines = ["# Written by python3 study/delay_cell/shared_current.py --record; do not edit by hand.",
             "# ngspice figures of the study netlist written from sizing/shared_core.toml.", "",
             f'sizing_sha256 = "{sizing_digest}"']
    for (corner, temp), figures in points.items():
        stages = figures["stages"]
        tau = {key: statistics.fmean(value) for key, value in stages.items()}
        widths = figures["widths"]
        lines += ["", "[[point]]", f'corner = "{corner}"', f"temp = {temp:.1f}"]
        for ring in ("s", "f"):
            for name, lap in (("even", check_mismatch.EVEN_LAP), ("odd", check_mismatch.ODD_LAP)):
                lines.append(f"tau_{ring}_{name}_ns = {tau[(ring, lap)] * 1e9:.4f}")
        lines += [f"lsb_ps = {figures['lsb'] * 1e12:.3f}",
                  f"delta_even_ps = {statistics.fmean(widths[check_mismatch.EVEN_LAP]) * 1e12:.3f}",
                  f"delta_odd_ps = {statistics.fmean(widths[check_mismatch.ODD_LAP]) * 1e12:.3f}",
                  f"current_ma = {-figures['probes']['supply_a'] * 1e3:.4f}"]
    if handover:
        lines += ["", "[handover]", "# largest step of a line from 0.2 ns before to 0.5 ns after a slow-ring tap edge, "
                  "tt, 27 C"]
        lines += [f"{name.replace('xring_', '').replace('.', '_')}_mv = {value * 1e3:.4f}"
                  for name, value in handover.items()]
    lines += ["", "[monte_carlo]", f"samples = {carlo['count']}"]
    for ring in ("s", "f"):
        for name, polarity in (("even", True), ("odd", False)):
            lines.append(f"sigma_edge_{ring}_{name}_ps = {carlo['sigma_edge'][(ring, polarity)] * 1e12:.3f}")
    lines += [f"sigma_width_even_ps = {carlo['sigma_width'][True] * 1e12:.3f}",
              f"sigma_width_odd_ps = {carlo['sigma_width'][False] * 1e12:.3f}",
              f"sigma_lsb_ps = {carlo['sigma_lsb'] * 1e12:.3f}", f"lsb_ps = {carlo['lsb'] * 1e12:.3f}",
              f"worst_dnl_lsb = {carlo['dnl'][1]:.3f}", f"worst_inl_lsb = {carlo['inl'][1]:.3f}",
              f"failing = {carlo['failing']}"]
    return "\n".join(lines) + "\n"


def record(text, sizes, path, jobs, samples=40):
    """Run the nine points and the Monte Carlo samples, and write their figures to path."""
    import hashlib
    points = [(corner, temp) for corner in ("tt", "ss", "ff") for temp in (27.0, -20.0, 85.0)]
    work = [(text, corner, temp, BUILD / f"{corner}_{temp:g}", 0.0) for corner, temp in points]
    found = {}
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for corner, temp, figures, error in pool.map(run_point, work):
            if error is not None:
                raise RuntimeError(f"{corner}, {temp:g} C: {error}")
            report(corner, temp, figures)
            found[(corner, temp)] = figures
    carlo, _ = monte_carlo(text, samples, jobs, check_mismatch.BUILD.parent / f"check_mismatch_{NETLIST.stem}")
    handover = steps(sizes)
    Path(path).write_text(record_text(found, carlo, hashlib.sha256(SIZING.read_bytes()).hexdigest(), handover))
    print(f"shared_current: wrote {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", default="tt:27", help="corner:temp pairs, comma separated (default tt:27)")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--stop-delays", metavar="NS", help="STOP delays in ns, comma separated, at tt, 27 C")
    parser.add_argument("--steps", action="store_true", help="steps of the bias lines at the slow ring's handovers")
    parser.add_argument("--breakdown", type=int, metavar="SAMPLES",
                        help="Monte Carlo with one device group mismatched at a time")
    parser.add_argument("--record", metavar="FILE",
                        help="run the nine points, 40 Monte Carlo samples and the handover steps, and write their "
                             "figures to FILE")
    parser.add_argument("--size", action="append", default=[], metavar="KEY=W/L/NF",
                        help="run with one device changed, as cell.sense_p=40/0.4/4; the committed netlist is then "
                             "left alone")
    arguments = parser.parse_args(argv)

    # Write the netlist, unless a size is changed
    committed = shared.load(SIZING)
    sizes = copy.deepcopy(committed)
    for item in arguments.size:
        try:
            changed(sizes, item)
        except ValueError as error:
            parser.error(str(error))
    text = netlist(sizes)
    if sizes == committed:
        NETLIST.write_text(text)
        print(f"shared_current: wrote {NETLIST}")
    else:
        print("shared_current: sizes changed: " + ", ".join(arguments.size))
    areas, total = gate_area(text)
    print("gate area " + ", ".join(f"{name} {area:.1f} um2" for name, area in areas.items() if area)
          + f", core with 16 cells {total:.0f} um2")

    if arguments.record:
        record(text, sizes, arguments.record, arguments.jobs)
        return 0
    if arguments.breakdown:
        breakdown(text, arguments.breakdown, arguments.jobs)
        return 0
    if arguments.stop_delays:
        stop_delays(text, [float(value) * 1e-9 for value in arguments.stop_delays.split(",")], arguments.jobs)
        return 0
    if arguments.steps:
        steps(sizes)
        return 0

    # Run each corner and temperature
    points = [(item.split(":")[0], float(item.split(":")[1])) for item in arguments.points.split(",")]
    work = [(text, corner, temp, BUILD / f"{corner}_{temp:g}", 0.0) for corner, temp in points]
    failed = 0
    with ProcessPoolExecutor(max_workers=arguments.jobs) as pool:
        for corner, temp, figures, error in pool.map(run_point, work):
            if error is not None:
                print(f"\n{corner}, {temp:g} C failed: {error}")
                failed += 1
                continue
            report(corner, temp, figures)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
