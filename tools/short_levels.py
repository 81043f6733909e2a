#!/usr/bin/env python3
"""Plate, T, x and vref levels at the phase edges of a short convert run, and the charge drawn from vref."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "meas"))
from convert import read_codes  # noqa: E402
from settle import crossing  # noqa: E402
from stress import read_raw  # noqa: E402

PERIOD = 50e-9
PLATES = [f"xdut.xarray.b{bit}" for bit in range(10)] + ["xdut.xarray.bx"]


def raw_with_currents(path):
    return read_raw(path, currents=True)


def edges(time, value, level, rising):
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    return np.array([crossing(time[i], value[i], time[i + 1], value[i + 1], level)
                     for i in index if bool(above[i + 1]) == rising])


def at(time, value, instant):
    return float(np.interp(instant, time, value))


def charge(time, current, start, stop):
    mask = (time >= start) & (time <= stop)
    return float(np.trapezoid(current[mask], time[mask])) if mask.sum() > 1 else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    parser.add_argument("--codes", required=True, help="file with the '* codes:' line")
    args = parser.parse_args(argv)

    time, volts, currents = raw_with_currents(args.raw)
    codes = read_codes(args.codes)
    half = 0.5 * float(np.median(volts["vdds"]))
    p1e_fall = edges(time, volts["xdut.p1e"], half, False)
    p3_rise = edges(time, volts["xdut.p3"], half, True)
    p3_fall = edges(time, volts["xdut.p3"], half, False)
    ivref = currents.get("i(vvref)")

    print("period code | at p1e fall: vref T b9 b5 b0 | at p3 start: T x b9 b5 b0 bx | end of p3: x T out | "
          "vref charge p1e-fall..p3, p3, rest (pC) | out at 21.5 ns of the next period")
    for period, code in enumerate(codes):
        start = period * PERIOD
        fall = next((t for t in p1e_fall if start < t < start + PERIOD), None)
        rise = next((t for t in p3_rise if start < t < start + PERIOD), None)
        end = next((t for t in p3_fall if start < t < start + PERIOD), None)
        if fall is None or rise is None or end is None:
            print(f"{period:2d} {code:4d} | phases missing")
            continue
        row = [at(time, volts[node], fall) for node in ("vref", "xdut.xarray.t", PLATES[9], PLATES[5], PLATES[0])]
        row += [at(time, volts[node], rise - 0.05e-9) for node in ("xdut.xarray.t", "xdut.x", PLATES[9], PLATES[5], PLATES[0], PLATES[10])]
        row += [at(time, volts[node], end) for node in ("xdut.x", "xdut.xarray.t", "out")]
        if ivref is not None:
            row += [charge(time, ivref, fall - 1e-9, rise) * 1e12, charge(time, ivref, rise, end) * 1e12,
                    charge(time, ivref, end, start + PERIOD + 1e-9) * 1e12]
        sample = start + PERIOD + 21.5e-9
        row.append(at(time, volts["out"], sample) if sample <= time[-1] else float("nan"))
        print(f"{period:2d} {code:4d} | " + " ".join(f"{value:9.5f}" for value in row))
    return 0


if __name__ == "__main__":
    sys.exit(main())
