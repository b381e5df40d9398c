import pytest

from avelo_vernier import sizing, sizing_file
from conftest import ROOT

SIZING = ROOT / "sizing" / "vernier_core.toml"


def fake_predictions(values):
    """Predicted points whose LSB takes the given values, in ps, one per corner."""
    base = {"delta": 70e-12, "range": 256 * 70e-12, "current": 0.7e-3, "lsb_change": 0.01,
            "lap_margin": 1.4, "delta_rising": 70e-12, "delta_falling": 70e-12, "tau_s": 3.3e-9,
            "sensitivity": 0.1}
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
    monkeypatch.setattr(sizing, "search", lambda base, target, log=print: base)
    monkeypatch.setattr(sizing, "predict_all", lambda sizes, jobs=1: fake_predictions((70, 50, 90)))
    spec = tmp_path / "spec.toml"
    spec.write_text('[target]\ntau_s_ns = 3.3\nlsb_ps = 70\n[[row]]\nname = "lsb"\nfigure = "lsb_ps"\n'
                    'min = 63.0\nmax = 77.0\ntemps = [27.0]\n')
    sizes, predictions, verdicts, met = sizing.size(out, out, tmp_path / "table.md", spec)
    assert met is False
    assert out.read_text() == before
    assert not (tmp_path / "table.md").exists()
