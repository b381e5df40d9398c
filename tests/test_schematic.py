import subprocess
import sys

import pytest

from avelo_vernier import schematic, sizing, sizing_file
from conftest import CASES, ROOT

SIZING = ROOT / "sizing" / "vernier_core.toml"


def run_writer(sizing, out):
    return subprocess.run([sys.executable, "-m", "avelo_vernier.schematic", "--sizing", str(sizing),
                           "--out", str(out)], capture_output=True, text=True, cwd=ROOT)


def test_committed_schematics_are_current(tmp_path):
    print("writing schematics from the committed sizing file")
    names = schematic.write(SIZING, tmp_path)
    for name in names:
        assert (ROOT / "xschem" / name).read_text() == (tmp_path / name).read_text(), name


@pytest.mark.parametrize("case, file_word, key", [
    ("no_such_sizing.toml", "no_such_sizing.toml", "not found"),
    ("sizing_missing_key.toml", "sizing_missing_key.toml", "cell.rest_n"),
    ("sizing_garbled_value.toml", "sizing_garbled_value.toml", "fast.starve_n.w"),
])
def test_bad_sizing_stops_schematic_writer(tmp_path, case, file_word, key):
    out = tmp_path / "out"
    result = run_writer(CASES / case, out)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert file_word in result.stderr and key in result.stderr
    assert not out.exists() or not any(out.iterdir())


def test_rings_differ_only_in_starving_devices():
    slow = (ROOT / "xschem" / "vdl_cell_s.sch").read_text().splitlines()
    fast = (ROOT / "xschem" / "vdl_cell_f.sch").read_text().splitlines()
    changed = [(a, b) for a, b in zip(slow, fast) if a != b]
    assert len(slow) == len(fast)
    assert changed, "the two cells are identical"
    for a, b in changed:
        assert "name=MNS " in a or "name=MPS " in a, a
        assert a.split("name=")[1].split()[0] == b.split("name=")[1].split()[0]


def test_ring_ratio_equal_in_nmos_and_pmos():
    sizes = sizing_file.load(SIZING)
    for device in ("starve_n", "starve_p"):
        print(f"{device}: ratio {sizes['fast'][device]['w'] / sizes['slow'][device]['w']:.5f}")
    assert sizing.ratio_problems(sizes) == []


def ratio_step(sizes):
    return sizing_file.GRID / min(sizes["slow"]["starve_n"]["w"], sizes["slow"]["starve_p"]["w"])


@pytest.mark.parametrize("wider", ["starve_n", "starve_p"])
@pytest.mark.parametrize("steps, met", [(0.99, True), (1.01, False)])
def test_ring_ratios_one_step_apart(wider, steps, met):
    sizes = sizing_file.load(SIZING)
    other = "starve_p" if wider == "starve_n" else "starve_n"
    ratio = sizes["fast"][other]["w"] / sizes["slow"][other]["w"]
    sizes["fast"][wider]["w"] = sizes["slow"][wider]["w"] * (ratio + steps * ratio_step(sizes))
    problems = sizing.ratio_problems(sizes)
    print(f"{wider} ratio {steps} steps above the other: {problems}")
    if met:
        assert problems == []
    else:
        assert len(problems) == 1 and "more than one 5 nm step" in problems[0], problems


@pytest.mark.parametrize("device, key, value, word", [
    ("starve_n", "l", 0.35, "starve_n: l is 0.3 in the slow ring and 0.35 in the fast ring"),
    ("starve_p", "nf", 20, "starve_p: nf is 24 in the slow ring and 20 in the fast ring"),
    ("starve_n", "w", 9.5, "starve_n: the fast ring's width 9.5 is not wider"),
])
def test_ring_ratio_needs_alike_devices(device, key, value, word):
    sizes = sizing_file.load(SIZING)
    sizes["fast"][device][key] = value
    problems = sizing.ratio_problems(sizes)
    print(problems)
    assert any(word in problem for problem in problems), problems


def test_ring_ratio_without_a_device_fails():
    sizes = sizing_file.load(SIZING)
    del sizes["fast"]["starve_p"]
    problems = sizing.ratio_problems(sizes)
    print(problems)
    assert problems == ["starve_p: no width in both the slow and the fast ring"]


def test_sizing_loader_rejects_bad_values(tmp_path):
    text = SIZING.read_text()
    cases = {
        "nf": text.replace("nf = 4 }", "nf = 0 }", 1),
        "grid": text.replace("w = 1.0,", "w = 1.0013,", 1),
        "bool": text.replace("cells = 8", "cells = true"),
    }
    for name, variant in cases.items():
        assert variant != text, name
        path = tmp_path / f"{name}.toml"
        path.write_text(variant)
        with pytest.raises(sizing_file.SizingError) as error:
            sizing_file.load(path)
        print(error.value)
        assert str(path) in str(error.value)
