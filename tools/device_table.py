#!/usr/bin/env python3
"""Run the devices bench at tt, ss_cold and ff_hot and write its tables into doc/devices.rst."""

import argparse
import pathlib
import re
import subprocess
import sys

CORNERS = ["tt", "ss_cold", "ff_hot"]
LENGTHS = [("l013", "0.13"), ("l025", "0.25"), ("l050", "0.5"), ("l100", "1")]
CONFIG = "signoff/verdigris.toml"
RUN_DIR = "build/signoff/verdigris.sim.devices/spec/devices"
BEGIN = ".. device table begin"
END = ".. device table end"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def run_corner(root, corner):
    subprocess.run(["signoff", "sim", CONFIG, "devices", "--corner", corner],
                   cwd=root, check=True, stdout=subprocess.DEVNULL)
    log = root / RUN_DIR / corner / "run.log"
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def cell(figures, name, scale):
    if name not in figures:
        return "n/a"
    value = figures[name] * scale
    if abs(value) >= 100:
        return f"{value:.0f}"
    return f"{value:.3g}"


def corner_table(corner, figures):
    header = ["device", "L (um)", "vth (V)", "ron (kohm)", "ronb (ohm)",
              "ioff0 (pA)", "ioff03 (pA)"]
    rows = []
    for kind, device in (("n", "sg13_lv_nmos"), ("p", "sg13_lv_pmos")):
        for suffix, length in LENGTHS:
            rows.append([
                device, length,
                cell(figures, f"vth_{kind}_{suffix}", 1),
                cell(figures, f"ron_{kind}_{suffix}", 1e-3),
                cell(figures, f"ronb_{kind}_{suffix}", 1),
                cell(figures, f"ioff0_{kind}_{suffix}", 1e12),
                cell(figures, f"ioff03_{kind}_{suffix}", 1e12),
            ])
    widths = [max(len(row[i]) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip()

    title = f"Corner {corner}"
    lines = [title, "~" * len(title), "", rule, line(header), rule]
    lines += [line(row) for row in rows]
    lines += [rule, ""]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", default="doc/devices.rst")
    args = parser.parse_args()

    root = pathlib.Path(__file__).resolve().parent.parent
    lines = [BEGIN, ""]
    for corner in CORNERS:
        lines += corner_table(corner, run_corner(root, corner))
    lines.append(END)

    doc = root / args.doc
    text = doc.read_text()
    start, stop = text.find(BEGIN), text.find(END)
    if start < 0 or stop < start:
        sys.exit(f"device_table: {args.doc} has no '{BEGIN}' ... '{END}' block")
    doc.write_text(text[:start] + "\n".join(lines) + text[stop + len(END):])


if __name__ == "__main__":
    main()
