"""Tests of the conversion and mismatch testbenches without ngspice."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from avelo_vernier import edges  # noqa: E402
import conversion  # noqa: E402
import mismatch  # noqa: E402
import timestep  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LAUNCH = 41.25e-9
FAST_STAGE = 1000e-12


def hand_log():
    return (CASES / "mismatch_hand.txt").read_text()


def widths_log(widths, laps=2):
    """A log of tap times whose slow stages exceed the fast ring's 1 ns by the given widths in ps."""
    lines = []
    for ring in edges.RINGS:
        time = LAUNCH
        for code in range(laps * edges.TAPS + 1):
            lap, tap = divmod(code, edges.TAPS)
            if code:
                time += FAST_STAGE + (widths[code - 1] * 1e-12 if ring == "s" else 0.0)
            lines.append(f"{edges.edge_name(ring, tap, lap):<20}=  {time:.6e}")
    lines += ["vbn_max             =  4.278454e-01 at=  4.114923e-08",
              "vbn_min             =  4.261936e-01 at=  5.801589e-08",
              "vbp_max             =  6.080714e-01 at=  5.472314e-08",
              "vbp_min             =  6.059870e-01 at=  4.652636e-08"]
    return "\n".join(lines) + "\n"


def drop(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(f"{name} "))


# mismatch deck
def test_mismatch_deck_takes_its_seed_from_the_header():
    text = mismatch.deck("/run/header.spice", "/run/cells.spice", 1.2)
    assert ".include /run/header.spice" in text
    assert ".include /run/cells.spice" in text
    assert not re.search(r"(?im)^\s*\.option.*\bseed\b", text)
    assert "rndseed" not in text
    assert "set num_threads=1" in text


def test_mismatch_deck_measures_two_laps():
    text = mismatch.deck("h", "n", 1.2)
    for key in edges.edge_keys(2):
        assert f"meas tran {edges.edge_name(*key)} when" in text
    assert "t_s0_l2 when v(tap_s0)=0.6 rise=2" in text
    assert "t_s1_l2" not in text and "_l3" not in text
    assert "meas tran vbn_max max v(xdut.vbn)" in text
    assert "meas tran vbp_min min v(xdut.vbp)" in text
    assert "to=$&t_s0_l2" in text


# figures of a hand-made sample
def test_mismatch_figures_of_hand_case():
    # Fast stages take 1 ns. Slow stages take 1 ns plus the code width, in ps:
    # codes 1 to 7 and 16 (even laps) 62, except code 3 at 98; codes 8 to 15
    # (odd lap) 79, except code 12 at 35. The 16 widths add to 1120 ps, so the
    # LSB is 70 ps, the even mean 532/8 = 66.5 ps and the odd mean 588/8 = 73.5 ps.
    # DNL is -8/70 and +28/70 (code 3) on the even codes, +9/70 and -35/70
    # (code 12) on the odd ones. INL at the lower edge of each code runs
    # 0 -8 -16 +12 +4 -4 -12 (codes 1 to 7), -20 -11 -2 +7 +16 -19 -10 -1
    # (codes 8 to 15) and +8 (code 16), all over 70.
    result = mismatch.figures(hand_log())
    assert result["lsb_ps"] == pytest.approx(70.0, abs=1e-6)
    assert result["delta_even_ps"] == pytest.approx(66.5, abs=1e-6)
    assert result["delta_odd_ps"] == pytest.approx(73.5, abs=1e-6)
    assert result["dnl_even_lsb"] == pytest.approx(28 / 70, abs=1e-9)
    assert result["dnl_odd_lsb"] == pytest.approx(35 / 70, abs=1e-9)
    assert result["inl_even_lsb"] == pytest.approx(16 / 70, abs=1e-9)
    assert result["inl_odd_lsb"] == pytest.approx(20 / 70, abs=1e-9)
    assert result["vbn_excursion_mv"] == pytest.approx(1.6518, abs=1e-6)
    assert result["vbp_excursion_mv"] == pytest.approx(2.0844, abs=1e-6)
    assert result["delta_even_tap0_ps"] == pytest.approx(62.0, abs=1e-6)
    assert result["delta_even_tap3_ps"] == pytest.approx(98.0, abs=1e-6)
    assert result["delta_odd_tap4_ps"] == pytest.approx(35.0, abs=1e-6)
    assert result["delta_odd_tap0_ps"] == pytest.approx(79.0, abs=1e-6)
    assert set(mismatch.order()) <= set(result)


