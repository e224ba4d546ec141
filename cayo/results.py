# ------------------------------------------------------------------------------
# results.py : results table of the typical benches
# ------------------------------------------------------------------------------
"""Collects the rows that `signoff sim` wrote for each bench at one corner and
prints them as one Markdown table, with the limits of the locked file."""

import argparse
import csv
import pathlib
import sys
import tomllib

LIMITS = pathlib.Path("signoff/lowpass.limits.toml")


def limits():
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return {row["name"]: row for row in rows}


def bound(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    return f"<= {high:g}"


def collect(folder, config, whole):
    """Rows of (row name, value, unit, where, netlist, run) from the runs."""
    found = []
    if whole:
        sources = [(pathlib.Path(folder) / config / "spec" / "values.csv",
                    f"signoff run signoff/{config}.toml")]
    else:
        sources = [(values, f"signoff sim signoff/{config}.toml "
                    f"{values.parent.parent.name.split('.sim.', 1)[1]} --corner tt")
                   for values in sorted(pathlib.Path(folder).glob(f"{config}.sim.*/spec/values.csv"))]
    for values, run in sources:
        if not values.exists():
            continue
        with open(values) as handle:
            for entry in csv.DictReader(handle):
                found.append((entry["row"], entry["value"], entry["unit"], entry["where"],
                              entry["netlist"], run))
    return found


def pivot(found, table):
    """One line per row, one column per corner or condition."""
    places = []
    values = {}
    for name, value, unit, where, netlist, run in found:
        if where not in places:
            places.append(where)
        values.setdefault(name, {}).setdefault(where, []).append(f"{float(value):.4g}")
    print("| Row | Unit | Limit | Kind | " + " | ".join(places) + " |")
    print("|---|---|---|---|" + "---|" * len(places))
    for name, row in table.items():
        kind = "stretch" if row.get("stretch") else "binding"
        cells = [" / ".join(values.get(name, {}).get(where, [])) for where in places]
        if name not in values:
            cells = ["not measured"] + [""] * (len(places) - 1)
        print(f"| {name} | {row.get('unit', '')} | {bound(row)} | {kind} | " + " | ".join(cells) + " |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.results")
    parser.add_argument("folder", help="build/signoff")
    parser.add_argument("--config", default="lowpass")
    parser.add_argument("--whole", action="store_true", help="read the last signoff run")
    arguments = parser.parse_args(argv)
    table = limits()
    found = collect(arguments.folder, arguments.config, arguments.whole)
    if not found:
        print(f"results: no values under {arguments.folder}", file=sys.stderr)
        return 1
    if arguments.whole:
        return pivot(found, table)
    print("| Row | Value | Unit | Limit | Kind | Where | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for name, value, unit, where, netlist, run in found:
        row = table.get(name, {})
        kind = "stretch" if row.get("stretch") else "binding"
        print(f"| {name} | {float(value):.4g} | {unit} | {bound(row) if row else ''} | {kind} | {where} "
              f"| {netlist} | `{run}` |")
    missing = sorted(set(table) - {name for name, *_ in found})
    for name in missing:
        print(f"| {name} | not measured | {table[name].get('unit', '')} | {bound(table[name])} "
              f"| {'stretch' if table[name].get('stretch') else 'binding'} | | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
