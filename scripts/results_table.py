#!/usr/bin/env python3
"""Results table for the README"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CONFIG = Path("signoff/bias_distributor.toml")
CORNERS = ["tt", "ss_cold", "ff_hot"]


def rows(config):
    """Every [[spec]] row of the configuration and the files it includes, in order."""
    found = []
    text = tomllib.loads(config.read_text())
    if "include" in text:
        found += rows(Path(text["include"]))
    return found + text.get("spec", [])


def limit(row):
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def worst(row, values):
    return min(values) if "min" in row else max(values)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    arguments = parser.parse_args()

    # read the figures of the run
    figures = {}
    netlists = {}
    with open(arguments.values, newline="") as stream:
        for record in csv.DictReader(stream):
            corner = record["where"].split(",")[0].split()[0]
            if corner not in CORNERS:
                sys.exit(f"results_table: unknown corner in {record['where']!r}")
            figures.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
            netlists.setdefault(record["row"], set()).add(record["netlist"])

    # print one line per row
    print("| Row | Limit | Unit | tt | ss_cold | ff_hot | From |")
    print("|---|---|---|---|---|---|---|")
    for row in rows(CONFIG):
        name = row["name"] + " (stretch)" * bool(row.get("stretch"))
        measured = figures.get(row["name"])
        if not measured:
            cells = ["not built"] * 3
            source = ""
        else:
            cells = [f"{worst(row, measured[corner]):.4g}" if corner in measured else "–" for corner in CORNERS]
            source = ", ".join(sorted(netlists[row["name"]]))
        print(f"| {name} | {limit(row)} | {row.get('unit', '')} | " + " | ".join(cells) + f" | {source} |")


if __name__ == "__main__":
    main()
