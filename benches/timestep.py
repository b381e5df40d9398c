#!/usr/bin/env python3
"""Time-step check of the conversion testbench."""

import argparse
import hashlib
import re
import shlex
import subprocess
import sys
import textwrap
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from avelo_vernier import edges, sizing_file, spice  # noqa: E402
import conversion  # noqa: E402

BAR_PS = 0.2
COMPARED = ("lsb_ps", "delta_even_ps", "delta_odd_ps")
PROCESS, RES, TEMP, VDD = "tt", "typ", 27, 1.2
COUNTS = {"points": "Transient timepoints", "accepted": "Accepted timepoints",
          "rejected": "Rejected timepoints"}


def tightened(reltol=conversion.RELTOL, max_step=conversion.MAX_STEP):
    """The testbench's accuracy setting, then the same with reltol tenfold and any maximum step halved."""
    return [("chosen", reltol, max_step),
            ("tightened", reltol / 10, None if max_step is None else max_step / 2)]


def describe(reltol, max_step):
    step = "no maximum step" if max_step is None else f"maximum step {max_step * 1e12:g} ps"
    return f"reltol {reltol:g}, {step}"


def run_cost(log, source="log"):
    """ngspice's analysis time in s and its time-point counts, from the log."""
    cpu = re.search(r"Total analysis time \(seconds\) = ([\d.]+)", log)
    if not cpu:
        raise spice.SimulationError(f"{source}: no analysis time in the log")
    cost = {"cpu_s": float(cpu.group(1))}
    for key, label in COUNTS.items():
        found = re.findall(rf"^\s*{label} = (\d+)\s*$", log, re.MULTILINE)
        cost[key] = int(found[-1]) if found else None
    return cost


def run(values, setting):
    label, reltol, max_step = setting
    run_dir = values["SIGNOFF_DIR"] / label
    log = conversion.convert(values, run_dir, reltol=reltol, max_step=max_step)
    source = f"{run_dir}/conversion.log"
    return conversion.results(log, source), run_cost(log, source)


def shown(path):
    try:
        return path.relative_to(ROOT)
    except ValueError:
        return path


