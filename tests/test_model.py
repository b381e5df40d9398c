import copy
import math

import numpy as np
import pytest

from avelo_vernier import bias, delay, vernier
from avelo_vernier.sizing_file import load
from conftest import CASES


def test_quantisation_noise_at_70_ps():
    noise = vernier.quantisation_noise(70e-12)
    print(f"quantisation noise at 70 ps: {noise * 1e12:.2f} ps")
    assert round(noise * 1e12, 1) == 20.2


def test_range_at_70_ps():
    span = vernier.full_scale(70e-12)
    print(f"range at 70 ps: {span * 1e9:.3f} ns")
    assert span == pytest.approx(17.92e-9, rel=1e-9)


def test_lap_margin():
    margin = vernier.lap_margin(3.35e-9, 70e-12)
    print(f"lap margin at 3.35 ns and 70 ps: {margin:.3f}")
    assert margin == pytest.approx(8 * 3.35 / (256 * 0.07))


@pytest.mark.parametrize("w, l, corner, temp, ohms", [
    (1.0, 10.0, "typ", 27.0, 2639.171),
    (1.0, 10.0, "typ", 85.0, 2664.103),
    (1.0, 10.0, "wcs", -20.0, 2879.130),
    (1.0, 0.86, "bcs", 27.0, 268.856),
    (0.5, 20.0, "typ", 27.0, 10296.25),
])
def test_rppd_against_ngspice(w, l, corner, temp, ohms):
    # Values from an ngspice operating point of the kit's rppd at 0.1 V
    value = bias.rppd(w, l, corner, temp)
    print(f"rppd {w}/{l} um {corner} {temp:g} C: {value:.3f} ohm, ngspice {ohms} ohm")
    assert value == pytest.approx(ohms, rel=5e-4)


def test_constant_gm_current_by_hand():
    """Square-law beta multiplier against the solver, all devices saturated."""
    sizes = copy.deepcopy(load(CASES / "model_sizing_01.toml"))
    sizes["bias"].update({
        "diode_n": {"w": 4.0, "l": 2.0, "nf": 2}, "mult_n": {"w": 16.0, "l": 2.0, "nf": 8},
        "mirror_p": {"w": 40.0, "l": 2.0, "nf": 8}, "out_p": {"w": 40.0, "l": 2.0, "nf": 8},
        "res": {"w": 1.0, "l": 15.0},
    })
    devices = delay.Devices(sizes, "tt", 27.0)
    solved = bias.solve(devices, 1.2, 27.0, "tt")

    # beta of the diode from two table points in strong inversion
    low = devices.tables.current("sg13_lv_nmos", "tt", 27.0, 0.5, 0.6, 2.0, 4.0, 2)
    high = devices.tables.current("sg13_lv_nmos", "tt", 27.0, 0.7, 0.6, 2.0, 4.0, 2)
    beta = 2 * ((math.sqrt(high) - math.sqrt(low)) / 0.2) ** 2

    # I = 2 (1 - 1 / sqrt(K))^2 / (beta n^2 R^2), K = 4, n the body factor of MN2
    resistance = bias.rppd(1.0, 15.0, "typ", 27.0)
    n = devices("bias.mult_n").body_factor()
    hand = 2 * (1 - 1 / math.sqrt(4)) ** 2 / (beta * n**2 * resistance**2)
    print(f"beta {beta * 1e6:.1f} uA/V2, n {n:.3f}, R {resistance:.0f} ohm: "
          f"hand {hand * 1e6:.2f} uA, solver {solved['reference'] * 1e6:.2f} uA")
    assert 0.8 < solved["reference"] / hand < 1.25
    assert solved["vbp"] - solved["nr"] > 0.3


def test_sensitivity_of_two_points():
    assert bias.sensitivity(70e-12, 70e-12, 1.14, 1.26) == 0
    value = bias.sensitivity(70e-12, 70e-12 * (1.26 / 1.14) ** 0.3, 1.14, 1.26)
    assert value == pytest.approx(0.3)
    # a swapped delta keeps the ratio, so S still comes out
    assert bias.sensitivity(-70e-12, -71e-12, 1.14, 1.26) == pytest.approx(bias.sensitivity(70e-12, 71e-12, 1.14, 1.26))
    with pytest.raises(delay.ModelError):
        bias.sensitivity(70e-12, -70e-12, 1.14, 1.26)


def test_bisect_finds_roots_element_by_element():
    roots = delay.bisect(lambda x: x**3, 0.0, 2.0, np.array([1.0, 8.0, 0.125]))
    assert roots == pytest.approx([1.0, 2.0, 0.5], abs=1e-8)


def test_uniform_interpolation_is_exact_on_nodes_and_holds_ends():
    curve = delay.Uniform(0.0, 0.5, [0.0, 1.0, 4.0, 9.0])
    assert curve(1.0) == pytest.approx(4.0)
    assert curve(-3.0) == 0.0 and curve(10.0) == 9.0
    surface = delay.Uniform2([0.0, 1.0, 2.0], [0.0, 1.0], [[0.0, 1.0], [1.0, 2.0], [2.0, 3.0]])
    assert surface(1.0, 0.5) == pytest.approx(1.5)


def test_prediction_of_a_pinned_sizing():
    figures = vernier.predict(load(CASES / "model_sizing_01.toml"), )
    print({key: value for key, value in figures.items() if key in ("tau_s", "tau_f", "delta", "sensitivity")})
    assert 2e-9 < figures["tau_f"] < figures["tau_s"] < 5e-9
    assert figures["range"] == pytest.approx(256 * figures["delta"])
    assert figures["quantisation_noise"] == pytest.approx(figures["delta"] / math.sqrt(12))
    assert abs(figures["sensitivity"]) < 1
    assert 0.1e-3 < figures["current"] < 1.5e-3


def test_supply_proportional_part_speeds_up_the_cell():
    sizes = load(CASES / "model_sizing_01.toml")
    devices = delay.Devices(sizes, "tt", 27.0)
    reference = bias.solve(devices, 1.2, 27.0, "tt")
    assert bias.proportional_current(1.2) == 0.0
    plain = delay.edge(devices, "s", 1.2, reference, True)
    extra = bias.proportional_current(1.2, 5e-6)
    faster = delay.edge(devices, "s", 1.2, reference, True, extra_current=extra, wave=plain.wave)
    print(f"edge {plain.delay * 1e12:.1f} ps, with {extra * 1e6:.1f} uA more {faster.delay * 1e12:.1f} ps")
    assert faster.delay < plain.delay * (1 - 0.5 * extra / plain.current)


def test_starving_device_names_map_to_their_models():
    devices = delay.Devices(load(CASES / "model_sizing_01.toml"), "tt", 27.0)
    assert devices("bias.startup_pull").model == "sg13_lv_pmos"
    assert devices("slow.starve_n").model == "sg13_lv_nmos"
    with pytest.raises(delay.ModelError):
        devices("bias.res")
