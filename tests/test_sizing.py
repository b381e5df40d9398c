import re

import pytest

from avelo_vernier import cli, sizing, sizing_file
from conftest import CASES, ROOT

SIZING = ROOT / "sizing" / "vernier_core.toml"
TARGET = {"tau_s_ns": 3.3, "lsb_ps": 70.0, "corner": "tt", "temp": 27.0}
ONE_ROW_SPEC = ('[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\nname = "lsb"\nfigure = "lsb_ps"\n'
                'min = 63.0\nmax = 77.0\ntemps = [27.0]\n')


def fake_predictions(values):
    """Predicted points whose LSB takes the given values, in ps, one per corner."""
    base = {"delta": 70e-12, "range": 256 * 70e-12, "current": 0.7e-3, "lsb_change": 0.01,
            "lap_margin": 1.4, "delta_rising": 70e-12, "delta_falling": 70e-12, "tau_s": 3.3e-9,
            "tau_f": 3.23e-9, "sensitivity": 0.1}
    points = {}
    for (corner, value) in zip(("tt", "ss", "ff"), values):
        points[(corner, 27.0)] = dict(base, delta=value * 1e-12, range=256 * value * 1e-12)
    return points


def spec_with(row):
    spec = sizing.load_spec()
    spec["row"] = [dict(row, corners=["tt", "ss", "ff"], temps=[27.0])]
    return spec


@pytest.mark.parametrize("values, met", [
    ((70, 63.0, 77.0), True),
    ((70, 62.99, 77.0), False),
    ((70, 63.0, 77.01), False),
])
def test_lsb_row_just_inside_and_just_past(values, met):
    spec = spec_with({"name": "lsb", "figure": "lsb_ps", "min": 63.0, "max": 77.0})
    verdict = sizing.judge(spec, fake_predictions(values))[0]
    print(sizing.describe(verdict))
    assert verdict["met"] is met


@pytest.mark.parametrize("values", [(70, 50, 90), (70, 90, 50)])
def test_worst_points_in_both_orders(values):
    spec = spec_with({"name": "lsb", "figure": "lsb_ps", "min": 63.0, "max": 77.0})
    verdict = sizing.judge(spec, fake_predictions(values))[0]
    assert verdict["low"][0] == pytest.approx(50)
    assert verdict["high"][0] == pytest.approx(90)
    low_corner = "ss" if values[1] == 50 else "ff"
    assert verdict["low"][1] == low_corner


def test_row_with_no_point_fails():
    spec = spec_with({"name": "lsb", "figure": "lsb_ps", "min": 63.0})
    spec["row"][0]["temps"] = [85.0]
    with pytest.raises(sizing.SpecError):
        sizing.judge(spec, fake_predictions((70, 70, 70)))


