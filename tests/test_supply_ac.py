import re
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import supply_ac  # noqa: E402
from avelo_vernier import spice  # noqa: E402

SCRIPT = ROOT / "benches" / "supply_ac.py"

# ngspice lines as the two decks print them at tt, 27 C
AC_LOG = {
    "gm_n": 9.883594e-04, "id_n": 7.966065e-05, "gm_p": 5.606263e-04, "id_p": 6.559930e-05,
    "vbn_re_low": 5.827592e-02, "vbn_im_low": -6.81439e-07,
    "vbn_re_ripple": 5.293856e-02, "vbn_im_ripple": -1.134785e-02,
    "vsgp_re_low": 8.092288e-02, "vsgp_im_low": -8.63824e-07,
    "vsgp_re_ripple": 7.414837e-02, "vsgp_im_ripple": -1.445853e-02,
}
SLOPE_LOG = {
    "vdda_low": 1.14, "vbn_low": 4.229763e-01, "vsgp_low": 5.876343e-01,
    "vdda_high": 1.26, "vbn_high": 4.299802e-01, "vsgp_high": 5.973596e-01,
}


def log_text(values):
    return "\n".join(f"{name}            =  {value:e}" for name, value in values.items()) + "\n"


def printed_text(**changes):
    values = {name: 0.01 * (index + 1) for index, name in enumerate(supply_ac.PRINTED)}
    lines = [f"{name} = {values[name]:.6g}" for name in supply_ac.PRINTED]
    for name, value in changes.items():
        lines = [line for line in lines if not line.startswith(f"{name} =")]
        if value is not None:
            lines.append(f"{name} = {value}")
    return "\n".join(lines) + "\n"


def result(vbn_gain, vbn_slope, vsgp_gain=0.081, vsgp_slope=0.081):
    return {"vbn_dc_real": vbn_gain, "vbn_dc_slope": vbn_slope,
            "vsgp_dc_real": vsgp_gain, "vsgp_dc_slope": vsgp_slope}


