#!/usr/bin/env python3
"""Endpoint-line error of the held output over a code sequence."""

import argparse
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import MeasureError, parse_quantity, read_wrdata  # noqa: E402

FULL_SCALE = 1023


def read_codes(path):
    """Code sequence from the '* codes:' line that tools/stimuli.py writes."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    match = re.search(r"^\* codes: ([\d ,]+)$", text, re.M)
    if not match:
        raise MeasureError(f"{path}: no '* codes:' line")
    codes = [int(field) for field in match.group(1).replace(",", " ").split()]
    if any(not 0 <= code <= FULL_SCALE for code in codes):
        raise MeasureError(f"{path}: a code lies outside 0 .. {FULL_SCALE}")
    return codes


def held_samples(time, value, codes, t0, period, offset, warmup):
    """(code, level, last) for each period after warmup; a code set in period n shows in period n + 1."""
    rows = []
    for index in range(warmup, len(codes)):
        instant = t0 + (index + 1) * period + offset
        if instant > time[-1] + 1e-6 * period or instant < time[0]:
            raise MeasureError(f"the sample of period {index} at {instant:.6g} s lies outside the record")
        last = index + 1 == len(codes) or codes[index + 1] != codes[index]
        rows.append((codes[index], float(np.interp(instant, time, value)), last))
    return rows


def endpoint_errors(rows, every_period=(511, 512)):
    """Error of each judged sample against the line through codes 0 and 1023, in LSB."""
    ends = {code: level for code, level, last in rows if last and code in (0, FULL_SCALE)}
    if 0 not in ends or FULL_SCALE not in ends:
        raise MeasureError("the sequence must hold code 0 and code 1023")
    low, high = ends[0], ends[FULL_SCALE]
    lsb = (high - low) / FULL_SCALE
    if lsb <= 0:
        raise MeasureError(f"code 1023 ({high:.6g} V) is not above code 0 ({low:.6g} V)")
    errors = [(level - low) / lsb - code for code, level, last in rows if last or code in every_period]
    return low, high, errors


def hold_drift(rows):
    """Largest change between the first and the last period of one held code, in volts."""
    drift, start = 0.0, None
    for index, (code, level, last) in enumerate(rows):
        if start is None or rows[index - 1][0] != code:
            start = level
        if last:
            drift = max(drift, abs(level - start))
    return drift


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--codes", required=True, help="stimulus include with a '* codes:' line")
    parser.add_argument("--t0", default="0")
    parser.add_argument("--period", required=True)
    parser.add_argument("--sample-offset", required=True, help="time into a period of the held sample")
    parser.add_argument("--warmup", type=int, default=0, help="periods left out at the start")
    args = parser.parse_args(argv)
    try:
        time, value = read_wrdata(args.file)
        codes = read_codes(args.codes)
        rows = held_samples(time, value, codes, parse_quantity(args.t0), parse_quantity(args.period),
                            parse_quantity(args.sample_offset), args.warmup)
        low, high, errors = endpoint_errors(rows)
    except MeasureError as error:
        print(f"convert: {error}", file=sys.stderr)
        return 1
    print(f"vout_code0_v = {low:.6f}")
    print(f"vout_code1023_v = {high:.6f}")
    print(f"max_error_lsb = {max(abs(error) for error in errors):.4f}")
    print(f"hold_drift_lsb = {hold_drift(rows) / ((high - low) / FULL_SCALE):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
