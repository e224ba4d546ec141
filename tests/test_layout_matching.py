# ------------------------------------------------------------------------------
# test_layout_matching.py : placement order of matched pairs in int_bal
# ------------------------------------------------------------------------------
import pathlib
import re

import pytest

ROOT = pathlib.Path(__file__).parents[1]
SCRIPT = ROOT / "layout" / "int_bal.tcl"
CASES = ROOT / "tests" / "cases" / "layout"

# Pairs whose gradient offset reaches INP - INN, by the list that holds them
PAIRS = {
    "core":   [("M7", "M8")],
    "centre": [("M20", "M21"), ("M22", "M23")],
}
RESISTORS = ("R1", "R2")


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


def pair_problems(entries, first, second):
    """Reasons why the units of a pair in one list are not interleaved about
    their centre between dummies; empty when they are."""
    where = {name: [k for k, entry in enumerate(entries) if base(entry) == name] for name in (first, second)}
    if not where[first] and not where[second]:
        return []
    problems = []
    for name in (first, second):
        units = [entries[k] for k in where[name]]
        if len(units) < 2 or not all(re.fullmatch(r"\w+/\d+", unit) for unit in units):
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
    """R1 and R2 must sit together beside the sense pair, past one dummy."""
    names = [base(entry) for entry in entries]
    if not all(name in names for name in RESISTORS):
        return [f"{' and '.join(RESISTORS)} are not in the pair's row"]
    spots = sorted(names.index(name) for name in RESISTORS)
    problems = []
    if spots[1] - spots[0] != 1:
        problems.append("R1 and R2 are not side by side")
    pair = [k for k, name in enumerate(names) if name in PAIRS["core"][0]]
    gap = min(abs(spot - k) for spot in spots for k in pair)
    if gap > 2:
        problems.append("R1 and R2 are not beside the sense pair")
    return problems


def layout_problems(path):
    problems = []
    for row, lists in rows(path).items():
        for side, pairs in PAIRS.items():
            for first, second in pairs:
                problems += [f"row {row}: {p}" for p in pair_problems(lists[side], first, second)]
        if any(base(entry) == PAIRS["core"][0][0] for entry in lists["core"]):
            problems += [f"row {row}: {p}" for p in resistor_problems(lists["core"])]
    found = {base(entry) for lists in rows(path).values() for side in lists.values() for entry in side}
    for pairs in PAIRS.values():
        for pair in pairs:
            for name in pair:
                if name not in found:
                    problems.append(f"{name} is not placed")
    return problems


# ------------------------------------------------------------------------------
# Checker on short lists
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("entries", [
    ["DPI", "M7/0", "M8/0", "M8/1", "M7/1", "DPO"],
    ["D1", "M7/0", "M8/0", "M8/1", "M7/1", "M8/2", "M7/2", "M7/3", "M8/3", "D2"],
])
def test_common_centroid_orders_pass(entries):
    assert pair_problems(entries, "M7", "M8") == []


@pytest.mark.parametrize("entries, reason", [
    (["DPI", "M8", "M7", "DPO"], "not split"),
    (["DPI", "M7/0", "M7/1", "M8/0", "M8/1", "DPO"], "not interleaved"),
    (["DPI", "M7/0", "M8/0", "M7/1", "M8/1", "DPO"], "not interleaved"),
    (["M7/0", "M8/0", "M8/1", "M7/1", "DPO"], "no dummy before"),
    (["DPI", "M7/0", "M8/0", "M13", "M8/1", "M7/1", "DPO"], "not contiguous"),
])
def test_bad_orders_fail(entries, reason):
    assert any(reason in problem for problem in pair_problems(entries, "M7", "M8"))


# ------------------------------------------------------------------------------
# The layout script and a planted bad order
# ------------------------------------------------------------------------------
def test_int_bal_pairs_are_interleaved():
    assert layout_problems(SCRIPT) == []


def test_planted_side_by_side_pair_fails():
    problems = layout_problems(CASES / "pair_side_by_side.tcl")
    assert any("M7/M8 not interleaved" in problem for problem in problems), problems
