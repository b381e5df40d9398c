import copy

import pytest

from avelo_vernier import predicted, sizing, sizing_file, vernier
from avelo_vernier.devices import DeviceTables
from conftest import CASES, ROOT

# Written by avelo-vernier size before the dependencies were pinned, and again
# under numpy 2.4.6 and scipy 1.17.1; they differ in last digits only
EARLIER = CASES / "predicted_table.md"
LATER = CASES / "predicted_table_last_digits.md"


def edited(tmp_path, old, new, name="table.md"):
    text = EARLIER.read_text()
    assert old in text, old
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


def test_last_digit_differences_pass():
    print(f"comparing {EARLIER.name} with {LATER.name}")
    assert EARLIER.read_text() != LATER.read_text()
    assert predicted.compare(EARLIER, LATER) == []
    assert predicted.compare(LATER, EARLIER) == []


def test_committed_table_reads():
    table = predicted.read(ROOT / "sizing" / "vernier_core.predicted.md")
    assert len(table["points"]) == 9
    assert table["sigma"] is not None


@pytest.mark.parametrize("column", list(predicted.COLUMNS))
@pytest.mark.parametrize("factor, passes", [(0.8, True), (1.2, False), (-1.2, False)])
def test_each_column_just_inside_and_just_past(column, factor, passes):
    committed = predicted.read(EARLIER)
    built = copy.deepcopy(committed)
    built["points"]["ss, 27 C"][column] += factor * predicted.COLUMNS[column]
    problems = predicted.differences(committed, built, "committed", "built")
    print(column, factor, problems)
    assert (problems == []) is passes
    if not passes:
        assert problems[0].startswith(f"row ss, 27 C, column {column}:")


@pytest.mark.parametrize("old, new, passes", [
    ("from 0.04954 (ss, 27 C)", "from 0.09 (ss, 27 C)", True),
    ("from 0.04954 (ss, 27 C)", "from 0.11 (ss, 27 C)", False),
    ("to 1.007 (ff, 85 C)", "to 1.0088 (ff, 85 C)", True),
    ("to 1.007 (ff, 85 C)", "to 1.0092 (ff, 85 C)", False),
    ("to 1.007 (ff, 85 C)", "to 1.007 (ff, 27 C)", False),
])
def test_row_table_figures(tmp_path, old, new, passes):
    problems = predicted.compare(EARLIER, edited(tmp_path, old, new))
    print(problems)
    assert (problems == []) is passes


def test_sigma_line_just_past(tmp_path):
    assert predicted.compare(EARLIER, edited(tmp_path, "18.46 ps.", "18.50 ps.")) == []
    problems = predicted.compare(EARLIER, edited(tmp_path, "18.46 ps.", "18.52 ps."))
    assert problems and problems[0].startswith("row sigma(delta):")


def test_missing_table_names_the_file(tmp_path):
    with pytest.raises(predicted.TableError) as error:
        predicted.compare(EARLIER, tmp_path / "absent.md")
    print(error.value)
    assert "absent.md" in str(error.value) and "not found" in str(error.value)


def test_missing_row_names_the_file_and_the_row(tmp_path):
    line = next(line for line in EARLIER.read_text().splitlines() if line.startswith("| ss | 27 |"))
    path = edited(tmp_path, line + "\n", "")
    problems = predicted.compare(EARLIER, path)
    print(problems)
    assert problems == [f"{path}: row ss, 27 C is missing"]
    problems = predicted.compare(path, EARLIER)
    assert problems == [f"{path}: row ss, 27 C is missing"]


def test_missing_specification_row_names_it(tmp_path):
    line = next(line for line in EARLIER.read_text().splitlines() if line.startswith("| lap_margin |"))
    path = edited(tmp_path, line + "\n", "")
    assert predicted.compare(EARLIER, path) == [f"{path}: row lap_margin is missing"]


@pytest.mark.parametrize("old, new, row", [
    ("| 85.19 |", "| 85.1x |", "row ss, 27 C"),
    ("| -0.614 |", "| |", "row ss, -20 C"),
    ("from 0.4889 (ss, -20 C)", "from 0.48.89 (ss, -20 C)", "row current"),
    ("18.46 ps.", "18.4.6 ps.", "sigma(delta)"),
])
def test_garbled_number_names_the_file_and_the_row(tmp_path, old, new, row):
    path = edited(tmp_path, old, new)
    with pytest.raises(predicted.TableError) as error:
        predicted.compare(EARLIER, path)
    print(error.value)
    assert str(path) in str(error.value) and row in str(error.value)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "empty.md"
    path.write_text("# Predicted figures of the converter core\n")
    with pytest.raises(predicted.TableError):
        predicted.compare(EARLIER, path)


