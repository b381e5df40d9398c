import math

import numpy as np
import pytest

from avelo_vernier import cli, delay, mismatch, race, sizing, vernier
from conftest import CASES

TAU_S = 3.3e-9
DELTA = 70e-12


# Code count of the lap bits

@pytest.mark.parametrize("lap_bits, codes", [(1, 16), (4, 128), (5, 256)])
def test_code_count_of_eight_cells(lap_bits, codes):
    assert vernier.code_count(lap_bits) == codes
    assert race.counter(lap_bits)[0] == codes


@pytest.mark.parametrize("lap_bits", [0, -1, 4.0, "4", True, None])
def test_lap_bits_that_are_not_a_whole_number_from_one_fail(lap_bits):
    with pytest.raises(delay.ModelError):
        vernier.code_count(lap_bits)
    with pytest.raises(race.RaceError):
        race.counter(lap_bits)
    with pytest.raises(race.RaceError):
        race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA), lap_bits=lap_bits)


def test_five_lap_bits_keep_the_counter():
    assert race.counter(race.LAP_BITS) == (race.CODES, race.FULL_LAPS, race.SATURATION, race.STOP_STAGES)
    assert (race.CODES, race.FULL_LAPS, race.SATURATION) == (256, 32, 63)
    assert vernier.CODES == 256


def test_four_bit_figures_by_hand():
    # 128 codes of 70 ps: full scale 8.96 ns, lap margin 8 * 3.35 / 8.96 = 2.991
    assert vernier.full_scale(DELTA, 128) == pytest.approx(8.96e-9, rel=1e-12)
    assert vernier.lap_margin(3.35e-9, DELTA, codes=128) == pytest.approx(8 * 3.35 / 8.96, rel=1e-12)
    assert vernier.lap_margin(3.35e-9, DELTA, codes=128) == pytest.approx(2 * vernier.lap_margin(3.35e-9, DELTA))


# Race model with a 4-bit counter

def four_bit_race():
    return race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA), lap_bits=4)


def test_four_bit_edges_end_at_code_128():
    edges = four_bit_race().edges()
    assert edges.size == 129
    assert np.allclose(edges[1:], np.arange(1, 129) * DELTA, rtol=0, atol=1e-15)


def test_four_bit_model_follows_the_table():
    cases = [(f"mid-code {k}", (k + 0.5) * DELTA) for k in range(128)]
    for lap in range(17):
        cases.append((f"1 ps below lap boundary {lap}", 8 * lap * DELTA - 1e-12))
        cases.append((f"1 ps above lap boundary {lap}", 8 * lap * DELTA + 1e-12))
    cases += [("127.5 LSB", 127.5 * DELTA), ("128.5 LSB", 128.5 * DELTA), ("10 ns", 10e-9),
              ("20 ns", 20e-9), ("no STOP", math.inf), ("STOP 0.1 ns before START", -0.1e-9)]
    print(f"converting {len(cases)} intervals with a 4-bit counter")
    result = four_bit_race().convert([dt for _, dt in cases])
    got = list(zip(result.code[0].tolist(), result.overflow[0].tolist()))
    expected = [race.table_result(dt, DELTA, codes=128) for _, dt in cases]
    wrong = [(label, code, want) for (label, _), code, want in zip(cases, got, expected) if code != want]
    assert wrong == []
    assert race.table_result(128.5 * DELTA, DELTA, codes=128) == (127, 1)


@pytest.mark.parametrize("lap_bits, result", [(4, (127, 1)), (5, (130, 0))])
def test_overflow_follows_the_lap_bits(lap_bits, result):
    chip = race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA), lap_bits=lap_bits)
    conversion = chip.convert([130.5 * DELTA])
    assert (int(conversion.code[0, 0]), int(conversion.overflow[0, 0])) == result


def test_four_bit_study_judges_codes_1_to_127():
    rings = {"slow": race.stages(TAU_S), "fast": race.stages(TAU_S - DELTA), "sigma_slow": 0.0,
             "sigma_fast": 0.0, "tau_s": TAU_S, "tau_f": TAU_S - DELTA}
    result = race.study(rings, 5e-9, 10, seed=1, lap_bits=4)
    assert result["chip"]["codes"].tolist() == list(range(1, 128))
    assert result["problems"] == []


