#!/usr/bin/env python3
"""Run each block's short bench once at the crossed corners, outside CI.

The locked corners stay as they are. This writes a configuration of its own into the build
folder, with the crossings that the specification's ranges allow, and runs the block benches
of signoff/verdigris.toml through `signoff sim` at each of them.
"""
import argparse
import json
import pathlib
import subprocess
import sys
import tomllib

CORNERS = [
    # slow and cold at the top of the supply range, fast and hot at the bottom
    dict(name="ss_cold_hv", process="ss", vdd=1.32, temp=-40, res="wcs", cap="wcs", hbt="wcs", vdds=1.32),
    dict(name="ff_hot_lv", process="ff", vdd=1.08, temp=105, res="bcs", cap="bcs", hbt="bcs", vdds=1.08),
    # transistors against passives
    dict(name="ss_cold_bcs", process="ss", vdd=1.08, temp=-40, res="bcs", cap="bcs", hbt="bcs", vdds=1.08),
    dict(name="ff_hot_wcs", process="ff", vdd=1.32, temp=105, res="wcs", cap="wcs", hbt="wcs", vdds=1.32),
    # skewed transistors
    dict(name="sf", process="sf", vdd=1.2, temp=27, vdds=1.2),
    dict(name="fs", process="fs", vdd=1.2, temp=27, vdds=1.2),
]
BENCHES = ["clockgen_blk", "refdriver_blk", "array_blk", "buffer_step", "stab", "startup", "comparator_blk"]
# signoff wants a row with a reason for a bench that feeds vdds alone; refdriver_blk has none of its own
EXTRA_ROWS = [dict(name="gate_errors", figure="refdriver_blk.gate_errors", max=0,
                   reason="dac_refdriver has no vdda: its bench feeds vdds, which each corner sets with vdd")]


def quote(value):
    # JSON strings, numbers and lists of them are also TOML
    return json.dumps(value)


def configuration(source):
    with open(source, "rb") as handle:
        base = tomllib.load(handle)
    lines = ['kind = "models"', 'kit = "ihp-sg13g2"', "", "[models]",
             'no_liberty = "crossed corners of the block benches, run outside CI"', ""]
    for corner in CORNERS:
        lines.append("[[corner]]")
        for key, value in corner.items():
            if key != "vdds":
                lines.append(f"{key} = {quote(value)}")
        lines.append(f"params = {{vdds = {corner['vdds']}}}")
        lines.append("")
    lines += ["[library]"] + [f"{key} = {quote(value)}" for key, value in base["library"].items()] + [""]
    lines += ["[spice]"] + [f"{key} = {quote(value)}" for key, value in base["spice"].items()] + [""]
    for bench in base["bench"]:
        lines.append("[[bench]]")
        lines += [f"{key} = {quote(value)}" for key, value in bench.items()]
        lines.append("")
    # the configuration's own rows on these benches, judged at every crossed corner
    rows = [{key: value for key, value in row.items() if key not in ("corners", "samples")}
            for row in base.get("spec", []) if row["figure"].split(".")[0] in BENCHES]
    for row in rows + EXTRA_ROWS:
        lines.append("[[spec]]")
        lines += [f"{key} = {quote(value)}" for key, value in row.items()]
        lines.append("")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--config", default="signoff/verdigris.toml")
    parser.add_argument("--folder", default="build/crossed")
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--cores", default="2")
    args = parser.parse_args()

    folder = pathlib.Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    config = folder / "crossed.toml"
    config.write_text(configuration(args.config))

    corners = ",".join(corner["name"] for corner in CORNERS)
    failed = []
    for bench in args.benches.split(","):
        log = folder / f"{bench}.txt"
        with open(log, "w") as handle:
            result = subprocess.run(["signoff", "sim", str(config), bench, "--corner", corners, "-j", args.cores,
                                     "--out", str(folder / bench)], stdout=handle, stderr=subprocess.STDOUT)
        print(f"{bench}: exit {result.returncode}, {log}")
        if result.returncode:
            failed.append(bench)
    if failed:
        sys.exit(f"crossed.py: {', '.join(failed)} did not run to the end")


if __name__ == "__main__":
    main()
