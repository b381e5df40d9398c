"""SPICE netlists of the project's schematics, written by xschem."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

KIT_RC = "$env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc"
# A guard against a hung xschem only
HANG_GUARD_S = 300


class NetlistError(Exception):
    """xschem could not write a complete netlist."""


def check(text, top, source):
    """A netlist that lacks its top subcircuit, or names a missing symbol, is refused."""
    if "IS MISSING" in text:
        missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
        raise NetlistError(f"{source}: {missing[0]}")
    if not re.search(rf"^\.subckt\s+{re.escape(top)}\s", text, re.MULTILINE | re.IGNORECASE):
        raise NetlistError(f"{source}: no .subckt {top}")
    opened = len(re.findall(r"^\.subckt\s", text, re.MULTILINE | re.IGNORECASE))
    closed = len(re.findall(r"^\.ends\b", text, re.MULTILINE | re.IGNORECASE))
    if opened != closed:
        raise NetlistError(f"{source}: {opened} .subckt lines but {closed} .ends")
    called = set(re.findall(r"^x\S+[ \t].*[ \t](\S+)[ \t]*$", text, re.MULTILINE | re.IGNORECASE))
    defined = set(re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE))
    kit = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd"}
    undefined = sorted(name for name in called - defined - kit if "=" not in name)
    if undefined:
        raise NetlistError(f"{source}: subcircuits called but not defined: {', '.join(undefined)}")


def rc_text(folder):
    """The kit's set-up, then the schematic's own folder on the symbol path."""
    return (f"source {KIT_RC}\n"
            f"append XSCHEM_LIBRARY_PATH :{{{folder}}}\n"
            "set top_is_subckt 1\n")


def write(schematic, out):
    """Netlist a schematic with the symbols of its own folder, never the committed ones."""
    schematic = Path(schematic).resolve()
    out = Path(out).resolve()
    if not schematic.exists():
        raise NetlistError(f"{schematic}: schematic not found")
    out.parent.mkdir(parents=True, exist_ok=True)
    part = out.with_name(out.name + ".part")
    part.unlink(missing_ok=True)
    rc = out.with_name(out.stem + ".xschemrc")
    rc.write_text(rc_text(schematic.parent))
    home = Path(os.environ.get("HOME") or tempfile.gettempdir())
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    command = (f"set netlist_dir {{{part.parent}}}; xschem set netlist_name {{{part.name}}}; "
               "if {[xschem netlist] == 1} {exit 0} else {exit 3}")
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            ["xschem", "-s", "-x", "-q", "--rcfile", str(rc), "--tcl", "set undo_type memory",
             "--command", command, str(schematic)],
            stdin=subprocess.DEVNULL, capture_output=True, text=True, env=environment,
            timeout=HANG_GUARD_S, cwd=schematic.parent)
    except FileNotFoundError:
        raise NetlistError("xschem is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise NetlistError(f"{schematic}: xschem hung past the guard") from None
    if result.returncode != 0 or not part.exists():
        raise NetlistError(f"{schematic}: xschem exit {result.returncode}\n{result.stderr[-2000:]}")
    text = part.read_text()
    try:
        check(text, schematic.stem, schematic)
    except NetlistError:
        part.unlink()
        raise
    part.replace(out)
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avelo_vernier.netlist")
    parser.add_argument("schematic")
    parser.add_argument("out")
    args = parser.parse_args(argv)
    try:
        path = write(args.schematic, args.out)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    print(f"netlist: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
