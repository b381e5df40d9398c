"""Shared-current cell model: stages, bias, edges, mismatch, and the tool against ngspice."""

import hashlib
import importlib.util
import math
import re
import shutil
import statistics
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest

from avelo_vernier import check_model, mismatch, netlist, schematic, shared, sizing_file, spice, spice_netlist
from avelo_vernier.delay import ModelError
from conftest import CASES, ROOT

RECORD = CASES / "shared_core_ngspice.toml"
BUDGET = ROOT / "sizing" / "shared_core.mismatch.md"
PREDICTED = ROOT / "sizing" / "shared_core.predicted.md"
VDD = 1.2


@pytest.fixture(scope="module")
def sizes():
    return shared.load()


@pytest.fixture(scope="module")
def record():
    return tomllib.loads(RECORD.read_text())


@pytest.fixture(scope="module")
def typical(sizes):
    print("test_shared: the tool's edges at tt, 27 C")
    return shared.figures(sizes)


def measured(record, corner="tt", temp=27.0):
    for point in record["point"]:
        if point["corner"] == corner and point["temp"] == temp:
            return point
    raise AssertionError(f"the record has no {corner}, {temp:g} C")


def budget_table(text):
    """Rows of the committed budget table, keyed by their first cell, in ps."""
    rows = {}
    for line in text.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) >= 2 and re.fullmatch(r"[0-9.]+( ps)?( over [0-9.]+ ps)?", cells[1]):
            rows[cells[0]] = [float(cell.split()[0]) for cell in cells[1:]]
    return rows


# Sizing file

def test_committed_sizing_is_its_writers_output(sizes):
    assert shared.DEFAULT.read_text() == shared.sizing_text(sizes)


def test_sizing_round_trips_through_its_writer(tmp_path, sizes):
    path = tmp_path / "shared.toml"
    path.write_text(shared.sizing_text(sizes))
    assert shared.load(path) == sizes


def test_missing_or_garbled_sizing_is_refused(tmp_path):
    text = shared.DEFAULT.read_text()
    missing = tmp_path / "missing.toml"
    missing.write_text(re.sub(r"(?m)^sense_p = .*\n", "", text))
    with pytest.raises(sizing_file.SizingError, match="cell.sense_p: missing"):
        shared.load(missing)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(text.replace("sense_p = { w = 40.0", "sense_p = { w = \"forty\""))
    with pytest.raises(sizing_file.SizingError, match="cell.sense_p.w"):
        shared.load(garbled)


# Devices and stages

def test_switch_current_changes_sign_with_its_terminals(sizes):
    switch = shared.Parts(sizes)("cell.switch_n")
    forward = float(shared.nmos_current(switch, VDD, 0.8, 0.5))
    assert forward > 0
    assert float(shared.nmos_current(switch, VDD, 0.5, 0.8)) == pytest.approx(-forward, rel=1e-12, abs=0)


def test_stack_table_follows_the_series_solution_and_passes_less_than_one_device(sizes):
    parts = shared.Parts(sizes)
    latch = parts("cell.latch_n")
    # The switching gate at 0.9 V, on the device at the output and then on the one at the rail
    at_output = shared.stack("n", latch, latch, VDD, held="rail")
    at_rail = shared.stack("n", latch, latch, VDD, held="output")
    direct = float(shared.series_nmos(latch, 0.9, latch, VDD, 0.6))
    assert at_output(0.9, 0.6) == pytest.approx(direct, rel=0.01, abs=0)
    assert at_rail(0.9, 0.6) == pytest.approx(float(shared.series_nmos(latch, VDD, latch, 0.9, 0.6)), rel=0.01, abs=0)
    # The device at the output has its source lifted, so the stack passes more with the rail device switching
    assert at_rail(0.9, 0.6) > at_output(0.9, 0.6)
    alone = float(shared.nmos_current(latch, 0.9, 0.6, 0.0))
    assert 0.3 * alone < direct < alone


def test_budget_moves_every_device_of_the_cell_on_its_own(sizes):
    from collections import Counter
    from avelo_vernier import circuit
    drawn = Counter(device.key for device in circuit.shared_cell(sizes).devices)
    listed = Counter(name.split("@")[0] for name in shared.CELL_DEVICES)
    assert listed == drawn
    assert len(set(shared.CELL_DEVICES)) == len(shared.CELL_DEVICES) == 36


