#!/usr/bin/env python3
"""Short copy of a prepared convert run: a few codes, the plates, T, x, vref, phases and gates saved."""
import argparse
import os
import re
import shutil
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from stimuli import WARMUP, bit_source  # noqa: E402

CODES = [512, 0] * (WARMUP // 2) + [0, 0, 1023, 1023, 511, 511, 511, 512, 512, 512, 256, 768]
DRIVER_CELLS = ("dac_refdriver", "dac_booster", "dac_plategate", "dac_plategate_ofs", "dac_latch")

SAVED = ["out", "vref", "vdds", "xdut.x", "xdut.xarray.t", "xdut.xarray.bx"]
SAVED += [f"xdut.xarray.b{bit}" for bit in range(10)]
SAVED += [f"xdut.{phase}" for phase in ("p1", "p1e", "p2", "p3")]
SAVED += [f"xdut.{gate}" for gate in ("gst", "gsx", "gsx_b", "gfa", "gfb", "gfa_r", "gfb_r", "gaz", "gaz_b", "gvs", "gvh")]
SAVED += [f"xdut.{side}{bit}" for side in ("br", "bg") for bit in (0, 5, 9, "x")]
SAVED += ["xdut.xarray.fax", "xdut.xarray.fbx", "xdut.xarray.fao", "xdut.xarray.fbo"]


def drivers_from(netlist):
    """the subcircuits of dac_refdriver and its leaf cells from an xschem netlist"""
    keep, inside = [], False
    with open(netlist) as handle:
        for line in handle:
            if line.startswith(".subckt"):
                inside = line.split()[1] in DRIVER_CELLS
            if inside and not line.startswith("*"):
                keep.append(line if not line.startswith(".ends") else ".ends\n")
            if line.startswith(".ends"):
                inside = False
    return keep


def cells(prepared, netlist):
    with open(prepared) as handle:
        lines = handle.readlines()
    if netlist is None:
        return lines

    # the dac_refdriver section runs from its header to the next cell's
    start = lines.index("* dac_refdriver\n")
    end = next(index for index in range(start + 1, len(lines)) if re.match(r"\* dac_\w+$", lines[index]))
    return lines[:start + 1] + drivers_from(netlist) + ["\n"] + lines[end:]


def deck(prepared, codes):
    with open(prepared) as handle:
        lines = handle.read().splitlines()

    # drop the code sources, the stimulus length and the control block of the prepared run
    body, skip = [], False
    for line in lines:
        if line.startswith(".control"):
            skip = True
        if not skip and not re.match(r"^(v|r)d\d |^\.param stimulus_periods|^\.end$", line):
            body.append(line)
        if line.startswith(".endc"):
            skip = False

    stimulus = [f"* codes: {' '.join(str(code) for code in codes)}",
                f".param stimulus_periods={len(codes)} warmup_periods={WARMUP}"]
    for bit in range(10):
        stimulus += bit_source(f"d{bit}", [(code >> bit) & 1 for code in codes])
    tran = body.index(next(line for line in body if line.startswith(".option method=gear")))
    control = [".control", "save " + " ".join(f"v({node})" for node in SAVED) + " i(vvref) i(vvdds)", "run",
               "rusage time", "wrdata out.txt v(out)",
               "write short.raw", "quit", ".endc"]
    return "\n".join(body[:tran] + stimulus + body[tran:] + control + [".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("prepared", help="run folder of convert at one corner, as signoff sim prepares it")
    parser.add_argument("out", help="folder of the short run")
    parser.add_argument("--drivers", help="xschem netlist of dac_refdriver to run in place of the prepared one")
    parser.add_argument("--codes", help="comma-separated code sequence, warm-up included")
    args = parser.parse_args(argv)
    codes = [int(code) for code in args.codes.split(",")] if args.codes else CODES

    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "cells.spice"), "w") as handle:
        handle.writelines(cells(os.path.join(args.prepared, "cells.spice"), args.drivers))
    with open(os.path.join(args.out, "run.sp"), "w") as handle:
        handle.write(deck(os.path.join(args.prepared, "run.sp"), codes))
    with open(os.path.join(args.out, "codes.inc"), "w") as handle:
        handle.write(f"* codes: {' '.join(str(code) for code in codes)}\n")
    init = os.path.join(args.prepared, "..", "..", "..", "spice", ".spiceinit")
    shutil.copy(init, os.path.join(args.out, ".spiceinit"))
    print(f"{args.out}: {len(codes)} codes, {len(codes) + 1} periods")
    return 0


if __name__ == "__main__":
    sys.exit(main())
