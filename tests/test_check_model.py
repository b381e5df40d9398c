import math
import re

import pytest

from avelo_vernier import check_model as check

# Slow ring 3300 ps and fast ring 3230 ps a stage when rising, 3500 and 3428 ps when falling
STAGES = {("s", "r"): 3300e-12, ("f", "r"): 3230e-12, ("s", "f"): 3500e-12, ("f", "f"): 3428e-12}
LAUNCH = 40e-9


def tap_times(stages=STAGES, vdd_scale=1.0):
    times = {}
    for ring in ("s", "f"):
        rising, falling = stages[(ring, "r")] * vdd_scale, stages[(ring, "f")] * vdd_scale
        for index in range(8):
            times[f"tap_{ring}{index}_r"] = LAUNCH + 0.2e-9 + index * rising
            times[f"tap_{ring}{index}_f"] = LAUNCH + 0.2e-9 + 7 * rising + (index + 1) * falling
    return times


def log_text(times=None, extra=""):
    """A log as ngspice writes it, with every measurement of the bench."""
    times = tap_times() if times is None else times
    lines = ["Circuit: * model check", "", "doAnalyses: pause requested", "tran simulation interrupted"]
    lines += [f"{name:<20}=  {value:.6e}" for name, value in times.items()]
    lines += ["supply              =  -6.975487e-04 from=  4.000000e-08 to=  9.500000e-08",
              "vbn_enable          =  4.155143e-01", "vbn_launch          =  4.155188e-01",
              "vbp_enable          =  5.938552e-01", "vbp_launch          =  5.938470e-01"]
    return "\n".join(lines) + extra + "\nTotal analysis time (seconds) = 28.7\n"


def logs_of(name="01", deltas=(1.0, 1.0, 1.0), corners=None):
    """Logs of every run of one sizing; corners maps ss and ff to their stage delays."""
    logs = {(name, "tt", vdd): log_text(tap_times(vdd_scale=scale)) for vdd, scale in zip(check.SUPPLIES, deltas)}
    for corner, stages in (corners or {"ss": STAGES, "ff": STAGES}).items():
        logs[(name, corner, check.NOMINAL)] = log_text(tap_times(stages))
    return logs


# Limits

@pytest.mark.parametrize("figure", ["tau_s", "tau_f", "delta"])
def test_relative_figures_just_past_15_percent_fail(figure):
    errors = {"tau_s": 0.0, "tau_f": 0.0, "delta": 0.0, "sensitivity": 0.0}
    errors[figure] = 0.1501
    assert check.failures(errors) == [(figure, 0.1501)]
    errors[figure] = -0.1501
    assert check.failures(errors) == [(figure, -0.1501)]


@pytest.mark.parametrize("figure", ["tau_s", "tau_f", "delta"])
def test_relative_figures_just_inside_15_percent_pass(figure):
    errors = {"tau_s": 0.0, "tau_f": 0.0, "delta": 0.0, "sensitivity": 0.0}
    for value in (0.1499, -0.1499):
        errors[figure] = value
        assert check.failures(errors) == []


def test_sensitivity_just_past_and_inside_its_limit():
    errors = {"tau_s": 0.0, "tau_f": 0.0, "delta": 0.0}
    assert check.failures(dict(errors, sensitivity=0.1001)) == [("sensitivity", 0.1001)]
    assert check.failures(dict(errors, sensitivity=-0.1001)) == [("sensitivity", -0.1001)]
    assert check.failures(dict(errors, sensitivity=0.0999)) == []
    assert check.failures(dict(errors, sensitivity=-0.0999)) == []


def test_a_figure_that_is_not_a_number_fails():
    errors = {"tau_s": float("nan"), "tau_f": 0.0, "delta": 0.0, "sensitivity": 0.0}
    assert [figure for figure, _ in check.failures(errors)] == ["tau_s"]


def even_odd_of(tt=0.0, ss=0.0, ff=0.0):
    return {"even_odd_tt": tt, "even_odd_ss": ss, "even_odd_ff": ff}


def test_relative_errors_and_absolute_sensitivity():
    predicted = {"tau_s": 3.3e-9, "tau_f": 3.2e-9, "delta": 0.11e-9, "sensitivity": 0.05, **even_odd_of()}
    measured = {"tau_s": 3.0e-9, "tau_f": 3.2e-9, "delta": 0.10e-9, "sensitivity": -0.05, **even_odd_of()}
    errors = check.errors(predicted, measured)
    assert errors["tau_s"] == pytest.approx(0.1)
    assert errors["tau_f"] == pytest.approx(0.0)
    assert errors["delta"] == pytest.approx(0.1)
    assert errors["sensitivity"] == pytest.approx(0.1)


# Worst case

def row(**values):
    base = {"tau_s": 0.0, "tau_f": 0.0, "delta": 0.0, "sensitivity": 0.0, **even_odd_of()}
    base.update(values)
    return base


@pytest.mark.parametrize("order", [("01", "02"), ("02", "01")])
def test_worst_case_in_both_orders(order):
    values = {"01": row(delta=0.03), "02": row(delta=-0.07)}
    table = {name: values[name] for name in order}
    assert check.worst(table, "delta") == ("02", values["02"])


@pytest.mark.parametrize("order", [("01", "02"), ("02", "01")])
def test_worst_failure_in_both_orders(order):
    # delta is 1.2 times its limit, S 1.5 times: S is the worse failure
    values = {"01": row(delta=0.18), "02": row(sensitivity=-0.15)}
    table = {name: values[name] for name in order}
    assert check.worst_failure(table) == ("sensitivity", "02", -0.15)


def test_no_worst_failure_when_all_pass():
    assert check.worst_failure({"01": row(delta=0.14), "02": row(sensitivity=0.09)}) is None


# Logs

