#!/usr/bin/env python3
"""Write the CPU table of README.md from the run folders of one or more signoff runs.

Every deck ends each analysis with `rusage time`, so its run.log carries ngspice's own
analysis time, one line an analysis. A command bench that runs several decks (sine_drawn) keeps a
run.log in a folder for each, and their times add up. A run without that line is listed as having
no figure.
"""
import argparse
import pathlib
import re
import sys

BEGIN = "<!-- cpu: written by tools/cpu_table.py from "
END = "<!-- cpu end -->"
ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def seconds(folder):
    """CPU seconds of one run and a word on how it ended, or only the word for a run that gave no time."""
    logs = [folder / "run.log"] if (folder / "run.log").exists() else sorted(folder.glob("*/run.log"))
    if not logs:
        return None, "no log"
    text = "\n".join(log.read_text(errors="replace") for log in logs)
    times = [float(value) for value in ANALYSIS.findall(text)]
    stopped = "aborted" in text or "Timestep too small" in text
    if not times:
        return None, "stopped" if stopped else "no figure"
    return sum(times), "stopped" if stopped else ""


def runs(spec_folders):
    """Each run as (configuration, bench, corner, seconds); the configuration is the folder above spec."""
    for spec_folder in spec_folders:
        benches = sorted(path for path in spec_folder.iterdir() if path.is_dir())
        if not benches:
            raise ValueError(f"{spec_folder} holds no run folders")
        for bench in benches:
            for where in sorted(path for path in bench.iterdir() if path.is_dir()):
                yield spec_folder.parent.name, bench.name, where.name, seconds(where)


def table(spec_folders):
    rows = ["| configuration | bench | corner | CPU-minutes |", "|---|---|---|---|"]
    total, longest, missing = 0.0, (0.0, ""), 0
    for config, bench, where, (value, word) in runs(spec_folders):
        if value is None:
            missing += 1
            rows.append(f"| {config} | {bench} | {where} | {word} |")
            continue
        total += value
        if value > longest[0] and not word:
            longest = (value, f"{bench} at {where}")
        rows.append(f"| {config} | {bench} | {where} | {value / 60:.2f}{' (' + word + ')' if word else ''} |")
    rows.append(f"| all | | | {total / 60:.1f} |")
    rows.append("")
    note = "ngspice's own analysis time, summed over the analyses of each run; a run that ngspice stopped counts up to its stop."
    if longest[1]:
        note += f" The longest finished run was {longest[1]}, {longest[0] / 60:.1f} minutes."
    if missing:
        note += f" {missing} runs print no analysis time and are not in the sum."
    rows.append(note)
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", nargs="+", help="a run's spec folder, such as build/signoff/verdigris/spec")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()
    folders = [pathlib.Path(name) for name in args.spec_folder]
    for folder in folders:
        if not folder.is_dir():
            sys.exit(f"{folder} is not a folder")
    try:
        block = f"{BEGIN}{' '.join(map(str, folders))} -->\n\n{table(folders)}\n\n{END}"
    except ValueError as error:
        sys.exit(str(error))
    text = open(args.readme).read()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme} has no CPU block")
    open(args.readme, "w").write(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
