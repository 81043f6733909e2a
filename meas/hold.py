#!/usr/bin/env python3
"""How still the held output stays while the code repeats."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fft import MeasureError, parse_quantity, read_table  # noqa: E402

PHASES = ("p1", "p1e", "p2", "p3")
# out is read this long before an edge, so that the edge's own step is not in the reference
LEAD = 0.1e-9
# S_X's step must be over this long after p3 ends
RECOVERY = 2.5e-9


@dataclass
class Edge:
    phase: str
    rising: bool
    time: float


@dataclass
class Figures:
    hold_move: float
    edge_move: float
    sx_step: float
    sx_recover: float
    worst_edge: str


def read_columns(path, count):
    """Time and count value columns of a wrdata file, which writes a time column before every value."""
    data = read_table(path)
    if data.shape[1] != 2 * count:
        raise MeasureError(f"{path}: {data.shape[1]} columns, expected {2 * count}")
    time = data[:, 0]
    if np.any(data[:, 0::2] != time[:, None]):
        raise MeasureError(f"{path}: the time columns differ")
    return time, [data[:, 2 * k + 1] for k in range(count)]


def wave_edges(time, wave, name):
    """(time, rising) of every edge of one phase, at half of its swing."""
    low, high = float(np.min(wave)), float(np.max(wave))
    if high - low < 0.5:
        raise MeasureError(f"{name} never switches (swing {high - low:.3g} V)")
    level = 0.5 * (low + high)
    above = wave > level
    return [(float(time[i] + (level - wave[i]) / (wave[i + 1] - wave[i]) * (time[i + 1] - time[i])), bool(above[i + 1]))
            for i in np.flatnonzero(above[1:] != above[:-1])]


def phase_edges(time, phases):
    """Every rising and falling edge of every phase, at half of its swing."""
    edges = [Edge(name, rising, t) for name, wave in zip(PHASES, phases) for t, rising in wave_edges(time, wave, name)]
    return sorted(edges, key=lambda edge: edge.time)


def largest_move(time, out, start, stop, reference):
    inside = (time > start) & (time < stop)
    values = np.concatenate((np.interp([start, stop], time, out), out[inside]))
    return float(np.max(np.abs(values - reference)))


def hold_record(time, out, phases, t0, period, hold, windows, offset):
    if period <= 0 or hold < 2 or windows < 1:
        raise MeasureError("period must be positive, hold 2 or more and windows 1 or more")
    if not 0 <= offset < period:
        raise MeasureError("the sample offset must lie within a period")
    stop = t0 + windows * hold * period + offset
    if time[0] > t0 or time[-1] < stop:
        raise MeasureError(f"record {time[0]:.6g} s to {time[-1]:.6g} s does not reach {stop:.6g} s")
    edges = phase_edges(time, phases)

    hold_move = edge_move = sx_step = sx_recover = 0.0
    worst_edge = ""
    for window in range(windows):
        # the first period of a window carries the step; the rest repeat its code
        for index in range(1, hold):
            begin = t0 + (window * hold + index) * period + offset
            end = begin + period
            held_before = float(np.interp(begin, time, out))
            held_after = float(np.interp(end, time, out))
            hold_move = max(hold_move, largest_move(time, out, begin, end, held_before))

            inside = [edge for edge in edges if begin < edge.time < end]
            p3 = [edge for edge in inside if edge.phase == "p3"]
            if [edge.rising for edge in p3] != [True, False]:
                raise MeasureError(f"period at {begin:.6g} s: p3 does not rise and fall once")
            p3_rise, p3_fall = p3[0].time, p3[1].time

            reference = float(np.interp(p3_fall - LEAD, time, out))
            sx_step = max(sx_step, largest_move(time, out, p3_fall - LEAD, p3_fall + RECOVERY, reference))
            next_p3 = [edge.time for edge in edges if edge.phase == "p3" and edge.rising and edge.time > p3_fall]
            if not next_p3:
                raise MeasureError(f"period at {begin:.6g} s: no p3 after it")
            sx_recover = max(sx_recover, largest_move(time, out, p3_fall + RECOVERY, next_p3[0] - LEAD, held_after))

            for position, edge in enumerate(inside):
                if edge.phase == "p3" or p3_rise - LEAD < edge.time < p3_fall:
                    continue
                following = inside[position + 1].time if position + 1 < len(inside) else end
                reference = float(np.interp(edge.time - LEAD, time, out))
                move = largest_move(time, out, edge.time - LEAD, following - LEAD, reference)
                if move > edge_move:
                    edge_move = move
                    kind = "rise" if edge.rising else "fall"
                    worst_edge = f"{edge.phase} {kind} at {edge.time * 1e9:.2f} ns"
    return Figures(hold_move, edge_move, sx_step, sx_recover, worst_edge)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", help="wrdata files of out, p1, p1e, p2 and p3")
    parser.add_argument("--t0", required=True, help="start of window 0 (s, SPICE suffixes allowed)")
    parser.add_argument("--period", required=True, help="clock period (s)")
    parser.add_argument("--hold", required=True, type=int, help="periods a code is held")
    parser.add_argument("--windows", required=True, type=int)
    parser.add_argument("--sample-offset", required=True, help="held sample instant within a period, before p3 (s)")
    args = parser.parse_args(argv)

    results = []
    try:
        t0 = parse_quantity(args.t0)
        period = parse_quantity(args.period)
        offset = parse_quantity(args.sample_offset)
        for path in args.files:
            time, (out, *phases) = read_columns(path, 1 + len(PHASES))
            try:
                results.append(hold_record(time, out, phases, t0, period, args.hold, args.windows, offset))
            except MeasureError as error:
                raise MeasureError(f"{path}: {error}") from None
    except MeasureError as error:
        sys.exit(f"hold.py: {error}")

    worst = max(results, key=lambda figures: figures.edge_move)
    print(f"hold_move_mv = {max(r.hold_move for r in results) * 1e3:.4f}")
    print(f"edge_move_mv = {worst.edge_move * 1e3:.4f}")
    print(f"sx_step_mv = {max(r.sx_step for r in results) * 1e3:.4f}")
    print(f"sx_recover_mv = {max(r.sx_recover for r in results) * 1e3:.4f}")
    if worst.worst_edge:
        print(f"largest edge move: {worst.worst_edge}")


if __name__ == "__main__":
    main()
