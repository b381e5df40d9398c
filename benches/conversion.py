#!/usr/bin/env python3
"""Conversion testbench of the converter core."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from avelo_vernier import edges, spice  # noqa: E402

CELL = "vernier_core"
PORTS = (["start", "stop", "enable"]
         + [f"tap_s{tap}" for tap in range(edges.TAPS)]
         + [f"tap_f{tap}" for tap in range(edges.TAPS)]
         + ["vdda", "vssa"])
ENVIRONMENT = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
               "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"]

# Timing in seconds. On the schematic the bias is within 0.2 mV of its final
# value 32 ns after the supply ramp starts (ss, -20 C), so enable waits 40 ns.
# Larger starving devices or more bias decoupling settle later, and BIAS_WAIT must then grow.
RAMP = 10e-9
BIAS_WAIT = 40e-9
ENABLE = BIAS_WAIT
ENABLE_TO_LAUNCH = 1e-9
LAUNCH = ENABLE + ENABLE_TO_LAUNCH
EDGE = 50e-12

# The tolerances alone set the time step. ngspice caps every step at the print
# step unless nostepsizelimit is set, so the deck sets it.
RELTOL = 5e-7
MAX_STEP = None
PRINT_STEP = 1e-9

# The run stops once the slow ring has passed its last measured edge. Its first
# lap sets that time, with this margin. A ring slower than STAGE_LIMIT per stage
# (or a dead one) stops at the first-lap deadline and fails there.
STOP_MARGIN = 1.1
STOP_EXTRA = 2e-9
STAGE_LIMIT = 10e-9
BIAS_NETS = ("vbn", "vbp")


class BenchError(Exception):
    """A testbench that cannot be set up."""


def settings():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise BenchError(f"environment lacks {', '.join(missing)}")
    values = {name: os.environ[name] for name in ENVIRONMENT}
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        values[name] = Path(values[name]).resolve()
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not values[name].is_file():
            raise BenchError(f"{name}: no file {values[name]}")
    # signoff leaves the seed empty outside mismatch rows, and its header then
    # fixes the seed itself
    seed = os.environ.get("SIGNOFF_SEED", "")
    try:
        values["SIGNOFF_VDD"] = float(values["SIGNOFF_VDD"])
        values["SIGNOFF_SEED"] = int(seed) if seed.strip() else None
    except ValueError as error:
        raise BenchError(f"unreadable supply or seed ({error})") from None
    return values


def subckt_ports(netlist, cell=CELL):
    """Port list of a subcircuit, continuation lines included."""
    lines = Path(netlist).read_text(errors="replace").splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            ports = words[2:]
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [port.lower() for port in ports if "=" not in port]
    raise BenchError(f"{netlist}: no .subckt {cell}")


def check_ports(netlist):
    ports = subckt_ports(netlist)
    if ports != PORTS:
        raise BenchError(f"{netlist}: ports of {CELL} are {' '.join(ports)}, "
                         f"expected {' '.join(PORTS)}")


def deck(header, netlist, vdd, reltol=RELTOL, max_step=MAX_STEP, laps=edges.LAPS, title="conversion"):
    """The transient deck: supply ramp, bias wait, enable, both rings launched together."""
    half = vdd / 2
    taps = " ".join(PORTS[3:-2])
    stages = laps * edges.TAPS + 1
    deadline = LAUNCH + (edges.TAPS + 1) * STAGE_LIMIT
    limit = LAUNCH + stages * STAGE_LIMIT
    span = stages / edges.TAPS * STOP_MARGIN
    probes = " ".join(f"v(xdut.{net})" for net in BIAS_NETS)
    if max_step is None:
        step_lines = ["set nostepsizelimit"]
        analysis = f"tran {PRINT_STEP:g} {limit:g}"
    else:
        step_lines = []
        analysis = f"tran {max_step:g} {limit:g} 0 {max_step:g}"

    measures = []
    for ring, tap, lap in edges.edge_keys(laps):
        direction, count = edges.crossing(lap)
        measures.append(f"meas tran {edges.edge_name(ring, tap, lap)} "
                        f"when v(tap_{ring}{tap})={half:g} {direction}={count} td={LAUNCH:g}")
    last = edges.edge_name("s", 0, laps)
    for net in BIAS_NETS:
        for kind in ("max", "min"):
            measures.append(f"meas tran {net}_{kind} {kind} v(xdut.{net}) from={LAUNCH:g} to=$&{last}")

    return "\n".join([
        f"* {CELL} {title}",
        f".include {header}",
        f".include {netlist}",
        "",
        "* reltol sets the accuracy of the edge times. Ten times tighter must move delta",
        "* by less than 0.2 ps.",
        f".option reltol={reltol:g}",
        "* KLU runs the extracted netlist several times faster than the default solver. The kit's",
        "* .spiceinit warns that it does not suit every simulation; on the schematic at tt, 27 C",
        "* it gave the same lsb_ps, tau_s_ns and current_ma to four decimals.",
        ".option klu",
        "",
        f"vdd vdda 0 pwl(0 0 {RAMP:g} {vdd:g})",
        f"venable enable 0 pwl(0 0 {ENABLE:g} 0 {ENABLE + EDGE:g} {vdd:g})",
        f"vstart start 0 pwl(0 0 {LAUNCH:g} 0 {LAUNCH + EDGE:g} {vdd:g})",
        f"vstop stop 0 pwl(0 0 {LAUNCH:g} 0 {LAUNCH + EDGE:g} {vdd:g})",
        f"xdut start stop enable {taps} vdda 0 {CELL}",
        "",
        ".control",
        "set num_threads=1",
        *step_lines,
        f"save {taps} {probes} vdd#branch",
        "",
        "* run to the end of the first lap, then on to the last edge",
        f"stop when v(tap_s7) > {half:g} when time > {LAUNCH:g}",
        f"stop when time > {deadline:g}",
        analysis,
        "let first_lap = 0",
        f"meas tran first_lap when v(tap_s7)={half:g} rise=1 td={LAUNCH:g}",
        "if first_lap > 0",
        f"  let stop_time = {LAUNCH:g} + (first_lap - {LAUNCH:g}) * {span:g} + {STOP_EXTRA:g}",
        "  delete all",
        "  stop when time > $&stop_time",
        "  resume",
        "end",
        "rusage tranpoints accept rejected traniter",
        "",
        *measures,
        f"meas tran supply avg i(vdd) from={LAUNCH:g} to=$&{last}",
        "let supply_current = -supply",
        "print supply_current",
        ".endc",
        ".end",
        "",
    ])


def convert(values, run_dir, reltol=RELTOL, max_step=MAX_STEP):
    """Run the conversion deck once and return its log."""
    check_ports(values["SIGNOFF_NETLIST"])
    text = deck(values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_VDD"], reltol, max_step)
    return run_deck(text, run_dir)


def run_deck(text, run_dir, name="conversion"):
    """Run a deck in its folder and return the log."""
    # Run from the run folder, because spicelib writes its console log
    # relative to the working directory.
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    home = Path.cwd()
    os.chdir(run_dir)
    try:
        return spice.run(text, run_dir, name=name)
    finally:
        os.chdir(home)


def results(log, source="log"):
    """Conversion figures of a log."""
    result = edges.figures(edges.read_edges(log, source))
    result["current_ma"] = current_ma(log, source)
    result.update(excursions_mv(log, source))
    return result


def excursions_mv(log, source="log"):
    """Largest minus smallest value of each bias net between the launch and the last edge."""
    names = [f"{net}_{kind}" for net in BIAS_NETS for kind in ("max", "min")]
    values = edges.read_values(log, names, source)
    excursions = {}
    for net in BIAS_NETS:
        span = values[f"{net}_max"] - values[f"{net}_min"]
        if span < 0:
            raise BenchError(f"{source}: {net} has its maximum below its minimum")
        excursions[f"{net}_excursion_mv"] = span * 1e3
    return excursions


def current_ma(log, source="log"):
    """Mean supply current while converting, from the printed supply_current."""
    current = edges.read_values(log, ["supply_current"], source)["supply_current"]
    if current <= 0:
        raise BenchError(f"{source}: supply current {current:g} A is not drawn from vdd")
    return current * 1e3


def main():
    try:
        values = settings()
        run_dir = values["SIGNOFF_DIR"] / "conversion"
        print(f"conversion: {values['SIGNOFF_CORNER']} at {values['SIGNOFF_TEMP']} C, "
              f"running in {run_dir}", file=sys.stderr)
        log = convert(values, run_dir)
        result = results(log, f"{run_dir}/conversion.log")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"conversion: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    except (BenchError, spice.SimulationError, edges.EdgeError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1

    order = ["lsb_ps", "full_scale_ns", "current_ma",
             *[f"delta_tap{tap}_ps" for tap in range(edges.TAPS)],
             "delta_even_ps", "delta_odd_ps", "even_odd_ps", "tap_spread_ps",
             "tau_s_ns", "tau_f_ns", "vbn_excursion_mv", "vbp_excursion_mv"]
    for name in order:
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