def test_good_logs_give_tau_delta_and_sensitivity():
    measured = check.measure("01", logs_of(deltas=(1.0, 1.02, 0.98)))
    assert measured["tau_s"] == pytest.approx(3400e-12, abs=1e-15)
    assert measured["tau_f"] == pytest.approx(3329e-12, abs=1e-15)
    assert measured["delta"] == pytest.approx(71e-12, abs=1e-15)
    assert measured["delta_rising"] == pytest.approx(70e-12, abs=1e-15)
    assert measured["delta_falling"] == pytest.approx(72e-12, abs=1e-15)
    # delta scales by 0.98 / 1.02 from 1.14 V to 1.26 V
    expected = check.bias.sensitivity(1.02, 0.98, 1.14, 1.26)
    assert measured["sensitivity"] == pytest.approx(expected)


def test_a_missing_log_fails():
    logs = logs_of()
    del logs[("01", "tt", check.HIGH)]
    with pytest.raises(check.CheckError, match="no ngspice log"):
        check.measure("01", logs)


@pytest.mark.parametrize("text", ["", "binary raw file\x00\x01", log_text().replace("=  ", "= ?", 3),
                                  log_text()[: len(log_text()) // 2]])
def test_a_garbled_log_fails(text):
    logs = logs_of()
    logs[("01", "tt", check.NOMINAL)] = text
    with pytest.raises(check.CheckError):
        check.measure("01", logs)


def test_a_failed_measurement_fails():
    times = tap_times()
    del times["tap_s3_f"]
    text = log_text(times, "\nError: measure  tap_s3_f  when(WHEN) : out of interval")
    logs = logs_of()
    logs[("01", "tt", check.LOW)] = text
    with pytest.raises(check.CheckError, match="measure"):
        check.measure("01", logs)


def test_a_measurement_printed_twice_fails():
    text = log_text() + "tap_s0_r            =  4.020000e-08\n"
    with pytest.raises(check.CheckError, match="twice"):
        check.parse_log(text)


def test_tap_times_out_of_order_fail():
    times = tap_times()
    times["tap_f3_r"], times["tap_f4_r"] = times["tap_f4_r"], times["tap_f3_r"]
    with pytest.raises(check.CheckError, match="out of order"):
        check.stage_figures(check.parse_log(log_text(times)))


def test_a_bias_still_moving_at_the_launch_fails():
    found = check.parse_log(log_text())
    found["vbn_launch"] = found["vbn_enable"] + 0.25e-3
    with pytest.raises(check.CheckError, match="vbn"):
        check.bias_settled(found)
    found["vbn_launch"] = found["vbn_enable"] + 0.15e-3
    check.bias_settled(found)


def test_a_slower_stop_ring_fails():
    stages = dict(STAGES)
    stages[("f", "r")], stages[("f", "f")] = 3400e-12, 3600e-12
    with pytest.raises(check.CheckError, match="not faster"):
        check.stage_figures(check.parse_log(log_text(tap_times(stages))))


# Verdict

def test_verdict_passes_only_with_every_sizing_inside():
    table = {f"{index:02d}": row(delta=0.01) for index in range(1, 11)}
    status, lines = check.verdict(table, [])
    assert status == 0 and "passed" in lines[-1]

    status, lines = check.verdict(dict(table, **{"07": row(delta=0.2)}), [])
    assert status == 1
    assert "worst failing figure: delta at sizing 07" in "\n".join(lines)

    del table["03"]
    status, lines = check.verdict(table, ["sizing 03 at 1.2 V: no ngspice log"])
    assert status == 1
    assert "9 of 10 sizings compared" in lines[-1]


# Listed misses of the pending list

def test_a_listed_miss_is_printed_and_does_not_fail():
    table = {f"{index:02d}": row(delta=0.01) for index in range(1, 11)}
    table["02"] = row(even_odd_ss=2.43e-12)
    status, lines = check.verdict(table, [], listed={("02", "even_odd_ss")})
    print("\n".join(lines))
    assert status == 0
    assert "listed miss: even_odd_ss at sizing 02, error +2.43 ps" in lines[0]
    assert "but for 1 listed misses" in lines[-1]


def test_a_miss_listed_for_another_sizing_or_figure_still_fails():
    table = {"02": row(even_odd_ss=2.43e-12), "03": row(even_odd_tt=-2.01e-12)}
    for listed in ({("03", "even_odd_ss")}, {("02", "even_odd_tt")}, set()):
        status, lines = check.verdict(table, [], count=2, listed=listed | {("03", "even_odd_tt")})
        assert status == 1
        assert "worst failing figure: even_odd_ss at sizing 02" in lines[-1]


def test_a_listed_figure_that_cannot_be_worked_out_fails():
    status, lines = check.verdict({"02": row(even_odd_ss=math.nan)}, [], count=1, listed={("02", "even_odd_ss")})
    assert status == 1


def test_a_listed_miss_back_within_its_limit_is_named():
    status, lines = check.verdict({"02": row(even_odd_ss=1.99e-12)}, [], count=1, listed={("02", "even_odd_ss")})
    assert status == 0
    assert "its pending row can go: even_odd_ss at sizing 02" in lines[0]


def test_pending_rows_give_the_listed_misses(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("vernier_tdc:spec:lsb   no trim\nmodel:even_odd_ss:02   tool 2.43 ps over ngspice\n"
                       "model:even_odd_tt:03   tool 2.15 ps under ngspice\n")
    assert check.listed_misses(pending) == {("02", "even_odd_ss"), ("03", "even_odd_tt")}


@pytest.mark.parametrize("key", ["model:even_odd_ss", "model:even_odd_xx:02", "model:even_odd_ss:2",
                                 "model:even_odd_ss:11", "model:even_odd_ss:02:tt"])
def test_a_garbled_pending_row_fails(tmp_path, key):
    pending = tmp_path / "pending"
    pending.write_text(f"{key}   a reason\n")
    with pytest.raises(check.CheckError, match="model:FIGURE:SIZING"):
        check.listed_misses(pending)


def test_a_pending_row_without_a_reason_or_a_missing_list_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("model:even_odd_ss:02\n")
    with pytest.raises(check.CheckError):
        check.listed_misses(pending)
    with pytest.raises(check.CheckError, match="cannot read"):
        check.listed_misses(tmp_path / "missing")


def test_swapped_delta_is_caught_as_delta():
    table = {"01": check.errors({"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": -70e-12, "sensitivity": 0.0,
                                 **even_odd_of()},
                                {"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": 70e-12, "sensitivity": 0.0,
                                 **even_odd_of()})}
    status, lines = check.verdict(table, [], count=1)
    assert status == 1
    assert "worst failing figure: delta" in lines[-1]


# Even-odd figure

# ss: delta 85 ps rising and 88 ps falling; ff: 58 ps rising and 57 ps falling
SS_STAGES = {("s", "r"): 4000e-12, ("f", "r"): 3915e-12, ("s", "f"): 4100e-12, ("f", "f"): 4012e-12}
FF_STAGES = {("s", "r"): 2800e-12, ("f", "r"): 2742e-12, ("s", "f"): 2900e-12, ("f", "f"): 2843e-12}


def test_even_odd_of_every_corner_from_its_run():
    print("reading delta of each polarity at tt, ss and ff from planted logs")
    measured = check.measure_even_odd("01", logs_of(corners={"ss": SS_STAGES, "ff": FF_STAGES}))
    expected = {"tt": (70e-12, 72e-12), "ss": (85e-12, 88e-12), "ff": (58e-12, 57e-12)}
    for corner, (rising, falling) in expected.items():
        assert measured[f"delta_rising_{corner}"] == pytest.approx(rising, abs=1e-15)
        assert measured[f"delta_falling_{corner}"] == pytest.approx(falling, abs=1e-15)
        assert measured[f"even_odd_{corner}"] == pytest.approx(abs(rising - falling), abs=1e-15)


def test_the_falling_polarity_takes_the_whole_of_lap_1():
    # Slow ring's cells 4 to 7 fall 7 ps slower each: 28 ps over the seven stages of the lap
    times = tap_times()
    for index in range(4, 8):
        times[f"tap_s{index}_f"] += (index - 3) * 7e-12
    figures = check.stage_figures(check.parse_log(log_text(times)))
    assert figures["delta_falling"] == pytest.approx(76e-12, abs=1e-15)
    assert figures["delta_rising"] == pytest.approx(70e-12, abs=1e-15)


def test_a_run_stopped_before_tap_7_falls_fails():
    # As the previous deck stopped: falling taps up to cell 3 only
    times = {name: value for name, value in tap_times().items()
             if not (name.endswith("_f") and int(name[-3]) > 3)}
    print("checking a log without falling taps 4 to 7")
    with pytest.raises(check.CheckError, match="no value for tap_s4_f"):
        check.parse_log(log_text(times))


@pytest.mark.parametrize("garble", ["1.0e-07x", "?", ""])
def test_a_garbled_falling_tap_7_fails(garble):
    text = re.sub(r"(tap_f7_f\s*=\s*)\S+", lambda match: match.group(1) + garble, log_text())
    assert text != log_text()
    with pytest.raises(check.CheckError):
        check.parse_log(text)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_a_missing_corner_run_fails(corner):
    logs = logs_of()
    del logs[("01", corner, check.NOMINAL)]
    with pytest.raises(check.CheckError, match=f"sizing 01 at {corner}, 1.2 V: no ngspice log"):
        check.measure_even_odd("01", logs)


@pytest.mark.parametrize("corner", ["ss", "ff"])
def test_a_garbled_corner_run_fails(corner):
    logs = logs_of()
    logs[("01", corner, check.NOMINAL)] = log_text()[: len(log_text()) // 2]
    with pytest.raises(check.CheckError, match=f"sizing 01 at {corner}"):
        check.measure_even_odd("01", logs)


def test_a_bias_still_moving_in_a_corner_run_fails():
    logs = logs_of()
    logs[("01", "ss", check.NOMINAL)] = log_text().replace("vbp_launch          =  5.938470e-01",
                                                           "vbp_launch          =  5.948470e-01")
    with pytest.raises(check.CheckError, match="sizing 01 at ss, 1.2 V: vbp still moves"):
        check.measure_even_odd("01", logs)


@pytest.mark.parametrize("figure", ["even_odd_tt", "even_odd_ss", "even_odd_ff"])
def test_even_odd_just_past_2_ps_fails(figure):
    print(f"checking {figure} errors of 2.01 and 1.99 ps of either sign")
    for value in (2.01e-12, -2.01e-12):
        assert check.failures(row(**{figure: value})) == [(figure, value)]
    for value in (1.99e-12, -1.99e-12):
        assert check.failures(row(**{figure: value})) == []


def test_even_odd_error_is_absolute_in_ps():
    figures = {"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": 70e-12, "sensitivity": 0.0}
    predicted = dict(figures, **even_odd_of(3.0e-12, 0.5e-12, 2.0e-12))
    measured = dict(figures, **even_odd_of(1.0e-12, 0.6e-12, 2.0e-12))
    errors = check.errors(predicted, measured)
    assert errors["even_odd_tt"] == pytest.approx(2.0e-12, abs=1e-18)
    assert errors["even_odd_ss"] == pytest.approx(-0.1e-12, abs=1e-18)
    assert errors["even_odd_ff"] == pytest.approx(0.0, abs=1e-18)
    assert check.describe("even_odd_ss", errors["even_odd_ss"]) == "-0.10 ps"
    assert check.limit_text("even_odd_ss") == "2 ps"


def test_a_tool_figure_three_times_too_high_fails_from_1_ps():
    figures = {"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": 70e-12, "sensitivity": 0.0}
    measured = dict(figures, **even_odd_of(ss=1.01e-12))
    predicted = dict(figures, **even_odd_of(ss=3.03e-12))
    assert [figure for figure, _ in check.failures(check.errors(predicted, measured))] == ["even_odd_ss"]


@pytest.mark.parametrize("side", ["tool", "ngspice runs"])
def test_a_missing_even_odd_figure_fails(side):
    figures = {"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": 70e-12, "sensitivity": 0.0, **even_odd_of()}
    short = {name: value for name, value in figures.items() if name != "even_odd_ff"}
    predicted, measured = (short, figures) if side == "tool" else (figures, short)
    with pytest.raises(check.CheckError, match=f"no even_odd_ff from the {side}"):
        check.errors(predicted, measured)


def test_an_even_odd_error_that_is_not_a_number_fails():
    assert [figure for figure, _ in check.failures(row(even_odd_ff=float("nan")))] == ["even_odd_ff"]


@pytest.mark.parametrize("order", [("01", "02"), ("02", "01")])
def test_worst_even_odd_in_both_orders(order):
    values = {"01": row(even_odd_ss=1.5e-12), "02": row(even_odd_ss=-1.8e-12)}
    table = {name: values[name] for name in order}
    assert check.worst(table, "even_odd_ss") == ("02", values["02"])


@pytest.mark.parametrize("order", [("01", "02"), ("02", "01")])
@pytest.mark.parametrize("even_odd, worse", [(2.6e-12, "even_odd_ff"), (2.2e-12, "delta")])
def test_worst_failure_between_even_odd_and_delta(order, even_odd, worse):
    # delta is 1.2 times its limit; the even-odd error 1.3 or 1.1 times its own
    values = {"01": row(even_odd_ff=even_odd), "02": row(delta=-0.18)}
    table = {name: values[name] for name in order}
    figure, case, _ = check.worst_failure(table)
    assert (figure, case) == (worse, "01" if worse == "even_odd_ff" else "02")


def test_verdict_names_every_even_odd_miss():
    table = {f"{index:02d}": row() for index in range(1, 11)}
    table["02"] = row(even_odd_ss=2.43e-12)
    table["03"] = row(even_odd_tt=-2.15e-12)
    status, lines = check.verdict(table, [])
    text = "\n".join(lines)
    print(text)
    assert status == 1
    assert "even_odd_ss at sizing 02, error +2.43 ps (limit 2 ps)" in text
    assert "even_odd_tt at sizing 03, error -2.15 ps (limit 2 ps)" in text
    assert "worst failing figure: even_odd_ss at sizing 02" in lines[-1]


def test_the_tool_predicts_even_odd_at_every_corner(monkeypatch):
    calls = []

    def predict(sizes, corner, temp, vdd, supply=True):
        calls.append((corner, temp, vdd, supply))
        rising = {"tt": 70e-12, "ss": 85e-12, "ff": 58e-12}[corner]
        return {"delta_rising": rising, "delta_falling": rising + 1e-12 * (1 + len(calls))}
    monkeypatch.setattr(check.vernier, "predict", predict)
    figures, error = check.model(check.case_files()[0])
    assert error is None
    assert calls == [("tt", 27.0, 1.2, True), ("ss", 27.0, 1.2, False), ("ff", 27.0, 1.2, False)]
    assert figures["even_odd_tt"] == pytest.approx(2e-12, abs=1e-18)
    assert figures["even_odd_ss"] == pytest.approx(3e-12, abs=1e-18)
    assert figures["even_odd_ff"] == pytest.approx(4e-12, abs=1e-18)
    assert figures["delta_rising_ss"] == 85e-12


@pytest.mark.parametrize("corner, libraries", [("tt", ("mos_tt", "res_typ")), ("ss", ("mos_ss", "res_wcs")),
                                               ("ff", ("mos_ff", "res_bcs"))])
def test_deck_runs_to_the_end_of_the_second_lap(corner, libraries):
    body = ".subckt vernier_core a b\nxbias vbn vbp a b vdl_bias\n.ends\n"
    text = check.deck(body, 1.2, "t", corner)
    for library in libraries:
        assert re.search(rf"^\.lib \S+ {library}$", text, re.MULTILINE)
    assert "stop when v(flag) > 0.5 when v(tap_s7) < 0.3" in text
    for ring in ("s", "f"):
        for index in range(8):
            assert f"meas tran tap_{ring}{index}_f when v(tap_{ring}{index})=0.6 fall=1" in text
            assert f"meas tran tap_{ring}{index}_r when v(tap_{ring}{index})=0.6 rise=1" in text


@pytest.mark.parametrize("reltol", ["0", "-1e-5", "nan", "1"])
def test_an_unusable_reltol_is_refused(reltol):
    with pytest.raises(SystemExit) as exit_status:
        check.main(["--reltol", reltol])
    assert exit_status.value.code == 2


def test_reltol_reaches_the_deck_and_its_cache_key():
    body = ".subckt vernier_core a b\nxbias vbn vbp a b vdl_bias\n.ends\n"
    coarse, fine = check.deck(body, 1.2, "t"), check.deck(body, 1.2, "t", reltol=1e-6)
    assert f".option reltol={check.RELTOL:g}" in coarse and ".option reltol=1e-06" in fine
    assert check.deck_key(coarse) != check.deck_key(fine)


def test_corners_have_their_own_cache_entries():
    body = ".subckt vernier_core a b\nxbias vbn vbp a b vdl_bias\n.ends\n"
    keys = {check.deck_key(check.deck(body, 1.2, "t", corner)) for corner in ("tt", "ss", "ff")}
    assert len(keys) == 3


# Cache

def test_cache_returns_a_good_log_and_drops_a_garbled_one(tmp_path):
    deck = "* deck\n.end\n"
    assert check.cached_log(tmp_path, deck) is None
    check.store_log(tmp_path, deck, log_text())
    assert check.cached_log(tmp_path, deck) == log_text()
    (tmp_path / f"{check.deck_key(deck)}.log").write_text(log_text()[:200])
    assert check.cached_log(tmp_path, deck) is None
    (tmp_path / f"{check.deck_key(deck)}.log").write_bytes(b"\xff\xfe\x00")
    assert check.cached_log(tmp_path, deck) is None


def test_a_run_that_writes_no_log_is_a_failure(monkeypatch, tmp_path):
    def no_log(deck, run_dir):
        raise check.spice.SimulationError(f"{run_dir}/run.cir: ngspice wrote no log (exit 1)")
    monkeypatch.setattr(check.spice, "run", no_log)
    log, error, _ = check.simulate(("* deck", tmp_path))
    assert log is None and "wrote no log" in error


def test_ten_cases_are_pinned():
    files = check.case_files()
    assert [path.name for path in files] == [f"model_sizing_{index:02d}.toml" for index in range(1, 11)]


def test_a_missing_case_fails(tmp_path):
    for index in range(1, 10):
        (tmp_path / f"model_sizing_{index:02d}.toml").write_text("")
    with pytest.raises(check.CheckError, match="model_sizing_10"):
        check.case_files(tmp_path)


def test_a_crash_in_the_tool_is_a_failed_prediction(monkeypatch):
    def crash(*arguments, **keywords):
        raise ValueError("table ran out")
    monkeypatch.setattr(check.vernier, "predict", crash)
    figures, error = check.model(check.case_files()[0])
    assert figures is None and "ValueError: table ran out" in error


def test_bench_figures_read_and_refused(tmp_path):
    from avelo_vernier import check_model

    good = tmp_path / "good.log"
    good.write_text("lsb_ps = 70.5000\ntau_s_ns = 3.3000\ntau_f_ns = 3.2295\n")
    values = check_model.bench_figures(good)
    assert values["delta"] == pytest.approx(70.5e-12)
    assert values["tau_s"] == pytest.approx(3.3e-9)
    with pytest.raises(check_model.CheckError):
        check_model.bench_figures(tmp_path / "absent.log")
    garbled = tmp_path / "garbled.log"
    garbled.write_text("lsb_ps = 70.5\ntau_s_ns = 3.3x\ntau_f_ns = 3.2\n")
    with pytest.raises(check_model.CheckError):
        check_model.bench_figures(garbled)


def test_deck_does_not_depend_on_the_project_folder():
    from avelo_vernier import check_model

    body = ".subckt vernier_core a b\nxbias vbn vbp a b vdl_bias\n.ends\n"
    here = check_model.deck("** sch_path: /work/one/x.sch\n" + body, 1.2, "t")
    there = check_model.deck("** sch_path: /var/tmp/two/x.sch\n" + body, 1.2, "t")
    assert check_model.deck_key(here) == check_model.deck_key(there)


# Planted logs

def test_a_second_lap_before_the_first_ends_fails():
    # START ring falls from tap 0 one stage after launch, long before tap 7 has risen
    times = tap_times()
    shift = 7 * STAGES[("s", "r")]
    for index in range(8):
        times[f"tap_s{index}_f"] -= shift
    assert times["tap_s0_f"] < times["tap_s7_r"]
    print("checking a START ring whose tap 0 falls before its tap 7 rises")
    with pytest.raises(check.CheckError, match="ring s starts its second lap before it ends the first"):
        check.stage_figures(check.parse_log(log_text(times)))


@pytest.mark.parametrize("node", ["vbn", "vbp"])
@pytest.mark.parametrize("sign", [1, -1])
def test_each_bias_node_just_past_settled_fails(node, sign):
    found = check.parse_log(log_text())
    print(f"checking {node} moving by {sign * 1.001 * check.SETTLED * 1e3:+.4f} mV before the launch")
    found[f"{node}_launch"] = found[f"{node}_enable"] + sign * 1.001 * check.SETTLED
    with pytest.raises(check.CheckError, match=f"{node} still moves"):
        check.bias_settled(found)
    found[f"{node}_launch"] = found[f"{node}_enable"] + sign * 0.999 * check.SETTLED
    check.bias_settled(found)


# Netlist sizes

def committed_sizes():
    return check.load(check.ROOT / "sizing" / "vernier_core.toml")


def edit_line(text, subckt, device, change):
    """Copy of a netlist with one line of one subcircuit changed."""
    head, start, rest = text.partition(f".subckt {subckt} ")
    body, end, tail = rest.partition(".ends")
    lines = body.split("\n")
    matches = [index for index, line in enumerate(lines) if line.startswith(device + " ")]
    assert start and len(matches) == 1, f"{device} not found once in {subckt}"
    before = lines[matches[0]]
    lines[matches[0]] = change(before)
    assert lines[matches[0]] != before
    return head + start + "\n".join(lines) + end + tail


def set_param(key, value):
    return lambda line: re.sub(rf"\b{key}=\S+", f"{key}={value}", line)


def test_the_committed_netlist_carries_its_sizes(core_netlist):
    print("checking the xschem netlist of the committed sizing")
    check.verify_sizes(core_netlist.read_text(), committed_sizes(), core_netlist)


@pytest.mark.parametrize("edit, message", [
    (("vdl_cell_f", "XMNS", set_param("w", "10.5u")), r"xring_f\.xc0\.XMNS has w=1\.05e-05"),
    (("vdl_cell_s", "XMPS", set_param("l", "0.35u")), r"xring_s\.xc0\.XMPS has l=3\.5e-07"),
    (("vdl_bias", "XMN2", set_param("ng", "32")), r"xbias\.XMN2 has ng=32"),
    (("vdl_bias", "XR1", set_param("w", "1.1u")), r"xbias\.XR1 has w=1\.1e-06"),
    (("vdl_cell_f", "XMNS", lambda line: line.replace("sg13_lv_nmos", "sg13_lv_pmos")), "is a sg13_lv_pmos"),
    (("vdl_cell_f", "XMNS", set_param("m", "2")), r"xring_f\.xc0\.XMNS has an effective m=2"),
    (("vdl_ring_f", "xc3", lambda line: line + " m=2"), r"xring_f\.xc3\.\S+ has an effective m=2"),
    (("vernier_core", "xring_s", lambda line: line + " m=2"), r"xring_s\.\S+ has an effective m=2"),
])
def test_a_device_off_its_sizing_fails(core_netlist, edit, message):
    subckt, device, change = edit
    print(f"checking {subckt} {device} edited off its sizing")
    text = edit_line(core_netlist.read_text(), subckt, device, change)
    with pytest.raises(check.CheckError, match=message):
        check.verify_sizes(text, committed_sizes(), "edited copy")


def test_an_effective_multiplier_from_flatten_fails(monkeypatch, core_netlist):
    # flatten as it is once it multiplies the instance m down to the devices
    flatten = check.spice_netlist.flatten

    def multiplied(text, top):
        ports, found = flatten(text, top)
        for device in found:
            if device.path == "xring_f.xc5.XMPS":
                device.params["m"] = 3.0
        return ports, found
    monkeypatch.setattr(check.spice_netlist, "flatten", multiplied)
    with pytest.raises(check.CheckError, match=r"xring_f\.xc5\.XMPS has an effective m=3"):
        check.verify_sizes(core_netlist.read_text(), committed_sizes(), "core")


def test_a_missing_device_fails(core_netlist):
    text = edit_line(core_netlist.read_text(), "vdl_bias", "XMNK", lambda line: "* " + line)
    with pytest.raises(check.CheckError, match=r"missing \['xbias\.XMNK'\]"):
        check.verify_sizes(text, committed_sizes(), "edited copy")


# Bias nets

TOP_BODY = """.subckt vernier_core start stop enable vdda vssa
xbias vbn vbp vdda vssa vdl_bias
xring_s start enable vbn vbp vdda vssa vdl_ring_s
.ends
"""


def test_bias_nets_of_a_schematic_netlist():
    assert check.bias_nets(TOP_BODY) == {"vbn": "xcore.vbn", "vbp": "xcore.vbp"}


def test_bias_nets_of_an_extracted_netlist():
    text = (".subckt vernier_core start stop enable vdda vssa\n"
            "X0 vbn__a_148_248t7 vbp__a_148_2182t34 vdda vdda sg13_lv_pmos w=0.37u l=0.3u\n"
            "R1 vbn__a_148_248t7 vbn__a_148_248t8 1.2\n.ends vernier_core\n")
    assert check.bias_nets(text) == {"vbn": "xcore.vbn__a_148_248t7", "vbp": "xcore.vbp__a_148_2182t34"}


@pytest.mark.parametrize("node", ["vbn", "vbp"])
def test_a_netlist_without_a_bias_net_fails(node):
    text = re.sub(rf"\b{node}\b", f"{node}_old", TOP_BODY)
    print(f"checking a core without {node}")
    with pytest.raises(check.CheckError, match=f"no {node} net in vernier_core"):
        check.bias_nets(text)


def test_bias_nets_outside_the_core_do_not_count():
    text = TOP_BODY.replace("vernier_core", "vernier_top") + ".subckt vernier_core a b\nxb a b x\n.ends\n"
    with pytest.raises(check.CheckError, match="no vbn net"):
        check.bias_nets(text)
    with pytest.raises(check.CheckError, match="no .subckt vernier_core"):
        check.bias_nets(TOP_BODY.replace("vernier_core", "vernier_top"))


# Extracted netlist against the sizing

def flat_netlist(scale=None, sizing=None):
    """A flat netlist of a sizing's devices, as an extraction writes it.

    scale maps a model, or a (model, length in um) pair, to the factor on the
    width of its devices.
    """
    scale = scale or {}
    sizes = committed_sizes() if sizing is None else check.load(sizing)
    lines = ["* vernier_core, extracted", ".subckt vernier_core start stop enable vdda vssa"]
    for index, (model, w, l, _) in enumerate(check.sizing_devices(sizes)):
        w *= scale.get(model, 1.0) * scale.get((model, l), 1.0)
        if model == "rppd":
            lines.append(f"X{index} nr vssa vssa rppd l={l:.9g}u w={w:.9g}u postsim=1")
        else:
            lines.append(f"X{index} d g s b {model} ad=0.3p pd=2u as=0.3p ps=2u")
            lines.append(f"+ w={w:.9g}u l={l:.9g}u m=1 pre_layout=0")
    lines += ["C0 d g 1.5f", "R0 d s 12.5", ".ends vernier_core", ""]
    return "\n".join(lines)


def test_a_matching_extracted_netlist_passes(tmp_path):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist())
    text, offsets = check.check_extracted(path, committed_sizes())
    assert text == path.read_text()
    assert all(abs(value) < 1e-9 for value in offsets.values())


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("offset", [0.0201, -0.0201])
def test_gate_area_just_past_2_percent_fails(tmp_path, model, offset):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist({model: 1 + offset}))
    print(f"checking {model} gate area {offset * 100:+.2f} % off the sizing")
    label = model[-4:].upper()
    planted = re.escape(f"{offset * 100:+.2f} % {label}")
    with pytest.raises(check.CheckError, match=rf"does not carry the sizing: gate area .*{planted}"):
        check.check_extracted(path, committed_sizes())


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("offset", [0.0199, -0.0199])
def test_gate_area_just_inside_2_percent_passes(tmp_path, model, offset):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist({model: 1 + offset}))
    _, offsets = check.check_extracted(path, committed_sizes())
    assert offsets[model] == pytest.approx(offset, abs=1e-9)


def test_a_missing_extracted_netlist_fails(tmp_path):
    with pytest.raises(check.CheckError, match="cannot read the extracted netlist"):
        check.check_extracted(tmp_path / "absent.spice", committed_sizes())
    with pytest.raises(check.CheckError, match="no extracted netlist"):
        check.extracted_input(None, check.ROOT / "sizing" / "vernier_core.toml")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("+ w=", "+ width=", 1), "device without 'w'"),
    (lambda text: text.replace(" l=0.13u", "", 1), "device without 'l'"),
    (lambda text: text.replace("w=1u", "w=1.0uu", 1), "unreadable size"),
    (lambda text: text.replace("m=1", "m=two", 1), "unreadable size"),
    (lambda text: text.replace("w=1u", "w=-1u", 1), "unreadable size"),
    (lambda text: text.replace("l=0.875u", "l=0.875", 1), "rppd of 8.75e\\+05 squares"),
])
def test_a_garbled_extracted_netlist_fails(tmp_path, change, message):
    path = tmp_path / "vernier_core.spice"
    text = change(flat_netlist())
    assert text != flat_netlist()
    path.write_text(text)
    with pytest.raises(check.CheckError, match=message):
        check.check_extracted(path, committed_sizes())


