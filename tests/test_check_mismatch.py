import copy
import importlib.util
import math
import re
import sys
import types
from concurrent.futures import ThreadPoolExecutor

import pytest

from avelo_vernier import check_mismatch as check
from avelo_vernier import shared

LAUNCH = 40e-9
# Stage delays of the rings with the starved node falling (even laps) and rising (odd laps)
STAGES = {("s", True): 3300e-12, ("f", True): 3230e-12, ("s", False): 3500e-12, ("f", False): 3428e-12}
NETLIST = ".subckt vernier_core a b\nxbias vbn vbp a b vdl_bias\n.ends\n"


def offset(seed, ring, cell, falling):
    """A fixed few ps per cell and sample, so that no two samples are alike."""
    return ((seed * 7 + cell * 3 + (ring == "s") * 2 + falling) % 5 - 2) * 4e-12


def edge_times(seed=1, scale=None):
    """Tap times of one sample; scale multiplies the per-cell offsets of each polarity."""
    scale = scale or {True: 1.0, False: 1.0}
    times = {}
    for ring in check.RINGS:
        now = LAUNCH + 0.2e-9
        for number, (lap, tap) in enumerate(check.EDGES):
            if number:
                falling = lap % 2 == 0
                now += STAGES[(ring, falling)] + scale[falling] * offset(seed, ring, tap, falling)
            times[f"t_{ring}{tap}_l{lap}"] = now
    return times


def log_text(times=None, extra=""):
    """A log as ngspice writes it, with every measurement of the check."""
    times = edge_times() if times is None else times
    lines = ["Circuit: * mismatch check, sample 1", "", "doAnalyses: pause requested", "tran simulation interrupted"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in times.items()]
    lines += ["vbn_enable          =  4.155143e-01", "vbn_launch          =  4.155188e-01",
              "vbp_enable          =  5.938552e-01", "vbp_launch          =  5.938470e-01"]
    return "\n".join(lines) + extra + "\nTotal analysis time (seconds) = 18.1\n"


def figures_of(text):
    return check.sample_figures(check.parse_log(text))


def measured(**values):
    base = {"sigma_width": {True: 100e-12, False: 80e-12}, "sigma_lsb": 20e-12}
    base.update(values)
    return base


def tool(**values):
    base = {"sigma_width": {True: 100e-12, False: 80e-12}, "sigma_lsb": 20e-12, "lsb": 70e-12,
            "fail_share": 0.5, "sigma_edge": {(ring, falling): 50e-12 for ring in "sf" for falling in (True, False)}}
    base.update(values)
    return base


# Comparison

WIDTH_RATIO = "sigma(delta_i) even / odd"


@pytest.mark.parametrize("label, name, polarity", [row for row in check.FIGURES if row[1] != check.RATIO])
@pytest.mark.parametrize("ratio, passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False),
                                           (2.0, False)])
def test_each_gated_figure_against_its_bound(label, name, polarity, ratio, passed):
    samples = measured()
    predicted = tool()
    if polarity is None:
        predicted[name] = samples[name] * ratio
    else:
        predicted[name] = dict(samples[name])
        predicted[name][polarity] = samples[name][polarity] * ratio
    rows = {row[0]: row for row in check.compare(predicted, samples)}
    assert rows[label][3] == pytest.approx(ratio)
    assert rows[label][4] is passed

    # Moving one polarity's sigma moves the even-to-odd ratio with it
    moved = {True: ratio, False: 1 / ratio, None: 1.0}[polarity]
    assert rows[WIDTH_RATIO][3] == pytest.approx(moved)
    assert rows[WIDTH_RATIO][4] is (abs(moved - 1) <= check.BOUND)
    assert all(row[4] for other, row in rows.items() if other not in (label, WIDTH_RATIO))


@pytest.mark.parametrize("even, odd", [(100e-12, 80e-12), (80e-12, 100e-12)])
@pytest.mark.parametrize("ratio, passed", [(1.2499, True), (1.2501, False), (0.7501, True), (0.7499, False)])
def test_width_ratio_against_its_bound_with_each_sigma_inside(even, odd, ratio, passed):
    # The tool's even sigma is sqrt(ratio) and its odd sigma 1 / sqrt(ratio) of the samples',
    # so each is within 12 % on its own and only their ratio is off by ratio
    samples = measured(sigma_width={True: even, False: odd})
    predicted = tool(sigma_width={True: even * math.sqrt(ratio), False: odd / math.sqrt(ratio)})
    rows = {row[0]: row for row in check.compare(predicted, samples)}
    print(f"even {even * 1e12:.0f} ps, odd {odd * 1e12:.0f} ps, ratio {ratio}: "
          + ", ".join(f"{label} {row[3]:.4f}" for label, row in rows.items()))
    assert rows[WIDTH_RATIO][1] == pytest.approx(even / odd * ratio)
    assert rows[WIDTH_RATIO][2] == pytest.approx(even / odd)
    assert rows[WIDTH_RATIO][3] == pytest.approx(ratio)
    assert rows[WIDTH_RATIO][4] is passed
    assert all(row[4] for label, row in rows.items() if label != WIDTH_RATIO)


