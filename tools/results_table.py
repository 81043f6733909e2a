#!/usr/bin/env python3
"""Write the results table of README.md from a signoff run's spec/values.csv."""
import argparse
import csv
import re
import sys
import tomllib
from collections import defaultdict

BEGIN = "<!-- results: written by tools/results_table.py from {source} -->"
END = "<!-- results end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def limits(path):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle)["spec"]
    return {row["name"]: row for row in rows}


def bound(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts) or "printed"


def table(values_path, limits_path, run_name):
    specs = limits(limits_path)
    found = defaultdict(dict)
    netlist = {}
    with open(values_path) as handle:
        for record in csv.DictReader(handle):
            found[record["row"]][record["where"]] = record["value"]
            netlist[record["row"]] = record["netlist"]
    lines = [f"| row | figure | limit | {' | '.join(CORNERS)} | from |", "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, spec in specs.items():
        if name not in found:
            continue
        cells = [found[name].get(corner, "") for corner in CORNERS]
        unit = spec.get("unit", "")
        lines.append(f"| {name} | {spec['figure']} | {bound(spec)} {unit} | {' | '.join(cells)} | {netlist[name]}, {run_name} |")
    missing = [name for name in specs if name not in found]
    if missing:
        lines.append("")
        lines.append("Not measured in that run: " + ", ".join(missing) + ".")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--limits", default="signoff/verdigris.limits.toml")
    parser.add_argument("--run", required=True, help="how the run is named in the table")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()
    text = open(args.readme).read()
    block = BEGIN.format(source=args.values) + "\n\n" + table(args.values, args.limits, args.run) + "\n\n" + END
    pattern = re.compile(re.escape(BEGIN.split("{")[0]) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme} has no results block")
    open(args.readme, "w").write(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
