"""Whole-cell mismatch model: budget sums, drawn chips, yield and the bias kick."""

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from avelo_vernier import bias, delay, kick, mismatch, predicted, vernier
from avelo_vernier.devices import DeviceTables
from avelo_vernier.sizing_file import load
from conftest import BUDGET_JOBS, CASES

RINGS = ("s", "f")
SECTIONS = {"s": "slow", "f": "fast"}
VDD = 1.2


@pytest.fixture(scope="module")
def committed(committed_budget):
    """The committed sizing, its budget and the nominal edges that the budget starts from."""
    sizes = load()
    return {"sizes": sizes, "budget": committed_budget, "model": mismatch.Model(sizes)}


def device(sizes, key, shift=0.0, gain=1.0, tables=None):
    section, name = key.split(".")
    model = delay.PMOS if name.endswith("_p") else delay.NMOS
    return delay.Device(tables or DeviceTables(), model, sizes[section][name], "tt", 27.0, shift, gain)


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
    assert result["sigma_edge"][("s", False)] == pytest.approx(10e-12, rel=1e-9, abs=0)
    assert result["sigma_width"][True] == pytest.approx(math.sqrt(29) * 1e-12, rel=1e-9, abs=0)
    assert result["sigma_width"][False] == pytest.approx(math.sqrt(100 + 4) * 1e-12, rel=1e-9, abs=0)
    # LSB: sqrt(8 * (9 + 16 + 100 + 0)) / 16 = 1.976 ps from the cells, 2 ps from the bias
    assert result["sigma_lsb_cells"] == pytest.approx(math.sqrt(8 * 125) / 16 * 1e-12, rel=1e-9, abs=0)
    assert result["sigma_lsb"] == pytest.approx(math.hypot(math.sqrt(1000) / 16, 2) * 1e-12, rel=1e-9, abs=0)
    assert result["lsb"] == pytest.approx(71e-12, rel=1e-9, abs=0)


def test_drawn_chips_without_mismatch_repeat_the_mean_widths():
    # Widths in s are far below allclose's default atol of 1e-8, so it is set to zero
    widths = mismatch.chip_widths(figures(0.0, even=60e-12, odd=80e-12), chips=3)
    assert widths.shape == (3, 255)
    assert np.allclose(widths[:, :7], 60e-12, rtol=1e-12, atol=0)
    assert np.allclose(widths[:, 7:15], 80e-12, rtol=1e-12, atol=0)
    assert np.allclose(widths[:, 15:23], 60e-12, rtol=1e-12, atol=0)


def test_tap_offsets_cancel_along_a_lap_pair():
    # Offsets alone move single widths but not the sum of the 16 widths of two laps
    widths = mismatch.chip_widths(figures(0.0, tap=5e-12), chips=50)
    assert np.std(widths[:, 7]) > 5e-12
    pair = widths[:, 7:23].sum(axis=1)
    assert np.allclose(pair, 16 * 70e-12, rtol=1e-9, atol=0)


def polarity_figures(edge, tap):
    """Figures with their own edge and tap sigma for each polarity, alike on both rings."""
    return {"sigma_edge": {(ring, falling): edge[falling] for ring in RINGS for falling in (True, False)},
            "sigma_tap": {(ring, falling): tap[falling] for ring in RINGS for falling in (True, False)},
            "mean_widths": {True: 70e-12, False: 70e-12}}