def test_race_command_takes_the_lap_bits_of_a_specification(tmp_path, monkeypatch, capsys):
    seen = {}
    study = race.study

    def watched(*arguments, **options):
        seen["lap_bits"] = options["lap_bits"]
        return study(*arguments, **options)
    rings = {"slow": race.stages(TAU_S), "fast": race.stages(TAU_S - DELTA), "sigma_slow": 1e-12,
             "sigma_fast": 1e-12, "tau_s": TAU_S, "tau_f": TAU_S - DELTA}
    monkeypatch.setattr(race, "sizing_rings", lambda sizing: rings)
    monkeypatch.setattr(race, "study", watched)
    status = cli.main(["race", "--spec", str(CASES / "sizing_spec_4_lap_bits.toml"), "--shots", "10",
                       "--png", str(tmp_path / "race.png")])
    print(capsys.readouterr().out)
    assert status == 0 and seen == {"lap_bits": 4}


def test_race_command_refuses_a_misspelt_specification(tmp_path, capsys):
    spec = tmp_path / "spec.toml"
    spec.write_text('[converter]\nlap_bit = 4\n[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\nname = "lsb"\n'
                    'figure = "lsb_ps"\nmax = 77.0\n')
    status = cli.main(["race", "--spec", str(spec), "--png", str(tmp_path / "race.png")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2
    assert f"{spec}: converter: unknown key 'lap_bit'" in error
    assert not (tmp_path / "race.png").exists()


# Drawn chips of the mismatch budget

def spread(edge):
    return {"sigma_edge": {(ring, falling): edge for ring in "sf" for falling in (True, False)},
            "sigma_tap": {(ring, falling): 0.0 for ring in "sf" for falling in (True, False)},
            "mean_widths": {True: 60e-12, False: 80e-12}}


def test_four_bit_chips_hold_codes_1_to_127():
    widths = mismatch.chip_widths(spread(0.0), chips=3, codes=128)
    assert widths.shape == (3, 127)
    assert np.allclose(widths[:, :7], 60e-12) and np.allclose(widths[:, 119:], 80e-12)


def test_fail_share_takes_the_code_count():
    figures = spread(7e-12)
    share = mismatch.fail_share(figures, chips=2000, codes=128)
    dnl, inl = mismatch.linearity(mismatch.chip_widths(figures, chips=2000, codes=128))
    print(f"chips beyond a limit with 128 codes: {share['either']:.4f}")
    assert share["dnl"] == pytest.approx(float((dnl > mismatch.DNL_LIMIT).mean()), abs=0)
    assert share["inl"] == pytest.approx(float((inl > mismatch.INL_LIMIT).mean()), abs=0)
    assert share["either"] > 0


def test_budget_prediction_passes_the_code_count(monkeypatch):
    monkeypatch.setattr(mismatch, "budget", lambda *arguments: spread(7e-12))
    figures = mismatch.predict(None, chips=2000, codes=128)
    assert figures["fail_share"] == mismatch.fail_share(spread(7e-12), chips=2000, codes=128)["either"]
    with pytest.raises(mismatch.MismatchError):
        mismatch.predict(None, chips=2000, codes=100)


@pytest.mark.parametrize("codes", [0, 8, 100, 128.0, True])
def test_code_counts_that_are_not_whole_laps_fail(codes):
    with pytest.raises(mismatch.MismatchError):
        mismatch.chip_widths(spread(0.0), chips=2, codes=codes)


def test_size_refuses_spec_before_any_prediction(tmp_path):
    spec = tmp_path / "spec.toml"
    spec.write_text('[converter]\nlap_bits = 0\n[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\nname = "lsb"\n'
                    'figure = "lsb_ps"\nmax = 77.0\n')
    status = cli.main(["size", "--spec", str(spec), "--out", str(tmp_path / "out.toml")])
    assert status == 2
    assert not (tmp_path / "out.toml").exists()
    assert sizing.load_spec()["converter"]["lap_bits"] == 5
