#!/usr/bin/env python3
"""Write the code and control sources of the whole-circuit benches (build/stimuli/NAME.inc)."""
import argparse
import math
import os

PERIOD = 50e-9
CODE_DELAY = 1e-9
EDGE = 200e-12
SOURCE_OHMS = 100
WARMUP = 4

# 5 cycles in 64 points at -0.5 dBFS
SINE_POINTS = 64
SINE_CYCLES = 5
SINE_AMPLITUDE = 511.5 * 10 ** (-0.5 / 20)
STAIRCASE = [0, 128, 256, 384, 512, 640, 768, 896, 1023]
STAIR_HOLD = 3
MIDDLE_HOLD = 8
SETTLE_HOLD = 3


def sine_codes():
    return [int(round(511.5 + SINE_AMPLITUDE * math.sin(2 * math.pi * SINE_CYCLES * k / SINE_POINTS)))
            for k in range(SINE_POINTS)]


def sequence(name):
    if name == "convert":
        codes = [512, 0] * (WARMUP // 2)
        for code in STAIRCASE:
            codes += [code] * STAIR_HOLD
        return codes + [511] * MIDDLE_HOLD + [512] * MIDDLE_HOLD
    if name in ("sfdr", "psr"):
        sine = sine_codes()
        return sine[-WARMUP:] + sine
    if name == "settle":
        return [0] * WARMUP + [0] * SETTLE_HOLD + [1023] * SETTLE_HOLD + [0] * SETTLE_HOLD
    raise SystemExit(f"stimuli: no sequence named {name}")


def bit_source(pin, levels):
    """PWL of one input through its source resistance, changing 1 ns after each rising clk edge."""
    points = [(0.0, levels[0])]
    for period, (before, after) in enumerate(zip(levels, levels[1:]), start=1):
        if before != after:
            start = period * PERIOD + CODE_DELAY
            points += [(start, before), (start + EDGE, after)]
    pwl = " ".join(f"{time:.6e} {{{value}*vdds}}" for time, value in points)
    return [f"v{pin} {pin}_src 0 pwl({pwl})", f"r{pin} {pin}_src {pin} {SOURCE_OHMS}"]


def static_source(pin, value):
    return [f"v{pin} {pin}_src 0 {{{value}*vdds}}", f"r{pin} {pin}_src {pin} {SOURCE_OHMS}"]


def write(name, folder):
    codes = sequence(name)
    lines = [f"* {name}: code sequence of {len(codes)} periods, written by tools/stimuli.py",
             f"* codes: {' '.join(str(code) for code in codes)}",
             f".param stimulus_periods={len(codes)} warmup_periods={WARMUP}"]
    for bit in range(10):
        lines += bit_source(f"d{bit}", [(code >> bit) & 1 for code in codes])

    # normal operation: dx 0, ofs 1000, no calibration, trims at mid-code
    for pin, value in [("dx", 0), ("ofs9", 1), ("ofs8", 0), ("ofs7", 0), ("ofs6", 0),
                       ("swap", 0), ("cal", 0), ("az", 0), ("strobe", 0)]:
        lines += static_source(pin, value)
    for bit in (6, 7, 8, 9):
        for index in range(5):
            lines += static_source(f"trim{bit}_{index}", 1 if index == 4 else 0)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{name}.inc"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("names", nargs="+")
    parser.add_argument("--folder", default="build/stimuli")
    arguments = parser.parse_args()
    for each in arguments.names:
        write(each, arguments.folder)