def test_a_binary_extracted_netlist_fails(tmp_path):
    path = tmp_path / "vernier_core.spice"
    path.write_bytes(b"\xff\xfe\x00gds")
    with pytest.raises(check.CheckError, match="cannot read"):
        check.check_extracted(path, committed_sizes())


@pytest.mark.parametrize("model", ["sg13_lv_nmos", "sg13_lv_pmos"])
@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_one_gate_length_just_past_2_percent_fails(tmp_path, model, factor):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist({(model, 0.13): factor}))
    print(f"checking {model} at L = 0.13 um scaled by {factor}")
    planted = re.escape(check.percent(factor - 1))
    with pytest.raises(check.CheckError, match=rf"{model} gate area at L = 0\.13 um {planted}"):
        check.check_extracted(path, committed_sizes())
    path.write_text(flat_netlist({(model, 0.13): 1 + (factor - 1) * 0.99 / 1.01}))
    check.check_extracted(path, committed_sizes())


def test_a_gate_length_the_sizing_lacks_fails(tmp_path):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist().replace(".ends", "X99 d g s b sg13_lv_nmos w=0.2u l=0.5u\n.ends"))
    with pytest.raises(check.CheckError, match="sg13_lv_nmos at L = 0.5 um has 0.100 um2 of gate, the sizing none"):
        check.check_extracted(path, committed_sizes())


