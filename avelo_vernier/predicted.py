"""Comparison of two tables of predicted figures."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
# Anything that starts like a number, so that 0.48.89 is refused rather than read as two
TOKEN = re.compile(r"(?<![\w.])[-+]?\.?\d[\w.+-]*")

# Largest difference that still counts as the same figure, in the column's unit.
# Each is a few units of the printed last digit, because numpy and scipy
# releases move the last digit. One 5 nm step of any starving width moves the
# LSB by at least 0.7 ps, even-odd by 1.4 ps, full scale by 0.18 ns and the lap
# margin by 0.015, so a real change of the sizing fails here too.
COLUMNS = {
    "tau_s ns": 0.002,
    "tau_f ns": 0.002,
    "LSB ps": 0.05,
    "even-odd ps": 0.05,
    "full scale ns": 0.02,
    "current mA": 0.002,
    "S": 0.005,
    "LSB change %": 0.02,
    "lap margin": 0.002,
}
KEYS = ("corner", "temp C")
ROW_FIGURES = {
    "lsb_ps": 0.05,
    "full_scale_ns": 0.02,
    "current_ma": 0.002,
    "lsb_change_pct": 0.02,
    "lap_margin": 0.002,
    "even_odd_ps": 0.05,
    "tau_s_ns": 0.002,
    "sensitivity": 0.005,
}
FIGURE_NAME = re.compile(r"\b(?:" + "|".join(ROW_FIGURES) + r")\b")
DERIVED = re.compile(r"\([-+]?\d+\.?\d*%\)")
SIGMA = re.compile(r"^sigma\(delta\) from mismatch at (\w+), ([-\d.]+) C: (\S+) ps\.$")
SIGMA_TOLERANCE = 0.05


class TableError(Exception):
    """A table that is missing, garbled or off the other one."""


def _number(text, source, where):
    if not NUMBER.fullmatch(text.strip()):
        raise TableError(f"{source}: {where}: {text.strip()!r} is not a number")
    return float(text)


def _cells(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def parse(text, source):
    """The figures of one table: points by corner and temperature, rows by name, and the rest of the text."""
    lines = text.splitlines()
    points = {}
    rows = {}
    sigma = None
    other = []
    index = 0
    while index < len(lines):
        line = lines[index]
        if not line.startswith("|"):
            match = SIGMA.match(line)
            if match:
                sigma = (match.group(1), match.group(2),
                         _number(match.group(3), source, "sigma(delta) line"))
            elif line.startswith("sigma(delta)"):
                raise TableError(f"{source}: garbled sigma(delta) line: {line}")
            else:
                other.append(line)
            index += 1
            continue

        # Read one table, its header and its rule
        header = _cells(line)
        body = []
        index += 2
        while index < len(lines) and lines[index].startswith("|"):
            body.append(_cells(lines[index]))
            index += 1
        if header[:2] == list(KEYS):
            _points(header, body, points, source)
        elif header == ["row", "worst figures", "met"]:
            _rows(body, rows, source)
        else:
            raise TableError(f"{source}: unknown table with header {' | '.join(header)}")
    if not points:
        raise TableError(f"{source}: no table of predicted points")
    if not rows:
        raise TableError(f"{source}: no table of rows")
    return {"points": points, "rows": rows, "sigma": sigma, "other": other}


def _points(header, body, points, source):
    columns = header[2:]
    unknown = [name for name in columns if name not in COLUMNS]
    if unknown:
        raise TableError(f"{source}: unknown columns {unknown}")
    for cells in body:
        if len(cells) != len(header):
            raise TableError(f"{source}: row {' | '.join(cells)}: {len(cells)} cells, expected {len(header)}")
        key = f"{cells[0]}, {cells[1]} C"
        if key in points:
            raise TableError(f"{source}: row {key} appears twice")
        points[key] = {name: _number(value, source, f"row {key}, column {name}")
                       for name, value in zip(columns, cells[2:])}


def _rows(body, rows, source):
    for cells in body:
        if len(cells) != 3:
            raise TableError(f"{source}: row {' | '.join(cells)}: {len(cells)} cells, expected 3")
        name, words, met = cells
        if met not in ("yes", "no"):
            raise TableError(f"{source}: row {name}: met is {met!r}, not yes or no")
        figure = words.split(" ", 1)[0]
        if figure not in ROW_FIGURES:
            raise TableError(f"{source}: row {name}: unknown figure {figure!r}")
        # A percentage in parentheses repeats the figure before it, which is compared itself
        words = DERIVED.sub("(%)", words)
        names = [(found.end(), found.group(0)) for found in FIGURE_NAME.finditer(words)]
        numbers = []
        for found in TOKEN.finditer(words):
            before = [figure_name for end, figure_name in names if end <= found.start()]
            numbers.append((_number(found.group(0), source, f"row {name}"), (before or [figure])[-1]))
        rows[name] = {"figure": figure, "numbers": numbers, "shape": TOKEN.sub("#", words), "met": met}


def differences(committed, built, committed_source, built_source):
    """Every figure of the committed table that the built one does not repeat within its tolerance."""
    problems = []

    # Predicted points, column by column
    for key in committed["points"]:
        if key not in built["points"]:
            problems.append(f"{built_source}: row {key} is missing")
            continue
        for name, value in committed["points"][key].items():
            other = built["points"][key].get(name)
            if other is None:
                problems.append(f"{built_source}: row {key} has no column {name}")
            elif abs(other - value) > COLUMNS[name]:
                problems.append(f"row {key}, column {name}: {committed_source} has {value:g}, "
                                f"{built_source} has {other:g} (tolerance {COLUMNS[name]:g})")
    problems += [f"{committed_source}: row {key} is missing" for key in built["points"]
                 if key not in committed["points"]]

    # Rows of the specification
    for name, row in committed["rows"].items():
        other = built["rows"].get(name)
        if other is None:
            problems.append(f"{built_source}: row {name} is missing")
            continue
        if other["met"] != row["met"] or other["shape"] != row["shape"] or len(other["numbers"]) != len(row["numbers"]):
            problems.append(f"row {name}: {committed_source} and {built_source} differ in more than figures")
            continue
        for (value, figure), (found, _) in zip(row["numbers"], other["numbers"]):
            tolerance = ROW_FIGURES[figure]
            if abs(found - value) > tolerance:
                problems.append(f"row {name}: {committed_source} has {value:g}, {built_source} has {found:g} "
                                f"(tolerance {tolerance:g})")
    problems += [f"{committed_source}: row {name} is missing" for name in built["rows"] if name not in committed["rows"]]

    # Mismatch line and the words around the tables
    if (committed["sigma"] is None) != (built["sigma"] is None):
        problems.append(f"row sigma(delta): only one of {committed_source} and {built_source} has it")
    elif committed["sigma"] is not None:
        if committed["sigma"][:2] != built["sigma"][:2]:
            problems.append("row sigma(delta): taken at different points")
        elif abs(committed["sigma"][2] - built["sigma"][2]) > SIGMA_TOLERANCE:
            problems.append(f"row sigma(delta): {committed_source} has {committed['sigma'][2]:g} ps, "
                            f"{built_source} has {built['sigma'][2]:g} ps (tolerance {SIGMA_TOLERANCE:g})")
    if committed["other"] != built["other"]:
        problems.append(f"{committed_source} and {built_source} differ outside the tables")
    return problems


def read(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: table not found")
    return parse(path.read_text(errors="replace"), str(path))


def compare(committed_path, built_path):
    """Problems between the committed table and the one just built; a missing or garbled table raises."""
    return differences(read(committed_path), read(built_path), str(committed_path), str(built_path))


# Mismatch budget: every number within this fraction, or this much in its last printed
# places. One 5 nm step of the restoring NMOS width moves its rising-edge term by 0.44 %
# and the odd-lap width by 0.34 %, so a real change of one device still fails here.
BUDGET_RELATIVE = 0.001
BUDGET_ABSOLUTE = 0.02


def budget_tolerance(value):
    return max(BUDGET_ABSOLUTE, BUDGET_RELATIVE * abs(value))


def budget_differences(committed_text, built_text, committed_source, built_source):
    """Numbers of the mismatch budget that the built one does not repeat; the words must be the same."""
    problems = []
    committed_lines, built_lines = committed_text.splitlines(), built_text.splitlines()
    if len(committed_lines) != len(built_lines):
        return [f"{committed_source} has {len(committed_lines)} lines and {built_source} {len(built_lines)}"]
    for number, (old, new) in enumerate(zip(committed_lines, built_lines), 1):
        old_numbers, new_numbers = NUMBER.findall(old), NUMBER.findall(new)
        if NUMBER.sub("#", old) != NUMBER.sub("#", new) or len(old_numbers) != len(new_numbers):
            problems.append(f"line {number}: {committed_source} has '{old}', {built_source} has '{new}'")
            continue
        for before, after in zip(old_numbers, new_numbers):
            before, after = float(before), float(after)
            if abs(after - before) > budget_tolerance(before):
                problems.append(f"line {number}: {committed_source} has {before:g}, {built_source} has {after:g}")
    return problems


def compare_budget(committed_path, built_path):
    texts = []
    for path in (committed_path, built_path):
        if not Path(path).is_file():
            raise TableError(f"{path}: mismatch budget not found")
        texts.append(Path(path).read_text(errors="replace"))
    return budget_differences(*texts, str(committed_path), str(built_path))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m avelo_vernier.predicted")
    parser.add_argument("committed")
    parser.add_argument("built")
    parser.add_argument("--budget", nargs=2, metavar=("COMMITTED", "BUILT"),
                        help="mismatch budgets to compare as well")
    args = parser.parse_args(argv)
    try:
        problems = compare(args.committed, args.built)
        if args.budget:
            problems += compare_budget(*args.budget)
    except TableError as error:
        print(f"predicted: {error}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"predicted: {problem}", file=sys.stderr)
    if problems:
        print(f"predicted: {args.committed} is not the tool's table; run make size", file=sys.stderr)
        return 1
    print(f"predicted: {args.committed} matches {args.built} within the stated tolerances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
