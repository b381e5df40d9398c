import math

import numpy as np
import pytest

from avelo_vernier import cli, race
from conftest import CASES

PS = 1e-12
TAU_S = 3.3e-9
DELTA = 70e-12


def textbook(**options):
    return race.Race(race.stages(110 * PS), race.stages(90 * PS), **options)


# Textbook case of the explanatory article

@pytest.mark.parametrize("dt_ps, crossing, code", [(100, 5, 5), (99, 5, 4), (101, 6, 5), (110, 6, 5)])
def test_textbook_crossing_stage(dt_ps, crossing, code):
    result = textbook().convert([dt_ps * PS])
    print(f"{dt_ps} ps: crossing stage {result.crossing[0, 0]}, code {result.code[0, 0]}")
    assert result.crossing[0, 0] == crossing
    assert result.code[0, 0] == code and result.overflow[0, 0] == 0


def test_textbook_quantisation_noise():
    # The 110 ps ring laps in 880 ps, so the sweep stays below 40 codes with the latch delays at zero
    rings = textbook(start_lap_delay=0.0, stop_delay=0.0)
    points = 100
    dt = (np.arange(1 * points, 40 * points) + 0.5) / points * 20 * PS
    result = rings.convert(dt)
    assert not result.overflow.any()
    assert np.array_equal(result.code[0], np.floor(dt / (20 * PS)).astype(int))
    error = dt - race.centres(rings.edges())[result.code[0]]
    rms = math.sqrt(np.mean(error ** 2))
    print(f"{dt.size} intervals over 39 codes: {rms / PS:.3f} ps rms, delta / sqrt(12) = "
          f"{20 / math.sqrt(12):.3f} ps")
    assert rms == pytest.approx(20 * PS / math.sqrt(12), rel=0.005)


def hand_crossing_spread(dt, delta, sigma, last=20):
    """Mean and standard deviation of the crossing stage from P(crossed by n) ~ Phi((n delta - dt) / sigma_n).

    The gap at stage n is dt - n delta plus n slow and n fast stage errors,
    so sigma_n = sigma sqrt(2 n). Crossings that undo themselves are ignored.
    """
    crossed = [0.0]
    for n in range(1, last + 1):
        sigma_n = sigma * math.sqrt(2 * n)
        crossed.append(0.5 * (1 + math.erf((n * delta - dt) / sigma_n / math.sqrt(2))))
    probability = [crossed[n] - crossed[n - 1] for n in range(1, last + 1)]
    mean = sum(n * p for n, p in zip(range(1, last + 1), probability))
    variance = sum((n - mean) ** 2 * p for n, p in zip(range(1, last + 1), probability))
    return mean, math.sqrt(variance)


def test_mismatch_spread_of_the_crossing_stage():
    rings = textbook(mismatch_slow=3 * PS, mismatch_fast=3 * PS, seed=20240)
    crossing = rings.convert([100 * PS], shots=1000, new_chip=True).crossing[:, 0]
    stages, counts = np.unique(crossing, return_counts=True)
    mean, sigma = hand_crossing_spread(100, 20, 3)
    print("crossing stage histogram:", dict(zip(stages.tolist(), counts.tolist())))
    print(f"simulated: mean {crossing.mean():.3f}, standard deviation {crossing.std():.3f}")
    print(f"hand estimate: mean {mean:.3f}, standard deviation {sigma:.3f}")
    assert crossing.std() == pytest.approx(sigma, rel=0.2)
    assert crossing.mean() == pytest.approx(mean, abs=0.15)


def test_same_seed_gives_the_same_draws():
    options = dict(mismatch_slow=3 * PS, mismatch_fast=3 * PS, jitter_start=2 * PS, jitter_stop=2 * PS,
                   jitter_stage=1 * PS)
    first = textbook(seed=7, **options)
    second = textbook(seed=7, **options)
    other = textbook(seed=8, **options)
    assert np.array_equal(first.slow, second.slow) and not np.array_equal(first.slow, other.slow)
    runs = [rings.convert([100 * PS, 300 * PS], shots=50).crossing for rings in (first, second, other)]
    assert np.array_equal(runs[0], runs[1]) and not np.array_equal(runs[0], runs[2])


# Code edges

def test_ideal_edges_are_whole_lsbs():
    edges = race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA)).edges()
    assert edges[0] == -np.inf and edges.size == race.CODES + 1
    assert np.allclose(edges[1:], np.arange(1, race.CODES + 1) * DELTA, rtol=0, atol=1e-3 * PS)