@pytest.mark.parametrize("factor", [1.0201, 0.9799])
def test_resistor_squares_just_past_2_percent_fail(tmp_path, factor):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist({"rppd": 1 / factor}))
    with pytest.raises(check.CheckError, match=r"rppd of .* squares, the sizing 0\.875"):
        check.check_extracted(path, committed_sizes())
    path.write_text(flat_netlist({"rppd": 1 / (1 + (factor - 1) * 0.99 / 1.01)}))
    check.check_extracted(path, committed_sizes())


def test_a_missing_resistor_fails(tmp_path):
    path = tmp_path / "vernier_core.spice"
    lines = [line for line in flat_netlist().splitlines() if " rppd " not in line]
    path.write_text("\n".join(lines))
    with pytest.raises(check.CheckError, match="0 rppd resistors, the sizing 1"):
        check.check_extracted(path, committed_sizes())


@pytest.mark.parametrize("case", ["02", "03", "04", "05", "08", "09", "10"])
def test_a_netlist_of_another_case_fails(tmp_path, case):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist(sizing=check.CASES / f"model_sizing_{case}.toml"))
    print(f"checking the devices of model sizing {case} against the committed sizing")
    with pytest.raises(check.CheckError, match="does not carry the sizing"):
        check.check_extracted(path, committed_sizes())


