import pytest

from avelo_vernier import timing


def test_bench_lines_are_collected(tmp_path):
    for corner, seconds in (("tt_temp_27", "600.5"), ("ss_temp_-20", "900.0")):
        folder = tmp_path / "spec" / "conversion" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"conversion: tt at 27 C\nconversion: ngspice CPU {seconds} s\n")
    runs = timing.bench_runs(tmp_path)
    assert sorted(runs["conversion"]) == [600.5, 900.0]


def test_garbled_bench_line_is_not_counted(tmp_path):
    (tmp_path / "command.log").write_text("conversion: ngspice CPU many s\n")
    assert timing.bench_runs(tmp_path) == {}


@pytest.mark.parametrize("total, longest, minutes", [
    (7200.0, 600.0, 60.0),
    (600.0, 3000.0, 50.0),
])
def test_projection_takes_the_larger_bound(total, longest, minutes):
    assert timing.projection(total, longest, cores=2) == pytest.approx(minutes)


def test_report_names_the_drivers_over_budget():
    report = {"verdict": "open", "checks": {"spec": {"seconds": 100, "status": "fail"}}}
    setup = ("make all", 30.0, 60.0)
    text = timing.render("signoff/x.toml", 600, 9000, 8, report, {"conversion": [4000.0, 4000.0]}, setup, "abc1234")
    assert "over the budget" in text and "conversion" in text and "abc1234" in text
    text = timing.render("signoff/x.toml", 600, 100, 8, report, {"conversion": [50.0]}, setup, "abc1234")
    assert "over the budget" not in text


def test_report_without_setup_claims_the_run_alone():
    report = {"verdict": "open", "checks": {}}
    text = timing.render("signoff/x.toml", 600, 9000, 8, report, {"conversion": [4000.0]})
    print(text)
    assert "was not timed" in text and "the sign-off run alone needs" in text
    assert "and its set-up need" not in text


def test_setup_time_is_added_to_the_projection():
    report = {"verdict": "open", "checks": {}}
    text = timing.render("signoff/x.toml", 600, 6000, 8, report, {"conversion": [600.0]}, ("make all", 60, 1200))
    # (6000 + 1200) core-seconds over 2 cores is 60 minutes
    assert "need about 60 minutes" in text and "--setup 'make all'" in text
