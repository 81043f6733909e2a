#!/usr/bin/env python3
"""Runs a sine deck twice side by side, as written (ripple=0) and with supply ripple, and prints
the quiet run's power and the ripple's own spur.

The spur is the complex spectrum of the record with ripple less that of the record without, at
the named bins, against the carrier of the record without. It is taken three ways: on the held
output just before each p3 rises, on the mean of the output over each hold (p3 fall to the next
p3 rise), and on the continuous output. signoff calls this as a command bench: SIGNOFF_HEADER and
SIGNOFF_NETLIST are included in each run's deck, and each run has a folder in SIGNOFF_DIR.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import MeasureError, parse_bins, parse_quantity, read_table, sfdr_db  # noqa: E402
from hold import wave_edges  # noqa: E402
from settle import segment  # noqa: E402

RIPPLE_PARAM = re.compile(r"^(\.param\b.*\bripple=)0(\s|$)", re.I)
INCLUDE = re.compile(r"^(\.include\s+)(\"?)([^\"\s]+)(\"?)\s*$", re.I)
POWER_NAMES = ("vdda_mw", "vdds_mw", "vref_mw", "power_mw")
NGSPICE_FAILURES = ("timestep too small", "aborted")


def deck_lines(deck, ripple):
    """The deck with its includes made absolute and, for a ripple run, ripple=0 replaced."""
    try:
        lines = pathlib.Path(deck).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {deck}: {error.strerror}") from None
    folder = pathlib.Path(deck).resolve().parent
    found = 0
    out = []
    for line in lines:
        match = RIPPLE_PARAM.match(line)
        if match:
            found += 1
            if ripple is not None:
                line = RIPPLE_PARAM.sub(lambda m: f"{m.group(1)}{ripple}{m.group(2)}", line)
        include = INCLUDE.match(line)
        if include and not os.path.isabs(include.group(3)):
            line = f'{include.group(1)}"{(folder / include.group(3)).resolve()}"'
        out.append(line)
    if found != 1:
        raise MeasureError(f"{deck}: needs exactly one .param line with ripple=0, found {found}")
    return out


def write_run(folder, lines, header, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    text = [lines[0], f'.include "{header}"', f'.include "{netlist}"'] + lines[1:]
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def check_log(folder, code):
    log = (folder / "run.log").read_text(errors="replace")
    if code != 0:
        raise MeasureError(f"ngspice in {folder} exited with {code}")
    lowered = log.lower()
    for failure in NGSPICE_FAILURES:
        if failure in lowered:
            raise MeasureError(f"ngspice in {folder} reports '{failure}'")
    return log


def power_figures(log):
    figures = {}
    for name in POWER_NAMES:
        match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", log, re.M)
        if not match:
            raise MeasureError(f"the quiet run prints no {name}")
        figures[name] = float(match.group(1))
    return figures


def hold_values(time, out, p3, first, points, period, before):
    """Held value `before` ahead of each p3 rise, and the mean over each hold, for `points` holds.

    Hold k runs from the p3 fall in period first - 1 + k to the p3 rise in period first + k.
    """
    edges = wave_edges(time, p3, "p3")
    rises = np.array([t for t, rising in edges if rising])
    falls = np.array([t for t, rising in edges if not rising])
    held, means = [], []
    for k in range(points):
        start, end = (first + k) * period, (first + k + 1) * period
        rise = rises[(rises >= start) & (rises < end)]
        fall = falls[(falls >= start - period) & (falls < start)]
        if len(rise) != 1 or len(fall) != 1:
            raise MeasureError(f"period {first + k}: {len(rise)} p3 rises and {len(fall)} falls before it")
        rise, fall = rise[0], fall[0]
        held.append(float(np.interp(rise - before, time, out)))
        t, v = segment(time, out, fall, rise, 0.0)
        means.append(float(np.trapezoid(v, t) / (rise - fall)))
    return np.array(held), np.array(means)


def continuous(time, out, start, length, step):
    instants = start + step * np.arange(int(round(length / step)))
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise MeasureError("the continuous window falls outside the record")
    return np.interp(instants, time, out)


def spectrum(values):
    return np.fft.rfft(values - np.mean(values))


def ripple_spur_dbc(quiet, ripple, carrier_bin, spur_bins):
    """Largest named bin of (ripple - quiet) against the quiet carrier, in dBc."""
    q, r = spectrum(quiet), spectrum(ripple)
    carrier = abs(q[carrier_bin]) ** 2
    if carrier <= 0:
        raise MeasureError("the carrier bin is empty")
    spur = max(abs(r[b] - q[b]) ** 2 for b in spur_bins)
    if spur <= 0:
        raise MeasureError("the ripple leaves every named bin unchanged")
    return 10 * np.log10(spur / carrier)


def read_record(path):
    data = read_table(path)
    if data.shape[1] != 3:
        raise MeasureError(f"{path}: expected time, out and p3, found {data.shape[1]} columns")
    return data[:, 0], data[:, 1], data[:, 2]


def figures(quiet_file, ripple_file, args):
    period = parse_quantity(args.period)
    before = parse_quantity(args.before)
    step = parse_quantity(args.step)
    spur_bins = parse_bins(args.spur_bins, args.points, args.carrier_bin)
    results = {}
    records = {}
    for name, path in (("quiet", quiet_file), ("ripple", ripple_file)):
        time, out, p3 = read_record(path)
        held, means = hold_values(time, out, p3, args.first, args.points, period, before)
        cont = continuous(time, out, (args.first - 1) * period, args.points * period, step)
        records[name] = (held, means, cont)
    (qh, qm, qc), (rh, rm, rc) = records["quiet"], records["ripple"]
    results["spur_held_dbc"] = ripple_spur_dbc(qh, rh, args.carrier_bin, spur_bins)
    results["spur_hold_dbc"] = ripple_spur_dbc(qm, rm, args.carrier_bin, spur_bins)
    results["spur_continuous_dbc"] = ripple_spur_dbc(qc, rc, args.carrier_bin, spur_bins)
    results["sfdr_held_db"] = sfdr_db(qh, args.carrier_bin)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--ripple", required=True, help="ripple amplitude of the second run (SPICE suffixes allowed)")
    parser.add_argument("--period", required=True, help="clock period (s)")
    parser.add_argument("--first", required=True, type=int, help="period whose p3 ends the first hold")
    parser.add_argument("--points", required=True, type=int)
    parser.add_argument("--carrier-bin", required=True, type=int)
    parser.add_argument("--spur-bins", required=True)
    parser.add_argument("--before", default="0.5n", help="held value this long before p3 rises")
    parser.add_argument("--step", default="0.1n", help="step of the continuous output's resampling")
    parser.add_argument("--only-measure", action="store_true",
                        help="measure quiet/out.txt and ripple/out.txt in the run folder without running")
    args = parser.parse_args(argv)

    try:
        parse_quantity(args.ripple)
        folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "") or ".").resolve()
        runs = {"quiet": folder / "quiet", "ripple": folder / "ripple"}
        if not args.only_measure:
            header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
            if not header or not netlist:
                raise MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
            write_run(runs["quiet"], deck_lines(args.deck, None), header, netlist)
            write_run(runs["ripple"], deck_lines(args.deck, args.ripple), header, netlist)
            processes = {}
            for name, run in runs.items():
                with open(run / "run.log", "w") as log:
                    processes[name] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=run,
                                                       stdout=log, stderr=subprocess.STDOUT)
            codes = {name: process.wait() for name, process in processes.items()}
            logs = {name: check_log(runs[name], codes[name]) for name in runs}
            for name, value in power_figures(logs["quiet"]).items():
                print(f"{name} = {value:.6g}")
        results = figures(runs["quiet"] / "out.txt", runs["ripple"] / "out.txt", args)
    except MeasureError as error:
        sys.exit(f"sine_drawn.py: {error}")
    for name, value in results.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
