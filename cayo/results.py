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


def collect(folder, config):
    """Rows of (row name, value, unit, where, netlist, bench) from every sim."""
    found = []
    for values in sorted(pathlib.Path(folder).glob(f"{config}.sim.*/spec/values.csv")):
        bench = values.parent.parent.name.split(".sim.", 1)[1]
        with open(values) as handle:
            for entry in csv.DictReader(handle):
                found.append((entry["row"], entry["value"], entry["unit"], entry["where"],
                              entry["netlist"], bench))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.results")
    parser.add_argument("folder", help="build/signoff")
    parser.add_argument("--config", default="lowpass")
    arguments = parser.parse_args(argv)
    table = limits()
    found = collect(arguments.folder, arguments.config)
    if not found:
        print(f"results: no values under {arguments.folder}", file=sys.stderr)
        return 1
    seen = set()
    print("| Row | Value | Unit | Limit | Kind | Where | Netlist | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for name, value, unit, where, netlist, bench in found:
        if (name, where) in seen:
            continue
        seen.add((name, where))
        row = table.get(name, {})
        kind = "stretch" if row.get("stretch") else "binding"
        run = f"signoff sim {'signoff/' + arguments.config + '.toml'} {bench} --corner tt"
        print(f"| {name} | {value} | {unit} | {bound(row) if row else ''} | {kind} | {where} "
              f"| {netlist} | `{run}` |")
    missing = sorted(set(table) - {name for name, *_ in found})
    for name in missing:
        print(f"| {name} | not measured | {table[name].get('unit', '')} | {bound(table[name])} "
              f"| {'stretch' if table[name].get('stretch') else 'binding'} | | | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