@pytest.mark.parametrize("even, odd", [(100e-12, 85e-12), (85e-12, 100e-12)])
def test_swapped_polarities_fail_on_the_ratio_alone(even, odd):
    # Swapped, each sigma is off by 100 / 85 = 1.18 or 0.85, inside the bound,
    # and the ratio by (85 / 100) ** 2 = 0.72 or its inverse 1.38, outside it
    samples = measured(sigma_width={True: even, False: odd})
    predicted = tool(sigma_width={True: odd, False: even})
    failed = [row[0] for row in check.compare(predicted, samples) if not row[4]]
    assert failed == [WIDTH_RATIO]


@pytest.mark.parametrize("side", ["tool", "samples"])
def test_a_zero_odd_sigma_fails_the_ratio(side):
    samples, predicted = measured(), tool()
    target = predicted if side == "tool" else samples
    target["sigma_width"] = {True: 100e-12, False: 0.0}
    rows = {row[0]: row for row in check.compare(predicted, samples)}
    assert rows[WIDTH_RATIO][4] is False


def test_a_zero_sample_sigma_fails():
    rows = check.compare(tool(), measured(sigma_lsb=0.0))
    assert [row[0] for row in rows if not row[4]] == ["sigma(LSB)"]


@pytest.mark.parametrize("broken", [{"sigma_lsb": math.nan}, {"sigma_width": {True: 1e-10}},
                                    {"fail_share": "half"}, {"sigma_edge": {}}])
def test_a_missing_or_garbled_tool_figure_is_refused(broken):
    with pytest.raises(check.CheckError):
        check.tool_figures(tool(**broken))


# Statistics

def test_pooled_sigma_by_hand():
    # Cell A 0, 3, 6 and cell B 10, 13, 16 ps: 18 + 18 ps^2 about their own means,
    # over 2 cells times (3 - 1) degrees of freedom, is 9 ps^2, so sigma is 3 ps.
    # Pooling without the cell means would give 6.2 ps, and 3 * 2 degrees of freedom 2.4 ps.
    rows = [[0e-12, 10e-12], [3e-12, 13e-12], [6e-12, 16e-12]]
    assert check.pooled_sigma(rows) == pytest.approx(3e-12, rel=1e-9, abs=0)


def test_pooled_sigma_needs_two_samples():
    with pytest.raises(check.CheckError):
        check.pooled_sigma([[1e-12, 2e-12]])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_dnl_and_inl_in_both_orders(order):
    values = {1: {"dnl": 0.62, "inl": 0.4}, 2: {"dnl": 0.31, "inl": 1.7}}
    samples = {seed: values[seed] for seed in order}
    assert check.worst(samples, "dnl") == (1, 0.62)
    assert check.worst(samples, "inl") == (2, 1.7)


def hand_sample(sign, lsb, even, odd):
    """Widths and stages sign times a spread of each polarity's own size off fixed values."""
    spread = {check.EVEN_LAP: even, check.ODD_LAP: odd}
    widths = {lap: [70e-12 + sign * size] * check.CELLS for lap, size in spread.items()}
    stages = {(ring, lap): [3300e-12 + sign * size * (-1) ** cell for cell in range(check.CELLS)]
              for ring in check.RINGS for lap, size in spread.items()}
    return {"widths": widths, "stages": stages, "lsb": lsb, "dnl": 0.1, "inl": 0.2}


