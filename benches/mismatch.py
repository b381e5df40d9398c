#!/usr/bin/env python3
"""Mismatch testbench of the converter core."""

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from avelo_vernier import edges, race, spice  # noqa: E402
import conversion  # noqa: E402

# One lap of each polarity, and tap 0 of the next lap for the even one
LAPS = 2
NAME = "mismatch"


def deck(header, netlist, vdd):
    """The conversion deck over two laps. The seed comes from the header alone."""
    return conversion.deck(header, netlist, vdd, laps=LAPS, title=NAME)


def figures(log, source="log"):
    """LSB, polarity widths, per-lap DNL and INL and per-tap widths of one sample."""
    widths = edges.code_widths(edges.read_edges(log, source, LAPS), LAPS)
    keys = sorted(widths, key=lambda key: key[0] * edges.TAPS + key[1])
    try:
        line = race.linearity([widths[key] for key in keys], first_code=1, cells=edges.TAPS)
    except race.RaceError as error:
        raise edges.EdgeError(f"{source}: {error}") from None

    # split the codes by the polarity of their lap
    even = np.array([lap % 2 == 0 for lap, _ in keys])
    result = {
        "lsb_ps": line["lsb"] * 1e12,
        "delta_even_ps": line["delta_even"] * 1e12,
        "delta_odd_ps": line["delta_odd"] * 1e12,
    }
    for polarity, codes in (("even", even), ("odd", ~even)):
        result[f"dnl_{polarity}_lsb"] = float(np.max(np.abs(line["dnl"][codes])))
        result[f"inl_{polarity}_lsb"] = float(np.max(np.abs(line["inl"][codes])))
    result.update(conversion.excursions_mv(log, source))

    # name each width by its tap and polarity
    for (lap, tap), width in widths.items():
        polarity = "even" if lap % 2 == 0 else "odd"
        result[f"delta_{polarity}_tap{tap}_ps"] = width * 1e12
    return result


def order():
    names = ["lsb_ps", "delta_even_ps", "delta_odd_ps",
             "dnl_even_lsb", "inl_even_lsb", "dnl_odd_lsb", "inl_odd_lsb",
             "vbn_excursion_mv", "vbp_excursion_mv"]
    for polarity in ("even", "odd"):
        names += [f"delta_{polarity}_tap{tap}_ps" for tap in range(edges.TAPS)]
    return names


def main():
    try:
        values = conversion.settings()
        run_dir = values["SIGNOFF_DIR"] / NAME
        seed = values["SIGNOFF_SEED"]
        print(f"{NAME}: {values['SIGNOFF_CORNER']} at {values['SIGNOFF_TEMP']} C, "
              f"sample {seed if seed is not None else 'none (no seed given)'}, running in {run_dir}",
              file=sys.stderr)
        conversion.check_ports(values["SIGNOFF_NETLIST"])
        text = deck(values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], values["SIGNOFF_VDD"])
        log = conversion.run_deck(text, run_dir, NAME)
        result = figures(log, f"{run_dir}/{NAME}.log")
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"{NAME}: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s", file=sys.stderr)
    except (conversion.BenchError, spice.SimulationError, edges.EdgeError, OSError) as error:
        print(f"{NAME}: {error}", file=sys.stderr)
        return 1

    for name in order():
        print(f"{name} = {result[name]:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
