"""Tests of the tap-edge arithmetic and the conversion testbench set-up."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

from avelo_vernier import edges  # noqa: E402
import conversion  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LAUNCH = 41e-9


def build(slow, fast, launch_stage=250e-12):
    """Edge times from stage-delay functions of (lap, tap), launch stage first."""
    times = {}
    for ring, stage in (("s", slow), ("f", fast)):
        time = LAUNCH + launch_stage
        for _, tap, lap in [key for key in edges.edge_keys() if key[0] == ring]:
            if (tap, lap) != (0, 0):
                time += stage(lap, tap)
            times[(ring, tap, lap)] = time
    return times


def as_log(times):
    return "\n".join(f"{edges.edge_name(*key):<20}=  {value:.9e}" for key, value in times.items())


def constant(delay):
    return lambda lap, tap: delay


# hand case
def test_hand_case_from_file():
    text = (CASES / "conversion_hand.txt").read_text()
    result = edges.figures(edges.read_edges(text))
    assert result["lsb_ps"] == pytest.approx(20.0, abs=1e-6)
    assert result["full_scale_ns"] == pytest.approx(5.12, abs=1e-6)
    assert result["tau_s_ns"] == pytest.approx(0.110, abs=1e-9)
    assert result["tau_f_ns"] == pytest.approx(0.090, abs=1e-9)
    assert result["delta_even_ps"] == pytest.approx(20.0, abs=1e-6)
    assert result["delta_odd_ps"] == pytest.approx(20.0, abs=1e-6)
    assert result["even_odd_ps"] == pytest.approx(0.0, abs=1e-6)
    assert result["tap_spread_ps"] == pytest.approx(0.0, abs=1e-6)
    for tap in range(edges.TAPS):
        assert result[f"delta_tap{tap}_ps"] == pytest.approx(20.0, abs=1e-6)


def test_hand_case_current():
    text = (CASES / "conversion_hand.txt").read_text()
    assert edges.read_values(text, ["supply_current"])["supply_current"] == pytest.approx(7e-4)


@pytest.mark.parametrize("line, expected", [
    ("supply_current = 7.000000e-04", 0.7),
    ("supply_current = -7.000000e-04", None),
    ("supply_current = 0", None),
    ("", None),
])
def test_bench_current(line, expected):
    if expected is None:
        with pytest.raises((conversion.BenchError, edges.EdgeError)):
            conversion.current_ma(line)
    else:
        assert conversion.current_ma(line) == pytest.approx(expected)


def test_launch_stage_is_left_out():
    times = build(constant(110e-12), constant(90e-12), launch_stage=900e-12)
    assert edges.figures(times)["lsb_ps"] == pytest.approx(20.0, abs=1e-6)


# polarity
@pytest.mark.parametrize("even_slow, odd_slow", [(112e-12, 108e-12), (108e-12, 112e-12)])
def test_even_and_odd_laps(even_slow, odd_slow):
    def slow(lap, tap):
        return even_slow if lap % 2 == 0 else odd_slow

    result = edges.figures(build(slow, constant(90e-12)))
    assert result["delta_even_ps"] == pytest.approx((even_slow - 90e-12) * 1e12, abs=1e-6)
    assert result["delta_odd_ps"] == pytest.approx((odd_slow - 90e-12) * 1e12, abs=1e-6)
    assert result["even_odd_ps"] == pytest.approx(4.0, abs=1e-6)
    assert result["lsb_ps"] == pytest.approx(20.0, abs=1e-6)


def test_every_tap_sees_both_polarities_equally():
    def slow(lap, tap):
        return 115e-12 if lap % 2 == 0 else 105e-12

    result = edges.figures(build(slow, constant(90e-12)))
    assert result["tap_spread_ps"] == pytest.approx(0.0, abs=1e-6)


# tap spread
@pytest.mark.parametrize("high, low", [(2, 5), (5, 2)])
def test_tap_spread(high, low):
    def fast(lap, tap):
        return {high: 87e-12, low: 92e-12}.get(tap, 90e-12)

    result = edges.figures(build(constant(110e-12), fast))
    assert result[f"delta_tap{high}_ps"] == pytest.approx(23.0, abs=1e-6)
    assert result[f"delta_tap{low}_ps"] == pytest.approx(18.0, abs=1e-6)
    assert result["tap_spread_ps"] == pytest.approx(5.0, abs=1e-6)


# stage plausibility just inside and just past the tolerance
@pytest.mark.parametrize("factor, fails", [(1.49, False), (1.51, True), (0.51, False), (0.49, True)])
def test_stage_tolerance(factor, fails):
    def slow(lap, tap):
        return 110e-12 * factor if (lap, tap) == (2, 3) else 110e-12

    times = build(slow, constant(90e-12))
    if fails:
        with pytest.raises(edges.EdgeError, match="median"):
            edges.figures(times)
    else:
        edges.figures(times)


def test_edges_out_of_order():
    times = build(constant(110e-12), constant(90e-12))
    times[("f", 4, 1)], times[("f", 5, 1)] = times[("f", 5, 1)], times[("f", 4, 1)]
    with pytest.raises(edges.EdgeError, match="not after"):
        edges.figures(times)


# inputs that must fail
def test_missing_edge():
    text = (CASES / "conversion_hand.txt").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("t_s3_l2 "))
    with pytest.raises(edges.EdgeError, match="no value for t_s3_l2"):
        edges.read_edges(text)


def test_garbled_edge():
    text = (CASES / "conversion_hand.txt").read_text()
    line = next(line for line in text.splitlines() if line.startswith("t_s3_l2 "))
    text = text.replace(line, line.replace("e-08", ".3e-08"))
    with pytest.raises(edges.EdgeError, match="garbled line for t_s3_l2"):
        edges.read_edges(text)


def test_failed_measurement():
    text = (CASES / "conversion_failed.txt").read_text()
    with pytest.raises(edges.EdgeError, match="measurement t_f5_l2 failed"):
        edges.read_edges(text)


def test_repeated_edge():
    text = (CASES / "conversion_hand.txt").read_text()
    text += "\nt_f1_l1             =  4.200000e-08\n"
    with pytest.raises(edges.EdgeError, match="printed twice"):
        edges.read_edges(text)


@pytest.mark.parametrize("value", ["nan", "inf", "failed", ""])
def test_unreadable_value(value):
    text = as_log(build(constant(110e-12), constant(90e-12)))
    text = text.replace(text.splitlines()[3], f"{edges.edge_name('s', 3, 0)} = {value}")
    with pytest.raises(edges.EdgeError):
        edges.read_edges(text)


def test_empty_log():
    with pytest.raises(edges.EdgeError, match="no value"):
        edges.read_edges("")


# time-step bar
@pytest.mark.parametrize("coarse, fine, passes", [
    (70.0, 70.199, True), (70.0, 70.201, False), (70.199, 70.0, True), (70.201, 70.0, False)])
def test_step_check(coarse, fine, passes):
    moved, passed = edges.step_check(coarse, fine, 0.2)
    assert moved == pytest.approx(abs(fine - coarse))
    assert passed is passes


def test_step_check_needs_numbers():
    with pytest.raises(edges.EdgeError):
        edges.step_check(70.0, float("nan"), 0.2)


# testbench set-up
def test_deck_measures_every_edge():
    text = conversion.deck("header.spice", "core.spice", 1.2)
    assert "set num_threads=1" in text
    assert "rndseed" not in text
    assert f".option reltol={conversion.RELTOL:g}" in text
    for key in edges.edge_keys():
        assert f"meas tran {edges.edge_name(*key)} when" in text
    assert "rise=3 td=4.1e-08" in text
    assert f"xdut start stop enable {' '.join(conversion.PORTS[3:-2])} vdda 0 vernier_core" in text


def write_netlist(path, ports):
    first, rest = " ".join(ports[:10]), " ".join(ports[10:])
    path.write_text(f"* core\n.subckt vdl_bias vbn vbp vdda vssa\n.ends\n"
                    f".subckt vernier_core {first}\n+ {rest}\n.ends\n")
    return path


def test_ports_in_order(tmp_path):
    conversion.check_ports(write_netlist(tmp_path / "core.spice", conversion.PORTS))


def test_ports_swapped(tmp_path):
    ports = list(conversion.PORTS)
    ports[3], ports[11] = ports[11], ports[3]
    with pytest.raises(conversion.BenchError, match="expected"):
        conversion.check_ports(write_netlist(tmp_path / "core.spice", ports))


def test_netlist_without_core(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(".subckt vdl_bias vbn vbp vdda vssa\n.ends\n")
    with pytest.raises(conversion.BenchError, match="no .subckt vernier_core"):
        conversion.check_ports(path)


def test_settings_missing(monkeypatch):
    for name in conversion.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(conversion.BenchError, match="SIGNOFF_HEADER"):
        conversion.settings()


def test_settings_take_an_empty_seed(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        (tmp_path / name).write_text("* file\n")
        monkeypatch.setenv(name, str(tmp_path / name))
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_CORNER", "tt"),
                        ("SIGNOFF_PROCESS", "tt"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27"), ("SIGNOFF_SEED", "")):
        monkeypatch.setenv(name, value)
    values = conversion.settings()
    assert values["SIGNOFF_SEED"] is None
    assert values["SIGNOFF_VDD"] == 1.2
    assert "rndseed" not in conversion.deck("h", "n", 1.2)
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(conversion.BenchError, match="unreadable"):
        conversion.settings()


def test_bench_exits_non_zero_without_settings(monkeypatch, capsys):
    for name in conversion.ENVIRONMENT:
        monkeypatch.delenv(name, raising=False)
    assert conversion.main() == 1
    assert "=" not in capsys.readouterr().out


# time-step report
@pytest.mark.parametrize("fine_odd, verdict", [(72.390, "within"), (72.392, "above")])
def test_timestep_report(tmp_path, fine_odd, verdict):
    import timestep

    netlist = tmp_path / "core.spice"
    netlist.write_text("* core\n")
    coarse = {"lsb_ps": 70.7, "delta_even_ps": 69.3, "delta_odd_ps": 72.191, "tau_s_ns": 3.3}
    fine = dict(coarse, delta_odd_ps=fine_odd)
    out = tmp_path / "timestep.rst"
    costs = [{"cpu_s": 300.0, "points": 9120, "accepted": 7002, "rejected": 2118},
             {"cpu_s": 600.0, "points": None, "accepted": None, "rejected": None}]
    moved, passed = timestep.report(out, "python3 benches/timestep.py", netlist, None, "",
                                    timestep.tightened(3e-6, None), list(zip([coarse, fine], costs)))
    assert moved == pytest.approx(abs(fine_odd - 72.191))
    assert passed is (verdict == "within")
    text = out.read_text()
    assert f"which is {verdict} the 0.2 ps bar" in text
    assert "python3 benches/timestep.py" in text
    assert "reltol 3e-06, no maximum step" in " ".join(text.split())
    assert re.search(r"^3e-06 +none +70\.700 .* 300 +5\.0 +9120 +2118$", text, re.MULTILINE)
    assert re.search(r"^3e-07 +none .* 600 +10\.0$", text, re.MULTILINE)