@pytest.mark.parametrize("even, odd", [(3e-12, 1e-12), (1e-12, 3e-12)])
def test_summary_sigmas_by_hand_per_polarity(even, odd):
    # Three samples at +s, -s and 0 about each cell's mean: 2 s^2 per cell over
    # 8 cells, against 8 * (3 - 1) degrees of freedom, gives a width sigma of s.
    # Stages alternate in sign along the ring, so no sample shifts as a whole, and
    # 16 s^2 over (8 - 1) * (3 - 1) degrees of freedom gives s * sqrt(16 / 14).
    # The LSBs of 69, 70 and 71 ps have a sample sigma of exactly 1 ps.
    samples = {seed: hand_sample(sign, lsb, even, odd)
               for seed, sign, lsb in ((1, 1, 69e-12), (2, -1, 70e-12), (3, 0, 71e-12))}
    found = check.summary(samples)
    print(f"even {found['sigma_width'][True] * 1e12:.3f} ps, odd {found['sigma_width'][False] * 1e12:.3f} ps, "
          f"LSB {found['sigma_lsb'] * 1e12:.4f} ps")
    assert found["sigma_width"][True] == pytest.approx(even, rel=1e-9, abs=0)
    assert found["sigma_width"][False] == pytest.approx(odd, rel=1e-9, abs=0)
    for ring in check.RINGS:
        assert found["sigma_edge"][(ring, True)] == pytest.approx(even * math.sqrt(16 / 14), rel=1e-9, abs=0)
        assert found["sigma_edge"][(ring, False)] == pytest.approx(odd * math.sqrt(16 / 14), rel=1e-9, abs=0)
    assert found["sigma_lsb"] == pytest.approx(1e-12, rel=1e-9, abs=0)
    assert found["lsb"] == pytest.approx(70e-12, rel=1e-12, abs=0)


@pytest.mark.parametrize("even, odd", [(3.0, 1.0), (1.0, 3.0)])
def test_summary_reads_each_polarity_from_its_own_laps(even, odd):
    # The offsets of the laps with the starved node falling (tap rising, even laps)
    # are scaled by even and those of the other laps by odd; every sigma scales with them
    samples = {seed: figures_of(log_text(edge_times(seed, {True: even, False: odd}))) for seed in range(1, 6)}
    plain = check.summary({seed: figures_of(log_text(edge_times(seed))) for seed in range(1, 6)})
    found = check.summary(samples)
    for falling, size in ((True, even), (False, odd)):
        assert found["sigma_width"][falling] == pytest.approx(size * plain["sigma_width"][falling], rel=1e-6, abs=0)
        for ring in check.RINGS:
            assert found["sigma_edge"][(ring, falling)] == pytest.approx(
                size * plain["sigma_edge"][(ring, falling)], rel=1e-6, abs=0)


def test_summary_counts_samples_past_either_limit():
    samples = {seed: figures_of(log_text(edge_times(seed))) for seed in (1, 2, 3)}
    samples[1] = dict(samples[1], dnl=0.51, inl=0.2)
    samples[2] = dict(samples[2], dnl=0.2, inl=1.01)
    samples[3] = dict(samples[3], dnl=0.5, inl=1.0)
    assert check.summary(samples)["failing"] == 2


# Logs and figures of one sample

def test_a_good_log_gives_stage_delays_and_widths():
    figures = figures_of(log_text(edge_times(1)))
    stage = figures["stages"][("s", check.EVEN_LAP)][3]
    assert stage == pytest.approx(STAGES[("s", True)] + offset(1, "s", 3, True), abs=1e-15)
    width = figures["widths"][check.ODD_LAP][0]
    expected = STAGES[("s", False)] - STAGES[("f", False)] + offset(1, "s", 0, False) - offset(1, "f", 0, False)
    assert width == pytest.approx(expected, abs=1e-15)
    widths = figures["widths"][check.EVEN_LAP] + figures["widths"][check.ODD_LAP]
    assert figures["lsb"] == pytest.approx(sum(widths) / 16, rel=1e-9, abs=0)
    assert figures["dnl"] == pytest.approx(max(abs(value / figures["lsb"] - 1) for value in widths))


def test_a_missing_measure_fails():
    times = edge_times()
    del times["t_f0_l3"]
    with pytest.raises(check.CheckError, match="t_f0_l3"):
        figures_of(log_text(times))


def test_a_failed_measure_fails():
    times = edge_times()
    del times["t_s5_l2"]
    text = log_text(times, "\nError: measure  t_s5_l2  when(WHEN) : out of interval"
                           "\n meas tran t_s5_l2 when v(tap_s5)=0.6 rise=2 td=4e-08 failed!")
    with pytest.raises(check.CheckError, match="t_s5_l2"):
        figures_of(text)


def test_a_garbled_number_fails():
    text = re.sub(r"(t_s2_l1 += +)(\S+)", r"\g<1>5.0x6e-08", log_text())
    assert "5.0x6e-08" in text
    with pytest.raises(check.CheckError, match="t_s2_l1"):
        figures_of(text)