def commit():
    """HEAD's short hash, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown (not a git work tree)"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True)
    return head.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def report(path, command, netlist, header, about, settings, results, revision=None):
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:16]
    (chosen, _), (fine, _) = results
    checks = {name: edges.step_check(chosen[name], fine[name], BAR_PS) for name in COMPARED}
    moved = {name: check[0] for name, check in checks.items()}
    worst = max(moved, key=moved.get)
    passed = all(check[1] for check in checks.values())

    def count(value):
        return "" if value is None else str(value)

    rows = [("reltol", "maximum step", "lsb_ps", "delta_even_ps", "delta_odd_ps", "tau_s_ns",
             "CPU s", "core-min", "time points", "rejected")]
    for (_, reltol, max_step), (result, cost) in zip(settings, results):
        step = "none" if max_step is None else f"{max_step * 1e12:g} ps"
        rows.append((f"{reltol:g}", step, *(f"{result[name]:.3f}" for name in COMPARED),
                     f"{result['tau_s_ns']:.4f}", f"{cost['cpu_s']:.0f}", f"{cost['cpu_s'] / 60:.1f}",
                     count(cost["points"]), count(cost["rejected"])))
    rows.append(("moved", "", *(f"{moved[name]:.3f}" for name in COMPARED), "", "", "", "", ""))
    widths = [max(len(row[column]) for row in rows) for column in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    table = [rule, "  ".join(cell.ljust(width) for cell, width in zip(rows[0], widths)), rule]
    table += ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows[1:]]
    table.append(rule)

    verdict = "within" if passed else "above"
    if about:
        source = f"The netlist was ``{shown(netlist)}`` ({about}, SHA-256 prefix ``{digest}``)."
    else:
        source = f"The netlist was ``{shown(netlist)}`` (SHA-256 prefix ``{digest}``)."
    if header is None:
        source += (f" The model header held the kit's typical corner (mos_{PROCESS}, res_{RES})"
                   f" and .temp {TEMP}.")
    else:
        source += f" The model header was ``{shown(header)}``."
    source += " Rerun the command whenever the netlist changes."

    def paragraph(words):
        return textwrap.fill(words, width=80, break_on_hyphens=False, break_long_words=False)

    text = "\n".join([
        "Time step of the conversion testbench",
        "=====================================",
        "",
        paragraph("The conversion testbench reads every tap edge by linear interpolation between "
                  "time points, so the LSB it reports must not depend on how ngspice chooses its steps. "
                  f"The testbench sets its accuracy by tolerances ({describe(*settings[0][1:])}). "
                  "Tightening reltol tenfold, and halving any maximum step, "
                  f"must move the LSB and both polarity deltas by less than {BAR_PS} ps."),
        "",
        "Result",
        "------",
        "",
        paragraph(f"At the typical corner (mos_{PROCESS}, res_{RES}, {TEMP} C, {VDD} V) the largest "
                  f"movement is {moved[worst]:.3f} ps ({worst}), which is {verdict} the {BAR_PS} ps bar. "
                  "CPU s is the analysis time that ngspice reports for the whole run, and core-min "
                  "the same in minutes of one core. Time points counts every step that ngspice tried, "
                  "rejected ones included."),
        "",
        *table,
        "",
        "Source of the numbers",
        "---------------------",
        "",
        f"The numbers above were written by this command, run from the project's root at commit "
        f"{revision or commit()}::",
        "",
        f"    {command}",
        "",
        paragraph(source),
        "",
    ])
    sizing_file.write_atomic(path, text)
    return moved[worst], passed


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default="build/xschem/vernier_core.spice",
                        help="netlist holding .subckt vernier_core")
    parser.add_argument("--header", help="model header to include (default: the typical corner)")
    parser.add_argument("--work", default="build/timestep", help="run folder")
    parser.add_argument("--out", default="doc/timestep.rst", help="report to write")
    parser.add_argument("--about", default="", help="where the netlist came from, for the report")
    args = parser.parse_args()
    command = "python3 benches/timestep.py " + " ".join(shlex.quote(word) for word in sys.argv[1:])

    # Take the commit before the runs, because they take the better part of an hour
    revision = commit()
    work = Path(args.work).resolve()
    netlist = Path(args.netlist).resolve()
    try:
        if not netlist.is_file():
            raise conversion.BenchError(f"no netlist {netlist}")
        work.mkdir(parents=True, exist_ok=True)
        header = Path(args.header).resolve() if args.header else None
        if header is None:
            used = work / "header.spice"
            used.write_text("\n".join(spice.corner_lines(PROCESS, RES) + [f".temp {TEMP}", ""]))
        elif header.is_file():
            used = header
        else:
            raise conversion.BenchError(f"no header {header}")
        values = {"SIGNOFF_DIR": work, "SIGNOFF_HEADER": used, "SIGNOFF_NETLIST": netlist,
                  "SIGNOFF_VDD": VDD, "SIGNOFF_SEED": None}

        # run both settings side by side
        settings = tightened()
        print(f"timestep: {netlist} at {'; '.join(describe(*setting[1:]) for setting in settings)}",
              file=sys.stderr)
        with ProcessPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(run, [values] * len(settings), settings))
        for (label, *_), (_, cost) in zip(settings, results):
            print(f"timestep: {label} took {cost['cpu_s']:.0f} s of CPU, {cost['points']} time points",
                  file=sys.stderr)
        moved, passed = report(Path(args.out), command, netlist, header, args.about, settings, results,
                               revision)
    except (conversion.BenchError, spice.SimulationError, edges.EdgeError, OSError) as error:
        print(f"timestep: {error}", file=sys.stderr)
        return 1

    print(f"timestep: delta moved {moved:.3f} ps, bar {BAR_PS} ps, wrote {args.out}", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
