# ------------------------------------------------------------------------------
# results.py : results table of the typical benches
# ------------------------------------------------------------------------------
"""Collects the rows that `signoff sim` or `signoff run` wrote and prints them
as one Markdown table, each row with its kind and limit as the configuration
that ran gives them."""

import argparse
import csv
import pathlib
import sys
import tomllib


class ConfigurationError(RuntimeError):
    """A configuration that cannot be read for its rows."""


# ------------------------------------------------------------------------------
# Rows of the configuration
# ------------------------------------------------------------------------------

def read_toml(path):
    try:
        return tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ConfigurationError(f"{path}: {error}")


def rows(config, top):
    """Every [[spec]] row of a configuration and its includes, with its kind.

    A row of an included limits file is the specification's, a row of the
    configuration itself is the project's; either may be a stretch row.
    """
    included = top.get("include", [])
    included = [included] if isinstance(included, str) else included
    found = {}
    sources = [(pathlib.Path(path), "specification") for path in included] + [(pathlib.Path(config), "project")]
    for path, owner in sources:
        table = top if path == pathlib.Path(config) else read_toml(path)
        for row in table.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise ConfigurationError(f"{path}: a [[spec]] row without name or figure")
            kind = f"{owner}, stretch" if row.get("stretch") else owner
            found[row["name"]] = dict(row, kind=kind)
    if not found:
        raise ConfigurationError(f"{config}: no [[spec]] rows")
    return found


def bound(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f">= {low:g}"
    if high is not None:
        return f"<= {high:g}"
    return ""


# ------------------------------------------------------------------------------
# Values of the runs
# ------------------------------------------------------------------------------

def netlists(run_folder, layouts):
    """How the cells were simulated in one run: the extracted ones by name."""
    extracted = sorted(cell for cell in layouts if (run_folder / "cells" / cell).is_dir())
    if not extracted:
        return "schematics"
    return f"{', '.join(extracted)} extracted, other cells schematic"


def collect(folder, config, whole, layouts):
    """Rows of (row name, value, unit, where, netlists, run) from the runs."""
    name = pathlib.Path(config).stem
    base = pathlib.Path(folder)
    if whole:
        sources = [(base / name, f"signoff run {config}")]
    else:
        sources = [(run, f"signoff sim {config} {run.name.split('.sim.', 1)[1]} --corner tt")
                   for run in sorted(base.glob(f"{name}.sim.*"))]
    found = []
    for run, command in sources:
        values = run / "spec" / "values.csv"
        if not values.exists():
            continue
        cells = netlists(run, layouts)
        with open(values) as handle:
            for entry in csv.DictReader(handle):
                found.append((entry["row"], entry["value"], entry["unit"], entry["where"], cells, command))
    return found


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def pivot(found, table):
    """One line per row, one column per corner or condition."""
    places = []
    values = {}
    for name, value, unit, where, cells, run in found:
        if where not in places:
            places.append(where)
        values.setdefault(name, {}).setdefault(where, []).append(f"{float(value):.4g}")
    print("| Row | Unit | Limit | Kind | " + " | ".join(places) + " |")
    print("|---|---|---|---|" + "---|" * len(places))
    for name, row in table.items():
        cells = [" / ".join(values.get(name, {}).get(where, [])) for where in places]
        if name not in values:
            cells = ["not measured"] + [""] * (len(places) - 1)
        print(f"| {name} | {row.get('unit', '')} | {bound(row)} | {row['kind']} | " + " | ".join(cells) + " |")
    print()
    print("Netlists: " + "; ".join(sorted({f"{cells} ({run})" for *_, cells, run in found})))
    return 0


def listing(found, table):
    print("| Row | Value | Unit | Limit | Kind | Where | Netlists | Run |")
    print("|---|---|---|---|---|---|---|---|")
    for name, value, unit, where, cells, run in found:
        row = table.get(name)
        kind = row["kind"] if row else "not in the configuration"
        print(f"| {name} | {float(value):.4g} | {unit} | {bound(row) if row else ''} | {kind} | {where} "
              f"| {cells} | `{run}` |")
    missing = [name for name in table if name not in {entry[0] for entry in found}]
    for name in missing:
        row = table[name]
        print(f"| {name} | not measured | {row.get('unit', '')} | {bound(row)} | {row['kind']} | | | |")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m cayo.results")
    parser.add_argument("folder", help="build/signoff")
    parser.add_argument("--config", default="signoff/lowpass.toml")
    parser.add_argument("--whole", action="store_true", help="read the last signoff run")
    arguments = parser.parse_args(argv)
    try:
        top = read_toml(arguments.config)
        table = rows(arguments.config, top)
        layouts = [cell["name"] for cell in top.get("cell", []) if "layout" in cell]
    except ConfigurationError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    found = collect(arguments.folder, arguments.config, arguments.whole, layouts)
    if not found:
        print(f"results: no values under {arguments.folder}", file=sys.stderr)
        return 1
    return pivot(found, table) if arguments.whole else listing(found, table)


if __name__ == "__main__":
    sys.exit(main())
