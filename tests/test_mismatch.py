"""Whole-cell mismatch model: budget sums, drawn chips, yield and the bias kick."""

import math

import numpy as np
import pytest

from avelo_vernier import delay, kick, mismatch, predicted, vernier
from avelo_vernier.devices import DeviceTables
from avelo_vernier.sizing_file import load
from conftest import BUDGET_JOBS, CASES

RINGS = ("s", "f")


def figures(edge, tap=0.0, even=70e-12, odd=70e-12):
    return {"sigma_edge": {(ring, falling): edge for ring in RINGS for falling in (True, False)},
            "sigma_tap": {(ring, falling): tap for ring in RINGS for falling in (True, False)},
            "mean_widths": {True: even, False: odd}}


def test_combine_adds_edges_and_tap_offsets_by_hand():
    # One width: slow edge 3, fast edge 4, and four tap offsets of 1 ps: sqrt(9 + 16 + 4) = 5.385 ps
    terms = {("s", True): [("a", 3e-12)], ("f", True): [("a", 4e-12)],
             ("s", False): [("a", 6e-12), ("b", 8e-12)], ("f", False): [("a", 0.0)]}
    taps = {key: [("buf", 1e-12)] for key in terms}
    result = mismatch.combine(terms, taps, [("bias", 2e-12)], {True: 70e-12, False: 72e-12})
    assert result["sigma_edge"][("s", False)] == pytest.approx(10e-12)
    assert result["sigma_width"][True] == pytest.approx(math.sqrt(29) * 1e-12)
    assert result["sigma_width"][False] == pytest.approx(math.sqrt(100 + 4) * 1e-12)
    # LSB: sqrt(8 * (9 + 16 + 100 + 0)) / 16 = 1.976 ps from the cells, 2 ps from the bias
    assert result["sigma_lsb_cells"] == pytest.approx(math.sqrt(8 * 125) / 16 * 1e-12)
    assert result["sigma_lsb"] == pytest.approx(math.hypot(math.sqrt(1000) / 16, 2) * 1e-12)
    assert result["lsb"] == pytest.approx(71e-12)


def test_drawn_chips_without_mismatch_repeat_the_mean_widths():
    widths = mismatch.chip_widths(figures(0.0, even=60e-12, odd=80e-12), chips=3)
    assert widths.shape == (3, 255)
    assert np.allclose(widths[:, :7], 60e-12) and np.allclose(widths[:, 7:15], 80e-12)


def test_tap_offsets_cancel_along_a_lap_pair():
    # Offsets alone move single widths but not the sum of the 16 widths of two laps
    widths = mismatch.chip_widths(figures(0.0, tap=5e-12), chips=50)
    assert np.std(widths[:, 7]) > 5e-12
    pair = widths[:, 7:23].sum(axis=1)
    assert np.allclose(pair, 16 * 70e-12)


def test_yield_just_inside_and_just_past_the_budget():
    inside = figures(7.2e-12)
    inside.update(fail_share=mismatch.fail_share(inside)["either"])
    past = figures(7.35e-12)
    past.update(fail_share=mismatch.fail_share(past)["either"])
    print(f"shares: {inside['fail_share']:.4f} at 7.2 ps, {past['fail_share']:.4f} at 7.35 ps per edge")
    assert 0.008 < inside["fail_share"] <= mismatch.YIELD_BUDGET < past["fail_share"] < 0.013
    assert mismatch.yield_problems(inside) == []
    assert "more than the 1% budget" in mismatch.yield_problems(past)[0]


def test_yield_without_a_share_fails():
    assert mismatch.yield_problems({})
    assert mismatch.yield_problems({"fail_share": math.nan})
    assert mismatch.yield_problems({"fail_share": "1%"})


@pytest.mark.parametrize("where", [0, -1])
def test_linearity_picks_the_worst_chip_code_wherever_it_lies(where):
    widths = np.full((2, 16), 70e-12)
    widths[0, where] += 42e-12
    widths[1, where] += 21e-12
    dnl, inl = mismatch.linearity(widths)
    # One 112 ps code among fifteen of 70 ps: mean 72.625 ps, DNL 112 / 72.625 - 1 = 0.5422
    assert dnl[0] == pytest.approx(0.5422, abs=1e-4)
    assert dnl[0] > dnl[1] > 0.2
    assert inl[0] > inl[1]