@pytest.mark.xfail(strict=True, reason="the fast ring's starving devices of cases 06 and 07 differ from the "
                   "committed sizing by about 1 %, which neither gate area by model nor by gate length shows")
@pytest.mark.parametrize("case", ["06", "07"])
def test_a_netlist_with_another_ring_ratio_fails(tmp_path, case):
    path = tmp_path / "vernier_core.spice"
    path.write_text(flat_netlist(sizing=check.CASES / f"model_sizing_{case}.toml"))
    with pytest.raises(check.CheckError, match="does not carry the sizing"):
        check.check_extracted(path, committed_sizes())


# Extracted core beside the conversion bench

BENCH = "lsb_ps = 70.5000\ntau_s_ns = 3.3000\ntau_f_ns = 3.2295\n"


@pytest.fixture
def quick_prediction(monkeypatch):
    figures = {"tau_s": 3.2e-9, "tau_f": 3.13e-9, "delta": 70e-12}
    monkeypatch.setattr(check.vernier, "predict", lambda *arguments, **keywords: figures)


def bench_files(tmp_path, bench=BENCH, netlist=None):
    path, extracted = tmp_path / "command.log", tmp_path / "vernier_core.spice"
    if bench is not None:
        path.write_text(bench)
    if netlist is not None:
        extracted.write_text(netlist)
    return path, extracted