def point_line(figures):
    """The table line that avelo-vernier size prints for one point at tt, 27 C."""
    text = sizing.table_text({("tt", 27.0): figures}, [], "test")
    line = next(line for line in text.splitlines() if line.startswith("| tt | 27 |"))
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    return dict(zip(predicted.COLUMNS, map(float, cells[2:])))


@pytest.mark.parametrize("ring, device, step", [("fast", "starve_n", 1), ("slow", "starve_p", -1)])
def test_one_grid_step_of_a_starving_width_fails(ring, device, step):
    sizes = sizing_file.load(ROOT / "sizing" / "vernier_core.toml")
    sizes[ring][device]["w"] = round(sizes[ring][device]["w"] + step * sizing_file.GRID, 6)
    print(f"predicting tt, 27 C with {ring} {device} at {sizes[ring][device]['w']} um")
    figures = vernier.predict(sizes, "tt", 27.0, 1.2, DeviceTables())
    committed = predicted.read(ROOT / "sizing" / "vernier_core.predicted.md")
    built = copy.deepcopy(committed)
    built["points"]["tt, 27 C"] = point_line(figures)
    problems = predicted.differences(committed, built, "committed", "built")
    print("\n".join(problems))
    assert any("column LSB ps" in problem for problem in problems)


TARGET = ("| target | tau_s_ns 3.3176 (+0.53%) and lsb_ps 70.11 (+0.15%) at tt, 27 C, search stopped by the "
          "5 nm grid after 4 steps, needs tau_s_ns 3.3 within 1% and lsb_ps 70 within 2% | yes |")


@pytest.mark.parametrize("old, new, passes", [
    ("3.3176 (+0.53%)", "3.3190 (+0.58%)", True),
    ("3.3176 (+0.53%)", "3.3200 (+0.61%)", False),
    ("70.11 (+0.15%)", "70.15 (+0.21%)", True),
    ("70.11 (+0.15%)", "70.17 (+0.24%)", False),
    ("by the 5 nm grid", "by the end of its steps", False),
])
def test_target_row_takes_each_figure_tolerance(tmp_path, old, new, passes):
    header = "| row | worst figures | met |\n|---|---|---|\n"
    text = EARLIER.read_text().replace(header, header + TARGET + "\n")
    assert TARGET in text
    committed = tmp_path / "committed.md"
    committed.write_text(text)
    built = tmp_path / "built.md"
    built.write_text(text.replace(old, new))
    problems = predicted.compare(committed, built)
    print(problems)
    assert (problems == []) is passes


# Mismatch budget beside the table: 0.1 % of the figure, or 0.02 in its last places
BUDGET = "| cell.rest_n | 33.55 | 60.94 | 0.23 |\n| chips beyond either | 100.00% |\n"


def test_budget_repeated_within_its_tolerance_passes():
    built = BUDGET.replace("60.94", "60.99").replace("33.55", "33.52").replace("0.23", "0.25")
    assert predicted.budget_differences(BUDGET, built, "committed", "built") == []


@pytest.mark.parametrize("old, new", [("60.94", "61.01"), ("33.55", "33.51"), ("0.23", "0.26"),
                                      ("100.00", "99.88")])
def test_budget_number_just_past_its_tolerance_fails(old, new):
    problems = predicted.budget_differences(BUDGET, BUDGET.replace(old, new), "committed", "built")
    assert len(problems) == 1 and "line" in problems[0]


def test_budget_with_other_words_or_lines_fails():
    assert predicted.budget_differences(BUDGET, BUDGET.replace("rest_n", "rest_p"), "a", "b")
    assert predicted.budget_differences(BUDGET, BUDGET + "| extra | 1 |\n", "a", "b")
    assert predicted.budget_differences(BUDGET, BUDGET.replace("60.94", "60.94 1.0"), "a", "b")


def test_missing_budget_fails(tmp_path):
    (tmp_path / "committed.md").write_text(BUDGET)
    with pytest.raises(predicted.TableError):
        predicted.compare_budget(tmp_path / "committed.md", tmp_path / "built.md")