@pytest.mark.parametrize("first, second", [("t_f3_l1", "t_f4_l1"), ("t_s7_l0", "t_s0_l1"), ("t_s7_l2", "t_s0_l3")])
def test_tap_times_out_of_order_fail(first, second):
    times = edge_times()
    times[first], times[second] = times[second], times[first]
    with pytest.raises(check.CheckError, match="not after"):
        figures_of(log_text(times))


def test_a_bias_still_moving_at_the_launch_fails():
    text = log_text().replace("vbn_launch          =  4.155188e-01", "vbn_launch          =  4.158188e-01")
    with pytest.raises(check.CheckError, match="vbn"):
        figures_of(text)


def test_deck_measures_every_edge_with_its_seed():
    text = check.deck(NETLIST, 17)
    assert ".option seed=17" in text
    assert "cornerMOSlv.lib mos_tt_mismatch" in text
    assert re.search(r"^meas tran t_f0_l3 when v\(tap_f0\)=0.6 fall=2 td=4e-08$", text, re.MULTILINE)
    assert re.search(r"^meas tran t_s4_l2 when v\(tap_s4\)=0.6 rise=2 td=4e-08$", text, re.MULTILINE)
    measures = re.findall(r"^meas tran (\S+)", text, re.MULTILINE)
    assert sorted(measures) == sorted(check.measure_names())


# Whole run, with ngspice replaced by made-up logs

@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """run() with made-up logs; the returned list records the seeds that were simulated."""
    simulated = []

    def simulate(job):
        text, _ = job
        seed = int(re.search(r"seed=(\d+)", text).group(1))
        simulated.append(seed)
        return log_text(edge_times(seed)), None, 1.0
    monkeypatch.setattr(check.check_model, "build_netlist", lambda sizing, folder: NETLIST)
    monkeypatch.setattr(check, "environment", lambda: "kit test\n")
    monkeypatch.setattr(check.check_model, "simulate", simulate)
    monkeypatch.setattr(check, "ProcessPoolExecutor", ThreadPoolExecutor)
    return simulated


def stub_tool(monkeypatch, figures):
    module = types.ModuleType("avelo_vernier.mismatch")
    module.predict = lambda sizes, corner="tt", temp=27.0, vdd=1.2, tables=None, jobs=1: figures
    monkeypatch.setitem(sys.modules, "avelo_vernier.mismatch", module)
    monkeypatch.setattr(check, "load", lambda path: {})


def sample_summary(count=4):
    return check.summary({seed: figures_of(log_text(edge_times(seed))) for seed in range(1, count + 1)})


def test_whole_run_passes_with_the_samples_own_figures(fake_runs, monkeypatch, tmp_path, capsys):
    found = sample_summary()
    stub_tool(monkeypatch, tool(sigma_width=found["sigma_width"], sigma_lsb=found["sigma_lsb"]))
    assert check.run(jobs=2, samples=4, build=tmp_path) == 0
    assert sorted(fake_runs) == [1, 2, 3, 4]
    output = capsys.readouterr().out
    assert "passed" in output
    assert re.search(r"sigma\(delta_i\) even / odd +\d\.\d{3} +\d\.\d{3} +1\.000 +25 % +pass", output)


def test_whole_run_fails_with_a_tool_figure_twice_the_samples(fake_runs, monkeypatch, tmp_path, capsys):
    found = sample_summary()
    stub_tool(monkeypatch, tool(sigma_width={True: 2 * found["sigma_width"][True], False: found["sigma_width"][False]},
                                sigma_lsb=found["sigma_lsb"]))
    assert check.run(jobs=2, samples=4, build=tmp_path) == 1
    assert "FAILED: sigma(delta_i) even lap" in capsys.readouterr().out


def test_whole_run_fails_on_the_ratio_alone(fake_runs, monkeypatch, tmp_path, capsys):
    # Each sigma 12 % off in opposite senses puts the ratio 25.4 % off
    found = sample_summary()
    even, odd = found["sigma_width"][True], found["sigma_width"][False]
    stub_tool(monkeypatch, tool(sigma_width={True: even * 1.12, False: odd / 1.12}, sigma_lsb=found["sigma_lsb"]))
    assert check.run(jobs=2, samples=4, build=tmp_path) == 1
    failed = re.findall(r"FAILED: (.*?):", capsys.readouterr().out)
    assert failed == ["sigma(delta_i) even / odd"]