def test_mismatch_figures_agree_with_the_conversion_arithmetic():
    result = mismatch.figures(hand_log())
    conversion_figures = edges.figures(edges.read_edges(hand_log(), laps=2), laps=2)
    for name in ("lsb_ps", "delta_even_ps", "delta_odd_ps"):
        assert result[name] == pytest.approx(conversion_figures[name], abs=1e-9)


# per-lap DNL and INL, the larger on either polarity
@pytest.mark.parametrize("widths, expected", [
    # even codes 62 with 98 at code 3, odd codes 79 with 35 at code 12
    ([62, 62, 98, 62, 62, 62, 62, 79, 79, 79, 79, 35, 79, 79, 79, 62],
     {"dnl_even_lsb": 28 / 70, "dnl_odd_lsb": 35 / 70, "inl_even_lsb": 16 / 70, "inl_odd_lsb": 20 / 70}),
    # even codes 74 with 42 at code 2, odd codes all 70: DNL +4/70 and -28/70,
    # INL 0 +4 -24 -20 -16 -12 -8 (codes 1 to 7), -4 on codes 8 to 16
    ([74, 42, 74, 74, 74, 74, 74, 70, 70, 70, 70, 70, 70, 70, 70, 74],
     {"dnl_even_lsb": 28 / 70, "dnl_odd_lsb": 0.0, "inl_even_lsb": 24 / 70, "inl_odd_lsb": 4 / 70}),
])
def test_per_lap_linearity(widths, expected):
    result = mismatch.figures(widths_log(widths))
    assert result["lsb_ps"] == pytest.approx(70.0, abs=1e-6)
    for name, value in expected.items():
        assert result[name] == pytest.approx(value, abs=1e-6)


def test_negative_code_width_is_reported_not_refused():
    widths = [62, 62, -10, 62, 62, 62, 62, 79, 79, 79, 79, 35, 79, 79, 79, 62]
    result = mismatch.figures(widths_log(widths))
    assert result["delta_even_tap3_ps"] == pytest.approx(-10.0, abs=1e-6)
    assert result["dnl_even_lsb"] > 1


# inputs that must fail
def test_missing_edge_fails():
    with pytest.raises(edges.EdgeError, match="no value for t_f4_l1"):
        mismatch.figures(drop(hand_log(), "t_f4_l1"))


def test_failed_edge_fails():
    text = drop(hand_log(), "t_s2_l1")
    text += " meas tran t_s2_l1 when v(tap_s2)=0.6 fall=1 td=4.1e-08 failed!\n"
    with pytest.raises(edges.EdgeError, match="t_s2_l1 failed"):
        mismatch.figures(text)


def test_garbled_edge_fails():
    text = hand_log().replace("t_s5_l1             =  5.515000e-08", "t_s5_l1             =  5.515.000e-08")
    with pytest.raises(edges.EdgeError, match="garbled line for t_s5_l1"):
        mismatch.figures(text)


def test_four_lap_log_is_not_read_as_two():
    # a log that lacks the mismatch bench's last edge must not borrow another lap's
    text = drop(hand_log(), "t_f0_l2") + "t_f0_l3             =  5.825000e-08\n"
    with pytest.raises(edges.EdgeError, match="t_f0_l2"):
        mismatch.figures(text)


def test_negative_mean_width_fails():
    with pytest.raises(edges.EdgeError, match="not positive"):
        mismatch.figures(widths_log([10, -20] * 8))


# bias excursion
def test_excursion_lines():
    excursions = conversion.excursions_mv(hand_log())
    assert excursions["vbn_excursion_mv"] == pytest.approx(1.6518, abs=1e-6)
    assert excursions["vbp_excursion_mv"] == pytest.approx(2.0844, abs=1e-6)


@pytest.mark.parametrize("name", ["vbn_max", "vbn_min", "vbp_max", "vbp_min"])
def test_missing_excursion_line_fails(name):
    with pytest.raises(edges.EdgeError, match=f"no value for {name}"):
        conversion.excursions_mv(drop(hand_log(), name))


def test_failed_excursion_measure_fails():
    text = drop(hand_log(), "vbp_max")
    text += " meas tran vbp_max max v(xdut.vbp) from=4.1e-08 to=5.837e-08 failed!\n"
    with pytest.raises(edges.EdgeError, match="vbp_max failed"):
        conversion.excursions_mv(text)


def test_swapped_extremes_fail():
    text = hand_log().replace("vbn_max             =  4.278454e-01", "vbn_max             =  4.200000e-01")
    with pytest.raises(conversion.BenchError, match="vbn"):
        conversion.excursions_mv(text)