def test_a_role_moves_only_its_own_device(sizes):
    parts = shared.Parts(sizes).mismatched("cell.inv_n@axb", 0.01, 1.0)
    assert parts("cell.inv_n", "axb").shift == 0.01
    assert parts("cell.inv_n", "inb").shift == 0.0 and parts("cell.inv_n").shift == 0.0


def test_ramp_crosses_half_the_supply_at_its_crossing_and_holds_the_rails():
    rising = shared.Ramp(1e-9, 100e-12, True, VDD)
    falling = shared.Ramp(1e-9, 100e-12, False, VDD)
    assert float(rising(1e-9)) == pytest.approx(0.6, rel=1e-12, abs=0)
    assert float(rising(0.0)) == 0.0 and float(rising(2e-9)) == VDD
    assert float(falling(0.0)) == VDD and float(falling(2e-9)) == 0.0
    assert rising.begin == pytest.approx(0.95e-9, rel=1e-12, abs=0)


def test_inverter_pair_against_ngspice(tmp_path, sizes):
    # tests/cases/shared_inverter.cir: a 1/2 um inverter driving a 4/8 um inverter that drives one switch
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    title, rest = (CASES / "shared_inverter.cir").read_text().split("\n", 1)
    deck = "\n".join([title, *spice.corner_lines("tt"), rest])
    log, error, _ = check_model.simulate((deck, tmp_path / "inverter"))
    assert error is None, error
    times = {name: float(re.search(rf"(?m)^{name}\s*=\s*(\S+)", log).group(1)) for name in ("tin", "t1", "t2")}
    first, second = times["t1"] - times["tin"], times["t2"] - times["t1"]
    print(f"test_shared: ngspice stage delays {first * 1e12:.1f} and {second * 1e12:.1f} ps")

    parts = shared.Parts(sizes)
    gate = lambda key: shared.mean_gate(parts(key), VDD)  # noqa: E731
    drain = lambda key: shared.junction(parts(key), VDD)  # noqa: E731
    middle = gate("cell.act_n") + gate("cell.act_p") + drain("cell.inv_n") + drain("cell.inv_p")
    last = gate("cell.switch_n") + drain("cell.act_n") + drain("cell.act_p")
    source = shared.Ramp(0.0, 60e-12, True, VDD)
    out1 = shared.inverter(parts, "cell.inv_n", "cell.inv_p", source, middle, VDD)
    out2 = shared.inverter(parts, "cell.act_n", "cell.act_p", out1, last, VDD)
    assert not out1.rising and out2.rising
    assert out1.crossing == pytest.approx(first, rel=0.15, abs=0)
    assert out2.crossing - out1.crossing == pytest.approx(second, rel=0.15, abs=0)


# Bias and ring

def test_cascode_line_sits_where_mirror_and_diode_agree(sizes):
    parts = shared.Parts(sizes)
    point = shared.operating_point(parts, VDD)
    vcn = point["vcn"]
    diode = float(parts("bias.cascode_diode_n").current(vcn, vcn))
    mirror = float(parts("bias.cascode_p").current(VDD - point["vbp"], VDD - vcn))
    assert diode == pytest.approx(mirror, rel=1e-3, abs=0)
    assert point["vbn"] < vcn < VDD


def test_wider_starving_device_gives_the_fast_ring_more_current(sizes):
    parts = shared.Parts(sizes)
    point = shared.operating_point(parts, VDD)
    slow, fast = (float(shared.Ring(parts, ring, point, VDD).current(0.5)) for ring in "sf")
    ratio = sizes["fast"]["starve_n"]["w"] / sizes["slow"]["starve_n"]["w"]
    assert fast / slow == pytest.approx(ratio, rel=0.003, abs=0)


# The tool against ngspice

def test_record_is_of_the_committed_sizing(record):
    assert record["sizing_sha256"] == hashlib.sha256(shared.DEFAULT.read_bytes()).hexdigest()


