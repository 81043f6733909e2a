#!/usr/bin/env python3
"""SFDR or named spurs of a coherent record written by ngspice's wrdata."""

import argparse
import re
import sys

import numpy as np


class MeasureError(Exception):
    pass


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
            "k": 1e3, "meg": 1e6, "g": 1e9}
QUANTITY = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?s?$")


def parse_quantity(text):
    """Number with an optional SPICE scale suffix, such as 25n or 1.5e-9."""
    match = QUANTITY.match(text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a number")
    value = float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)
    if not np.isfinite(value):
        raise MeasureError(f"'{text}' is not finite")
    return value


def read_table(path):
    """Every column of a wrdata file as a 2-D array, with time strictly increasing in column 0."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    columns = None
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            # wrdata writes a line of vector names first when wr_vecnames is set
            if not rows and number == 1:
                continue
            raise MeasureError(f"{path}:{number}: not a row of numbers") from None
        if columns is None:
            columns = len(values)
            if columns < 2:
                raise MeasureError(f"{path}:{number}: needs a time and a value column")
        elif len(values) != columns:
            raise MeasureError(f"{path}:{number}: {len(values)} columns, expected {columns}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not strictly increasing")
    return data


def read_wrdata(path):
    """First time and value columns of a wrdata file."""
    data = read_table(path)
    return data[:, 0], data[:, 1]


def sample(time, value, t0, period, points):
    """Linear interpolation of the record at t0 + k period, k = 0 .. points - 1."""
    if period <= 0:
        raise MeasureError("the period must be positive")
    if points < 4:
        raise MeasureError("at least 4 points are needed")
    instants = t0 + period * np.arange(points)

    # a sample may sit on the last time point, give or take rounding
    slack = 1e-6 * period
    if instants[0] < time[0] - slack or instants[-1] > time[-1] + slack:
        raise MeasureError(
            f"samples from {instants[0]:.6g} s to {instants[-1]:.6g} s fall outside "
            f"the record ({time[0]:.6g} s to {time[-1]:.6g} s)")
    instants = np.clip(instants, time[0], time[-1])
    return np.interp(instants, time, value)


def bin_power(samples):
    """Power of bins 0 .. N/2 after removing the mean, no window."""
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return np.abs(spectrum) ** 2


def check_carrier(points, carrier_bin):
    if not 1 <= carrier_bin < points // 2:
        raise MeasureError(f"carrier bin {carrier_bin} is outside 1 .. {points // 2 - 1}")


def sfdr_db(samples, carrier_bin):
    points = len(samples)
    check_carrier(points, carrier_bin)
    power = bin_power(samples)
    carrier = power[carrier_bin]
    others = np.delete(power[1:points // 2 + 1], carrier_bin - 1)
    spur = np.max(others)
    if carrier <= 0 or spur <= 0:
        raise MeasureError("the carrier or every other bin is empty")
    return 10 * np.log10(carrier / spur)


def parse_bins(text, points, carrier_bin):
    bins = []
    for field in text.split(","):
        field = field.strip()
        if not re.fullmatch(r"\d+", field):
            raise MeasureError(f"spur bins '{text}' are not a comma-separated list of bins")
        value = int(field)
        if not 1 <= value <= points // 2:
            raise MeasureError(f"spur bin {value} is outside 1 .. {points // 2}")
        if value == carrier_bin:
            raise MeasureError(f"spur bin {value} is the carrier bin")
        bins.append(value)
    return bins


def spur_dbc(samples, carrier_bin, spur_bins):
    """Largest of the named bins relative to the carrier, in dBc."""
    points = len(samples)
    check_carrier(points, carrier_bin)
    power = bin_power(samples)
    carrier = power[carrier_bin]
    spur = max(power[b] for b in spur_bins)
    if carrier <= 0:
        raise MeasureError("the carrier bin is empty")
    if spur <= 0:
        raise MeasureError("every named spur bin is empty")
    return 10 * np.log10(spur / carrier)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--t0", required=True, help="first sample instant (s, SPICE suffixes allowed)")
    parser.add_argument("--period", required=True, help="sample period (s)")
    parser.add_argument("--points", required=True, type=int)
    parser.add_argument("--carrier-bin", required=True, type=int)
    parser.add_argument("--name", required=True)
    parser.add_argument("--spur-bins", help="comma-separated bins; prints the largest in dBc")
    args = parser.parse_args(argv)

    try:
        t0 = parse_quantity(args.t0)
        period = parse_quantity(args.period)
        check_carrier(args.points, args.carrier_bin)
        spur_bins = None
        if args.spur_bins is not None:
            spur_bins = parse_bins(args.spur_bins, args.points, args.carrier_bin)

        time, value = read_wrdata(args.file)
        samples = sample(time, value, t0, period, args.points)

        if spur_bins is None:
            result = sfdr_db(samples, args.carrier_bin)
        else:
            result = spur_dbc(samples, args.carrier_bin, spur_bins)
    except MeasureError as error:
        sys.exit(f"fft.py: {error}")

    print(f"{args.name} = {result:.4f}")


if __name__ == "__main__":
    main()
