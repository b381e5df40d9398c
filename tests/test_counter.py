import math
import os
import stat

import numpy as np
import pytest

from avelo_vernier import race

TAU_S = 3.3e-9
DELTA = 70e-12
START_LAP = race.CELLS * TAU_S
# The latch trips when START tap 7 plus its path comes before the delayed STOP
THRESHOLD = START_LAP + race.START_LAP_DELAY - race.STOP_DELAY

# Per-polarity rings of the committed sizing at tt, 27 C, as avelo-vernier race printed them
SIZED_SLOW = race.stages(3.1508e-9, 3.4843e-9)
SIZED_FAST = race.stages(3.0824e-9, 3.4126e-9)
SIZED_OFFSET = np.array([2, -3, 1, 0, -2, 3, -1, 2]) * 1e-12


def ideal_race():
    return race.Race(race.stages(TAU_S), race.stages(TAU_S - DELTA))


def table_cases():
    """(label, dt) of every case that the transfer table decides."""
    cases = [(f"mid-code {k}", (k + 0.5) * DELTA) for k in range(race.CODES)]
    for lap in range(race.FULL_LAPS + 1):
        boundary = race.CELLS * lap * DELTA
        cases.append((f"1 ps below lap boundary {lap}", boundary - 1e-12))
        cases.append((f"1 ps above lap boundary {lap}", boundary + 1e-12))
    cases += [
        ("255.5 LSB", 255.5 * DELTA),
        ("256.5 LSB", 256.5 * DELTA),
        ("20 ns, past full scale", 20e-9),
        ("START lap + 1 ns", START_LAP + 1e-9),
        ("START lap - delta", START_LAP - DELTA),
        ("START lap + delta", START_LAP + DELTA),
        ("START lap - 0.3 ns", START_LAP - 0.3e-9),
        ("START lap + 0.3 ns", START_LAP + 0.3e-9),
        ("R16 failing case, 26.53 ns", 26.53e-9),
        ("latch threshold - 0.3 ns", THRESHOLD - 0.3e-9),
        ("latch threshold + 0.3 ns", THRESHOLD + 0.3e-9),
        ("30 ns", 30e-9),
        ("no STOP", math.inf),
        ("STOP 1 ns before START", -1e-9),
        ("STOP 0.1 ns before START", -0.1e-9),
    ]
    return cases


def expected_from_table(cases):
    return [(label,) + race.table_result(dt, DELTA) for label, dt in cases]


def with_late_decisions(events, end):
    """Copy of one conversion's events with a pulse and a late decision at other taps after the hit."""
    hit = next(event for event in events if event[1] == "arb" and event[3] == 1)
    tap = hit[2]
    extra = [(hit[0] + 0.5e-9, "arb", (tap + 3) % race.CELLS, 1),
             (hit[0] + 0.9e-9, "arb", (tap + 3) % race.CELLS, 0),
             (hit[0] + 1.2e-9, "arb", (tap + 6) % race.CELLS, 1),
             (hit[0] + 1.5e-9, "arb", tap, 0)]
    return sorted(events + extra, key=lambda event: event[0]), end


def sized_cases():
    """Mid-bin intervals of a per-polarity chip with arbiter offsets, with the model's own codes."""
    chip = race.Race(SIZED_SLOW, SIZED_FAST, offset=SIZED_OFFSET)
    edges = chip.edges()
    centres = race.centres(edges)
    codes = [k for k in range(1, race.CODES) if edges[k + 1] > edges[k]]
    dts = [centres[k] for k in codes]
    model = chip.convert(dts)
    return chip, [(f"sized chip code {k}", dt) for k, dt in zip(codes, dts)], \
        [(f"sized chip code {k}", int(code), int(flag)) for k, code, flag in
         zip(codes, model.code[0], model.overflow[0])]


@pytest.fixture(scope="module")
def counter_run(tmp_path_factory):
    """Every case through one Icarus run: the table, late decisions and the sized chip."""
    ideal = ideal_race()
    cases = table_cases()
    conversions = [ideal.events(dt) for _, dt in cases]
    expected = expected_from_table(cases)

    # Late and metastable decisions after the hit of some codes
    for code in (3, 100, 135, 255):
        label = f"late decisions after code {code}"
        conversions.append(with_late_decisions(*ideal.events((code + 0.5) * DELTA)))
        expected.append((label, code, 0))

    chip, sized, sized_expected = sized_cases()
    conversions += [chip.events(dt) for _, dt in sized]
    expected += sized_expected

    print(f"running {len(conversions)} conversions through Icarus in one vvp process")
    stimulus = race.counter_stimulus(conversions)
    results = race.run_counter(stimulus, len(conversions), tmp_path_factory.mktemp("counter"))
    return {label: (result, (code, flag)) for result, (label, code, flag) in zip(results, expected)}