def test_missing_and_garbled_specifications_fail(tmp_path):
    with pytest.raises(sizing.SpecError):
        sizing.load_spec(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[target\ntau_s_ns = 3.3\n")
    with pytest.raises(sizing.SpecError):
        sizing.load_spec(garbled)
    unknown = tmp_path / "unknown.toml"
    unknown.write_text('[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\nname = "x"\nfigure = "nokit"\nmax = 1\n')
    with pytest.raises(sizing.SpecError):
        sizing.load_spec(unknown)


def test_written_sizing_reads_back(tmp_path):
    sizes = sizing_file.load(SIZING)
    path = tmp_path / "out.toml"
    path.write_text(sizing.sizing_text(sizes))
    assert sizing_file.load(path) == sizes


def test_ratio_applied_to_nmos_and_pmos():
    sizes = sizing.apply(sizing_file.load(SIZING), 1.0, 1.03)
    for name in ("starve_n", "starve_p"):
        ratio = sizes["fast"][name]["w"] / sizes["slow"][name]["w"]
        assert abs(ratio - 1.03) <= sizing_file.GRID / sizes["slow"][name]["w"]


def test_unmet_specification_leaves_the_sizing_file(tmp_path, monkeypatch):
    out = tmp_path / "sizing.toml"
    out.write_text(SIZING.read_text())
    before = out.read_text()
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: on_target(base))
    monkeypatch.setattr(sizing, "predict_all", lambda sizes, jobs=1, lap_bits=5: fake_predictions((70, 50, 90)))
    spec = tmp_path / "spec.toml"
    spec.write_text(ONE_ROW_SPEC)
    sizes, predictions, verdicts, met = sizing.size(out, out, tmp_path / "table.md", spec)
    assert met is False
    assert out.read_text() == before
    assert not (tmp_path / "table.md").exists()


# Search and its target row

def on_target(sizes, tau_s=3.3e-9, delta=70e-12, stop="tolerance"):
    return sizing.SearchResult(sizes, tau_s, delta, 1, 1, stop)


def slow_and_fast(sizes):
    return sizes["slow"]["starve_n"]["w"], sizes["fast"]["starve_n"]["w"]


def ideal_model(sizes, target, tables):
    """tau_s as the inverse of the slow ring's width, delta from the width ratio."""
    slow, fast = slow_and_fast(sizes)
    tau_s = 3.3e-9 * 10.0 / slow
    return tau_s, tau_s * (1 - slow / fast)


def slow_floor_model(sizes, target, tables):
    """A slow ring that never gets faster than 3.4 ns, however wide."""
    slow, fast = slow_and_fast(sizes)
    tau_s = 3.4e-9 + 0.1e-9 * 10.0 / slow
    return tau_s, tau_s * (1 - slow / fast)


@pytest.mark.parametrize("model, lsb_ps, stop, met", [
    (ideal_model, 3300 * (1 - 10.0 / 10.235), "tolerance", True),
    (ideal_model, 70.0, "grid", True),
    (slow_floor_model, 70.0, "steps", False),
])
def test_search_reports_why_it_stopped(monkeypatch, model, lsb_ps, stop, met):
    monkeypatch.setattr(sizing, "_target_point", model)
    target = dict(TARGET, lsb_ps=lsb_ps)
    lines = []
    result = sizing.search(sizing_file.load(SIZING), target, log=lines.append, tables=object())
    print("\n".join(lines))
    assert result.stop == stop
    assert result.converged is (stop == "tolerance")
    assert 1 <= result.step <= result.steps <= sizing.STEPS
    assert (result.tau_s, result.delta) == model(result.sizes, target, None)
    assert sizing.STOPS[stop] in lines[-1]
    assert sizing.judge_target(target, result)["met"] is met


@pytest.mark.parametrize("stop", ["tolerance", "grid", "steps"])
@pytest.mark.parametrize("figure, error, met", [
    ("tau_s", 0.99, True), ("tau_s", -0.99, True), ("tau_s", 1.01, False), ("tau_s", -1.01, False),
    ("delta", 0.99, True), ("delta", -0.99, True), ("delta", 1.01, False), ("delta", -1.01, False),
])
def test_target_row_just_inside_and_just_past(stop, figure, error, met):
    tolerance = sizing.TAU_S_TOLERANCE if figure == "tau_s" else sizing.LSB_TOLERANCE
    figures = {"tau_s": 3.3e-9, "delta": 70e-12}
    figures[figure] *= 1 + error * tolerance
    verdict = sizing.judge_target(TARGET, on_target({}, stop=stop, **figures))
    print(sizing.describe(verdict))
    assert verdict["met"] is met
    assert sizing.describe(verdict).startswith("target: ")


def test_unreachable_target_fails_through_the_command(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sizing.toml"
    out.write_text(SIZING.read_text())
    before = out.read_text()
    spec = tmp_path / "spec.toml"
    spec.write_text(ONE_ROW_SPEC)
    monkeypatch.setattr(sizing, "DeviceTables", lambda: None)
    monkeypatch.setattr(sizing, "_target_point", slow_floor_model)
    monkeypatch.setattr(sizing, "predict_all", lambda sizes, jobs=1, lap_bits=5: fake_predictions((70, 70, 70)))
    print("sizing against a slow ring that cannot reach tau_s = 3.3 ns")
    status = cli.main(["size", "--spec", str(spec), "--base", str(SIZING), "--out", str(out)])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    found = re.search(r"row not met: target: tau_s_ns (\d+\.\d+) \(\+[\d.]+%\) and lsb_ps (\d+\.\d+)",
                      captured.err)
    assert found, captured.err
    assert float(found.group(1)) > 3.3 * (1 + sizing.TAU_S_TOLERANCE)
    assert "ran out of steps" in captured.err
    assert "lsb: " not in captured.err
    assert out.read_text() == before
    assert not (tmp_path / "sizing.predicted.md").exists()


def test_met_target_row_is_written_to_the_table(tmp_path, monkeypatch):
    out = tmp_path / "sizing.toml"
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: on_target(base, 3.31e-9, 70.5e-12, "grid"))
    monkeypatch.setattr(sizing, "predict_all", lambda sizes, jobs=1, lap_bits=5: fake_predictions((70, 70, 70)))
    spec = tmp_path / "spec.toml"
    spec.write_text(ONE_ROW_SPEC)
    sizes, predictions, verdicts, met = sizing.size(SIZING, out, tmp_path / "table.md", spec)
    table = (tmp_path / "table.md").read_text().splitlines()
    rows = table[table.index("| row | worst figures | met |") + 2:]
    print("\n".join(rows))
    assert met is True
    assert out.read_text() == SIZING.read_text()
    assert [row.split(" | ")[0] for row in rows] == ["| target", "| lsb"]
    assert rows[0].startswith("| target | tau_s_ns 3.3100 (+0.30%) and lsb_ps 70.50 (+0.71%) at tt, 27 C, search "
                              "stopped by the 5 nm grid after 1 step,")
    assert rows[0].endswith(" | yes |")


def test_searched_sizing_with_unequal_ratios_is_refused(tmp_path, monkeypatch):
    out = tmp_path / "sizing.toml"
    out.write_text(SIZING.read_text())
    before = out.read_text()
    broken = sizing_file.load(SIZING)
    broken["fast"]["starve_p"]["w"] = 9.8
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: on_target(broken))
    spec = tmp_path / "spec.toml"
    spec.write_text(ONE_ROW_SPEC)
    with pytest.raises(sizing_file.SizingError, match="ring ratio") as error:
        sizing.size(SIZING, out, tmp_path / "table.md", spec)
    print(error.value)
    assert out.read_text() == before


