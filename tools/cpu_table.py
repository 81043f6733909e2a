#!/usr/bin/env python3
"""Write the CPU table of README.md from the run folders of a signoff run.

Each bench run is one single-threaded ngspice process, and signoff runs no more of them
at once than there are cores, so the time from a run's command file to its last log is
taken as its CPU time.
"""
import argparse
import pathlib
import re
import sys

BEGIN = "<!-- cpu: written by tools/cpu_table.py from "
END = "<!-- cpu end -->"
CORNERS = ["tt", "ss_cold", "ff_hot"]


def minutes(folder):
    """Minutes of a finished run, the word 'stopped' for one that ngspice aborted, None otherwise."""
    start = folder / "run.log.cmd"
    log = folder / "run.log"
    if not start.exists() or not log.exists():
        return None
    text = log.read_text(errors="replace")
    if "aborted" in text:
        return "stopped"
    if "Simulation executed" not in text and "Doing analysis" in text and "Data Rows" not in text:
        return None
    logs = [path for path in folder.iterdir() if path.name.endswith(".log")]
    end = max(path.stat().st_mtime for path in logs)
    return (end - start.stat().st_mtime) / 60


def table(spec_folder):
    rows = ["| bench | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    longest = (0.0, "")
    for bench in sorted(path for path in spec_folder.iterdir() if path.is_dir()):
        cells = []
        for corner in CORNERS:
            folder = bench / corner
            value = minutes(folder) if folder.is_dir() else None
            cells.append("" if value is None else value if isinstance(value, str) else f"{value:.1f}")
            if isinstance(value, float) and value > longest[0]:
                longest = (value, f"{bench.name} at {corner}")
        rows.append(f"| {bench.name} | " + " | ".join(cells) + " |")
    rows.append("")
    rows.append(f"Minutes per run, one ngspice process each. The longest finished run was {longest[1]}, "
                f"{longest[0]:.1f} minutes. 'stopped' marks a run that ngspice aborted, and an empty cell a run "
                f"that did not finish or was not made.")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec_folder", help="the run's spec folder, such as build/signoff/verdigris/spec")
    parser.add_argument("--readme", default="README.md")
    args = parser.parse_args()
    folder = pathlib.Path(args.spec_folder)
    if not folder.is_dir():
        sys.exit(f"{folder} is not a folder")
    text = open(args.readme).read()
    block = f"{BEGIN}{folder} -->\n\n{table(folder)}\n\n{END}"
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if not pattern.search(text):
        sys.exit(f"{args.readme} has no CPU block")
    open(args.readme, "w").write(pattern.sub(lambda _: block, text))


if __name__ == "__main__":
    main()