def test_bench_compared_when_the_netlist_carries_the_sizing(tmp_path, quick_prediction, capsys):
    path, extracted = bench_files(tmp_path, netlist=flat_netlist())
    failed = []
    found = check.compare_bench(check.DEFAULT, path, extracted, failed)
    assert found["delta"] == pytest.approx(70 / 70.5 - 1) and failed == []
    assert "gate area +0.00 % NMOS, +0.00 % PMOS" in capsys.readouterr().out


@pytest.mark.parametrize("bench", [BENCH, None])
def test_bench_refused_when_the_netlist_is_off_the_sizing(tmp_path, quick_prediction, capsys, bench):
    path, extracted = bench_files(tmp_path, bench, flat_netlist({"sg13_lv_pmos": 0.95}))
    failed = []
    assert check.compare_bench(check.DEFAULT, path, extracted, failed) is None
    assert len(failed) == 1 and "-5.00 % PMOS" in failed[0]
    assert "FAILED" in capsys.readouterr().out


def test_bench_refused_when_the_netlist_is_garbled(tmp_path, quick_prediction):
    path, extracted = bench_files(tmp_path, netlist=flat_netlist().replace("l=2u", "l=2q", 1))
    failed = []
    assert check.compare_bench(check.DEFAULT, path, extracted, failed) is None
    assert "unreadable size" in failed[0]


