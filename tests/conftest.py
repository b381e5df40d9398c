import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
if not os.environ.get("PDK_ROOT"):
    pytest.exit("PDK_ROOT is not set; point it at the folder that holds the ihp-sg13g2 kit", returncode=1)
os.environ["PDK"] = "ihp-sg13g2"
CASES = ROOT / "tests" / "cases"


@pytest.fixture(scope="session")
def core_netlist(tmp_path_factory):
    """Schematics written from the committed sizing file, netlisted by xschem."""
    from avelo_vernier import netlist, schematic

    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    folder = tmp_path_factory.mktemp("xschem")
    schematic.write(ROOT / "sizing" / "vernier_core.toml", folder)
    return netlist.write(folder / "vernier_core.sch", folder / "vernier_core.spice")


# Processes for the mismatch budget's differences; the result is the same for any count
BUDGET_JOBS = max(1, min(4, os.cpu_count() or 1))


@pytest.fixture(scope="session")
def committed_budget():
    """The tool's mismatch budget of the committed sizing at tt, 27 C, with its failing shares."""
    from avelo_vernier import mismatch
    from avelo_vernier.sizing_file import load

    return mismatch.predict(load(ROOT / "sizing" / "vernier_core.toml"), jobs=BUDGET_JOBS)
