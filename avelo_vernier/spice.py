"""ngspice runs through spicelib, one folder and one thread a run."""

import os
import re
import shutil
import subprocess
from pathlib import Path

from spicelib.simulators.ngspice_simulator import NGspiceSimulator

KIT = "ihp-sg13g2"
# A guard against a hung run only; no figure depends on it.
HANG_GUARD_S = 3600

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*({NUMBER})\s*$")


class SimulationError(Exception):
    """An ngspice run that failed, or printed no usable result."""


def pdk_root(kit=KIT):
    """The folder that PDK_ROOT names, once it is known to hold the kit."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds the "
                              f"{KIT} kit")
    if not Path(root, kit).is_dir():
        raise SimulationError(f"PDK_ROOT ({root}) holds no kit named {kit}")
    return Path(root)


def model_lib(name):
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models" / name


def corner_lines(process="tt", res="typ", mismatch=False):
    """The kit's .lib lines for the low-voltage MOS and the rppd resistor."""
    suffix = "_mismatch" if mismatch else ""
    return [
        f".lib {model_lib('cornerMOSlv.lib')} mos_{process}{suffix}",
        f".lib {model_lib('cornerRES.lib')} res_{res}{suffix}",
    ]


def run(deck, run_dir, name="run"):
    """Run one deck in its own folder and return the log text.

    The deck must set one thread in its control block. A non-zero exit, an
    ngspice error line or a missing log raises SimulationError.
    """
    if not re.search(r"^\s*set\s+num_threads\s*=\s*1\s*$", deck, re.MULTILINE):
        raise SimulationError("deck does not set num_threads=1")
    kit_init = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_init, run_dir / ".spiceinit")
    netlist = run_dir / f"{name}.cir"
    netlist.write_text(deck)

    os.environ["PDK"] = KIT
    NGspiceSimulator.set_compatibility_mode(None)
    try:
        # an absolute path keeps the console log in the run folder too
        code = NGspiceSimulator.run(netlist, cwd=run_dir, timeout=HANG_GUARD_S, exe_log=True)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{netlist}: ngspice hung past the guard") from None

    log = run_dir / f"{name}.log"
    if not log.exists():
        raise SimulationError(f"{netlist}: ngspice wrote no log (exit {code})")
    text = log.read_text(errors="replace")
    console = run_dir / f"{name}.exe.log"
    console_text = console.read_text(errors="replace") if console.exists() else ""
    if code != 0:
        raise SimulationError(f"{netlist}: ngspice exit {code}\n{tail(text + console_text)}")
    for line in (text + "\n" + console_text).splitlines():
        low = line.lower()
        if low.startswith("error") or "fatal error" in low or "simulation(s) aborted" in low:
            raise SimulationError(f"{netlist}: {line.strip()}")
    return text


def tail(text, lines=20):
    return "\n".join(text.splitlines()[-lines:])


def figures(text, names, source="log"):
    """Pick "name = number" lines; a missing, repeated or unparsed name raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            key = match.group(1)
            if key in names:
                if key in found:
                    raise SimulationError(f"{source}: {key} printed twice")
                found[key] = float(match.group(2))
        else:
            stripped = line.strip()
            for key in names:
                if re.match(rf"^{re.escape(key)}\s*=", stripped):
                    raise SimulationError(f"{source}: unparsed line for {key}: {stripped}")
    missing = [key for key in names if key not in found]
    if missing:
        raise SimulationError(f"{source}: no value for {', '.join(missing)}")
    return found