def test_a_run_error_fails(fake_runs, monkeypatch, tmp_path, capsys):
    good = check.check_model.simulate

    def broken(job):
        if "seed=3\n" in job[0]:
            return None, "run.cir: ngspice exit 1", 1.0
        return good(job)
    monkeypatch.setattr(check.check_model, "simulate", broken)
    assert check.run(jobs=2, samples=4, build=tmp_path, samples_only=True) == 1
    assert "FAILED: sample 3: run.cir: ngspice exit 1" in capsys.readouterr().out


def test_a_missing_tool_fails(fake_runs, monkeypatch, tmp_path):
    monkeypatch.setitem(sys.modules, "avelo_vernier.mismatch", None)
    assert check.run(jobs=2, samples=4, build=tmp_path) == 1
    assert check.run(jobs=2, samples=4, build=tmp_path, samples_only=True) == 0


def test_a_rerun_reads_the_cache_and_reruns_a_garbled_log(fake_runs, tmp_path):
    assert check.run(jobs=2, samples=3, build=tmp_path, samples_only=True) == 0
    assert check.run(jobs=2, samples=3, build=tmp_path, samples_only=True) == 0
    assert sorted(fake_runs) == [1, 2, 3]
    victim = sorted((tmp_path / "cache").glob("*.log"))[0]
    victim.write_text(victim.read_text()[:300])
    assert check.run(jobs=2, samples=3, build=tmp_path, samples_only=True) == 0
    assert len(fake_runs) == 4


def test_cell_to_cell_sigma_takes_out_the_shift_of_a_whole_ring():
    # A sample that only shifts every cell alike has no cell-to-cell spread
    assert check.pooled_sigma([[0.0, 3.0, 6.0], [10.0, 13.0, 16.0]], cell_to_cell=True) == 0.0
    # Residuals of +-0.5 in four places over (2 - 1) * (2 - 1) degrees of freedom: sqrt(1 / 1) = 1
    assert check.pooled_sigma([[1.0, 0.0], [0.0, 1.0]], cell_to_cell=True) == pytest.approx(1.0)
    with pytest.raises(check.CheckError):
        check.pooled_sigma([[1.0], [2.0]], cell_to_cell=True)


# samples of a netlist written by hand

def test_a_given_netlist_is_sampled_without_the_tool(fake_runs, monkeypatch, tmp_path, capsys):
    monkeypatch.setitem(sys.modules, "avelo_vernier.mismatch", None)
    path = tmp_path / "study.spice"
    path.write_text(NETLIST)
    assert check.run(jobs=2, samples=3, build=tmp_path / "build", netlist_file=path) == 0
    output = capsys.readouterr().out
    assert "tool not compared" in output
    assert "study.spice at tt" in output


@pytest.mark.parametrize("text", [None, ".subckt vernier_core a b\nxbias a b vdl_bias\n.ends\n",
                                  ".subckt other a b\n.ends\n"])
def test_a_missing_or_unfit_netlist_fails(fake_runs, tmp_path, capsys, text):
    path = tmp_path / "study.spice"
    if text is not None:
        path.write_text(text)
    assert check.run(jobs=2, samples=3, build=tmp_path / "build", netlist_file=path) == 1
    assert "FAILED" in capsys.readouterr().out
    assert fake_runs == []


def test_held_supply_starts_from_the_operating_point():
    ramped = check.deck(NETLIST, 5)
    held = check.deck(NETLIST, 5, held_supply=True)
    assert re.search(r"^vdd vdda 0 pwl\(0 0 ", ramped, re.MULTILINE)
    assert re.search(r"^vdd vdda 0 1\.2$", held, re.MULTILINE)
    assert ramped.replace("\n", " ").count("meas tran") == held.replace("\n", " ").count("meas tran")


def test_held_supply_reaches_every_sample(fake_runs, monkeypatch, tmp_path):
    seen = []
    good = check.check_model.simulate

    def recording(job):
        seen.append("vdd vdda 0 1.2\n" in job[0])
        return good(job)
    monkeypatch.setattr(check.check_model, "simulate", recording)
    path = tmp_path / "study.spice"
    path.write_text(NETLIST)
    assert check.run(jobs=2, samples=3, build=tmp_path / "build", netlist_file=path, held_supply=True) == 0
    assert seen == [True, True, True]