def problems_of(run, prefix):
    chosen = {label: value for label, value in run.items() if label.startswith(prefix)}
    assert chosen, f"no case starts with {prefix!r}"
    results = [value[0] for value in chosen.values()]
    expected = [(label,) + value[1] for label, value in chosen.items()]
    problems = race.check_codes(results, expected)
    print(f"{prefix}: {len(chosen)} cases, {len(problems)} problems")
    for problem in problems:
        print("  " + problem)
    return problems


def test_every_mid_code_interval(counter_run):
    assert problems_of(counter_run, "mid-code") == []


def test_both_sides_of_every_lap_boundary(counter_run):
    assert problems_of(counter_run, "1 ps below") == []
    assert problems_of(counter_run, "1 ps above") == []


@pytest.mark.parametrize("prefix", ["255.5 LSB", "256.5 LSB", "20 ns", "START lap", "latch threshold",
                                    "R16 failing", "30 ns", "no STOP", "STOP 1 ns before", "STOP 0.1 ns before"])
def test_ends_of_the_range(counter_run, prefix):
    assert problems_of(counter_run, prefix) == []


def test_late_decisions_change_nothing(counter_run):
    assert problems_of(counter_run, "late decisions") == []


def test_sized_chip_reads_the_model_codes(counter_run):
    assert problems_of(counter_run, "sized chip") == []


def test_model_follows_the_table():
    cases = table_cases()
    print(f"converting {len(cases)} intervals with the model")
    result = ideal_race().convert([dt for _, dt in cases])
    results = [(code, flag, 1) for code, flag in zip(result.code[0], result.overflow[0])]
    assert race.check_codes(results, expected_from_table(cases)) == []


def test_model_latch_and_count_at_the_ends():
    labels = dict(table_cases())
    result = ideal_race().convert([labels[name] for name in
                                   ("latch threshold - 0.3 ns", "latch threshold + 0.3 ns", "START lap + 1 ns")])
    # Below the threshold the count overflows, above it the latch is set
    assert result.latched[0].tolist() == [0, 1, 1]
    assert result.hit[0, 0] > race.CELLS * race.FULL_LAPS
    # Without the latch, START lap + 1 ns would read a tap-0 hit of the first lap
    assert result.hit[0, 2] == 1


def run_planted(tmp_path, verilog_text, cases):
    verilog = tmp_path / "vernier_counter.v"
    verilog.write_text(verilog_text)
    ideal = ideal_race()
    stimulus = race.counter_stimulus([ideal.events(dt) for _, dt in cases])
    results = race.run_counter(stimulus, len(cases), tmp_path / "run", verilog=verilog)
    problems = race.check_codes(results, expected_from_table(cases))
    print(f"{len(problems)} problems")
    for problem in problems[:10]:
        print("  " + problem)
    return problems


def test_live_count_for_every_cell_is_caught(tmp_path):
    text = race.VERILOG.read_text()
    planted = text.replace("laps <= encode(arb) >= 3'd4 ? count_mid : count;", "laps <= count;")
    assert planted != text
    cases = [(f"mid-code {k}", (k + 0.5) * DELTA) for k in range(7, race.CODES, 8)]
    problems = run_planted(tmp_path, planted, cases)
    assert len(problems) == len(cases)


def test_undelayed_disarm_is_caught(tmp_path):
    text = race.VERILOG.read_text()
    planted = text.replace("parameter STOP_DELAY = 700", "parameter STOP_DELAY = 0")
    assert planted != text
    cases = [("START lap + delta", START_LAP + DELTA), ("R16 failing case, 26.53 ns", 26.53e-9)]
    problems = run_planted(tmp_path, planted, cases)
    assert len(problems) == 2 and all("code 0 overflow 0" in problem for problem in problems)


def test_sticky_overflow_of_the_live_count_is_caught(tmp_path):
    text = race.VERILOG.read_text()
    planted = text.replace("(hit ? laps[5] : count_mid[5])", "count[5]")
    assert planted != text
    problems = run_planted(tmp_path, planted, [("255.5 LSB", 255.5 * DELTA)])
    assert len(problems) == 1