def cell_block(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends$", text, re.MULTILINE | re.DOTALL)
    assert match, f"no .subckt {cell} in the netlist"
    return match


def edited(text, cell, change):
    match = cell_block(text, cell)
    return text[:match.start()] + change(match.group(0)) + text[match.end():]


# Decks

def test_ac_deck_holds_one_thread_and_the_ac_source(core_netlist):
    print("checking the AC deck")
    devices = supply_ac.starving_devices(core_netlist.read_text())
    lines = supply_ac.ac_deck(core_netlist, "tt", devices).splitlines()
    assert lines.count("set num_threads=1") == 1
    assert "vdd vdda 0 dc 1.2 ac 1" in lines
    assert "ac dec 20 1k 1g" in lines
    assert lines.index("op") < lines.index("ac dec 20 1k 1g")
    for source in ("venable enable 0 0", "vstart start 0 0", "vstop stop 0 0"):
        assert source in lines
    for line in spice.corner_lines("tt", "typ"):
        assert line in lines
    assert ".temp 27" in lines


def test_slope_deck_steps_the_supply_without_ac(core_netlist):
    print("checking the slope deck")
    lines = supply_ac.slope_deck(core_netlist, "tt").splitlines()
    assert lines.count("set num_threads=1") == 1
    assert "vdd vdda 0 dc 1.2" in lines
    assert not any(line.startswith("ac ") or " ac " in line for line in lines)
    assert lines.index("alter vdd dc=1.14") < lines.index("alter vdd dc=1.26")


def test_unknown_corner_is_refused(core_netlist):
    with pytest.raises(supply_ac.BenchError, match="nokit"):
        supply_ac.slope_deck(core_netlist, "nokit")


# Starving devices

def test_starving_devices_are_those_of_the_first_slow_cell(core_netlist):
    devices = supply_ac.starving_devices(core_netlist.read_text())
    print("starving devices:", {kind: device.path for kind, device in devices.items()})
    assert devices["n"].path == "xring_s.xc0.XMNS"
    assert devices["p"].path == "xring_s.xc0.XMPS"
    assert devices["n"].pins["g"] == "vbn" and devices["p"].pins["g"] == "vbp"


def test_missing_starving_device_fails(core_netlist):
    print("removing XMNS from vdl_cell_s")
    text = edited(core_netlist.read_text(), "vdl_cell_s",
                  lambda block: re.sub(r"^XMNS .*\n", "", block, flags=re.MULTILINE))
    with pytest.raises(supply_ac.BenchError, match="found none"):
        supply_ac.starving_devices(text)


def test_second_starving_device_fails(core_netlist):
    print("adding a second starving PMOS to vdl_cell_s")
    text = edited(core_netlist.read_text(), "vdl_cell_s",
                  lambda block: re.sub(r"^(XMPS )(.*)$", r"\1\2\nXMPS2 \2", block, flags=re.MULTILINE))
    with pytest.raises(supply_ac.BenchError, match="XMPS2"):
        supply_ac.starving_devices(text)


# Figures from the ngspice logs

def test_figures_from_the_logs():
    figures = supply_ac.figures(log_text(AC_LOG), log_text(SLOPE_LOG))
    assert figures["gm_id_n"] == pytest.approx(12.407, abs=1e-3)
    assert figures["vbn_dc_slope"] == pytest.approx(0.058366, abs=1e-6)
    assert figures["s_n_20meg"] == pytest.approx(12.407 * 1.2 * 0.052939, rel=1e-4)
    assert figures["vsgp_20meg_phase_deg"] == pytest.approx(-11.03, abs=0.01)


@pytest.mark.parametrize("name", ["vbn_re_ripple", "gm_p", "vbn_high"])
def test_missing_ngspice_value_fails(name):
    ac = {key: value for key, value in AC_LOG.items() if key != name}
    slope = {key: value for key, value in SLOPE_LOG.items() if key != name}
    with pytest.raises(spice.SimulationError, match=f"no value for {name}"):
        supply_ac.figures(log_text(ac), log_text(slope))


def test_garbled_ngspice_value_fails():
    text = log_text(AC_LOG).replace("5.293856e-02", "5.29x856e-02")
    with pytest.raises(spice.SimulationError, match="vbn_re_ripple"):
        supply_ac.figures(text, log_text(SLOPE_LOG))


def test_supply_step_not_applied_fails():
    slope = dict(SLOPE_LOG, vdda_high=1.14)
    with pytest.raises(supply_ac.BenchError, match="supply moved"):
        supply_ac.figures(log_text(AC_LOG), log_text(slope))


@pytest.mark.parametrize("kind", ["n", "p"])
def test_starving_copy_without_current_fails(kind):
    ac = dict(AC_LOG, **{f"id_{kind}": 1e-12})
    with pytest.raises(supply_ac.BenchError, match=f"starving copy {kind}"):
        supply_ac.figures(log_text(ac), log_text(SLOPE_LOG))


# Reader of the printed lines

def test_reader_takes_every_line():
    figures = supply_ac.read_printed(printed_text())
    assert set(figures) == set(supply_ac.PRINTED)


@pytest.mark.parametrize("name", ["vbn_20meg_gain", "s_p_20meg", "vsgp_dc_slope"])
def test_reader_fails_on_a_missing_line(name):
    with pytest.raises(supply_ac.BenchError, match=f"no value for {name}"):
        supply_ac.read_printed(printed_text(**{name: None}))


@pytest.mark.parametrize("garbled", ["0.05x4", "nan", "", "0.054 V"])
def test_reader_fails_on_a_garbled_number(garbled):
    with pytest.raises(supply_ac.BenchError, match="s_n_dc"):
        supply_ac.read_printed(printed_text(s_n_dc=garbled))


def test_reader_fails_on_an_infinite_number():
    with pytest.raises(supply_ac.BenchError, match="not finite"):
        supply_ac.read_printed(printed_text(gm_id_p="1e999"))


def test_reader_fails_on_a_repeated_line():
    with pytest.raises(supply_ac.BenchError, match="twice"):
        supply_ac.read_printed(printed_text() + "vbn_dc_gain = 0.5\n")


# Cross-check of the 1 kHz gains against the DC slopes

@pytest.mark.parametrize("gain", [0.0584 * 2, 0.0584 / 2, -0.0584])
def test_cross_check_catches_factor_two_and_sign(gain):
    print(f"gain {gain:.4f} against slope 0.0584")
    failures = supply_ac.cross_check(result(gain, 0.0584))
    assert len(failures) == 1 and failures[0].startswith("vbn:")


@pytest.mark.parametrize("scale", [1.099, 0.901])
def test_cross_check_passes_just_inside(scale):
    assert supply_ac.cross_check(result(0.0584 * scale, 0.0584)) == []


@pytest.mark.parametrize("scale", [1.101, 0.899])
def test_cross_check_fails_just_outside(scale):
    assert len(supply_ac.cross_check(result(0.0584 * scale, 0.0584))) == 1


@pytest.mark.parametrize("gain, passed", [(0.0059, True), (-0.0039, True), (0.0061, False), (-0.0041, False)])
def test_cross_check_absolute_bound_for_a_tiny_slope(gain, passed):
    assert (supply_ac.cross_check(result(gain, 0.001)) == []) is passed


def test_cross_check_names_the_line_in_both_orders():
    failures = supply_ac.cross_check(result(0.0584, 0.0584, vsgp_gain=-0.081))
    assert len(failures) == 1 and failures[0].startswith("vsgp:")
    failures = supply_ac.cross_check(result(-0.0584, 0.0584, vsgp_gain=0.081))
    assert len(failures) == 1 and failures[0].startswith("vbn:")


# Runs of the script

def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                          capture_output=True, text=True, timeout=600)


