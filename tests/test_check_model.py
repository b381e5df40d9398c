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


def logs_of(name="01", deltas=(1.0, 1.0, 1.0)):
    return {(name, vdd): log_text(tap_times(vdd_scale=scale)) for vdd, scale in zip(check.SUPPLIES, deltas)}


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


def test_relative_errors_and_absolute_sensitivity():
    predicted = {"tau_s": 3.3e-9, "tau_f": 3.2e-9, "delta": 0.11e-9, "sensitivity": 0.05}
    measured = {"tau_s": 3.0e-9, "tau_f": 3.2e-9, "delta": 0.10e-9, "sensitivity": -0.05}
    errors = check.errors(predicted, measured)
    assert errors["tau_s"] == pytest.approx(0.1)
    assert errors["tau_f"] == pytest.approx(0.0)
    assert errors["delta"] == pytest.approx(0.1)
    assert errors["sensitivity"] == pytest.approx(0.1)


# Worst case

def row(**values):
    base = {"tau_s": 0.0, "tau_f": 0.0, "delta": 0.0, "sensitivity": 0.0}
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
    del logs[("01", check.HIGH)]
    with pytest.raises(check.CheckError, match="no ngspice log"):
        check.measure("01", logs)


@pytest.mark.parametrize("text", ["", "binary raw file\x00\x01", log_text().replace("=  ", "= ?", 3),
                                  log_text()[: len(log_text()) // 2]])
def test_a_garbled_log_fails(text):
    logs = logs_of()
    logs[("01", check.NOMINAL)] = text
    with pytest.raises(check.CheckError):
        check.measure("01", logs)


def test_a_failed_measurement_fails():
    times = tap_times()
    del times["tap_s3_f"]
    text = log_text(times, "\nError: measure  tap_s3_f  when(WHEN) : out of interval")
    logs = logs_of()
    logs[("01", check.LOW)] = text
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


def test_swapped_delta_is_caught_as_delta():
    table = {"01": check.errors({"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": -70e-12, "sensitivity": 0.0},
                                {"tau_s": 3.3e-9, "tau_f": 3.23e-9, "delta": 70e-12, "sensitivity": 0.0})}
    status, lines = check.verdict(table, [], count=1)
    assert status == 1
    assert "worst failing figure: delta" in lines[-1]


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