# Specification rows that cannot be judged

@pytest.mark.parametrize("row, words", [
    ('name = "lsb_hot"\nfigure = "lsb_ps"\nmax = 77.0\ncorners = ["tt", "fs"]\n', ["'lsb_hot'", "unknown corner 'fs'"]),
    ('name = "lsb_warm"\nfigure = "lsb_ps"\nmax = 77.0\ntemps = [27.0, 30.0]\n', ["'lsb_warm'", "temperature 30.0"]),
    ('name = "lsb"\nfigure = "lsb_ps"\nmax = "77"\n', ["'lsb'", "max '77' is not a number"]),
    ('figure = "lsb_ps"\nmax = 77.0\n', ["row 1 has no name"]),
])
def test_unusable_rows_are_refused(tmp_path, row, words):
    path = tmp_path / "spec.toml"
    path.write_text(f"[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\n{row}")
    with pytest.raises(sizing.SpecError) as error:
        sizing.load_spec(path)
    print(error.value)
    for word in words:
        assert word in str(error.value)


def test_unknown_target_corner_is_refused(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text('[target]\ntau_s_ns = 3.3\nlsb_ps = 70\ncorner = "fs"\n[[row]]\nname = "lsb"\n'
                    'figure = "lsb_ps"\nmax = 77.0\n')
    with pytest.raises(sizing.SpecError, match="target: unknown corner 'fs'"):
        sizing.load_spec(path)


def test_release_targets_read():
    spec = sizing.load_spec(ROOT / "sizing" / "targets.toml")
    assert [row["name"] for row in spec["row"]] == ["lsb", "full_scale", "current", "lsb_supply", "lap_margin",
                                                    "even_odd"]
    assert spec["converter"] == {"lap_bits": 5}
    assert [row["corners"] for row in spec["row"][:3]] == [["tt"], ["tt"], ["tt", "ss", "ff"]]


def test_every_key_of_a_case_reads():
    spec = sizing.load_spec(CASES / "sizing_spec_4_lap_bits.toml")
    assert spec["converter"] == {"lap_bits": 4}
    assert spec["target"] == TARGET
    assert [(row["name"], row["corners"], row["temps"]) for row in spec["row"]] == [
        ("lsb", ["tt"], [27.0]), ("full_scale", ["tt", "ss"], [-20.0, 27.0, 85.0]),
        ("lap_margin", ["tt", "ss", "ff"], [-20.0, 27.0, 85.0])]


def test_built_in_specification_has_five_lap_bits():
    assert sizing.load_spec()["converter"] == {"lap_bits": 5}


# Misspelt and unknown keys

SPEC_TEXT = ONE_ROW_SPEC + 'corners = ["tt"]\n'


@pytest.mark.parametrize("old, new, words", [
    ('corners = ["tt"]', 'corner = ["tt"]', ["row 'lsb'", "unknown key 'corner'"]),
    ("temps = [27.0]", "temp = [27.0]", ["row 'lsb'", "unknown key 'temp'"]),
    ("name = \"lsb\"", "nmae = \"lsb\"", ["row 1", "unknown key 'nmae'"]),
    ("lsb_ps = 70\n", "lsb_ps = 70\ntau_f_ns = 3.2\n", ["target", "unknown key 'tau_f_ns'"]),
    ("[target]", "[converter]\nlap_bit = 4\n[target]", ["converter", "unknown key 'lap_bit'"]),
    ("[target]", "[targets]\ntau_s_ns = 3.3\n[target]", ["top level", "unknown key 'targets'"]),
    ("[target]", "rows = 1\n[target]", ["top level", "unknown key 'rows'"]),
])
def test_misspelt_keys_are_refused(tmp_path, old, new, words):
    assert old in SPEC_TEXT
    path = tmp_path / "misspelt.toml"
    path.write_text(SPEC_TEXT.replace(old, new, 1))
    with pytest.raises(sizing.SpecError) as error:
        sizing.load_spec(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}: ")
    for word in words:
        assert word in str(error.value)


@pytest.mark.parametrize("value, refused", [
    ("0", True), ("-1", True), ("4.0", True), ('"4"', True), ("true", True), ("13", True), ("1", False),
    ("4", False), ("12", False),
])
def test_lap_bits_must_be_a_whole_number_from_one_to_twelve(tmp_path, value, refused):
    path = tmp_path / "spec.toml"
    path.write_text(f"[converter]\nlap_bits = {value}\n{ONE_ROW_SPEC}")
    if refused:
        with pytest.raises(sizing.SpecError, match=r"converter\.lap_bits .* is not a whole number from 1 to 12"):
            sizing.load_spec(path)
    else:
        assert sizing.load_spec(path)["converter"]["lap_bits"] == int(value)


def test_converter_must_be_a_table(tmp_path):
    path = tmp_path / "spec.toml"
    path.write_text(f"converter = 4\n{ONE_ROW_SPEC}")
    with pytest.raises(sizing.SpecError, match="converter is not a table"):
        sizing.load_spec(path)


# Lap bits through the prediction

def test_four_lap_bits_by_hand():
    # The committed table gives tau_s = 3.318 ns and delta = 70.11 ps at tt, 27 C.
    # With 4 lap bits there are 8 * 2**4 = 128 codes, so by hand
    #   full scale = 128 * delta = 128 * 70.11 ps = 8.974 ns
    #   lap margin = 8 * tau_s / (128 * delta) = 26.544 ns / 8.974 ns = 2.958
    # Tolerances: the table's own (0.05 ps on delta, 0.002 ns on tau_s) and half its last digit,
    # 128 * 0.055 ps = 0.007 ns on the full scale and 0.15 % (0.005) on the lap margin.
    spec = sizing.load_spec(CASES / "sizing_spec_4_lap_bits.toml")
    sizes = sizing_file.load(SIZING)
    print("predicting the committed sizing at tt, 27 C with 4 lap bits")
    figures = sizing._one_point((sizes, "tt", 27.0, spec["converter"]["lap_bits"]))
    tau_s, delta = figures["tau_s"], figures["delta"]
    print(f"tau_s {tau_s * 1e9:.4f} ns, delta {delta * 1e12:.3f} ps: full scale {figures['range'] * 1e9:.4f} ns, "
          f"lap margin {figures['lap_margin']:.4f}")
    assert figures["range"] == pytest.approx(128 * delta, rel=1e-12)
    assert figures["lap_margin"] == pytest.approx(8 * tau_s / (128 * delta), rel=1e-12)
    assert figures["range"] * 1e9 == pytest.approx(8.974, abs=0.007)
    assert figures["lap_margin"] == pytest.approx(2.958, abs=0.005)
    assert sizing.FIGURES["full_scale_ns"](figures) == pytest.approx(8.974, abs=0.007)


def test_lap_bits_reach_the_prediction_and_the_mismatch_budget(tmp_path, monkeypatch):
    seen = {}

    def fake_predict_all(sizes, jobs=1, lap_bits=5):
        seen["lap_bits"] = lap_bits
        return fake_predictions((50, 50, 90))

    def fake_mismatch(sizes, codes=256, jobs=1):
        seen["codes"] = codes
        return {}
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: on_target(base))
    monkeypatch.setattr(sizing, "predict_all", fake_predict_all)
    monkeypatch.setattr(sizing.mismatch, "predict", fake_mismatch)
    out = tmp_path / "sizing.toml"
    met = sizing.size(SIZING, out, tmp_path / "table.md", CASES / "sizing_spec_4_lap_bits.toml")[3]
    print(seen)
    assert met is False and not out.exists()
    assert seen == {"lap_bits": 4, "codes": 128}
    print("the built-in specification leaves the counter at 5 lap bits")
    sizing.size(SIZING, out, tmp_path / "table.md")
    assert seen == {"lap_bits": 5, "codes": 256}