def test_bench_refused_without_its_netlist(tmp_path, quick_prediction):
    path, extracted = bench_files(tmp_path)
    failed = []
    assert check.compare_bench(check.DEFAULT, path, extracted, failed) is None
    assert "no extracted netlist" in failed[0]


def test_no_bench_output_before_signoff_is_not_a_failure(tmp_path, quick_prediction, capsys):
    path, extracted = bench_files(tmp_path, bench=None)
    failed = []
    assert check.compare_bench(check.DEFAULT, path, extracted, failed) is None
    assert failed == []
    assert "not compared: no conversion bench output" in capsys.readouterr().out


def test_a_garbled_bench_output_fails(tmp_path, quick_prediction):
    path, extracted = bench_files(tmp_path, bench="lsb_ps = 70.5\n", netlist=flat_netlist())
    failed = []
    assert check.compare_bench(check.DEFAULT, path, extracted, failed) is None
    assert len(failed) == 1


def test_extracted_only_fails_without_the_bench(tmp_path, monkeypatch, quick_prediction):
    monkeypatch.setattr(check, "BENCH_OUTPUT", tmp_path / "command.log")
    monkeypatch.setattr(check, "EXTRACTED", (tmp_path / "vernier_core.spice",))
    assert check.main(["--extracted-only"]) == 1
    (tmp_path / "vernier_core.spice").write_text(flat_netlist())
    (tmp_path / "command.log").write_text(BENCH)
    assert check.main(["--extracted-only"]) == 0
    (tmp_path / "vernier_core.spice").write_text(flat_netlist({"sg13_lv_nmos": 1.03}))
    assert check.main(["--extracted-only"]) == 1