@pytest.mark.parametrize("name", ["steered", "steered_handover", "local_lines", "shared_current"])
def test_study_netlists_fit_the_deck(name):
    path = check.check_model.ROOT / "study" / "delay_cell" / f"{name}.spice"
    text = check.read_netlist(path)
    assert "set num_threads=1" in check.deck(text, 1, held_supply=True)
    assert not re.search(r"(?im)^x\S*\s.*\bvdl_\w+\s+m=", text)


def shared_current_study():
    path = check.check_model.ROOT / "study" / "delay_cell" / "shared_current.py"
    spec = importlib.util.spec_from_file_location("shared_current", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_shared_current_netlist_is_its_generators_output():
    study = shared_current_study()
    assert study.NETLIST.read_text() == study.netlist(shared.load())


def test_shared_current_netlist_refuses_a_missing_size():
    study = shared_current_study()
    sizes = copy.deepcopy(shared.load())
    del sizes["cell"]["bridge_n"]
    with pytest.raises(ValueError, match="no size for bridge_n"):
        study.netlist(sizes)


def test_shared_current_size_option_takes_a_mos_entry_and_refuses_others():
    study = shared_current_study()
    sizes = copy.deepcopy(shared.load())
    study.changed(sizes, "cell.sense_p=20/0.5/2")
    assert sizes["cell"]["sense_p"] == {"w": 20.0, "l": 0.5, "nf": 2}
    assert "w=20u l=0.5u ng=2 m=1" in study.netlist(sizes)
    for item in ("bias.res=1/2/1", "cell.sense_p=20/0.5", "cell.nothing=1/1/1"):
        with pytest.raises(ValueError):
            study.changed(sizes, item)


def test_shared_current_breakdown_keeps_mismatch_on_its_group_only():
    study = shared_current_study()
    text = study.keep_mismatch(study.netlist(shared.load()), "sensing")
    devices = [line.split() for line in text.splitlines() if line.split() and line.split()[0].upper().startswith("XM")]
    assert {words[0] for words in devices if words[-1] != "mm_ok=0"} == {"XMPR", "XMNZ"}
    assert sum(words[0] == "XMPR" for words in devices) == 1


def test_shared_current_step_is_the_largest_change_across_an_edge_in_either_order():
    study = shared_current_study()
    times = [0.0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9]
    for wave, expected in (([0.5, 0.5, 0.502, 0.502, 0.507, 0.507], 5e-3), ([0.5, 0.5, 0.505, 0.505, 0.507, 0.507], 5e-3)):
        edges = study.edge_times(times, [0, 0, 1, 1, 0, 0], 0.5, 0.0)
        assert edges == [1e-9, 3e-9]
        assert study.largest_step(times, wave, edges, (1e-9, 1e-9)) == pytest.approx(expected, rel=1e-9, abs=0)
    with pytest.raises(RuntimeError, match="no tap edges"):
        study.largest_step(times, [0.5] * 6, [], (0.5e-9, 0.5e-9))


def test_shared_current_spread_takes_greatest_less_least_and_refuses_no_widths():
    study = shared_current_study()
    assert study.spread([70e-12, 61e-12, 79e-12]) == pytest.approx(18e-12, rel=1e-9, abs=0)
    assert study.spread([79e-12, 61e-12, 70e-12]) == pytest.approx(18e-12, rel=1e-9, abs=0)
    with pytest.raises(RuntimeError, match="no code widths"):
        study.spread([])


def test_shared_current_values_refuses_a_missing_measurement():
    study = shared_current_study()
    log = "supply_a            =  -7.7e-04 from=  4.1e-08 to=  1.1e-07\nvbn_max = 4.6e-01\n"
    assert study.values(log, ["supply_a", "vbn_max"]) == {"supply_a": -7.7e-04, "vbn_max": 4.6e-01}
    with pytest.raises(RuntimeError, match="no vbn_min"):
        study.values(log, ["vbn_min"])
    with pytest.raises(RuntimeError, match="no vbn_max"):
        study.values("vbn_max = failed\n", ["vbn_max"])


def test_shared_current_deck_moves_stop_and_takes_the_corner_without_mismatch():
    study = shared_current_study()
    deck = study.nominal_deck(study.netlist(shared.load()), "ss", -20.0, stop_delay=1.2e-9)
    assert "vstop stop 0 pwl(0 0 4.12e-08 0 4.125e-08 1.2)" in deck
    assert "mos_ss\n" in deck and "_mismatch" not in deck.split(".control")[0].replace("mismatch check", "")
    assert "res_wcs\n" in deck and "res_typ" not in deck
    assert re.search(r"(?m)^\.temp -20$", deck)