# Refusal of a missed row

@pytest.mark.parametrize("bounds, values, text", [
    ({"min": 63.0}, (70, 50, 55), "lsb: lsb_ps 50 at ss, 27 C, needs min 63"),
    ({"min": 63.0}, (70, 55, 50), "lsb: lsb_ps 50 at ff, 27 C, needs min 63"),
    ({"min": 63.0, "max": 77.0}, (70, 90, 85), "lsb: lsb_ps 90 at ss, 27 C, needs max 77"),
    ({"min": 63.0, "max": 77.0}, (70, 85, 90), "lsb: lsb_ps 90 at ff, 27 C, needs max 77"),
    ({"min": 63.0, "max": 77.0}, (70, 50, 90),
     "lsb: lsb_ps 50 at ss, 27 C, needs min 63, and lsb_ps 90 at ff, 27 C, needs max 77"),
    ({"min": 63.0, "max": 77.0}, (70, 90, 50),
     "lsb: lsb_ps 50 at ff, 27 C, needs min 63, and lsb_ps 90 at ss, 27 C, needs max 77"),
])
def test_missed_row_names_its_worst_points(bounds, values, text):
    spec = spec_with({"name": "lsb", "figure": "lsb_ps", **bounds})
    verdict = sizing.judge(spec, fake_predictions(values))[0]
    print(sizing.describe_miss(verdict))
    assert verdict["met"] is False
    assert sizing.describe_miss(verdict) == text