# Harness failures

def fake_tool(folder, name, script):
    folder.mkdir(exist_ok=True)
    path = folder / name
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return folder


def one_case():
    return race.counter_stimulus([ideal_race().events(10.5 * DELTA)])


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(race.CounterError, match="iverilog is not on PATH"):
        race.run_counter(one_case(), 1, tmp_path / "run")


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.v"
    broken.write_text(race.VERILOG.read_text().replace("endmodule", ""))
    with pytest.raises(race.CounterError, match="iverilog failed"):
        race.run_counter(one_case(), 1, tmp_path / "run", verilog=broken)


def test_vvp_exit_status_fails(tmp_path, monkeypatch):
    tools = fake_tool(tmp_path / "bin", "vvp", "echo 'result 0 10 0 1'\necho 'end 1'\nexit 3\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(race.CounterError, match="status 3"):
        race.run_counter(one_case(), 1, tmp_path / "run")


def test_short_vvp_output_fails(tmp_path, monkeypatch):
    tools = fake_tool(tmp_path / "bin", "vvp", "echo 'result 0 10 0 1'\necho 'end 1'\n")
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    stimulus = race.counter_stimulus([ideal_race().events(dt) for dt in (10.5 * DELTA, 11.5 * DELTA)])
    with pytest.raises(race.CounterError, match="1 results for 2 cases"):
        race.run_counter(stimulus, 2, tmp_path / "run")


def test_real_run_of_one_case(tmp_path):
    assert race.run_counter(one_case(), 1, tmp_path / "run") == [(10, 0, 1)]


@pytest.mark.parametrize("text, message", [
    ("result 0 10 0 1\nresult 1 1x 0 1\nend 2\n", "garbled result"),
    ("result 0 10 0 1\nresult 1 11 2 1\nend 2\n", "garbled result"),
    ("result 0 10 0 1\nend 2\n", "1 results for 2 cases"),
    ("result 0 10 0 1\nresult 1 11 0 1\n", "did not reach the end"),
    ("result 0 10 0 1\nresult 2 11 0 1\nend 2\n", "case 2 where case 1"),
    ("result 0 10 0 1\nerror garbled event line after 1 reports\nend 1\n", "bench reported"),
    ("result 0 10 0 1\nresult 1 11 0 1\nend two\n", "garbled end"),
    ("", "did not reach the end"),
])
def test_garbled_or_short_output_fails(text, message):
    with pytest.raises(race.CounterError, match=message):
        race.parse_counter_output(text, 2)


def test_good_output_is_read():
    assert race.parse_counter_output("result 0 10 0 1\nresult 1 255 1 1\nend 2\n", 2) == [(10, 0, 1), (255, 1, 1)]


# The code check itself

EXPECTED = [("a", 10, 0), ("b", 255, 1), ("c", 0, 0)]


@pytest.mark.parametrize("results, count", [
    ([(10, 0, 1), (255, 1, 1), (0, 0, 1)], 0),
    ([(11, 0, 1), (255, 1, 1), (0, 0, 1)], 1),
    ([(10, 0, 1), (254, 1, 1), (0, 0, 1)], 1),
    ([(10, 0, 1), (255, 0, 1), (0, 0, 1)], 1),
    ([(10, 1, 1), (255, 1, 1), (0, 0, 1)], 1),
    ([(10, 0, 1), (255, 1, 1), (0, 0, 0)], 1),
    ([(10, 0, 1), (255, 1, 1)], 1),
    ([(10, 0, 1), ("x", 1, 1), (0, 0, 1)], 1),
    ([(10, 0, 1), None, (0, 0, 1)], 1),
    ([(10, 0, 1), "255", (0, 0, 1)], 1),
    ([(10, 0, 1), (255, 1), (0, 0, 1)], 1),
    ([], 1),
])
def test_code_check(results, count):
    problems = race.check_codes(results, EXPECTED)
    print(problems)
    assert len(problems) == count


def test_table_at_its_limits():
    assert race.table_result(255.99 * DELTA, DELTA) == (255, 0)
    assert race.table_result(256.01 * DELTA, DELTA) == (255, 1)
    assert race.table_result(-1e-15, DELTA) == (0, 0)
    assert race.table_result(0.0, DELTA) == (0, 0)
    assert race.table_result(math.inf, DELTA) == (255, 1)
    assert race.table_result(None, DELTA) == (255, 1)