def code_polarity(codes=255, cells=8):
    # Column j holds code j + 1, drawn in lap (j + 1) // 8; even laps run with the node falling
    code = np.arange(1, codes + 1)
    return (code // cells) % 2 == 0, code % cells


# A sigma from 4000 chips scatters by 1 / sqrt(2 * 4000) = 1.1 %, so 6 % holds every one of the 255 codes
DRAWN_CHIPS = 4000
DRAWN_TOLERANCE = 0.06


@pytest.mark.parametrize("even, odd", [(4e-12, 1e-12), (1e-12, 4e-12)])
def test_drawn_widths_spread_by_the_polarity_of_their_lap(even, odd):
    # Edges only: a width holds one edge of each ring, so its sigma is sqrt(2) times the edge's
    widths = mismatch.chip_widths(polarity_figures({True: even, False: odd}, {True: 0.0, False: 0.0}),
                                  chips=DRAWN_CHIPS)
    falling, _ = code_polarity()
    expected = math.sqrt(2) * np.where(falling, even, odd)
    spread = widths.std(axis=0, ddof=1)
    print(f"even codes {spread[falling].mean() * 1e12:.3f} ps, odd codes {spread[~falling].mean() * 1e12:.3f} ps")
    assert np.allclose(spread, expected, rtol=DRAWN_TOLERANCE, atol=0)


@pytest.mark.parametrize("even, odd", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_cell_zero_reads_the_last_tap_of_the_other_polarity(even, odd):
    # Taps only: a width inside a lap carries two offsets of its own polarity per ring,
    # sigma 2 t; cell 0 starts at tap 7 of the lap before, so it carries one of each,
    # sigma sqrt(2 (t_even^2 + t_odd^2))
    widths = mismatch.chip_widths(polarity_figures({True: 0.0, False: 0.0}, {True: even, False: odd}),
                                  chips=DRAWN_CHIPS)
    falling, cell = code_polarity()
    own = np.where(falling, even, odd)
    expected = np.where(cell == 0, math.sqrt(2 * (even**2 + odd**2)), 2 * own)
    spread = widths.std(axis=0, ddof=1)
    print(f"cell 0 {spread[cell == 0].mean() * 1e12:.3f} ps against {expected[cell == 0][0] * 1e12:.3f} ps")
    assert np.allclose(spread, expected, rtol=DRAWN_TOLERANCE, atol=0)


def test_yield_just_inside_and_just_past_the_budget():
    inside = figures(7.2e-12)
    inside.update(fail_share=mismatch.fail_share(inside)["either"])
    past = figures(7.35e-12)
    past.update(fail_share=mismatch.fail_share(past)["either"])
    print(f"shares: {inside['fail_share']:.4f} at 7.2 ps, {past['fail_share']:.4f} at 7.35 ps per edge")
    assert 0.008 < inside["fail_share"] <= mismatch.YIELD_BUDGET < past["fail_share"] < 0.013
    assert mismatch.yield_problems(inside) == []
    assert "more than the 1% budget" in mismatch.yield_problems(past)[0]


def tail(x):
    """Share of a unit Gaussian above x."""
    return 0.5 * math.erfc(x / math.sqrt(2))


# The shares of 20000 chips scatter by 1 to 3 % of themselves at the shares drawn here, and
# the estimates below leave out the correlations among the 16 widths of a chip and the
# scatter of its LSB in the ratio, which moved them by up to 3.5 % in the cases tried
SHARE_TOLERANCE = 0.1


@pytest.mark.parametrize("even, odd", [(10e-12, 7e-12), (7e-12, 10e-12)])
def test_dnl_share_against_a_gaussian_estimate(even, odd):
    # Edges only, equal means of 70 ps: a chip repeats 8 widths of each polarity, sigma
    # s_p = sqrt(2) * edge / 70 ps in LSB, about their own mean, which takes out
    # 2 s_p^2 / 16 and puts back (s_even^2 + s_odd^2) / 32. A chip passes when all 16 lie
    # within 0.5 LSB: the share is 1 - prod over the 16 of (1 - 2 Q(0.5 / sigma)).
    spreads = {True: math.sqrt(2) * even / 70e-12, False: math.sqrt(2) * odd / 70e-12}
    common = (spreads[True] ** 2 + spreads[False] ** 2) / 32
    passing = 1.0
    for spread in spreads.values():
        sigma = math.sqrt(spread**2 * (1 - 2 / 16) + common)
        passing *= (1 - 2 * tail(0.5 / sigma)) ** 8
    estimate = 1 - passing
    share = mismatch.fail_share(polarity_figures({True: even, False: odd}, {True: 0.0, False: 0.0}))
    print(f"DNL share {share['dnl']:.4f} against {estimate:.4f} by hand")
    assert share["dnl"] == pytest.approx(estimate, rel=SHARE_TOLERANCE)


@pytest.mark.parametrize("sense", [1, -1])
def test_inl_share_against_a_gaussian_estimate(sense):
    # Means 70 (1 +- x) ps on even and odd laps. Codes 1 to 255 hold 127 even and 128
    # odd codes, so the LSB is (127 a + 128 b) / 255 and an even code's DNL is
    # d = a / LSB - 1, an odd one's -127 d / 128. After the even lap 2 m the INL is
    # d (7 + m / 16), largest at m = 15 (code 247): 7.9375 d. Small edge errors e_p of
    # the 16 widths of a chip add sum c_p e_p / LSB there, with c_0 = k - (k + 7) / 16,
    # c_1..c_7 = 1 - (k + 7) / 16, c_8..c_15 = -(k + 7) / 16 and k = 247 / 255, so the
    # share beyond 1 LSB is Q((1 - 7.9375 |d|) / sigma). The DNL stays near 0.12 LSB.
    x = sense * 0.12292
    even, odd = 70e-12 * (1 + x), 70e-12 * (1 - x)
    edge = 0.99e-12
    lsb = (127 * even + 128 * odd) / 255
    peak = abs(even / lsb - 1) * (7 + 15 / 16)
    k = 247 / 255
    weights = [k - (k + 7) / 16] + [1 - (k + 7) / 16] * 7 + [-(k + 7) / 16] * 8
    sigma = math.sqrt(2) * edge / lsb * math.sqrt(sum(weight**2 for weight in weights))
    estimate = tail((1 - peak) / sigma)
    chips = figures(edge, even=even, odd=odd)
    share = mismatch.fail_share(chips)
    print(f"INL peak {peak:.4f} LSB, sigma {sigma:.4f} LSB: share {share['inl']:.4f} against {estimate:.4f} by hand")
    assert 0.2 < estimate < 0.4
    assert share["inl"] == pytest.approx(estimate, rel=SHARE_TOLERANCE)
    assert share["dnl"] == 0.0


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


def test_linearity_by_hand():
    # Codes in ps with a mean of 70 ps. INL is taken at the start of each code:
    #   140 35 35 70 ...: DNL 1, -0.5, -0.5, 0 ..., INL 0, 1, 0.5, 0 ...: max 1 and 1
    #   70 ... 35 35 140: DNL 0 ..., -0.5, -0.5, 1, INL 0 ..., -0.5, -1: max 1 and 1
    #   35 105 70 ...:    DNL -0.5, 0.5, 0 ..., INL 0, -0.5, 0 ...: max 0.5 and 0.5
    widths = np.array([[140, 35, 35, 70, 70, 70, 70, 70],
                       [70, 70, 70, 70, 70, 35, 35, 140],
                       [35, 105, 70, 70, 70, 70, 70, 70]]) * 1e-12
    dnl, inl = mismatch.linearity(widths)
    assert dnl == pytest.approx([1.0, 1.0, 0.5], abs=1e-12)
    assert inl == pytest.approx([1.0, 1.0, 0.5], abs=1e-12)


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
    assert float(shifted.capacitance("cgg", 0.7, 0.6)) == pytest.approx(float(plain.capacitance("cgg", 0.69, 0.6)),
                                                                        rel=1e-9, abs=0)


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
    assert result["s"]["charge"] == pytest.approx(hand, rel=0.35, abs=0)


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


# Senses and hand values of the committed budget

@pytest.mark.parametrize("ring", RINGS)
def test_each_starving_device_times_only_its_own_edge(committed, ring):
    # The starved node falls through the NMOS stack (tap rising, even laps) and rises
    # through the PMOS one; the other stack is off, so its devices give no spread
    terms = {key: dict(entries) for key, entries in committed["budget"]["terms"].items()}
    edges = committed["budget"]["sigma_edge"]
    section = SECTIONS[ring]
    falling, rising = terms[(ring, True)], terms[(ring, False)]
    print(f"ring {ring}: starve_n {falling[f'{section}.starve_n'] * 1e12:.2f} / "
          f"{rising[f'{section}.starve_n'] * 1e12:.2f} ps, starve_p {falling[f'{section}.starve_p'] * 1e12:.2f} / "
          f"{rising[f'{section}.starve_p'] * 1e12:.2f} ps (node falling / rising)")
    assert falling[f"{section}.starve_n"] > 0.5 * edges[(ring, True)]
    assert rising[f"{section}.starve_n"] < 0.01 * edges[(ring, False)]
    assert rising[f"{section}.starve_p"] > 0.3 * edges[(ring, False)]
    assert falling[f"{section}.starve_p"] < 0.01 * edges[(ring, True)]

    # The input device that opens each stack follows it
    assert falling["cell.inv_n"] > 10 * rising["cell.inv_n"]
    assert rising["cell.inv_p"] > 10 * falling["cell.inv_p"]
    assert falling["cell.gate_n"] > 0.05 * edges[(ring, True)]
    assert rising["cell.gate_n"] < 0.01 * edges[(ring, False)]


def buffer_threshold(sizes, shifts, tables):
    """Input level at which the tap buffer's devices carry equal currents at half the supply."""
    n_device = device(sizes, "cell.buf1_n", *shifts.get("cell.buf1_n", (0.0, 1.0)), tables=tables)
    p_device = device(sizes, "cell.buf1_p", *shifts.get("cell.buf1_p", (0.0, 1.0)), tables=tables)

    def balance(level):
        return float(n_device.current(level, VDD / 2)) - float(p_device.current(VDD - level, VDD / 2))
    return brentq(balance, 0.1, 1.1, xtol=1e-12)


def hand_threshold_slopes(sizes, tables):
    # Central differences over 5 mV and 5 % of current factor
    slopes = {}
    for key in mismatch.TAP_KEYS:
        up = buffer_threshold(sizes, {key: (5e-3, 1.0)}, tables)
        down = buffer_threshold(sizes, {key: (-5e-3, 1.0)}, tables)
        scaled = buffer_threshold(sizes, {key: (0.0, 1.05)}, tables)
        shrunk = buffer_threshold(sizes, {key: (0.0, 1 / 1.05)}, tables)
        slopes[key] = ((up - down) / 10e-3, (scaled - shrunk) / (2 * math.log(1.05)))
    return slopes


def test_threshold_slopes_against_a_direct_bisection():
    # The slopes sit near +-0.5 V/V and +-0.05 V; a few percent covers the step of either difference
    sizes = load()
    tables = DeviceTables()
    base, slopes = mismatch.threshold_slopes(delay.Devices(sizes, "tt", 27.0, tables), VDD, mismatch.TAP_KEYS)
    hand = hand_threshold_slopes(sizes, tables)
    print(f"threshold {base:.4f} V; " + ", ".join(f"{key} {slopes[key][0]:.4f} V/V {slopes[key][1]:.5f} V against "
                                                f"{hand[key][0]:.4f} and {hand[key][1]:.5f}" for key in hand))
    assert base == pytest.approx(buffer_threshold(sizes, {}, tables), abs=1e-6)
    for key in mismatch.TAP_KEYS:
        assert slopes[key][0] == pytest.approx(hand[key][0], rel=0.03)
        assert slopes[key][1] == pytest.approx(hand[key][1], rel=0.03)
    assert hand["cell.buf1_n"][0] > 0 > hand["cell.buf1_p"][0]


@pytest.mark.parametrize("ring", RINGS)
def test_tap_terms_take_the_slew_of_their_own_edge(committed, ring):
    # A tap offset is the buffer's threshold spread over the slew of the cell output
    # it reads. The hand threshold spread takes the slopes of the direct bisection.
    sizes, budget, model = committed["sizes"], committed["budget"], committed["model"]
    tables = model.tables
    hand = hand_threshold_slopes(sizes, tables)
    slews = {falling: abs(float(model.nominal[(ring, falling)].wave.rate(0.0))) for falling in (True, False)}
    for falling in (True, False):
        terms = dict(budget["tap_terms"][(ring, falling)])
        for key in mismatch.TAP_KEYS:
            sigma_vt, sigma_beta = mismatch.device_sigmas(tables, model.devices.models[key], sizes["cell"][key[5:]])
            spread = math.hypot(hand[key][0] * sigma_vt, hand[key][1] * sigma_beta)
            assert terms[key] == pytest.approx(spread / slews[falling], rel=0.03, abs=0)

    # The two slews differ by only about 2 %, while both polarities share one threshold
    # spread exactly, so the ratio of the terms is held to 0.1 %
    for key in mismatch.TAP_KEYS:
        ratio = dict(budget["tap_terms"][(ring, True)])[key] / dict(budget["tap_terms"][(ring, False)])[key]
        print(f"ring {ring}, {key}: node-falling over node-rising term {ratio:.4f}, "
              f"slews {slews[True] * 1e-9:.4f} and {slews[False] * 1e-9:.4f} V/ns")
        assert ratio == pytest.approx(slews[False] / slews[True], rel=1e-3)
    assert abs(slews[False] / slews[True] - 1) > 0.01


def starving_currents(sizes, offsets, tables):
    """Both rings' starving currents at half the supply, from the bias with offsets applied."""
    devices = delay.Devices(sizes, "tt", 27.0, tables, offsets)
    point = bias.solve(devices, VDD, 27.0, "tt")
    result = {}
    for ring in RINGS:
        section = SECTIONS[ring]
        result[(ring, True)] = float(devices(f"{section}.starve_n").current(point["vbn"], VDD / 2))
        result[(ring, False)] = float(devices(f"{section}.starve_p").current(VDD - point["vbp"], VDD / 2))
    return result


def test_bias_slopes_follow_the_starving_currents(committed):
    # The ramp of each edge is its charge over the starving current, so the widths of
    # one polarity scale as 1 / I of that polarity's devices, and
    # d LSB = -(w_even d ln I_n + w_odd d ln I_p) / 2. The restoring inverter's part of
    # the delay does not scale, which put the tool 2 to 6 % above this on the committed
    # sizing, so 10 % is allowed.
    sizes, budget, model = committed["sizes"], committed["budget"], committed["model"]
    tables = model.tables
    widths = budget["mean_widths"]
    terms = dict(budget["bias_terms"])
    for key in mismatch.BIAS_KEYS:
        hand = []
        for raised, lowered, span in (((5e-3, 1.0), (-5e-3, 1.0), 10e-3),
                                      ((0.0, 1.05), (0.0, 1 / 1.05), 2 * math.log(1.05))):
            up = starving_currents(sizes, {key: raised}, tables)
            down = starving_currents(sizes, {key: lowered}, tables)
            logs = {falling: np.mean([math.log(up[(ring, falling)] / down[(ring, falling)]) / span for ring in RINGS])
                    for falling in (True, False)}
            hand.append(-(widths[True] * logs[True] + widths[False] * logs[False]) / 2)
        slopes = model.bias_slopes(key)
        print(f"{key}: {slopes[0] * 1e12:.1f} ps/V and {slopes[1] * 1e12:.2f} ps against "
              f"{hand[0] * 1e12:.1f} and {hand[1] * 1e12:.2f} by hand")
        assert slopes[0] == pytest.approx(hand[0], rel=0.1, abs=0)
        assert slopes[1] == pytest.approx(hand[1], rel=0.1, abs=0)
        sigma_vt, sigma_beta = mismatch.device_sigmas(tables, model.devices.models[key], sizes["bias"][key[5:]])
        assert terms[key] == pytest.approx(math.hypot(hand[0] * sigma_vt, hand[1] * sigma_beta), rel=0.1, abs=0)


# Hand kick

def nmos_step(sizes, ring, gate, tables):
    """Drain of the starving NMOS with the input on and the starved node still at the supply.

    The same current runs through the starving device (gate at vbn), the gating
    device (gate at the supply, source lifted to ns) and the input device.
    """
    section = SECTIONS[ring]
    starve = device(sizes, f"{section}.starve_n", tables=tables)
    gating, opening = device(sizes, "cell.gate_n", tables=tables), device(sizes, "cell.inv_n", tables=tables)

    def excess(ns):
        current = float(starve.current(gate, ns))

        def passed(nm):
            return float(gating.lifted_current(VDD, ns, nm)) - current
        if passed(VDD) < 0:
            return -current
        nm = brentq(passed, ns, VDD, xtol=1e-10)
        return float(opening.lifted_current(VDD, nm, VDD)) - current
    return brentq(excess, 0.06, 0.9, xtol=1e-10)


def pmos_step(sizes, ring, gate, tables):
    """Drain of the starving PMOS, counted down from the supply, with the input on and the node at ground."""
    starve = device(sizes, f"{SECTIONS[ring]}.starve_p", tables=tables)
    opening = device(sizes, "cell.inv_p", tables=tables)
    return brentq(lambda ps: float(starve.current(gate, ps)) - float(opening.lifted_current(VDD, ps, VDD)),
                  0.06, 1.1, xtol=1e-10)


def test_kick_on_both_lines_by_hand():
    # The drain of a starving device jumps from its source rail to the level the
    # conducting stack sets, and its gate-drain capacitance carries that step onto its
    # line: charge = integral of Cgd from 50 mV (the table's lowest VDS) to the level.
    # The line holds the gates of 8 starving devices of each ring and of the bias devices
    # on it, drain on source, and its decoupling device.
    sizes = load()
    tables = DeviceTables()
    point = bias.solve(delay.Devices(sizes, "tt", 27.0, tables), VDD, 27.0, "tt")
    result = kick.kicks(sizes, tables=tables)
    gates = {"vbn": point["vbn"], "vbp": VDD - point["vbp"]}
    on_line = {"vbn": [("slow.starve_n", 8), ("fast.starve_n", 8), ("bias.diode_n", 1), ("bias.mult_n", 1),
                       ("bias.startup_sense", 1)],
               "vbp": [("slow.starve_p", 8), ("fast.starve_p", 8), ("bias.mirror_p", 1), ("bias.out_p", 1)]}
    decaps = {"vbn": "bias.decap_n", "vbp": "bias.decap_p"}
    starving = {"vbn": "starve_n", "vbp": "starve_p"}
    steps = {"vbn": nmos_step, "vbp": pmos_step}
    for line in kick.LINES:
        gate = gates[line]
        capacitance = sum(count * float(device(sizes, key, tables=tables).capacitance("cgg", gate, 0.05))
                          for key, count in on_line[line])
        capacitance += float(device(sizes, decaps[line], tables=tables).shorted_capacitance(np.array(gate)))
        charges = {}
        for ring in RINGS:
            level = steps[line](sizes, ring, gate, tables)
            starve = device(sizes, f"{SECTIONS[ring]}.{starving[line]}", tables=tables)
            charges[ring] = quad(lambda volts: float(starve.capacitance("cgd", gate, volts)), 0.05, level)[0]
            found = result[line][ring]
            print(f"{line}, ring {ring}: level {found['level']:.4f} V against {level:.4f} V, "
                  f"charge {found['charge'] * 1e15:.3f} fC against {charges[ring] * 1e15:.3f} fC, "
                  f"kick {found['kick'] * 1e3:.4f} mV against {charges[ring] / capacitance * 1e3:.4f} mV")
            assert found["level"] == pytest.approx(level, rel=0.01)
            assert found["charge"] == pytest.approx(charges[ring], rel=0.01, abs=0)
            assert found["kick"] == pytest.approx(charges[ring] / capacitance, rel=0.02, abs=0)
        assert result[line]["capacitance"] == pytest.approx(capacitance, rel=0.01, abs=0)
        assert result[line]["kick"] == pytest.approx(max(charges.values()) / capacitance, rel=0.02, abs=0)

        # Capacitance that would hold the largest step within 0.05 mV, with 25 % room
        assert result[line]["needed"] == pytest.approx(max(charges.values()) * 1.25 / 0.05e-3, rel=0.01, abs=0)


def test_settling_by_hand():
    # tau = C / gm of the diode that drives the line, gm from a central difference of its
    # current over +-5 mV of gate and drain together
    sizes = load()
    tables = DeviceTables()
    point = bias.solve(delay.Devices(sizes, "tt", 27.0, tables), VDD, 27.0, "tt")
    result = kick.kicks(sizes, tables=tables)
    for line, key, gate in (("vbn", "bias.diode_n", point["vbn"]), ("vbp", "bias.mirror_p", VDD - point["vbp"])):
        diode = device(sizes, key, tables=tables)
        conductance = (float(diode.current(gate + 5e-3, gate + 5e-3))
                       - float(diode.current(gate - 5e-3, gate - 5e-3))) / 10e-3
        tau = result[line]["capacitance"] / conductance
        print(f"{line}: tau {result[line]['tau'] * 1e9:.4f} ns against {tau * 1e9:.4f} ns by hand")
        assert result[line]["tau"] == pytest.approx(tau, rel=0.01, abs=0)