def test_conversion_bench_prints_excursions():
    text = (CASES / "conversion_hand.txt").read_text()
    text += "\nvbn_max = 4.3e-01 at= 5e-08\nvbn_min = 4.2e-01 at= 6e-08\nvbp_max = 6.1e-01 at= 5e-08\n" \
            "vbp_min = 6.0e-01 at= 6e-08\n"
    result = conversion.results(text)
    assert result["vbn_excursion_mv"] == pytest.approx(10.0, abs=1e-9)
    assert result["vbp_excursion_mv"] == pytest.approx(10.0, abs=1e-9)


# accuracy of the conversion deck
def tran_lines(text):
    return [line.split() for line in text.splitlines() if line.strip().startswith("tran ")]


def test_conversion_deck_has_no_whole_run_maximum_step():
    text = conversion.deck("h", "n", 1.2)
    [words] = tran_lines(text)
    assert len(words) == 3
    assert "set nostepsizelimit" in text
    assert f".option reltol={conversion.RELTOL:g}" in text


def test_conversion_deck_with_a_maximum_step():
    text = conversion.deck("h", "n", 1.2, max_step=5e-12)
    [words] = tran_lines(text)
    assert words[-1] == "5e-12"
    assert "nostepsizelimit" not in text


def test_bias_wait_comes_before_the_launch():
    assert conversion.ENABLE >= conversion.BIAS_WAIT > conversion.RAMP
    assert conversion.LAUNCH > conversion.ENABLE + conversion.EDGE
    text = conversion.deck("h", "n", 1.2)
    assert f"pwl(0 0 {conversion.ENABLE:g} 0" in text
    assert f"td={conversion.LAUNCH:g}" in text


def test_tightened_setting():
    [(chosen, reltol, step), (tightened, fine_reltol, fine_step)] = timestep.tightened(1e-5, None)
    assert (chosen, reltol, step, tightened, fine_step) == ("chosen", 1e-5, None, "tightened", None)
    assert fine_reltol == pytest.approx(1e-6)
    (_, _, step), (_, reltol, fine_step) = timestep.tightened(1e-5, 10e-12)
    assert reltol == pytest.approx(1e-6) and fine_step == pytest.approx(step / 2)


def test_run_cost():
    log = ("Transient timepoints = 9120\nAccepted timepoints = 7002\nRejected timepoints = 2118\n"
           "Total analysis time (seconds) = 412.5\n")
    cost = timestep.run_cost(log)
    assert cost == {"cpu_s": 412.5, "points": 9120, "accepted": 7002, "rejected": 2118}
    assert timestep.run_cost("Total analysis time (seconds) = 3.0\n")["points"] is None
    with pytest.raises(Exception, match="no analysis time"):
        timestep.run_cost("Transient timepoints = 9120\n")


# edges over two and four laps
@pytest.mark.parametrize("laps", [2, 4])
def test_edges_over_laps(laps):
    keys = edges.edge_keys(laps)
    assert len(keys) == len(edges.RINGS) * (laps * edges.TAPS + 1)
    assert keys[-1] == ("f", 0, laps)
    widths = [70 + (5 if (code // edges.TAPS) % 2 else -5) for code in range(1, laps * edges.TAPS + 1)]
    times = edges.read_edges(widths_log(widths, laps), laps=laps)
    result = edges.figures(times, laps=laps)
    assert result["delta_even_ps"] == pytest.approx(65.0, abs=1e-6)
    assert result["delta_odd_ps"] == pytest.approx(75.0, abs=1e-6)
    assert result["lsb_ps"] == pytest.approx(70.0, abs=1e-6)
    assert result["tau_f_ns"] == pytest.approx(1.0, abs=1e-9)
    assert len(edges.code_widths(times, laps)) == laps * edges.TAPS


def test_four_laps_stay_the_default():
    assert edges.LAPS == 4
    assert edges.edge_keys() == edges.edge_keys(4)
    text = conversion.deck("h", "n", 1.2)
    assert "t_s0_l4 when" in text and "t_s1_l4" not in text


def test_two_lap_edges_read_as_four_fail():
    with pytest.raises(edges.EdgeError, match="no value"):
        edges.read_edges(hand_log())


@pytest.mark.parametrize("laps", [0, -1, 2.0, True])
def test_laps_must_be_whole(laps):
    with pytest.raises(edges.EdgeError, match="laps"):
        edges.edge_keys(laps)