def test_tool_against_ngspice_at_tt(typical, record):
    found = measured(record)
    checks = {
        "tau_s": (typical["tau_s"] * 1e9, (found["tau_s_even_ns"] + found["tau_s_odd_ns"]) / 2, 0.10),
        "tau_f": (typical["tau_f"] * 1e9, (found["tau_f_even_ns"] + found["tau_f_odd_ns"]) / 2, 0.10),
        "lsb": (typical["lsb"] * 1e12, found["lsb_ps"], 0.15),
        "delta_even": (typical["widths"][shared.EVEN] * 1e12, found["delta_even_ps"], 0.15),
        "delta_odd": (typical["widths"][shared.ODD] * 1e12, found["delta_odd_ps"], 0.15),
        "current": (typical["current"] * 1e3, found["current_ma"], 0.10),
    }
    for name, (tool, simulated, bound) in checks.items():
        print(f"test_shared: {name} tool {tool:.4g}, ngspice {simulated:.4g}, ratio {tool / simulated:.3f}")
        assert tool == pytest.approx(simulated, rel=bound, abs=0), name


def test_committed_tables_are_the_tools(typical):
    text = PREDICTED.read_text()
    row = re.search(r"(?m)^\| tt \| 27 \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|", text)
    assert row, "no tt, 27 C row in the predicted table"
    assert float(row.group(1)) == pytest.approx(typical["tau_s"] * 1e9, rel=0.002, abs=0)
    assert float(row.group(2)) == pytest.approx(typical["tau_f"] * 1e9, rel=0.002, abs=0)
    assert float(row.group(3)) == pytest.approx(typical["lsb"] * 1e12, rel=0.01, abs=0)


def test_budget_against_monte_carlo(record):
    rows = budget_table(BUDGET.read_text())
    carlo = record["monte_carlo"]
    edges = rows["edge"]
    pairs = [(edges[0], carlo["sigma_edge_s_even_ps"]), (edges[1], carlo["sigma_edge_s_odd_ps"]),
             (edges[2], carlo["sigma_edge_f_even_ps"]), (edges[3], carlo["sigma_edge_f_odd_ps"]),
             (rows["sigma of the LSB"][0], carlo["sigma_lsb_ps"])]
    for tool, samples in pairs:
        print(f"test_shared: sigma tool {tool:.2f} ps, {carlo['samples']} samples {samples:.2f} ps")
        assert tool == pytest.approx(samples, rel=mismatch_bound(), abs=0)


def mismatch_bound():
    # 40 samples leave about 11 % of sampling error in a sigma
    from avelo_vernier import check_mismatch
    return check_mismatch.BOUND


@pytest.fixture(scope="module")
def model(sizes):
    print("test_shared: the tool's nominal edges for the budget")
    return shared.Model(sizes)


def sense_row(model, module=shared):
    """The sensing PMOS's share of the slow ring's even edge, in ps, with module's device sigmas."""
    per_vt, per_beta = model.cell_slopes("cell.sense_p", "s", shared.EVEN)
    sigma_vt, sigma_beta = module.device_sigmas(model.parts, "cell.sense_p")
    return math.hypot(per_vt * sigma_vt, per_beta * sigma_beta) * 1e12


def test_budget_row_is_the_models(model):
    committed = budget_table(BUDGET.read_text())["cell.sense_p"][0]
    assert sense_row(model) == pytest.approx(committed, rel=0.02, abs=0.02)