def test_edges_agree_with_conversions():
    chip = race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA), mismatch_slow=40 * PS,
                     mismatch_fast=40 * PS, offset=np.linspace(-5, 5, 8) * PS, seed=3)
    edges = chip.edges()
    widths = np.diff(edges)[1:]
    present = [k for k in range(1, race.CODES) if widths[k - 1] > 0]
    print(f"{race.CODES - 1 - len(present)} codes missing on this chip")
    assert len(present) < race.CODES - 1
    centres = race.centres(edges)
    result = chip.convert([centres[k] for k in present])
    assert result.code[0].tolist() == present
    below = chip.convert([edges[k] - 0.01 * PS for k in present])
    assert np.all(below.code[0] < np.array(present))


@pytest.mark.parametrize("slow, fast", [
    (np.full((8, 3), TAU_S), race.stages(TAU_S)),
    (race.stages(TAU_S), race.stages(-1.0)),
    (race.stages(math.nan), race.stages(TAU_S)),
])
def test_bad_stage_delays_fail(slow, fast):
    with pytest.raises(race.RaceError):
        race.Race(slow, fast)


@pytest.mark.parametrize("options", [
    {"mismatch_slow": "3 ps"}, {"mismatch_fast": -1 * PS}, {"mismatch_slow": np.zeros((8, 3))},
    {"jitter_stage": math.nan}, {"offset": [math.inf] * 8},
])
def test_bad_mismatch_jitter_or_offset_fails(options):
    with pytest.raises(race.RaceError):
        textbook(**options)


def test_new_chips_need_a_sigma():
    rings = textbook(mismatch_slow=np.full((8, 2), 1 * PS))
    with pytest.raises(race.RaceError, match="need a mismatch sigma"):
        rings.convert([100 * PS], shots=10, new_chip=True)


@pytest.mark.parametrize("dt", [[math.nan], [], [-math.inf]])
def test_bad_intervals_fail(dt):
    with pytest.raises(race.RaceError):
        textbook().convert(dt)


# Linearity figures and their check

def test_linearity_by_hand():
    # Two-cell laps, codes 1 to 6: the widths add up to 420 ps, so the LSB is 70 ps
    widths = np.array([56, 84, 70, 91, 49, 70]) * PS
    figures = race.linearity(widths, first_code=1, cells=2)
    # DNL = width / 70 - 1
    assert figures["lsb"] == pytest.approx(70 * PS)
    assert figures["dnl"] == pytest.approx([-0.2, 0.2, 0.0, 0.3, -0.3, 0.0])
    # INL at each lower edge: running sum of the DNL before it
    assert figures["inl"] == pytest.approx([0.0, -0.2, 0.0, 0.0, 0.3, 0.0], abs=1e-12)
    # Even laps hold codes 1, 4 and 5, odd laps codes 2, 3 and 6
    assert figures["delta_even"] == pytest.approx((56 + 91 + 49) / 3 * PS)
    assert figures["delta_odd"] == pytest.approx((84 + 70 + 70) / 3 * PS)


def uniform():
    return np.full(race.CODES - 1, DELTA)


def with_dnl(values):
    """Widths of codes 1 to 255 with the given DNL at some codes, the rest sharing the balance."""
    widths = uniform()
    others = np.ones(widths.size, bool)
    for code, value in values.items():
        widths[code - 1] = DELTA * (1 + value)
        others[code - 1] = False
    widths[others] -= (widths.sum() - DELTA * widths.size) / others.sum()
    return widths


@pytest.mark.parametrize("values, failing", [
    ({1: 0.51}, True), ({1: 0.49}, False), ({255: -0.51}, True), ({255: -0.49}, False),
])
def test_dnl_just_past_and_just_inside(values, failing):
    problems = race.check_linearity(with_dnl(values))
    print(problems)
    assert bool(problems) is failing
    assert all(problem.startswith("DNL") for problem in problems)


@pytest.mark.parametrize("values, worst", [
    ({1: 0.8, 255: 0.6}, "DNL +0.800 LSB at code 1 "),
    ({1: 0.6, 255: 0.8}, "DNL +0.800 LSB at code 255 "),
    ({1: -0.8, 255: 0.6}, "DNL -0.800 LSB at code 1 "),
    ({1: 0.6, 255: -0.8}, "DNL -0.800 LSB at code 255 "),
])
def test_worst_dnl_in_both_orders(values, worst):
    problems = race.check_linearity(with_dnl(values))
    print(problems)
    assert problems[0].startswith(worst)


def with_inl(peak, dip):
    """Widths whose INL rises to peak at code 64, returns at 128, falls to -dip at 192 and returns."""
    edges = np.arange(race.CODES, dtype=float)
    profile = np.interp(edges, [0, 63, 127, 191, 255], [0, peak, 0, -dip, 0])
    return np.diff((edges + profile) * DELTA)