def test_real_run(core_netlist, tmp_path):
    print(f"running {SCRIPT.name} on {core_netlist}")
    start = time.monotonic()
    completed = run_script("--netlist", core_netlist, "--work", tmp_path / "work")
    seconds = time.monotonic() - start
    print(completed.stderr)
    assert completed.returncode == 0, completed.stderr

    figures = supply_ac.read_printed(completed.stdout, "script output")
    for name in supply_ac.PRINTED:
        print(f"{name} = {figures[name]:.6g}")
    print(f"run took {seconds:.1f} s")
    assert supply_ac.cross_check(figures) == []
    for line in supply_ac.LINES:
        assert 0 < figures[f"{line}_20meg_gain"] < 1
        assert figures[f"{line}_dc_gain"] == pytest.approx(abs(figures[f"{line}_dc_real"]), rel=1e-3)
    assert figures["gm_id_n"] > 1 and figures["gm_id_p"] > 1


def test_missing_netlist_exits_non_zero(tmp_path):
    completed = run_script("--netlist", tmp_path / "none.spice", "--work", tmp_path / "work")
    print(completed.stderr)
    assert completed.returncode != 0
    assert "no netlist" in completed.stderr and completed.stdout == ""


def test_unknown_corner_exits_non_zero(core_netlist, tmp_path):
    completed = run_script("--netlist", core_netlist, "--corner", "nokit", "--work", tmp_path / "work")
    print(completed.stderr)
    assert completed.returncode != 0
    assert "nokit" in completed.stderr and completed.stdout == ""


def test_failed_run_exits_non_zero(core_netlist, tmp_path):
    print("giving the bias resistor a length ngspice cannot evaluate")
    text = edited(core_netlist.read_text(), "vdl_bias",
                  lambda block: re.sub(r"^(XR1 .*?) l=\S+", r"\1 l=nokit_length", block, flags=re.MULTILINE))
    assert "l=nokit_length" in text
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    completed = run_script("--netlist", broken, "--work", tmp_path / "work")
    print(completed.stderr[-400:])
    assert completed.returncode != 0
    assert "ngspice" in completed.stderr and completed.stdout == ""