def test_planted_double_sigma_misses_the_committed_row(tmp_path, model):
    copy = tmp_path / "avelo_vernier" / "shared.py"
    copy.parent.mkdir()
    shutil.copy(ROOT / "avelo_vernier" / "shared.py", copy)
    patch = (ROOT / "tests" / "faults" / "shared_sigma.patch").read_text()
    done = subprocess.run(["patch", "-p1"], input=patch, text=True, cwd=tmp_path, capture_output=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("shared_planted", copy)
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    committed = budget_table(BUDGET.read_text())["cell.sense_p"][0]
    value = sense_row(model, planted)
    print(f"test_shared: planted row {value:.2f} ps against {committed:.2f} ps")
    assert value == pytest.approx(2 * committed, rel=0.02)
    assert value != pytest.approx(committed, rel=0.02, abs=0.02)


# Bias kick

def test_long_mos_capacitor_scales_with_its_gate_area(sizes):
    parts = shared.Parts(sizes)
    long = parts("ring_logic.filter_cap_n")
    assert long.l > 10.0
    unit = shared.Device(parts.tables, long.model, {"w": 10.0, "l": 10.0, "nf": 1}, "tt", 27.0)
    expected = float(unit.shorted_capacitance(0.7)) * long.w * long.l / 100.0
    assert shared.mos_capacitor(parts, "ring_logic.filter_cap_n", 0.7) == pytest.approx(expected, rel=1e-12, abs=0)
    # About 10 fF/um2 of gate in inversion
    assert 5e-15 * long.w * long.l < expected < 20e-15 * long.w * long.l


def test_kick_is_the_charge_of_the_steps_over_the_line(model):
    found, lines = shared.kicks(model.parts, model.point, model.vdd, model.edges)
    parts, point = model.parts, model.point
    for ring in shared.RINGS:
        main = parts(f"{shared.SECTIONS[ring]}.starve_n")
        line = shared.Ring(parts, ring, point, model.vdd)
        ns = float(np.interp(0.5, line.levels, line.ns))
        charge = float(main.capacitance("cgd", point["vbn"], ns)) * found[ring]["ns_step"]
        assert found[ring]["vbn"] == pytest.approx(charge / lines["own"][ring]["vbn"], rel=0.05, abs=0)
        # The other ring sees the charge spread over the whole line
        assert abs(found[ring]["vbn_other"]) < abs(found[ring]["vbn"])
        assert found[ring]["tn_step"] != 0 and abs(found[ring]["vcn"]) > abs(found[ring]["vcn_other"]) > 0
    # Each ring's side carries its starving gate, some 1400 um2
    for ring in shared.RINGS:
        assert 7e-12 < lines["own"][ring]["vbn"] < 30e-12
    assert lines["whole"]["vbn"] > lines["own"]["s"]["vbn"] + lines["own"]["f"]["vbn"]


def test_kick_on_a_rings_own_side_against_ngspice(model, record):
    # The record's steps are taken across the slow ring's tap edges, so only the slow ring's own side is compared;
    # the fast ring's side also holds the fast ring's own handovers whenever they fall into the window.
    found, _ = shared.kicks(model.parts, model.point, model.vdd, model.edges)
    measured_steps = record["handover"]
    for name in ("vbn", "vcn"):
        tool = abs(found["s"][name]) * 1e3
        simulated = measured_steps[f"s_{name}r_mv"]
        print(f"test_shared: step of {name}r at a slow-ring handover, tool {tool:.3f} mV, ngspice {simulated:.3f} mV")
        assert tool == pytest.approx(simulated, rel=0.4, abs=0), name


# Budget arithmetic and yield

def terms_by_hand():
    cell = {}
    for ring in shared.RINGS:
        for polarity in shared.POLARITIES:
            for key in shared.CELL_DEVICES:
                cell[(key, ring, polarity)] = 0.0
            cell[("cell.sense_p", ring, polarity)] = 3e-12
            cell[("cell.clock_n", ring, polarity)] = 4e-12
    rings = {(key, ring, polarity): 0.0 for key in shared.RING_KEYS for ring in shared.RINGS
             for polarity in shared.POLARITIES}
    rings[("starve_n", "s", shared.EVEN)] = rings[("starve_n", "s", shared.ODD)] = 2e-12
    bias = {(key, None, polarity): 0.0 for key in shared.BIAS_KEYS for polarity in shared.POLARITIES}
    return {"cell": cell, "ring": rings, "bias": bias}


class Widths:
    widths = {shared.EVEN: 70e-12, shared.ODD: 72e-12}


def test_combine_by_hand():
    combined = shared.combine(Widths(), terms_by_hand())
    # Each edge sqrt(9 + 16) = 5 ps; each width holds two edges, sqrt(50) ps
    assert combined["sigma_edge"][("s", shared.EVEN)] == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert combined["sigma_width"][shared.ODD] == pytest.approx(math.sqrt(50) * 1e-12, rel=1e-9, abs=0)
    # LSB: sqrt(8 * 4 * 25) / 16 ps from the cells and 2 ps from the slow ring's starving device
    cells = math.sqrt(8 * 4 * 25) / 16
    assert combined["sigma_lsb_cells"] == pytest.approx(cells * 1e-12, rel=1e-9, abs=0)
    assert combined["sigma_lsb"] == pytest.approx(math.hypot(cells, 2) * 1e-12, rel=1e-9, abs=0)
    assert combined["lsb"] == pytest.approx(71e-12, rel=1e-9, abs=0)


def test_yield_of_the_budget_just_inside_and_just_past_one_chip_in_a_hundred():
    combined = shared.combine(Widths(), terms_by_hand())
    shares = []
    for edge in (7.1e-12, 7.3e-12):
        scaled = dict(combined, sigma_edge={key: edge for key in combined["sigma_edge"]})
        shares.append(mismatch.fail_share(scaled, chips=20000)["either"])
    print(f"test_shared: chips failing at 7.1 and 7.3 ps an edge: {shares[0]:.2%}, {shares[1]:.2%}")
    assert shares[0] < mismatch.YIELD_BUDGET < shares[1]
    assert not mismatch.yield_problems({"fail_share": shares[0]})
    assert mismatch.yield_problems({"fail_share": shares[1]})


# Search

def test_secant_lands_on_the_grid_and_refuses_a_flat_figure():
    found = shared.secant(lambda x: 10e-12 * x, 5.0, 73e-12, 0.13, lambda _: None, "x")
    assert found == pytest.approx(7.3, rel=0, abs=1e-9)
    assert abs(found / shared.GRID - round(found / shared.GRID)) < 1e-6
    with pytest.raises(ModelError, match="does not move"):
        shared.secant(lambda x: 1e-12, 5.0, 73e-12, 0.13, lambda _: None, "x")
    # Run again on its own result, the search keeps it
    calls = []
    again = shared.secant(lambda x: calls.append(x) or 10e-12 * x, found, 73e-12, 0.13, lambda _: None, "x")
    assert again == found and calls == [found]


def test_more_load_capacitance_slows_both_rings_alike(sizes):
    parts = shared.Parts(sizes)
    point = shared.operating_point(parts, VDD)
    bigger = {**sizes, "cell": {**sizes["cell"], "cap_n": {**sizes["cell"]["cap_n"],
                                                            "l": sizes["cell"]["cap_n"]["l"] * 1.2}}}
    wider = shared.Parts(bigger)
    delays = {}
    for name, which in (("base", parts), ("bigger", wider)):
        delays[name] = [shared.edge(which, ring, point, VDD, shared.EVEN, tau=3.3e-9).delay for ring in "sf"]
    assert delays["bigger"][0] > delays["base"][0] and delays["bigger"][1] > delays["base"][1]
    assert delays["bigger"][0] - delays["bigger"][1] > delays["base"][0] - delays["base"][1] > 0
    assert statistics.fmean(np.diff(delays["base"])) < 0


# Schematic

def device_keys(text):
    """Path, model, nets and size of every device of a flattened netlist of vernier_core."""
    _, devices = spice_netlist.flatten(text, "vernier_core")
    return {(device.path.lower(), device.model, tuple(sorted(device.pins.items())),
             tuple(sorted((key, value) for key, value in device.params.items() if key in ("w", "l", "ng", "m"))))
            for device in devices}


def test_schematic_of_the_shared_core_is_the_study_netlist(tmp_path):
    if shutil.which("xschem") is None:
        pytest.fail("xschem is not on PATH")
    schematic.write(shared.DEFAULT, tmp_path, core="shared")
    written = netlist.write(tmp_path / "vernier_core.sch", tmp_path / "vernier_core.spice")
    drawn = device_keys(Path(written).read_text())
    study = device_keys((ROOT / "study" / "delay_cell" / "shared_current.spice").read_text())
    print(f"test_shared: {len(drawn)} devices in the schematic, {len(study)} in the study netlist")
    assert len(drawn) == len(study) > 600
    assert drawn == study


def test_committed_schematics_of_the_shared_core_are_current(tmp_path):
    names = schematic.write(shared.DEFAULT, tmp_path, core="shared")
    assert len(names) == 10
    for name in names:
        assert (ROOT / "xschem" / "shared_core" / name).read_text() == (tmp_path / name).read_text(), name


def test_schematic_writer_refuses_an_unknown_core(tmp_path):
    with pytest.raises(sizing_file.SizingError, match="third"):
        schematic.write(shared.DEFAULT, tmp_path, core="third")
