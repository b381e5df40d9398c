import os
import subprocess

import pytest

from avelo_vernier import schematic, sizing_file, spice
from conftest import ROOT


def test_kit_on_this_machine_is_found():
    root = spice.pdk_root()
    print(f"PDK_ROOT {root}")
    assert (root / spice.KIT).is_dir()


def test_unknown_kit_fails_clearly():
    with pytest.raises(spice.SimulationError) as error:
        spice.pdk_root("nokit")
    print(error.value)
    assert "holds no kit named nokit" in str(error.value)
    with pytest.raises(sizing_file.SizingError) as error:
        schematic.kit_symbol_dir("nokit")
    print(error.value)
    assert "nokit" in str(error.value)


def test_unset_pdk_root_fails_clearly(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(spice.SimulationError) as error:
        spice.model_lib("cornerMOSlv.lib")
    assert "PDK_ROOT is not set" in str(error.value)
    with pytest.raises(sizing_file.SizingError) as error:
        schematic.kit_symbol_dir()
    assert "PDK_ROOT is not set" in str(error.value)


def test_pdk_root_without_the_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(spice.SimulationError) as error:
        spice.run("* empty\n.control\nset num_threads=1\n.endc\n.end\n", tmp_path / "run")
    print(error.value)
    assert str(tmp_path) in str(error.value) and spice.KIT in str(error.value)


def test_make_stops_without_pdk_root():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = subprocess.run(["make", "-n", "netlist"], cwd=ROOT, env=environment, capture_output=True, text=True)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "PDK_ROOT is not set" in result.stderr