def test_linearity_counts_a_chip_without_a_working_transfer_as_failing():
    widths = np.array([[70e-12, 70e-12], [-80e-12, 10e-12]])
    dnl, inl = mismatch.linearity(widths)
    assert math.isinf(dnl[1]) and math.isinf(inl[1])


@pytest.mark.parametrize("widths", [np.array([1e-12, np.nan]), np.ones((2, 1)), [[1.0, "x"]]])
def test_garbled_widths_fail(widths):
    with pytest.raises((mismatch.MismatchError, ValueError)):
        mismatch.linearity(widths)


def test_device_sigmas_and_a_missing_device():
    tables = DeviceTables()
    sigma_vt, sigma_beta = mismatch.device_sigmas(tables, "sg13_lv_nmos", {"w": 2.0, "l": 1.0})
    record = tables.mismatch("sg13_lv_nmos")
    # One device of 2 um2 carries the pair coefficient over sqrt(2 * 2 um2)
    assert sigma_vt == pytest.approx(record["a_vt_mv_um"] * 1e-3 / 2)
    assert sigma_beta == pytest.approx(record["a_beta_pct_um"] * 1e-2 / 2)
    with pytest.raises(mismatch.MismatchError):
        mismatch.device_sigmas(tables, "sg13_lv_nmos", {"w": 0.0, "l": 1.0})
    with pytest.raises(mismatch.MismatchError):
        mismatch.size_of({"cell": {}}, "cell.rest_n")


def test_device_shift_and_gain():
    tables = DeviceTables()
    plain = delay.Device(tables, "sg13_lv_nmos", {"w": 1.0, "l": 0.5, "nf": 1}, "tt", 27)
    shifted = delay.Device(tables, "sg13_lv_nmos", {"w": 1.0, "l": 0.5, "nf": 1}, "tt", 27, shift=0.01, gain=1.02)
    assert float(shifted.current(0.7, 0.6)) == pytest.approx(1.02 * float(plain.current(0.69, 0.6)), rel=1e-9)
    assert float(shifted.capacitance("cgg", 0.7, 0.6)) == pytest.approx(float(plain.capacitance("cgg", 0.69, 0.6)))


def test_a_mismatched_copy_shares_only_what_it_leaves_alone():
    devices = delay.Devices(load(), "tt", 27.0)
    for key in ("cell.inv_n", "cell.rest_n"):
        devices(key)
    devices.cache["probe"] = 1
    copy = devices.mismatched("cell.inv_n", 1e-3, 1.0)
    assert copy("cell.rest_n") is devices("cell.rest_n")
    assert copy("cell.inv_n") is not devices("cell.inv_n") and copy("cell.inv_n").shift == 1e-3
    assert copy.cache is devices.cache
    assert devices.mismatched("cell.rest_n", 1e-3, 1.0).cache is not devices.cache


def test_fixed_input_needs_an_edge():
    devices = delay.Devices(load(), "tt", 27.0)
    with pytest.raises(delay.ModelError):
        delay.edge(devices, "s", 1.2, {"vbn": 0.4, "vbp": 0.6}, True, fixed_input=True)


def test_kick_against_a_hand_calculation():
    # Hand figures for the committed sizing at tt, 27 C: the line carries the gates of
    # 8 starving devices of each ring, the bias devices and the MOS decoupling, each close to its
    # oxide capacitance W L Cox; the drain step pushes about Cgd times the step.
    sizes = load()
    tables = DeviceTables()
    big = delay.Device(tables, "sg13_lv_nmos", {"w": 10.0, "l": 10.0, "nf": 1}, "tt", 27)
    cox = float(big.capacitance("cgg", 1.2, 0.05)) / 100.0
    areas = (8 * sizes["slow"]["starve_n"]["w"] * sizes["slow"]["starve_n"]["l"]
             + 8 * sizes["fast"]["starve_n"]["w"] * sizes["fast"]["starve_n"]["l"]
             + sizes["bias"]["diode_n"]["w"] * sizes["bias"]["diode_n"]["l"]
             + sizes["bias"]["mult_n"]["w"] * sizes["bias"]["mult_n"]["l"]
             + sizes["bias"]["decap_n"]["w"] * sizes["bias"]["decap_n"]["l"])
    result = kick.kicks(sizes)["vbn"]
    print(f"vbn: {result['capacitance'] * 1e12:.2f} pF against {areas * cox * 1e12:.2f} pF by hand")
    assert result["capacitance"] == pytest.approx(areas * cox, rel=0.3)
    assert result["kick"] == pytest.approx(max(result[ring]["charge"] for ring in RINGS) / result["capacitance"])
    starve = delay.Device(tables, "sg13_lv_nmos", sizes["slow"]["starve_n"], "tt", 27)
    level = result["s"]["level"]
    hand = float(starve.capacitance("cgd", 0.43, level / 2)) * level
    print(f"charge {result['s']['charge'] * 1e15:.2f} fC against {hand * 1e15:.2f} fC by hand")
    assert result["s"]["charge"] == pytest.approx(hand, rel=0.35)