def test_met_row_keeps_its_range_text():
    spec = spec_with({"name": "lsb", "figure": "lsb_ps", "min": 63.0, "max": 77.0})
    verdict = sizing.judge(spec, fake_predictions((70, 64, 76)))[0]
    assert verdict["met"] is True
    assert sizing.describe(verdict) == ("lsb: lsb_ps from 64 (ss, 27 C) to 76 (ff, 27 C), "
                                        "needs min 63 and max 77")


def test_refusal_names_the_worst_point_through_the_command(tmp_path, monkeypatch, capsys):
    out = tmp_path / "sizing.toml"
    out.write_text(SIZING.read_text())
    spec = tmp_path / "spec.toml"
    spec.write_text(ONE_ROW_SPEC)
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: on_target(base))
    monkeypatch.setattr(sizing, "predict_all", lambda sizes, jobs=1, lap_bits=5: fake_predictions((70, 104.8, 72)))
    monkeypatch.setattr(sizing.mismatch, "predict", lambda sizes, codes=256, jobs=1: {})
    status = cli.main(["size", "--spec", str(spec), "--base", str(SIZING), "--out", str(out)])
    captured = capsys.readouterr()
    print(captured.err)
    assert status == 1
    assert "avelo-vernier size: row not met: lsb: lsb_ps 104.8 at ss, 27 C, needs max 77\n" in captured.err
    assert "best figure" not in captured.err
