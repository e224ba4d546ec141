# ------------------------------------------------------------------------------
# test_layout_matching.py : placement order of matched pairs in int_bal
# ------------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "int_bal.tcl"
ORDERS = ROOT / "tests" / "cases" / "pair_orders.txt"
PLANTED = ROOT / "tests" / "faults" / "layout_pair_side_by_side.patch"

# Pairs whose gradient offset reaches INP - INN, by the list that holds them
PAIRS = {
    "core":   [("M7", "M8")],
    "centre": [("M20", "M21"), ("M22", "M23")],
}
RESISTORS = ("R1", "R2")


# ------------------------------------------------------------------------------
# Rows table of the layout script
# ------------------------------------------------------------------------------
def rows(path):
    """row -> {"core": [...], "centre": [...]} from the script's rows table."""
    text = path.read_text()
    body = re.search(r"^set rows \{\n(.*?)\n\}", text, re.S | re.M)
    assert body, f"no rows table in {path.name}"
    table = {}
    for row, core, centre in re.findall(r"(\w+)\s*\{([^}]*)\}\s*\{([^}]*)\}", body.group(1)):
        table[row] = {"core": core.split(), "centre": centre.split()}
    assert table, f"rows table of {path.name} is empty"
    return table


def base(entry):
    return re.sub(r"/\d+$", "", entry.split(":")[-1])


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------
def pair_problems(entries, first, second):
    """Why the units of a pair in one list are not interleaved about their
    centre between dummies; empty when they are."""
    where = {name: [k for k, entry in enumerate(entries) if base(entry) == name] for name in (first, second)}
    if not where[first] and not where[second]:
        return []
    problems = []
    for name in (first, second):
        units = [entries[k] for k in where[name]]
        if not units or not all(re.fullmatch(r"\w+/\d+", unit) for unit in units):
            problems.append(f"{name} is not split into units: {' '.join(units) or 'absent'}")
    if problems:
        return problems
    if len(where[first]) != len(where[second]):
        return [f"{first} and {second} have {len(where[first])} and {len(where[second])} units"]

    block = sorted(where[first] + where[second])
    if block[-1] - block[0] + 1 != len(block):
        problems.append(f"{first}/{second} units are not contiguous")
    centre = {name: sum(where[name]) / len(where[name]) for name in where}
    if centre[first] != centre[second]:
        order = " ".join(entries[block[0]:block[-1] + 1])
        problems.append(f"{first}/{second} not interleaved about its centre: {order}")
    before = entries[block[0] - 1] if block[0] > 0 else None
    after = entries[block[-1] + 1] if block[-1] + 1 < len(entries) else None
    for side, entry in (("before", before), ("after", after)):
        if entry is None or not base(entry).startswith("D"):
            problems.append(f"{first}/{second} has no dummy {side} it")
    return problems


def resistor_problems(entries):
    """R1 and R2 sit side by side in the pair's row, next to its dummy."""
    names = [base(entry) for entry in entries]
    if not all(name in names for name in RESISTORS):
        return [f"{' and '.join(RESISTORS)} are not in the pair's row"]
    spots = sorted(names.index(name) for name in RESISTORS)
    problems = []
    if spots[1] - spots[0] != 1:
        problems.append("R1 and R2 are not side by side")
    pair = [k for k, name in enumerate(names) if name in PAIRS["core"][0]]
    if min(abs(spot - k) for spot in spots for k in pair) > 2:
        problems.append("R1 and R2 are not beside the sense pair")
    return problems


def layout_problems(path):
    table = rows(path)
    problems = []
    for row, lists in table.items():
        for side, pairs in PAIRS.items():
            for first, second in pairs:
                problems += [f"row {row}: {p}" for p in pair_problems(lists[side], first, second)]
        if any(base(entry) == PAIRS["core"][0][0] for entry in lists["core"]):
            problems += [f"row {row}: {p}" for p in resistor_problems(lists["core"])]
    placed = {base(entry) for lists in table.values() for side in lists.values() for entry in side}
    for pairs in PAIRS.values():
        for pair in pairs:
            problems += [f"{name} is not placed" for name in pair if name not in placed]
    return problems


# ------------------------------------------------------------------------------
# Checker on short lists
# ------------------------------------------------------------------------------
def orders():
    for line in ORDERS.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            verdict, entries = line.split(":", 1)
            yield pytest.param(verdict.split(" ", 1), entries.split(), id=line)


@pytest.mark.parametrize("verdict, entries", list(orders()))
def test_checker_on_orders(verdict, entries):
    problems = pair_problems(entries, "M7", "M8")
    if verdict[0] == "pass":
        assert problems == []
    else:
        assert any(verdict[1] in problem for problem in problems), problems


# ------------------------------------------------------------------------------
# The layout script and its planted bad order
# ------------------------------------------------------------------------------
def test_int_bal_pairs_are_interleaved():
    assert layout_problems(SCRIPT) == []


def test_planted_side_by_side_pair_fails(tmp_path):
    copy = tmp_path / "int_bal.tcl"
    shutil.copy(SCRIPT, copy)
    subprocess.run(["patch", "-s", str(copy), str(PLANTED)], check=True)
    problems = layout_problems(copy)
    assert any("M7/M8 not interleaved" in problem for problem in problems), problems
