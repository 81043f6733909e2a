#!/usr/bin/env python3
"""Crossings of 1.1 V by the leaving and joining feedback gates against gx, at every p3 start of a short convert run."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from short_levels import edges, raw_with_currents  # noqa: E402

LEVEL = 1.1


def first(time, value, rising):
    found = edges(time, value, LEVEL, rising)
    return found[0] if len(found) else float("nan")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw")
    args = parser.parse_args(argv)
    time, volts, _ = raw_with_currents(args.raw)
    starts = edges(time, volts["xdut.p3"], 0.5 * float(np.median(volts["vdds"])), True)
    print("p3 start (ns) | leaving after gx (ps) | joining after gx (ps)")
    for start in starts:
        window = (time > start - 1e-9) & (time < start + 3e-9)
        span = time[window]
        gx = first(span, volts["xdut.gsx"][window], True)
        a_falls = first(span, volts["xdut.gfa"][window], False)
        if np.isnan(a_falls):
            leaving, joining = first(span, volts["xdut.gfb"][window], False), first(span, volts["xdut.gfa"][window], True)
        else:
            leaving, joining = a_falls, first(span, volts["xdut.gfb"][window], True)
        print(f"{start * 1e9:8.2f} | {(leaving - gx) * 1e12:7.1f} | {(joining - gx) * 1e12:7.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
