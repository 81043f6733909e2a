#!/usr/bin/env python3
"""Worst settling time of the held output over a record of code steps."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import MeasureError, parse_quantity, read_wrdata  # noqa: E402


@dataclass
class Window:
    index: int
    initial: float
    final: float
    leave: float
    settle: float


def crossing(t_a, v_a, t_b, v_b, level):
    """Time at which the line from (t_a, v_a) to (t_b, v_b) passes level."""
    if v_b == v_a:
        return t_b
    return t_a + (level - v_a) / (v_b - v_a) * (t_b - t_a)


def segment(time, value, start, stop, slack):
    inside = (time > start + slack) & (time < stop - slack)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, value)


def settle_window(time, value, start, t_initial, t_final, band, slack, t_stay=None):
    """Leave time and settling time of the step that starts at start.

    out must stay within the band of the final level from the settling instant up to t_stay
    (by default the final sample itself).
    """
    initial = float(np.interp(t_initial, time, value))
    final = float(np.interp(t_final, time, value))
    # with the initial sample inside the window, out is only watched from that sample on
    times, values = segment(time, value, max(start, t_initial), t_final if t_stay is None else t_stay, slack)

    # first exit from the initial band
    outside = np.flatnonzero(np.abs(values - initial) > band)
    if outside.size == 0:
        raise MeasureError(f"no step seen: out stays within {band:g} V of {initial:.6g} V")
    i = outside[0]
    if i == 0:
        leave = times[0]
    else:
        level = initial + band if values[i] > initial else initial - band
        leave = crossing(times[i - 1], values[i - 1], times[i], values[i], level)

    # last entry into the final band; the end sample itself is always inside
    outside = np.flatnonzero(np.abs(values - final) > band)
    if outside.size == 0:
        enter = times[0]
    else:
        j = outside[-1]
        if j >= len(times) - 2:
            raise MeasureError(f"out never enters the band of {band:g} V around {final:.6g} V "
                               f"before {times[-1]:.6g} s")
        level = final + band if values[j] > final else final - band
        enter = crossing(times[j], values[j], times[j + 1], values[j + 1], level)

    return initial, final, leave, max(0.0, enter - leave)


def settle_record(time, value, t0, period, hold, windows, offset, band, first_period=False):
    if period <= 0 or band <= 0:
        raise MeasureError("period and band must be positive")
    if hold < 1 or windows < 2:
        raise MeasureError("hold must be 1 or more and windows 2 or more")
    # a held output shows a period's code until the end of p1 of the next one, so the offset may pass one period
    if not 0 <= offset < 2 * period:
        raise MeasureError("the sample offset must lie within two periods")

    span = windows * hold * period + max(0.0, offset - period)
    slack = 1e-6 * period
    if time[0] > t0 + slack or time[-1] < t0 + span - slack:
        raise MeasureError(
            f"record {time[0]:.6g} s to {time[-1]:.6g} s is shorter than "
            f"{windows} windows of {hold} periods from {t0:.6g} s")

    results = []
    for k in range(1, windows):
        start = t0 + k * hold * period
        t_initial = start - period + offset
        t_final = start + hold * period - period + offset
        t_stay = start + offset if first_period else None
        try:
            initial, final, leave, settle = settle_window(time, value, start, t_initial, t_final, band, slack, t_stay)
        except MeasureError as error:
            raise MeasureError(f"window {k}: {error}") from None
        results.append(Window(k, initial, final, leave, settle))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+")
    parser.add_argument("--t0", required=True, help="start of window 0 (s, SPICE suffixes allowed)")
    parser.add_argument("--period", required=True, help="clock period (s)")
    parser.add_argument("--hold", required=True, type=int, help="periods a window")
    parser.add_argument("--windows", required=True, type=int)
    parser.add_argument("--sample-offset", required=True, help="held sample instant within a period (s)")
    parser.add_argument("--band", required=True, help="settling band (V)")
    parser.add_argument("--name", required=True)
    parser.add_argument("--first-period", action="store_true",
                        help="out must stay settled only up to the held sample of the step's own period; "
                             "the final level still comes from the window's last period")
    parser.add_argument("--verbose", action="store_true", help="print every window's figures")
    args = parser.parse_args(argv)

    worst = None
    try:
        t0 = parse_quantity(args.t0)
        period = parse_quantity(args.period)
        offset = parse_quantity(args.sample_offset)
        band = parse_quantity(args.band)
        for path in args.files:
            time, value = read_wrdata(path)
            try:
                windows = settle_record(time, value, t0, period, args.hold, args.windows, offset, band,
                                        args.first_period)
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
            for window in windows:
                if args.verbose:
                    print(f"{path} window {window.index}: {window.initial:.6f} V to "
                          f"{window.final:.6f} V, leaves at {window.leave * 1e9:.3f} ns, "
                          f"settles in {window.settle * 1e9:.3f} ns")
                if worst is None or window.settle > worst:
                    worst = window.settle
    except MeasureError as error:
        sys.exit(f"settle.py: {error}")

    print(f"{args.name} = {worst * 1e9:.3f}")


if __name__ == "__main__":
    main()
