#!/usr/bin/env python3
"""MOSFETs of a cell, children included: device lines, and devices once the copies (m) are counted."""
import argparse
import sys

MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def read(paths):
    cells, name = {}, None
    for path in paths:
        with open(path) as handle:
            for raw in handle:
                line = raw.strip().lower()
                if line.startswith(".subckt"):
                    name = line.split()[1]
                    cells[name] = []
                elif line.startswith(".ends"):
                    name = None
                elif name and line.startswith("x"):
                    cells[name].append(line.split())
    return cells


def count(cells, name):
    if name not in cells:
        sys.exit(f"mos_count.py: no subcircuit {name}")
    lines = devices = 0
    for words in cells[name]:
        model = [word for word in words[1:] if "=" not in word][-1]
        copies = 1
        for word in words:
            if word.startswith("m="):
                copies = int(float(word[2:]))
        if model in MODELS:
            lines += 1
            devices += copies
        elif model in cells:
            sub_lines, sub_devices = count(cells, model)
            lines += sub_lines
            devices += sub_devices * copies
    return lines, devices


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cell")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args()
    lines, devices = count(read(args.netlists), args.cell.lower())
    print(f"{args.cell}: {lines} MOSFET instances, {devices} with copies")


if __name__ == "__main__":
    main()