@pytest.mark.parametrize("peak, dip, failing", [
    (1.01, 0.5, True), (0.99, 0.5, False), (0.5, 1.01, True), (0.5, 0.99, False),
])
def test_inl_just_past_and_just_inside(peak, dip, failing):
    problems = race.check_linearity(with_inl(peak, dip))
    print(problems)
    assert bool(problems) is failing
    assert all(problem.startswith("INL") for problem in problems)


@pytest.mark.parametrize("peak, dip, worst", [
    (1.2, 1.1, "INL +1.200 LSB at code 64 "),
    (1.1, 1.2, "INL -1.200 LSB at code 192 "),
])
def test_worst_inl_positive_and_negative(peak, dip, worst):
    problems = race.check_linearity(with_inl(peak, dip))
    print(problems)
    assert problems == [next(problem for problem in problems if problem.startswith("INL"))]
    assert problems[0].startswith(worst)


def alternating(split):
    codes = np.arange(1, race.CODES)
    return np.where((codes // race.CELLS) % 2 == 0, DELTA + split / 2, DELTA - split / 2)


@pytest.mark.parametrize("split_ps, failing", [(7.05, True), (6.95, False)])
def test_polarity_just_past_and_just_inside(split_ps, failing):
    widths = alternating(split_ps * PS)
    figures = race.linearity(widths)
    problems = race.check_linearity(widths)
    print(f"delta_even - delta_odd = {(figures['delta_even'] - figures['delta_odd']) / PS:.3f} ps: {problems}")
    assert bool(problems) is failing
    assert all(problem.startswith("|delta_even - delta_odd|") for problem in problems)


def test_seven_ps_alternation_alone_keeps_inl_small():
    # Eight codes 3.5 ps wide of the mean add 28 ps within a lap, about 0.4 LSB,
    # so the INL limit alone would pass this split and the polarity bound must be judged
    figures = race.linearity(alternating(7 * PS))
    inl = np.abs(figures["inl"]).max()
    print(f"end-point INL of a 7 ps alternation: {inl:.3f} LSB")
    assert inl == pytest.approx(4 * 7 / 70, abs=0.03)
    assert race.check_linearity(alternating(7.2 * PS)) == [
        "|delta_even - delta_odd| = 7.20 ps is beyond 7 ps"]


@pytest.mark.parametrize("split_ps, failing", [(7.05, True), (6.95, False)])
def test_polarity_of_model_rings(split_ps, failing):
    fast = race.stages(TAU_S - DELTA - split_ps * PS / 2, TAU_S - DELTA + split_ps * PS / 2)
    rings = race.Race(race.stages(TAU_S), fast)
    widths = np.diff(rings.edges())[1:]
    problems = race.check_linearity(widths)
    print(problems)
    assert bool(problems) is failing


@pytest.mark.parametrize("widths", [
    [], [DELTA], ["seventy"] * 10, [DELTA, math.nan, DELTA], [DELTA, math.inf], [0.0, 0.0, 0.0],
    [[DELTA, DELTA], [DELTA, DELTA]], None,
])
def test_missing_or_garbled_widths_fail(widths):
    problems = race.check_linearity(widths)
    print(problems)
    assert problems and problems[0].startswith("linearity not judged")
    with pytest.raises(race.RaceError):
        race.linearity(widths)


def test_widths_of_one_polarity_fail():
    problems = race.check_linearity(np.full(7, DELTA))
    assert problems == ["polarity not judged: the widths do not cover an even and an odd lap"]


# avelo-vernier race

def test_race_command(tmp_path, capsys):
    png = tmp_path / "race.png"
    status = cli.main(["race", "--shots", "40", "--png", str(png)])
    output = capsys.readouterr().out
    print(output)
    assert status == 0
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    for figure in ("LSB", "DNL", "INL", "delta_even", "delta_odd", "standard deviation", "histogram",
                   "linearity check"):
        assert figure in output


def test_race_command_rejects_a_bad_sizing(tmp_path, capsys):
    status = cli.main(["race", "--sizing", str(CASES / "sizing_garbled_value.toml"),
                       "--png", str(tmp_path / "race.png")])
    assert status == 2
    assert "sizing_garbled_value.toml" in capsys.readouterr().err
    assert not (tmp_path / "race.png").exists()


def fake_rings(sigma):
    return {"slow": race.stages(TAU_S), "fast": race.stages(TAU_S - DELTA), "sigma_slow": sigma,
            "sigma_fast": sigma, "tau_s": TAU_S, "tau_f": TAU_S - DELTA}


@pytest.mark.parametrize("sigma_ps, verdict", [(0.0, "linearity check of the chip passed"),
                                               (40.0, "linearity check of the chip FAILED:")])
def test_summary_says_whether_the_check_passed(sigma_ps, verdict):
    result = race.study(fake_rings(sigma_ps * PS), 5e-9, 20, seed=1)
    lines = race.summary(result)
    print("\n".join(lines))
    assert verdict in lines