# Cache key

@pytest.fixture
def fresh_environment():
    check.environment.cache_clear()
    yield
    check.environment.cache_clear()


def stub_environment(monkeypatch, digest="digest-a", version="ngspice-45"):
    calls = {"kit": 0, "version": 0}

    def kit_digest():
        calls["kit"] += 1
        return digest

    def ngspice_version():
        calls["version"] += 1
        return version
    monkeypatch.setattr(check.devices, "kit_digest", kit_digest)
    monkeypatch.setattr(check, "ngspice_version", ngspice_version)
    monkeypatch.setattr(check, "run_files_digest", lambda: "files-a")
    check.environment.cache_clear()
    return calls


def test_cache_key_follows_the_kit_and_ngspice(monkeypatch, fresh_environment):
    deck = "* deck\n.end\n"
    stub_environment(monkeypatch)
    first = check.deck_key(deck)
    stub_environment(monkeypatch)
    assert check.deck_key(deck) == first
    print("checking the cache key after a kit update and after an ngspice update")
    stub_environment(monkeypatch, digest="digest-b")
    assert check.deck_key(deck) != first
    stub_environment(monkeypatch, version="ngspice-46")
    assert check.deck_key(deck) != first


def test_kit_and_ngspice_are_read_once(monkeypatch, fresh_environment):
    calls = stub_environment(monkeypatch)
    for index in range(3):
        check.deck_key(f"* deck {index}\n")
    assert calls == {"kit": 1, "version": 1}


def test_an_empty_version_is_refused(monkeypatch, fresh_environment):
    stub_environment(monkeypatch, version="")
    with pytest.raises(check.CheckError, match="ngspice version"):
        check.deck_key("* deck\n")


@pytest.mark.parametrize("executable", [[], ["/nonexistent/bin/ngspice"]])
def test_a_missing_ngspice_fails(monkeypatch, fresh_environment, executable):
    monkeypatch.setattr(check.spice.NGspiceSimulator, "spice_exe", executable)
    with pytest.raises(check.CheckError, match="ngspice is not installed"):
        check.ngspice_version()
    with pytest.raises(check.CheckError, match="ngspice is not installed"):
        check.deck_key("* deck\n")


def test_an_unreadable_ngspice_version_fails(monkeypatch, fresh_environment):
    # echo prints its flag back, with no version line
    monkeypatch.setattr(check.spice.NGspiceSimulator, "spice_exe", ["echo"])
    with pytest.raises(check.CheckError, match="no ngspice version"):
        check.ngspice_version()


def test_the_installed_ngspice_has_a_version(fresh_environment):
    version = check.ngspice_version()
    print(f"ngspice version line: {version}")
    assert re.search(r"ngspice-\S+", version)


def test_unreadable_kit_files_fail(monkeypatch, tmp_path, fresh_environment):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(check.CheckError, match="kit"):
        check.run_files_digest()
    with pytest.raises(check.CheckError, match="kit"):
        check.environment()