def test_a_switch_on_step_past_its_limit_is_refused(monkeypatch):
    # The committed cell's rising edge loses 3.5 % of its swing at switch-on
    devices = delay.Devices(load(), "tt", 27.0)
    reference = {"vbn": 0.42500560522753, "vbp": 0.6089049066882579}
    monkeypatch.setattr(delay, "SHARE_LIMIT", 0.036)
    delay.edge(devices, "s", 1.2, reference, False)
    monkeypatch.setattr(delay, "SHARE_LIMIT", 0.034)
    with pytest.raises(delay.ModelError, match="switch-on step takes 3.5%"):
        delay.edge(devices, "s", 1.2, reference, False)


def test_a_study_cell_with_a_large_switch_on_step_is_refused():
    with pytest.raises(delay.ModelError, match="switch-on step"):
        vernier.predict(load(CASES / "mismatch_study_cand1.toml"), supply=False)


# Steadiness of the budget's differences

def in_ps(figures):
    """Every figure of a budget in ps, keyed by where it stands."""
    found = {}
    for group in ("terms", "tap_terms"):
        for edge, entries in figures[group].items():
            found.update({(group, key, *edge): sigma * 1e12 for key, sigma in entries})
    found.update({("bias", key): sigma * 1e12 for key, sigma in figures["bias_terms"]})
    found.update({("width", falling): sigma * 1e12 for falling, sigma in figures["sigma_width"].items()})
    for name in ("sigma_lsb_cells", "sigma_lsb_bias", "sigma_lsb", "lsb"):
        found[(name,)] = figures[name] * 1e12
    return found


def test_budget_holds_still_when_its_inputs_move_by_one_part_in_1e9(committed_budget):
    sizes = load()
    for section in sizes.values():
        for device in section.values() if isinstance(section, dict) else ():
            if isinstance(device, dict):
                device.update({key: device[key] * (1 + 1e-9) for key in ("w", "l") if key in device})
    moved = mismatch.budget(sizes, vdd=1.2 * (1 + 1e-9), jobs=BUDGET_JOBS)
    base, other = in_ps(committed_budget), in_ps(moved)
    assert base.keys() == other.keys()
    shares = {key: abs(other[key] - value) / predicted.budget_tolerance(value) for key, value in base.items()}
    worst = max(shares, key=shares.get)
    print(f"largest move {shares[worst]:.4f} of the compare tolerance, at {worst}: "
          f"{base[worst]:.5f} against {other[worst]:.5f} ps")
    assert shares[worst] < 0.1


def test_one_step_of_the_restoring_nmos_fails_the_budget_compare(committed_budget):
    sizes = load()
    sizes["cell"]["rest_n"]["w"] = round(sizes["cell"]["rest_n"]["w"] + 0.005, 6)
    stepped = mismatch.predict(sizes, jobs=BUDGET_JOBS)
    problems = predicted.budget_differences(mismatch.report(committed_budget), mismatch.report(stepped),
                                            "committed", "stepped")
    print("\n".join(problems))
    assert any("60." in problem or "59." in problem for problem in problems)


def test_central_slope_converges_for_a_small_term(monkeypatch):
    # The fast ring's rising edge barely sees cell.inv_n (about -20 ps/V), so its
    # difference is a few fs and shows any noise of the edge integration
    model = mismatch.Model(load())
    found = {}
    for step in (2.5e-3, 5e-3, 10e-3):
        monkeypatch.setattr(mismatch, "VT_STEP", step)
        found[step] = model.slopes("cell.inv_n", "f", False)[0] * 1e12
    print("d t / d VT by step: " + ", ".join(f"{step * 1e3:g} mV {slope:.3f} ps/V" for step, slope in found.items()))
    assert max(found.values()) - min(found.values()) < 0.2
    assert -23 < found[5e-3] < -17
